Noise referral with a known answer

* A column drives x through Cb, and x drives the gate g through Cc. The input hold on x opens at
* 0.1 us, the gate hold on g at 0.2 us, and a sample of g taken at 0.4 us is subtracted with weight k,
* so three quarters of what g holds at 0.4 us is stored. Stage 2 samples stage 1 onto y at 0.85 us.
* The column falls by 1 mV at 0.5 us in conversion 4. Every element is ideal, so the referred kT/C
* of each hold is known by hand, and noise_figures.py must find it from this deck's table.

.param period = 1u
.param cb = 1p
.param cx = 1p
.param cc = 0.2p
.param cg = 0.05p
.param cy = 0.1p
.param gain1 = 10
.param gain2 = 4
.param stored = 0.75
.param hold_level = 0.65
.param rest = 0.9
.param width = 1n
.param ramp = 0.1n
.param settle = 1.5n
.param read_after = 3n
.param q_input = 2.2f
.param q_gate = 0.23f
.param q_release = 0.1f

.model hold sw vt=0.5 vh=0.2 ron=10 roff=1e12

* Column, stiff, falling by 1 mV in conversion 4
vcol col 0 pwl(0 {rest} {4*period + 0.5u} {rest} {4*period + 0.5u + 1n} {rest - 1m}
+ {4*period + 0.97u} {rest - 1m} {4*period + 0.97u + 1n} {rest})
vcolref colref 0 {rest}
vinn inn 0 {rest}
vrest rest 0 {rest}
vhold_level hold_level 0 {hold_level}

* Input node and its hold
cb col x {cb}
cx x 0 {cx}
vinput_hold input_hold 0 pulse(0 1 0 1n 1n {0.1u - 1n} {period})
sinput x rest input_hold 0 hold

* Gate and its hold
cc x g {cc}
cg g 0 {cg}
vgate_hold gate_hold 0 pulse(0 1 20n 1n 1n {0.18u - 1n} {period})
sgate g hold_level gate_hold 0 hold

* Stage 1, storing k of its gate at 0.4 us
egate_copy gate_copy 0 g 0 1
vstore store 0 pulse(0 1 20n 1n 1n {0.38u - 1n} {period})
sstore gate_copy z store 0 hold
cz z 0 1p
bstage1 stage1_out 0 v = {gain1} * (v(g) - {stored} * v(z)) - {gain1 * (1 - stored) * hold_level}

* Stage 2, sampling stage 1 at 0.85 us
vsample sample 0 pulse(0 1 20n 1n 1n {0.83u - 1n} {period})
ssample stage1_out y sample 0 hold
cy y 0 {cy}
bstage2 stage2_out 0 v = {gain2} * v(y)

* Test charges after each hold opens, with zero corners in the reference conversions 0 and 3
igate 0 g pwl(0 0 {0.2u + settle} 0 {0.2u + settle + ramp} 0 {0.2u + settle + width} 0
+ {period + 0.2u + settle} 0 {period + 0.2u + settle + ramp} {q_gate/(width - ramp)}
+ {period + 0.2u + settle + width - ramp} {q_gate/(width - ramp)} {period + 0.2u + settle + width} 0
+ {3*period + 0.2u + settle} 0 {3*period + 0.2u + settle + ramp} 0 {3*period + 0.2u + settle + width} 0)
irelease 0 y pwl(0 0 {0.85u + settle} 0 {0.85u + settle + ramp} 0 {0.85u + settle + width} 0
+ {period + 0.85u + settle} 0 {period + 0.85u + settle + ramp} {q_release/(width - ramp)}
+ {period + 0.85u + settle + width - ramp} {q_release/(width - ramp)} {period + 0.85u + settle + width} 0
+ {3*period + 0.85u + settle} 0 {3*period + 0.85u + settle + ramp} 0 {3*period + 0.85u + settle + width} 0)
iinput 0 x pwl(0 0 {0.1u + settle} 0 {0.1u + settle + ramp} 0 {0.1u + settle + width} 0
+ {2*period + 0.1u + settle} 0 {2*period + 0.1u + settle + ramp} {q_input/(width - ramp)}
+ {2*period + 0.1u + settle + width - ramp} {q_input/(width - ramp)} {2*period + 0.1u + settle + width} 0
+ {3*period + 0.1u + settle} 0 {3*period + 0.1u + settle + ramp} 0 {3*period + 0.1u + settle + width} 0)

