Lodix column gain, trim LSB and stage excursions

.include $ROOT/benches/pixel.spice
.include $ROOT/benches/phases.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice

.param h = 125n
.param period = '16*h'
.param t0 = 1u
.param warmup = 8
.param conversions = 'warmup + 12'
.param injection = 0.118
.param trim_span = 8.0m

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

* Conversion schedule
* The gate hold levels settle under their switching load over about eight conversions, so the
* measured conversions follow that many of warm-up at code 32. They take codes 15, 16, 0, 0, 63,
* 63, 47, 48, 31, 32, 32 and 34. Each of the pairs 15/16, 47/48 and 31/32 takes a step between its
* two trip points, so the cascade stays linear there, and codes 0, 63 and 32 take 0 and 1 mV. Code
* 34 takes 0.2 mV, near its own trip point. It is the only code with trim bits 0 and 1 unequal, so
* it alone sees a slip that exchanges them. Code and step change at mid half-tick 15, while the
* input hold is closed and the trim step is low.
vsize size 0 pwl(0 0
+ {t0 + warmup*period - h/2} 0 {t0 + warmup*period - h/2 + 2n} -1.65m
+ {t0 + (warmup + 2)*period - h/2} -1.65m {t0 + (warmup + 2)*period - h/2 + 2n} 0
+ {t0 + (warmup + 3)*period - h/2} 0 {t0 + (warmup + 3)*period - h/2 + 2n} 1m
+ {t0 + (warmup + 4)*period - h/2} 1m {t0 + (warmup + 4)*period - h/2 + 2n} 0
+ {t0 + (warmup + 5)*period - h/2} 0 {t0 + (warmup + 5)*period - h/2 + 2n} 1m
+ {t0 + (warmup + 6)*period - h/2} 1m {t0 + (warmup + 6)*period - h/2 + 2n} 1.55m
+ {t0 + (warmup + 8)*period - h/2} 1.55m {t0 + (warmup + 8)*period - h/2 + 2n} 0
+ {t0 + (warmup + 10)*period - h/2} 0 {t0 + (warmup + 10)*period - h/2 + 2n} 1m
+ {t0 + (warmup + 11)*period - h/2} 1m {t0 + (warmup + 11)*period - h/2 + 2n} 0.2m)
vcode5 code5_source 0 pwl(0 {vdd}
+ {t0 + warmup*period - h/2} {vdd} {t0 + warmup*period - h/2 + 2n} 0
+ {t0 + (warmup + 4)*period - h/2} 0 {t0 + (warmup + 4)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 8)*period - h/2} {vdd} {t0 + (warmup + 8)*period - h/2 + 2n} 0
+ {t0 + (warmup + 9)*period - h/2} 0 {t0 + (warmup + 9)*period - h/2 + 2n} {vdd})
vcode4 code4_source 0 pwl(0 0
+ {t0 + (warmup + 1)*period - h/2} 0 {t0 + (warmup + 1)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 2)*period - h/2} {vdd} {t0 + (warmup + 2)*period - h/2 + 2n} 0
+ {t0 + (warmup + 4)*period - h/2} 0 {t0 + (warmup + 4)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 6)*period - h/2} {vdd} {t0 + (warmup + 6)*period - h/2 + 2n} 0
+ {t0 + (warmup + 7)*period - h/2} 0 {t0 + (warmup + 7)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 9)*period - h/2} {vdd} {t0 + (warmup + 9)*period - h/2 + 2n} 0)
vcode_low code_low_source 0 pwl(0 0
+ {t0 + warmup*period - h/2} 0 {t0 + warmup*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 1)*period - h/2} {vdd} {t0 + (warmup + 1)*period - h/2 + 2n} 0
+ {t0 + (warmup + 4)*period - h/2} 0 {t0 + (warmup + 4)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 7)*period - h/2} {vdd} {t0 + (warmup + 7)*period - h/2 + 2n} 0
+ {t0 + (warmup + 8)*period - h/2} 0 {t0 + (warmup + 8)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 9)*period - h/2} {vdd} {t0 + (warmup + 9)*period - h/2 + 2n} 0)
vcode1 code1_source 0 pwl(0 0
+ {t0 + warmup*period - h/2} 0 {t0 + warmup*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 1)*period - h/2} {vdd} {t0 + (warmup + 1)*period - h/2 + 2n} 0
+ {t0 + (warmup + 4)*period - h/2} 0 {t0 + (warmup + 4)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 7)*period - h/2} {vdd} {t0 + (warmup + 7)*period - h/2 + 2n} 0
+ {t0 + (warmup + 8)*period - h/2} 0 {t0 + (warmup + 8)*period - h/2 + 2n} {vdd}
+ {t0 + (warmup + 9)*period - h/2} {vdd} {t0 + (warmup + 9)*period - h/2 + 2n} 0
+ {t0 + (warmup + 11)*period - h/2} 0 {t0 + (warmup + 11)*period - h/2 + 2n} {vdd})
rcode5 code5_source code5 5k
rcode4 code4_source code4 5k
rcode3 code_low_source code3 5k
rcode2 code_low_source code2 5k
rcode1 code1_source code1 5k
rcode0 code_low_source code0 5k
vhalf half_source 0 0
rhalf half_source half 5k

