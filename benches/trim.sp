Trim array steps referred to the column

.param vpre={vdd/2}
.param vcol={vdd-0.6}

* set supplies and trim levels
vdd vdd 0 {vdd}
vss vss 0 0
vpre vpre 0 {vpre}
vlo vtrim_lo 0 {vpre-4.0m}
vhi vtrim_hi 0 {vpre+4.0m}

* step through the codes
* The conversions use codes 0, 31, 32, 33 and 63, then 32 with the half unit, then 1, 2, 4, 8 and 16.
vcode5 code5_src 0 pwl(0 {0} 2020n {0} 2021n {0} 4020n {0} 4021n {vdd} 6020n {vdd} 6021n {vdd} 8020n {vdd} 8021n {vdd} 10020n {vdd} 10021n {vdd}
+ 12020n {vdd} 12021n {0} 14020n {0} 14021n {0} 16020n {0} 16021n {0} 18020n {0} 18021n {0} 20020n {0} 20021n {0})
rcode5 code5_src code5 5k
vcode4 code4_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0}
+ 12020n {0} 12021n {0} 14020n {0} 14021n {0} 16020n {0} 16021n {0} 18020n {0} 18021n {0} 20020n {0} 20021n {vdd})
rcode4 code4_src code4 5k
vcode3 code3_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0}
+ 12020n {0} 12021n {0} 14020n {0} 14021n {0} 16020n {0} 16021n {0} 18020n {0} 18021n {vdd} 20020n {vdd} 20021n {0})
rcode3 code3_src code3 5k
vcode2 code2_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0}
+ 12020n {0} 12021n {0} 14020n {0} 14021n {0} 16020n {0} 16021n {vdd} 18020n {vdd} 18021n {0} 20020n {0} 20021n {0})
rcode2 code2_src code2 5k
vcode1 code1_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0}
+ 12020n {0} 12021n {0} 14020n {0} 14021n {vdd} 16020n {vdd} 16021n {0} 18020n {0} 18021n {0} 20020n {0} 20021n {0})
rcode1 code1_src code1 5k
vcode0 code0_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {vdd} 8020n {vdd} 8021n {vdd} 10020n {vdd} 10021n {0}
+ 12020n {0} 12021n {vdd} 14020n {vdd} 14021n {0} 16020n {0} 16021n {0} 18020n {0} 18021n {0} 20020n {0} 20021n {0})
rcode0 code0_src code0 5k
vhalf half_src 0 pwl(0 {0} 2020n {0} 2021n {0} 4020n {0} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {0} 10020n {0} 10021n {vdd}
+ 12020n {vdd} 12021n {0} 14020n {0} 14021n {0} 16020n {0} 16021n {0} 18020n {0} 18021n {0} 20020n {0} 20021n {0})
rhalf half_src half 5k

* drive the trim step
vstep step_src 0 pulse(0 {vdd} 250n 0.5n 0.5n 1649.5n 2u)
rstep step_src step 2k

* bias the inputs at vpre
* A 1 GOhm resistor stands in for the input hold, because a leaking hold switch at 85 C decays the steps
* within the measurement window.
rbiasp inp vpre 1g
rbiasn inn vpre 1g

* step the column by 1 mV
vcolp colp_src 0 pulse({vcol} {vcol-1m} 1000n 0.5n 0.5n 949.5n 2u)
rcolp colp_src colp 5k
vcoln coln_src 0 {vcol}
rcoln coln_src coln 5k

* load with Cb and stage 1
xcbp colp inp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
xcbn coln inn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
cstagep inp 0 0.4p
cstagen inn 0 0.4p

xtrim_driver code5 code4 code3 code2 code1 code0 half step on5 on4 on3 on2 on1 on0 off5 off4 off3 off2
+ off1 off0 half_on half_off step_b vdd vss trim_driver
xtrim inp inn vtrim_lo vtrim_hi on5 on4 on3 on2 on1 on0 off5 off4 off3 off2 off1 off0 half_on half_off
+ step step_b vdd vss trim

.tran 5n 22u
.save v(inp) v(inn) v(xtrim.bank_p) v(xtrim.bank_n) v(xtrim.plate_p[5]) v(vtrim_lo) v(vtrim_hi)

.control
set num_threads=1
run

* report the cost of the run
let timepoints = length(time)
let conversions = floor(time[timepoints - 1] / 2u + 0.5)
echo "timepoints = $&timepoints"
echo "conversions = $&conversions"
rusage space

