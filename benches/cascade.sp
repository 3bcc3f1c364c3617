CTA cascade gain bench

.include $ROOT/spice/cascade.spice

.param h = 125n
.param t0 = 250n
.param period = '16*h'
.param edge = 1n
.param rin = 2k
.param vbn_level = 0.7
.param vbp_drop = 1.0
.param step = 1m

* supplies and levels
vdd vdd 0 {vdd}
vss vss 0 0
vpre_src vpre_src 0 '0.5*vdd'
rpre vpre_src vpre 1k
vbn_src vbn_src 0 {vbn_level}
rbn vbn_src vbn 1k
vbp_src vbp_src 0 'vdd - vbp_drop'
rbp vbp_src vbp 1k
rbn_park vbn_src vbn_park 1k
rbp_park vbp_src vbp_park 1k

* column steps, +1 mV in even and -1 mV in odd conversions, removed during the input hold
vcolp_even colp_mid 0 pulse(1 '1 + step/2' 't0 + h + 2n' 2n 2n '14*h' '2*period')
vcolp_odd colp_src colp_mid pulse(0 '-step/2' 't0 + period + h + 2n' 2n 2n '14*h' '2*period')
vcoln_even coln_mid 0 pulse(1 '1 - step/2' 't0 + h + 2n' 2n 2n '14*h' '2*period')
vcoln_odd coln_src coln_mid pulse(0 'step/2' 't0 + period + h + 2n' 2n 2n '14*h' '2*period')
rcolp colp_src colp 10k
rcoln coln_src coln 10k

* input capacitors, trim load and input hold
xcbp colp inp sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1
xcbn coln inn sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1
xtrimp inp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xtrimn inn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
vinhold inhold_src 0 pulse(0 {vdd} 't0 + 15*h' {edge} {edge} h {period})
vinhold_b inhold_b_src 0 pulse({vdd} 0 't0 + 15*h' {edge} {edge} h {period})
rinhold inhold_src inhold {rin}
rinhold_b inhold_b_src inhold_b {rin}
xholdpn inp inhold vpre vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdpp inp inhold_b vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdnn inn inhold vpre vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdnp inn inhold_b vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage controls
* Each stage is reset in the half-tick before its precharge, and its reset stays closed 45 ns into the
* precharge so that the gate hold (5 to 30 ns) opens first. The gates are parked from 1 to 4 ns. The
* short rises 5 ns after the next release.
.subckt controls reset reset_b hold hold_b release release_b freeze freeze_b short short_b park
+ precharge=0 thaw=3 short_start=0 short_length=1 short_used=1
vreset a1 0 pulse(0 {vdd} 't0 + (precharge - 1)*h' {edge} {edge} 'h + 45n' {period})
vreset_b a2 0 pulse({vdd} 0 't0 + (precharge - 1)*h' {edge} {edge} 'h + 45n' {period})
vhold a3 0 pulse(0 {vdd} 't0 + precharge*h + 5n' {edge} {edge} 25n {period})
vhold_b a4 0 pulse({vdd} 0 't0 + precharge*h + 5n' {edge} {edge} 25n {period})
vrelease a5 0 pulse(0 {vdd} 't0 + (precharge + 1)*h' {edge} {edge} '14*h - edge' {period})
vrelease_b a6 0 pulse({vdd} 0 't0 + (precharge + 1)*h' {edge} {edge} '14*h - edge' {period})
vfreeze a7 0 pulse({vdd} 0 't0 + precharge*h' {edge} {edge} 'thaw*h - edge' {period})
vfreeze_b a8 0 pulse(0 {vdd} 't0 + precharge*h' {edge} {edge} 'thaw*h - edge' {period})
vshort a9 0 pulse(0 'short_used*vdd' 't0 + short_start*h + 5n' {edge} {edge} 'short_length*h - 5n - edge' {period})
vshort_b a10 0 pulse({vdd} '(1 - short_used)*vdd' 't0 + short_start*h + 5n' {edge} {edge} 'short_length*h - 5n - edge' {period})
r1 a1 reset {rin}
r2 a2 reset_b {rin}
r3 a3 hold {rin}
r4 a4 hold_b {rin}
r5 a5 release {rin}
r6 a6 release_b {rin}
r7 a7 freeze {rin}
r8 a8 freeze_b {rin}
r9 a9 short {rin}
r10 a10 short_b {rin}
vpark a11 0 pulse(0 {vdd} 't0 + precharge*h + 1n' {edge} {edge} 2n {period})
r11 a11 park {rin}
.ends controls