* Photon step
* The step falls at half-tick 1, scaled from the column to fd_step by the pixel's nominal injection,
* and the bench measures the real column step in every conversion. It returns at half-tick 8, after
* stage 1 is frozen, because the column settles too slowly to return at half-tick 15 unseen by the
* next conversion.
vshape shape 0 pulse(0 1 {t0 + h} 2n 2n {7*h - 2n} {period})
bstep step_drive 0 v = -v(shape) * v(size) / {injection}
rstep step_drive fd_step 10k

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
.csparam warmup = {warmup}
.csparam conversions = {conversions}

.control
set num_threads=1
* Nets inside the strip carry the names of its extraction (xcascade_s1p for xcascade.s1p),
* because every run simulates the drawn strip.
save v(col) v(colref) v(vpre) v(size) v(xcolumn.inp) v(xcolumn.inn) v(xcolumn.strobe)
+ v(xcolumn.xstrip.xcascade_s1p) v(xcolumn.xstrip.xcascade_s1n)
+ v(xcolumn.xstrip.xcascade_s2p) v(xcolumn.xstrip.xcascade_s2n)
+ v(xcolumn.xstrip.xcascade_s3p) v(xcolumn.xstrip.xcascade_s3n)
+ v(xcolumn.xstrip.outp) v(xcolumn.xstrip.outn)
+ v(xcolumn.xstrip.xcascade_xstage1_gnp) v(xcolumn.xstrip.xcascade_xstage1_snp)
+ v(xcolumn.xstrip.xcascade_xstage2_gnp) v(xcolumn.xstrip.xcascade_xstage2_snp)
+ v(xcolumn.xstrip.xcascade_xstage3_gnp) v(xcolumn.xstrip.xcascade_xstage3_snp)
+ v(xcolumn.xstrip.xcascade_xstage4_gnp) v(xcolumn.xstrip.xcascade_xstage4_snp)
+ v(xcolumn.vbn) v(xcolumn.vbp) v(xcolumn.hold1) v(xcolumn.hold2) v(xcolumn.hold3) v(xcolumn.hold4)
* use KLU, about 30% faster on this deck
option klu
echo "gain: running $&warmup warm-up and 12 measured conversions"
tran 2n $&t_stop
rusage space

* count the accepted timepoints
* The count is kept in a variable, because linearize leaves the run's vectors undefined.
let accepted = length(time)
set timepoints = $&accepted

