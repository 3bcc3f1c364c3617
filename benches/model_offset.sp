Lodix trip points at codes 32, 24 and 40

.include $ROOT/benches/pixel.spice
.include $ROOT/benches/phases.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice

.param period = 2u
.param half_tick = 125n
.param first_conversion = 1u
.param trim_span = 8.0m
.param nominal_factor = 0.118

* Code plan
* Conversions 0 to 2 run at code 32 and search its trip as benches/offset.sp does. Conversions 3 and 4
* run at code 24, and 5 and 6 at code 40. The code changes at half-tick 11.25 of the conversion
* before, while the trim array is back at rest and stage 1's inputs are held at vpre.
.param code24_from = {first_conversion + 2*period + 11.25*half_tick}
.param code40_from = {first_conversion + 4*period + 11.25*half_tick}
.param conversions = 7

* Supplies and bench levels
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vpix vpix_source 0 {vpix}
rvpix vpix_source vpix 1
vpre vpre_source 0 {vdd/2}
rvpre vpre_source vpre 200
cvpre vpre 0 100p
vtrim_lo trim_lo_source 0 {vdd/2 - trim_span/2}
rtrim_lo trim_lo_source vtrim_lo 200
ctrim_lo vtrim_lo 0 100p
vtrim_hi trim_hi_source 0 {vdd/2 + trim_span/2}
rtrim_hi trim_hi_source vtrim_hi 200
ctrim_hi vtrim_hi 0 100p

* Pixel and reference pixel on 2 pF column lines
* The reset is released before the input hold of the conversion ahead of the first one.
vpixel_reset pixel_reset_source 0 pwl(0 0 20n 0 150n {vpix})
rpixel_reset pixel_reset_source pixel_reset_b 1k
vrow row_source 0 {vpix}
rrow row_source row 1k
xpixel col fd_step vpix pixel_reset_b row 0 pixel
xpixel_ref colref fd_ref vpix pixel_reset_b row 0 pixel
rstep_ref fd_ref 0 10k

* Photon step
* The control script sets each conversion's size on vlevel while the shape is low, in volts of
* column fall divided by the pixel's injection factor.
vlevel level 0 dc 0
vshape shape 0 pulse(0 1 {first_conversion + half_tick} 2n 2n {7*half_tick - 2n} {period})
bstep step_drive 0 v = -v(level) * v(shape)
rstep step_drive fd_step 10k

* Phases, with the conversion ahead of the first one already under way at time zero
xphases frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in 0 phases level={vdd} first={first_conversion - period} half_tick={half_tick}

* Codes 32 (100000), 24 (011000) and 40 (101000), and no half unit, as the bypass loads them
vcode5 code5_source 0 pwl(0 {vdd} {code24_from} {vdd} {code24_from + 2n} 0 {code40_from} 0 {code40_from + 2n} {vdd})
rcode5 code5_source code5 2k
vcode4 code4_source 0 pwl(0 0 {code24_from} 0 {code24_from + 2n} {vdd} {code40_from} {vdd} {code40_from + 2n} 0)
rcode4 code4_source code4 2k
vcode3 code3_source 0 pwl(0 0 {code24_from} 0 {code24_from + 2n} {vdd})
rcode3 code3_source code3 2k
rcode2 0 code2 2k
rcode1 0 code1 2k
rcode0 0 code0 2k
rhalf 0 half 2k

* Column under test, its decision loaded by a logic input
xcolumn vdd 0 col colref vpre vtrim_lo vtrim_hi
+ frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in code5 code4 code3 code2 code1 code0 half dout column
cdout dout 0 5f

.csparam supply = {vdd}
.csparam t_first = {first_conversion}
.csparam t_period = {period}
.csparam t_half = {half_tick}
.csparam factor_guess = {nominal_factor}
.csparam conversion_count = {conversions}

* Use the KLU solver, as the offset bench does
.option klu

.control
set num_threads=1
save v(col) v(colref) v(dout) v(code5) v(code4) v(code3) v(xcolumn.strobe) v(xcolumn.xstrip.outp)
+ v(xcolumn.xstrip.outn)

* Search settings
* Code 32 steps as benches/offset.sp does: toward the trip by what the comparator input predicts at
* the slope of the last two conversions, or at 200 V/V, by 100 uV to 5 mV. The first conversion at
* code 24 aims 8 nominal LSB below code 32's trip, and the first at code 40 as far above it as code
* 24's trip lies below. The second at each code aims at the zero that the first predicts at code 32's
* slope, at least 100 uV away so that the pair gives its own slope.
let conversions = conversion_count
let least = 100e-6
let gain_guess = 200
let lsb_guess = 100e-6
let linear_input = 0.25
let codes = vector(conversions)
let steps = vector(conversions)
let inputs = vector(conversions)
let levels = vector(conversions)
let directions = vector(conversions)
let codes[0] = 32
let codes[1] = 32
let codes[2] = 32
let codes[3] = 24
let codes[4] = 24
let codes[5] = 40
let codes[6] = 40
let threshold = supply / 2
let strobe_start = supply / 10
let factor = factor_guess
let slope32 = gain_guess
let zero32 = 0
let zero24 = 0

