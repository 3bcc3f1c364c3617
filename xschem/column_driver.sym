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
L 4 -80 110 80 110 {}
L 4 -80 -10 -80 110 {}
L 4 80 -10 80 110 {}
B 5 -102.5 7.5 -97.5 12.5 {name=freeze4 dir=in}
L 4 -100 10 -80 10 {}
T {freeze4} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=strobe_in dir=in}
L 4 -100 30 -80 30 {}
T {strobe_in} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=inhold_in dir=in}
L 4 -100 50 -80 50 {}
T {inhold_in} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=step_in dir=in}
L 4 -100 70 -80 70 {}
T {step_in} -75 64 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=strobe dir=out}
L 4 100 10 80 10 {}
T {strobe} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=inhold dir=out}
L 4 100 30 80 30 {}
T {inhold} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=inhold_b dir=out}
L 4 100 50 80 50 {}
T {inhold_b} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=step dir=out}
L 4 100 70 80 70 {}
T {step} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vdd dir=inout}
L 4 100 90 80 90 {}
T {vdd} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=vss dir=inout}
L 4 100 110 80 110 {}
T {vss} 75 104 0 1 0.2 0.2 {}
T {@symname} -40 120 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
