Lodix column input-referred noise estimate

.include $ROOT/benches/pixel.spice
.include $ROOT/benches/phases.spice
.include $ROOT/spice/cascade.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/strip.spice
.include $ROOT/spice/column.spice

.param h = 125n
.param period = '16*h'
.param t0 = 1u
.param conversions = 18
.param injection = 0.118
.param trim_span = 9.4m
.param width = 1n

* injection instants within a conversion, replaced by the measured ones before the main run
.param at_input = 3n
.param at_gate1 = 32n
.param at_reset1 = 46n
.param at_release1 = 128n
.param at_gate2 = 907n
.param at_release2 = 1003n
.param at_release3 = 1378n
.param at_release4 = 1753n

* test charges, each about 0.2 mV on its node
.param q_input = 0.5f
.param q_gate1 = 20a
.param q_reset1 = 1f
.param q_release1 = 0.25f
.param q_gate2 = 12a
.param q_release2 = 25a
.param q_release3 = 25a
.param q_release4 = 10a

* Supplies and bench levels
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vpix vpix_source 0 {vpix}
rvpix vpix_source vpix 1
vpre vpre_source 0 pwl(0 {vdd/2} {t0 + 15*period} {vdd/2} {t0 + 15*period + 2n} {vdd/2 + 1m}
+ {t0 + 16*period - h/2} {vdd/2 + 1m} {t0 + 16*period - h/2 + 2n} {vdd/2})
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

* Photon step of 1 mV in conversion 16 alone
* It returns at half-tick 8, after stage 1 is frozen, because the column settles too slowly to
* return at half-tick 15 unseen by the next conversion.
vshape shape 0 pulse(0 1 {t0 + 16*period + h} 2n 2n {7*h - 2n} {100*period}) ac 1
bstep step_drive 0 v = -v(shape) * 1m / {injection}
rstep step_drive fd_step 10k

* Test charges
* Each is a 1 ns current pulse into one p-side node just after its switch opens, one node a
* conversion from conversion 6 on. Conversions 0 to 4 are warm-up, while the gate hold levels settle
* under their load, and conversions 5 and 17 take none and are the reference.
iinput 0 xcolumn.inp pulse(0 {q_input/width} {t0 + 6*period + at_input} 0.1n 0.1n {width - 0.1n} 1)
igate1 0 xcolumn.xstrip.xcascade.xstage1.gnp
+ pulse(0 {q_gate1/width} {t0 + 7*period + at_gate1} 0.1n 0.1n {width - 0.1n} 1)
ireset1 0 xcolumn.xstrip.xcascade.xstage1.snp
+ pulse(0 {q_reset1/width} {t0 + 8*period + at_reset1} 0.1n 0.1n {width - 0.1n} 1)
irelease1 0 xcolumn.xstrip.xcascade.s1p
+ pulse(0 {q_release1/width} {t0 + 9*period + at_release1} 0.1n 0.1n {width - 0.1n} 1)
igate1p 0 xcolumn.xstrip.xcascade.xstage1.gpp
+ pulse(0 {q_gate1/width} {t0 + 10*period + at_gate1} 0.1n 0.1n {width - 0.1n} 1)
igate2 0 xcolumn.xstrip.xcascade.xstage2.gnp
+ pulse(0 {q_gate2/width} {t0 + 11*period + at_gate2} 0.1n 0.1n {width - 0.1n} 1)
irelease2 0 xcolumn.xstrip.xcascade.s2p
+ pulse(0 {q_release2/width} {t0 + 12*period + at_release2} 0.1n 0.1n {width - 0.1n} 1)
irelease3 0 xcolumn.xstrip.xcascade.s3p
+ pulse(0 {q_release3/width} {t0 + 13*period + at_release3} 0.1n 0.1n {width - 0.1n} 1)
irelease4 0 xcolumn.xstrip.outp
+ pulse(0 {q_release4/width} {t0 + 14*period + at_release4} 0.1n 0.1n {width - 0.1n} 1)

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
* the probe run adds a conversion
.csparam conversions = {conversions + 1}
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
* The pixel is held in reset at time zero, which sets the column level of a conversion. The
* differential column noise is weighted by the sampling of stage 1: the input hold samples at the
* start of the conversion, the transfer sources follow the running mean of their gates from there
* to the freeze at half-tick 7, and the output keeps what arrives after its release at half-tick 1.
* This running-mean weighting is an estimate of the real stage. The pixel reset device conducts at
* time zero and is left out, because it is off while a conversion runs.
echo "noise: continuous noise of the column pair"
noise v(col, colref) vshape dec 20 100 10g 1
setplot noise1
let window = 7 * t_half
let released = t_half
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
* Array members of a leaf are named with brackets, which the control language reads as an index,
* so their names are quoted.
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
* the rest is mostly the bias generator, whose noise reaches both columns alike
let rest_sq = total_sq - sink_sq - pixel_sq - reset_sq
let rest_sq = (rest_sq + abs(rest_sq)) / 2
let noise_sink_uv = sqrt(sink_sq) * 1e6
let noise_pixel_uv = sqrt(pixel_sq) * 1e6
let noise_bias_uv = sqrt(rest_sq) * 1e6
echo "noise_sink_uv = $&noise_sink_uv"
echo "noise_pixel_uv = $&noise_pixel_uv"
echo "noise_bias_uv = $&noise_bias_uv"
set sink_value = $&noise_sink_uv
set pixel_value = $&noise_pixel_uv
set bias_value = $&noise_bias_uv