* sample both inputs in each conversion
* Every level starts at a sentinel, because a failed meas keeps the old value.
compose instants values 240n 900n 990n 1800n
let failed = 0
let k = 0
foreach conv c0 c31 c32 c33 c63 c32h c1 c2 c4 c8 c16
  let j = 0
  foreach point a b c d
    let t = k * 2u + instants[j]
    let {$conv}_p{$point} = 1e99
    let {$conv}_n{$point} = 1e99
    meas tran {$conv}_p{$point} find v(inp) at=$&t
    meas tran {$conv}_n{$point} find v(inn) at=$&t
    let level_p = {$conv}_p{$point}
    let level_n = {$conv}_n{$point}
    if level_p eq 1e99 or level_n eq 1e99
      echo "trim: input level $point of conversion $conv failed"
      let failed = failed + 1
    end
    let j = j + 1
  end
  let {$conv}_trim = ({$conv}_pb - {$conv}_nb) - ({$conv}_pa - {$conv}_na)
  let {$conv}_cm = (({$conv}_pb + {$conv}_nb) - ({$conv}_pa + {$conv}_na)) / 2
  let {$conv}_col = ({$conv}_pd - {$conv}_nd) - ({$conv}_pc - {$conv}_nc)
  let k = k + 1
end

* sample the bank plate after the step and bit 5's plate at code 32
foreach level bank_start bank_early bank_end level_low bit5_start bit5_early level_high
  let $level = 1e99
end
meas tran bank_start find v(xtrim.bank_p) at=240n
meas tran bank_early find v(xtrim.bank_p) at=275n
meas tran bank_end find v(xtrim.bank_p) at=900n
meas tran level_low find v(vtrim_lo) at=900n
meas tran bit5_start find v(xtrim.plate_p[5]) at=4240n
meas tran bit5_early find v(xtrim.plate_p[5]) at=4275n
meas tran level_high find v(vtrim_hi) at=4900n
foreach level bank_start bank_early bank_end level_low bit5_start bit5_early level_high
  let value = $level
  if value eq 1e99
    echo "trim: plate level $level failed"
    let failed = failed + 1
  end
end

* stop before any figure if a level is missing
if failed gt 0
  echo "trim: $&failed samples failed"
  quit 1
end

* check the plate settling
let bank_settled_25ns = (bank_start - bank_early) / (bank_start - level_low)
let bank_settled_650ns = (bank_start - bank_end) / (bank_start - level_low)
let bit5_settled_25ns = (bit5_early - bit5_start) / (level_high - bit5_start)
echo "bank_settled_25ns = $&bank_settled_25ns"
echo "bank_settled_650ns = $&bank_settled_650ns"
echo "bit5_settled_25ns = $&bit5_settled_25ns"

* refer the steps to the column
let col_step = abs(c32_col)
let trim_lsb_uv = 1e3 * (c33_trim - c31_trim) / 2 / col_step
let trim_offset_32_uv = 1e3 * c32_trim / col_step
let trim_range_low_uv = 1e3 * c0_trim / col_step
let trim_range_high_uv = 1e3 * c63_trim / col_step
let trim_half_uv = 1e3 * (c32h_trim - c32_trim) / col_step
let trim_cm_uv_0 = 1e6 * c0_cm
let trim_cm_uv_32 = 1e6 * c32_cm
let trim_cm_uv_63 = 1e6 * c63_cm
let column_gain = col_step / 1m

echo "column_gain = $&column_gain"
echo "trim_lsb_uv = $&trim_lsb_uv"
echo "trim_offset_32_uv = $&trim_offset_32_uv"
echo "trim_range_low_uv = $&trim_range_low_uv"
echo "trim_range_high_uv = $&trim_range_high_uv"
echo "trim_half_uv = $&trim_half_uv"
echo "trim_cm_uv_0 = $&trim_cm_uv_0"
echo "trim_cm_uv_32 = $&trim_cm_uv_32"
echo "trim_cm_uv_63 = $&trim_cm_uv_63"

* step each bit alone from code 0
let index = 0
foreach conv c1 c2 c4 c8 c16 c32
  set bit = "$&index"
  let trim_bit_uv = 1e3 * ({$conv}_trim - c0_trim) / col_step
  echo "trim_bit{$bit}_uv = $&trim_bit_uv"
  let index = index + 1
end

* Print the CPU time of all analyses
rusage time
.endc

.end
