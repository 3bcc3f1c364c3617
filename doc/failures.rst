Design failures
===============

Each note gives what failed, its cause and its fix, in the order the failures were met. All runs are
schematic simulations at the corner named, except those under Strip layout and Column model, which
simulate the extracted strip, and those under Column logic, which simulate the logic as extracted
from its layout.

CTA stage and cascade
---------------------

Parameter named ``ln``
   The transfer device's length parameter collided with ngspice's ``ln()`` function and the netlist
   failed with an expression error. The size parameters are now ``wnmos``, ``lnmos``, ``wpmos`` and
   ``lpmos``.

Cascade gain of 1430 V/V with stage 4 saturated
   The output node capacitance Co was smaller than estimated, so Ct/Co was far above 8. Ct of stages 2
   to 4 was reduced.

CTA power of 8.7 uW
   Large transfer devices in stages 2 to 4, with their gates held at 0.9 V, conducted from vpre to the
   reset rail during the 5 to 45 ns window of the precharge half-tick. The transfer W/L now scales with
   Ct, and vbn and vdd - vbp were lowered to 0.70 V and 1.00 V.

Hold injection of 120 mV
   Opening the gate hold pulled both gates and the floating output of the previous stage down, because
   that network has only about 30 fF to ground. Half-size dummies driven by hold_b cancel it.

Freeze glitch
   A fast NMOS freeze dragged the floating network down, the PMOS dumped its Ct into the output (a spike
   to 1.45 V) and a gate of the next stage reached 2.38 V. The PMOS freeze now matches the NMOS in strength.

Padding by a large Cc
   A 0.5 pF Cc2 used to load the stage 1 outputs cost 1.1 pJ a conversion, because every freeze and hold
   swings Cc by about 1 V. Cc is now 60 fF and a MIM pad to vss loads the stage 1 outputs.

Leakage into floating gates at ff_hot
   Minimum-length freeze switches leaked into the floating gates, stage 4's common mode fell to 0.52 V
   and its excursion reached 550 mV. The freeze switches now have L = 0.5 um.

Hand-off incomplete at ss_cold
   A 1 um mid-rail switch is about 414 kOhm at ss_cold, so the short did not finish and stage 2's gain was
   2.0. The short and vpre-hold switches were widened.

Short closing charge
   Closing the short raised the floating network by 57 mV after precharge and stage 4's common mode fell
   to 0.69 V at tt. N and P dummies cancel it.

Untrimmed offset from stages 2 and 3
   With stage 1 precharged from half-tick 12, most of the offset at tt came from stage 2. Its 0.42/0.5
   NMOS has a threshold sigma of about 17 mV and still carried about a third of its error when released,
   so stage 2 alone added 1 to 7 mV at the column. Stages 2 and 3 now have W/L near 11 for both devices,
   and a smaller stage 1 pad raises stage 1's gain from about 3 to about 6, which divides what they add.

Short PMOS in stages 2 to 4
   At L = 0.15 the PMOS has a drain-induced barrier lowering of about 0.12, so the moving output fed back
   on its own source and the cascade gain fell from 140 to 43 V/V. Its threshold is also about 0.3 V below
   that of the vbp replica, and with a 0.15 um NMOS beside it the column's power rose by about 4.6 uW.
   The PMOS stays at L = 0.35.

Short NMOS in stages 2 and 3 at ss_cold
   At -40 C an NMOS with L = 0.18 has a threshold about 100 mV above that of a long device such as the
   vbn replica, so it started its precharge weakly. The stage outputs were 70 to 140 mV above vpre at
   release and stage 2 added several millivolts at the column. The first cut's stage 2 showed the same at
   ss_cold. An L = 0.35 NMOS and a 4 um release switch keep the outputs within 10 mV of vpre at release.

Stage 1 gate holds not settled
   With a 170 fF Cc on stage 1 and 0.84 um gate holds, the PMOS gates of the two sides still differed by
   10 mV when the holds opened, and that sample's stage 1 offset rose from 0.4 to 1.5 mV. Cc stays at
   100 fF and the stage 1 holds are 1.68 um wide.

Stage 2 gain lost to a larger stage 3 Cc
   Raising stage 3's Cc to keep its gate division loaded stage 2's outputs and cut stage 2's gain from 3.9
   to 2.5. Cc stays at 62 fF in stages 2 to 4.

