v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 310 80 310 {}
L 4 -80 -10 -80 310 {}
L 4 80 -10 80 310 {}
B 5 -102.5 7.5 -97.5 12.5 {name=code5 dir=in}
L 4 -100 10 -80 10 {}
T {code5} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=code4 dir=in}
L 4 -100 30 -80 30 {}
T {code4} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=code3 dir=in}
L 4 -100 50 -80 50 {}
T {code3} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=code2 dir=in}
L 4 -100 70 -80 70 {}
T {code2} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=code1 dir=in}
L 4 -100 90 -80 90 {}
T {code1} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=code0 dir=in}
L 4 -100 110 -80 110 {}
T {code0} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=half dir=in}
L 4 -100 130 -80 130 {}
T {half} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=step dir=in}
L 4 -100 150 -80 150 {}
T {step} -75 144 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=on5 dir=out}
L 4 100 10 80 10 {}
T {on5} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=on4 dir=out}
L 4 100 30 80 30 {}
T {on4} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=on3 dir=out}
L 4 100 50 80 50 {}
T {on3} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=on2 dir=out}
L 4 100 70 80 70 {}
T {on2} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=on1 dir=out}
L 4 100 90 80 90 {}
T {on1} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=on0 dir=out}
L 4 100 110 80 110 {}
T {on0} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=off5 dir=out}
L 4 100 130 80 130 {}
T {off5} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=off4 dir=out}
L 4 100 150 80 150 {}
T {off4} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=off3 dir=out}
L 4 100 170 80 170 {}
T {off3} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=off2 dir=out}
L 4 100 190 80 190 {}
T {off2} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=off1 dir=out}
L 4 100 210 80 210 {}
T {off1} 75 204 0 1 0.2 0.2 {}
B 5 97.5 227.5 102.5 232.5 {name=off0 dir=out}
L 4 100 230 80 230 {}
T {off0} 75 224 0 1 0.2 0.2 {}
B 5 97.5 247.5 102.5 252.5 {name=half_on dir=out}
L 4 100 250 80 250 {}
T {half_on} 75 244 0 1 0.2 0.2 {}
B 5 97.5 267.5 102.5 272.5 {name=half_off dir=out}
L 4 100 270 80 270 {}
T {half_off} 75 264 0 1 0.2 0.2 {}
B 5 97.5 287.5 102.5 292.5 {name=step_b dir=out}
L 4 100 290 80 290 {}
T {step_b} 75 284 0 1 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=vdd dir=inout}
L 4 -100 170 -80 170 {}
T {vdd} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=vss dir=inout}
L 4 -100 190 -80 190 {}
T {vss} -75 184 0 0 0.2 0.2 {}
T {@symname} -40 320 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
