Design review
=============

The plan of the Lodix column was reviewed before design work started, by reading and by hand
calculation against the specification and its locked limits. The first plan, a simultaneous
four-stage cascade clocked at 8 MHz, failed on the cases below and was changed. A second reading of
the revised plan added cases 11 to 13. The first transistor cut was then reviewed with its netlists
and recorded runs (cases 14 to 21), and the plan revised for it was reviewed again (cases 22 to 26).
Cases 27 to 29 were read off the first cut's waveforms and runs, case 30 off the first extracted
strip, and case 31 off a planted slip that no row caught. Each row gives the failing case, its
severity, the fix, and the test or run that covers it now. A bench named here runs under
``signoff sim signoff/lodix.toml BENCH`` and, at every corner, under ``signoff run``. Where the
covering test is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A transfer device in the log-charging regime follows the running mean of its gate. In a
       simultaneous cascade each later stage sees the previous stage's slow ramp instead of a step,
       so four stages keep 0.785, 0.455, 0.20 and 0.07 of the ideal transfer, and the cascade gain
       falls to 34 to 38 V/V against at least 120 V/V.
     - serious
     - Sequential cascade. Each stage is frozen at the end of its window, the next stage is
       precharged against the frozen outputs, and shorting those outputs hands over a clean
       differential step. The transfer fraction is about 0.83 for stage 1 and 0.67 for stages 2 to 4.
     - gain bench, real pixel step, prints each stage's gain and the cascade gain: 232.9, 184.8 and
       229.5 V/V at tt, ss_cold and ff_hot
   * - 2
     - The trim added (code - 32) x 100 uV to the trip while the search kept a bit on decision 1.
       With no offset the search ran to code 63, the trip landed at -3.1 mV, and half of the checked
       conversions failed.
     - serious
     - One sign throughout: trip = Voff + (code - 32) x 100 uV, so a higher code raises the trip,
       and a bit is kept when the calibration step reads 1.
     - ``tests/search_tb.sv`` (offsets of -1.9, 0 and +1.9 mV and both ends of the trim range, each
       ending at an interior code with a trip in (400, 500] uV); the column bench prints the final code
   * - 3
     - At code 32 the inp array and the inn bank stepped the same way, injecting 1.95 mV of common
       mode on each input. Each side is its own inverting chain, so the common mode reached 0.4 to
       0.9 V at stage 4 and pinned the outputs.
     - serious
     - Every trim unit has a twin on the other input and each pair steps in opposite directions, so
       no code injects common mode. The hand-off short passes no common mode between stages.
     - gain bench at codes 0, 32 and 63, printing each stage's output excursion and the trim LSB
       through the pixel path
   * - 4
     - The input and gate holds opened after the Ct reset released. A step 125 ns after precharge
       start is only half stored, so about 55% of their kT/C and injection reached the output, and
       the noise came to 147 to 200 uV rms against 120 uV.
     - serious
     - Gate and input holds open before the Ct resets, so precharge stores them whole. Stage 1's Ct
       grows to about 5 pF per device. Each sampled kT/C is referred to the column by a step
       injected at its own opening instant.
     - noise bench, listing each term: 239.5 uV rms at tt, led by the stage 1 gate holds, which the
       bench shows are not stored after all; open in ``signoff/pending``
   * - 5
     - A sky130_fd_sc_hd flip-flop costs about 0.37 uW at 8 MHz even when idle. The 20 to 25 flip-flops
       of sequencer and search took the column over 12 uW.
     - serious
     - A 4 MHz clock used on both edges, a sequencer of eight flip-flops and a search clocked once a
       conversion through the kit's clock gate.
     - power bench, with the synthesized logic as the kit's cells in SPICE: 11.65 uW at tt, of which
       the logic takes 1.98 uW
   * - 6
     - The trim plates switch in about 1 ns while a 1 uA column settles with a time constant of 68 to
       109 ns, so the column-referred LSB grows to 135 to 155 uV and the trip can land at 345 uV.
     - moderate
     - A 4 uA column sink (its current is outside the power row), a time constant near 25 ns, the trim
       step delayed to match, and a half-LSB unit that centres the trip after calibration.
     - gain bench, trim LSB through the pixel path, against the project's own row of 90 to 110 uV: 97.9,
       104.7 and 90.1 uV at tt, ss_cold and ff_hot with the extracted strip and the trim levels 8.0 mV
       apart (commit 91094a2)
   * - 7
     - Kind models runs no DRC, LVS or extraction, so rows marked as extracted could pass on
       schematics.
     - serious
     - The strip gets its layout key in the configuration, so every column row simulates its
       extraction, and a configuration of kind analog holds the strip alone to DRC, LVS and gain.
     - ``signoff run signoff/strip.toml``: DRC and LVS clean on commit 91094a2, and every column row of
       ``signoff/lodix.toml`` simulates the extracted strip. The strip's gain row stays open, because its
       bench holds the undrawn column around the strip.
   * - 8
     - At ss, -40 C and 1.62 V the comparator's input common mode could fall to 0.51 V, where a
       StrongARM needs about 70 ns, more than the 62.5 ns before the decision was held.
     - moderate
     - Stage 4 is frozen and the comparator strobed at half-tick 0. The comparator is reset at
       half-tick 12, while stage 4's outputs are held at vpre, and the logic reads the decision at
       half-tick 14, so the comparator has more than 1 us to decide. Its input common mode rests at
       vpre, which is below Vtn + 0.25 V at ss_cold.
     - comparator bench at ss_cold, both edges of the input range: 290 ns and 0.55 ns
   * - 9
     - With four simultaneously amplifying stages, an NMOS to PMOS tail mismatch above 1.8% pushed
       stage 4 beyond +-0.3 V.
     - moderate
     - The hand-off passes no common mode, so each stage carries only its own tail.
     - gain bench, each stage's output excursion
   * - 10
     - During reset each transfer device conducted from Vpre to its reset rail with its gate at the
       hold level.
     - moderate
     - The gates sit at their off rails while Ct is reset.
     - power bench
   * - 11
     - Noise can make the search settle one code low. With adjacent codes tripping at 340 and 440 uV
       and 105 uV rms of noise, the majority of three rejects 440 uV once in five calibrations, and
       ngspice's silent devices hide it.
     - serious
     - The half-LSB unit is always enabled after calibration, and after the last bit the search
       retries the result's upper neighbour by a majority of three, within the 32 conversions.
     - ``tests/search_tb.sv`` loses the votes of a trial and still ends on the right code;
       ``tests/logic_tb.sv`` flips single votes, and calibrates the column model with 100 uV rms of
       noise at four offsets and three seeds, each ending within 500 +- 150 uV. With the noise that
       the column has now (273.3, 237.9 and 324.7 uV rms at tt, ss_cold and ff_hot), 1000
       calibrations of the model put 774, 650 and 724 trips within 350 to 650 uV
       (scripts/calibration_spread.py on the model bench runs of the CI run of commit 384ad0b), so
       the fix holds only once the noise row is met; open with the noise
   * - 12
     - Coupling from the trim control lines can open a gap between adjacent codes. With 30 uV per set
       bit and Voff = +535 uV, the search ends at code 31 with a trip of 285 uV, while every bench
       sees average LSBs and passes.
     - serious
     - The gain bench measures the trip change between codes 15 and 16, 31 and 32, and 47 and 48 near
       balance, each required to be at most 130 uV. The coupling itself is a layout matter.
     - the project's own row code_step on the gain bench, with the extracted strip: 119.9, 135.7 and
       108.4 uV at tt, ss_cold and ff_hot on commit 91094a2; open at ss_cold, between codes 47 and 48
   * - 13
     - The search can start before the bias has settled. With reset released 1 us after the supply
       is good, the stages do not amplify, the MSB is dropped, and a 0 mV step reads 1 until the
       next reset.
     - serious
     - rst_n must stay low for at least 20 us after the supply is final, as a port rule of the
       column.
     - startup bench for the bias; a column calibration from a supply ramp is not built yet and
       stands in ``signoff/pending``
   * - 14
     - Stage 1 is not in subthreshold at release. Its Ct resets opened about 44 ns into half-tick 0
       and it was released at half-tick 1, so it precharged for about 83 ns and an error present when
       the resets opened reached the output as u = 0.25 to 0.65 of a signal step. With the kit's
       threshold spread this gave several millivolts of untrimmed offset.
     - serious
     - Stage 1 is reset at half-tick 11 with its inputs held at vpre and precharges from half-tick 12
       until its release at half-tick 1, about 600 ns. The sequencer holds the count at 11 in reset, so
       the first conversion runs the whole sequence.
     - offset bench, 30 samples at every corner (offsets in the run named in README); open in
       ``signoff/pending``
   * - 15
     - Stages 2 to 4 precharge for one half-tick with devices of W/L 0.84, so an unstored threshold of
       about 9 mV at stage 2's input adds about 0.7 mV at the column.
     - serious
     - Wider transfer devices with short channels, sized at ss_cold. Stages 2 and 3 have NMOS and PMOS
       of 4/0.35 and 2/0.35 (W/L near 11 in stage 2). L = 0.35 rather than 0.15 to 0.18, because at -40
       C a short NMOS has a threshold about 100 mV above the vbn replica and starts weakly, and a short
       PMOS loses the gain to drain-induced barrier lowering.
     - offset bench; gain bench prints each stage's gain
   * - 16
     - The tails are never stored, and a side-to-side mismatch of the subthreshold slope scales each
       device's tail into a differential offset.
     - serious
     - Larger transfer devices and a longer stage 1 precharge relative to its window. Stage 1 has 5/0.35
       NMOS and 10/0.35 PMOS with a 1.5 pF Ct, and a 5 um pad raises its gain to about 4.7, which
       divides what the later stages add.
     - offset bench sigma at every corner, printed by signoff as the stretch row offset_spread
   * - 17
     - Closing the gate holds kicks VBN and VBP just before the holds sample them, which lengthens the
       devices' approach to subthreshold and couples each stage to the others' history.
     - moderate
     - Each stage driver gives a park pulse of about 9 ns before the gate hold closes, which connects
       the gates to vbn_park and vbp_park, copies of the hold levels with their own 6 pF in the bias
       generator. The gates stay at their off rails while frozen and in reset, and the park starts
       about 21 ns into the precharge half-tick, so the held devices conduct into their reset Ct for
       about 23 ns. Against their level 2 ns before each hold closed, VBN opens 4.5, 1.6, 2.1 and
       3.1 mV low and VBP 5.5, 2.1, 1.9 and 2.6 mV high at stages 1 to 4 at tt, and at most 4.3 mV
       (VBN) and 8.7 mV (VBP, stage 1) at ss_cold and 4.2 and 6.0 mV at ff_hot. The vbp park copy's
       0.75 uA is a trade with the power row: 1 uA held stage 1's VBP within 6.4 mV at ss_cold but
       gave 12.09 uW at tt. Parking 150 mV beyond the hold levels, as the plan had it, was not built,
       because it would have cut the kick only fivefold and stage 1's NMOS and PMOS at those gate
       voltages carry 0.66 and 1.47 uA through their reset Ct (tt).
     - gain bench, which prints VBN and VBP at each hold opening (``signoff sim signoff/lodix.toml gain``
       on commit f7c34b8 at each corner)
   * - 18
     - The noise bench referred each test charge through a capacitance taken from a voltage jump on a
       2 ns grid and through the gain of a step at half-tick 1, so an unstored gate read 1.0 to 1.3
       times an input step, which no gate can reach.
     - serious
     - The noise bench takes each switch's capacitance from the node's jump read at exact instants
       against two reference conversions, and refers each test charge through the gain of the pixel
       step. It prints the NMOS and PMOS gate terms of stage 1 apart, with each gate's response per volt
       against that of the pixel step, which must stay below the 0.55 that an unstored gate could reach.
       The arithmetic is in ``scripts/noise_figures.py``. A step at the input made at the switch's own
       instant is not used as the divisor, because it is stored as the switch's charge is and would
       cancel the storage that the term must show.
     - noise bench; ``tests/test_noise_figures.py``, including a known-answer deck in ``tests/cases/``
   * - 19
     - The column bench took 99 minutes a corner, and CI took 100 minutes and about 500 CPU-minutes,
       against a 200 CPU-minute budget. Most timepoints went to about 30 RC ramps a conversion in the
       switch drivers.
     - serious
     - The drivers order their events with skewed inverters and short series-PMOS ramps instead of
       res_high_po RC ramps. The trim has one switch pair and one capacitor per bit and side. The column
       bench interpolates the trip from three steps instead of a staircase, so it runs 63 conversions
       instead of 84. reltol is 1e-4, chosen by measurement (``make reltol``).
     - every bench prints its timepoints, conversions and memory; README's cost table
   * - 20
     - At ss, 1.62 V and -40 C the NMOS half of stage 1's output release switch barely conducts while
       it must hold the output against the precharge current, so the output dips 50 to 100 mV.
     - moderate
     - The stage 2 and 3 release switches are 4 um wide and hold the outputs within 10 mV of vpre at
       release at ss_cold. The stage 1 switches stay 8 um wide.
     - gain bench at ss_cold
   * - 21
     - The trim LSB through the pixel path is 117.8 uV at ss_cold, because the column settles with a
       time constant near 80 ns while the trim step is delayed by about 25 ns.
     - moderate
     - Not fixed in the circuit. The trim step still rises about 25 ns after step_in at tt (35 ns at
       ss_cold) through a series-PMOS ramp. The extracted array raised the LSB by about 7%, and the trim
       levels are now 8.0 mV apart instead of 9.4 mV, which brings every corner within 90 to 110 uV but
       leaves the ss_cold to ff_hot spread of about 15%.
     - the project's own row trim_lsb on the gain bench: met at every corner with the extracted strip
       (commit 91094a2), with ff_hot at 90.1 uV
   * - 22
     - A precharge of about 600 ns raises x = tp/Tf of stage 1 from 0.10 to 0.45, which raises its
       transfer noise and lowers its transfer fraction, so the noise stays near 136 uV at tt even with
       the gate holds stored.
     - serious
     - Not fixed yet. Stage 1 now has a 1.5 pF Ct, which stores its thresholds sooner but raises its
       transfer noise, and x is about 0.44.
     - noise bench terms at tt and ff_hot
   * - 23
     - A u of 0.1 does not fit a 0.5 mV offset budget at the first cut's device areas.
     - serious
     - As cases 15 and 16. The measured samples now lie within about 0.7 mV at every corner.
     - offset bench sigma at every corner
   * - 24
     - Closing the holds a few nanoseconds before they open samples the VBN and VBP kick almost whole,
       which at ss_cold lengthens the stage 1 NMOS's approach to subthreshold about 3.7 times and drops
       the gain toward 96 V/V.
     - serious
     - As case 17. The hold levels are the bias generator's replicas, sampled within 8.7 mV of rest,
       and the cascade gain is 209.7 V/V at ss_cold with the extracted strip.
     - gain bench at every corner (commit f7c34b8)
   * - 25
     - At ss_cold a W/L near 10 does not bring stages 2 to 4 into subthreshold within their half-tick.
     - serious
     - As case 15, sized at ss_cold with L = 0.35.
     - gain bench at ss_cold
   * - 26
     - A 10-minute column bench had no mechanism behind it: at reltol 1e-4 the first cut would still
       take about 41 minutes for 76 conversions.
     - serious
     - As case 19, with the column bench budgeted at 20 minutes at the slowest corner and CI at 200
       CPU-minutes.
     - README's cost table
   * - 27
     - When stage 1's holds close, VBN falls from 0.69 to 0.64 V and VBP rises from 0.735 to 0.80 V,
       and the holds open about 27 ns later at those levels (cases 17 and 24, seen in waveforms).
     - serious
     - As cases 17 and 24. Stage 1's holds now open with VBN 4.5 mV low and VBP 5.5 mV high at tt.
     - gain bench, VBN and VBP at each hold opening (commit f7c34b8)
   * - 28
     - The NMOS and PMOS tails do not balance. Over stage 1's window its outputs drift up by about
       120 mV in common mode, and any side-to-side mismatch of that net tail becomes offset.
     - serious
     - Measured in a diagnostic deck, not changed: at tt each stage's outputs drift 40 to 70 mV over its
       window and the two sides' tails agree within a few tenths of a millivolt, so the drift was not
       the cause of the offset. The gain bench prints each stage's drift from release to freeze: 67,
       46, 40 and 45 mV at tt, 67, 26, 28 and 30 mV at ss_cold, and 45, 52, 53 and 66 mV at ff_hot
       (commit 09578b1).
     - gain bench, each stage's common-mode drift
   * - 29
     - The column bench's ``reset`` dropped its ``save`` list, so its second transient kept every node,
       and a column run reached 6.7 GB.
     - serious
     - The column bench no longer resets: it measures the pixel's injection while the logic is held in
       reset, sets the step scale and resumes the same transient. Benches that reset save again after
       it.
     - every bench prints its memory; README's cost table
   * - 30
     - The extracted strip's wiring loads each stage output. Stages 1 to 3 gained 47, 29 and 25 fF a side
       and stage 4 about 10 fF, against the 3 to 4 fF estimated, and the cascade gain fell from 188.6 to
       67.6 V/V at tt.
     - serious
     - Stage 1 loses its 5 um pads, whose load the wiring now gives, Ct of stages 2 and 3 grows from 16
       to 18 um a side and Ct of stage 4 from 5.8 to 6.6 um. The p and n lines stay 2 um apart, which
       leaves 3 to 6 fF between them.
     - gain bench with the extracted strip: 162.0, 193.0 and 135.1 V/V at tt, ss_cold and ff_hot
       (commit 91094a2)
   * - 31
     - A slip that swaps trim bits 0 and 1 in the trim driver (its inverter array's gate bus written
       off3,off2,off0,off1) passes the gain bench unchanged. Its codes 0, 15, 16, 31, 32, 47, 48 and 63
       all hold bits 0 and 1 equal, so trim_lsb and code_step read exactly as without the slip (97.87
       uV and 119.94 uV at tt, in a run on a patched copy).
     - moderate
     - The gain bench runs one more conversion, at code 34 with a 0.2 mV step, where bit 1 alone is on
       above code 32. It prints bit1_lsb_uv, half the trip change from code 32 to code 34, and the
       project's own row bit1_lsb holds it to 90 to 110 uV. The conversion costs about 1,730 timepoints
       and 10 s of CPU a corner.
     - row bit1_lsb on the gain bench: 105.3, 111.9 and 97.4 uV at tt, ss_cold and ff_hot (commit
       fb0e956), open at ss_cold in ``signoff/pending``. With the slip above on a copy it reads 47.0,
       29.7 and 85.7 uV, and with codes 0 and 1 exchanged at the driver's NAND inputs 54.5 and 50.4 uV
       at tt and ff_hot. The slip is not a planted fault, because the row already fails at ss_cold
       without it and the slip leaves it only 4.3 uV below its floor at ff_hot.
   * - 32
     - layout/trim.tcl writes the unit capacitor's derived sizes (1.85, 0.925, 1.655 and 1.99 um) as
       numbers rather than from its unit size, so a change of the unit leaves the dummy units' top
       plates unconnected. A planted unit of the wrong size in that script made ngspice stop on a
       singular matrix instead of failing a row.
     - minor
     - None yet. The planted trim fault is a blocking capacitor of the wrong size in the input cell,
       which moves the trim LSB the same way.
     - LVS of the strip (a floating plate is an open net); ``signoff sim`` of the gain bench on a patched
       copy, run once
   * - 33
     - The offset bench's last two steps can lie a few tens of uV apart, where the bias lines' settling
       over its first conversions moves the comparator input as much as the step. With the parked gates
       14 of 90 samples gave a slope outside 100 to 400 V/V and no offset (CI run of commit 34df754).
     - moderate
     - The bench takes the last linear pair whose slope lies within 100 to 400 V/V, and says so when
       that is not the last pair. The bias lines still settle over the first conversions.
     - offset bench at every corner; 8 of 8 ss_cold samples gave a value in a run on commit dea98e3
   * - 34
     - The gain bench's stage transfer figures (stage1_transfer and the others) are not repeatable:
       stage1_transfer read 0.428, 0.475 and 0.344 at tt in runs whose circuit is the same up to the
       conversions it uses.
     - minor
     - None yet. No row reads them, and the datasheet does not quote them.
     - none
   * - 35
     - Simulated as extracted from its routed layout, the logic drew 12.08 uW with its clock pin, not
       2.40, and the column 21.30 uW.
     - serious
     - Four count registers, gated search clock, no 4 MHz tree or port buffers.
     - power and logic_power rows