Offset samples without a value at ss_cold
   With the sizes of commit f35e817, 5 of 30 mismatch samples at ss_cold gave no offset, because the
   offset bench's last two conversions showed a gain of 33 to 87 V/V (and 1762 V/V in one sample) instead
   of about 220 V/V. A step of 690 uV gave the same comparator input whether the conversion before it had
   a step or not, so the conversions keep no memory of each other. vbp is still settling instead. At
   ss_cold it rises by 17, 8, 5 and 3 mV in the first conversions of the bench, which moves the PMOS tails
   by about 0.35 mV a conversion and the comparator input of sample 15 by about 5 mV a conversion at zero
   step. A replica of 8/1 or 2/0.5 instead of 4/1 did not change the creep. It is not fixed yet. The
   decisions bound three of these trips on one side only (above 690 and 519 uV, below -709 uV).

Comparator, drivers and trim
----------------------------

Comparator slow at low common mode
   At ss_cold with the inputs at vpre - 0.3 V, an 8/0.3 input pair in subthreshold took 314 ns to decide.
   A 24/0.15 pair with four fingers decides in 142 ns. Latch NANDs at L = 0.25 pushed it back to 200 ns,
   so they stay at L = 0.15.

Driver leakage at ff_hot
   Minimum-length logic in the drivers leaked 1.9 uA when idle at ff_hot. L = 0.25 cut it to 1.4 nA.

Trim LSB of 114 uV
   The kit's MIM rim term makes a 2 x 2 um unit 9.4 fF. A 1.85 um unit gives 99 uV at tt.

Trim plates slow at ss_cold
   The bank's 2 um plate switches were only 82% settled 50 ns after the step, because the NMOS sits near
   threshold at mid-rail with its body effect. The switch width now scales with the units.

Bias, sink, input and pixel
---------------------------

Flipped voltage follower on vbp
   vbp sat at 0.55 V instead of 0.89 V. The topology needs vbp below the pull-down's Vgs, and vbp reaches
   1.08 V at ff_hot. A PMOS diode with a capacitively kicked pull-down replaced it.

Start-up pull-up gated from the vbn stack
   The supply ramp coupled that node to 0.73 V, and start-up at ss_cold waited 7 us on subthreshold current.
   The pull-up is now gated from vsink.

Half-unit mirror by halving W
   A 0.5 um device against a 1 um unit gave 0.86 of a unit, not 0.5, from the narrow-width effect. The half
   unit doubles L instead.

PMOS longer than the models
   The continuous models stop at L = 20.2 um, and L = 40 failed with "could not find a valid modelname".

Sink in triode at ff_hot
   Sink units with L = 6 left the sink in triode at ff_hot. L = 4 fixed it.

Input hold too slow at ss_cold
   Transmission gates 1 um wide left 40 to 60% of an error after the 125 ns hold at ss_cold. 6 um gates
   leave 13%.

Pixel model
   With the row select at vpix the select saturated, the column followed the select and the gain was 0.11.
   A wide select and a narrow follower fixed it. At ff_hot a minimum-length reset PMOS leaked about 0.5 nA
   at Vgs = 0, and a fast reset release injected fd above vpix, so the step was lost. The reset device has
   L = 1 and the bench releases it over 200 ns.

Benches
-------

Trapezoidal ringing in a supply current
   The startup bench read a settling time of 26 us from ringing in a voltage source's current while the
   device current had settled by 5 us. The startup and bias benches use the gear method.

Bias and sampled levels in ngspice's control language
   Braces are not expanded inside .control, ``<`` and ``>`` are redirections there, and ``meas ... find
   v(a,b)`` fails. The benches pass values in with .csparam, compare with lt and gt, and form differences
   with ``let`` first. A ``meas`` result named after a node replaces that node's vector.

Column bench far beyond its CPU budget
   The first whole-column run at tt had not finished after 20 minutes, against a budget of 10 minutes for
   the whole bench. A run of 8 us gave about 5,300 timepoints for each conversion, most of them in short
   clusters at the drivers' delayed edges and the switch events that follow each half-tick, and about 14 ms
   for each timepoint with 480 MOS devices. A maximum step of 2 ns added about 60 timepoints to every idle
   half-tick. The bench now lets the step grow to 50 ns between events and uses the KLU solver, which gave
   the same cascade figures to five digits. Slower driver edges did not reduce the timepoints.

Noise bench with the revised phases
   On this branch the noise bench stops before its figure, because it looks for the openings of stage 1's
   input and gate holds after half-tick 0, and the revised phases open them at half-tick 12 of the
   conversion before. The bench must take those instants from the earlier conversion.

