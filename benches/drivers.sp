Switch driver delays and power

* set the supply
vdd vdd 0 {vdd}
vss vss 0 0

* drive the phase table
vrst1 rst1_src 0 pulse(0 {vdd} 1875n 0.5n 0.5n 124.5n 2u)
rrst1 rst1_src rst1 2k
vpre1 pre1_src 0 pulse(0 {vdd} 0n 0.5n 0.5n 124.5n 2u)
rpre1 pre1_src pre1 2k
vrel1 rel1_src 0 pulse(0 {vdd} 125n 0.5n 0.5n 1749.5n 2u)
rrel1 rel1_src rel1 2k
vfrz1 frz1_src 0 pulse(0 {vdd} 875n 0.5n 0.5n 1124.5n 2u)
rfrz1 frz1_src frz1 2k
vsh1 sh1_src 0 pulse(0 {vdd} 1000n 0.5n 0.5n 874.5n 2u)
rsh1 sh1_src sh1 2k
vrst2 rst2_src 0 pulse(0 {vdd} 750n 0.5n 0.5n 124.5n 2u)
rrst2 rst2_src rst2 2k
vpre2 pre2_src 0 pulse(0 {vdd} 875n 0.5n 0.5n 124.5n 2u)
rpre2 pre2_src pre2 2k
vrel2 rel2_src 0 pulse(0 {vdd} 1000n 0.5n 0.5n 1749.5n 2u)
rrel2 rel2_src rel2 2k
vfrz2 frz2_src 0 pulse(0 {vdd} 1250n 0.5n 0.5n 1624.5n 2u)
rfrz2 frz2_src frz2 2k
vsh2 sh2_src 0 pulse(0 {vdd} 1375n 0.5n 0.5n 1374.5n 2u)
rsh2 sh2_src sh2 2k
vrst3 rst3_src 0 pulse(0 {vdd} 1125n 0.5n 0.5n 124.5n 2u)
rrst3 rst3_src rst3 2k
vpre3 pre3_src 0 pulse(0 {vdd} 1250n 0.5n 0.5n 124.5n 2u)
rpre3 pre3_src pre3 2k
vrel3 rel3_src 0 pulse(0 {vdd} 1375n 0.5n 0.5n 1749.5n 2u)
rrel3 rel3_src rel3 2k
vfrz3 frz3_src 0 pulse(0 {vdd} 1625n 0.5n 0.5n 1624.5n 2u)
rfrz3 frz3_src frz3 2k
vsh3 sh3_src 0 pulse(0 {vdd} 1750n 0.5n 0.5n 1374.5n 2u)
rsh3 sh3_src sh3 2k
vrst4 rst4_src 0 pulse(0 {vdd} 1500n 0.5n 0.5n 124.5n 2u)
rrst4 rst4_src rst4 2k
vpre4 pre4_src 0 pulse(0 {vdd} 1625n 0.5n 0.5n 124.5n 2u)
rpre4 pre4_src pre4 2k
vrel4 rel4_src 0 pulse(0 {vdd} 1750n 0.5n 0.5n 1749.5n 2u)
rrel4 rel4_src rel4 2k
vfrz4 frz4_src 0 pulse(0 {vdd} 0n 0.5n 0.5n 1624.5n 2u)
rfrz4 frz4_src frz4 2k
vstrobe_in strobe_in_src 0 pulse(0 {vdd} 0n 0.5n 0.5n 1499.5n 2u)
rstrobe_in strobe_in_src strobe_in 2k
vinhold_in inhold_in_src 0 pulse(0 {vdd} 1875n 0.5n 0.5n 124.5n 2u)
rinhold_in inhold_in_src inhold_in 2k
vstep_in step_in_src 0 pulse(0 {vdd} 125n 0.5n 0.5n 1749.5n 2u)
rstep_in step_in_src step_in 2k

.include $ROOT/spice/drivers.spice

xdrivers frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in
+ reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b
+ reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b
+ reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b
+ park1 park2 park3 park4 strobe inhold inhold_b step vdd vss drivers

