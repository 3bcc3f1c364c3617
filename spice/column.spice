* Lodix column

.subckt column vdd vss col colref vpre vtrim_lo vtrim_hi frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2
+ sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4 strobe_in inhold_in step_in code5 code4 code3
+ code2 code1 code0 half dout

* bias generator and the two column sinks
* The vbp replica is 4 um wide, which lifts vbp by about 25 mV and trims the PMOS precharge charge
* of the wider transfer devices.
xbias vdd vss vsink vcasc vbn vbp bias wbn=0.42 lbn=10 wbp=4 lbp=1
xsink col vss vsink vcasc column_sink
xsink_ref colref vss vsink vcasc column_sink

* blocking capacitors and input holds
xinput col colref inp inn vpre inhold inhold_b vdd vss input

* switch drivers
xdrivers frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b
+ short1 short1_b reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2
+ short2_b reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b strobe inhold
+ inhold_b step vdd vss drivers

* trim drivers, beside the strip
xtrim_driver code5 code4 code3 code2 code1 code0 half step on5 on4 on3 on2 on1 on0 off5 off4 off3 off2
+ off1 off0 half_on half_off step_b vdd vss trim_driver

* strip
xstrip inp inn vbn vbp vpre vtrim_lo vtrim_hi on5 on4 on3 on2 on1 on0 off5 off4 off3 off2 off1 off0
+ half_on half_off step step_b reset1
+ reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b reset2 reset2_b hold2
+ hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b reset3 reset3_b hold3 hold3_b
+ release3 release3_b freeze3 freeze3_b short3 short3_b reset4 reset4_b hold4 hold4_b release4
+ release4_b freeze4 freeze4_b short4 short4_b strobe dout vdd vss strip

* estimated wiring, replaced by extraction once the strip is drawn
* The control lines run the 350 um of the strip, about 0.1 fF/um.
cwire_reset1 reset1 vss 35f
cwire_reset1_b reset1_b vss 35f
cwire_hold1 hold1 vss 35f
cwire_hold1_b hold1_b vss 35f
cwire_release1 release1 vss 35f
cwire_release1_b release1_b vss 35f
cwire_freeze1 freeze1 vss 35f
cwire_freeze1_b freeze1_b vss 35f
cwire_short1 short1 vss 35f
cwire_short1_b short1_b vss 35f
cwire_reset2 reset2 vss 35f
cwire_reset2_b reset2_b vss 35f
cwire_hold2 hold2 vss 35f
cwire_hold2_b hold2_b vss 35f
cwire_release2 release2 vss 35f
cwire_release2_b release2_b vss 35f
cwire_freeze2 freeze2 vss 35f
cwire_freeze2_b freeze2_b vss 35f
cwire_short2 short2 vss 35f
cwire_short2_b short2_b vss 35f
cwire_reset3 reset3 vss 35f
cwire_reset3_b reset3_b vss 35f
cwire_hold3 hold3 vss 35f
cwire_hold3_b hold3_b vss 35f
cwire_release3 release3 vss 35f
cwire_release3_b release3_b vss 35f
cwire_freeze3 freeze3 vss 35f
cwire_freeze3_b freeze3_b vss 35f
cwire_short3 short3 vss 35f
cwire_short3_b short3_b vss 35f
cwire_reset4 reset4 vss 35f
cwire_reset4_b reset4_b vss 35f
cwire_hold4 hold4 vss 35f
cwire_hold4_b hold4_b vss 35f
cwire_release4 release4 vss 35f
cwire_release4_b release4_b vss 35f
cwire_freeze4 freeze4 vss 35f
cwire_freeze4_b freeze4_b vss 35f
cwire_short4 short4 vss 35f
cwire_short4_b short4_b vss 35f
cwire_strobe strobe vss 35f
cwire_step step vss 35f
cwire_vbn vbn vss 40f
cwire_vbp vbp vss 40f
cwire_inp inp vss 10f
cwire_inn inn vss 10f
.ends column
