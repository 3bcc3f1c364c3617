Lodix strip gain from its input to the comparator input

.param h = 125n
.param period = '16*h'
.param t0 = 1u
.param warmup = 4
.param conversions = 'warmup + 2'
.param column_level = 1.0
.param trim_span = 8.0m

* Driver output resistance
* The first is the drivers' inverters, the second the trim driver's NAND pull-ups, which hold the
* unused off lines high. With them the kicks that the strip puts on its held lines come within a
* factor of 2.3 of those in the column at every corner.
.param driver = 5k
.param weak_driver = 15k

* Corner values
* Each of the three corners has its own supply, so the supply picks the corner's value. A run at
* another pairing of process, supply and temperature gets the values of the corner with its supply.
.func by_corner(slow, typical, fast) {vdd < 1.71 ? slow : vdd > 1.89 ? fast : typical}

* Driver edges at ss_cold, tt and ff_hot
* These are the drivers' outputs at the strip's ports in the column around the extracted strip,
* measured in the strip bench of commit 7275a72, and the park, hold and reset edges again on the
* column of commit f7c34b8 in a copy of that bench, with every control port saved. A delay runs from
* the half-tick edge to the 50% crossing, and an edge is a 10-90% time. Stage 1's values stand for
* every stage, and in this bench every control port crosses 50% within 0.4 ns of the column's,
* except that the column's holds of stages 2 to 4 open 0.5 to 1.1 ns after stage 1's.
.param buffer_delay = {by_corner(0.9n, 0.75n, 0.65n)}
.param inverter_delay = {by_corner(0.6n, 0.5n, 0.45n)}
.param fast_edge = {by_corner(0.4n, 0.35n, 0.3n)}
.param park_rise = {by_corner(30.38n, 20.98n, 16.16n)}
.param park_rise_edge = {by_corner(1.47n, 1.19n, 1.05n)}
.param park_fall = {by_corner(44.53n, 30.28n, 23.04n)}
.param park_fall_edge = {by_corner(2.70n, 2.24n, 2.03n)}
.param hold_close = {by_corner(46.35n, 31.40n, 23.83n)}
.param hold_close_edge = {by_corner(1.96n, 1.46n, 1.23n)}
.param hold_open = {by_corner(55.85n, 37.28n, 28.15n)}
.param hold_open_edge = {by_corner(2.15n, 1.80n, 1.70n)}
.param hold_b_close = {by_corner(47.11n, 31.90n, 24.19n)}
.param hold_b_open = {by_corner(57.19n, 38.13n, 28.72n)}
.param reset_open = {by_corner(62.65n, 43.44n, 34.44n)}
.param reset_b_open = {by_corner(62.17n, 43.13n, 34.20n)}
.param reset_b_open_edge = {by_corner(1.35n, 1.02n, 0.87n)}
.param short_close = {by_corner(3.41n, 2.56n, 2.11n)}
.param short_close_edge = {by_corner(2.04n, 1.56n, 1.27n)}
.param short_b_close = {by_corner(4.21n, 3.10n, 2.51n)}
.param short_open = {by_corner(1.57n, 1.17n, 0.98n)}
.param short_b_open = {by_corner(2.51n, 1.79n, 1.44n)}
.param strobe_rise = {by_corner(2.42n, 1.97n, 1.70n)}
.param strobe_rise_edge = {by_corner(0.94n, 0.75n, 0.62n)}
.param step_rise = {by_corner(37.00n, 25.61n, 19.45n)}
.param step_rise_edge = {by_corner(2.13n, 1.52n, 1.30n)}
.param step_fall = {by_corner(2.20n, 1.66n, 1.45n)}
.param step_fall_edge = {by_corner(0.80n, 0.82n, 0.80n)}
.param step_b_fall = {by_corner(37.71n, 26.08n, 19.81n)}
.param step_b_rise = {by_corner(3.01n, 2.18n, 1.82n)}
.param on5_rise = {by_corner(39.22n, 27.09n, 20.56n)}
.param on5_fall = {by_corner(5.73n, 3.86n, 3.06n)}
.param off5_fall = {by_corner(38.18n, 26.44n, 20.12n)}
.param off5_fall_edge = {by_corner(1.52n, 1.39n, 1.28n)}
.param off5_rise = {by_corner(4.75n, 3.29n, 2.65n)}
.param off5_rise_edge = {by_corner(3.99n, 2.76n, 2.25n)}

