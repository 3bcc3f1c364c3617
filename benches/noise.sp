Lodix column input-referred noise estimate

.include $ROOT/benches/pixel.spice
.include $ROOT/benches/phases.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice

.param h = 125n
.param period = '16*h'
.param t0 = 1u
.param injection = 0.118
.param trim_span = 8.0m
.param width = 0.25n
.param ramp = 0.05n
.param read_after = 3n

* Conversion plan
* Conversions 0 to 2 are warm-up, which lets the bias settle at ss_cold. Each test conversion carries
* at most one test charge a stage, because the bench reads every stage output at its hand-off and takes
* each test at the first stage that it reaches. The stage 2 gate holds couple back into stage 1's
* frozen outputs, so they share no conversion with a stage 1 test.
.param c_first_reference = 3
.param c_input = 4
.param c_release2 = 4
.param c_gate1n = 5
.param c_release3 = 5
.param c_gate1p = 6
.param c_release4 = 6
.param c_reset1n = 7
.param c_reset1p = 8
.param c_release1 = 9
.param c_gate2n = 10
.param c_gate2p = 11
.param c_last_reference = 12
.param c_vpre = 13
.param c_signal = 14
.param conversions = 15

* Injection instants from the start of the conversion that the charge reaches
* The control script replaces them with the measured ones before the main run. Stage 1 precharges in
* the conversion before its own, so its instants are negative.
.param at_input = -497n
.param at_gate1 = -464n
.param at_reset1 = -449n
.param at_release1 = 128n
.param at_gate2 = 911n
.param at_release2 = 1003n
.param at_release3 = 1378n
.param at_release4 = 1753n

* Test charges, each about 1 mV on its node and 2 mV on the Ct nodes, which move fast as they open
.param q_input = 2.5f
.param q_gate1 = 110a
.param q_reset1 = 10f
.param q_release1 = 1.2f
.param q_gate2 = 70a
.param q_release2 = 130a
.param q_release3 = 130a
.param q_release4 = 25a

* Supplies and bench levels
* Vpre steps by 1 mV over conversion c_vpre, from after the last release of the conversion before,
* which leaves that conversion clean.
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vpre vpre_source 0 pwl(0 {vdd/2}
+ {t0 + (c_vpre - 1)*period + 14.5*h} {vdd/2} {t0 + (c_vpre - 1)*period + 14.5*h + 2n} {vdd/2 + 1m}
+ {t0 + c_vpre*period + 14.5*h} {vdd/2 + 1m} {t0 + c_vpre*period + 14.5*h + 2n} {vdd/2})
rvpre vpre_source vpre 200
cvpre vpre 0 100p
vpix vpix_source 0 {vpix}
rvpix vpix_source vpix 1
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

* Code 32 and no half unit
vcode_high code_high_source 0 {vdd}
vcode_low code_low_source 0 0
rcode5 code_high_source code5 5k
rcode4 code_low_source code4 5k
rcode3 code_low_source code3 5k
rcode2 code_low_source code2 5k
rcode1 code_low_source code1 5k
rcode0 code_low_source code0 5k
vhalf half_source 0 0
rhalf half_source half 5k

* Photon step of 1 mV in conversion c_signal
* It returns at half-tick 8, after stage 1 is frozen, as in the column bench.
vshape shape 0 pulse(0 1 {t0 + c_signal*period + h} 2n 2n {7*h - 2n} {100*period}) ac 1
bstep step_drive 0 v = -v(shape) * 1m / {injection}
rstep step_drive fd_step 10k

