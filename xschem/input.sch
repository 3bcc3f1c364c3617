v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=colref}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vpre}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=hold}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=hold_b}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {Input block} -400 -350 0 0 0.2 0.2 {}
T {blocking capacitors, top plate on the floating node} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CB[1:0] model=cap_mim_m3_1 W=cbw L=cbw MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=inp,inn}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 sig_type=std_logic lab=col,colref}
T {1.5 pF} 60 -170 0 0 0.2 0.2 {}
T {vpre holds} 0 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MH[1:0]
L=0.15
W=wn
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 2 0 {name=l3 sig_type=std_logic lab=inp,inn}
C {devices/lab_pin.sym} -20 150 0 0 {name=l4 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 180 2 0 {name=l5 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 20 150 2 0 {name=l6 sig_type=std_logic lab=vss}
T {wide for 1.62 V, where the pfet is off at vpre} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MHb[1:0]
L=0.15
W=wp
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 120 2 0 {name=l7 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 280 150 0 0 {name=l8 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 320 180 2 0 {name=l9 sig_type=std_logic lab=inp,inn}
C {devices/lab_pin.sym} 320 150 2 0 {name=l10 sig_type=std_logic lab=vdd}