Mismatch samples from a hand-written deck
   A deck run with ngspice outside signoff drew different mismatch values for the same seed, and at ss
   it stopped on a model check (a negative Pclm in the 0.42/20 PMOS of the bias). Signoff starts ngspice
   with ``set ngbehavior=hsa`` and ``set ng_nomodcheck``. With both in a local ``.spiceinit`` the samples
   agree with the offset bench.

Column
------

Comparator reset kicked stage 4
   In the first whole-column runs the comparator was reset at half-tick 15, while stage 4 was amplifying.
   Its internal nodes rising to vdd pulled stage 4's floating outputs up by about 0.8 V through the input
   pair, whose 24 um gates loaded stage 4 far beyond the 10 fF its design assumed. The strobe now falls at
   half-tick 12, while stage 4's outputs are held at vpre, and the input pair is 8 um wide. The decision is
   read at half-tick 14, so the comparator still has more than 1 us to decide.

vbp crept up with every conversion
   The PMOS gate holds push about 0.3 uA into vbp, and its pull-down carried only about 0.26 uA, so vbp rose
   by 20 to 40 mV a conversion and the stages' common mode drifted. The pull-down now carries about 1 uA.

Gates parked at the rails kicked the hold levels
   Each gate hold closed on a gate at its off rail, so it drew the whole swing from vbn or vbp just
   before the hold sampled it, and the holds opened with VBN 42, 34, 32 and 25 mV low and VBP 51, 30,
   28 and 23 mV high at stages 1 to 4 (tt). Parking the gates 150 mV beyond the hold levels while they
   are frozen would have cut this only about fivefold, and with the Ct reset closed a stage 1 device
   at that gate voltage still carries 0.66 uA (NMOS) and 1.47 uA (PMOS) at tt, about 0.9 uW over the
   column. Each driver now gives a short park pulse before the hold closes, which connects the gates
   to vbn_park and vbp_park, copies of the hold levels with their own 6 pF. The gates stay at their
   rails while frozen and in reset. The holds now open within 4.6 mV (VBN) and 8.7 mV (VBP) of rest at
   every stage and corner, and within 5.6 mV at tt.

Park pulse shorter than the PMOS gates needed
   The first park pulse lasted 4 ns at tt, and stage 1's PMOS gates reached only 1.12 V of their way
   from 1.8 V to vbp_park near 0.8 V before the hold closed, so VBP still opened 25 mV high with the
   extracted strip. The pulse now lasts about 9 ns, and the park lines' capacitors went from 3 to 6 pF,
   which halves their own dip.

Hold closed before the park switches opened
   With the longer park pulse the hold's NOR gate rose 0.7 ns before the park NOR fell, so the two
   switches briefly joined vbn to the dipped vbn_park. The park pulse is now an input of the hold gate,
   so the hold waits for it, 0.8 to 1.8 ns later at every corner.

Power of 12.7 uW with the parked gates
   With the gates parked at clean hold levels from 2 ns into the precharge half-tick, the held devices
   conducted into their reset Ct at their full starting current until the Ct resets opened at 43 ns,
   where the kicked levels of the rail parking had cut that current severalfold. The power bench read
   12.73 uW at tt against 12. Opening the Ct resets earlier cost gain (141 V/V at tt and 116 at ff_hot
   with the resets at 31 ns, because stages 2 to 4 then precharged longer). The park now starts about
   21 ns into the half-tick, from the slow ramp that used to end the hold, and the hold ends on its own
   slow inverter, so the Ct resets still open at 43 ns and the devices conduct for about 23 ns. That
   gave 12.09 uW. The vbp park copy's pull-down then went from 1 uA to 0.75 uA, which gives 11.63 uW
   and lets VBP open 8.7 mV high at stage 1 at ss_cold instead of 6.4 mV. At 0.5 uA the power was
   11.27 uW, but VBP opened 8 to 10 mV high at tt and ff_hot, and up to 20 mV at ss_cold when the
   park diode was narrowed to offset the line's creep.

vbp replica current with the park copy
   Once the park copy took the gates' charge, the vbp hold replica's 1 uA was no longer needed, and
   cutting it to a quarter by a narrower diode and mirror moved vbp 95 mV up, because single narrow
   devices do not scale. Both copies are now drawn as 1 um PMOS and 2 um NMOS units, three and six
   for the park copy and one and two for the replica, so they sit at the same level, and the replica's
   L of 1.8 puts vbp within 4 mV of its old level at tt.

