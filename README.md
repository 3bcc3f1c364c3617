# Lodix

Lodix is a column-parallel single-bit readout for a photon-counting image sensor in SKY130. Each column
turns a step on its pixel column line into one bit at 500 kS/s. A start-up calibration places the trip
point at 500 uV, so a fall of 1 mV reads 1 and no fall reads 0 once the noise row below is met.

The signal path is a DC-blocking input, four fully differential charge-transfer amplifiers (CTAs) that
amplify one after another, and a clocked latch comparator. A 6-bit twin MIM trim array injects a purely
differential charge at the first stage's inputs, and a search in the column logic sets its code. A bias
generator feeds the column sinks, the CTA gate hold levels and copies of them on which the gates are
parked before each hold. The logic sequences every phase from a 4 MHz clock, on both edges.

```
 pixel column ─┬─ Cb+ 1.5 pF ─┬─ inp ─┐   ┌──────┐ ┌──────┐ ┌──────┐ ┌──────┐  ┌────────────┐
 column sink ──┘   vpre switch┤       ├──►│ CTA1 ├►│ CTA2 ├►│ CTA3 ├►│ CTA4 ├─►│ comparator ├─► dout
                   trim array ┤       │   └──────┘ └──────┘ └──────┘ └──────┘  └─────┬──────┘
 reference column ─ Cb- 1.5 pF┴─ inn ─┘        ▲ switch drivers                       │
 bias generator ─► column sinks, vbn, vbp      │                                      ▼
 clk, rst_n ─────► sequencer and calibration search (SystemVerilog) ─► phases, trim code
```

## Results

Every figure below is made by `signoff run signoff/lodix.toml` and `signoff run signoff/strip.toml` on
commit 8f0d8f3 in the CI run of a clean clone, unless its row names another run. The strip (trim array, CTA cascade and
comparator) is simulated as extracted from its layout, capacitance only. The bias generator, input,
column sinks and drivers are simulated as schematics, because the specification draws the strip alone,
and the logic runs as RTL under d_cosim, except in the power bench, which simulates the logic as
extracted from its routed layout. signoff labels every row of signoff/lodix.toml "met on the schematic". The untrimmed offset is taken at code 32
before trim, and every other column figure after calibration.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, function_corners, correct decisions in noiseless transients (with the noise row open, a single decision at 0 or 1 mV can still err) | 32 of 32 | 32 | 32 | 32 | met |
| calibration_length, conversions | at most 32 | 28 | 28 | 28 | met |
| trip_point, uV after calibration | 350 to 650 | 520.6 | 451.8 | 568.2 | met |
| cascade_gain, V/V | at least 120 | 157.2 | 209.7 | 126.2 | met |
| untrimmed_offset, uV, least and greatest of 30 samples | within +-1900 | -404 to +475 | -2034 to +1145, 1 sample without a value | -872 to +1149, 6 samples without a value | open |
| offset_spread, uV, one sigma (stretch) | at most 400 | 227 | 760 of 29 samples | 432 of 24 samples | open |
| noise, uV rms (estimate) | at most 120 | 290.1 | | 339.9 | open |
| power, uW | at most 12 | 11.58 | | | met |
| logic_power, uW, logic supply and clock pin (own row) | at most 2.5 | 2.20 | | | met |
| bias_startup_time, us | at most 20 | 3.87 | 4.52 | 3.24 | met |
| bias_startup_current, uA | at least 0.5 | 4.19 | 2.96 | 5.54 | met |
| strip_gain, V/V, extracted strip alone (`signoff run signoff/strip.toml` on commit 5306636) | at least 120 | 267.2 | 375.3 | 208.2 | met |
| code_step, uV (own row) | at most 130 | 112.7 | 129.2 | 101.6 | met |
| trim_lsb, uV (own row) | 90 to 110 | 97.9 | 104.7 | 90.1 | met |
| bit1_lsb, uV, trim LSB of bit 1 alone (own row) | 90 to 110 | 103.7 | 110.5 | 95.7 | open |
| trip_point_tight, uV (stretch) | 400 to 600 | 520.6 | 451.8 | 568.2 | met |
| model_trip, uV between the model's trip and the transistors' (model and extracted strip) | at most 60 | 1.10 | 3.54 | 1.42 | met |
| logic_bench, failures (model, Icarus) | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| flow_setup, ns of setup slack at ss_n40C_1v60 with 5% derate | at least 0 | 16.03 | | | met |
| flow_hold, ns of hold slack at ff_n40C_1v95 with 5% derate | at least 0 | 0.148 | | | met |
| flow_route, routing violations | 0 | 0 | | | met |

