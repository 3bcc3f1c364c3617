v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vsink}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vcasc}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vbn_park}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vbp_park}
T {Bias generator} -400 -450 0 0 0.2 0.2 {}
T {beta multiplier core} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1
L=4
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
C {devices/lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {unit mirror, long L for output resistance} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP2
L=4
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
C {devices/lab_pin.sym} 320 -230 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 320 -170 2 0 {name=l7 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=4
W=8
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l9 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion, ratio 1:4} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2[3:0]
L=4
W=8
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
C {devices/lab_pin.sym} 320 -30 2 0 {name=l13 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 30 2 0 {name=l15 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 320 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R[1:4]
W=0.35
L=rseg
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=nr,r[1:3]}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=r[1:3],vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {four serpentine segments in series, length sets the unit current} 640 -20 0 0 0.2 0.2 {}
T {start-up} 0 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MS1
L=20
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
C {devices/lab_pin.sym} 20 220 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l21 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 20 280 2 0 {name=l22 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 20 250 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {weak, nearly off once vsink is up} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MS2
L=4
W=8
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
C {devices/lab_pin.sym} 320 220 2 0 {name=l24 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 280 250 0 0 {name=l25 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 280 2 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 250 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MS3
L=1
W=1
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
C {devices/lab_pin.sym} 620 220 2 0 {name=l28 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 580 250 0 0 {name=l29 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 620 280 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 250 2 0 {name=l31 sig_type=std_logic lab=vss}
T {sink gate replica, 1:32 to column_sink} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP3
L=4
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
C {devices/lab_pin.sym} 20 470 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l33 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 530 2 0 {name=l34 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 20 500 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MR[1:8]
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
C {devices/lab_pin.sym} 320 470 2 0 {name=l36 sig_type=std_logic lab=vsink,ns[1:7]}
C {devices/lab_pin.sym} 280 500 0 0 {name=l37 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 320 530 2 0 {name=l38 sig_type=std_logic lab=ns[1:7],vss}
C {devices/lab_pin.sym} 320 500 2 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=l40 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 800 530 0 0 {name=l41 sig_type=std_logic lab=vss}
T {0.5 pF, filters the replica noise} 860 480 0 0 0.2 0.2 {}
T {cascode gate} 0 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MP4
L=8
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
C {devices/lab_pin.sym} 20 720 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l43 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 780 2 0 {name=l44 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 20 750 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MC1
L=8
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
C {devices/lab_pin.sym} 320 720 2 0 {name=l46 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 280 750 0 0 {name=l47 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 320 780 2 0 {name=l48 sig_type=std_logic lab=cmid}
C {devices/lab_pin.sym} 320 750 2 0 {name=l49 sig_type=std_logic lab=vss}
T {cascode density, 1:64} 360 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MC2
L=2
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
C {devices/lab_pin.sym} 320 920 2 0 {name=l50 sig_type=std_logic lab=cmid}
C {devices/lab_pin.sym} 280 950 0 0 {name=l51 sig_type=std_logic lab=cmid}
C {devices/lab_pin.sym} 320 980 2 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 950 2 0 {name=l53 sig_type=std_logic lab=vss}
T {weak inversion, sets the sink drain level} 360 930 0 0 0.2 0.2 {}
T {vbn replica and follower} 0 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MP5
L=4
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
C {devices/lab_pin.sym} 20 1220 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l55 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 1280 2 0 {name=l56 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 1250 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MB2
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
C {devices/lab_pin.sym} 320 1220 2 0 {name=l58 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l59 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 1280 2 0 {name=l60 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 320 1250 2 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1450 0 0 {name=MB1
L=lbn
W=wbn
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
C {devices/lab_pin.sym} 320 1420 2 0 {name=l62 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l63 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 320 1480 2 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1450 2 0 {name=l65 sig_type=std_logic lab=vss}
T {hold replica} 360 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MF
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
C {devices/lab_pin.sym} 620 1220 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l67 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 1280 2 0 {name=l68 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 1250 2 0 {name=l69 sig_type=std_logic lab=vss}
T {follower, one copy, as the park copy takes the gates' charge} 660 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1450 0 0 {name=MB3
L=lbn
W=wbn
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
C {devices/lab_pin.sym} 620 1420 2 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 1450 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 1480 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1450 2 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1450 0 0 {name=C2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1420 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 900 1480 0 0 {name=l75 sig_type=std_logic lab=vss}
T {3 pF} 960 1430 0 0 0.2 0.2 {}
T {vbp replica with a coupled pull-down} 0 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MP6
L=8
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
C {devices/lab_pin.sym} 20 1720 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l77 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 1780 2 0 {name=l78 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 20 1750 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=MZ1
L=1
W=1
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
C {devices/lab_pin.sym} 320 1720 2 0 {name=l80 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l81 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 320 1780 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1750 2 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MZ2
L=1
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
C {devices/lab_pin.sym} 620 1720 2 0 {name=l84 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l85 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 1780 2 0 {name=l86 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 620 1750 2 0 {name=l87 sig_type=std_logic lab=vss}
T {about 60 kOhm, lets the kick node ride above the diode} 660 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1950 0 0 {name=MZ3[1:0]
L=1
W=2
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
C {devices/lab_pin.sym} 920 1920 2 0 {name=l88 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 1950 0 0 {name=l89 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 920 1980 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1950 2 0 {name=l91 sig_type=std_logic lab=vss}
T {two units against the park copy's six, about 0.24 uA, as the park copy takes the gates' charge} 960 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1750 0 0 {name=MQ1
L=lbp
W='wbp/4'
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
C {devices/lab_pin.sym} 920 1720 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1780 2 0 {name=l94 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1750 2 0 {name=l95 sig_type=std_logic lab=vdd}
T {hold replica, one unit against the park copy's three, so both sit at the same level} 960 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1950 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1920 0 0 {name=l96 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1200 1980 0 0 {name=l97 sig_type=std_logic lab=vbp}
T {0.5 pF} 1260 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1950 0 0 {name=C3 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1920 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 1980 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {3 pF} 1560 1930 0 0 0.2 0.2 {}
T {vbn park copy} 0 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2350 0 0 {name=MFK[1:0]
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
C {devices/lab_pin.sym} 620 2320 2 0 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 2350 0 0 {name=l201 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 2380 2 0 {name=l202 sig_type=std_logic lab=vbn_park}
C {devices/lab_pin.sym} 620 2350 2 0 {name=l203 sig_type=std_logic lab=vss}
T {two follower copies, so the park level matches vbn at rest and returns fast} 660 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2550 0 0 {name=MB4[1:0]
L=lbn
W=wbn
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
C {devices/lab_pin.sym} 620 2520 2 0 {name=l204 sig_type=std_logic lab=vbn_park}
C {devices/lab_pin.sym} 580 2550 0 0 {name=l205 sig_type=std_logic lab=vbn_park}
C {devices/lab_pin.sym} 620 2580 2 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2550 2 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2550 0 0 {name=C5 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2520 0 0 {name=l208 sig_type=std_logic lab=vbn_park}
C {devices/lab_pin.sym} 900 2580 0 0 {name=l209 sig_type=std_logic lab=vss}
T {6 pF, takes the gates' charge from the rail with a dip near 40 mV} 960 2530 0 0 0.2 0.2 {}
T {vbp park copy} 0 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2850 0 0 {name=MZ2K
L=1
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
C {devices/lab_pin.sym} 620 2820 2 0 {name=l210 sig_type=std_logic lab=zk}
C {devices/lab_pin.sym} 580 2850 0 0 {name=l211 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 2880 2 0 {name=l212 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 620 2850 2 0 {name=l213 sig_type=std_logic lab=vss}
T {own kick node, so park kicks never reach the vbp pull-down} 660 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3050 0 0 {name=MZ3K[5:0]
L=1
W=2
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
C {devices/lab_pin.sym} 920 3020 2 0 {name=l214 sig_type=std_logic lab=vbp_park}
C {devices/lab_pin.sym} 880 3050 0 0 {name=l215 sig_type=std_logic lab=zk}
C {devices/lab_pin.sym} 920 3080 2 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3050 2 0 {name=l217 sig_type=std_logic lab=vss}
T {six units, about 0.75 uA, takes the 0.3 uA that the PMOS gates push in} 960 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2850 0 0 {name=MQ2[2:0]
L=lbp
W='wbp/4'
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
C {devices/lab_pin.sym} 920 2820 2 0 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 2850 0 0 {name=l219 sig_type=std_logic lab=vbp_park}
C {devices/lab_pin.sym} 920 2880 2 0 {name=l220 sig_type=std_logic lab=vbp_park}
C {devices/lab_pin.sym} 920 2850 2 0 {name=l221 sig_type=std_logic lab=vdd}
T {three replica units} 960 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3050 0 0 {name=C6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3020 0 0 {name=l222 sig_type=std_logic lab=zk}
C {devices/lab_pin.sym} 1200 3080 0 0 {name=l223 sig_type=std_logic lab=vbp_park}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3050 0 0 {name=C7 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3020 0 0 {name=l224 sig_type=std_logic lab=vbp_park}
C {devices/lab_pin.sym} 1500 3080 0 0 {name=l225 sig_type=std_logic lab=vdd}
T {6 pF, as C5} 1560 3030 0 0 0.2 0.2 {}