* phase table by precharge half-tick, stage 4 is never shorted
xcontrols1 reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b park1
+ controls precharge=0 thaw=7 short_start=8 short_length=7
xcontrols2 reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b park2
+ controls precharge=7 thaw=3 short_start=11 short_length=11
xcontrols3 reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b park3
+ controls precharge=10 thaw=3 short_start=14 short_length=11
xcontrols4 reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b park4
+ controls precharge=13 thaw=3 short_start=0 short_length=1 short_used=0

* cascade
xcascade inp inn outp outn vbn vbp vpre vbn_park vbp_park
+ reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b park1
+ reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b park2
+ reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b park3
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b park4
+ vdd vss cascade

* comparator input load
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1

.tran 5n 10.3u
.csparam conversions = 5

.control
set num_threads=1
save inp inn xcascade.s1p xcascade.s1n xcascade.s2p xcascade.s2n xcascade.s3p xcascade.s3n outp outn
+ vpre_src vdd xcascade.xstage1.snp xcascade.xstage1.gnp xcascade.xstage2.snp xcascade.xstage2.gnp
+ xcascade.xstage3.snp xcascade.xstage3.gnp xcascade.xstage4.snp xcascade.xstage4.gnp
+ vdd#branch vpre_src#branch
echo "cascade: five conversions, +1 mV in even and -1 mV in odd ones"
run
rusage space

* count the accepted timepoints
* The count is kept in a variable, because linearize leaves the run's vectors undefined.
let accepted = length(time)
set timepoints = $&accepted