With Gaussian noise of the estimated rms about the measured trip, 3.6% of decisions at 0 mV and 4.9%
at 1 mV would err at tt, and 4.7% and 10.2% at ff_hot. These rates are computed from the trip and noise
figures of this table, not simulated.

The calibrations end at code 37 at tt, 36 at ss_cold and 38 at ff_hot. A sample without a value gives
no pair of conversions with a slope within 100 to 400 V/V (one at ss_cold, six at ff_hot), and the
ss_cold sample at -2034 uV lies beyond the limit. The power figure counts the energy that vdd, the
logic's supply, vpre and the trim levels deliver: 9.50 uW for the analog supply (3.34 uW idle in
reset), 2.02 uW for the logic and 0.18 uW for the clock. The logic's extraction includes its devices'
junctions and its wiring capacitance, lumped to ground.

model_trip at ss_cold is not repeatable to a few uV. It read 6.46 uV in the CI run of commit dea98e3
and in the model bench at ss_cold on commit 89e5183, 3.54 uV in this run, and 6.45 uV in the CI run of
commit ac019ff, whose logic is the same as this run's. The comparator input of its transistor run
differed by up to 1.05 mV at the steps around the trip between the runs that read 6.46 and 3.54 uV.
The cause was not traced.

The gain bench reads bit1_lsb as half the trip change from code 32 to code 34, the only code it runs
whose trim bits 0 and 1 differ, so the row sees the two bits exchanged (doc/design_review.rst, case 31).
It lies 5 to 6% above trim_lsb at every corner, which leaves it open at ss_cold.

Noise terms from the same run, input-referred in uV rms:

| Term | tt | ff_hot |
|---|---|---|
| stage 1 transfer (Ct 1.5 pF, x = 0.44) | 264.5 | 310.9 |
| stage 2 gate holds | 71.8 | 81.1 |
| stages 2 to 4 transfer | 59.0 | 74.8 |
| stage 1 output release | 57.7 | 66.8 |
| column sinks | 40.8 | 39.4 |
| stage 2 output release | 20.4 | 22.3 |
| stage 1 gate holds, NMOS and PMOS | 3.5 and 5.1 | 2.8 and 5.2 |
| all other terms | below 7 | below 8 |
| total | 273.3 | 324.7 |

The pixel's own noise (176.9 uV at tt) is printed by the bench and left out of the total, because the
pixel is the signal source.

The strip bench (benches/strip.sp) holds the extracted strip and nothing else of the column, so its
row is judged on the extraction alone. Sources drive every control line, the park lines included,
with the edges and order that the drivers deliver at the strip's ports in the column, at each corner.
The hold and park levels come from kit replicas of the bias generator's diodes behind its output
impedance, and the inputs come through kit blocking capacitors and hold switches. The bench's gains
lie within 0.6% of those of the column around the extracted strip, which a copy of the former bench
that holds the column reads as 267.8, 373.3 and 208.5 V/V on commit f7c34b8. VBN and VBP at every
hold opening lie within 3.9 mV of the column's.

## Bench cost

From the CI run of commit 8f0d8f3, on 8 cores with every core busy. CPU is ngspice's analysis time,
memory its largest program size. Only the power bench's memory comes from that run (the largest of
the whole run), and the others from the CI run of commit dea98e3.

