* Lodix column strip

.subckt strip inp inn vbn vbp vpre vbn_park vbp_park vtrim_lo vtrim_hi on5 on4 on3 on2 on1 on0 off5 off4 off3 off2 off1 off0
+ half_on half_off step step_b
+ reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b reset2
+ reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b reset3 reset3_b hold3
+ hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b reset4 reset4_b hold4 hold4_b
+ release4 release4_b freeze4 freeze4_b short4 short4_b park1 park2 park3 park4 strobe dout vdd vss

* cascade
xcascade inp inn outp outn vbn vbp vpre vbn_park vbp_park
+ reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b park1
+ reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b park2
+ reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b park3
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b park4
+ vdd vss cascade

* latch comparator on the last stage
xcomparator outp outn strobe dout vdd vss comparator

* trim array on the first stage's inputs
xtrim inp inn vtrim_lo vtrim_hi on5 on4 on3 on2 on1 on0 off5 off4 off3 off2 off1 off0 half_on half_off
+ step step_b vdd vss trim

.ends strip