* Control line behind a driver's output resistance
* A linear ramp whose middle is at the measured 50% crossing, and whose length is the 10-90% time
* over 0.8.
.subckt control line vss on=0 off=0 on_edge=0.35n off_edge=0.35n active=1.8 idle=0
vdrive drive vss pulse({idle} {active} {on - on_edge/1.6} {on_edge/0.8} {off_edge/0.8}
+ {off - on - on_edge/1.6 - off_edge/1.6} {period})
rdrive drive line {driver}
.ends control

* Reset, park, gate hold, release and freeze lines of one stage
* The stage is reset from half-tick rst and precharged in the next one, where the gates are parked,
* the gate holds close and open, and then the Ct resets open. rel_end and frz_end may pass the end
* of the conversion, so such a line starts low in the first conversion, as the logic's phase does.
.subckt stage_lines reset reset_b park hold hold_b release release_b freeze freeze_b vss
+ rst=0 rel=0 rel_end=0 frz=0 frz_end=0
xreset reset vss control on={t0 + rst*h + buffer_delay} off={t0 + (rst + 1)*h + reset_open}
+ on_edge={fast_edge} off_edge={fast_edge} active={vdd} idle=0
xreset_b reset_b vss control on={t0 + rst*h + inverter_delay} off={t0 + (rst + 1)*h + reset_b_open}
+ on_edge={fast_edge} off_edge={reset_b_open_edge} active=0 idle={vdd}
xpark park vss control on={t0 + (rst + 1)*h + park_rise} off={t0 + (rst + 1)*h + park_fall}
+ on_edge={park_rise_edge} off_edge={park_fall_edge} active={vdd} idle=0
xhold hold vss control on={t0 + (rst + 1)*h + hold_close} off={t0 + (rst + 1)*h + hold_open}
+ on_edge={hold_close_edge} off_edge={hold_open_edge} active={vdd} idle=0
xhold_b hold_b vss control on={t0 + (rst + 1)*h + hold_b_close} off={t0 + (rst + 1)*h + hold_b_open}
+ on_edge={fast_edge} off_edge={fast_edge} active=0 idle={vdd}
xrelease release vss control on={t0 + rel*h + buffer_delay} off={t0 + rel_end*h + buffer_delay}
+ on_edge={fast_edge} off_edge={fast_edge} active={vdd} idle=0
xrelease_b release_b vss control on={t0 + rel*h + inverter_delay} off={t0 + rel_end*h + inverter_delay}
+ on_edge={fast_edge} off_edge={fast_edge} active=0 idle={vdd}
xfreeze freeze vss control on={t0 + frz*h + buffer_delay} off={t0 + frz_end*h + buffer_delay}
+ on_edge={fast_edge} off_edge={fast_edge} active={vdd} idle=0
xfreeze_b freeze_b vss control on={t0 + frz*h + inverter_delay} off={t0 + frz_end*h + inverter_delay}
+ on_edge={fast_edge} off_edge={fast_edge} active=0 idle={vdd}
.ends stage_lines

* Output short lines of one stage
* The short closes late after the next stage's release and opens with the half-tick.
.subckt short_lines short short_b vss sh=0 sh_end=0
xshort short vss control on={t0 + sh*h + short_close} off={t0 + sh_end*h + short_open}
+ on_edge={short_close_edge} off_edge={fast_edge} active={vdd} idle=0
xshort_b short_b vss control on={t0 + sh*h + short_b_close} off={t0 + sh_end*h + short_b_open}
+ on_edge={fast_edge} off_edge={fast_edge} active=0 idle={vdd}
.ends short_lines

* Bias line behind the generator's output impedance
* A buffer holds the replica's level, a static path and up to two series RC branches set the
* impedance, and the generator's MIM (decap um a side) and the 250 um route beside the strip
* decouple the line. The static path is r_static for small kicks. For large ones each of its two
* devices follows the exponential of the kick over swing, and pull_up is the share of the
* conductance from the device that pulls the line up. A follower and its diode share it equally
* (0.5, a sinh), and a diode over a fixed sink holds it all (1), so the pull-down stays at the
* sink's current.
.subckt bias_line replica line rail r_static=100k r_fast=100k c_fast=0 r_slow=100k c_slow=0
+ swing=1 pull_up=0.5 decap=38
elevel level 0 replica 0 1
bstatic level line i = {swing/r_static} * ({pull_up} * exp((v(level) - v(line)) / {swing})
+ - (1 - {pull_up}) * exp((v(line) - v(level)) / {swing}) + 1 - 2 * {pull_up})
rfast level fast {r_fast}
cfast fast line {c_fast}
rslow level slow {r_slow}
cslow slow line {c_slow}
xdecap line rail sky130_fd_pr__cap_mim_m3_1 W={decap} L={decap} MF=1 m=1
croute line 0 25f
.ends bias_line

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

