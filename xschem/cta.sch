v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTA stage} -400 -1100 0 0 0.6 0.6 {}
T {Each array holds side p at index 1 and side n at index 0.} -400 -1030 0 0 0.3 0.3 {}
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
C {devices/ipin.sym} -400 680 0 0 {name=p20 lab=park}
C {devices/ipin.sym} -400 720 0 0 {name=p21 lab=vbn_park}
C {devices/ipin.sym} -400 760 0 0 {name=p22 lab=vbp_park}
C {devices/iopin.sym} -400 800 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -400 840 0 0 {name=p19 lab=vss}
T {transfer devices and their capacitors} 0 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN[1:0]
W='wnmos'
L='lnmos'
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gnp,gnn}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=snp,snn}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {subthreshold at release} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP[1:0]
W='wpmos'
L='lpmos'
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
C {devices/lab_pin.sym} 20 -330 2 0 {name=l5 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=gpp,gpn}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l7 sig_type=std_logic lab=spp,spn}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice wnmos for its mobility} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CTN[1:0] model=cap_mim_m3_1 W='ct_side' L='ct_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 2 0 {name=l9 sig_type=std_logic lab=snp,snn}
C {devices/lab_pin.sym} 300 30 2 0 {name=l10 sig_type=std_logic lab=vss}
T {Ct, stage gain near 2 Ct/Co} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CTP[1:0] model=cap_mim_m3_1 W='ct_side' L='ct_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 2 0 {name=l11 sig_type=std_logic lab=spp,spn}
C {devices/lab_pin.sym} 300 -270 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {to vdd, as vbp is referred to vdd} 340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CCN[1:0] model=cap_mim_m3_1 W='cc_side' L='cc_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l13 sig_type=std_logic lab=gnp,gnn}
C {devices/lab_pin.sym} 600 30 2 0 {name=l14 sig_type=std_logic lab=inp,inn}
T {about 10 gate capacitances} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CCP[1:0] model=cap_mim_m3_1 W='cc_side' L='cc_side' MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 2 0 {name=l15 sig_type=std_logic lab=gpp,gpn}
C {devices/lab_pin.sym} 600 -270 2 0 {name=l16 sig_type=std_logic lab=inp,inn}
T {about 10 gate capacitances} 640 -320 0 0 0.2 0.2 {}
T {Ct resets} 0 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRN[1:0]
W=1
L=0.15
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
C {devices/lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=snp,snn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=vss}
T {resets 5 pF well within a half-tick} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MRP[1:0]
W=2
L=0.15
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
C {devices/lab_pin.sym} 20 -630 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l22 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l23 sig_type=std_logic lab=spp,spn}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {resets 5 pF well within a half-tick} 60 -620 0 0 0.2 0.2 {}
T {gate freeze and hold} 900 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MFN[1:0]
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 920 -30 2 0 {name=l25 sig_type=std_logic lab=gnp,gnn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=freeze}
C {devices/lab_pin.sym} 920 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {long L, low leakage from the floating gate} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MFP[1:0]
W=1.2
L=0.5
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
C {devices/lab_pin.sym} 920 -330 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l30 sig_type=std_logic lab=freeze_b}
C {devices/lab_pin.sym} 920 -270 2 0 {name=l31 sig_type=std_logic lab=gpp,gpn}
C {devices/lab_pin.sym} 920 -300 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {long L, as strong as the NMOS freeze} 960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MHN[1:0]
W='whold'
L=0.15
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
C {devices/lab_pin.sym} 920 270 2 0 {name=l33 sig_type=std_logic lab=gnp,gnn}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 330 2 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 300 2 0 {name=l36 sig_type=std_logic lab=vss}
T {settles the gate within the hold pulse} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=MHP[1:0]
W='whold'
L=0.15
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
C {devices/lab_pin.sym} 920 -630 2 0 {name=l37 sig_type=std_logic lab=gpp,gpn}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l38 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 -570 2 0 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 -600 2 0 {name=l40 sig_type=std_logic lab=vss}
T {settles the gate within the hold pulse} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MDN[1:0]
W='whold/2'
L=0.15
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
C {devices/lab_pin.sym} 920 570 2 0 {name=l41 sig_type=std_logic lab=gnp,gnn}
C {devices/lab_pin.sym} 880 600 0 0 {name=l42 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 920 630 2 0 {name=l43 sig_type=std_logic lab=gnp,gnn}
C {devices/lab_pin.sym} 920 600 2 0 {name=l44 sig_type=std_logic lab=vss}
T {dummy, half of the hold switch} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -900 0 0 {name=MDP[1:0]
W='whold/2'
L=0.15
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
C {devices/lab_pin.sym} 920 -930 2 0 {name=l45 sig_type=std_logic lab=gpp,gpn}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l46 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 920 -870 2 0 {name=l47 sig_type=std_logic lab=gpp,gpn}
C {devices/lab_pin.sym} 920 -900 2 0 {name=l48 sig_type=std_logic lab=vss}
T {dummy, half of the hold switch} 960 -920 0 0 0.2 0.2 {}
T {gate park} 2700 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MKN[1:0]
W='whold'
L=0.15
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
C {devices/lab_pin.sym} 2720 270 2 0 {name=l73 sig_type=std_logic lab=gnp,gnn}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l74 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 2720 330 2 0 {name=l75 sig_type=std_logic lab=vbn_park}
C {devices/lab_pin.sym} 2720 300 2 0 {name=l76 sig_type=std_logic lab=vss}
T {charges the gate near vbn before the hold closes} 2760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MKP[1:0]
W='whold'
L=0.15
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
C {devices/lab_pin.sym} 2720 -630 2 0 {name=l77 sig_type=std_logic lab=gpp,gpn}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l78 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 2720 -570 2 0 {name=l79 sig_type=std_logic lab=vbp_park}
C {devices/lab_pin.sym} 2720 -600 2 0 {name=l80 sig_type=std_logic lab=vss}
T {charges the gate near vbp before the hold closes} 2760 -620 0 0 0.2 0.2 {}
T {output release} 1500 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MVN[1:0]
W='wswitch'
L=0.15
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
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l49 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l50 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l51 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l52 sig_type=std_logic lab=vss}
T {wide, near threshold at mid-rail when slow and cold} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MVP[1:0]
W='wswitch'
L=0.15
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
C {devices/lab_pin.sym} 1520 -330 2 0 {name=l53 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l54 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1520 -270 2 0 {name=l55 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {equal to the NMOS, overlap injection cancels} 1560 -320 0 0 0.2 0.2 {}
T {output short} 2100 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MSN
W='wswitch'
L=0.15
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
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l58 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l60 sig_type=std_logic lab=vss}
T {hand-off, settles Co/2 within 30 ns when slow and cold} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MSP
W='wswitch'
L=0.15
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
C {devices/lab_pin.sym} 2120 -330 2 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l62 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 2120 -270 2 0 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2120 -300 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {equal to the NMOS} 2160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MSDN[1:0]
W='wswitch/2'
L=0.15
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
C {devices/lab_pin.sym} 2120 270 2 0 {name=l65 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l66 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l67 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l68 sig_type=std_logic lab=vss}
T {dummy, half of the short} 2160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=MSDP[1:0]
W='wswitch/2'
L=0.15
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
C {devices/lab_pin.sym} 2120 -630 2 0 {name=l69 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l70 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 2120 -570 2 0 {name=l71 sig_type=std_logic lab=outp,outn}
C {devices/lab_pin.sym} 2120 -600 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {dummy, half of the short} 2160 -620 0 0 0.2 0.2 {}
