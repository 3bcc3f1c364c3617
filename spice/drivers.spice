* Switch drivers

.subckt drivers frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3 rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4
+ strobe_in inhold_in step_in
+ reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b
+ reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b
+ reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b
+ park1 park2 park3 park4 strobe inhold inhold_b step vdd vss

* drive stages 1 to 3
xstage1 frz1 rst1 pre1 rel1 sh1 reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b
+ park1 vdd vss stage_driver
xstage2 frz2 rst2 pre2 rel2 sh2 reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b
+ park2 vdd vss stage_driver
xstage3 frz3 rst3 pre3 rel3 sh3 reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b
+ park3 vdd vss stage_driver

* drive stage 4, never shorted
xstage4 frz4 rst4 pre4 rel4 vss reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b
+ park4 vdd vss stage_driver

* gate the strobe with freeze4, buffer the input hold and delay the trim step
* The strobe is strobe_in AND freeze4, so it cannot rise before stage 4 is frozen. The step rises
* about 25 ns late at tt and falls without delay.
xcolumn freeze4 strobe_in inhold_in step_in strobe inhold inhold_b step vdd vss column_driver
.ends drivers