* Bias reference
* The generator's current is a PTAT voltage over its res_high_po string, so the same kit resistor
* carries 45.7 mV at 27 C and sets 0.116 uA at tt. The voltage grows as T^1.11, because the
* generator's slope factor grows with temperature, which tracks its current within 0.1% at every
* corner.
bptat ptat 0 v = 45.7m * pow((temper + 273.15) / 300.15, 1.11)
xreference ptat reference_sense 0 sky130_fd_pr__res_high_po W=0.35 L=396 mult=1 m=1
vreference reference_sense 0 0

* Hold level replicas
* Each is the generator's own diode (vbn 0.42/10, vbp 1/1.8) at about the generator's current
* ratio. Against the generator's operating point, run beside them, they read vbn 0.3, -0.6 and
* -1.6 mV and vbp -1.3, 1.5 and -0.4 mV off at ss_cold, tt and ff_hot. The generator's park levels
* are copies at the same current density and sit within 1 uV of the hold levels, so they share the
* replicas.
fvbn vdd vbn_replica vreference 1.015
xmvbn vbn_replica vbn_replica 0 0 sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
fvbp vbp_replica 0 vreference 1.95
xmvbp vbp_replica vbp_replica vdd vdd sky130_fd_pr__pfet_01v8 L=1.8 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Hold and park lines
* The impedances are fits to the generator's small-signal output impedance (an AC run of the bias
* cell at each corner) from 1 kHz to 100 MHz, within 1.4% for vbn, 2.7% for vbn_park and 3.3% for
* vbp and vbp_park, where the capacitor from each vbp line to the gate of its sink lowers it above
* 10 kHz. The followers and diodes on vbn and vbn_park pull back harder than a resistor after a
* large kick. The park pulses lift vbp_park by up to 45 mV, which turns its diodes off, so its
* static path takes the diode's shape with a swing fitted to the column's mean vbp_park over a
* conversion. With them, vbn and vbp at every hold opening come within 0.5 and 2.3 mV of those in
* the column at ss_cold, 1.2 and 1.7 mV at tt and 2.0 and 3.9 mV at ff_hot, and vbn_park and
* vbp_park at every park release within 3.5 mV.
xvbn vbn_replica vbn 0 bias_line r_static={by_corner(241.8k, 206.9k, 180.4k)}
+ swing={by_corner(28m, 30m, 32m)}
xvbp vbp_replica vbp vdd bias_line r_static={by_corner(367.0k, 316.8k, 287.3k)}
+ r_fast={by_corner(194.9k, 143.3k, 131.3k)} c_fast={by_corner(1.19p, 0.90p, 0.76p)}
+ r_slow={by_corner(1382k, 859.3k, 800.8k)} c_slow={by_corner(2.09p, 1.89p, 1.27p)}
xvbn_park vbn_replica vbn_park 0 bias_line r_static={by_corner(121.6k, 104.6k, 91.1k)}
+ swing={by_corner(28m, 30m, 32m)} decap=54
xvbp_park vbp_replica vbp_park vdd bias_line r_static={by_corner(122.3k, 105.6k, 93.4k)}
+ r_fast={by_corner(110.4k, 86.3k, 73.7k)} c_fast={by_corner(3.48p, 2.96p, 2.32p)}
+ r_slow={by_corner(587.7k, 465.0k, 412.3k)} c_slow={by_corner(7.45p, 3.54p, 2.68p)}
+ swing={by_corner(85m, 120m, 145m)} pull_up=1 decap=54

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

* Blocking capacitors, 1.5 pF a side
xblock_p inp col sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1
xblock_n inn colref sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1

* Input holds to vpre, the input cell's 6 um transmission gates
xmhold_p inp inhold vpre 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xmhold_n inn inhold vpre 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xmhold_p_b inp inhold_b vpre vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58
+ ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xmhold_n_b inn inhold_b vpre vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58
+ ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1

