# Lodix

Lodix is a column-parallel single-bit readout for a photon-counting image sensor in SKY130. Each column
turns a step on its pixel column line into one bit at 500 kS/s. A fall of 1 mV reads 1 and no fall reads
0, because a start-up calibration places the trip point at 500 uV.

The signal path is a DC-blocking input, four fully differential charge-transfer amplifiers (CTAs) that
amplify one after another, and a clocked latch comparator. A 6-bit twin MIM trim array injects a purely
differential charge at the first stage's inputs, and a search in the column logic sets its code. A bias
generator feeds the column sinks and the CTA gate hold levels. The logic sequences every phase from a
4 MHz clock, on both edges.

```
 pixel column ─┬─ Cb+ 1.5 pF ─┬─ inp ─┐   ┌──────┐ ┌──────┐ ┌──────┐ ┌──────┐  ┌────────────┐
 column sink ──┘   vpre switch┤       ├──►│ CTA1 ├►│ CTA2 ├►│ CTA3 ├►│ CTA4 ├─►│ comparator ├─► dout
                   trim array ┤       │   └──────┘ └──────┘ └──────┘ └──────┘  └─────┬──────┘
 reference column ─ Cb- 1.5 pF┴─ inn ─┘        ▲ switch drivers                       │
 bias generator ─► column sinks, vbn, vbp      │                                      ▼
 clk, rst_n ─────► sequencer and calibration search (SystemVerilog) ─► phases, trim code
```

## Results

Every figure below is from a schematic simulation, made by `signoff run signoff/lodix.toml` on commit
e75141d, unless its row names another run. No layout is drawn yet, so no figure is extracted. The
untrimmed offset is taken at code 32 before trim, and every other column figure after calibration.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, function_corners, correct decisions | 32 of 32 | 32 | 32 | 32 | met |
| calibration_length, conversions | at most 32 | 28 | 28 | 28 | met |
| trip_point, uV after calibration | 350 to 650 | 485.4 | 527.2 | 437.7 | met |
| cascade_gain, V/V | at least 120 | 188.6 | 230.3 | 160.8 | met |
| untrimmed_offset, uV, least and greatest of 30 samples | within +-1900 | -643 to +610 | -1244 to +806, 3 samples without a value | -901 to +636 | open |
| offset_spread, uV, one sigma (stretch) | at most 400 | 306 | 478 of 27 samples | 389 | open |
| noise, uV rms (estimate) | at most 120 | 265.9 | | 302.4 | open |
| power, uW | at most 12 | 11.72 | | | met |
| bias_startup_time, us | at most 20 | 3.87 | 4.52 | 3.24 | met |
| bias_startup_current, uA | at least 0.5 | 4.19 | 2.96 | 5.54 | met |
| code_step, uV (own row) | at most 130 | 107.3 | 126.6 | 97.4 | met |
| trim_lsb, uV (own row) | 90 to 110 | 107.8 | 116.95 | 97.8 | open |
| trip_point_tight, uV (stretch) | 400 to 600 | 485.4 | 527.2 | 437.7 | met |
| model_trip, logic, flow rows | | not built | | | open |

All three calibrations end at code 36. The three ss_cold samples without a value are 15, 20 and 27.
The offset bench starts cold, and vbp still creeps by 17, 8, 5 and 3 mV over the first conversions at
ss_cold, so their three conversions do not give a linear pair within 100 to 400 V/V. The power figure
counts the energy that vdd, the logic's supply, vpre and the trim levels deliver.

Noise terms from the same run, input-referred in uV rms:

| Term | tt | ff_hot |
|---|---|---|
| stage 1 transfer (Ct 1.5 pF, x = 0.44) | 237.7 | 271.3 |
| stages 2 to 4 transfer | 65.1 | 78.7 |
| stage 2 gate holds | 68.6 | 76.7 |
| stage 1 output release | 54.4 | 60.1 |
| column sinks | 40.8 | 39.4 |
| stage 2 output release | 20.0 | 21.9 |
| stage 1 gate holds, NMOS and PMOS | 6.1 and 8.0 | 3.0 and 5.2 |
| all other terms | below 6 | below 7 |
| total | 265.9 | 302.4 |

The pixel's own noise (177.0 uV at tt) is printed by the bench and left out of the total, because the
pixel is the signal source.

## Bench cost

From the same run, on 8 cores with other simulations beside it. CPU is ngspice's analysis time, memory
its program size at the end of the run.

| Bench | Conversions | Accepted timepoints | CPU, s | Memory, MB |
|---|---|---|---|---|
| column, each corner | 63 | 138,051 to 145,415 | 1039 to 1044 | 418 |
| offset, each of 90 samples | 3 | about 4,100 | 32 to 41 on average, at most 49 | 394 |
| gain, each corner | 19 | about 35,900 | 220 to 226 | 401 |
| noise, tt and ff_hot | 13 | about 15,300 | 129 to 133 | 546 |
| power, tt | 2 | 5,098 | 336 | 1644 |
| startup, each corner | 0 | about 8,070 | 2 | 55 |

