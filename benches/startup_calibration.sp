Lodix calibration after power-up

.include $ROOT/benches/pixel.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice

.param period = 2u
.param half_tick = 125n
.param ramp_start = 0.5u
.param ramp_end = 1.5u
.param t_release = 21.51u
.param first_conversion = {t_release + 1.24u}
.param cal_step = 500u
.param test_step = 1m
.param nominal_factor = 0.118
.param trim_span = 8.0m

* Supplies and bench levels, ramped from zero together
vdd vdd_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
rvdd vdd_source vdd 1
vpix vpix_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vpix})
rvpix vpix_source vpix 1
vpre vpre_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd/2})
rvpre vpre_source vpre 200
cvpre vpre 0 100p
vtrim_lo trim_lo_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd/2 - trim_span/2})
rtrim_lo trim_lo_source vtrim_lo 200
ctrim_lo vtrim_lo 0 100p
vtrim_hi trim_hi_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd/2 + trim_span/2})
rtrim_hi trim_hi_source vtrim_hi 200
ctrim_hi vtrim_hi 0 100p

* Pixel and reference pixel on 2 pF column lines, reset released once the supply is up
vpixel_reset pixel_reset_source 0 pwl(0 0 2u 0 2.2u {vpix})
rpixel_reset pixel_reset_source pixel_reset_b 1k
vrow row_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vpix})
rrow row_source row 1k
xpixel col fd_step vpix pixel_reset_b row 0 pixel
xpixel_ref colref fd_ref vpix pixel_reset_b row 0 pixel
rstep_ref fd_ref 0 10k

* Photon step
* The step falls at half-tick 1 of every conversion. It is the calibration step while cal_busy is
* high, and afterwards 0 and 1 mV in turn, scaled by the nominal injection factor. The control
* script measures each step on the column.
vshape shape 0 pulse(0 1 {first_conversion + half_tick} 2n 2n {7*half_tick - 2n} {period})
vparity parity 0 pulse(0 1 {first_conversion + period} 2n 2n {period - 2n} {2*period})
bstep step_drive 0 v = -(v(shape) / nominal_factor) * (v(cal_busy) > {vdd/2} ? cal_step : test_step * v(parity))
rstep step_drive fd_step 10k

* Clock and reset
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {half_tick - 1n} {period/8})
rclock clock_source clock 1k
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rreset reset_source reset_n 1k
vbypass bypass 0 0
vcode code_zero 0 0

* Column logic under d_cosim
* The bridges drive full logic levels from time zero, ahead of the supply ramp. Every logic input
* of the column is a gate, so no junction conducts.
.model logic d_cosim simulation="$ROOT/build/cosim/column_logic.so"
.model to_logic adc_bridge in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n
abridge_in [clock reset_n dout bypass code_zero code_zero code_zero code_zero code_zero code_zero]
+ [d_clock d_reset d_dout d_bypass d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] to_logic
alogic [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_bypass d_dout d_reset d_clock]
+ [d_done d_busy d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_step d_inhold d_strobe
+ d_sh3 d_sh2 d_sh1 d_frz4 d_frz3 d_frz2 d_frz1 d_rel4 d_rel3 d_rel2 d_rel1
+ d_pre4 d_pre3 d_pre2 d_pre1 d_rst4 d_rst3 d_rst2 d_rst1] logic
abridge_out [d_done d_busy d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_step d_inhold d_strobe
+ d_sh3 d_sh2 d_sh1 d_frz4 d_frz3 d_frz2 d_frz1 d_rel4 d_rel3 d_rel2 d_rel1
+ d_pre4 d_pre3 d_pre2 d_pre1 d_rst4 d_rst3 d_rst2 d_rst1]
+ [cal_done cal_busy l_half l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_step l_inhold l_strobe
+ l_sh3 l_sh2 l_sh1 l_frz4 l_frz3 l_frz2 l_frz1 l_rel4 l_rel3 l_rel2 l_rel1
+ l_pre4 l_pre3 l_pre2 l_pre1 l_rst4 l_rst3 l_rst2 l_rst1] to_analog