* find the switch instants in the first conversions
* KLU is switched on only now, because it breaks .noise. It is about 30% faster on this deck.
option klu
echo "noise: switch instants"
save v(xcolumn.inhold) v(xcolumn.hold1) v(xcolumn.reset1) v(xcolumn.release1) v(xcolumn.hold2)
+ v(xcolumn.release2) v(xcolumn.release3) v(xcolumn.release4) v(xcolumn.freeze1) v(kelvin)
let t_probe = t_first + t_period + 80n
tran 2n $&t_probe
let accepted = length(time)
set probe_points = $&accepted
let kelvin_k = v(kelvin)[0]
let half_level = supply / 2
let start0 = t_first
let start1 = t_first + t_period
let from_release = t_first + t_half - 5n
let from_gate2 = t_first + 7 * t_half
let from_release2 = t_first + 8 * t_half - 5n
let from_release3 = t_first + 11 * t_half - 5n
let from_release4 = t_first + 14 * t_half - 5n
meas tran input_open when v(xcolumn.inhold)=$&half_level fall=1 from=$&start1
meas tran gate1_open when v(xcolumn.hold1)=$&half_level fall=1 from=$&start1
meas tran reset1_open when v(xcolumn.reset1)=$&half_level fall=1 from=$&start1
meas tran release1_open when v(xcolumn.release1)=$&half_level rise=1 from=$&from_release
meas tran freeze1_shut when v(xcolumn.freeze1)=$&half_level rise=1 from=$&from_gate2
meas tran gate2_open when v(xcolumn.hold2)=$&half_level fall=1 from=$&from_gate2
meas tran release2_open when v(xcolumn.release2)=$&half_level rise=1 from=$&from_release2
meas tran release3_open when v(xcolumn.release3)=$&half_level rise=1 from=$&from_release3
meas tran release4_open when v(xcolumn.release4)=$&half_level rise=1 from=$&from_release4

* inject 1.5 ns after each switch has passed mid-rail
let at_input = input_open - start1 + 1.5n
let at_gate1 = gate1_open - start1 + 1.5n
let at_reset1 = reset1_open - start1 + 1.5n
let at_release1 = release1_open - start0 + 1.5n
let at_gate2 = gate2_open - start0 + 1.5n
let at_release2 = release2_open - start0 + 1.5n
let at_release3 = release3_open - start0 + 1.5n
let at_release4 = release4_open - start0 + 1.5n
if reset1_open - gate1_open lt 3n
  echo "noise: the stage 1 gate holds open less than 3 ns before the Ct resets"
end
alterparam at_input = $&at_input
alterparam at_gate1 = $&at_gate1
alterparam at_reset1 = $&at_reset1
alterparam at_release1 = $&at_release1
alterparam at_gate2 = $&at_gate2
alterparam at_release2 = $&at_release2
alterparam at_release3 = $&at_release3
alterparam at_release4 = $&at_release4
let reset_delay = reset1_open - start1
let x1 = (release1_open - start0 - reset_delay) / (freeze1_shut - start0 - reset_delay)
set kelvin_value = $&kelvin_k
set reset_delay_value = $&reset_delay
set x1_value = $&x1
set at_values = ( $&at_input $&at_gate1 $&at_reset1 $&at_release1 $&at_gate1 $&at_gate2 $&at_release2 $&at_release3 $&at_release4 )
reset

* run the test charges
echo "noise: running 18 conversions with test charges"
save v(col) v(colref) v(vpre) v(xcolumn.strobe) v(xcolumn.inp)
+ v(xcolumn.xstrip.xcascade.s1p) v(xcolumn.xstrip.xcascade.s1n)
+ v(xcolumn.xstrip.xcascade.s2p) v(xcolumn.xstrip.xcascade.s3p)
+ v(xcolumn.xstrip.outp) v(xcolumn.xstrip.outn)
+ v(xcolumn.xstrip.xcascade.xstage1.gnp) v(xcolumn.xstrip.xcascade.xstage1.gpp)
+ v(xcolumn.xstrip.xcascade.xstage1.snp) v(xcolumn.xstrip.xcascade.xstage2.gnp)
tran 2n $&t_stop
rusage space

