* Bench phases: the column logic's half-tick levels from pulse sources

* The sources follow the sequencer's table from the conversion that starts at first. A level that
* wraps past half-tick 15 starts low in the first conversion, which a bench treats as warm-up.
.subckt phases frz1 rst1 pre1 rel1 sh1 frz2 rst2 pre2 rel2 sh2 frz3
+ rst3 pre3 rel3 sh3 frz4 rst4 pre4 rel4 strobe_in inhold_in step_in vss
+ level=1.8 first=0 half_tick=125n edge=0.5n source=2k

vfrz1 frz1_source vss pulse(0 {level} {first + 7*half_tick} {edge} {edge} {5*half_tick - edge} {16*half_tick})
rfrz1 frz1_source frz1 {source}
vrst1 rst1_source vss pulse(0 {level} {first + 11*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rrst1 rst1_source rst1 {source}
vpre1 pre1_source vss pulse(0 {level} {first + 12*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rpre1 pre1_source pre1 {source}
vrel1 rel1_source vss pulse(0 {level} {first + 1*half_tick} {edge} {edge} {10*half_tick - edge} {16*half_tick})
rrel1 rel1_source rel1 {source}
vsh1 sh1_source vss pulse(0 {level} {first + 8*half_tick} {edge} {edge} {3*half_tick - edge} {16*half_tick})
rsh1 sh1_source sh1 {source}
vfrz2 frz2_source vss pulse(0 {level} {first + 10*half_tick} {edge} {edge} {13*half_tick - edge} {16*half_tick})
rfrz2 frz2_source frz2 {source}
vrst2 rst2_source vss pulse(0 {level} {first + 6*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rrst2 rst2_source rst2 {source}
vpre2 pre2_source vss pulse(0 {level} {first + 7*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rpre2 pre2_source pre2 {source}
vrel2 rel2_source vss pulse(0 {level} {first + 8*half_tick} {edge} {edge} {14*half_tick - edge} {16*half_tick})
rrel2 rel2_source rel2 {source}
vsh2 sh2_source vss pulse(0 {level} {first + 11*half_tick} {edge} {edge} {11*half_tick - edge} {16*half_tick})
rsh2 sh2_source sh2 {source}
vfrz3 frz3_source vss pulse(0 {level} {first + 13*half_tick} {edge} {edge} {13*half_tick - edge} {16*half_tick})
rfrz3 frz3_source frz3 {source}
vrst3 rst3_source vss pulse(0 {level} {first + 9*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rrst3 rst3_source rst3 {source}
vpre3 pre3_source vss pulse(0 {level} {first + 10*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rpre3 pre3_source pre3 {source}
vrel3 rel3_source vss pulse(0 {level} {first + 11*half_tick} {edge} {edge} {14*half_tick - edge} {16*half_tick})
rrel3 rel3_source rel3 {source}
vsh3 sh3_source vss pulse(0 {level} {first + 14*half_tick} {edge} {edge} {11*half_tick - edge} {16*half_tick})
rsh3 sh3_source sh3 {source}
vfrz4 frz4_source vss pulse(0 {level} {first + 0*half_tick} {edge} {edge} {13*half_tick - edge} {16*half_tick})
rfrz4 frz4_source frz4 {source}
vrst4 rst4_source vss pulse(0 {level} {first + 12*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rrst4 rst4_source rst4 {source}
vpre4 pre4_source vss pulse(0 {level} {first + 13*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rpre4 pre4_source pre4 {source}
vrel4 rel4_source vss pulse(0 {level} {first + 14*half_tick} {edge} {edge} {14*half_tick - edge} {16*half_tick})
rrel4 rel4_source rel4 {source}
vstrobe_in strobe_in_source vss pulse(0 {level} {first + 0*half_tick} {edge} {edge} {12*half_tick - edge} {16*half_tick})
rstrobe_in strobe_in_source strobe_in {source}
vinhold_in inhold_in_source vss pulse(0 {level} {first + 11*half_tick} {edge} {edge} {1*half_tick - edge} {16*half_tick})
rinhold_in inhold_in_source inhold_in {source}
vstep_in step_in_source vss pulse(0 {level} {first + 1*half_tick} {edge} {edge} {8*half_tick - edge} {16*half_tick})
rstep_in step_in_source step_in {source}
.ends phases