* Test charges
* Each is a 0.25 ns current pulse into one p-side node just after its switch opens. The node is read
* at the pulse's start and 3 ns after its end, once the charge has spread onto the capacitors behind
* the switches around it. Every source also has zero-valued corners at the same instants of both
* reference conversions, so each of them has timepoints exactly where the node is read.
* Nodes inside the strip carry the names of its extraction (xcascade_xstage1_gnp for
* xcascade.xstage1.gnp), because every run simulates the drawn strip.
iinput 0 xcolumn.inp pwl(0 0
+ {t0 + c_first_reference*period + at_input} 0 {t0 + c_first_reference*period + at_input + ramp} 0 {t0 + c_first_reference*period + at_input + width} 0 {t0 + c_first_reference*period + at_input + width + read_after} 0
+ {t0 + c_input*period + at_input} 0 {t0 + c_input*period + at_input + ramp} {q_input/(width - ramp)}
+ {t0 + c_input*period + at_input + width - ramp} {q_input/(width - ramp)} {t0 + c_input*period + at_input + width} 0 {t0 + c_input*period + at_input + width + read_after} 0
+ {t0 + c_last_reference*period + at_input} 0 {t0 + c_last_reference*period + at_input + ramp} 0 {t0 + c_last_reference*period + at_input + width} 0 {t0 + c_last_reference*period + at_input + width + read_after} 0)
igate1n 0 xcolumn.xstrip.xcascade_xstage1_gnp pwl(0 0
+ {t0 + c_first_reference*period + at_gate1} 0 {t0 + c_first_reference*period + at_gate1 + ramp} 0 {t0 + c_first_reference*period + at_gate1 + width} 0 {t0 + c_first_reference*period + at_gate1 + width + read_after} 0
+ {t0 + c_gate1n*period + at_gate1} 0 {t0 + c_gate1n*period + at_gate1 + ramp} {q_gate1/(width - ramp)}
+ {t0 + c_gate1n*period + at_gate1 + width - ramp} {q_gate1/(width - ramp)} {t0 + c_gate1n*period + at_gate1 + width} 0 {t0 + c_gate1n*period + at_gate1 + width + read_after} 0
+ {t0 + c_last_reference*period + at_gate1} 0 {t0 + c_last_reference*period + at_gate1 + ramp} 0 {t0 + c_last_reference*period + at_gate1 + width} 0 {t0 + c_last_reference*period + at_gate1 + width + read_after} 0)
igate1p 0 xcolumn.xstrip.xcascade_xstage1_gpp pwl(0 0
+ {t0 + c_first_reference*period + at_gate1} 0 {t0 + c_first_reference*period + at_gate1 + ramp} 0 {t0 + c_first_reference*period + at_gate1 + width} 0 {t0 + c_first_reference*period + at_gate1 + width + read_after} 0
+ {t0 + c_gate1p*period + at_gate1} 0 {t0 + c_gate1p*period + at_gate1 + ramp} {q_gate1/(width - ramp)}
+ {t0 + c_gate1p*period + at_gate1 + width - ramp} {q_gate1/(width - ramp)} {t0 + c_gate1p*period + at_gate1 + width} 0 {t0 + c_gate1p*period + at_gate1 + width + read_after} 0
+ {t0 + c_last_reference*period + at_gate1} 0 {t0 + c_last_reference*period + at_gate1 + ramp} 0 {t0 + c_last_reference*period + at_gate1 + width} 0 {t0 + c_last_reference*period + at_gate1 + width + read_after} 0)
ireset1n 0 xcolumn.xstrip.xcascade_xstage1_snp pwl(0 0
+ {t0 + c_first_reference*period + at_reset1} 0 {t0 + c_first_reference*period + at_reset1 + ramp} 0 {t0 + c_first_reference*period + at_reset1 + width} 0 {t0 + c_first_reference*period + at_reset1 + width + read_after} 0
+ {t0 + c_reset1n*period + at_reset1} 0 {t0 + c_reset1n*period + at_reset1 + ramp} {q_reset1/(width - ramp)}
+ {t0 + c_reset1n*period + at_reset1 + width - ramp} {q_reset1/(width - ramp)} {t0 + c_reset1n*period + at_reset1 + width} 0 {t0 + c_reset1n*period + at_reset1 + width + read_after} 0
+ {t0 + c_last_reference*period + at_reset1} 0 {t0 + c_last_reference*period + at_reset1 + ramp} 0 {t0 + c_last_reference*period + at_reset1 + width} 0 {t0 + c_last_reference*period + at_reset1 + width + read_after} 0)
ireset1p 0 xcolumn.xstrip.xcascade_xstage1_spp pwl(0 0
+ {t0 + c_first_reference*period + at_reset1} 0 {t0 + c_first_reference*period + at_reset1 + ramp} 0 {t0 + c_first_reference*period + at_reset1 + width} 0 {t0 + c_first_reference*period + at_reset1 + width + read_after} 0
+ {t0 + c_reset1p*period + at_reset1} 0 {t0 + c_reset1p*period + at_reset1 + ramp} {q_reset1/(width - ramp)}
+ {t0 + c_reset1p*period + at_reset1 + width - ramp} {q_reset1/(width - ramp)} {t0 + c_reset1p*period + at_reset1 + width} 0 {t0 + c_reset1p*period + at_reset1 + width + read_after} 0
+ {t0 + c_last_reference*period + at_reset1} 0 {t0 + c_last_reference*period + at_reset1 + ramp} 0 {t0 + c_last_reference*period + at_reset1 + width} 0 {t0 + c_last_reference*period + at_reset1 + width + read_after} 0)
irelease1 0 xcolumn.xstrip.xcascade_s1p pwl(0 0
+ {t0 + c_first_reference*period + at_release1} 0 {t0 + c_first_reference*period + at_release1 + ramp} 0 {t0 + c_first_reference*period + at_release1 + width} 0 {t0 + c_first_reference*period + at_release1 + width + read_after} 0
+ {t0 + c_release1*period + at_release1} 0 {t0 + c_release1*period + at_release1 + ramp} {q_release1/(width - ramp)}
+ {t0 + c_release1*period + at_release1 + width - ramp} {q_release1/(width - ramp)} {t0 + c_release1*period + at_release1 + width} 0 {t0 + c_release1*period + at_release1 + width + read_after} 0
+ {t0 + c_last_reference*period + at_release1} 0 {t0 + c_last_reference*period + at_release1 + ramp} 0 {t0 + c_last_reference*period + at_release1 + width} 0 {t0 + c_last_reference*period + at_release1 + width + read_after} 0)
igate2n 0 xcolumn.xstrip.xcascade_xstage2_gnp pwl(0 0
+ {t0 + c_first_reference*period + at_gate2} 0 {t0 + c_first_reference*period + at_gate2 + ramp} 0 {t0 + c_first_reference*period + at_gate2 + width} 0 {t0 + c_first_reference*period + at_gate2 + width + read_after} 0
+ {t0 + c_gate2n*period + at_gate2} 0 {t0 + c_gate2n*period + at_gate2 + ramp} {q_gate2/(width - ramp)}
+ {t0 + c_gate2n*period + at_gate2 + width - ramp} {q_gate2/(width - ramp)} {t0 + c_gate2n*period + at_gate2 + width} 0 {t0 + c_gate2n*period + at_gate2 + width + read_after} 0
+ {t0 + c_last_reference*period + at_gate2} 0 {t0 + c_last_reference*period + at_gate2 + ramp} 0 {t0 + c_last_reference*period + at_gate2 + width} 0 {t0 + c_last_reference*period + at_gate2 + width + read_after} 0)
igate2p 0 xcolumn.xstrip.xcascade_xstage2_gpp pwl(0 0
+ {t0 + c_first_reference*period + at_gate2} 0 {t0 + c_first_reference*period + at_gate2 + ramp} 0 {t0 + c_first_reference*period + at_gate2 + width} 0 {t0 + c_first_reference*period + at_gate2 + width + read_after} 0
+ {t0 + c_gate2p*period + at_gate2} 0 {t0 + c_gate2p*period + at_gate2 + ramp} {q_gate2/(width - ramp)}
+ {t0 + c_gate2p*period + at_gate2 + width - ramp} {q_gate2/(width - ramp)} {t0 + c_gate2p*period + at_gate2 + width} 0 {t0 + c_gate2p*period + at_gate2 + width + read_after} 0
+ {t0 + c_last_reference*period + at_gate2} 0 {t0 + c_last_reference*period + at_gate2 + ramp} 0 {t0 + c_last_reference*period + at_gate2 + width} 0 {t0 + c_last_reference*period + at_gate2 + width + read_after} 0)
irelease2 0 xcolumn.xstrip.xcascade_s2p pwl(0 0
+ {t0 + c_first_reference*period + at_release2} 0 {t0 + c_first_reference*period + at_release2 + ramp} 0 {t0 + c_first_reference*period + at_release2 + width} 0 {t0 + c_first_reference*period + at_release2 + width + read_after} 0
+ {t0 + c_release2*period + at_release2} 0 {t0 + c_release2*period + at_release2 + ramp} {q_release2/(width - ramp)}
+ {t0 + c_release2*period + at_release2 + width - ramp} {q_release2/(width - ramp)} {t0 + c_release2*period + at_release2 + width} 0 {t0 + c_release2*period + at_release2 + width + read_after} 0
+ {t0 + c_last_reference*period + at_release2} 0 {t0 + c_last_reference*period + at_release2 + ramp} 0 {t0 + c_last_reference*period + at_release2 + width} 0 {t0 + c_last_reference*period + at_release2 + width + read_after} 0)
irelease3 0 xcolumn.xstrip.xcascade_s3p pwl(0 0
+ {t0 + c_first_reference*period + at_release3} 0 {t0 + c_first_reference*period + at_release3 + ramp} 0 {t0 + c_first_reference*period + at_release3 + width} 0 {t0 + c_first_reference*period + at_release3 + width + read_after} 0
+ {t0 + c_release3*period + at_release3} 0 {t0 + c_release3*period + at_release3 + ramp} {q_release3/(width - ramp)}
+ {t0 + c_release3*period + at_release3 + width - ramp} {q_release3/(width - ramp)} {t0 + c_release3*period + at_release3 + width} 0 {t0 + c_release3*period + at_release3 + width + read_after} 0
+ {t0 + c_last_reference*period + at_release3} 0 {t0 + c_last_reference*period + at_release3 + ramp} 0 {t0 + c_last_reference*period + at_release3 + width} 0 {t0 + c_last_reference*period + at_release3 + width + read_after} 0)
irelease4 0 xcolumn.xstrip.outp pwl(0 0
+ {t0 + c_first_reference*period + at_release4} 0 {t0 + c_first_reference*period + at_release4 + ramp} 0 {t0 + c_first_reference*period + at_release4 + width} 0 {t0 + c_first_reference*period + at_release4 + width + read_after} 0
+ {t0 + c_release4*period + at_release4} 0 {t0 + c_release4*period + at_release4 + ramp} {q_release4/(width - ramp)}
+ {t0 + c_release4*period + at_release4 + width - ramp} {q_release4/(width - ramp)} {t0 + c_release4*period + at_release4 + width} 0 {t0 + c_release4*period + at_release4 + width + read_after} 0
+ {t0 + c_last_reference*period + at_release4} 0 {t0 + c_last_reference*period + at_release4 + ramp} 0 {t0 + c_last_reference*period + at_release4 + width} 0 {t0 + c_last_reference*period + at_release4 + width + read_after} 0)