* count the accepted timepoints of both runs
* The count is kept in a variable, because linearize leaves the run's vectors undefined.
let accepted = length(time) + $probe_points
set timepoints = $&accepted

* resample on the 2 ns grid
echo "noise: measuring"
let column_wave = v(colref) - v(col)
let d4_wave = v(xcolumn.xstrip.outp) - v(xcolumn.xstrip.outn)
let input_wave = v(xcolumn.inp)
let gate1_wave = v(xcolumn.xstrip.xcascade.xstage1.gnp)
let gate1p_wave = v(xcolumn.xstrip.xcascade.xstage1.gpp)
let reset1_wave = v(xcolumn.xstrip.xcascade.xstage1.snp)
let release1_wave = v(xcolumn.xstrip.xcascade.s1p)
let gate2_wave = v(xcolumn.xstrip.xcascade.xstage2.gnp)
let release2_wave = v(xcolumn.xstrip.xcascade.s2p)
let release3_wave = v(xcolumn.xstrip.xcascade.s3p)
let release4_wave = v(xcolumn.xstrip.outp)
let strobe_wave = v(xcolumn.strobe)
linearize column_wave d4_wave input_wave gate1_wave gate1p_wave reset1_wave release1_wave
+ gate2_wave release2_wave release3_wave release4_wave strobe_wave
let grid = 2n

* read the comparator input at each strobe
let threshold = supply / 10
let strobe_from = t_first + 5 * t_period - 10n
meas tran strobe_time when strobe_wave=$&threshold rise=1 from=$&strobe_from
let strobe_delay = strobe_time - t_first - 5 * t_period
let count = 18
let d4 = vector(count) * 0
let conversion = 5
while conversion lt count
  let sample = floor((t_first + (conversion + 1) * t_period + strobe_delay) / grid)
  let d4[conversion] = d4_wave[sample]
  let conversion = conversion + 1
end
* take the reference of each conversion on the line between conversions 5 and 17
let reference = d4[5] + (d4[17] - d4[5]) * (vector(count) - 5) / 12
let reference_drift_uv = abs(d4[17] - d4[5]) * 1e6
echo "reference_drift_uv = $&reference_drift_uv"

* column gain in this run
let start = t_first + 16 * t_period
let before = floor((start + 100n) / grid + 0.5)
let after = floor((start + 7 * t_half - 10n) / grid + 0.5)
let reference_before = floor((start + t_period + 100n) / grid + 0.5)
let reference_after = floor((start + t_period + 7 * t_half - 10n) / grid + 0.5)
let column_step = column_wave[after] - column_wave[before] - column_wave[reference_after] + column_wave[reference_before]
let gain_vv = (d4[16] - reference[16]) / column_step
echo "gain_vv = $&gain_vv"

* refer each test charge to the column
* A switch that opens on capacitance C leaves charge noise sqrt(kT C) on it. C is the test charge over
* the node's jump across the pulse, less the reference conversion's change over the same interval.
* The n side has its own switch, so each term is sqrt(2) times the p-side one.
let kt = 1.380649e-23 * $kelvin_value
let sampled = vector(9) * 0
let per_charge = vector(9) * 0
let instants = vector(9) * 0
let charges = vector(9) * 0
let capacitances = vector(9) * 0
let term = 0
foreach instant $at_values
  let instants[term] = $instant
  let term = term + 1
end
let charges[0] = q_input
let charges[1] = q_gate1
let charges[2] = q_reset1
let charges[3] = q_release1
let charges[4] = q_gate1
let charges[5] = q_gate2
let charges[6] = q_release2
let charges[7] = q_release3
let charges[8] = q_release4
let term = 0
foreach node input_wave gate1_wave reset1_wave release1_wave gate1p_wave gate2_wave release2_wave release3_wave release4_wave
  let conversion = term + 6
  let before = floor((t_first + conversion * t_period + instants[term] - 1n) / grid + 0.5)
  let after = floor((t_first + conversion * t_period + instants[term] + 3n) / grid + 0.5)
  let reference_before = floor((t_first + 5 * t_period + instants[term] - 1n) / grid + 0.5)
  let reference_after = floor((t_first + 5 * t_period + instants[term] + 3n) / grid + 0.5)
  let wave = $node
  let jump = wave[after] - wave[before] - wave[reference_after] + wave[reference_before]
  let capacitance = abs(charges[term] / jump)
  let capacitances[term] = capacitance
  let per_charge[term] = (d4[conversion] - reference[conversion]) / charges[term]
  let sampled[term] = sqrt(2 * kt * capacitance) * abs(per_charge[term]) / gain_vv
  let capacitance_ff = capacitance * 1e15
  echo "noise: $node node $&capacitance_ff fF"
  let term = term + 1
