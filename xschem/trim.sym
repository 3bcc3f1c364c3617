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
L 4 -80 170 80 170 {}
L 4 -80 -10 -80 170 {}
L 4 80 -10 80 170 {}
B 5 97.5 7.5 102.5 12.5 {name=inp dir=inout}
L 4 100 10 80 10 {}
T {inp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=inn dir=inout}
L 4 100 30 80 30 {}
T {inn} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vtrim_lo dir=inout}
L 4 100 50 80 50 {}
T {vtrim_lo} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vtrim_hi dir=inout}
L 4 100 70 80 70 {}
T {vtrim_hi} 75 64 0 1 0.2 0.2 {}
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
B 5 97.5 87.5 102.5 92.5 {name=vdd dir=inout}
L 4 100 90 80 90 {}
T {vdd} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=vss dir=inout}
L 4 100 110 80 110 {}
T {vss} 75 104 0 1 0.2 0.2 {}
T {@symname} -40 180 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
