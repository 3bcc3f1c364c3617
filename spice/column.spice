* Lodix column

.subckt column vdd vss col colref vpre vtrim_lo vtrim_hi frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2
+ sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4 strobe_in inhold_in step_in code5 code4 code3
+ code2 code1 code0 half dout

* bias generator and the two column sinks
* The vbp replicas are drawn as units of wbp/4, one for vbp and three for its park copy, at L 1.8 so
* that vbp sits where the single 4 um replica at L 1 put it before the park copy took the gates' charge.
xbias vdd vss vsink vcasc vbn vbp vbn_park vbp_park bias wbn=0.42 lbn=10 wbp=4 lbp=1.8
xsink col vss vsink vcasc column_sink
xsink_ref colref vss vsink vcasc column_sink

* blocking capacitors and input holds
xinput col colref inp inn vpre inhold inhold_b vdd vss input

* switch drivers
xdrivers frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b
+ short1 short1_b reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2
+ short2_b reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b
+ park1 park2 park3 park4 strobe inhold inhold_b step vdd vss drivers

* trim drivers, beside the strip
xtrim_driver code5 code4 code3 code2 code1 code0 half step on5 on4 on3 on2 on1 on0 off5 off4 off3 off2
+ off1 off0 half_on half_off step_b vdd vss trim_driver

* strip
xstrip inp inn vbn vbp vpre vbn_park vbp_park vtrim_lo vtrim_hi on5 on4 on3 on2 on1 on0 off5 off4 off3 off2 off1 off0
+ half_on half_off step step_b reset1
+ reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b reset2 reset2_b hold2
+ hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b reset3 reset3_b hold3 hold3_b
+ release3 release3_b freeze3 freeze3_b short3 short3_b reset4 reset4_b hold4 hold4_b release4
+ release4_b freeze4 freeze4_b short4 short4_b park1 park2 park3 park4 strobe dout vdd vss strip

* estimated wiring outside the drawn strip
* Each stage's vbn, vbp, vpre and park lines are joined beside the strip by a route of about 250 um, near
* 0.1 fF/um, which the strip's extraction does not hold.
cwire_vbn vbn vss 25f
cwire_vbp vbp vss 25f
cwire_vpre vpre vss 25f
cwire_vbn_park vbn_park vss 25f
cwire_vbp_park vbp_park vss 25f
.ends column