| Bench | Conversions | Accepted timepoints | CPU, s | Memory, MB |
|---|---|---|---|---|
| column, each corner | 63 | 155,249 to 163,796 | 1307 to 1469 | 979 |
| offset, each of 90 samples | 3 | 4,363 to 4,741 | 42.2 on average, at most 70.0 | 474 |
| gain, each corner | 20 | 39,127 to 39,514 | 335 to 381 | 484 |
| noise, tt and ff_hot | 15 | 18,956 and 18,790 | 232 and 243 | 664 |
| power, tt | 2 | 5,539 | 367 | 1796 |
| startup, each corner | 0 | about 8,060 | 2.0 to 2.5 | 71 |
| model, each corner (trips at 3 codes, noise, bypassed column) | 25 | 32,925 to 34,960 | 358 to 417 | 955 |
| strip, each corner (`signoff run signoff/strip.toml` on commit 5306636) | 6 | 12,875 to 13,133 | 23.4 to 24.2 | 206 |

The spec and fault stages of `signoff run signoff/lodix.toml` took 211.7 CPU-minutes of ngspice
analysis, and the whole CI run about 36 minutes of wall time, over the 200 CPU-minute budget. Part of it is the parked
gates: the park pulse and the hold's own end add events to every stage's precharge, which raised the
column bench from about 127,000 to 159,000 timepoints and the gain bench from 33,300 to 39,300 (one
more conversion included). The rest is the time per timepoint, which about doubled against the CI run
of commit 384ad0b (127 CPU-minutes) for benches whose timepoints barely moved, such as the offset
bench (25.8 s a sample then, 42.2 now). Run alone on commit 2713cf1, the model bench took 199 to 236 s
a corner. The column and model benches over their budgets and the CI total stand in
`signoff/pending`.

The power bench is over its 1 GB memory budget, and the memory is spent as the netlist is read, not in
the transient. ngspice keeps the expanded netlist, in which every instance of the kit's transistor
subcircuits carries its own copy of its device's binned model cards, commented out but not freed, about
0.6 MB a transistor. The logic as extracted from its routed layout holds 2087 MOS. On commit 2713cf1,
when the logic's 1800 MOS came from the kit's cell netlists, they parsed to 1.30 GB alone and the
column to 0.41 GB, while the transient, KLU and the saved vectors added about 20 MB. The row stands in
`signoff/pending`.

## Strip layout

The strip is one column of blocks 60 um wide and 285.2 um tall (17,109 um2), drawn by layout/strip.tcl
from the block scripts beside it. From the bottom it holds the trim array (78.3 um), CTA stages 1 to 4
(70.7, 51.1, 51.1 and 19.9 um) and the comparator (14.1 um), as the GDS of commit f7c34b8 gives them. The differential signal runs up the middle on two
met2 lines at x = 29 and 31 um, and each stage's outputs continue as the next stage's inputs. vdd and
vss run as met2 straps along both edges. Every control and bias line crosses its block on met1 and is
labelled at the left edge, where the drivers sit. Each stage has its own vbn, vbp, vpre, vbn_park and
vbp_park lines, which the level above joins.

Each block draws its n side as the mirror image of its p side about the centre line. The trim array
places each side's 1.85 um units in a grid of 9 by 16, whose inner 7 by 14 are active and point
symmetric, so every bit above bit 0 has its centroid at the centre, and a ring of dummy units tied to
vss surrounds it. The comparator's input pair shares one diffusion with a shorted dummy gate at each
end. DRC (Magic's full rules and the kit's KLayout deck, antennas and density not run) and LVS
(310 devices and 73 ports as netgen counts them, commit f7c34b8) are clean in the same run.

![Strip layout, trim at the bottom and comparator at the top](doc/strip_layout.png)

The picture is generated by `make layout-plot` (scripts/layout_plot.py) from the built layout.

## Other recorded runs

