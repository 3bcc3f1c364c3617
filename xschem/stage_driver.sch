v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTA stage driver} -400 -320 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=frz}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=pre}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=rel}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=sh}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=reset}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=reset_b}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=hold}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=hold_b}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=release}
C {devices/opin.sym} -400 200 0 0 {name=p11 lab=release_b}
C {devices/opin.sym} -400 240 0 0 {name=p12 lab=freeze}
C {devices/opin.sym} -400 280 0 0 {name=p13 lab=freeze_b}
C {devices/opin.sym} -400 320 0 0 {name=p14 lab=short}
C {devices/opin.sym} -400 360 0 0 {name=p15 lab=short_b}
C {devices/iopin.sym} -400 400 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MF1p
L=0.25
W=2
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 2 0 {name=l39 sig_type=std_logic lab=frz}
C {devices/lab_pin.sym} 20 30 0 0 {name=l40 sig_type=std_logic lab=freeze_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {L 0.25 against leakage when hot, freeze falls before hold rises} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MF1n
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 280 -30 0 0 {name=l42 sig_type=std_logic lab=freeze_b}
C {devices/lab_pin.sym} 240 0 2 0 {name=l43 sig_type=std_logic lab=frz}
C {devices/lab_pin.sym} 280 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MF2p
L=0.25
W=2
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
C {devices/lab_pin.sym} 540 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 2 0 {name=l47 sig_type=std_logic lab=freeze_b}
C {devices/lab_pin.sym} 540 30 0 0 {name=l48 sig_type=std_logic lab=freeze}
C {devices/lab_pin.sym} 540 0 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MF2n
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 800 -30 0 0 {name=l50 sig_type=std_logic lab=freeze}
C {devices/lab_pin.sym} 760 0 2 0 {name=l51 sig_type=std_logic lab=freeze_b}
C {devices/lab_pin.sym} 800 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MR1p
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
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l55 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l56 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MR1n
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
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l58 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l59 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MR2p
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
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 0 2 0 {name=l63 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l64 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MR2n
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
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l66 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1800 0 2 0 {name=l67 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP1p
L=0.25
W=2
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 2 0 {name=l71 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 20 250 0 0 {name=l72 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 20 220 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {drives the ladder} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MP1n
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 280 190 0 0 {name=l74 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 240 220 2 0 {name=l75 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 280 250 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 220 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MP2p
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
C {devices/lab_pin.sym} 540 190 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 220 2 0 {name=l79 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 540 250 0 0 {name=l80 sig_type=std_logic lab=pre_buf}
C {devices/lab_pin.sym} 540 220 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MP2n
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
C {devices/lab_pin.sym} 800 190 0 0 {name=l82 sig_type=std_logic lab=pre_buf}
C {devices/lab_pin.sym} 760 220 2 0 {name=l83 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 800 250 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 220 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 220 0 0 {name=R1
W=0.35
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 190 2 0 {name=l86 sig_type=std_logic lab=pre_buf}
C {devices/lab_pin.sym} 1040 250 2 0 {name=l87 sig_type=std_logic lab=hold_start}
C {devices/lab_pin.sym} 1020 220 2 0 {name=l88 sig_type=std_logic lab=vss}
T {hold rise, about 5 ns} 1080 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 220 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 2 0 {name=l89 sig_type=std_logic lab=hold_start}
C {devices/lab_pin.sym} 1300 250 2 0 {name=l90 sig_type=std_logic lab=vss}
T {small C, long R, less switching energy} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MH1p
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
C {devices/lab_pin.sym} 1580 190 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 220 2 0 {name=l92 sig_type=std_logic lab=hold_start}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l93 sig_type=std_logic lab=hold_start_b}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {long L, low crowbar on the slow ramp} 1600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=MH1n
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
C {devices/lab_pin.sym} 1840 190 0 0 {name=l95 sig_type=std_logic lab=hold_start_b}
C {devices/lab_pin.sym} 1800 220 2 0 {name=l96 sig_type=std_logic lab=hold_start}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R2
W=0.35
L=270
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 410 2 0 {name=l99 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 0 470 2 0 {name=l100 sig_type=std_logic lab=hold_tap}
C {devices/lab_pin.sym} -20 440 2 0 {name=l101 sig_type=std_logic lab=vss}
T {ladder, hold fall before reset release} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 440 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 410 2 0 {name=l102 sig_type=std_logic lab=hold_tap}
C {devices/lab_pin.sym} 260 470 2 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=R3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 410 2 0 {name=l104 sig_type=std_logic lab=hold_tap}
C {devices/lab_pin.sym} 520 470 2 0 {name=l105 sig_type=std_logic lab=reset_tap}
C {devices/lab_pin.sym} 500 440 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 410 2 0 {name=l107 sig_type=std_logic lab=reset_tap}
C {devices/lab_pin.sym} 780 470 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MH2p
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
C {devices/lab_pin.sym} 1060 410 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 440 2 0 {name=l110 sig_type=std_logic lab=hold_tap}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l111 sig_type=std_logic lab=hold_end}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MH2n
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
C {devices/lab_pin.sym} 1320 410 0 0 {name=l113 sig_type=std_logic lab=hold_end}
C {devices/lab_pin.sym} 1280 440 2 0 {name=l114 sig_type=std_logic lab=hold_tap}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=MHNpa
L=0.25
W=2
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
C {devices/lab_pin.sym} 1580 410 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 440 2 0 {name=l118 sig_type=std_logic lab=hold_start_b}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l119 sig_type=std_logic lab=mhn_x}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 440 0 0 {name=MHNpb
L=0.25
W=2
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
C {devices/lab_pin.sym} 1840 410 0 0 {name=l121 sig_type=std_logic lab=mhn_x}
C {devices/lab_pin.sym} 1800 440 2 0 {name=l122 sig_type=std_logic lab=hold_end}
C {devices/lab_pin.sym} 1840 470 0 0 {name=l123 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MHNna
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
C {devices/lab_pin.sym} 20 630 0 0 {name=l125 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -20 660 2 0 {name=l126 sig_type=std_logic lab=hold_start_b}
C {devices/lab_pin.sym} 20 690 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MHNnb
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
C {devices/lab_pin.sym} 280 630 0 0 {name=l129 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 240 660 2 0 {name=l130 sig_type=std_logic lab=hold_end}
C {devices/lab_pin.sym} 280 690 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 660 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MHBp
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
C {devices/lab_pin.sym} 540 630 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 660 2 0 {name=l134 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 690 0 0 {name=l135 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 540 660 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MHBn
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
C {devices/lab_pin.sym} 800 630 0 0 {name=l137 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 760 660 2 0 {name=l138 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 800 690 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 660 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MTp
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
C {devices/lab_pin.sym} 1060 630 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 660 2 0 {name=l142 sig_type=std_logic lab=reset_tap}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l143 sig_type=std_logic lab=reset_end}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MTn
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
C {devices/lab_pin.sym} 1320 630 0 0 {name=l145 sig_type=std_logic lab=reset_end}
C {devices/lab_pin.sym} 1280 660 2 0 {name=l146 sig_type=std_logic lab=reset_tap}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=MRSp
L=0.5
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
C {devices/lab_pin.sym} 1580 630 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 660 2 0 {name=l150 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l151 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {slow on purpose, no gap between rst and pre} 1600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=MRSn
L=0.5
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
C {devices/lab_pin.sym} 1840 630 0 0 {name=l153 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1800 660 2 0 {name=l154 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1840 690 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 660 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MROpa1
L=0.25
W=2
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
C {devices/lab_pin.sym} 20 850 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 880 2 0 {name=l158 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 20 910 0 0 {name=l159 sig_type=std_logic lab=mro_p}
C {devices/lab_pin.sym} 20 880 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=MROpa2
L=0.25
W=2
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
C {devices/lab_pin.sym} 280 850 0 0 {name=l161 sig_type=std_logic lab=mro_p}
C {devices/lab_pin.sym} 240 880 2 0 {name=l162 sig_type=std_logic lab=reset_end}
C {devices/lab_pin.sym} 280 910 0 0 {name=l163 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 280 880 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=MROpb
L=0.25
W=1.0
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
C {devices/lab_pin.sym} 540 850 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 880 2 0 {name=l166 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 540 910 0 0 {name=l167 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 540 880 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=MROna1
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 800 850 0 0 {name=l169 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 760 880 2 0 {name=l170 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 800 910 0 0 {name=l171 sig_type=std_logic lab=mro_n}
C {devices/lab_pin.sym} 800 880 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MROna2
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 1060 850 0 0 {name=l173 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1020 880 2 0 {name=l174 sig_type=std_logic lab=reset_end}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l175 sig_type=std_logic lab=mro_n}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MROnb
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 1320 850 0 0 {name=l177 sig_type=std_logic lab=mro_n}
C {devices/lab_pin.sym} 1280 880 2 0 {name=l178 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 880 0 0 {name=MRBp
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
C {devices/lab_pin.sym} 1580 850 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 880 2 0 {name=l182 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l183 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 880 0 0 {name=MRBn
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
C {devices/lab_pin.sym} 1840 850 0 0 {name=l185 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1800 880 2 0 {name=l186 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1840 910 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 880 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MS1p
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
C {devices/lab_pin.sym} 20 1070 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1100 2 0 {name=l190 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l191 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MS1n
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
C {devices/lab_pin.sym} 280 1070 0 0 {name=l193 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 240 1100 2 0 {name=l194 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MS2p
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
C {devices/lab_pin.sym} 540 1070 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1100 2 0 {name=l198 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l199 sig_type=std_logic lab=sh_buf}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MS2n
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
C {devices/lab_pin.sym} 800 1070 0 0 {name=l201 sig_type=std_logic lab=sh_buf}
C {devices/lab_pin.sym} 760 1100 2 0 {name=l202 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1100 0 0 {name=R4
W=0.35
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1070 2 0 {name=l205 sig_type=std_logic lab=sh_buf}
C {devices/lab_pin.sym} 1040 1130 2 0 {name=l206 sig_type=std_logic lab=short_start}
C {devices/lab_pin.sym} 1020 1100 2 0 {name=l207 sig_type=std_logic lab=vss}
T {short rise, about 5 ns} 1080 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1100 0 0 {name=C4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 2 0 {name=l208 sig_type=std_logic lab=short_start}
C {devices/lab_pin.sym} 1300 1130 2 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1100 0 0 {name=MS3p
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
C {devices/lab_pin.sym} 1580 1070 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1100 2 0 {name=l211 sig_type=std_logic lab=short_start}
C {devices/lab_pin.sym} 1580 1130 0 0 {name=l212 sig_type=std_logic lab=short_start_b}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=MS3n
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
C {devices/lab_pin.sym} 1840 1070 0 0 {name=l214 sig_type=std_logic lab=short_start_b}
C {devices/lab_pin.sym} 1800 1100 2 0 {name=l215 sig_type=std_logic lab=short_start}
C {devices/lab_pin.sym} 1840 1130 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1100 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MSNpa
L=0.25
W=2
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
C {devices/lab_pin.sym} 20 1290 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1320 2 0 {name=l219 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l220 sig_type=std_logic lab=msn_x}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1320 0 0 {name=MSNpb
L=0.25
W=2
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
C {devices/lab_pin.sym} 280 1290 0 0 {name=l222 sig_type=std_logic lab=msn_x}
C {devices/lab_pin.sym} 240 1320 2 0 {name=l223 sig_type=std_logic lab=short_start_b}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l224 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=MSNna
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
C {devices/lab_pin.sym} 540 1290 0 0 {name=l226 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 500 1320 2 0 {name=l227 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=MSNnb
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
C {devices/lab_pin.sym} 800 1290 0 0 {name=l230 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 760 1320 2 0 {name=l231 sig_type=std_logic lab=short_start_b}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MSBp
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
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1320 2 0 {name=l235 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l236 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=MSBn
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
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l238 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 1280 1320 2 0 {name=l239 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l241 sig_type=std_logic lab=vss}