* Absolute temperature for kT
bkelvin kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1meg

* Phases in place of the logic
xphases frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in 0 phases level={vdd} first={t0} half_tick={h}

* Column under test
xcolumn vdd 0 col colref vpre vtrim_lo vtrim_hi
+ frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in code5 code4 code3 code2 code1 code0 half dout column

* Bench values for the control script
.csparam supply = {vdd}
.csparam t_first = {t0}
.csparam t_period = {period}
.csparam t_half = {h}
.csparam t_stop = {t0 + conversions*period + 40n}
.csparam conversion_count = {conversions}
.csparam first_reference = {c_first_reference}
.csparam last_reference = {c_last_reference}
.csparam vpre_conversion = {c_vpre}
.csparam signal_conversion = {c_signal}
.csparam pulse_width = {width}
.csparam read_after = {read_after}
.csparam c_input = {c_input}
.csparam c_gate1n = {c_gate1n}
.csparam c_gate1p = {c_gate1p}
.csparam c_reset1n = {c_reset1n}
.csparam c_reset1p = {c_reset1p}
.csparam c_release1 = {c_release1}
.csparam c_gate2n = {c_gate2n}
.csparam c_gate2p = {c_gate2p}
.csparam c_release2 = {c_release2}
.csparam c_release3 = {c_release3}
.csparam c_release4 = {c_release4}
.csparam q_input = {q_input}
.csparam q_gate1 = {q_gate1}
.csparam q_reset1 = {q_reset1}
.csparam q_release1 = {q_release1}
.csparam q_gate2 = {q_gate2}
.csparam q_release2 = {q_release2}
.csparam q_release3 = {q_release3}
.csparam q_release4 = {q_release4}

