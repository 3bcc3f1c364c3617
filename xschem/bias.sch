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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2a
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
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN2b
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
C {devices/lab_pin.sym} 520 -30 2 0 {name=l17 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 520 30 2 0 {name=l19 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 520 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN2c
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
C {devices/lab_pin.sym} 720 -30 2 0 {name=l21 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 720 30 2 0 {name=l23 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 720 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2d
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
C {devices/lab_pin.sym} 920 -30 2 0 {name=l25 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 920 30 2 0 {name=l27 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 920 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R1
W=0.35
L=rseg
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l29 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l30 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 200 0 0 {name=R2
W=0.35
L=rseg
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l32 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1350 230 0 0 {name=l33 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R3
W=0.35
L=rseg
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l35 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l36 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1650 200 0 0 {name=R4
W=0.35
L=rseg
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1650 170 0 0 {name=l38 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1650 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {four serpentine segments, length sets the unit current} 1200 120 0 0 0.2 0.2 {}
T {start-up} 0 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MS1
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
C {devices/lab_pin.sym} 20 420 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l42 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 20 480 2 0 {name=l43 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 20 450 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {weak, nearly off once vsink is up} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MS2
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
C {devices/lab_pin.sym} 320 420 2 0 {name=l45 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 280 450 0 0 {name=l46 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 480 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 450 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MS3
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
C {devices/lab_pin.sym} 620 420 2 0 {name=l49 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 580 450 0 0 {name=l50 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 620 480 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 450 2 0 {name=l52 sig_type=std_logic lab=vss}
T {kick} 660 430 0 0 0.2 0.2 {}
T {sink gate replica, 1:32 to column_sink} 0 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MP3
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
C {devices/lab_pin.sym} 20 720 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l54 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 780 2 0 {name=l55 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 20 750 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MR1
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
C {devices/lab_pin.sym} 320 720 2 0 {name=l57 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 280 750 0 0 {name=l58 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 320 780 2 0 {name=l59 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 320 750 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=MR2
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
C {devices/lab_pin.sym} 520 720 2 0 {name=l61 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 480 750 0 0 {name=l62 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 520 780 2 0 {name=l63 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 520 750 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=MR3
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
C {devices/lab_pin.sym} 720 720 2 0 {name=l65 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 680 750 0 0 {name=l66 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 720 780 2 0 {name=l67 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 720 750 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MR4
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
C {devices/lab_pin.sym} 920 720 2 0 {name=l69 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 880 750 0 0 {name=l70 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 920 780 2 0 {name=l71 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 920 750 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=MR5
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
C {devices/lab_pin.sym} 1120 720 2 0 {name=l73 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l74 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 1120 780 2 0 {name=l75 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 1120 750 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 750 0 0 {name=MR6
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
C {devices/lab_pin.sym} 1320 720 2 0 {name=l77 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l78 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 1320 780 2 0 {name=l79 sig_type=std_logic lab=ns6}
C {devices/lab_pin.sym} 1320 750 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MR7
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
C {devices/lab_pin.sym} 1520 720 2 0 {name=l81 sig_type=std_logic lab=ns6}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l82 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 1520 780 2 0 {name=l83 sig_type=std_logic lab=ns7}
C {devices/lab_pin.sym} 1520 750 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 750 0 0 {name=MR8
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
C {devices/lab_pin.sym} 1720 720 2 0 {name=l85 sig_type=std_logic lab=ns7}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l86 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 1720 780 2 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 750 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 750 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 720 0 0 {name=l89 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l90 sig_type=std_logic lab=vss}
T {0.5 pF, filters the replica noise} 2060 730 0 0 0.2 0.2 {}
T {cascode gate} 0 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MP4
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
C {devices/lab_pin.sym} 20 1020 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l92 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 1080 2 0 {name=l93 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 20 1050 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=MC1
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
C {devices/lab_pin.sym} 320 1020 2 0 {name=l95 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l96 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 320 1080 2 0 {name=l97 sig_type=std_logic lab=cmid}
C {devices/lab_pin.sym} 320 1050 2 0 {name=l98 sig_type=std_logic lab=vss}
T {cascode density, 1:64} 360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MC2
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
C {devices/lab_pin.sym} 320 1220 2 0 {name=l99 sig_type=std_logic lab=cmid}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l100 sig_type=std_logic lab=cmid}
C {devices/lab_pin.sym} 320 1280 2 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1250 2 0 {name=l102 sig_type=std_logic lab=vss}
T {weak inversion, sets the sink drain level} 360 1230 0 0 0.2 0.2 {}
T {vbn replica and follower} 0 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=MP5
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
C {devices/lab_pin.sym} 20 1520 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l104 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 1580 2 0 {name=l105 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 1550 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1550 0 0 {name=MB2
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
C {devices/lab_pin.sym} 320 1520 2 0 {name=l107 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l108 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 1580 2 0 {name=l109 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 320 1550 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=MB1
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
C {devices/lab_pin.sym} 320 1720 2 0 {name=l111 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l112 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 320 1780 2 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1750 2 0 {name=l114 sig_type=std_logic lab=vss}
T {hold replica} 360 1730 0 0 0.2 0.2 {}
T {two copies, twice the branch current for a faster return} 600 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1550 0 0 {name=MFa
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
C {devices/lab_pin.sym} 620 1520 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l116 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 1580 2 0 {name=l117 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 1550 2 0 {name=l118 sig_type=std_logic lab=vss}
T {follower, sources the gate charge} 660 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MB3a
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
C {devices/lab_pin.sym} 620 1720 2 0 {name=l119 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l120 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 1780 2 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1750 2 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1550 0 0 {name=MFb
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
C {devices/lab_pin.sym} 920 1520 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1550 0 0 {name=l124 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 920 1580 2 0 {name=l125 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 1550 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MB3b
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
C {devices/lab_pin.sym} 920 1720 2 0 {name=l127 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 1780 2 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1750 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1750 0 0 {name=C2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1720 0 0 {name=l131 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1200 1780 0 0 {name=l132 sig_type=std_logic lab=vss}
T {3 pF} 1260 1730 0 0 0.2 0.2 {}
T {vbp replica with a coupled pull-down} 0 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2050 0 0 {name=MP6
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
C {devices/lab_pin.sym} 20 2020 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l134 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 2080 2 0 {name=l135 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 20 2050 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2050 0 0 {name=MZ1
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
C {devices/lab_pin.sym} 320 2020 2 0 {name=l137 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 280 2050 0 0 {name=l138 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 320 2080 2 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2050 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2050 0 0 {name=MZ2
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
C {devices/lab_pin.sym} 620 2020 2 0 {name=l141 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l142 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 2080 2 0 {name=l143 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 620 2050 2 0 {name=l144 sig_type=std_logic lab=vss}
T {about 60 kOhm, lets the kick node ride above the diode} 660 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2250 0 0 {name=MZ3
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
C {devices/lab_pin.sym} 920 2220 2 0 {name=l145 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 2250 0 0 {name=l146 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 920 2280 2 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2250 2 0 {name=l148 sig_type=std_logic lab=vss}
T {1:4 mirror, kicked through C4 when the gate charge lands} 960 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2050 0 0 {name=MQ1
L=lbp
W=wbp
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
C {devices/lab_pin.sym} 920 2020 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 2050 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 2080 2 0 {name=l151 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 2050 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {hold replica} 960 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2250 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2220 0 0 {name=l153 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1200 2280 0 0 {name=l154 sig_type=std_logic lab=vbp}
T {0.5 pF} 1260 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2250 0 0 {name=C3 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2220 0 0 {name=l155 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 2280 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {3 pF} 1560 2230 0 0 0.2 0.2 {}
