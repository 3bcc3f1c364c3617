Lodix column trip at a bypassed code

.include $ROOT/benches/pixel.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice

* KLU factors this circuit faster than the default solver, with the same tolerances
.option klu

* Code under test and the trip expected there, both written by scripts/model_bench.py
.param code = 32
.param trip_guess = 0

.param period = 2u
.param half_tick = 125n
.param t_release = 3.01u
.param first_conversion = 4.25u
.param test_step = 2m
.param trim_span = 8.0m

* Steps about the expected trip, one a conversion
* Conversion 0 is warm-up at the expected trip. The measured ones straddle it by a full LSB, so
* both decisions check the interpolation.
.param offset0 = 0
.param offset1 = -100u
.param offset2 = 100u
.param conversions = 3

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
vpixel_reset pixel_reset_source 0 pwl(0 0 0.4u 0 0.6u {vpix})
rpixel_reset pixel_reset_source pixel_reset_b 1k
vrow row_source 0 {vpix}
rrow row_source row 1k
xpixel col fd_step vpix pixel_reset_b row 0 pixel
xpixel_ref colref fd_ref vpix pixel_reset_b row 0 pixel
rstep_ref fd_ref 0 10k

* Photon step
* The shape falls at half-tick 1 and returns at half-tick 8, after stage 1 is frozen. The schedule
* changes 1 ns into each conversion, while the shape is low. vinjection scales the column fall to
* fd_step, and the control script sets it from the injection that it measures in reset.
vinjection injection 0 dc 1
vshape shape 0 pulse(0 1 {first_conversion + half_tick} 2n 2n {7*half_tick - 2n} {period})
vschedule schedule 0 pwl(0 0
+ {first_conversion + 1n} {trip_guess + offset0}
+ {first_conversion + 1*period} {trip_guess + offset0} {first_conversion + 1*period + 1n} {trip_guess + offset1}
+ {first_conversion + 2*period} {trip_guess + offset1} {first_conversion + 2*period + 1n} {trip_guess + offset2}
+ {first_conversion + 3*period} {trip_guess + offset2} {first_conversion + 3*period + 1n} 0)
vreset_test reset_test 0 pwl(0 0 {t_release - 1.5u} 0 {t_release - 1.5u + 2n} 1 {t_release - 0.5u} 1 {t_release - 0.5u + 2n} 0)
bstep step_drive 0 v = -v(injection) * (v(reset_test) * {test_step} + v(shape) * v(schedule))
rstep step_drive fd_step 10k

* Clock, reset and the bypassed code
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {half_tick - 1n} {period/8})
rclock clock_source clock 1k
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rreset reset_source reset_n 1k
vbypass bypass 0 {vdd}
vcode5 code5 0 {vdd * (floor(code/32) - 2*floor(code/64))}
vcode4 code4 0 {vdd * (floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd * (floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd * (code - 2*floor(code/2))}

* Column logic under d_cosim
.model logic d_cosim simulation="$ROOT/build/cosim/column_logic.so"
.model to_logic adc_bridge in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
abridge_in [clock reset_n dout bypass code5 code4 code3 code2 code1 code0]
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

* Bench values for the control script
.csparam supply = {vdd}
.csparam t_release = {t_release}
.csparam t_first = {first_conversion}
.csparam t_period = {period}
.csparam t_half = {half_tick}
.csparam test_size = {test_step}
.csparam conversion_count = {conversions}

.control
set num_threads=1

* Keep the transient's truncation tolerance at its default
* ngspice drops trtol from 7 to 1 for any circuit with XSPICE devices, which nearly doubles the
* timepoints of this deck. Every other deck runs at 7, where reltol was chosen, and here 7 moves the
* trip at ss_cold by 0.2 uV.
set xtrtol=7
save v(col) v(colref) v(dout) v(cal_busy) v(half) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xcolumn.strobe) v(xcolumn.xstrip.outp) v(xcolumn.xstrip.outn)

* Measure the pixel's injection factor while the logic is held in reset
let t_measured = t_release - 0.6e-6
stop when time = $&t_measured
let t_stop = t_first + conversion_count * t_period + 3.5 * t_half
tran 50n $&t_stop
let t_before = t_release - 1.6e-6
let column_step = v(colref) - v(col)
meas tran column_before find column_step at=$&t_before
meas tran column_after find column_step at=$&t_measured
let factor = (column_after - column_before) / test_size
echo "injection_factor = $&factor"
if factor lt 0.02
  echo "model_trip: the pixel step does not reach the column"
  quit 1
end

* Scale the step to the column and run on
* The run is resumed, not reset, because d_cosim loses logic inputs held high across a reset.
let inverse = 1 / factor
alter vinjection dc = $&inverse
resume
let timepoints = length(time)
echo "timepoints = $&timepoints"
echo "conversions = $&conversion_count"
rusage space

* Sample the run into a table for scripts/model_bench.py
* Each decision is read at half-tick 3 of the conversion after it, past the comparator's 300 ns,
* and the comparator input is taken as the strobe starts to rise.
let column_step = v(colref) - v(col)
let comparator_input = v(xcolumn.xstrip.outp) - v(xcolumn.xstrip.outn)
let threshold = supply / 2
let strobe_start = supply / 10
echo "supply $&supply" > model_trip_table.txt

let t_code = t_first + t_period
meas tran busy find v(cal_busy) at=$&t_code
meas tran half_level find v(half) at=$&t_code
echo "busy $&busy" >> model_trip_table.txt
echo "half $&half_level" >> model_trip_table.txt
let bit = 0
foreach name trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($name) at=$&t_code
  echo "trim $&bit $&level" >> model_trip_table.txt
  let bit = bit + 1
end

let conversion = 0
while conversion lt conversion_count
  let t_before = t_first + conversion * t_period + 100e-9
  let t_after = t_first + conversion * t_period + 7 * t_half - 10e-9
  let t_next = t_first + (conversion + 1) * t_period - 20e-9
  let t_read = t_first + (conversion + 1) * t_period + 3 * t_half
  meas tran decision find v(dout) at=$&t_read
  meas tran level_before find column_step at=$&t_before
  meas tran level_after find column_step at=$&t_after
  meas tran t_strobe when v(xcolumn.strobe)=$&strobe_start rise=1 td=$&t_next
  if t_strobe lt t_next
    echo "model_trip: no strobe after conversion $&conversion"
    quit 1
  end
  meas tran input find comparator_input at=$&t_strobe
  let size = level_after - level_before
  echo "conversion $&conversion $&size $&input $&decision" >> model_trip_table.txt
  let conversion = conversion + 1
end

* Print the CPU time of all analyses
rusage time
.endc

.end