* resample on the 2 ns grid, so each sample is read by index
echo "gain: measuring"
let column_wave = v(colref) - v(col)
let size_wave = v(size)
let input_wave = v(xcolumn.inn) - v(xcolumn.inp)
let d1_wave = v(xcolumn.xstrip.xcascade_s1p) - v(xcolumn.xstrip.xcascade_s1n)
let d2_wave = v(xcolumn.xstrip.xcascade_s2p) - v(xcolumn.xstrip.xcascade_s2n)
let d3_wave = v(xcolumn.xstrip.xcascade_s3p) - v(xcolumn.xstrip.xcascade_s3n)
let d4_wave = v(xcolumn.xstrip.outp) - v(xcolumn.xstrip.outn)
let e1p_wave = abs(v(xcolumn.xstrip.xcascade_s1p) - v(vpre))
let e1n_wave = abs(v(xcolumn.xstrip.xcascade_s1n) - v(vpre))
let e2p_wave = abs(v(xcolumn.xstrip.xcascade_s2p) - v(vpre))
let e2n_wave = abs(v(xcolumn.xstrip.xcascade_s2n) - v(vpre))
let e3p_wave = abs(v(xcolumn.xstrip.xcascade_s3p) - v(vpre))
let e3n_wave = abs(v(xcolumn.xstrip.xcascade_s3n) - v(vpre))
let e4p_wave = abs(v(xcolumn.xstrip.outp) - v(vpre))
let e4n_wave = abs(v(xcolumn.xstrip.outn) - v(vpre))
let g1_wave = v(xcolumn.xstrip.xcascade_xstage1_gnp)
let g2_wave = v(xcolumn.xstrip.xcascade_xstage2_gnp)
let g3_wave = v(xcolumn.xstrip.xcascade_xstage3_gnp)
let g4_wave = v(xcolumn.xstrip.xcascade_xstage4_gnp)
let n1_wave = v(xcolumn.xstrip.xcascade_xstage1_snp)
let n2_wave = v(xcolumn.xstrip.xcascade_xstage2_snp)
let n3_wave = v(xcolumn.xstrip.xcascade_xstage3_snp)
let n4_wave = v(xcolumn.xstrip.xcascade_xstage4_snp)
let outp_wave = v(xcolumn.xstrip.outp)
let outn_wave = v(xcolumn.xstrip.outn)
let strobe_wave = v(xcolumn.strobe)
let c1_wave = (v(xcolumn.xstrip.xcascade_s1p) + v(xcolumn.xstrip.xcascade_s1n)) / 2
let c2_wave = (v(xcolumn.xstrip.xcascade_s2p) + v(xcolumn.xstrip.xcascade_s2n)) / 2
let c3_wave = (v(xcolumn.xstrip.xcascade_s3p) + v(xcolumn.xstrip.xcascade_s3n)) / 2
let c4_wave = (v(xcolumn.xstrip.outp) + v(xcolumn.xstrip.outn)) / 2
let vbn_wave = v(xcolumn.vbn)
let vbp_wave = v(xcolumn.vbp)
let hold1_wave = v(xcolumn.hold1)
let hold2_wave = v(xcolumn.hold2)
let hold3_wave = v(xcolumn.hold3)
let hold4_wave = v(xcolumn.hold4)
linearize column_wave size_wave input_wave d1_wave d2_wave d3_wave d4_wave e1p_wave e1n_wave e2p_wave e2n_wave
+ e3p_wave e3n_wave e4p_wave e4n_wave g1_wave g2_wave g3_wave g4_wave n1_wave n2_wave n3_wave n4_wave
+ outp_wave outn_wave strobe_wave c1_wave c2_wave c3_wave c4_wave vbn_wave vbp_wave
+ hold1_wave hold2_wave hold3_wave hold4_wave
let grid = 2n

* find the first measured strobe, from the start of its 10% rise
let threshold = supply / 10
let strobe_from = t_first + (warmup + 1) * t_period - 10n
meas tran strobe_time when strobe_wave=$&threshold rise=1 from=$&strobe_from
let strobe_delay = strobe_time - t_first - (warmup + 1) * t_period
let strobe_delay_ns = strobe_delay * 1e9
echo "strobe_delay_ns = $&strobe_delay_ns"