Static logic inputs lost after a reset of the simulator
   After ``reset`` in ngspice's control language, d_cosim did not see logic inputs that were held high from
   the start, so a bench in bypass at code 32 ran at code 0 and read a trim error of about 3.5 mV as an
   offset. Calibration is not affected, because its inputs start low or change during the run. A bench that
   holds a logic input high must not reset the simulator.

Offset under mismatch
   On the first two mismatch samples at tt the trip point at code 32 lay at about +3.7 and +6.9 mV, beyond
   the specification's +-1.9 mV and partly beyond the trim range. The nominal column trips at about 1 uV.
   A run on an earlier design showed a 23 to 26 mV differential transient on the inputs 6 to 12 ns after
   half-tick 0, when stage 1's gate holds close just after the input hold opens, which left 0.4 to 12 mV on
   the inputs. Holding the inputs until the gates have settled is the fix to try first. It is not built yet.

Stage 1 gate holds not stored by the precharge
   The noise bench injects a test charge on each sampled node at its own opening instant. A charge on a
   stage 1 gate moves the comparator input 1.0 to 1.3 times as much as the same step at the inputs, so the
   gate holds, although they open before the Ct resets, are not stored. Their kT/C gives 196 uV of the
   240 uV estimate at tt against 120 uV. It is not fixed yet.

Column settling slower than planned
   The column settles with a time constant of about 80 ns rather than 25 ns. A step returned at half-tick
   15 leaves 5 to 10% of itself at the next conversion, and the trim step, delayed by 25 ns, no longer
   matches the column. The column bench measures each step on the column itself, so its trip point is
   referred correctly, but the memory between conversions remains.

Bench limits and ngspice plots
   The first gain run was stopped at signoff's default limit of 15 minutes with no figures, so the long
   benches carry their own limit. ``linearize`` makes a new current plot and left every scalar made
   before it undefined. The offset bench first spent about 5 minutes of CPU on each of its 90 mismatch
   runs, and now uses two conversions.

Clock energy read as zero
   Integrating v times i at an ideal pulse source returns on the falling edge what the rising edge
   delivered. The power bench counts the charge that the clock delivers while it is high, times vdd, and
   reports it apart from the column's power.

Column bench stopped at ss_cold
   In the first whole run of CI the column bench took 99 minutes at tt and at ff_hot and was stopped by
   its 100-minute limit at ss_cold, so the rows it feeds had no value there. Its limit is now 116 minutes,
   which still keeps CI within its two hours. The bench is far beyond the plan's 10 minutes, and a faster
   column simulation is open in ``signoff/pending``.

Goals on bench figures
   Bounds on the gain bench's code step and trim LSB were first written as goals, but a goal can only read
   the figures that rows use. They are now rows of the project's own configuration.

Switch drivers without RC ramps
-------------------------------

Inverter chain as the trim step delay
   A chain of eight L = 8 inverters delayed the trim step by more than 100 ns, and its slow edges kept the
   timestep near 50 ps for the whole delay. One skewed stage now charges a small node through series PMOS
   with a nearly constant current. Its ramp costs about ten timepoints, and only the inverter at its end
   costs an edge.

