v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC delay buffer} -400 -320 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=y}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=y_b}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIp
L=0.25
W=1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {small, drives only the RC} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MIn
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R1
W=0.35
L='res_length'
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l9 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 520 30 2 0 {name=l10 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 500 0 2 0 {name=l11 sig_type=std_logic lab=vss}
T {sets the delay with XC1} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1 model=cap_mim_m3_1 W='cap_side' L='cap_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 2 0 {name=l12 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 780 30 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MSp
L=2
W=0.42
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
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l15 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l16 sig_type=std_logic lab=y_late}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {long L, low crowbar on the slow ramp} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MSn
L=2
W=0.42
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
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l18 sig_type=std_logic lab=y_late}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l19 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MBp
L=0.25
W=1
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
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 0 2 0 {name=l23 sig_type=std_logic lab=y_late}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l24 sig_type=std_logic lab=y_b}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {drives 30 fF} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MBn
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l26 sig_type=std_logic lab=y_b}
C {devices/lab_pin.sym} 1800 0 2 0 {name=l27 sig_type=std_logic lab=y_late}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MOp
L=0.25
W=1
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 2 0 {name=l31 sig_type=std_logic lab=y_b}
C {devices/lab_pin.sym} 20 250 0 0 {name=l32 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {drives 30 fF} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MOn
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 280 190 0 0 {name=l34 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 240 220 2 0 {name=l35 sig_type=std_logic lab=y_b}
C {devices/lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 220 0 0 {name=l37 sig_type=std_logic lab=vss}
