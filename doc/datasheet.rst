Lodix column readout
====================

Lodix turns a step on a pixel column line into one bit, at 500 kS/s, for a photon-counting image
sensor in SKY130. A start-up calibration places the trip point at 500 uV, so a fall of 1 mV on the
column reads 1 and no fall reads 0 once the noise row under Results is met, and the column needs no
trimming at test.

The column blocks the pixel's DC level with a pair of 1.5 pF input capacitors, amplifies the step in
four fully differential charge-transfer amplifiers (CTAs) that run one after another, and decides it
in a clocked latch comparator. A 6-bit twin MIM trim array injects a purely differential charge at the
first stage's inputs. The column logic sequences every phase from a 4 MHz clock and searches the trim
code at start-up.

::

    pixel column ─┬─ Cb+ 1.5 pF ─┬─ inp ─┐   ┌──────┐ ┌──────┐ ┌──────┐ ┌──────┐  ┌────────────┐
    column sink ──┘   vpre switch┤       ├──►│ CTA1 ├►│ CTA2 ├►│ CTA3 ├►│ CTA4 ├─►│ comparator ├─► dout
                      trim array ┤       │   └──────┘ └──────┘ └──────┘ └──────┘  └─────┬──────┘
    reference column ─ Cb- 1.5 pF┴─ inn ─┘        ▲ switch drivers                       │
    bias generator ─► sinks, vbn, vbp, park lines │                                      ▼
    clk, rst_n ─────► sequencer and calibration search (SystemVerilog) ─► phases, trim code

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - col, colref
     - input
     - pixel column and dark reference column
   * - vpre
     - input
     - vdd/2, precharge level of the inputs and stage outputs
   * - vtrim_lo, vtrim_hi
     - input
     - trim levels, 8.0 mV apart about vdd/2
   * - clk
     - input
     - 4 MHz, 50% duty cycle; a conversion is 16 half-ticks of 125 ns
   * - rst_n
     - input
     - active low; hold it low for at least 20 us after the supply is final
   * - cal_bypass, code_in[5:0]
     - input
     - load code_in instead of calibrating
   * - dout
     - output
     - decision of the previous conversion, valid from 300 ns after half-tick 0 until the next
       half-tick 0
   * - cal_busy, cal_done
     - output
     - calibration state; apply the 500 uV calibration step while cal_busy is high
   * - trim[5:0]
     - output
     - trim code in use

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corner names
   * - supply
     - 1.62 to 1.98 V
     - ss_cold at 1.62 V, tt at 1.8 V, ff_hot at 1.98 V
   * - temperature
     - -40 to 85 C
     - ss_cold at -40 C, tt at 27 C, ff_hot at 85 C
   * - process and passives
     - ss with high resistance and capacitance, tt, ff with low
     - as above
   * - clock
     - 4 MHz, both edges used
     -

Timing
------

A conversion is 16 half-ticks of 125 ns. The pixel steps at half-tick 1 and returns at half-tick 8.
Stage 1 is reset at half-tick 11 and precharged from half-tick 12 until its release at half-tick 1.
Each later stage is reset, precharged and released in three half-ticks as the stage before it is
frozen and shorted. Inside each precharge half-tick the gates are parked on copies of the hold levels
from about 21 to 30 ns and held from about 31 to 37 ns, and the Ct resets open at about 43 ns (tt). Stage 4 is frozen and the comparator strobed at half-tick 0, and the logic reads
the decision at half-tick 14. After reset release the search takes 28 conversions (56 us): each of the
six bits is decided by a majority of three conversions, the upper neighbour of the result is retried,
and every trial code stands for four conversions because a decision is read one conversion late. Keep
the 500 uV calibration step on the column while cal_busy is high. After calibration the half-LSB unit
is enabled, which centres the trip. With cal_bypass set, code_in is used as it is and the half-LSB
unit stays off.

Results
-------