.control
set num_threads=1

* Continuous noise of the column pair
* The pixel is held in reset at time zero, which sets the column level of a conversion. Its reset
* device is left out, because it is off while a conversion runs.
echo "noise: continuous noise of the column pair"
noise v(col, colref) vshape dec 20 100 10g 1

* Find the switch instants in conversion 0
* KLU is switched on only now, because it breaks .noise. Stage 1's precharge at half-tick 12 of
* conversion 0 belongs to conversion 1, and the phases repeat, so one conversion gives every instant.
option klu
echo "noise: switch instants"
save v(xcolumn.inhold) v(xcolumn.inhold_b) v(xcolumn.hold1) v(xcolumn.hold1_b) v(xcolumn.hold2) v(xcolumn.hold2_b)
+ v(xcolumn.reset1) v(xcolumn.reset1_b) v(xcolumn.reset2) v(xcolumn.reset2_b)
+ v(xcolumn.reset3) v(xcolumn.reset3_b) v(xcolumn.reset4) v(xcolumn.reset4_b)
+ v(xcolumn.release1) v(xcolumn.release1_b) v(xcolumn.release2) v(xcolumn.release2_b)
+ v(xcolumn.release3) v(xcolumn.release3_b) v(xcolumn.release4) v(xcolumn.release4_b)
+ v(xcolumn.freeze1) v(xcolumn.freeze2) v(xcolumn.freeze3) v(xcolumn.freeze4) v(xcolumn.strobe) v(kelvin)
let t_probe = t_first + 15 * t_half
tran 50n $&t_probe
let probe_points = length(time)
let kelvin_k = v(kelvin)[0]
let half_level = supply / 2
let strobe_level = supply / 10

* Search each window from 5 ns before its half-tick
let from12 = t_first + 12 * t_half - 5n
let from1 = t_first + t_half - 5n
let from7 = t_first + 7 * t_half - 5n
let from8 = t_first + 8 * t_half - 5n
let from10 = t_first + 10 * t_half - 5n
let from11 = t_first + 11 * t_half - 5n
let from13 = t_first + 13 * t_half - 5n
let from14 = t_first + 14 * t_half - 5n
let from0 = t_first - 5n
let windows = vector(28)
let found = vector(28)
let term = 0
foreach window from12 from12 from12 from12 from12 from1 from1 from7 from7 from7 from7 from8 from8
+ from10 from10 from10 from11 from11 from13 from13 from13 from14 from14 from0 from0 from12 from12 from7
  let windows[term] = $window
  let term = term + 1
