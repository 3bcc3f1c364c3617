* CTA cascade

.subckt cascade inp inn outp outn vbn vbp vpre vbn_park vbp_park
+ reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b park1
+ reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b park2
+ reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b park3
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b park4
+ vdd vss

* stage 1, Ct 1.5 pF per device
* The devices are wide so that they reach subthreshold early in the 580 ns precharge and store
* their thresholds. The small Ct shortens that time further, saves precharge power and keeps the
* cascade gain at ss_cold within the offset bench's 400 V/V. Its gate holds are twice the usual
* width so that the gates settle before the holds open, behind a 100 fF Cc.
* The release and short switches are wide because they must move the outputs near mid-rail at
* 1.62 V and -40 C, where a 1 um switch is above 400 kOhm.
* Its outputs carry no pad. The drawn wiring to stage 2, about 55 fF a side, holds stage 1's gain
* near 4.6, which the 5 um pads did on the schematic.
xstage1 inp inn s1p s1n vbn vbp vpre
+ reset1 reset1_b hold1 hold1_b release1 release1_b freeze1 freeze1_b short1 short1_b park1
+ vbn_park vbp_park vdd vss
+ cta wnmos=5 lnmos=0.35 wpmos=10 lpmos=0.35 ct_side=27 cc_side=7 whold=1.68 wswitch=8

* stage 2, Ct 0.65 pF
* Ct is 18 um a side, up from 16, to make up for about 35 fF of drawn wiring on each output.
* W/L near 11 for both devices, so that they reach subthreshold within the half-tick at ss_cold.
* L = 0.35 keeps the NMOS threshold near that of the vbn replica, where a shorter NMOS starts too
* weakly at -40 C, and keeps the PMOS drain-induced barrier lowering from eating the gain. Its
* release switch is doubled to hold the output at vpre against the precharge current at ss_cold.
xstage2 s1p s1n s2p s2n vbn vbp vpre
+ reset2 reset2_b hold2 hold2_b release2 release2_b freeze2 freeze2_b short2 short2_b park2
+ vbn_park vbp_park vdd vss
+ cta wnmos=4 lnmos=0.35 wpmos=4 lpmos=0.35 ct_side=18 cc_side=5.4 whold=0.84 wswitch=4

* stage 3, Ct 0.65 pF
* Half the width of stage 2, because its offset is divided by one more stage gain, and the
* narrower devices save precharge power.
xstage3 s2p s2n s3p s3n vbn vbp vpre
+ reset3 reset3_b hold3 hold3_b release3 release3_b freeze3 freeze3_b short3 short3_b park3
+ vbn_park vbp_park vdd vss
+ cta wnmos=2 lnmos=0.35 wpmos=2 lpmos=0.35 ct_side=18 cc_side=5.4 whold=0.84 wswitch=4

* stage 4, Ct 87 fF against the comparator load
* Ct is 6.6 um a side, up from 5.8, because the drawn outputs add about 10 fF to a load near 25 fF.
xstage4 s3p s3n outp outn vbn vbp vpre
+ reset4 reset4_b hold4 hold4_b release4 release4_b freeze4 freeze4_b short4 short4_b park4
+ vbn_park vbp_park vdd vss
+ cta wnmos=0.42 lnmos=1 wpmos=0.84 lpmos=1 ct_side=6.6 cc_side=5.4 whold=0.84 wswitch=1

.ends cascade
