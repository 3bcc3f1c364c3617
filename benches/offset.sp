Lodix untrimmed offset at mid-code

.include $ROOT/benches/pixel.spice
.include $ROOT/benches/phases.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice

.param period = 2u
.param half_tick = 125n
.param first_conversion = 1u
.param trim_span = 8.0m
.param nominal_factor = 0.118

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

* Code 32 and no half unit, as the bypass loads them
vcode_high code_high 0 {vdd}
rcode5 code_high code5 2k
rcode4 0 code4 2k
rcode3 0 code3 2k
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

* KLU runs this deck about 1.6 times faster than the default solver, with the same figures
.option klu

.control
set num_threads=1
save v(col) v(colref) v(dout) v(xcolumn.strobe) v(xcolumn.xstrip.outp) v(xcolumn.xstrip.outn)

* Trip search
* Conversion 0 has no step. Each later conversion steps from the one before toward the trip, by as
* much as the comparator input predicts at the slope of the last two conversions, or at 200 V/V
* where that slope is not yet known or not plausible, and by at least 100 uV. The step is set while
* the simulation is halted 100 ns into the conversion, after the decision before it has settled. A
* decision still in transit there is replaced by the sign of the comparator input. The trip point is
* the zero between the last two conversions whose frozen comparator inputs are both within 250 mV
* and whose slope lies within 100 to 400 V/V, and must agree with the decisions within 20 uV (method
* 2, or 3 where it does not). Failing that, it is the midpoint between the closest steps that read
* differently when they lie within 200 uV of each other (method 1). Three conversions reach a sample
* a few millivolts off and keep it near 45 s of CPU at tt, because signoff runs 30 samples at every
* corner.
let conversions = 3
let least = 100e-6
let gain_guess = 200
let linear_input = 0.25
let steps = vector(conversions)
let inputs = vector(conversions)
let levels = vector(conversions)
let directions = vector(conversions)
let decisions = vector(conversions)
let threshold = supply / 2
let strobe_start = supply / 10
let factor = factor_guess

* Halt 100 ns into every conversion after the first
let k = 1
while k lt conversions
  let t_halt = t_first + k * t_period + 100e-9
  stop when time = $&t_halt
  let k = k + 1
end
let t_stop = t_first + conversions * t_period + 3 * t_half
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
    echo "offset: no strobe after conversion $&k"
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

  * Choose the next step from the last two conversions
  let slope = gain_guess
  if k ge 2
    let in_range = (abs(inputs[k - 1]) lt linear_input) * (abs(inputs[k - 2]) lt linear_input)
    let measured = (inputs[k - 1] - inputs[k - 2]) / (steps[k - 1] - steps[k - 2])
    if in_range * (measured ge 100) * (measured le 400) gt 0
      let slope = measured
    end
  end
  let move = abs(inputs[k - 1]) / slope
  if move lt least
    let move = least
  end
  if move gt 5e-3
    let move = 5e-3
  end
  let levels[k] = (steps[k - 1] + directions[k - 1] * move) / factor
  let level = levels[k]
  alter vlevel dc = $&level
  resume
end

* Count the cost once the last conversion has run
let timepoints = length(time)
echo "timepoints = $&timepoints"
echo "conversions = $&conversions"
rusage space

* Read each decision at half-tick 2 of the conversion after it
let k = 0
while k lt conversions
  let t_read = t_first + (k + 1) * t_period + 2 * t_half
  meas tran decision find v(dout) at=$&t_read
  let decisions[k] = decision gt threshold
  let step_uv = 1e6 * steps[k]
  let input_mv = 1e3 * inputs[k]
  let read = decisions[k]
  echo "offset: conversion $&k steps $&step_uv uV, comparator input $&input_mv mV, reads $&read"
  let k = k + 1
end

* Bracket the trip point
let below = -1
let above = 1
let reversals = 0
let k = 0
while k lt conversions
  if decisions[k] eq 0
    if steps[k] gt below
      let below = steps[k]
    end
  else
    if steps[k] lt above
      let above = steps[k]
    end
  end
  let j = 0
  while j lt conversions
    if decisions[k] eq 0
      if decisions[j] eq 1
        if steps[k] ge steps[j]
          let reversals = reversals + 1
        end
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

* Take the last linear pair whose slope is plausible, else the last linear pair
* The last two steps can lie a few tens of uV apart, where the bias lines' settling over the first
* conversions moves the comparator input as much as the step does, so an earlier, wider pair is
* taken when the last one's slope is outside 100 to 400 V/V.
let pair = -1
let plausible = -1
let k = conversions - 1
while k ge 1
  let in_range = (abs(inputs[k]) lt linear_input) * (abs(inputs[k - 1]) lt linear_input)
  if in_range gt 0
    if pair lt 0
      let pair = k
    end
    let slope_k = (inputs[k] - inputs[k - 1]) / (steps[k] - steps[k - 1])
    if plausible lt 0
      if (slope_k ge 100) * (slope_k le 400) gt 0
        let plausible = k
      end
    end
  end
  let k = k - 1
end
if plausible gt 0
  if plausible lt pair
    echo "offset: the last linear pair's slope is outside 100 to 400 V/V, so conversions $&plausible and the one before it are taken"
  end
  let pair = plausible
end

* Report
* A negative band means that a step read 1 below a step that read 0, so the decision depends on the
* conversion before it. An overlap of up to 20 uV each side is taken as part of the resolution,
* and a wider one prints no trip point.
let injection_factor = factor
let decision_reversals = reversals
let offset_band_uv = 1e6 * (above - below) / 2
echo "injection_factor = $&injection_factor"
echo "decision_reversals = $&decision_reversals"
echo "offset_band_uv = $&offset_band_uv"
if pair gt 0
  let frozen_gain_vv = (inputs[pair] - inputs[pair - 1]) / (steps[pair] - steps[pair - 1])
  let linear_zero = steps[pair] - inputs[pair] / frozen_gain_vv
  echo "frozen_gain_vv = $&frozen_gain_vv"
  if (frozen_gain_vv ge 100) * (frozen_gain_vv le 400) gt 0
    let offset_uv = 1e6 * linear_zero
    let offset_method = 2
    if linear_zero lt below - 20e-6
      echo "offset: the linear trip point lies more than 20 uV below a step that reads 0"
      let offset_method = 3
    end
    if linear_zero gt above + 20e-6
      echo "offset: the linear trip point lies more than 20 uV above a step that reads 1"
      let offset_method = 3
    end
    echo "offset_method = $&offset_method"
    echo "offset_uv = $&offset_uv"
  else
    echo "offset: the linear pair gives a gain of $&frozen_gain_vv V/V, outside 100 to 400, so no offset is given"
  end
else
  if offset_band_uv lt -20
    echo "offset: a step reads 1 more than 40 uV below a step that reads 0"
  else
    if offset_band_uv le 100
      let offset_uv = 1e6 * (above + below) / 2
      let offset_method = 1
      echo "offset_method = $&offset_method"
      echo "offset_uv = $&offset_uv"
    else
      let beyond_uv = 1e6 * steps[conversions - 1]
      echo "offset: no two conversions lie within 250 mV at the comparator, up to a step of $&beyond_uv uV"
    end
  end
end

* Print the CPU time of all analyses
rusage time
.endc

.end
