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
L 4 -80 270 80 270 {}
L 4 -80 -10 -80 270 {}
L 4 80 -10 80 270 {}
B 5 -102.5 7.5 -97.5 12.5 {name=frz dir=in}
L 4 -100 10 -80 10 {}
T {frz} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rst dir=in}
L 4 -100 30 -80 30 {}
T {rst} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pre dir=in}
L 4 -100 50 -80 50 {}
T {pre} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=rel dir=in}
L 4 -100 70 -80 70 {}
T {rel} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=sh dir=in}
L 4 -100 90 -80 90 {}
T {sh} -75 84 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=reset dir=out}
L 4 100 10 80 10 {}
T {reset} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=reset_b dir=out}
L 4 100 30 80 30 {}
T {reset_b} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=hold dir=out}
L 4 100 50 80 50 {}
T {hold} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=hold_b dir=out}
L 4 100 70 80 70 {}
T {hold_b} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=release dir=out}
L 4 100 90 80 90 {}
T {release} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=release_b dir=out}
L 4 100 110 80 110 {}
T {release_b} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=freeze dir=out}
L 4 100 130 80 130 {}
T {freeze} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=freeze_b dir=out}
L 4 100 150 80 150 {}
T {freeze_b} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=short dir=out}
L 4 100 170 80 170 {}
T {short} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=short_b dir=out}
L 4 100 190 80 190 {}
T {short_b} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=park dir=out}
L 4 100 210 80 210 {}
T {park} 75 204 0 1 0.2 0.2 {}
B 5 97.5 227.5 102.5 232.5 {name=vdd dir=inout}
L 4 100 230 80 230 {}
T {vdd} 75 224 0 1 0.2 0.2 {}
B 5 97.5 247.5 102.5 252.5 {name=vss dir=inout}
L 4 100 250 80 250 {}
T {vss} 75 244 0 1 0.2 0.2 {}
T {@symname} -40 280 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
