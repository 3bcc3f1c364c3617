v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vsink}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcasc}
T {Column sink} -400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MC
L=1
W=4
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
C {devices/lab_pin.sym} 20 -130 2 0 {name=l1 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {low overdrive, keeps the drain headroom} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MS[3:0]
L=4
W=0.5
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
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 20 130 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {about 0.3 V overdrive, low gm per uA} 60 80 0 0 0.2 0.2 {}