* sample every conversion
* Each stage is read just before the next stage's short (or the strobe) for its output, and just
* before its own freeze for its transfer device.
let count = warmup + 12
let column_step = vector(count) * 0
let nominal = vector(count) * 0
let input_step = vector(count) * 0
let d1 = vector(count) * 0
let d2 = vector(count) * 0
let d3 = vector(count) * 0
let d4 = vector(count) * 0
let g1 = vector(count) * 0
let g2 = vector(count) * 0
let g3 = vector(count) * 0
let g4 = vector(count) * 0
let n1 = vector(count) * 0
let n2 = vector(count) * 0
let n3 = vector(count) * 0
let n4 = vector(count) * 0
let excursion = vector(4) * 0
let conversion = warmup
while conversion lt count
  let start = t_first + conversion * t_period
  let before = floor((start + 100n) / grid + 0.5)
  let after = floor((start + 7 * t_half - 10n) / grid + 0.5)
  let column_step[conversion] = column_wave[after] - column_wave[before]
  let input_step[conversion] = input_wave[after] - input_wave[before]
  let nominal[conversion] = size_wave[after]

  let at1 = floor((start + 8 * t_half - 4n) / grid + 0.5)
  let at2 = floor((start + 11 * t_half - 4n) / grid + 0.5)
  let at3 = floor((start + 14 * t_half - 4n) / grid + 0.5)
  let at4 = floor((start + t_period + strobe_delay) / grid)
  let d1[conversion] = d1_wave[at1]
  let d2[conversion] = d2_wave[at2]
  let d3[conversion] = d3_wave[at3]
  let d4[conversion] = d4_wave[at4]

  let frozen1 = floor((start + 7 * t_half - 4n) / grid + 0.5)
  let frozen2 = floor((start + 10 * t_half - 4n) / grid + 0.5)
  let frozen3 = floor((start + 13 * t_half - 4n) / grid + 0.5)
  let frozen4 = floor((start + 16 * t_half - 4n) / grid + 0.5)
  let g1[conversion] = g1_wave[frozen1]
  let g2[conversion] = g2_wave[frozen2]
  let g3[conversion] = g3_wave[frozen3]
  let g4[conversion] = g4_wave[frozen4]
  let n1[conversion] = n1_wave[frozen1]
  let n2[conversion] = n2_wave[frozen2]
  let n3[conversion] = n3_wave[frozen3]
  let n4[conversion] = n4_wave[frozen4]

  let released1 = floor((start + t_half) / grid + 0.5)
  let released2 = floor((start + 8 * t_half) / grid + 0.5)
  let released3 = floor((start + 11 * t_half) / grid + 0.5)
  let released4 = floor((start + 14 * t_half) / grid + 0.5)
  let worst1 = vecmax(e1p_wave[released1,frozen1])
  let worst1 = (worst1 + vecmax(e1n_wave[released1,frozen1]) + abs(worst1 - vecmax(e1n_wave[released1,frozen1]))) / 2
  let worst2 = vecmax(e2p_wave[released2,frozen2])
  let worst2 = (worst2 + vecmax(e2n_wave[released2,frozen2]) + abs(worst2 - vecmax(e2n_wave[released2,frozen2]))) / 2
  let worst3 = vecmax(e3p_wave[released3,frozen3])
  let worst3 = (worst3 + vecmax(e3n_wave[released3,frozen3]) + abs(worst3 - vecmax(e3n_wave[released3,frozen3]))) / 2
  let worst4 = vecmax(e4p_wave[released4,frozen4])
  let worst4 = (worst4 + vecmax(e4n_wave[released4,frozen4]) + abs(worst4 - vecmax(e4n_wave[released4,frozen4]))) / 2
  let excursion[0] = (excursion[0] + worst1 + abs(excursion[0] - worst1)) / 2
  let excursion[1] = (excursion[1] + worst2 + abs(excursion[1] - worst2)) / 2
  let excursion[2] = (excursion[2] + worst3 + abs(excursion[2] - worst3)) / 2
  let excursion[3] = (excursion[3] + worst4 + abs(excursion[3] - worst4)) / 2
  let strobe_sample = at4
  let conversion = conversion + 1
end
echo "gain: conversion, column step (uV), comparator input (mV)"
let conversion = warmup
while conversion lt count
  let step_uv = column_step[conversion] * 1e6
  let d4_mv = d4[conversion] * 1e3
  echo "gain: $&conversion $&step_uv $&d4_mv"
  let conversion = conversion + 1
end

* gain at code 32 from its two conversions (0 and 1 mV)
let zero = warmup + 9
let one = warmup + 10
let step_change = column_step[one] - column_step[zero]
let column_step_uv = step_change * 1e6
let gain_vv = (d4[one] - d4[zero]) / step_change
let input_division = (input_step[one] - input_step[zero]) / step_change
let stage1_gain = (d1[one] - d1[zero]) / (input_step[one] - input_step[zero])
let stage2_gain = (d2[one] - d2[zero]) / (d1[one] - d1[zero])
let stage3_gain = (d3[one] - d3[zero]) / (d2[one] - d2[zero])
let stage4_gain = (d4[one] - d4[zero]) / (d3[one] - d3[zero])
echo "column_step_uv = $&column_step_uv"
echo "gain_vv = $&gain_vv"
echo "input_division = $&input_division"
echo "stage1_gain = $&stage1_gain"
echo "stage2_gain = $&stage2_gain"
echo "stage3_gain = $&stage3_gain"
echo "stage4_gain = $&stage4_gain"