bkelvin kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1meg

.csparam t_period = {period}
.csparam t_settle = {settle}
.csparam pulse_width = {width}
.csparam read_after = {read_after}
.csparam q_input = {q_input}
.csparam q_gate = {q_gate}
.csparam q_release = {q_release}

.control
set num_threads=1
echo "referral case: running five conversions"
tran 0.5n 5u
let kelvin_k = v(kelvin)[0]
echo "kelvin $&kelvin_k" > noise_table.txt

* Read each conversion
let column_wave = v(colref) - v(col)
let input_wave = v(inn) - v(x)
let conversion = 0
while conversion lt 5
  let start = conversion * t_period
  let t_d1 = start + 0.8u
  let t_d2 = start + 0.95u
  let t_before = start + 0.45u
  let t_after = start + 0.75u
  let d1 = 1e99
  let d2 = 1e99
  let column_before = 1e99
  let column_after = 1e99
  let input_before = 1e99
  let input_after = 1e99
  meas tran d1 find v(stage1_out) at=$&t_d1
  meas tran d2 find v(stage2_out) at=$&t_d2
  meas tran column_before find column_wave at=$&t_before
  meas tran column_after find column_wave at=$&t_after
  meas tran input_before find input_wave at=$&t_before
  meas tran input_after find input_wave at=$&t_after
  echo "conversion $&conversion $&d1 $&d2 $&d2 $&d2 $&column_before $&column_after $&input_before $&input_after" >> noise_table.txt
  let conversion = conversion + 1
end
echo "reference 0" >> noise_table.txt
echo "reference 3" >> noise_table.txt
echo "signal 4" >> noise_table.txt

* Read each test node across its pulse, against conversions 0 and 3
set names = ( gate1n release2 input )
let conversions = vector(3)
let conversions[0] = 1
let conversions[1] = 1
let conversions[2] = 2
let opens = vector(3)
let opens[0] = 0.2u
let opens[1] = 0.85u
let opens[2] = 0.1u
let charges = vector(3)
let charges[0] = q_gate
let charges[1] = q_release
let charges[2] = q_input
let stages = vector(3) * 0 + 1
let stages[1] = 2
let term = 0
foreach node g y x
  let t_first_reference = opens[term] + t_settle
  let t_last_reference = 3 * t_period + t_first_reference
  let t_test = conversions[term] * t_period + t_first_reference
  let t_test_end = t_test + pulse_width + read_after
  let t_first_reference_end = t_first_reference + pulse_width + read_after
  let t_last_reference_end = t_last_reference + pulse_width + read_after
  let test_before = 1e99
  let test_after = 1e99
  let first_before = 1e99
  let first_after = 1e99
  let last_before = 1e99
  let last_after = 1e99
  meas tran test_before find v($node) at=$&t_test
  meas tran test_after find v($node) at=$&t_test_end
  meas tran first_before find v($node) at=$&t_first_reference
  meas tran first_after find v($node) at=$&t_first_reference_end
  meas tran last_before find v($node) at=$&t_last_reference
  meas tran last_after find v($node) at=$&t_last_reference_end
  let jump = test_after - test_before
  let first_jump = first_after - first_before
  let last_jump = last_after - last_before
  let index = conversions[term]
  let charge = charges[term]
  let stage = stages[term]
  let position = term + 1
  set name = $names[$&position]
  echo "charge $name $&index $&stage 1 $&charge $&jump $&first_jump $&last_jump" >> noise_table.txt
  let term = term + 1
end
echo "referral case: table written"
.endc

.end