| Run | Figure |
|---|---|
| `make reltol` on the sources of commit 91094a2, with the extracted strip: trip at code 32 and cascade gain, reltol 1e-4 and 1e-5 | tt: trip -18.52 and -18.51 uV, gain 161.97 and 162.02 V/V; ss_cold: trip -13.56 and -13.45 uV, gain 193.03 and 193.37 V/V. The trip moves at most 0.11 uV and the gain 0.18%, within 10 uV and 1%, so the sign-off runs at 1e-4 |
| `make startup-calibration` on the sources of commit 91094a2, with the extracted strip: supply ramp, rst_n released 20 us after the supply is final | 28 conversions, code 37, 4 of 4 checked decisions correct, calibration step 491 uV on the column, 988 CPU-seconds |
| `make crossings` on the sources of commit 91094a2, with the extracted strip: bias, startup, comparator, drivers, trim, cascade, offset (no mismatch) and gain at four crossings | every block works; trim_lsb misses at ff_low_supply (89.0 uV) and ss_low_passives (87.8 uV), code_step at ss_high_supply (131.7 uV) and ff_high_passives (134.2 uV) |
| `signoff sim signoff/lodix.toml logic` on commit 6c6e5a4: logic bench and reset test in Icarus | 0 failures and 0 unknown outputs; 28 calibrations, 19,961 half-ticks checked against the phase table, 124 decisions checked |
| comparator bench at ss_cold, first cut | decision 290 ns at vpre - 0.3 V and 0.55 ns at vpre + 0.3 V with 10 mV in, 5 of 5 correct |
| `make calibration-spread` on commit fe77888 (the circuit and benches of 384ad0b): the model bench at each corner, then 1000 seeded calibrations a corner with the corner's noise | trimmed trip mean 541.1, 540.6 and 545.0 uV, sigma 133.0, 113.9 and 154.6 uV at tt, ss_cold and ff_hot; 774, 650 and 724 of 1000 within 350 to 650 uV, because the noise is 2 to 3 times its limit |
| `signoff sim signoff/lodix.toml model --corner ss_cold` on commits 7275a72 and 2713cf1, one after the other beside other simulations | 36,977 timepoints and 264.3 s before (offset deck 3,699, 3,748 and 3,707, noise 16,229, bypassed column 9,593), 28,400 and 235.5 s after (offset deck 7,671, noise 16,229, bypassed column 4,500); the noise bench took 125.0 and 144.2 s of them |
| `signoff sim signoff/lodix.toml power --corner tt` on commit 89e5183: the logic of ten flip-flops on the 4 MHz clock, extracted from the stock flow's routed layout, with its clock tree of clkbuf_16 and its port buffers | 21.30 uW (analog supply 9.37, logic supply 11.86, clock pin 0.22), logic_and_clock_uw 12.08 |
| `signoff sim signoff/lodix.toml gain` at each corner on copies of commits 7275a72 and a723e1c with tests/faults/blocking_capacitor_size.patch applied | trim_lsb 54.4, 58.8 and 49.6 uV at tt, ss_cold and ff_hot on both, and cascade gain 195.4, 233.9 and 162.0 V/V |
| the same on copies of commit fb0e956 with trim bits 0 and 1 exchanged in the trim driver, once by the bit inverters' inputs written off3,off2,off0,off1 (review case 31) and once by the NAND inputs written code5,code4,code3,code2,code0,code1 | bit1_lsb 47.0, 29.7 and 85.7 uV at tt, ss_cold and ff_hot for the first, 54.5 and 50.4 uV at tt and ff_hot for the second; trim_lsb and code_step move by 0.3 uV at most |

The crossings are ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, ss with low passives and ff with high
passives. At all four the bias settles within 4.5 us, the comparator decides 5 of 5 (286 ns at the
lowest common mode with ss and low passives), the cascade gain of the gain bench is 144.9 to 198.6 V/V,
and the nominal trip at code 32 lies within 21 uV of zero. The trim LSB spreads from 87.8 to 107.5 uV
over the crossings, so the 8.0 mV trim levels leave the trim_lsb and code_step rows at their edges
there, as they are at ff_hot and ss_cold. The cascade bench simulates the cascade's schematic, which
no longer carries wire loads or stage 1's pads, so its gains (700 to 1410 V/V) are not the column's.