* transfer fraction of the side-p NMOS, its source change over its gate change
let stage1_transfer = (n1[one] - n1[zero]) / (g1[one] - g1[zero])
let stage2_transfer = (n2[one] - n2[zero]) / (g2[one] - g2[zero])
let stage3_transfer = (n3[one] - n3[zero]) / (g3[one] - g3[zero])
let stage4_transfer = (n4[one] - n4[zero]) / (g4[one] - g4[zero])
echo "stage1_transfer = $&stage1_transfer"
echo "stage2_transfer = $&stage2_transfer"
echo "stage3_transfer = $&stage3_transfer"
echo "stage4_transfer = $&stage4_transfer"

* excursion from vpre, worst side over every measured conversion from release to freeze
let stage1_excursion_mv = excursion[0] * 1e3
let stage2_excursion_mv = excursion[1] * 1e3
let stage3_excursion_mv = excursion[2] * 1e3
let stage4_excursion_mv = excursion[3] * 1e3
echo "stage1_excursion_mv = $&stage1_excursion_mv"
echo "stage2_excursion_mv = $&stage2_excursion_mv"
echo "stage3_excursion_mv = $&stage3_excursion_mv"
echo "stage4_excursion_mv = $&stage4_excursion_mv"

* common-mode drift of each stage's output from release to freeze, at code 32 and 1 mV
let start = t_first + one * t_period
let released1 = floor((start + t_half) / grid + 0.5)
let released2 = floor((start + 8 * t_half) / grid + 0.5)
let released3 = floor((start + 11 * t_half) / grid + 0.5)
let released4 = floor((start + 14 * t_half) / grid + 0.5)
let frozen1 = floor((start + 7 * t_half - 4n) / grid + 0.5)
let frozen2 = floor((start + 10 * t_half - 4n) / grid + 0.5)
let frozen3 = floor((start + 13 * t_half - 4n) / grid + 0.5)
let frozen4 = floor((start + 16 * t_half - 4n) / grid + 0.5)
let stage1_cm_drift_mv = (c1_wave[frozen1] - c1_wave[released1]) * 1e3
let stage2_cm_drift_mv = (c2_wave[frozen2] - c2_wave[released2]) * 1e3
let stage3_cm_drift_mv = (c3_wave[frozen3] - c3_wave[released3]) * 1e3
let stage4_cm_drift_mv = (c4_wave[frozen4] - c4_wave[released4]) * 1e3
echo "stage1_cm_drift_mv = $&stage1_cm_drift_mv"
echo "stage2_cm_drift_mv = $&stage2_cm_drift_mv"
echo "stage3_cm_drift_mv = $&stage3_cm_drift_mv"
echo "stage4_cm_drift_mv = $&stage4_cm_drift_mv"

* bias levels as each gate hold opens, against their level 2 ns before that hold closed
* Every hold of that conversion opens after its start; stage 1's closed in the conversion before.
let half_supply = supply / 2
meas tran open1 when hold1_wave=$&half_supply fall=1 from=$&start
meas tran open2 when hold2_wave=$&half_supply fall=1 from=$&start
meas tran open3 when hold3_wave=$&half_supply fall=1 from=$&start
meas tran open4 when hold4_wave=$&half_supply fall=1 from=$&start
let from1 = open1 - t_period
let from2 = open2 - t_period
let from3 = open3 - t_period
let from4 = open4 - t_period
meas tran close1 when hold1_wave=$&half_supply rise=1 from=$&from1
meas tran close2 when hold2_wave=$&half_supply rise=1 from=$&from2
meas tran close3 when hold3_wave=$&half_supply rise=1 from=$&from3
meas tran close4 when hold4_wave=$&half_supply rise=1 from=$&from4
let opened = floor(vector(4) * 0)
let rested = floor(vector(4) * 0)
let opened[0] = floor(open1 / grid + 0.5)
let opened[1] = floor(open2 / grid + 0.5)
let opened[2] = floor(open3 / grid + 0.5)
let opened[3] = floor(open4 / grid + 0.5)
let rested[0] = floor((close1 - 2n) / grid + 0.5)
let rested[1] = floor((close2 - 2n) / grid + 0.5)
let rested[2] = floor((close3 - 2n) / grid + 0.5)
let rested[3] = floor((close4 - 2n) / grid + 0.5)
let vbn_hold_mv = vector(4) * 0
let vbp_hold_mv = vector(4) * 0
let stage = 0
while stage lt 4
  let vbn_hold_mv[stage] = (vbn_wave[opened[stage]] - vbn_wave[rested[stage]]) * 1e3
  let vbp_hold_mv[stage] = (vbp_wave[opened[stage]] - vbp_wave[rested[stage]]) * 1e3
  let stage = stage + 1
