Lodix strip gain from its input to the comparator input

.include $ROOT/benches/phases.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice

.param h = 125n
.param period = '16*h'
.param t0 = 1u
.param warmup = 4
.param conversions = 'warmup + 2'
.param column_level = 1.0
.param trim_span = 8.0m

* Supplies and bench levels
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vpre vpre_source 0 {vdd/2}
rvpre vpre_source vpre 200
cvpre vpre 0 100p
vtrim_lo trim_lo_source 0 {vdd/2 - trim_span/2}
rtrim_lo trim_lo_source vtrim_lo 200
ctrim_lo vtrim_lo 0 100p
vtrim_hi trim_hi_source 0 {vdd/2 + trim_span/2}
rtrim_hi trim_hi_source vtrim_hi 200
ctrim_hi vtrim_hi 0 100p

* Column lines from a source in place of the pixels
* The column falls by size at half-tick 1 and returns at half-tick 8, as a pixel step does. The
* last conversion takes 1 mV and the others none.
vsize size 0 pwl(0 0 {t0 + (conversions - 1)*period - h/2} 0 {t0 + (conversions - 1)*period - h/2 + 2n} 1m)
vshape shape 0 pulse(0 1 {t0 + h} 20n 20n {7*h - 20n} {period})
bcol col_source 0 v = {column_level} - v(shape) * v(size)
rcol col_source col 2k
ccol col 0 2p
vcolref colref_source 0 {column_level}
rcolref colref_source colref 2k
ccolref colref 0 2p

* Code 32
vcode5 code5_source 0 {vdd}
rcode5 code5_source code5 5k
vcode_low code_low_source 0 0
rcode4 code_low_source code4 5k
rcode3 code_low_source code3 5k
rcode2 code_low_source code2 5k
rcode1 code_low_source code1 5k
rcode0 code_low_source code0 5k
rhalf code_low_source half 5k

* Phases in place of the logic
xphases frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in 0 phases level={vdd} first={t0} half_tick={h}

* Column around the strip under test
xcolumn vdd 0 col colref vpre vtrim_lo vtrim_hi
+ frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in code5 code4 code3 code2 code1 code0 half dout column

* Bench values for the control script
.csparam t_first = {t0}
.csparam t_period = {period}
.csparam t_half = {h}
.csparam t_stop = {t0 + conversions*period + 40n}
.csparam conversions = {conversions}

.control
set num_threads=1
save v(xcolumn.inp) v(xcolumn.inn) v(xcolumn.strobe) v(xcolumn.xstrip.outp) v(xcolumn.xstrip.outn)
option klu
echo "strip: running $&conversions conversions, the last two measured"
tran 2n $&t_stop
rusage space
let accepted = length(time)
set timepoints = $&accepted

* resample on the 2 ns grid
let input_wave = v(xcolumn.inn) - v(xcolumn.inp)
let output_wave = v(xcolumn.xstrip.outp) - v(xcolumn.xstrip.outn)
let strobe_wave = v(xcolumn.strobe)
linearize input_wave output_wave strobe_wave
let grid = 2n

* find the last strobe, from the start of its 10% rise
let threshold = strobe_wave[0] + 0.1 * (vecmax(strobe_wave) - strobe_wave[0])
let strobe_from = t_first + (conversions - 1) * t_period - 10n
meas tran strobe_time when strobe_wave=$&threshold rise=1 from=$&strobe_from
let strobe_delay = strobe_time - t_first - (conversions - 1) * t_period

* read the input step and the comparator input of each measured conversion
* The input is read before the step and after it settles, the output at the next strobe.
let first = conversions - 2
let last = conversions - 1
let step = vector(2)
let output = vector(2)
let index = 0
while index lt 2
  let start = t_first + (first + index) * t_period
  let before = floor((start + 100n) / grid + 0.5)
  let after = floor((start + 7 * t_half - 10n) / grid + 0.5)
  let at_strobe = floor((start + t_period + strobe_delay) / grid)
  let step[index] = input_wave[after] - input_wave[before]
  let output[index] = output_wave[at_strobe]
  let index = index + 1
end
let input_step_uv = (step[1] - step[0]) * 1e6
let gain_vv = (output[1] - output[0]) / (step[1] - step[0])
echo "input_step_uv = $&input_step_uv"
echo "gain_vv = $&gain_vv"
echo "timepoints = $timepoints"
echo "conversions = $&conversions"
rusage time
.endc

.end