* load every output
creset1 reset1 0 30f
creset1_b reset1_b 0 30f
chold1 hold1 0 30f
chold1_b hold1_b 0 30f
crelease1 release1 0 30f
crelease1_b release1_b 0 30f
cfreeze1 freeze1 0 30f
cfreeze1_b freeze1_b 0 30f
cshort1 short1 0 30f
cshort1_b short1_b 0 30f
creset2 reset2 0 30f
creset2_b reset2_b 0 30f
chold2 hold2 0 30f
chold2_b hold2_b 0 30f
crelease2 release2 0 30f
crelease2_b release2_b 0 30f
cfreeze2 freeze2 0 30f
cfreeze2_b freeze2_b 0 30f
cshort2 short2 0 30f
cshort2_b short2_b 0 30f
creset3 reset3 0 30f
creset3_b reset3_b 0 30f
chold3 hold3 0 30f
chold3_b hold3_b 0 30f
crelease3 release3 0 30f
crelease3_b release3_b 0 30f
cfreeze3 freeze3 0 30f
cfreeze3_b freeze3_b 0 30f
cshort3 short3 0 30f
cshort3_b short3_b 0 30f
creset4 reset4 0 30f
creset4_b reset4_b 0 30f
chold4 hold4 0 30f
chold4_b hold4_b 0 30f
crelease4 release4 0 30f
crelease4_b release4_b 0 30f
cfreeze4 freeze4 0 30f
cfreeze4_b freeze4_b 0 30f
cshort4 short4 0 30f
cshort4_b short4_b 0 30f
cpark1 park1 0 30f
cpark2 park2 0 30f
cpark3 park3 0 30f
cpark4 park4 0 30f
cstrobe strobe 0 30f
cinhold inhold 0 30f
cinhold_b inhold_b 0 30f
cstep step 0 30f

* A 50 ns step limit, as in the column bench, so idle half-ticks cost little and each
* window's timepoints are those of its switching events.
.tran 50n 4.1u
.save v(vdd) i(vdd) v(pre1) v(freeze1) v(hold1) v(reset1) v(sh1) v(short1) v(release2)
+ v(strobe_in) v(strobe) v(freeze4) v(step_in) v(step) v(hold1_b) v(reset1_b) v(short1_b) v(park1)

.control
set num_threads=1
echo "drivers: running two conversions"
run
rusage space

* mark every measure as missing until it succeeds
let missing = 1e99
foreach name supply freeze_fall park_rise park_fall hold_rise hold_fall reset_release reset_min strobe_delay strobe_after_freeze short_delay short_after_release short_fall step_delay step_fall idle charge
  let $name = missing
end

meas tran supply find v(vdd) at=1u
let mid = supply / 2

* count the accepted timepoints
let timepoints = length(time)
let conversions = 2
echo "timepoints = $&timepoints"
echo "conversions = $&conversions"

* count the timepoints of each half-tick of the second conversion that has events
foreach k 0 1 6 7 8 9 10 11 12 13 14 15
  let window_start = 2u + $k * 125n
  let in_window = (time ge window_start) and (time lt window_start + 125n)
  let window_points = mean(in_window) * length(in_window)
  echo "timepoints_halftick_$k = $&window_points"
end

* time the stage 1 precharge
meas tran freeze_fall trig v(pre1) val=$&mid rise=1 td=1.99u targ v(freeze1) val=$&mid fall=1 td=1.99u
meas tran park_rise trig v(pre1) val=$&mid rise=1 td=1.99u targ v(park1) val=$&mid rise=1 td=1.99u
meas tran park_fall trig v(pre1) val=$&mid rise=1 td=1.99u targ v(park1) val=$&mid fall=1 td=1.99u
meas tran hold_rise trig v(pre1) val=$&mid rise=1 td=1.99u targ v(hold1) val=$&mid rise=1 td=1.99u
meas tran hold_fall trig v(pre1) val=$&mid rise=1 td=1.99u targ v(hold1) val=$&mid fall=1 td=1.99u
meas tran reset_release trig v(pre1) val=$&mid rise=1 td=1.99u targ v(reset1) val=$&mid fall=1 td=1.99u
* The reset may open 3 ns after pre at ff_hot, so its minimum is taken over the hand-off from rst alone.
meas tran reset_min min v(reset1) from=1.9u to=2.002u

* time the strobe and hand-off
meas tran strobe_delay trig v(strobe_in) val=$&mid rise=1 td=1.99u targ v(strobe) val=$&mid rise=1 td=1.99u
meas tran strobe_after_freeze trig v(freeze4) val=$&mid rise=1 td=1.99u targ v(strobe) val=$&mid rise=1 td=1.99u
meas tran short_delay trig v(sh1) val=$&mid rise=1 td=2.99u targ v(short1) val=$&mid rise=1 td=2.99u
meas tran short_after_release trig v(release2) val=$&mid rise=1 td=2.99u targ v(short1) val=$&mid rise=1 td=2.99u
meas tran short_fall trig v(sh1) val=$&mid fall=1 td=3.5u targ v(short1) val=$&mid fall=1 td=3.5u