* resample on the 5 ns grid, so that each figure is read by index
echo "cascade: measuring conversions 3 (-1 mV) and 4 (+1 mV)"
let din_wave = v(inp) - v(inn)
let d1_wave = v(xcascade.s1p) - v(xcascade.s1n)
let d2_wave = v(xcascade.s2p) - v(xcascade.s2n)
let d3_wave = v(xcascade.s3p) - v(xcascade.s3n)
let d4_wave = v(outp) - v(outn)
let s1p_wave = v(xcascade.s1p)
let s1n_wave = v(xcascade.s1n)
let s2p_wave = v(xcascade.s2p)
let s2n_wave = v(xcascade.s2n)
let s3p_wave = v(xcascade.s3p)
let s3n_wave = v(xcascade.s3n)
let s4p_wave = v(outp)
let s4n_wave = v(outn)
let g1_wave = v(xcascade.xstage1.gnp)
let g2_wave = v(xcascade.xstage2.gnp)
let g3_wave = v(xcascade.xstage3.gnp)
let g4_wave = v(xcascade.xstage4.gnp)
let n1_wave = v(xcascade.xstage1.snp)
let n2_wave = v(xcascade.xstage2.snp)
let n3_wave = v(xcascade.xstage3.snp)
let n4_wave = v(xcascade.xstage4.snp)
let energy_wave = integ(-(v(vdd)*vdd#branch + v(vpre_src)*vpre_src#branch))
let vpre_wave = v(vpre_src)
linearize din_wave d1_wave d2_wave d3_wave d4_wave s1p_wave s1n_wave s2p_wave s2n_wave s3p_wave s3n_wave
+ s4p_wave s4n_wave g1_wave g2_wave g3_wave g4_wave n1_wave n2_wave n3_wave n4_wave energy_wave vpre_wave

* index each stage one step before its freeze, 25 steps a half-tick
let start3 = (250n + 3*2u)/5n
let start4 = (250n + 4*2u)/5n
let end13 = start3 + 7*25 - 1
let end14 = start4 + 7*25 - 1
let end23 = start3 + 10*25 - 1
let end24 = start4 + 10*25 - 1
let end33 = start3 + 13*25 - 1
let end34 = start4 + 13*25 - 1
let end43 = start3 + 16*25 - 1
let end44 = start4 + 16*25 - 1

* gains from the change between the two conversions
let din = din_wave[end14] - din_wave[end13]
let d1 = d1_wave[end14] - d1_wave[end13]
let d2 = d2_wave[end24] - d2_wave[end23]
let d3 = d3_wave[end34] - d3_wave[end33]
let d4 = d4_wave[end44] - d4_wave[end43]
let gain_vv = -d4/2m
let cascade_gain_vv = -d4/din
let input_division = din/2m
let stage1_gain = -d1/din
let stage2_gain = d2/d1
let stage3_gain = d3/d2
let stage4_gain = d4/d3
echo "gain_vv = $&gain_vv"
echo "cascade_gain_vv = $&cascade_gain_vv"
echo "input_division = $&input_division"
echo "stage1_gain = $&stage1_gain"
echo "stage2_gain = $&stage2_gain"
echo "stage3_gain = $&stage3_gain"
echo "stage4_gain = $&stage4_gain"

* transfer fraction of the side-p NMOS, its source change over its gate change
let stage1_transfer = (n1_wave[end14] - n1_wave[end13])/(g1_wave[end14] - g1_wave[end13])
let stage2_transfer = (n2_wave[end24] - n2_wave[end23])/(g2_wave[end24] - g2_wave[end23])
let stage3_transfer = (n3_wave[end34] - n3_wave[end33])/(g3_wave[end34] - g3_wave[end33])
let stage4_transfer = (n4_wave[end44] - n4_wave[end43])/(g4_wave[end44] - g4_wave[end43])
let stage1_source_v = n1_wave[end14]
let stage4_source_v = n4_wave[end44]
echo "stage1_transfer = $&stage1_transfer"
echo "stage2_transfer = $&stage2_transfer"
echo "stage3_transfer = $&stage3_transfer"
echo "stage4_transfer = $&stage4_transfer"
echo "stage1_source_v = $&stage1_source_v"
echo "stage4_source_v = $&stage4_source_v"

* excursion from vpre while each stage amplifies, from its release to its freeze
let vpre_level = vpre_wave[0]
let from1 = start3 + 25
let from2 = start3 + 8*25
let from3 = start3 + 11*25
let from4 = start3 + 14*25
let e1p = vecmax(abs(s1p_wave[$&from1,$&end13] - vpre_level))
let e1n = vecmax(abs(s1n_wave[$&from1,$&end13] - vpre_level))
let e2p = vecmax(abs(s2p_wave[$&from2,$&end23] - vpre_level))
let e2n = vecmax(abs(s2n_wave[$&from2,$&end23] - vpre_level))
let e3p = vecmax(abs(s3p_wave[$&from3,$&end33] - vpre_level))
let e3n = vecmax(abs(s3n_wave[$&from3,$&end33] - vpre_level))
let e4p = vecmax(abs(s4p_wave[$&from4,$&end43] - vpre_level))
let e4n = vecmax(abs(s4n_wave[$&from4,$&end43] - vpre_level))

* worst side, max(x, y) = (x + y + |x - y|)/2
let stage1_excursion_mv = 500*(e1p + e1n + abs(e1p - e1n))
let stage2_excursion_mv = 500*(e2p + e2n + abs(e2p - e2n))
let stage3_excursion_mv = 500*(e3p + e3n + abs(e3p - e3n))
let stage4_excursion_mv = 500*(e4p + e4n + abs(e4p - e4n))
echo "stage1_excursion_mv = $&stage1_excursion_mv"
echo "stage2_excursion_mv = $&stage2_excursion_mv"
echo "stage3_excursion_mv = $&stage3_excursion_mv"
echo "stage4_excursion_mv = $&stage4_excursion_mv"

* comparator input common mode at the strobe
let strobe = end44 + 1
let comparator_cm_v = (s4p_wave[strobe] + s4n_wave[strobe])/2
echo "comparator_cm_v = $&comparator_cm_v"

* power from vdd and vpre over conversion 4
let cta_power_uw = 1e6*(energy_wave[end44 + 1] - energy_wave[start4])/2u
echo "cta_power_uw = $&cta_power_uw"
echo "timepoints = $timepoints"
echo "conversions = $&conversions"

* Print the CPU time of all analyses
rusage time
.endc

.end