end
meas tran input_open when v(xcolumn.inhold)=$&half_level fall=1 from=$&from12
meas tran input_open_b when v(xcolumn.inhold_b)=$&half_level rise=1 from=$&from12
meas tran gate1_open when v(xcolumn.hold1)=$&half_level fall=1 from=$&from12
meas tran reset1_open when v(xcolumn.reset1)=$&half_level fall=1 from=$&from12
meas tran reset1_open_b when v(xcolumn.reset1_b)=$&half_level rise=1 from=$&from12
meas tran release1_open when v(xcolumn.release1)=$&half_level rise=1 from=$&from1
meas tran release1_open_b when v(xcolumn.release1_b)=$&half_level fall=1 from=$&from1
meas tran freeze1_shut when v(xcolumn.freeze1)=$&half_level rise=1 from=$&from7
meas tran gate2_open when v(xcolumn.hold2)=$&half_level fall=1 from=$&from7
meas tran reset2_open when v(xcolumn.reset2)=$&half_level fall=1 from=$&from7
meas tran reset2_open_b when v(xcolumn.reset2_b)=$&half_level rise=1 from=$&from7
meas tran release2_open when v(xcolumn.release2)=$&half_level rise=1 from=$&from8
meas tran release2_open_b when v(xcolumn.release2_b)=$&half_level fall=1 from=$&from8
meas tran freeze2_shut when v(xcolumn.freeze2)=$&half_level rise=1 from=$&from10
meas tran reset3_open when v(xcolumn.reset3)=$&half_level fall=1 from=$&from10
meas tran reset3_open_b when v(xcolumn.reset3_b)=$&half_level rise=1 from=$&from10
meas tran release3_open when v(xcolumn.release3)=$&half_level rise=1 from=$&from11
meas tran release3_open_b when v(xcolumn.release3_b)=$&half_level fall=1 from=$&from11
meas tran freeze3_shut when v(xcolumn.freeze3)=$&half_level rise=1 from=$&from13
meas tran reset4_open when v(xcolumn.reset4)=$&half_level fall=1 from=$&from13
meas tran reset4_open_b when v(xcolumn.reset4_b)=$&half_level rise=1 from=$&from13
meas tran release4_open when v(xcolumn.release4)=$&half_level rise=1 from=$&from14
meas tran release4_open_b when v(xcolumn.release4_b)=$&half_level fall=1 from=$&from14
meas tran freeze4_shut when v(xcolumn.freeze4)=$&half_level rise=1 from=$&from0
meas tran strobe_time when v(xcolumn.strobe)=$&strobe_level rise=1 from=$&from0
meas tran gate1_shut when v(xcolumn.hold1)=$&half_level rise=1 from=$&from12
meas tran gate1_open_b when v(xcolumn.hold1_b)=$&half_level rise=1 from=$&from12
meas tran gate2_open_b when v(xcolumn.hold2_b)=$&half_level rise=1 from=$&from7

* stop on any instant not found within 100 ns of its window
* A failed measure keeps its old value, so each one is read against its own window.
let term = 0
foreach instant input_open input_open_b gate1_open reset1_open reset1_open_b release1_open
+ release1_open_b freeze1_shut gate2_open reset2_open reset2_open_b release2_open release2_open_b
+ freeze2_shut reset3_open reset3_open_b release3_open release3_open_b freeze3_shut reset4_open
+ reset4_open_b release4_open release4_open_b freeze4_shut strobe_time gate1_shut gate1_open_b gate2_open_b
  let found[term] = $instant
  let term = term + 1
end
let lateness = found - windows
if vecmin(lateness) le 0
  echo "noise: a switch instant lies before its window"
  quit 1
end
if vecmax(lateness) ge 100n
  echo "noise: a switch instant was not found within 100 ns of its window"
  quit 1
end
let strobe_delay = strobe_time - t_first

* take each switch as open when both of its gates have passed mid-rail
* The gate holds' dummies are driven by the complement, so a hold is open only once both have moved.
let input_open = (input_open + input_open_b + abs(input_open - input_open_b)) / 2
let gate1_open = (gate1_open + gate1_open_b + abs(gate1_open - gate1_open_b)) / 2
let gate2_open = (gate2_open + gate2_open_b + abs(gate2_open - gate2_open_b)) / 2
let reset1_open = (reset1_open + reset1_open_b + abs(reset1_open - reset1_open_b)) / 2
let release1_open = (release1_open + release1_open_b + abs(release1_open - release1_open_b)) / 2
let reset2_open = (reset2_open + reset2_open_b + abs(reset2_open - reset2_open_b)) / 2
let release2_open = (release2_open + release2_open_b + abs(release2_open - release2_open_b)) / 2
let reset3_open = (reset3_open + reset3_open_b + abs(reset3_open - reset3_open_b)) / 2
let release3_open = (release3_open + release3_open_b + abs(release3_open - release3_open_b)) / 2
let reset4_open = (reset4_open + reset4_open_b + abs(reset4_open - reset4_open_b)) / 2
let release4_open = (release4_open + release4_open_b + abs(release4_open - release4_open_b)) / 2