* Stage lines
xstage1 reset1 reset1_b park1 hold1 hold1_b release1 release1_b freeze1 freeze1_b 0 stage_lines
+ rst=11 rel=1 rel_end=11 frz=7 frz_end=12
xstage2 reset2 reset2_b park2 hold2 hold2_b release2 release2_b freeze2 freeze2_b 0 stage_lines
+ rst=6 rel=8 rel_end=22 frz=10 frz_end=23
xstage3 reset3 reset3_b park3 hold3 hold3_b release3 release3_b freeze3 freeze3_b 0 stage_lines
+ rst=9 rel=11 rel_end=25 frz=13 frz_end=26
xstage4 reset4 reset4_b park4 hold4 hold4_b release4 release4_b freeze4 freeze4_b 0 stage_lines
+ rst=12 rel=14 rel_end=28 frz=0 frz_end=13
xshort1 short1 short1_b 0 short_lines sh=8 sh_end=11
xshort2 short2 short2_b 0 short_lines sh=11 sh_end=22
xshort3 short3 short3_b 0 short_lines sh=14 sh_end=25

* Strobe and input hold lines
xstrobe strobe 0 control on={t0 + strobe_rise} off={t0 + 12*h + buffer_delay}
+ on_edge={strobe_rise_edge} off_edge={fast_edge} active={vdd} idle=0
xinhold inhold 0 control on={t0 + 11*h + buffer_delay} off={t0 + 12*h + buffer_delay}
+ on_edge={fast_edge} off_edge={fast_edge} active={vdd} idle=0
xinhold_b inhold_b 0 control on={t0 + 11*h + inverter_delay} off={t0 + 12*h + inverter_delay}
+ on_edge={fast_edge} off_edge={fast_edge} active=0 idle={vdd}

* Trim step at code 32
* Only bit 5 steps with the trim step, and the half-LSB unit is off.
xstep step 0 control on={t0 + h + step_rise} off={t0 + 9*h + step_fall}
+ on_edge={step_rise_edge} off_edge={step_fall_edge} active={vdd} idle=0
xstep_b step_b 0 control on={t0 + h + step_b_fall} off={t0 + 9*h + step_b_rise}
+ on_edge={fast_edge} off_edge={fast_edge} active=0 idle={vdd}
xon5 on5 0 control on={t0 + h + on5_rise} off={t0 + 9*h + on5_fall}
+ on_edge={fast_edge} off_edge={fast_edge} active={vdd} idle=0
xoff5 off5 0 control on={t0 + h + off5_fall} off={t0 + 9*h + off5_rise}
+ on_edge={off5_fall_edge} off_edge={off5_rise_edge} active=0 idle={vdd}

* Lines held low or high
vlow low_source 0 0
vhigh high_source 0 {vdd}
rshort4 low_source short4 {driver}
rshort4_b high_source short4_b {driver}
ron4 low_source on4 {driver}
ron3 low_source on3 {driver}
ron2 low_source on2 {driver}
ron1 low_source on1 {driver}
ron0 low_source on0 {driver}
rhalf_on low_source half_on {driver}
roff4 high_source off4 {weak_driver}
roff3 high_source off3 {weak_driver}
roff2 high_source off2 {weak_driver}
roff1 high_source off1 {weak_driver}
roff0 high_source off0 {weak_driver}
rhalf_off high_source half_off {weak_driver}

* Strip under test
xstrip inp inn vbn vbp vpre vbn_park vbp_park vtrim_lo vtrim_hi on5 on4 on3 on2 on1 on0 off5 off4
+ off3 off2 off1 off0 half_on half_off step step_b reset1 reset1_b hold1 hold1_b release1 release1_b
+ freeze1 freeze1_b short1 short1_b reset2 reset2_b hold2 hold2_b release2 release2_b freeze2
+ freeze2_b short2 short2_b reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b
+ short3 short3_b reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4
+ short4_b park1 park2 park3 park4 strobe dout vdd 0 strip

* Bench values for the control script
.csparam t_first = {t0}
.csparam t_period = {period}
.csparam t_half = {h}
.csparam t_stop = {t0 + conversions*period + 40n}
.csparam conversions = {conversions}

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(xstrip.outp) v(xstrip.outn)
option klu
echo "strip: running $&conversions conversions, the last two measured"
tran 2n $&t_stop
rusage space
let accepted = length(time)
set timepoints = $&accepted

* resample on the 2 ns grid
let input_wave = v(inn) - v(inp)
let output_wave = v(xstrip.outp) - v(xstrip.outn)
let strobe_wave = v(strobe)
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