PMOS of L = 20 at ss
   A single 0.42/20 PMOS as that current source failed the BSIM model check of its bin at ss ("Pclm is
   not positive") in a plain ngspice run. The benches set ng_nomodcheck, so there it would have been
   simulated with that parameter. Two 0.42/9.75 devices in series give the 25 ns delay at tt.

Short and strobe too early
   With L = 4 in the short's delay stage and L = 1 in the strobe gate, the short closed 0.46 ns after the
   next stage's release and the strobe rose 0.87 ns after freeze4 at tt, where both need 1 ns. L = 8.5
   and L = 2 give at least 1.2 ns at ff_hot.

Sharp edges are not cheap at reltol 1e-5
   Every cluster of sharp driver edges costs 80 to 130 timepoints in the drivers bench. The step stays at
   20 to 40 ps for the 2 to 3 ns that the edges and their settling take, and about 15 more steps are
   needed to grow it back to 50 ns. Removing the RC ramps therefore cut the bench at tt from 5239 to 3793
   timepoints, by 28%, which is far less than the ramps' own cost suggested. The ordered events of a
   precharge now lie within 12 ns of its start, so that their clusters are short and partly shared.

Reset minimum taken after the reset opened
   The drivers bench took the reset's minimum over the 20 ns after pre, to catch a glitch in the hand-off
   from rst. The reset now opens about 12 ns after pre at tt, so the bench read 0 V. The window now ends
   2 ns after pre.

Cascade gain lost to the earlier Ct resets
   With the Ct resets opening about 12 ns into the precharge half-tick instead of 43 ns, every stage
   precharged about 30 ns longer before its release and kept a smaller transfer fraction. The cascade
   gain fell from 232.9 to 176.7 V/V at tt, from 184.8 to 133.7 V/V at ss_cold and from 229.5 to
   149.6 V/V at ff_hot. A run at tt with the same drivers but the resets opening at 40 ns gave 230.9 V/V,
   so the timing alone accounts for the loss. Two series 0.42/9.75 PMOS on their own inverter now ramp
   the reset's end, which opens the resets 35, 51 and 27 ns into the half-tick at tt, ss_cold and ff_hot.

Ramp node shorted to the reset gate
   The first version of that ramp named its middle node reset_x, which was already the stack node of the
   reset gate. The two nets merged, the ramp sat near 1.0 V and the resets opened only when pre fell. The
   ramp's node is now ramp_x.

Trim array
----------

One capacitor per bit saved little simulation time
   The first cut drew each 1.85 um unit as its own MIM instance, 96 on each side, and one instance per bit
   and side with MF = 2^bit was expected to shorten every bench that holds the array. The trim bench kept
   the same 6310, 6298 and 6310 timepoints at tt, ss_cold and ff_hot and the same figures to every printed
   digit, and its CPU time moved by less than the spread between repeated runs. The gain bench at tt took
   337 s of CPU against 366 s for the first cut, in two runs made side by side. The sign-off models under
   ``libs.tech/combined`` describe cap_mim_m3_1 as a single capacitor with no internal nodes. Only the
   ``libs.ref`` model has the series resistors that add two nodes an instance. The array stays at one
   capacitor per bit and side because its netlist is smaller, and the column's simulation time must be
   cut elsewhere.

Gate hold too short to settle
   Moving the reset's end off pre_late took a gate load off that node, and the gate holds closed for only
   3.5 ns at tt. The stage gains fell to 2.4, 2.9, 3.7 and 4.4 and the cascade gain to 75.7 V/V with the
   late reset (142.6 V/V with the early one), because the gates had not reached VBN and VBP when the holds
   opened. The hold's pull-up is now 0.42/9.75, and the holds close for 6.9, 10.3 and 5.2 ns at tt,
   ss_cold and ff_hot. The cascade gain is 210.5 V/V at tt and 169.6 V/V at ss_cold in the gain bench.

Short gate hold stored the bias kick
   With the gate holds closed for only about 7 ns, the sized cascade's untrimmed offset at ff_hot reached
   several millivolts, and 20 of 30 samples gave no linear trip, where the first cut's drivers, whose
   holds closed for about 25 ns, left every sample within 0.7 mV. The holds sampled VBN and VBP at the
   peak of their kick, and the two sides' holds sampled it differently. Two series 0.42/9.75 PMOS now end
   the hold at 31, 40 and 25 ns at tt, ss_cold and ff_hot, and a 0.42/4 inverter input on the reset ramp
   opens the Ct resets at 43, 63 and 34 ns. Eight ff_hot samples then lay within -0.46 to +0.64 mV.

Strip layout
------------

Drawn wiring cut the cascade gain by 2.8 times
   The first extracted strip kept the schematic's sizes and lost most of its gain. The gain bench at tt
   read 67.6 V/V against 188.6 V/V on the schematic, and the strip bench 93 to 146 V/V over the three
   corners. Each stage's gain is about f Ct/Co, and the drawn outputs added 47, 29 and 25 fF a side to
   stages 1 to 3 and about 10 fF to stage 4, against 4 fF estimated. The loss was 0.75 to 0.8 at every
   stage. Stage 1's 5 um pads, which only set its gain near 4.7, are gone, because its wiring now loads
   it as much. Ct of stages 2 and 3 grew from 16 to 18 um a side and Ct of stage 4 from 5.8 to 6.6 um.
   The extracted gain is then 162.0, 193.0 and 135.1 V/V at tt, ss_cold and ff_hot in the gain bench.

Trim LSB grew with the drawn array
   The extracted trim array adds about 100 fF of wiring to each input, which lowers the input division
   from 0.649 to 0.622 at tt. With the trim levels 9.4 mV apart, the trim LSB through the pixel path read
   115.0, 123.0 and 105.9 uV at tt, ss_cold and ff_hot. The levels are now 8.0 mV apart, which gives
   97.9, 104.7 and 90.1 uV. The largest code step at ss_cold, between codes 47 and 48, fell only from 152.4
   to 135.7 uV, so part of it does not scale with the levels.

Labels lifted to the wrong place
   The first strip script read a child's label with findlabel and took the box that Magic reported,
   but it mixed Magic's internal units with lambda, and a missed label left the box where it was. Every
   control label landed up to 9.8 mm above the strip. The script now clears the box first, fails when
   it stays empty, and converts internal units to microns.

Inner nets renamed by extraction
   With the strip drawn, the gain and noise benches lost every probe inside it, because the extracted
   strip names a net xcascade_s1p where the schematic has xcascade.s1p, and signoff did not rename
   these probes, which reach the strip through the column's instance. The benches now use the
   extracted names.

Column logic
------------

Logic power read from the kit's cell netlists
   The power bench simulated the synthesized logic as the kit's SPICE cells, whose transistors have no
   junction areas, with no wiring between the cells. It read the logic at 2.20 uW and the column at
   11.63 uW at tt. The same netlist with every cell extracted from the kit's Magic view drew 3.66 uW
   alone in bypass. The power bench now simulates the routed logic as Magic extracts it from its
   layout.

Clock tree of clkbuf_16 on the 4 MHz clock
   Extracted from its routed layout, the logic drew 11.86 uW and the column 21.30 uW at tt. The stock
   flow had given the 4 MHz clock nine clkbuf_16 for four registers and the clock gate, three of them
   delay buffers ahead of the registers' branch, and every output a clkdlybuf4s15_1. The flow now
   builds a tree of clkbuf_1 for the gated search clock alone, without delay buffers or dummy loads,
   and adds no port buffers.

Ten flip-flops on the 4 MHz clock
   The kit's Liberty gives a dfrtp_1 about 35 fJ of internal energy a clock cycle, 0.14 uW at 4 MHz
   before its output moves. The sequencer had eight count registers in two Gray pairs and two
   synchronizer registers on the clock. The count is now four registers, the synchronizer is clocked
   through the search gate, and the gate shuts once the search is done, so its twenty registers stop
   as well.

Phase glitches from a parity-decoded count
   The first four-register count, a Gray count on the falling edge and a toggle on the rising edge
   whose parity gave the lowest bit, glitched the strobe and stage 4's freeze rail to rail for 0.3 ns
   at the start of half-tick 14, in a simulation of the synthesized logic with extracted cells. Every
   phase is now written so that it reads each count register once, in the one 16-state cycle that
   allows it up to the order of the registers, and make checks the routed netlist for it. The check
   finds 21 phases of 22 at fault in the old count's synthesized netlist.

Hold buffers on the count registers
   The phase outputs were timed against the mean clock arrival of all registers, which the 22
   registers behind the clock gate set about 0.5 ns late, so every phase missed hold by up to 0.22 ns
   at ff_n40C_1v95 and the flow put delay gates on the count registers' outputs, which drew about
   0.5 uW in a simulation of the logic alone. The gated search clock is now a clock of its own in the
   constraints, and the phases are timed against the count registers.

Outputs merged by the flow
   Two pairs of phases are the same signal. With port buffers off, the flow's timing-driven placement
   removed the buffers that synthesis had given them, each pair shared one net, and the extraction
   kept one pin of each. Placement is no longer timing driven, which keeps those buffers.

Column model
------------

Model LSB taken across the MSB carry
   The model bench first took the trim LSB as half the trip change from code 31 to 33. The step from
   31 to 32, where every bit flips, is 81 uV at tt against 97 uV from 32 to 33, so the LSB read 89.1 uV
   and the model's trip at code 37 missed the transistors' by 42.2 uV at tt and 42.6 uV at ff_hot.
   The LSB is now the mean step from code 24 to 40, 97.2 uV at tt, and the error is 2.4 and 4.1 uV.

Noise bench unsettled at ss_cold
   The model bench needs the noise at every corner, and the noise bench failed at ss_cold: its first
   reference conversion moved the input node by 35.4 mV with no test charge, against 11.0 mV in the
   last, because the bias was still settling after one warm-up conversion. The bench now runs three
   warm-up conversions, and gives 237.9 uV rms at ss_cold. At tt the estimate moved from 280.0 to
   273.3 uV.