end
let stage1_vbn_hold_mv = vbn_hold_mv[0]
let stage2_vbn_hold_mv = vbn_hold_mv[1]
let stage3_vbn_hold_mv = vbn_hold_mv[2]
let stage4_vbn_hold_mv = vbn_hold_mv[3]
let stage1_vbp_hold_mv = vbp_hold_mv[0]
let stage2_vbp_hold_mv = vbp_hold_mv[1]
let stage3_vbp_hold_mv = vbp_hold_mv[2]
let stage4_vbp_hold_mv = vbp_hold_mv[3]
echo "stage1_vbn_hold_mv = $&stage1_vbn_hold_mv"
echo "stage2_vbn_hold_mv = $&stage2_vbn_hold_mv"
echo "stage3_vbn_hold_mv = $&stage3_vbn_hold_mv"
echo "stage4_vbn_hold_mv = $&stage4_vbn_hold_mv"
echo "stage1_vbp_hold_mv = $&stage1_vbp_hold_mv"
echo "stage2_vbp_hold_mv = $&stage2_vbp_hold_mv"
echo "stage3_vbp_hold_mv = $&stage3_vbp_hold_mv"
echo "stage4_vbp_hold_mv = $&stage4_vbp_hold_mv"

* comparator input common mode at the last strobe
let comparator_cm_v = (outp_wave[strobe_sample] + outn_wave[strobe_sample]) / 2
echo "comparator_cm_v = $&comparator_cm_v"

* photon part of each column step
* The trim step also moves the column by a few tens of uV at unbalanced codes. That belongs to the
* trim, so trip points are taken against the photon step alone, scaled from code 32.
let per_nominal = step_change / (nominal[one] - nominal[zero])
let photon = nominal * per_nominal

* trim LSB through the pixel path
* Codes 0 and 63 overdrive stage 4, so their trip points are read on stage 1's frozen difference,
* which the later stages only pass on. Both step sizes are averaged.
let stage1_per_volt = (d1[one] - d1[zero]) / step_change
let low0 = warmup + 2
let low1 = warmup + 3
let high0 = warmup + 4
let high1 = warmup + 5
let trip0 = (photon[low0] + photon[low1] - (d1[low0] + d1[low1]) / stage1_per_volt) / 2
let trip63 = (photon[high0] + photon[high1] - (d1[high0] + d1[high1]) / stage1_per_volt) / 2
let trim_lsb_uv = (trip63 - trip0) / 63 * 1e6
let trim_range_low_uv = trip0 * 1e6
let trim_range_high_uv = trip63 * 1e6
echo "trim_lsb_uv = $&trim_lsb_uv"
echo "trim_range_low_uv = $&trim_range_low_uv"
echo "trim_range_high_uv = $&trim_range_high_uv"

* trip change at the major code transitions
* This is a linear estimate: each trip point is the photon step less the comparator input divided
* by gain_vv, with the step placed between the pair's trip points.
let trip = photon - d4 / gain_vv
let trip_32_uv = trip[zero] * 1e6
let code_step_15_16_uv = (trip[warmup + 1] - trip[warmup]) * 1e6
let code_step_31_32_uv = (trip[zero] - trip[warmup + 8]) * 1e6
let code_step_47_48_uv = (trip[warmup + 7] - trip[warmup + 6]) * 1e6
let code_step_max_uv = code_step_15_16_uv
let code_step_max_uv = (code_step_max_uv + code_step_31_32_uv + abs(code_step_max_uv - code_step_31_32_uv)) / 2
let code_step_max_uv = (code_step_max_uv + code_step_47_48_uv + abs(code_step_max_uv - code_step_47_48_uv)) / 2
echo "trip_32_uv = $&trip_32_uv"
echo "code_step_15_16_uv = $&code_step_15_16_uv"
echo "code_step_31_32_uv = $&code_step_31_32_uv"
echo "code_step_47_48_uv = $&code_step_47_48_uv"
echo "code_step_max_uv = $&code_step_max_uv"

* trim LSB of bit 1 alone, from codes 32 and 34
let bit1_lsb_uv = (trip[warmup + 11] - trip[zero]) / 2 * 1e6
echo "bit1_lsb_uv = $&bit1_lsb_uv"
echo "timepoints = $timepoints"
echo "conversions = $&conversions"

* Print the CPU time of all analyses
rusage time
.endc

.end
