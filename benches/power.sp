Lodix column power with the synthesized logic

.include $ROOT/benches/pixel.spice
.include $ROOT/spice/drivers.spice
.include $ROOT/spice/column.spice
.include $ROOT/build/logic/column_logic.spice

.param period = 2u
.param half_tick = 125n
.param first_conversion = 1.05u
.param trim_span = 8.0m
.param column_step = 1m
.param pixel_gain = 0.118

* Supplies and bench levels
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vlogic logic_source 0 {vdd}
rlogic logic_source vdd_logic 1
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
vpixel_reset pixel_reset_source 0 pwl(0 0 50n 0 250n {vpix})
rpixel_reset pixel_reset_source pixel_reset_b 1k
vrow row_source 0 {vpix}
rrow row_source row 1k
xpixel col fd_step vpix pixel_reset_b row 0 pixel
xpixel_ref colref fd_ref vpix pixel_reset_b row 0 pixel
rstep_ref fd_ref 0 10k

* Photon steps
* Even conversions see the column fall by about 1 mV and odd ones see it rise by as much, so the
* measured window holds signal of both signs.
vstep_even step_mid 0 pulse(0 {-column_step/pixel_gain} {first_conversion + half_tick} 2n 2n
+ {7*half_tick - 2n} {2*period})
vstep_odd step_source step_mid pulse(0 {column_step/pixel_gain} {first_conversion + period + half_tick}
+ 2n 2n {7*half_tick - 2n} {2*period})
rstep step_source fd_step 10k

* Clock, reset and bypass code 32
* rst_n is released before the first rising edge at 50 ns, so the count starts at the third
* edge (first_conversion).
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n {half_tick - 1n} {period/8})
rclock clock_source clock 1k
vreset reset_source 0 pwl(0 0 20n 0 22n {vdd})
rreset reset_source reset_n 1k
vtie tie_high 0 {vdd}
rbypass tie_high bypass 10k
rcode5 tie_high code_in5 10k
rcode4 code_in4 0 10k
rcode3 code_in3 0 10k
rcode2 code_in2 0 10k
rcode1 code_in1 0 10k
rcode0 code_in0 0 10k

* Column logic as extracted from its routed layout, on its own supply
xlogic clock reset_n dout bypass code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ rst1 rst2 rst3 rst4 pre1 pre2 pre3 pre4 rel1 rel2 rel3 rel4 frz1 frz2 frz3 frz4 sh1 sh2 sh3
+ strobe_in inhold_in step_in trim0 trim1 trim2 trim3 trim4 trim5 half cal_busy cal_done
+ vdd_logic 0 column_logic

* Column under test
xcolumn vdd 0 col colref vpre vtrim_lo vtrim_hi
+ frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in trim5 trim4 trim3 trim2 trim1 trim0 half dout column

* Use the KLU solver
.option klu

* Bench values for the control script
.csparam supply = {vdd}
.csparam level_pre = {vdd/2}
.csparam level_lo = {vdd/2 - trim_span/2}
.csparam level_hi = {vdd/2 + trim_span/2}
.csparam t_first = {first_conversion}
.csparam t_period = {period}
.csparam t_half = {half_tick}
.csparam conversions = 2

.control
set num_threads=1
save i(vdd) i(vlogic) i(vpre) i(vtrim_lo) i(vtrim_hi) i(vclock) v(strobe_in) v(dout)
+ v(col) v(colref) v(cal_done) v(trim5) v(trim0)

* Run a warm-up conversion and one measured conversion
* Every stage has been reset once by half-tick 12 of the warm-up conversion, so the window runs
* from the middle of that half-tick to the same point of the next conversion. Only one conversion
* is measured, because each costs about 2 minutes of CPU at tt. Windows whose steps have opposite
* signs differ by about 2%.
echo "power: simulating the column and its logic to the end of the window"
let t_start = t_first + 12.5 * t_half
let t_stop = t_start + t_period
tran 2n $&t_stop
rusage totiter
rusage space
let timepoints = length(time)

* Check that the logic runs the phase table from the expected edge
echo "power: checking the phase table and the bypass code"
let threshold = supply / 2
let k = 0
while k le 1
  let t_expected = t_first + k * t_period
  let t_from = t_expected - t_half
  meas tran strobe_rise when v(strobe_in)=$&threshold rise=1 td=$&t_from
  let late_ns = (strobe_rise - t_expected) * 1e9
  if abs(late_ns) gt 5
    echo "power: strobe of conversion $&k is $&late_ns ns from its clock edge"
    quit 1
  end
  let k = k + 1
