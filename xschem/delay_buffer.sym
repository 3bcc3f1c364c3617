v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname res_length=@res_length cap_side=@cap_side"
template="name=x1 res_length=100 cap_side=5"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
B 5 -102.5 7.5 -97.5 12.5 {name=a dir=in}
L 4 -100 10 -80 10 {}
T {a} -75 4 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=y dir=out}
L 4 100 10 80 10 {}
T {y} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=y_b dir=out}
L 4 100 30 80 30 {}
T {y_b} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
L 4 100 50 80 50 {}
T {vdd} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
L 4 100 70 80 70 {}
T {vss} 75 64 0 1 0.2 0.2 {}
T {@symname} -40 100 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