* Logic output impedance, about that of a small standard cell
rout_half l_half half 2k
rout_trim5 l_trim5 trim5 2k
rout_trim4 l_trim4 trim4 2k
rout_trim3 l_trim3 trim3 2k
rout_trim2 l_trim2 trim2 2k
rout_trim1 l_trim1 trim1 2k
rout_trim0 l_trim0 trim0 2k
rout_step l_step step_in 2k
rout_inhold l_inhold inhold_in 2k
rout_strobe l_strobe strobe_in 2k
rout_sh3 l_sh3 sh3 2k
rout_sh2 l_sh2 sh2 2k
rout_sh1 l_sh1 sh1 2k
rout_frz4 l_frz4 frz4 2k
rout_frz3 l_frz3 frz3 2k
rout_frz2 l_frz2 frz2 2k
rout_frz1 l_frz1 frz1 2k
rout_rel4 l_rel4 rel4 2k
rout_rel3 l_rel3 rel3 2k
rout_rel2 l_rel2 rel2 2k
rout_rel1 l_rel1 rel1 2k
rout_pre4 l_pre4 pre4 2k
rout_pre3 l_pre3 pre3 2k
rout_pre2 l_pre2 pre2 2k
rout_pre1 l_pre1 pre1 2k
rout_rst4 l_rst4 rst4 2k
rout_rst3 l_rst3 rst3 2k
rout_rst2 l_rst2 rst2 2k
rout_rst1 l_rst1 rst1 2k

* Column under test
xcolumn vdd 0 col colref vpre vtrim_lo vtrim_hi
+ frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in trim5 trim4 trim3 trim2 trim1 trim0 half dout column

.csparam supply = {vdd}
.csparam t_first = {first_conversion}
.csparam t_period = {period}
.csparam t_half = {half_tick}
.csparam checks = 4

.control
set num_threads=1
save v(col) v(colref) v(dout) v(cal_busy) v(cal_done) v(strobe_in) v(parity)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let threshold = supply / 2

* Halt at the start of conversions 20 to 33 to look for the end of the search
* The run is cut short once the checked conversions after it have been read, and ends at the
* start of conversion 38 if the search never ends.
let k = 20
while k le 33
  let t_halt = t_first + k * t_period
  stop when time = $&t_halt
  let k = k + 1
end
let t_limit = t_first + (34 + checks) * t_period
tran 2n $&t_limit

let t_end = t_limit
let searching = 1
while 1
  let now = time[length(time) - 1]
  if now ge t_end - 1e-9
    break
  end
  if searching eq 1
    let done_now = v(cal_done)[length(time) - 1]
    if done_now gt threshold
      let searching = 0
      let conversion = floor((now - t_first) / t_period + 0.5)
      let t_end = t_first + (conversion + checks) * t_period + 14.5 * t_half
      stop when time = $&t_end
    end
  end
  resume
end

* Record the run's cost
let timepoints = length(time)
rusage space
let conversions = ceil((t_end - t_first) / t_period - 1e-9)

* Find the end of the search
* The bridge starts cal_done at the threshold before the logic settles, so the search for its rise
* begins with the first conversion.
meas tran done_time when v(cal_done)=$&threshold rise=1 td=$&t_first
let cal_conversions = ceil((done_time - t_first) / t_period - 1e-9)
let first_check = floor((done_time - t_first) / t_period) + 1
echo "cal_conversions = $&cal_conversions"

* Read the final code
let final_code = 0
let weight = 1
let t_code = done_time + t_period
foreach name trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($name) at=$&t_code
  if level gt threshold
    let final_code = final_code + weight
  end
  let weight = 2 * weight
end
echo "final_code = $&final_code"

* Check conversions at 0 and 1 mV, each read at half-tick 14 of the conversion after it
let column_step = v(colref) - v(col)
let correct_decisions = 0
let conversion = first_check
while conversion lt first_check + checks
  let t_start = t_first + conversion * t_period
  let t_step = t_start + 7 * t_half
  let t_before = t_start + 100e-9
  let t_after = t_step - 10e-9
  let t_read = t_start + t_period + 14 * t_half
  meas tran nominal find v(parity) at=$&t_step
  meas tran decision find v(dout) at=$&t_read
  meas tran level_before find column_step at=$&t_before
  meas tran level_after find column_step at=$&t_after
  let expected = nominal gt 0.5
  let read = decision gt threshold
  let correct_decisions = correct_decisions + (read eq expected)
  let step_uv = 1e6 * (level_after - level_before)
  echo "check conversion $&conversion: step $&step_uv uV, decision $&read, expected $&expected"
  let conversion = conversion + 1
end
echo "correct_decisions = $&correct_decisions"

* Measure the calibration step on the column in the conversion before the search ends
let t_start = t_first + (first_check - 2) * t_period
let t_before = t_start + 100e-9
let t_after = t_start + 7 * t_half - 10e-9
meas tran cal_before find column_step at=$&t_before
meas tran cal_after find column_step at=$&t_after
let cal_step_uv = 1e6 * (cal_after - cal_before)
echo "cal_step_uv = $&cal_step_uv"
echo "timepoints = $&timepoints"
echo "conversions = $&conversions"

* Print the CPU time of all analyses
rusage time
.endc

.end