* inject 1.5 ns after each switch opens, counted from the start of the conversion it reaches
let start1 = t_first + t_period
let at_input = input_open - start1 + 1.5n
let at_gate1 = gate1_open - start1 + 1.5n
let at_reset1 = reset1_open - start1 + 1.5n
let at_release1 = release1_open - t_first + 1.5n
let at_gate2 = gate2_open - t_first + 1.5n
let at_release2 = release2_open - t_first + 1.5n
let at_release3 = release3_open - t_first + 1.5n
let at_release4 = release4_open - t_first + 1.5n
if at_gate1 + pulse_width + read_after ge at_reset1 - 1.5n
  echo "noise: the stage 1 gate-hold charge would overlap the Ct reset opening"
  quit 1
end
alterparam at_input = $&at_input
alterparam at_gate1 = $&at_gate1
alterparam at_reset1 = $&at_reset1
alterparam at_release1 = $&at_release1
alterparam at_gate2 = $&at_gate2
alterparam at_release2 = $&at_release2
alterparam at_release3 = $&at_release3
alterparam at_release4 = $&at_release4
let close_ns = (gate1_shut - from12 - 5n) * 1e9
let open_ns = (gate1_open - from12 - 5n) * 1e9
let input_ns = (input_open - from12 - 5n) * 1e9
let reset_ns = (reset1_open - from12 - 5n) * 1e9
echo "noise: at half-tick 12 the input holds open at $&input_ns ns, the gate holds close at $&close_ns ns and open at $&open_ns ns, the Ct resets open at $&reset_ns ns"

* Running-mean instants of each stage, from its Ct reset opening to its release and its freeze
let release1_after = release1_open + t_period - reset1_open
let freeze1_after = freeze1_shut + t_period - reset1_open
let x1 = release1_after / freeze1_after
let x2 = (release2_open - reset2_open) / (freeze2_shut - reset2_open)
let x3 = (release3_open - reset3_open) / (freeze3_shut - reset3_open)
let x4 = (release4_open - reset4_open) / (freeze4_shut + t_period - reset4_open)
set window_value = $&freeze1_after
set released_value = $&release1_after
set probe_value = $&probe_points

* Start the table
let t_input = at_input
let t_gate1 = at_gate1
let t_reset1 = at_reset1
let t_release1 = at_release1
let t_gate2 = at_gate2
let t_release2 = at_release2
let t_release3 = at_release3
let t_release4 = at_release4
set instant_values = ( $&t_input $&t_gate1 $&t_gate1 $&t_reset1 $&t_reset1 $&t_release1 $&t_gate2 $&t_gate2 $&t_release2 $&t_release3 $&t_release4 )
set strobe_value = $&strobe_delay
echo "kelvin $&kelvin_k" > noise_table.txt
echo "transfer 1 $&x1 release1 reset1n" >> noise_table.txt
echo "transfer 2 $&x2 release2 512e-15" >> noise_table.txt
echo "transfer 3 $&x3 release3 512e-15" >> noise_table.txt
echo "transfer 4 $&x4 release4 67.28e-15" >> noise_table.txt
echo "comparator 1e-3" >> noise_table.txt