* time the trim step
meas tran step_delay trig v(step_in) val=$&mid rise=1 td=2.1u targ v(step) val=$&mid rise=1 td=2.1u
meas tran step_fall trig v(step_in) val=$&mid fall=1 td=3.8u targ v(step) val=$&mid fall=1 td=3.8u

* integrate the supply energy
meas tran idle avg i(vdd) from=2.5u to=2.7u
meas tran charge integ i(vdd) from=2u to=4u

* list the failed measures
let failures = 0
foreach name supply freeze_fall park_rise park_fall hold_rise hold_fall reset_release reset_min strobe_delay strobe_after_freeze short_delay short_after_release short_fall step_delay step_fall idle charge
  if $name ge missing
    echo "drivers: measure $name failed"
    let failures = failures + 1
  end
end
if failures gt 0
  echo "drivers: $&failures measures failed, no figures printed"
  quit 1
end

let freeze_fall_ns = 1e9 * freeze_fall
let park_rise_ns = 1e9 * park_rise
let park_fall_ns = 1e9 * park_fall
let hold_rise_ns = 1e9 * hold_rise
let hold_fall_ns = 1e9 * hold_fall
let reset_release_ns = 1e9 * reset_release
let strobe_delay_ns = 1e9 * strobe_delay
let strobe_after_freeze_ns = 1e9 * strobe_after_freeze
let short_delay_ns = 1e9 * short_delay
let short_after_release_ns = 1e9 * short_after_release
let short_fall_ns = 1e9 * short_fall
let step_delay_ns = 1e9 * step_delay
let step_fall_ns = 1e9 * step_fall
let reset_min_v = reset_min
let drivers_energy_pj = -1e12 * charge * supply
let drivers_power_uw = drivers_energy_pj / 2
let idle_na = -1e9 * idle

* derive the ordering margins
let park_after_freeze_ns = park_rise_ns - freeze_fall_ns
let park_closed_ns = park_fall_ns - park_rise_ns
let hold_after_park_ns = hold_rise_ns - park_fall_ns
let hold_after_freeze_ns = hold_rise_ns - freeze_fall_ns
let hold_closed_ns = hold_fall_ns - hold_rise_ns
let reset_after_hold_ns = reset_release_ns - hold_fall_ns

echo "freeze_fall_ns = $&freeze_fall_ns"
echo "hold_rise_ns = $&hold_rise_ns"
echo "hold_fall_ns = $&hold_fall_ns"
echo "reset_release_ns = $&reset_release_ns"
echo "reset_min_v = $&reset_min_v"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_after_freeze_ns = $&strobe_after_freeze_ns"
echo "short_delay_ns = $&short_delay_ns"
echo "short_after_release_ns = $&short_after_release_ns"
echo "short_fall_ns = $&short_fall_ns"
echo "step_delay_ns = $&step_delay_ns"
echo "step_fall_ns = $&step_fall_ns"
echo "park_after_freeze_ns = $&park_after_freeze_ns"
echo "park_closed_ns = $&park_closed_ns"
echo "hold_after_park_ns = $&hold_after_park_ns"
echo "hold_after_freeze_ns = $&hold_after_freeze_ns"
echo "hold_closed_ns = $&hold_closed_ns"
echo "reset_after_hold_ns = $&reset_after_hold_ns"
echo "drivers_energy_pj = $&drivers_energy_pj"
echo "drivers_power_uw = $&drivers_power_uw"
echo "idle_na = $&idle_na"

* flag an ordering margin below its requirement
if hold_after_freeze_ns le 0
  echo "drivers: the hold closes before the freeze is released"
end
if hold_rise_ns lt 0.3
  echo "drivers: the hold closes less than 0.3 ns after pre"
end
if hold_closed_ns lt 2 or hold_closed_ns gt 15
  echo "drivers: the hold is closed for $&hold_closed_ns ns, outside 2 to 15 ns"
end
if reset_after_hold_ns lt 1
  echo "drivers: the reset opens less than 1 ns after the hold"
end
if short_after_release_ns lt 1
  echo "drivers: the short closes less than 1 ns after the next release"
end
if strobe_after_freeze_ns lt 1
  echo "drivers: the strobe rises less than 1 ns after freeze4"
end

* Print the CPU time of all analyses
rusage time
.endc

.end
