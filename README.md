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

Every figure below is from a schematic simulation, made by `signoff run signoff/lodix.toml` in a clean
clone of commit d490350 (the run of `.ci/run` before this README was written), unless its row names
another run. No layout is drawn yet, so no figure is extracted.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, correct decisions | 32 of 32 | 32 | | | met |
| function_corners, correct decisions | 32 of 32 | 32 | not finished in 100 min | 32 | see below |
| calibration_length, conversions | at most 32 | 28 | not finished | 28 | see below |
| trip_point, uV after calibration | 350 to 650 | 540.3 (code 36) | not finished | 475.8 (code 36) | see below |
| cascade_gain, V/V | at least 120 | 232.9 | 184.8 | 229.5 | met |
| noise, uV rms (estimate) | at most 120 | 239.5 | | 209.7 | open |
| power, uW | at most 12 | 11.65 | | | met |
| untrimmed_offset, uV | within +-1900 on 30 samples | 78 of 90 samples beyond the bench's range | | | open |
| bias_startup_time, us | at most 20 | 3.87 | 4.52 | 3.24 | met |
| bias_startup_current, uA | at least 0.5 | 4.19 | 2.96 | 5.54 | met |
| code_step, uV (own row) | at most 130 | 63.3 | 75.9 | 69.6 | met |
| trim_lsb, uV (own row) | 90 to 110 | 108.7 | 117.8 | 98.3 | open |
| model_trip, logic, flow rows | | not built | | | open |

At ss_cold the column bench was stopped by its 100-minute limit in that run. At tt and ff_hot it took
99 minutes, so the limit is now 116 minutes. The power figure counts the energy that vdd, the logic's
supply, vpre and the trim levels deliver. vpre absorbs 0.32 uW net. A bound that credits nothing for
that absorbed charge gave 11.96 uW in a separate run of the power bench at tt.

Other recorded runs, all schematic at tt:

| Run | Figure |
|---|---|
| `make reltol`: offset bench at code 32, reltol 1e-5 and 1e-6 | trip point 1.006 uV and 1.005 uV, a move of 0.001 uV |
| comparator bench at ss_cold (`signoff sim signoff/lodix.toml comparator --corner ss_cold`) | decision 290 ns at vpre - 0.3 V and 0.55 ns at vpre + 0.3 V with 10 mV in, 5 of 5 correct |
| offset bench at ss_cold, no mismatch, in its earlier four-conversion form | trip point 19.4 uV at code 32 |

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
`make reltol` runs the trip point at code 32 with reltol ten times tighter, and `make startup-calibration`
runs a calibration from a supply ramp. Both are too long for CI.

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
| `benches/` | ngspice testbenches and the bench models of the pixel and the phases |
| `scripts/` | netlisting, logic to SPICE, and the figures of the column and noise benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | the project's own tests |
| `doc/` | design review table and failure notes |

The leaf schematics are the source. Edit them in xschem and run `make netlists`. Repeated units are drawn
as instance arrays (the column sink's MS[3:0]), and xschem names each member with brackets (XMS[3]).
The control language reads brackets as an index, so a bench must put such a name in double quotes.