end
meas tran code_msb find v(trim5) at=$&t_stop
meas tran code_lsb find v(trim0) at=$&t_stop
meas tran done_level find v(cal_done) at=$&t_stop
if code_msb lt threshold or code_lsb gt threshold or done_level lt threshold
  echo "power: the logic is not in bypass at code 32"
  quit 1
end

* Integrate each source over the window
echo "power: integrating the sources"
meas tran charge_analog integ i(vdd) from=$&t_start to=$&t_stop
meas tran charge_logic integ i(vlogic) from=$&t_start to=$&t_stop
meas tran charge_pre integ i(vpre) from=$&t_start to=$&t_stop
meas tran charge_lo integ i(vtrim_lo) from=$&t_start to=$&t_stop
meas tran charge_hi integ i(vtrim_hi) from=$&t_start to=$&t_stop

* Add up the charge of eight rising clock edges
* The clock is counted apart from power_uw, as the charge that its source delivers while high
* times vdd, which is what a clock buffer on vdd would draw.
let sum_clock = 0
let edge = 6
while edge lt 14
  let t_from = t_first + 2 * edge * t_half - 10e-9
  let t_to = t_from + t_half
  meas tran charge_clock integ i(vclock) from=$&t_from to=$&t_to
  let sum_clock = sum_clock - charge_clock
  let edge = edge + 1
end

* Convert to power and energy per conversion
let scale = 1e6 / t_period
let analog_power_uw = -supply * charge_analog * scale
let logic_power_uw = -supply * charge_logic * scale
let vpre_power_uw = -level_pre * charge_pre * scale
let trim_power_uw = -(level_lo * charge_lo + level_hi * charge_hi) * scale
let power_uw = analog_power_uw + logic_power_uw + vpre_power_uw + trim_power_uw

* Split the column's share in reset
* The logic holds every switch idle in reset and the CTA draws nothing, so the column's vdd current
* just before the first clock edge at 50 ns is the bias generator's plus leakage. It is read there
* rather than at the operating point, whose comparator latch can draw tens of uA until the transient
* resolves it.
meas tran idle_current find i(vdd) at=49n
let static_power_uw = -1e6 * supply * idle_current
let switching_power_uw = analog_power_uw - static_power_uw
let vpre_energy_pj = -1e12 * level_pre * charge_pre
let vpre_charge_pc = -1e12 * charge_pre
let trim_energy_pj = -1e12 * (level_lo * charge_lo + level_hi * charge_hi)
let clock_power_uw = supply * sum_clock * scale
let logic_and_clock_uw = logic_power_uw + clock_power_uw

* Read the warm-up conversion's decision and step
* Its column falls by about 1 mV, and the decision shows on dout from half-tick 2 of the next
* conversion.
let t_read = t_first + t_period + 12 * t_half
meas tran decision find v(dout) at=$&t_read
let column_diff = v(colref) - v(col)
let t_before = t_first + 100e-9
let t_after = t_first + 7 * t_half - 10e-9
meas tran level_before find column_diff at=$&t_before
meas tran level_after find column_diff at=$&t_after
let column_step_uv = 1e6 * (level_after - level_before)

echo "power_uw = $&power_uw"
echo "analog_power_uw = $&analog_power_uw"
echo "static_power_uw = $&static_power_uw"
echo "switching_power_uw = $&switching_power_uw"
echo "logic_power_uw = $&logic_power_uw"
echo "vpre_power_uw = $&vpre_power_uw"
echo "trim_power_uw = $&trim_power_uw"
echo "vpre_energy_pj = $&vpre_energy_pj"
echo "vpre_charge_pc = $&vpre_charge_pc"
echo "trim_energy_pj = $&trim_energy_pj"
echo "clock_power_uw = $&clock_power_uw"
echo "logic_and_clock_uw = $&logic_and_clock_uw"
echo "decision = $&decision"
echo "column_step_uv = $&column_step_uv"
echo "timepoints = $&timepoints"
echo "conversions = $&conversions"

* Print the CPU time of all analyses
rusage time
.endc

.end
