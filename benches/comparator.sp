Comparator decision time at both ends of the input range

.param vpre={vdd/2}
.param low={vpre-0.3}
.param high={vpre+0.3}
.param half=5m

* set the supply
vdd vdd 0 {vdd}
vss vss 0 0

* drive the strobe, high from half-tick 0 to 11 and low for the reset from 12 to 15
vstrobe strobe_src 0 pulse(0 {vdd} 200n 0.5n 0.5n 1499n 2u)
rstrobe strobe_src strobe 2k

* drive the stage 4 outputs, 10 mV apart
* The sign alternates so that every decision moves dout, and the common mode moves from low to high.
vinp inp_src 0 pwl(0 {low-half} 2.1u {low-half} 2.101u {low+half} 4.1u {low+half} 4.101u {low-half}
+ 6.1u {low-half} 6.101u {high+half} 8.1u {high+half} 8.101u {high-half})
vinn inn_src 0 pwl(0 {low+half} 2.1u {low+half} 2.101u {low-half} 4.1u {low-half} 4.101u {low+half}
+ 6.1u {low+half} 6.101u {high-half} 8.1u {high-half} 8.101u {high+half})
rinp inp_src inp 5k
rinn inn_src inn 5k
cinp inp 0 100f
cinn inn 0 100f

xcomp inp inn strobe dout vdd vss comparator

* load with the logic input
cout dout 0 5f

.tran 5n 10.2u
.save v(strobe) v(dout) v(vdd) i(vdd)

* five strobe periods of one conversion each
.csparam conversions = 5

.control
set num_threads=1
run
rusage space
let timepoints = length(time)

* time each decision
meas tran supply find v(vdd) at=1u
let mid = supply / 2
meas tran low_up trig v(strobe) val=$&mid rise=2 targ v(dout) val=$&mid rise=1 td=2.1u
meas tran low_down trig v(strobe) val=$&mid rise=3 targ v(dout) val=$&mid fall=1 td=4.1u
meas tran high_up trig v(strobe) val=$&mid rise=4 targ v(dout) val=$&mid rise=1 td=6.1u
meas tran high_down trig v(strobe) val=$&mid rise=5 targ v(dout) val=$&mid fall=1 td=8.1u
let decision_ns_low = 1e9 * max(low_up, low_down)
let decision_ns_high = 1e9 * max(high_up, high_down)

* count correct decisions where the logic reads them, at half-tick 14
meas tran d0 find v(dout) at=1.95u
meas tran d1 find v(dout) at=3.95u
meas tran d2 find v(dout) at=5.95u
meas tran d3 find v(dout) at=7.95u
meas tran d4 find v(dout) at=9.95u
let correct = (d0 lt mid) + (d1 gt mid) + (d2 lt mid) + (d3 gt mid) + (d4 lt mid)

* average the supply power
meas tran charge integ i(vdd) from=2.2u to=10.2u
let comparator_power_uw = -1e6 * charge * supply / 8u

echo "decision_ns_low = $&decision_ns_low"
echo "decision_ns_high = $&decision_ns_high"
echo "correct = $&correct"
echo "comparator_power_uw = $&comparator_power_uw"
echo "timepoints = $&timepoints"
echo "conversions = $&conversions"

* Print the CPU time of all analyses
rusage time
.endc

.end
