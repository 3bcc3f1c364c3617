Lodix untrimmed offset at mid-code

.include $ROOT/benches/pixel.spice
.include $ROOT/benches/phases.spice
.include $ROOT/spice/cascade.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/strip.spice
.include $ROOT/spice/column.spice

.param period = 2u
.param half_tick = 125n
.param first_conversion = 0.5u
.param trim_span = 9.4m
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
vshape shape 0 pulse(0 1 {first_conversion + half_tick} 2n 2n {14*half_tick - 2n} {period})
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

.control
set num_threads=1
save v(col) v(colref) v(dout) v(xcolumn.xstrip.outp) v(xcolumn.xstrip.outn)

* Trip search
* Conversion 0 has no step and conversion 1 a 1 mV fall. Conversion 2 goes to the zero of the
* comparator input differential that these two predict, and conversion 3 and 4 sit at the secant
* refinement minus and plus 40 uV. The trip point is the midpoint of the closest pair of measured
* column steps that read 0 and 1, so its resolution is +-40 uV or better. The control script sets
* each step while the simulation is halted in half-tick 0 of its conversion, after the previous
* conversion's stage 4 has frozen.
let conversions = 5
let spacing = 40e-6
let steps = vector(conversions)
let inputs = vector(conversions)
let decisions = vector(conversions)
let threshold = supply / 2
let factor = factor_guess

* Halt in half-tick 0 of every conversion after the first
let k = 1
while k lt conversions
  let t_halt = t_first + k * t_period + 20e-9
  stop when time = $&t_halt
  let k = k + 1
end
let t_stop = t_first + conversions * t_period + 3 * t_half
tran 2n $&t_stop

let k = 0
while k lt conversions
  * Measure conversion k on the column and at the comparator input
  let t_start = t_first + k * t_period
  let t_before = t_start + 100e-9
  let t_after = t_start + 7 * t_half - 10e-9
  let t_frozen = t_start + t_period + 4e-9
  let column_step = v(colref) - v(col)
  let comparator_input = v(xcolumn.xstrip.outp) - v(xcolumn.xstrip.outn)
  meas tran step_before find column_step at=$&t_before
  meas tran step_after find column_step at=$&t_after
  meas tran frozen_input find comparator_input at=$&t_frozen
  let steps[k] = step_after - step_before
  let inputs[k] = frozen_input

  * Stop after the last conversion, which ran to the end
  let k = k + 1
  if k eq conversions
    break
  end

  * Choose the next step
  let target = 0
  if k eq 1
    let target = 1e-3
  end
  if k eq 2
    let factor = (steps[1] - steps[0]) / (1e-3 / factor_guess)
    let slope = (inputs[1] - inputs[0]) / (steps[1] - steps[0])
    let target = steps[0] - inputs[0] / slope
  end
  if k ge 3
    let slope = (inputs[2] - inputs[1]) / (steps[2] - steps[1])
    if abs(inputs[0]) lt abs(inputs[1])
      let slope = (inputs[2] - inputs[0]) / (steps[2] - steps[0])
    end
    let target = steps[2] - inputs[2] / slope + (2 * k - 7) * spacing
  end
  if target gt 5e-3
    let target = 5e-3
  end
  if target lt -5e-3
    let target = -5e-3
  end
  let level = target / factor
  alter vlevel dc = $&level
  resume
end

* Read each decision at half-tick 2 of the conversion after it
let k = 0
while k lt conversions
  let t_read = t_first + (k + 1) * t_period + 2 * t_half
  meas tran decision find v(dout) at=$&t_read
  let decisions[k] = decision gt threshold
  let step_uv = 1e6 * steps[k]
  let input_mv = 1e3 * inputs[k]
  let read = decisions[k]
  echo "conversion $&k: step $&step_uv uV, comparator input $&input_mv mV, decision $&read"
  let k = k + 1
end

* Bracket the trip point
let below = -1
let above = 1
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
  let k = k + 1
end
let offset_resolution_uv = 1e6 * (above - below) / 2
let injection_factor = factor
echo "injection_factor = $&injection_factor"
echo "offset_resolution_uv = $&offset_resolution_uv"
if offset_resolution_uv gt 0
  if offset_resolution_uv le 100
    let offset_uv = 1e6 * (above + below) / 2
    echo "offset_uv = $&offset_uv"
  else
    echo "offset: the decisions leave the trip point wider than +-100 uV"
  end
else
  echo "offset: a step that reads 1 is smaller than a step that reads 0"
end
.endc

.end