Every figure below comes from ``signoff run signoff/lodix.toml`` and ``signoff run signoff/strip.toml``
in the CI run of commit 8f0d8f3, except the strip gain, which names its run. The strip (trim array,
CTA cascade and comparator) is the extracted layout, capacitance only. The bias generator, input,
column sinks and drivers are schematics, because only the strip is drawn. The logic runs as RTL,
except in the power figures, which simulate it as extracted from its routed layout. The untrimmed offset and its spread are taken before trim, at code 32
with the half-LSB unit off. Every other column figure is taken after calibration.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 14 12 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - correct decisions of 32 (0 mV and 1 mV), after trim, in noiseless transients (with the noise
       row open, a single decision at 0 or 1 mV can still err)
     - 32
     - 32
     - 32
     - 32
     - met
   * - calibration length, conversions
     - at most 32
     - 28
     - 28
     - 28
     - met
   * - trip point after trim, uV
     - 350 to 650
     - 520.6
     - 451.8
     - 568.2
     - met
   * - cascade gain, V/V
     - at least 120
     - 157.2
     - 209.7
     - 126.2
     - met
   * - untrimmed offset before trim, uV, 30 mismatch samples
     - within +-1900
     - -404 to +475
     - -2034 to +1145, 1 without a value
     - -872 to +1149, 6 without a value
     - open
   * - offset spread before trim, uV, one sigma
     - at most 400 (stretch)
     - 227
     - 760
     - 432
     - open
   * - input-referred noise, uV rms (estimate)
     - at most 120
     - 290.1
     - 
     - 339.9
     - open
   * - power, uW, without the column sink current
     - at most 12
     - 11.58
     - 
     - 
     - met
   * - logic power, uW, logic supply and clock pin
     - at most 2.5
     - 2.20
     - 
     - 
     - met
   * - bias start-up time, us
     - at most 20
     - 3.87
     - 4.52
     - 3.24
     - met
   * - strip gain, V/V, strip alone (``signoff run signoff/strip.toml`` on commit 5306636)
     - at least 120
     - 267.2
     - 375.3
     - 208.2
     - met
   * - trim LSB through the pixel path, uV
     - 90 to 110
     - 97.9
     - 104.7
     - 90.1
     - met
   * - largest step between adjacent codes, uV
     - at most 130
     - 112.7
     - 129.2
     - 101.6
     - met
   * - model trip against the transistors' at the model's code, uV (model and extracted strip)
     - at most 60
     - 1.10
     - 3.54
     - 1.42
     - met
   * - trim LSB of bit 1 alone, uV (half the trip change from code 32 to 34)
     - 90 to 110
     - 103.7
     - 110.5
     - 95.7
     - open

With Gaussian noise of the estimated rms about the measured trip, 3.6% of decisions at 0 mV and 4.9%
at 1 mV would err at tt, and 4.7% and 10.2% at ff_hot. These rates are computed from the trip and noise
figures of this table, not simulated.

Open rows stand in the project's pending list with their reasons. The seven samples without a value
give no pair of conversions with a slope within 100 to 400 V/V, and one ss_cold sample lies beyond
the offset limit. Bit 1 weighs 5 to 6% more than the mean trim unit at every corner. The strip gain is measured in a bench
that holds the extracted strip alone, driven with the drivers' edges and the bias generator's levels
and impedance. The noise is an estimate from .noise and sampled kT/C, because ngspice has no periodic
noise analysis, and it is led by stage 1's transfer noise.

The decisions and the comparator input at the strobe for steps of 400, 500 and 600 uV after
calibration, from the column bench of the same run (filled markers read 1):

.. image:: trip_decisions.png

The untrimmed offset of each mismatch sample at each corner, from the offset bench of the same run:

.. image:: offset_samples.png

The noise terms at tt and ff_hot, from the noise bench of the same run:

.. image:: noise_terms.png

The three plots are generated by ``make datasheet-plots`` (scripts/datasheet_plots.py) from that run.

Column model
------------

A real-number model of the column (model/column.sv) runs the same logic as the transistors. Its
parameters come from transistor runs at each corner: the trip at code 32, the mean trim step from code
24 to 40, the cascade gain and its split over the stages, and the noise. In the same CI run the model's
trip at its calibrated code lies within 1.10, 3.54 and 1.42 uV of the transistors' at tt, ss_cold and
ff_hot. With the noise of commit fe77888 (273 to 325 uV rms), 1000 seeded calibrations of the model at
each corner (``make calibration-spread`` on that commit, not rerun since) put the trimmed trip at a mean of 541.1, 540.6 and 545.0 uV with a sigma of 133.0, 113.9 and 154.6 uV, and
774, 650 and 724 of them within 350 to 650 uV. A single calibration of the transistors lands within the
limit at every corner, but a population of columns will not until the noise meets its limit.

Logic
-----

The logic passes its self-checking bench around the model and the reset test in Icarus with no failure
and no unknown output. Through the kit's stock OpenROAD flow on sky130_fd_sc_hd it routes with no
violation, with a setup slack of 16.03 ns at ss_n40C_1v60 and a hold slack of 0.148 ns at ff_n40C_1v95,
both with a 5% derate. Only four count registers and the clock gate see the 4 MHz clock, with no clock
tree, and the search registers stop once the search is done. As extracted from its routed layout, the
logic draws 2.02 uW from its supply and 0.18 uW through its clock pin at tt, of the column's 11.58 uW.
Each phase reads each count register once, so it cannot glitch while one changes.

Layout
------

The strip is 60 um wide and 285.2 um tall (17,109 um2). From the bottom it holds the trim array, CTA
stages 1 to 4 and the comparator. The differential signal runs up the middle, vdd and vss run as met2
straps along both edges, and every control and bias line crosses its block on met1 to the left edge,
where the drivers sit. Each stage's vbn, vbp, vpre, vbn_park and vbp_park lines must be joined beside
the strip. DRC and LVS are clean in the same run. The picture is generated by ``make layout-plot``.

.. image:: strip_layout.png
