Lodix bias start-up from a supply ramp

.include $ROOT/benches/pixel.spice

* ramp both supplies from zero in 1 us
vsupply supply 0 pwl 0 0 0.5u 0 1.5u {vdd}
rsupply supply vdd 10
vpixel pixsupply 0 pwl 0 0 0.5u 0 1.5u {vpix}
rpixel pixsupply vpix 10

* bias one column sink
xbias vdd 0 vsink vcasc vbn vbp vbn_park vbp_park bias
xsink sinktop 0 vsink vcasc column_sink
vcolumn col sinktop 0

* hold the pixel in reset with its row selected
vreset resetsource 0 0
rreset resetsource rst_b 5k
rselect vpix sel 5k
vstep stepsource 0 {vpix/2}
rstep stepsource fd_step 5k
xpixel col fd_step vpix rst_b sel 0 pixel

* load the gate hold lines
cbn vbn 0 0.5p
cbp vbp vdd 0.5p

* use gear integration, trapezoidal ringing shows in source currents
.option method=gear

.control
set num_threads=1
save i(vcolumn) i(vsupply) v(col) v(vsink) v(vcasc) v(vbn) v(vbp) v(xsink.mid)
tran 5n 40u
rusage space
let timepoints = length(time)

* average the last 5 us
meas tran column_end avg i(vcolumn) from=35u to=40u
meas tran supply_end avg i(vsupply) from=35u to=40u
meas tran col_end avg v(col) from=35u to=40u
meas tran mid_end avg v(xsink.mid) from=35u to=40u
meas tran vsink_end avg v(vsink) from=35u to=40u
meas tran vcasc_end avg v(vcasc) from=35u to=40u
meas tran vbn_end avg v(vbn) from=35u to=40u
meas tran vbp_end avg v(vbp) from=35u to=40u

* find the last time the current is 2 percent away
let deviation = abs(i(vcolumn) - column_end) / abs(column_end)
meas tran last_out when deviation=0.02 cross=last
let settle_us = (last_out - 1.5u) * 1e6
if settle_us lt 0
  let settle_us = 0
end

* report
let column_ua = column_end * 1e6
let bias_ua = -supply_end * 1e6
echo "settle_us = $&settle_us"
echo "column_ua = $&column_ua"
echo "bias_ua = $&bias_ua"
echo "column_v = $&col_end"
echo "sink_mid_v = $&mid_end"
echo "vsink_v = $&vsink_end"
echo "vcasc_v = $&vcasc_end"
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
echo "timepoints = $&timepoints"
echo "conversions = 0"

* Print the CPU time of all analyses
rusage time
.endc
.end
