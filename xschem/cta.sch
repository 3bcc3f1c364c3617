v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTA stage} -400 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vpre}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=reset}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=reset_b}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=hold}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=hold_b}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=release}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=release_b}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=freeze}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=freeze_b}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=short}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=short_b}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=vss}
T {side p} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W='wnmos'
L='lnmos'
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=snp}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {transfer, subthreshold at release} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2
W='wpmos'
L='lpmos'
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l7 sig_type=std_logic lab=spp}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {transfer, twice wnmos for its mobility} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W='ct_side' L='ct_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 2 0 {name=l9 sig_type=std_logic lab=snp}
C {devices/lab_pin.sym} 300 30 2 0 {name=l10 sig_type=std_logic lab=vss}
T {Ct, stage gain near 2 Ct/Co} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C2 model=cap_mim_m3_1 W='ct_side' L='ct_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 2 0 {name=l11 sig_type=std_logic lab=spp}
C {devices/lab_pin.sym} 300 -270 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {to vdd, as vbp is referred to vdd} 340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W='cc_side' L='cc_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l13 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 600 30 2 0 {name=l14 sig_type=std_logic lab=inp}
T {about 10 gate capacitances} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C4 model=cap_mim_m3_1 W='cc_side' L='cc_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 2 0 {name=l15 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 600 -270 2 0 {name=l16 sig_type=std_logic lab=inp}
T {about 10 gate capacitances} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=snp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=vss}
T {resets 5 pF well within a half-tick} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M4
W=2
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l22 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l23 sig_type=std_logic lab=spp}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {resets 5 pF well within a half-tick} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M5
W=0.42
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l25 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=freeze}
C {devices/lab_pin.sym} 920 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {long L, low leakage from the floating gate} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M6
W=1.2
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l30 sig_type=std_logic lab=freeze_b}
C {devices/lab_pin.sym} 920 -270 2 0 {name=l31 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 920 -300 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {long L, as strong as the NMOS freeze} 960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M7
W='whold'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 2 0 {name=l33 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 330 2 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 300 2 0 {name=l36 sig_type=std_logic lab=vss}
T {settles the gate within the hold pulse} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M8
W='whold'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -630 2 0 {name=l37 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l38 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 -570 2 0 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 -600 2 0 {name=l40 sig_type=std_logic lab=vss}
T {settles the gate within the hold pulse} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M9
W='whold/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l41 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 880 600 0 0 {name=l42 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 920 630 2 0 {name=l43 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 920 600 2 0 {name=l44 sig_type=std_logic lab=vss}
T {half of the hold switch} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -900 0 0 {name=M10
W='whold/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -930 2 0 {name=l45 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l46 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 920 -870 2 0 {name=l47 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 920 -900 2 0 {name=l48 sig_type=std_logic lab=vss}
T {half of the hold switch} 960 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11
W='wswitch'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l51 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l52 sig_type=std_logic lab=vss}
T {wide, near threshold at mid-rail when slow and cold} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M12
W='wswitch'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l54 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l55 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {equal to the NMOS, overlap injection cancels} 1260 -320 0 0 0.2 0.2 {}
T {side n} 1400 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M13
W='wnmos'
L='lnmos'
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l59 sig_type=std_logic lab=snn}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l60 sig_type=std_logic lab=vss}
T {transfer, subthreshold at release} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M14
W='wpmos'
L='lpmos'
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 2 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l62 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 1420 -270 2 0 {name=l63 sig_type=std_logic lab=spn}
C {devices/lab_pin.sym} 1420 -300 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {transfer, twice wnmos for its mobility} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C5 model=cap_mim_m3_1 W='ct_side' L='ct_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 2 0 {name=l65 sig_type=std_logic lab=snn}
C {devices/lab_pin.sym} 1700 30 2 0 {name=l66 sig_type=std_logic lab=vss}
T {Ct, stage gain near 2 Ct/Co} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=C6 model=cap_mim_m3_1 W='ct_side' L='ct_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 2 0 {name=l67 sig_type=std_logic lab=spn}
C {devices/lab_pin.sym} 1700 -270 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {to vdd, as vbp is referred to vdd} 1740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C7 model=cap_mim_m3_1 W='cc_side' L='cc_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 2 0 {name=l69 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2000 30 2 0 {name=l70 sig_type=std_logic lab=inn}
T {about 10 gate capacitances} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=C8 model=cap_mim_m3_1 W='cc_side' L='cc_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 2 0 {name=l71 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 2000 -270 2 0 {name=l72 sig_type=std_logic lab=inn}
T {about 10 gate capacitances} 2040 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M15
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l73 sig_type=std_logic lab=snn}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l74 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l76 sig_type=std_logic lab=vss}
T {resets 5 pF well within a half-tick} 1460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M16
W=2
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -630 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l78 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1420 -570 2 0 {name=l79 sig_type=std_logic lab=spn}
C {devices/lab_pin.sym} 1420 -600 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {resets 5 pF well within a half-tick} 1460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M17
W=0.42
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 2 0 {name=l81 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l82 sig_type=std_logic lab=freeze}
C {devices/lab_pin.sym} 2320 30 2 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 2 0 {name=l84 sig_type=std_logic lab=vss}
T {long L, low leakage from the floating gate} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M18
W=1.2
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -330 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l86 sig_type=std_logic lab=freeze_b}
C {devices/lab_pin.sym} 2320 -270 2 0 {name=l87 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 2320 -300 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {long L, as strong as the NMOS freeze} 2360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M19
W='whold'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 270 2 0 {name=l89 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l90 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2320 330 2 0 {name=l91 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2320 300 2 0 {name=l92 sig_type=std_logic lab=vss}
T {settles the gate within the hold pulse} 2360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=M20
W='whold'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -630 2 0 {name=l93 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l94 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2320 -570 2 0 {name=l95 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 -600 2 0 {name=l96 sig_type=std_logic lab=vss}
T {settles the gate within the hold pulse} 2360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=M21
W='whold/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 570 2 0 {name=l97 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l98 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2320 630 2 0 {name=l99 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2320 600 2 0 {name=l100 sig_type=std_logic lab=vss}
T {half of the hold switch} 2360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -900 0 0 {name=M22
W='whold/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -930 2 0 {name=l101 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 2280 -900 0 0 {name=l102 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2320 -870 2 0 {name=l103 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 2320 -900 2 0 {name=l104 sig_type=std_logic lab=vss}
T {half of the hold switch} 2360 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M23
W='wswitch'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 2 0 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l106 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 2620 30 2 0 {name=l107 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 2620 0 2 0 {name=l108 sig_type=std_logic lab=vss}
T {wide, near threshold at mid-rail when slow and cold} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M24
W='wswitch'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -330 2 0 {name=l109 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l110 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 2620 -270 2 0 {name=l111 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 2620 -300 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {equal to the NMOS, overlap injection cancels} 2660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M25
W='wswitch'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l113 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l114 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l115 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l116 sig_type=std_logic lab=vss}
T {hand-off, settles Co/2 within 30 ns when slow and cold} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=M26
W='wswitch'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -330 2 0 {name=l117 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l118 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 2820 -270 2 0 {name=l119 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2820 -300 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {equal to the NMOS} 2860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M27
W='wswitch/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l121 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l122 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l123 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l124 sig_type=std_logic lab=vss}
T {half of the short} 2860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M28
W='wswitch/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 570 2 0 {name=l125 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l126 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l127 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2820 600 2 0 {name=l128 sig_type=std_logic lab=vss}
T {half of the short} 2860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=M29
W='wswitch/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -630 2 0 {name=l129 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l130 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2820 -570 2 0 {name=l131 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2820 -600 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {half of the short} 2860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=M30
W='wswitch/2'
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -930 2 0 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l134 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2820 -870 2 0 {name=l135 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2820 -900 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {half of the short} 2860 -920 0 0 0.2 0.2 {}
