# Lodix

Lodix is a column-parallel single-bit readout for a photon-counting image sensor in SKY130. Each column
turns a step on its pixel column line into one bit at 500 kS/s. A fall of 1 mV reads 1 and no fall reads
0, because a start-up calibration places the trip point at 500 uV.

The signal path is a DC-blocking input, four fully differential charge-transfer amplifiers (CTAs) that
amplify one after another, and a clocked latch comparator. A 6-bit twin MIM trim array injects a purely
differential charge at the first stage's inputs, and a SystemVerilog search sets its code. A bias
generator feeds the column sink and the CTA gate hold levels. The column logic sequences every phase from
a 4 MHz clock, on both edges.

```
 pixel column ─┬─ Cb+ 1.5 pF ─┬─ inp ─┐   ┌──────┐ ┌──────┐ ┌──────┐ ┌──────┐  ┌────────────┐
 column sink ──┘   vpre switch┤       ├──►│ CTA1 ├►│ CTA2 ├►│ CTA3 ├►│ CTA4 ├─►│ comparator ├─► dout
                   trim array ┤       │   └──────┘ └──────┘ └──────┘ └──────┘  └─────┬──────┘
 reference column ─ Cb- 1.5 pF┴─ inn ─┘        ▲ switch drivers                       │
 bias generator ─► column sinks, vbn, vbp      │                                      ▼
 clk, rst_n ─────► sequencer and calibration search (SystemVerilog) ─► phases, trim code
```

## Results

RESULTS_TABLE

## Getting started

You need the tools of a SKY130 analog flow on your PATH (xschem, ngspice with d_cosim, Verilator,
Icarus Verilog, Yosys with read_slang), `PDK_ROOT` pointing at a SKY130A install, Python 3 with pytest,
and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off.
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

## Layout of the sources

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: bias, column_sink, input, trim, cta, comparator, stage_driver, delay_buffer |
| `spice/` | hand-written levels above the leaves: cascade, drivers, strip, column |
| `rtl/` | column logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the bench models of the pixel and the phases |
| `scripts/` | netlisting, logic to SPICE, and the column bench's figures |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | the project's own tests |
| `doc/` | design review table and failure notes |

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
| dout | output | decision, valid from half-tick 0 to 14 of the conversion after the step |
| cal_busy, cal_done | output | calibration state; the bench applies the 500 uV step while cal_busy is high |
| trim[5:0] | output | trim code in use |

The trip point is Voff + (code - 32) x 100 uV for a falling column. After reset release the search decides
the code MSB first, each bit by a majority of three conversions, and then retries the upper neighbour of
its result. After calibration a half-LSB unit is enabled, which centres the trip in (450, 550] uV.
Calibration takes 28 conversions. With cal_bypass set, code_in is used as it is and the half-LSB unit stays
off.