* Weight the column noise by stage 1's sampling
* The gates follow the column from their hold opening, and each transfer source follows the running
* mean of its gate from its Ct reset opening to the freeze at half-tick 7, so the column's value at
* the hold opening drops out. The output keeps what arrives after its release at half-tick 1. This
* running-mean weighting is an estimate of the real stage.
setplot noise1
let window = $window_value
let released = $released_value
let kept = (window - released) / window
let omega = 2 * pi * frequency
let xw = omega * window
let xr = omega * released
let weight_re = (sin(xw) / xw - sin(xr) / xr) / kept
let weight_im = ((1 - cos(xw)) / xw - (1 - cos(xr)) / xr) / kept
let weight = weight_re^2 + weight_im^2
let points = length(frequency)
let df = frequency[1,points - 1] - frequency[0,points - 2]
let total_psd = onoise_spectrum^2 * weight
let sink_psd = (onoise.m.xcolumn.xsink.xmc.msky130_fd_pr__nfet_01v8^2
+ + "onoise.m.xcolumn.xsink.xms[0].msky130_fd_pr__nfet_01v8"^2
+ + "onoise.m.xcolumn.xsink.xms[1].msky130_fd_pr__nfet_01v8"^2
+ + "onoise.m.xcolumn.xsink.xms[2].msky130_fd_pr__nfet_01v8"^2
+ + "onoise.m.xcolumn.xsink.xms[3].msky130_fd_pr__nfet_01v8"^2
+ + onoise.m.xcolumn.xsink_ref.xmc.msky130_fd_pr__nfet_01v8^2
+ + "onoise.m.xcolumn.xsink_ref.xms[0].msky130_fd_pr__nfet_01v8"^2
+ + "onoise.m.xcolumn.xsink_ref.xms[1].msky130_fd_pr__nfet_01v8"^2
+ + "onoise.m.xcolumn.xsink_ref.xms[2].msky130_fd_pr__nfet_01v8"^2
+ + "onoise.m.xcolumn.xsink_ref.xms[3].msky130_fd_pr__nfet_01v8"^2) * weight
let pixel_psd = (onoise.m.xpixel.xfollower.msky130_fd_pr__nfet_01v8^2
+ + onoise.m.xpixel.xselect.msky130_fd_pr__nfet_01v8^2
+ + onoise.m.xpixel_ref.xfollower.msky130_fd_pr__nfet_01v8^2
+ + onoise.m.xpixel_ref.xselect.msky130_fd_pr__nfet_01v8^2) * weight
let reset_psd = (onoise.m.xpixel.xreset.msky130_fd_pr__pfet_01v8^2
+ + onoise.m.xpixel_ref.xreset.msky130_fd_pr__pfet_01v8^2) * weight
let total_sq = mean((total_psd[1,points - 1] + total_psd[0,points - 2]) / 2 * df) * (points - 1)
let sink_sq = mean((sink_psd[1,points - 1] + sink_psd[0,points - 2]) / 2 * df) * (points - 1)
let pixel_sq = mean((pixel_psd[1,points - 1] + pixel_psd[0,points - 2]) / 2 * df) * (points - 1)
let reset_sq = mean((reset_psd[1,points - 1] + reset_psd[0,points - 2]) / 2 * df) * (points - 1)

* take the rest as the bias generator, whose noise reaches both columns alike
let rest_sq = total_sq - sink_sq - pixel_sq - reset_sq
let rest_sq = (rest_sq + abs(rest_sq)) / 2
let noise_sink_uv = sqrt(sink_sq) * 1e6
let noise_pixel_uv = sqrt(pixel_sq) * 1e6
let noise_bias_uv = sqrt(rest_sq) * 1e6
echo "noise_sink_uv = $&noise_sink_uv"
echo "noise_pixel_uv = $&noise_pixel_uv"
echo "noise_bias_uv = $&noise_bias_uv"
echo "continuous sink $&noise_sink_uv" >> noise_table.txt
echo "continuous pixel $&noise_pixel_uv" >> noise_table.txt
echo "continuous bias $&noise_bias_uv" >> noise_table.txt
reset

* Run the test charges
* The reset drops the save list, so it is given again.
echo "noise: running $&conversion_count conversions with test charges"
save v(col) v(colref) v(xcolumn.inp) v(xcolumn.inn)
+ v(xcolumn.xstrip.xcascade_s1p) v(xcolumn.xstrip.xcascade_s1n)
+ v(xcolumn.xstrip.xcascade_s2p) v(xcolumn.xstrip.xcascade_s2n)
+ v(xcolumn.xstrip.xcascade_s3p) v(xcolumn.xstrip.xcascade_s3n)
+ v(xcolumn.xstrip.outp) v(xcolumn.xstrip.outn)
+ v(xcolumn.xstrip.xcascade_xstage1_gnp) v(xcolumn.xstrip.xcascade_xstage1_gpp)
+ v(xcolumn.xstrip.xcascade_xstage1_snp) v(xcolumn.xstrip.xcascade_xstage1_spp)
+ v(xcolumn.xstrip.xcascade_xstage2_gnp) v(xcolumn.xstrip.xcascade_xstage2_gpp)
tran 50n $&t_stop
rusage space
let timepoints = $probe_value + length(time)
echo "timepoints = $&timepoints"
echo "conversions = $&conversion_count"