end
let noise_input_hold_uv = sampled[0] * 1e6
let noise_gate_holds1_uv = sqrt(sampled[1]^2 + sampled[4]^2) * 1e6
let noise_reset1_uv = sampled[2] * 1e6
let noise_release1_uv = sampled[3] * 1e6
let noise_gate_holds2_uv = sampled[5] * 1e6
let noise_release2_uv = sampled[6] * 1e6
let noise_release3_uv = sampled[7] * 1e6
let noise_release4_uv = sampled[8] * 1e6
echo "noise_input_hold_uv = $&noise_input_hold_uv"
echo "noise_gate_holds1_uv = $&noise_gate_holds1_uv"
echo "noise_reset1_uv = $&noise_reset1_uv"
echo "noise_release1_uv = $&noise_release1_uv"
echo "noise_gate_holds2_uv = $&noise_gate_holds2_uv"
echo "noise_release2_uv = $&noise_release2_uv"
echo "noise_release3_uv = $&noise_release3_uv"
echo "noise_release4_uv = $&noise_release4_uv"

* Vpre sampled by the input holds and the output releases
* A 1 mV step of the Vpre source at the start of conversion 15 stands in for its slow noise, whose
* rms is taken as kT/C of the bench's 100 pF decoupling.
let vpre_per_volt = (d4[15] - reference[15]) / 1m
let noise_vpre_uv = sqrt(kt / 100p) * abs(vpre_per_volt) / gain_vv * 1e6
echo "noise_vpre_uv = $&noise_vpre_uv"

* Transfer noise of the stages
* This is an estimate. A transfer device charging Ct in subthreshold has shot noise whose effect
* decays as t'/t after an instant t' (counted from the Ct reset), so the charge left at the output
* has variance kT Ct ((1 - x^2) + (1 - x)^2) with x the release instant over the freeze instant.
* Two devices a side and two sides give four such charges, referred to the column by the charge
* test on each stage's output. Ct is the drawn MIM of each stage (stage 1 from its charge test).
let reset_delay = $reset_delay_value
let x1 = $x1_value
let xk = (t_half - reset_delay) / (3 * t_half - reset_delay)
let spread1 = (1 - x1^2) + (1 - x1)^2
let spreadk = (1 - xk^2) + (1 - xk)^2
let ct1 = capacitances[2]
let ct2 = 2f * 16 * 16
let ct4 = 2f * 5.8 * 5.8
let noise_transfer1_uv = sqrt(4 * kt * ct1 * spread1) * abs(per_charge[3]) / gain_vv * 1e6
let transfer2_sq = 4 * kt * ct2 * spreadk * per_charge[6]^2
let transfer3_sq = 4 * kt * ct2 * spreadk * per_charge[7]^2
let transfer4_sq = 4 * kt * ct4 * spreadk * per_charge[8]^2
let noise_transfer234_uv = sqrt(transfer2_sq + transfer3_sq + transfer4_sq) / gain_vv * 1e6
echo "noise_transfer1_uv = $&noise_transfer1_uv"
echo "noise_transfer234_uv = $&noise_transfer234_uv"

* Comparator
* This is an estimate: 1 mV rms at its input, more than a latch with 24 um input devices shows,
* divided by the column gain.
let noise_comparator_uv = 1m / gain_vv * 1e6
echo "noise_comparator_uv = $&noise_comparator_uv"

* Total
* The pixel is the signal source, so its follower and select noise is printed but left out of noise_uv.
let noise_sink_uv = $sink_value
let noise_pixel_uv = $pixel_value
let noise_bias_uv = $bias_value
let total_sq = noise_sink_uv^2 + noise_bias_uv^2 + noise_vpre_uv^2
+ + noise_input_hold_uv^2 + noise_gate_holds1_uv^2 + noise_reset1_uv^2 + noise_release1_uv^2
+ + noise_gate_holds2_uv^2 + noise_release2_uv^2 + noise_release3_uv^2 + noise_release4_uv^2
+ + noise_transfer1_uv^2 + noise_transfer234_uv^2 + noise_comparator_uv^2
let noise_uv = sqrt(total_sq)
let noise_with_pixel_uv = sqrt(total_sq + noise_pixel_uv^2)
echo "noise_with_pixel_uv = $&noise_with_pixel_uv"
echo "noise_uv = $&noise_uv"
echo "timepoints = $timepoints"
echo "conversions = $&conversions"

* Print the CPU time of all analyses
rusage time
.endc

.end
