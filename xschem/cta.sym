v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wnmos=@wnmos lnmos=@lnmos wpmos=@wpmos lpmos=@lpmos ct_side=@ct_side cc_side=@cc_side whold=@whold wswitch=@wswitch"
template="name=x1 wnmos=2 lnmos=0.35 wpmos=4 lpmos=0.35 ct_side=50 cc_side=7 whold=0.84 wswitch=2"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 400 -100 400 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
L 4 -120 40 -100 40 {}
T {vbn} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbp dir=in}
L 4 -120 60 -100 60 {}
T {vbp} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vpre dir=in}
L 4 -120 80 -100 80 {}
T {vpre} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=reset dir=in}
L 4 -120 100 -100 100 {}
T {reset} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=reset_b dir=in}
L 4 -120 120 -100 120 {}
T {reset_b} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=hold dir=in}
L 4 -120 140 -100 140 {}
T {hold} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=hold_b dir=in}
L 4 -120 160 -100 160 {}
T {hold_b} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=release dir=in}
L 4 -120 180 -100 180 {}
T {release} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=release_b dir=in}
L 4 -120 200 -100 200 {}
T {release_b} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=freeze dir=in}
L 4 -120 220 -100 220 {}
T {freeze} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=freeze_b dir=in}
L 4 -120 240 -100 240 {}
T {freeze_b} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=short dir=in}
L 4 -120 260 -100 260 {}
T {short} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=short_b dir=in}
L 4 -120 280 -100 280 {}
T {short_b} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=park dir=in}
L 4 -120 300 -100 300 {}
T {park} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=vbn_park dir=in}
L 4 -120 320 -100 320 {}
T {vbn_park} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=vbp_park dir=in}
L 4 -120 340 -100 340 {}
T {vbp_park} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=vdd dir=inout}
L 4 -120 360 -100 360 {}
T {vdd} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=vss dir=inout}
L 4 -120 380 -100 380 {}
T {vss} -95 374 0 0 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 -70 0 0 0.3 0.3 {}