* Read each conversion at exact instants
* Each stage output is read 4 ns before the next stage's short, or at the strobe for stage 4, and the
* column and input before and after the pixel step's window.
echo "noise: measuring"
let strobe_delay = $strobe_value
let column_wave = v(colref) - v(col)
let input_wave = v(xcolumn.inn) - v(xcolumn.inp)
let d1_wave = v(xcolumn.xstrip.xcascade_s1p) - v(xcolumn.xstrip.xcascade_s1n)
let d2_wave = v(xcolumn.xstrip.xcascade_s2p) - v(xcolumn.xstrip.xcascade_s2n)
let d3_wave = v(xcolumn.xstrip.xcascade_s3p) - v(xcolumn.xstrip.xcascade_s3n)
let d4_wave = v(xcolumn.xstrip.outp) - v(xcolumn.xstrip.outn)
let conversion = first_reference
while conversion le signal_conversion
  let start = t_first + conversion * t_period
  let t_d1 = start + 8 * t_half - 4n
  let t_d2 = start + 11 * t_half - 4n
  let t_d3 = start + 14 * t_half - 4n
  let t_d4 = start + t_period + strobe_delay
  let t_before = start + 100n
  let t_after = start + 7 * t_half - 10n
  let d1 = 1e99
  let d2 = 1e99
  let d3 = 1e99
  let d4 = 1e99
  let column_before = 1e99
  let column_after = 1e99
  let input_before = 1e99
  let input_after = 1e99
  meas tran d1 find d1_wave at=$&t_d1
  meas tran d2 find d2_wave at=$&t_d2
  meas tran d3 find d3_wave at=$&t_d3
  meas tran d4 find d4_wave at=$&t_d4
  meas tran column_before find column_wave at=$&t_before
  meas tran column_after find column_wave at=$&t_after
  meas tran input_before find input_wave at=$&t_before
  meas tran input_after find input_wave at=$&t_after
  echo "conversion $&conversion $&d1 $&d2 $&d3 $&d4 $&column_before $&column_after $&input_before $&input_after" >> noise_table.txt
  let conversion = conversion + 1
end
echo "reference $&first_reference" >> noise_table.txt
echo "reference $&last_reference" >> noise_table.txt
echo "signal $&signal_conversion" >> noise_table.txt
echo "vpre $&vpre_conversion 1e-3 100e-12" >> noise_table.txt

* Read each test node across its pulse, in its own conversion and in both references
* The n side has its own switch, so each term stands for two.
let instants = vector(11)
let term = 0
foreach instant $instant_values
  let instants[term] = $instant
  let term = term + 1
end
let conversions = vector(11)
let charges = vector(11)
let stages = vector(11) * 0 + 1
let conversions[0] = c_input
let charges[0] = q_input
let conversions[1] = c_gate1n
let charges[1] = q_gate1
let conversions[2] = c_gate1p
let charges[2] = q_gate1
let conversions[3] = c_reset1n
let charges[3] = q_reset1
let conversions[4] = c_reset1p
let charges[4] = q_reset1
let conversions[5] = c_release1
let charges[5] = q_release1
let conversions[6] = c_gate2n
let charges[6] = q_gate2
let stages[6] = 2
let conversions[7] = c_gate2p
let charges[7] = q_gate2
let stages[7] = 2
let conversions[8] = c_release2
let charges[8] = q_release2
let stages[8] = 2
let conversions[9] = c_release3
let charges[9] = q_release3
let stages[9] = 3
let conversions[10] = c_release4
let charges[10] = q_release4
let stages[10] = 4
set names = ( input gate1n gate1p reset1n reset1p release1 gate2n gate2p release2 release3 release4 )
let term = 0
foreach node xcolumn.inp xcolumn.xstrip.xcascade_xstage1_gnp xcolumn.xstrip.xcascade_xstage1_gpp
+ xcolumn.xstrip.xcascade_xstage1_snp xcolumn.xstrip.xcascade_xstage1_spp xcolumn.xstrip.xcascade_s1p
+ xcolumn.xstrip.xcascade_xstage2_gnp xcolumn.xstrip.xcascade_xstage2_gpp xcolumn.xstrip.xcascade_s2p
+ xcolumn.xstrip.xcascade_s3p xcolumn.xstrip.outp
  let t_test = t_first + conversions[term] * t_period + instants[term]
  let t_first_reference = t_first + first_reference * t_period + instants[term]
  let t_last_reference = t_first + last_reference * t_period + instants[term]
  let t_test_end = t_test + pulse_width + read_after
  let t_first_reference_end = t_first_reference + pulse_width + read_after
  let t_last_reference_end = t_last_reference + pulse_width + read_after
  let test_before = 1e99
  let test_after = 1e99
  let first_before = 1e99
  let first_after = 1e99
  let last_before = 1e99
  let last_after = 1e99
  meas tran test_before find v($node) at=$&t_test
  meas tran test_after find v($node) at=$&t_test_end
  meas tran first_before find v($node) at=$&t_first_reference
  meas tran first_after find v($node) at=$&t_first_reference_end
  meas tran last_before find v($node) at=$&t_last_reference
  meas tran last_after find v($node) at=$&t_last_reference_end
  let jump = test_after - test_before
  let first_jump = first_after - first_before
  let last_jump = last_after - last_before
  let index = conversions[term]
  let charge = charges[term]
  let stage = stages[term]
  let position = term + 1
  set name = $names[$&position]
  echo "charge $name $&index $&stage 2 $&charge $&jump $&first_jump $&last_jump" >> noise_table.txt
  let term = term + 1
end
echo "noise: table written"

* Print the CPU time of all analyses
rusage time
.endc

.end
