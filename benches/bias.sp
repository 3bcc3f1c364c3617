Lodix bias generator levels and gate park and hold recovery

.include $ROOT/benches/pixel.spice

* power the bias from the corner supply
vsupply vdd 0 {vdd}

* load the bias with one column
xbias vdd 0 vsink vcasc vbn vbp vbn_park vbp_park bias
xsink sinktop 0 vsink vcasc column_sink
vcolumn col sinktop 0
vpixel vpix 0 {vpix}
vreset resetsource 0 0
rreset resetsource rst_b 5k
rselect vpix sel 5k
vstep stepsource 0 {vpix/2}
rstep stepsource fd_step 5k
xpixel col fd_step vpix rst_b sel 0 pixel

* model the gate hold switches (500 Ohm, 0.5 ns edges)
.model gate_switch sw vt=0.9 vh=0.1 ron=500 roff=1e12

* freeze 16 x 0.3 pF a line at the off rail, park it for 3.5 ns, then hold it for 21.5 ns at 20 us
vfreeze freeze 0 pwl 0 1.8 20u 1.8 20.0005u 0
vpark park 0 pwl 0 0 20.0006u 0 20.0011u 1.8 20.004u 1.8 20.0045u 0
vhold hold 0 pwl 0 0 20.0045u 0 20.005u 1.8 20.026u 1.8 20.0265u 0
cloadn loadn 0 4.8p
sfreezen loadn 0 freeze 0 gate_switch
sparkn loadn vbn_park park 0 gate_switch
sholdn loadn vbn hold 0 gate_switch
cloadp loadp 0 4.8p
sfreezep loadp vdd freeze 0 gate_switch
sparkp loadp vbp_park park 0 gate_switch
sholdp loadp vbp hold 0 gate_switch

* repeat with one stage-1 hold (2 x 0.1 pF a line) at 70 us
vfreeze1 freeze1 0 pwl 0 1.8 70u 1.8 70.0005u 0
vpark1 park1 0 pwl 0 0 70.0006u 0 70.0011u 1.8 70.004u 1.8 70.0045u 0
vhold1 hold1 0 pwl 0 0 70.0045u 0 70.005u 1.8 70.026u 1.8 70.0265u 0
cstagen stagen 0 0.2p
sfreezestagen stagen 0 freeze1 0 gate_switch
sparkstagen stagen vbn_park park1 0 gate_switch
sholdstagen stagen vbn hold1 0 gate_switch
cstagep stagep 0 0.2p
sfreezestagep stagep vdd freeze1 0 gate_switch
sparkstagep stagep vbp_park park1 0 gate_switch
sholdstagep stagep vbp hold1 0 gate_switch

* use gear integration, trapezoidal ringing shows in source currents
.option method=gear

.control
set num_threads=1
save i(vsupply) i(vcolumn) v(vsink) v(vcasc) v(vbn) v(vbp) v(vbn_park) v(vbp_park) v(stagen) v(stagep)
tran 5n 90u
rusage space
let timepoints = length(time)

* read the levels before the first hold
meas tran supply_avg avg i(vsupply) from=15u to=19.9u
meas tran column_avg avg i(vcolumn) from=15u to=19.9u
meas tran vsink_rest find v(vsink) at=19.9u
meas tran vcasc_rest find v(vcasc) at=19.9u
meas tran vbn_rest find v(vbn) at=19.9u
meas tran vbp_rest find v(vbp) at=19.9u
meas tran vbn_park_rest find v(vbn_park) at=19.9u
meas tran vbp_park_rest find v(vbp_park) at=19.9u

* time the recovery to 1 mV after the full load
meas tran vbn_min min v(vbn) from=20u to=60u
meas tran vbp_max max v(vbp) from=20u to=60u
let vbn_error = abs(v(vbn) - vbn_rest)
let vbp_error = abs(v(vbp) - vbp_rest)
meas tran vbn_last when vbn_error=1m cross=last from=20u to=65u
meas tran vbp_last when vbp_error=1m cross=last from=20u to=65u

* read the level the stage-1 gates keep when the hold opens
meas tran stagen_held find v(stagen) at=70.026u
meas tran stagep_held find v(stagep) at=70.026u

* read the error 375 ns after the stage-1 hold, when the next hold starts
meas tran vbn_next find vbn_error at=70.401u
meas tran vbp_next find vbp_error at=70.401u

* report
let bias_ua = -supply_avg * 1e6
let column_ua = column_avg * 1e6
let vsink = vsink_rest
let vcasc = vcasc_rest
let vbn_level = vbn_rest
let vbp_level = vbp_rest
let vbn_dip_mv = (vbn_rest - vbn_min) * 1e3
let vbp_rise_mv = (vbp_max - vbp_rest) * 1e3
let vbn_settle_us = (vbn_last - 20.026u) * 1e6
let vbp_settle_us = (vbp_last - 20.026u) * 1e6
let vbn_stage1_error_mv = vbn_next * 1e3
let vbn_held_error_mv = (stagen_held - vbn_rest) * 1e3
let vbp_held_error_mv = (stagep_held - vbp_rest) * 1e3
let vbp_stage1_error_mv = vbp_next * 1e3
echo "bias_ua = $&bias_ua"
echo "column_ua = $&column_ua"
echo "vsink_v = $&vsink"
echo "vcasc_v = $&vcasc"
echo "vbn_v = $&vbn_level"
echo "vbp_v = $&vbp_level"
let vbn_park_mv = (vbn_park_rest - vbn_rest) * 1e3
let vbp_park_mv = (vbp_park_rest - vbp_rest) * 1e3
echo "vbn_park_mv = $&vbn_park_mv"
echo "vbp_park_mv = $&vbp_park_mv"
echo "vbn_dip_mv = $&vbn_dip_mv"
echo "vbp_rise_mv = $&vbp_rise_mv"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vbp_settle_us = $&vbp_settle_us"
echo "vbn_held_error_mv = $&vbn_held_error_mv"
echo "vbp_held_error_mv = $&vbp_held_error_mv"
echo "vbn_stage1_error_mv = $&vbn_stage1_error_mv"
echo "vbp_stage1_error_mv = $&vbp_stage1_error_mv"
echo "timepoints = $&timepoints"
echo "conversions = 0"

* Print the CPU time of all analyses
rusage time
.endc
.end