## Getting started

You need the tools of a SKY130 analog flow on your PATH (xschem, ngspice with d_cosim, Magic, Netgen,
KLayout with its Python module, Verilator, Icarus Verilog, Yosys with read_slang), `PDK_ROOT` pointing at a SKY130A install, Python 3 with pytest, and
`signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off.
Anything else, SIGNOFF OPEN included, leaves the items in `signoff/pending` open.

Build everything and run the whole column at the typical corner:

```
make column
```

Run the project's own tests:

```
make test
```

`make` alone builds the leaf netlists from xschem, the strip layout from Magic Tcl (build/layout/strip.gds),
the Verilator library that d_cosim loads, the logic synthesized to sky130_fd_sc_hd cells, and the logic
placed and routed by the kit's stock OpenROAD flow (build/flow, 2 to 3 minutes) and extracted from its
layout with Magic for the power bench (build/logic/column_logic.spice). `make layout-plot` renders doc/strip_layout.png from the built layout with KLayout. CI runs `.ci/run`, which builds from source,
runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.
`make reltol` runs the trip point at code 32 and the cascade gain with reltol ten times tighter, at tt and
ss_cold. `make crossings` runs the block benches at the crossings of the supply, temperature and passive
ranges, and `make startup-calibration` runs a calibration from a supply ramp. They are too long for CI.
`scripts/flow.sh` places and routes the netlist that `make synth` writes with the kit's stock OpenROAD flow, times
it at the slow and the fast corner, and prints the worst slacks and the routing violations left. It
stops with an error after 10 minutes.

## Column ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| col, colref | input | pixel column and dark reference column |
| vpre | input | vdd/2, precharge level of the inputs and stage outputs |
| vtrim_lo, vtrim_hi | input | trim levels, 8.0 mV apart about vdd/2 |
| clk | input | 4 MHz, 50% duty cycle; a conversion is 16 half-ticks of 125 ns |
| rst_n | input | active low; must stay low for at least 20 us after the supply is final |
| cal_bypass, code_in[5:0] | input | load code_in instead of calibrating |
| dout | output | decision of the previous conversion, valid from 300 ns after half-tick 0 until the next half-tick 0 |
| cal_busy, cal_done | output | calibration state; the 500 uV calibration step must be applied while cal_busy is high |
| trim[5:0] | output | trim code in use |

## Calibration

The trip point is Voff + (code - 32) x 100 uV for a falling column. After reset release the search
decides the code MSB first, each bit by a majority of three conversions, and then retries the upper
neighbour of its result, so a single bit lost to noise costs no code. After calibration a half-LSB unit
is enabled, which centres the trip in (450, 550] uV. A trial code stands for four conversions, because
a decision is read one conversion after its own, so calibration takes 28 conversions. With cal_bypass
set, code_in is used as it is and the half-LSB unit stays off.

## Phases

| Half-tick | Event |
|---|---|
| 0 | stage 4 frozen, comparator strobed |
| 1 | stage 1 released; the pixel and the trim array step |
| 6, 7, 8 | stage 2 reset, precharged (stage 1 frozen), released (stage 1 shorted); the pixel returns at 8 |
| 9, 10, 11 | stage 3 reset (the trim returns), precharged (stage 2 frozen), released (stage 2 shorted) |
| 11 | stage 1 reset with its gates at their off rails, inputs held at vpre |
| 12 | stage 1 precharged until its release at half-tick 1; stage 4 reset, comparator reset |
| 13, 14 | stage 4 precharged (stage 3 frozen), released (stage 3 shorted); the search reads the decision at 14 |

The count is a cycle of 16 states of four registers, two stepped on rising edges and two on falling
edges, and one register changes a half-tick. In this cycle every phase can be written so that it reads
each register once, so no phase can glitch while a register changes. `make` checks the routed netlist
for this (scripts/glitch_check.py) and stops where a phase reads a count register along two paths or
through a cell that reads an input twice. The search registers and the reset synchronizer are clocked
through the kit's clock gate, which opens once a conversion while the search runs and stays shut after
it, so only the four count registers and the gate see the 4 MHz clock. The flow builds a clock tree
for the gated clock alone and adds no port buffers.

In reset the sequencer holds the count at half-tick 11, so the first conversion after release runs the
whole stage 1 precharge. The stage drivers order the events inside a precharge half-tick: the freeze
opens within 1 ns and the gates float at their rails, the park switches connect the gates to vbn_park
and vbp_park from about 21 to 30 ns, the gate holds close about 1 ns after the park switches open and
open at about 37 ns, and the Ct resets open at about 43 ns (tt, driver bench on commit f7c34b8).
Parking late keeps the held devices from conducting into their reset Ct for more than about 23 ns. The
park lines are copies of the hold levels with their own 6 pF, so they take the gates' swing from the
rails, and the holds close on a step of a few tens of millivolts. VBN opens within 4.6 mV and VBP
within 5.6 mV of rest at tt, and VBP within 8.7 mV at ss_cold (gain bench on commit f7c34b8), where
gates parked at the rails left them up to 42 mV low and 52 mV high. The input
holds open at the start of half-tick 12, well before the gate holds open, so their charge stays on the
coupling capacitors. The delays come from skewed inverters and short series-PMOS ramps, with no RC
ramp.

## Column model

`model/column.sv` holds `column_model`, a real-number model of the column built around the same
`rtl/column_logic.sv` that runs on the transistors. It has the column's logic ports, and a real input
`column_fall_v` in place of the pixel column, which carries the fall of the column in volts (positive
for a fall). Stage 1 samples the fall and the noise when it freezes at half-tick 7, against the trip
point that the trim array stepped in at half-tick 1. Each later stage multiplies the output of the one
before at its own freeze. The comparator decides 1 at the strobe when its input is at least zero, that
is when the fall plus the noise reaches the trip point

    trip = voff_v + (code - 32) x lsb_v (+ half_v with the half-LSB unit on)

dout is unknown until 300 ns after each strobe, so a logic that reads it too early sees X. At the end
of every calibration the model prints `code = N` and `trip_uv = X`, the trip point at the final code
with the half-LSB unit as the logic leaves it.

Every parameter can be set at run time by a plusarg of its own name (`vvp sim.vvp +voff_v=250e-6`).
The defaults are round values near the typical corner, and a bench that needs a corner sets its own.

| Parameter | Default | Meaning |
|---|---|---|
| division | 0.9 | column step to CTA input |
| transfer1 to transfer4 | 0.45, 0.67, 0.67, 0.67 | transfer fraction of each stage |
| ratio1 to ratio4 | 12, 5, 5, 5 | Ct/Co of each stage |
| voff_v | 0 | untrimmed trip point at code 32 with the half-LSB unit off, V |
| lsb_v | 100e-6 | trim LSB, V |
| half_v | 50e-6 | half-LSB unit, V |
| noise_v | 0 | input-referred noise, V rms |
| seed | 1 | seed of the noise ($dist_normal) |

The cascade gain is division times the product of transfer and ratio over the four stages (182.7 V/V
with the defaults).

## Model bench

`signoff sim signoff/lodix.toml model --corner CORNER` sets the model's parameters from transistor
runs at that corner and checks the model against the transistors (scripts/model_bench.py). It runs
benches/model_offset.sp and the noise bench side by side. The offset deck searches the trip at code 32
over three conversions, as the offset bench does, and then at codes 24 and 40 over two conversions
each. The code changes during half-tick 11 of the conversion before, while stage 1's inputs are held at
vpre, and each trip is the zero between the last two conversions at its code. The trip at code 32 gives
voff_v, the mean step from code 24 to 40 gives lsb_v, the slope at code 32 gives the cascade gain, and
the noise bench gives noise_v, the input division and the split of the gain over the stages. half_v is
taken as half an LSB, because no deck measures it. The model then calibrates in Icarus with seed 1.
Last, the transistor column runs with cal_bypass at the model's code (benches/model_trip.sp). A warm-up
conversion steps to the trip that the model predicts for that code with the half-LSB unit off, the
next two step 100 uV either side of it, and the trip is interpolated between them from the comparator
input at the strobe. trip_error_uv is the distance between the model's and the transistors' trips at
that code, both with the half-LSB unit off. The transistor run is a different deck from those the
parameters came from.

ngspice lowers the transient's trtol from 7 to 1 in any circuit with XSPICE devices, so
benches/model_trip.sp sets it back to 7 (`set xtrtol=7`), the value at which every other deck runs and
reltol was chosen. At ss_cold this removed 42% of the run's timepoints and moved the trip by 0.2 uV.

`make calibration-spread` runs the model bench at each corner and then 1000 calibrations of the model
with those parameters and the corner's noise (scripts/calibration_spread.py,
benches/calibration_spread_tb.sv), and prints the spread of the trimmed trip.

## Logic bench

`signoff sim signoff/lodix.toml logic` runs two Icarus benches around the model through
`scripts/logic_bench.py`, and prints `failures` and `unknown_outputs`. `tests/logic_tb.sv` checks every
phase output against the phase table at every half-tick, in reset and out of it. It calibrates offsets
across +-1.9 mV without noise, where the trip must land in (450, 550] uV on the ideal code, and with
100 uV rms of noise at three seeds, where it must land in (350, 650] uV. It also drives the code to both
ends of the trim range, flips single votes, runs cal_bypass with two values of code_in, and resets the
column in the middle of a conversion and in the middle of a calibration. `tests/logic_reset_tb.sv`
samples every output of the logic every 5 ns from the second rising edge in reset, through two
calibrations, and counts the outputs that are ever unknown.

The planted fault `tests/faults/late_stage1_freeze.patch` freezes stage 1 one half-tick late, and the
logic bench must fail on it.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and the check named must
fail on the copy while it passes on the project.

| Patch in tests/faults/ | Slip | Caught by |
|---|---|---|
| release_driver_input.patch | the release driver's second inverter takes rel instead of release_b | cascade_gain (gain bench, every corner) |
| bias_startup_gate.patch | the bias start-up transistor takes its gate from vn instead of xs | bias_startup_current (startup bench, every corner) |
| stage3_copied_widths.patch | stage 3 is drawn with stage 2's device widths | LVS of the strip (signoff/strip.toml) |
| late_stage1_freeze.patch | stage 1 is frozen one half-tick late | logic_bench |
| blocking_capacitor_size.patch | the blocking capacitors are drawn 37.2 um square instead of 27.2 um | trim_lsb (gain bench, every corner) |

## Sources

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: bias, column_sink, input, trim, trim_driver, cta, comparator, stage_driver, column_driver |
| `layout/` | Magic Tcl of the strip: the trim array, the CTA stage, the comparator, and the script that stacks them |
| `spice/` | hand-written levels above the leaves: cascade, drivers, strip, column |
| `rtl/` | column logic and its d_cosim wrapper |
| `model/` | real-number model of the column around the column logic |
| `flow/` | OpenROAD-flow-scripts configuration, constraints and timing script of the logic |
| `benches/` | ngspice testbenches and the bench models of the pixel and the phases |
| `scripts/` | netlisting, the routed logic's extraction, its wrapper and its glitch check, the figures of the column and noise benches, and the logic bench runner |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | the project's own tests |
| `doc/` | design review table, failure notes and the strip layout picture |

The leaf schematics are the source. Edit them in xschem and run `make netlists`. Repeated units are drawn
as instance arrays (the column sink's MS[3:0]), and xschem names each member with brackets (XMS[3]).
The control language reads brackets as an index, so a bench must put such a name in double quotes.
