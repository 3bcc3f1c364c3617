Trim array steps referred to the column

.param vpre={vdd/2}
.param vcol={vdd-0.6}

* set supplies and trim levels
vdd vdd 0 {vdd}
vss vss 0 0
vpre vpre 0 {vpre}
vlo vtrim_lo 0 {vpre-4.7m}
vhi vtrim_hi 0 {vpre+4.7m}

* step through the codes
* The conversions use codes 0, 31, 32, 33 and 63, then 32 with the half unit.
vcode5 code5_src 0 pwl(0 {0} 2020n {0} 2021n {0} 4020n {0} 4021n {vdd} 6020n {vdd} 6021n {vdd} 8020n {vdd} 8021n {vdd} 10020n {vdd} 10021n {vdd})
rcode5 code5_src code5 5k
vcode4 code4_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0})
rcode4 code4_src code4 5k
vcode3 code3_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0})
rcode3 code3_src code3 5k
vcode2 code2_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0})
rcode2 code2_src code2 5k
vcode1 code1_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {vdd} 10020n {vdd} 10021n {0})
rcode1 code1_src code1 5k
vcode0 code0_src 0 pwl(0 {0} 2020n {0} 2021n {vdd} 4020n {vdd} 4021n {0} 6020n {0} 6021n {vdd} 8020n {vdd} 8021n {vdd} 10020n {vdd} 10021n {0})
rcode0 code0_src code0 5k
vhalf half_src 0 pwl(0 {0} 2020n {0} 2021n {0} 4020n {0} 4021n {0} 6020n {0} 6021n {0} 8020n {0} 8021n {0} 10020n {0} 10021n {vdd})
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

xtrim inp inn vtrim_lo vtrim_hi code5 code4 code3 code2 code1 code0 half step vdd vss trim

.tran 5n 12u
.save v(inp) v(inn) v(xtrim.bank_p) v(xtrim.bank_n) v(vtrim_lo) v(vtrim_hi)

.control
set num_threads=1
run

* measure conversion 0
meas tran c0_pa find v(inp) at=240n
meas tran c0_na find v(inn) at=240n
meas tran c0_pb find v(inp) at=900n
meas tran c0_nb find v(inn) at=900n
meas tran c0_pc find v(inp) at=990n
meas tran c0_nc find v(inn) at=990n
meas tran c0_pd find v(inp) at=1800n
meas tran c0_nd find v(inn) at=1800n
let c0_trim = (c0_pb - c0_nb) - (c0_pa - c0_na)
let c0_cm = ((c0_pb + c0_nb) - (c0_pa + c0_na)) / 2
let c0_col = (c0_pd - c0_nd) - (c0_pc - c0_nc)

* measure conversion 1
meas tran c31_pa find v(inp) at=2240n
meas tran c31_na find v(inn) at=2240n
meas tran c31_pb find v(inp) at=2900n
meas tran c31_nb find v(inn) at=2900n
meas tran c31_pc find v(inp) at=2990n
meas tran c31_nc find v(inn) at=2990n
meas tran c31_pd find v(inp) at=3800n
meas tran c31_nd find v(inn) at=3800n
let c31_trim = (c31_pb - c31_nb) - (c31_pa - c31_na)
let c31_cm = ((c31_pb + c31_nb) - (c31_pa + c31_na)) / 2
let c31_col = (c31_pd - c31_nd) - (c31_pc - c31_nc)

* measure conversion 2
meas tran c32_pa find v(inp) at=4240n
meas tran c32_na find v(inn) at=4240n
meas tran c32_pb find v(inp) at=4900n
meas tran c32_nb find v(inn) at=4900n
meas tran c32_pc find v(inp) at=4990n
meas tran c32_nc find v(inn) at=4990n
meas tran c32_pd find v(inp) at=5800n
meas tran c32_nd find v(inn) at=5800n
let c32_trim = (c32_pb - c32_nb) - (c32_pa - c32_na)
let c32_cm = ((c32_pb + c32_nb) - (c32_pa + c32_na)) / 2
let c32_col = (c32_pd - c32_nd) - (c32_pc - c32_nc)

* measure conversion 3
meas tran c33_pa find v(inp) at=6240n
meas tran c33_na find v(inn) at=6240n
meas tran c33_pb find v(inp) at=6900n
meas tran c33_nb find v(inn) at=6900n
meas tran c33_pc find v(inp) at=6990n
meas tran c33_nc find v(inn) at=6990n
meas tran c33_pd find v(inp) at=7800n
meas tran c33_nd find v(inn) at=7800n
let c33_trim = (c33_pb - c33_nb) - (c33_pa - c33_na)
let c33_cm = ((c33_pb + c33_nb) - (c33_pa + c33_na)) / 2
let c33_col = (c33_pd - c33_nd) - (c33_pc - c33_nc)

* measure conversion 4
meas tran c63_pa find v(inp) at=8240n
meas tran c63_na find v(inn) at=8240n
meas tran c63_pb find v(inp) at=8900n
meas tran c63_nb find v(inn) at=8900n
meas tran c63_pc find v(inp) at=8990n
meas tran c63_nc find v(inn) at=8990n
meas tran c63_pd find v(inp) at=9800n
meas tran c63_nd find v(inn) at=9800n
let c63_trim = (c63_pb - c63_nb) - (c63_pa - c63_na)
let c63_cm = ((c63_pb + c63_nb) - (c63_pa + c63_na)) / 2
let c63_col = (c63_pd - c63_nd) - (c63_pc - c63_nc)

* measure conversion 5
meas tran c32h_pa find v(inp) at=10240n
meas tran c32h_na find v(inn) at=10240n
meas tran c32h_pb find v(inp) at=10900n
meas tran c32h_nb find v(inn) at=10900n
meas tran c32h_pc find v(inp) at=10990n
meas tran c32h_nc find v(inn) at=10990n
meas tran c32h_pd find v(inp) at=11800n
meas tran c32h_nd find v(inn) at=11800n
let c32h_trim = (c32h_pb - c32h_nb) - (c32h_pa - c32h_na)
let c32h_cm = ((c32h_pb + c32h_nb) - (c32h_pa + c32h_na)) / 2
let c32h_col = (c32h_pd - c32h_nd) - (c32h_pc - c32h_nc)

* check the bank plate settling
meas tran bank_start find v(xtrim.bank_p) at=240n
meas tran bank_early find v(xtrim.bank_p) at=275n
meas tran bank_end find v(xtrim.bank_p) at=900n
meas tran level_low find v(vtrim_lo) at=900n
let bank_settled_25ns = (bank_start - bank_early) / (bank_start - level_low)
let bank_settled_650ns = (bank_start - bank_end) / (bank_start - level_low)
echo "bank_settled_25ns = $&bank_settled_25ns"
echo "bank_settled_650ns = $&bank_settled_650ns"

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
.endc

.end