The whole run took 115 CPU-minutes and 19.7 minutes of wall time. A column run at tt on a quieter machine, with
the drivers before their holds were lengthened, took 565 CPU-seconds, so the figures above include the
slowdown of a full machine. The power bench is over its 1 GB memory budget, because the synthesized logic adds about
1800 MOS, and stands in `signoff/pending`.

## Other recorded runs

| Run | Figure |
|---|---|
| `make reltol` on commit 76bcd58 (the circuit of e75141d): trip at code 32 and cascade gain, reltol 1e-4 and 1e-5 | tt: trip 0.98 and 0.96 uV, gain 188.62 and 188.72 V/V; ss_cold: trip 5.61 and 5.53 uV, gain 230.33 and 230.56 V/V. The trip moves at most 0.1 uV and the gain 0.1%, within 10 uV and 1%, so the sign-off runs at 1e-4 |
| `make startup-calibration` on commit e75141d: supply ramp, rst_n released 20 us after the supply is final | 28 conversions, code 36, 4 of 4 checked decisions correct, calibration step 489 uV on the column, 713 CPU-seconds |
| `make crossings` on commit e75141d: bias, startup, comparator, drivers, trim, cascade, offset (no mismatch) and gain at four crossings | every block works; trim_lsb misses at ff_high_passives (119.8 uV) and ss_high_supply (119.9 uV) |
| comparator bench at ss_cold, first cut | decision 290 ns at vpre - 0.3 V and 0.55 ns at vpre + 0.3 V with 10 mV in, 5 of 5 correct |
| `signoff sim signoff/lodix.toml flow` on commit 525561f: the logic through the stock ORFS flow on sky130hd, with 5% derates | setup slack 15.75 ns at ss_n40C_1v60, hold slack 0.104 ns at ff_n40C_1v95, 0 routing violations, 2.7 minutes |

The crossings are ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, ss with low passives and ff with high
passives. At all four the bias settles within 4.5 us, the comparator decides 5 of 5 (286 ns at the
lowest common mode with ss and low passives), the drivers keep their order, the cascade gain of the gain
bench is 179 to 204 V/V, and the nominal trip at code 32 lies within 4.3 uV.

## Getting started

You need the tools of a SKY130 analog flow on your PATH (xschem, ngspice with d_cosim, Verilator, Icarus
Verilog, Yosys with read_slang), `PDK_ROOT` pointing at a SKY130A install, Python 3 with pytest, and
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

`make` alone builds the leaf netlists from xschem, the Verilator library that d_cosim loads, and the logic
synthesized to sky130_fd_sc_hd cells, in Verilog and in SPICE. CI runs `.ci/run`, which builds from source,
runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.
`make reltol` runs the trip point at code 32 and the cascade gain with reltol ten times tighter, at tt and
ss_cold. `make crossings` runs the block benches at the crossings of the supply, temperature and passive
ranges, and `make startup-calibration` runs a calibration from a supply ramp. They are too long for CI.
`scripts/flow.sh` places and routes the logic with the kit's stock OpenROAD flow in `build/flow`, times
it at the slow and the fast corner, and prints the worst slacks and the routing violations left. It
stops with an error after 10 minutes.

## Column ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| col, colref | input | pixel column and dark reference column |
| vpre | input | vdd/2, precharge level of the inputs and stage outputs |
| vtrim_lo, vtrim_hi | input | trim levels, 9.4 mV apart about vdd/2 |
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
| 11 | stage 1 reset with its gates parked at the rails, inputs held at vpre |
| 12 | stage 1 precharged until its release at half-tick 1; stage 4 reset, comparator reset |
| 13, 14 | stage 4 precharged (stage 3 frozen), released (stage 3 shorted); the search reads the decision at 14 |

In reset the sequencer holds the count at half-tick 11, so the first conversion after release runs the
whole stage 1 precharge. The stage drivers order the events inside a precharge half-tick: the freeze
opens within 1 ns, the gate holds close about 2 ns after the half-tick starts and open at about 31 ns,
and the Ct resets open at about 43 ns (tt). The input holds open at the start of half-tick 12, well
before the gate holds open, so their charge stays on the coupling capacitors. The delays come
from skewed inverters and two short series-PMOS ramps, with no RC ramp.

## Sources

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: bias, column_sink, input, trim, cta, comparator, stage_driver, column_driver |
| `spice/` | hand-written levels above the leaves: cascade, drivers, strip, column |
| `rtl/` | column logic and its d_cosim wrapper |
| `flow/` | OpenROAD-flow-scripts configuration, constraints and timing script of the logic |
| `benches/` | ngspice testbenches and the bench models of the pixel and the phases |
| `scripts/` | netlisting, logic to SPICE, and the figures of the column and noise benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | the project's own tests |
| `doc/` | design review table and failure notes |

The leaf schematics are the source. Edit them in xschem and run `make netlists`. Repeated units are drawn
as instance arrays (the column sink's MS[3:0]), and xschem names each member with brackets (XMS[3]).
The control language reads brackets as an index, so a bench must put such a name in double quotes.