* Halt 100 ns into every conversion after the first
let k = 1
while k lt conversions
  let t_halt = t_first + k * t_period + 100e-9
  stop when time = $&t_halt
  let k = k + 1
end
let t_stop = t_first + conversions * t_period + 3 * t_half
echo "model_offset: running $&conversions conversions at codes 32, 24 and 40"
tran 50n $&t_stop

let k = 0
while k lt conversions
  * Measure conversion k on the column, and at the comparator input as the strobe starts
  let t_start = t_first + k * t_period
  let t_before = t_start + 100e-9
  let t_after = t_start + 7 * t_half - 10e-9
  let t_next = t_start + t_period - 20e-9
  let column_step = v(colref) - v(col)
  let comparator_input = v(xcolumn.xstrip.outp) - v(xcolumn.xstrip.outn)
  meas tran column_before find column_step at=$&t_before
  meas tran column_after find column_step at=$&t_after
  meas tran t_strobe when v(xcolumn.strobe)=$&strobe_start rise=1 td=$&t_next
  if t_strobe lt t_next
    echo "model_offset: no strobe after conversion $&k"
    quit 1
  end
  meas tran frozen_input find comparator_input at=$&t_strobe
  let steps[k] = column_after - column_before
  let inputs[k] = frozen_input

  * Take the direction toward the trip, down after a 1 and up after a 0
  let directions[k] = 1
  if inputs[k] gt 0
    let directions[k] = -1
  end
  let latest = v(dout)[length(time) - 1]
  if latest gt 0.75 * supply
    let directions[k] = -1
  end
  if latest lt 0.25 * supply
    let directions[k] = 1
  end

  * Stop after the last conversion, which ran to the end
  let k = k + 1
  if k eq conversions
    break
  end

  * Scale later steps by the injection that conversion 1 showed
  if k eq 2
    let factor = steps[1] / levels[1]
  end

  * Slope of the last two conversions, where both are linear and it is plausible
  * A pair that spans a code change keeps code 32's slope.
  let slope = gain_guess
  if k ge 4
    let slope = slope32
  end
  if (k eq 2) + (k eq 3) + (k eq 5) gt 0
    let in_range = (abs(inputs[k - 1]) lt linear_input) * (abs(inputs[k - 2]) lt linear_input)
    let measured = (inputs[k - 1] - inputs[k - 2]) / (steps[k - 1] - steps[k - 2])
    if in_range * (measured ge 100) * (measured le 400) gt 0
      let slope = measured
    end
  end

  * Code 32 searches from the last conversion
  let target = steps[k - 1] + directions[k - 1] * least
  if k lt 3
    let move = abs(inputs[k - 1]) / slope
    if move lt least
      let move = least
    end
    if move gt 5e-3
      let move = 5e-3
    end
    let target = steps[k - 1] + directions[k - 1] * move
  end

  * The first conversion at codes 24 and 40 aims from code 32's trip
  if k eq 3
    let slope32 = slope
    let zero32 = steps[2] - inputs[2] / slope32
    let target = zero32 - 8 * lsb_guess
  end
  if k eq 5
    let zero24 = steps[4] - inputs[4] / slope
    let target = 2 * zero32 - zero24
  end

  * The second aims at the zero that the first predicts
  if (k eq 4) + (k eq 6) gt 0
    let move = -inputs[k - 1] / slope32
    if abs(move) lt least
      let move = directions[k - 1] * least
    end
    let target = steps[k - 1] + move
  end

  let levels[k] = target / factor
  let level = levels[k]
  alter vlevel dc = $&level
  resume
end

* Count the cost once the last conversion has run
let timepoints = length(time)
echo "timepoints = $&timepoints"
echo "conversions = $&conversions"
rusage space

* Sample the run into a table for scripts/model_bench.py
* Each decision is read at half-tick 2 of the conversion after it, and each code line as the
* conversion's trim steps in.
echo "supply $&supply" > model_offset_table.txt
let k = 0
while k lt conversions
  let t_read = t_first + (k + 1) * t_period + 2 * t_half
  let t_code = t_first + k * t_period + t_half
  meas tran decision find v(dout) at=$&t_read
  meas tran bit5 find v(code5) at=$&t_code
  meas tran bit4 find v(code4) at=$&t_code
  meas tran bit3 find v(code3) at=$&t_code
  let loaded = 32 * (bit5 gt threshold) + 16 * (bit4 gt threshold) + 8 * (bit3 gt threshold)
  if loaded ne codes[k]
    echo "model_offset: conversion $&k runs code $&loaded"
    quit 1
  end
  let step = steps[k]
  let input = inputs[k]
  echo "conversion $&k $&loaded $&step $&input $&decision" >> model_offset_table.txt
  let k = k + 1
end

* Print the CPU time of all analyses
rusage time
.endc

.end
