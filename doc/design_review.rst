Design review
=============

The plan of the Lodix column was reviewed before design work started, by reading and by hand
calculation against the specification and its locked limits. The first plan, a simultaneous
four-stage cascade clocked at 8 MHz, failed on the cases below and was changed. A second reading of
the revised plan added cases 11 to 13. Each row gives the failing case, its severity, the fix, and
the test or run that covers it now. A bench named here runs under ``signoff sim signoff/lodix.toml
BENCH`` and, at every corner, under ``signoff run``. Where the covering test is not built yet, the
row says so and the item stands in ``signoff/pending``.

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
     - gain bench, trim LSB through the pixel path: 108.7, 117.8 and 98.3 uV at tt, ss_cold and ff_hot
       against the project's own row of 90 to 110 uV; open at ss_cold
   * - 7
     - Kind models runs no DRC, LVS or extraction, so rows marked as extracted could pass on
       schematics.
     - serious
     - The strip gets its layout key in the configuration, so every column row simulates its
       extraction, and a configuration of kind analog holds the strip alone to DRC, LVS and gain.
     - not built yet: the strip is not drawn, and the item stands in ``signoff/pending``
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
     - ``tests/search_tb.sv`` loses the votes of a trial and still ends on the right code; the spread
       of trips over many noisy calibrations needs the model, which is not built yet
   * - 12
     - Coupling from the trim control lines can open a gap between adjacent codes. With 30 uV per set
       bit and Voff = +535 uV, the search ends at code 31 with a trip of 285 uV, while every bench
       sees average LSBs and passes.
     - serious
     - The gain bench measures the trip change between codes 15 and 16, 31 and 32, and 47 and 48 near
       balance, each required to be at most 130 uV. The coupling itself is a layout matter.
     - the project's own row code_step on the gain bench: 63.3, 75.9 and 69.6 uV at tt, ss_cold and
       ff_hot, on the schematic; on the extracted strip once it is drawn
   * - 13
     - The search can start before the bias has settled. With reset released 1 us after the supply
       is good, the stages do not amplify, the MSB is dropped, and a 0 mV step reads 1 until the
       next reset.
     - serious
     - rst_n must stay low for at least 20 us after the supply is final, as a port rule of the
       column.
     - startup bench for the bias; a column calibration from a supply ramp is not built yet and
       stands in ``signoff/pending``
