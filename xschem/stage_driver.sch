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
C {devices/opin.sym} -400 400 0 0 {name=p18 lab=park}
C {devices/iopin.sym} -400 440 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p17 lab=vss}
T {freeze buffer} -20 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MFp[1:0]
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=frz,freeze_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=freeze_b,freeze}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MFn[1:0]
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
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=freeze_b,freeze}
C {devices/lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=frz,freeze_b}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {release buffer} 500 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MRp[1:0]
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
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 2 0 {name=l10 sig_type=std_logic lab=rel,release_b}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=release_b,release}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MRn[1:0]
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
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=release_b,release}
C {devices/lab_pin.sym} 760 0 2 0 {name=l14 sig_type=std_logic lab=rel,release_b}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {short delay} -20 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSDp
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 2 0 {name=l18 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=sh_late_b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MSDn
L=8.5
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
C {devices/lab_pin.sym} 280 170 0 0 {name=l21 sig_type=std_logic lab=sh_late_b}
C {devices/lab_pin.sym} 240 200 2 0 {name=l22 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 280 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {L 8.5 closes the short 1 ns after the next stage's release at ff_hot. The short opens at once.} 300 240 0 0 0.2 0.2 {}
T {short buffer} 500 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MSp[1:0]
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
C {devices/lab_pin.sym} 540 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 200 2 0 {name=l26 sig_type=std_logic lab=sh_late_b,short}
C {devices/lab_pin.sym} 540 230 0 0 {name=l27 sig_type=std_logic lab=short,short_b}
C {devices/lab_pin.sym} 540 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MSn[1:0]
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
C {devices/lab_pin.sym} 800 170 0 0 {name=l29 sig_type=std_logic lab=short,short_b}
C {devices/lab_pin.sym} 760 200 2 0 {name=l30 sig_type=std_logic lab=sh_late_b,short}
C {devices/lab_pin.sym} 800 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {precharge delays} -20 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MC1p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 2 0 {name=l34 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MC1n
L=1.5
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
C {devices/lab_pin.sym} 280 370 0 0 {name=l37 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 240 400 2 0 {name=l38 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 280 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {L 1.5 starts the park and hold ramps after the freeze opens} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MC2p[1:0]
L=8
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
C {devices/lab_pin.sym} 540 370 0 0 {name=l41 sig_type=std_logic lab=vdd,hold_x2}
C {devices/lab_pin.sym} 500 400 2 0 {name=l42 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 540 430 0 0 {name=l43 sig_type=std_logic lab=hold_x2,pre_late}
C {devices/lab_pin.sym} 540 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {Two L 8 in series start the park about 21 ns into the precharge half-tick at tt, so the held gates conduct into the reset Ct only for the last 23 ns} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MC2n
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
C {devices/lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=pre_late}
C {devices/lab_pin.sym} 760 400 2 0 {name=l46 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 800 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MC3p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l50 sig_type=std_logic lab=reset_ramp}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l51 sig_type=std_logic lab=pre_later_b}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MC3n
L=4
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
C {devices/lab_pin.sym} 1320 370 0 0 {name=l53 sig_type=std_logic lab=pre_later_b}
C {devices/lab_pin.sym} 1280 400 2 0 {name=l54 sig_type=std_logic lab=reset_ramp}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {Two L 9.75 in series ramp reset_ramp, so the Ct resets open about 43 ns into the precharge
half-tick and stages 2 to 4 precharge for about 80 ns before their release. Their own inverter
keeps the long gates off pre_b, which times the hold.} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 200 0 0 {name=MEp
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l209 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l210 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MEn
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
C {devices/lab_pin.sym} 1720 170 0 0 {name=l212 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 1680 200 2 0 {name=l213 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MDp[1:0]
L=9.75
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
C {devices/lab_pin.sym} 1060 170 0 0 {name=l200 sig_type=std_logic lab=vdd,ramp_x}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l201 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l202 sig_type=std_logic lab=ramp_x,reset_ramp}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MDn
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
C {devices/lab_pin.sym} 1320 170 0 0 {name=l204 sig_type=std_logic lab=reset_ramp}
C {devices/lab_pin.sym} 1280 200 2 0 {name=l205 sig_type=std_logic lab=ramp_b}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l207 sig_type=std_logic lab=vss}
T {hold gate} -20 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MHp[2:0]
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l57 sig_type=std_logic lab=vdd,hold_x,hold_y}
C {devices/lab_pin.sym} -20 600 2 0 {name=l58 sig_type=std_logic lab=pre_d_b,park,pre_e}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=hold_x,hold_y,hold}
C {devices/lab_pin.sym} 20 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MHn1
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
C {devices/lab_pin.sym} 280 570 0 0 {name=l61 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 240 600 2 0 {name=l62 sig_type=std_logic lab=pre_d_b}
C {devices/lab_pin.sym} 280 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MHn2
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
C {devices/lab_pin.sym} 540 570 0 0 {name=l65 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 500 600 2 0 {name=l66 sig_type=std_logic lab=pre_e}
C {devices/lab_pin.sym} 540 630 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wide, so the slow pre_e ramp still opens the hold sharply} 560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MHBp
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
C {devices/lab_pin.sym} 800 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 600 2 0 {name=l70 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 800 630 0 0 {name=l71 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 800 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MHBn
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
C {devices/lab_pin.sym} 1060 570 0 0 {name=l73 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {reset gate} -20 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MTp[1:0]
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 2 0 {name=l78 sig_type=std_logic lab=pre,pre_later_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l79 sig_type=std_logic lab=reset_x}
C {devices/lab_pin.sym} 20 800 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MTp2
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
C {devices/lab_pin.sym} 280 770 0 0 {name=l81 sig_type=std_logic lab=reset_x}
C {devices/lab_pin.sym} 240 800 2 0 {name=l82 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 280 830 0 0 {name=l83 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 280 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MTn[1:0]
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
C {devices/lab_pin.sym} 540 770 0 0 {name=l85 sig_type=std_logic lab=reset_y,reset_b}
C {devices/lab_pin.sym} 500 800 2 0 {name=l86 sig_type=std_logic lab=pre,pre_later_b}
C {devices/lab_pin.sym} 540 830 0 0 {name=l87 sig_type=std_logic lab=vss,reset_y}
C {devices/lab_pin.sym} 540 800 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MTn2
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
C {devices/lab_pin.sym} 800 770 0 0 {name=l89 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 760 800 2 0 {name=l90 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 800 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 800 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MTBp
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
C {devices/lab_pin.sym} 1060 770 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l94 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l95 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MTBn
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
C {devices/lab_pin.sym} 1320 770 0 0 {name=l97 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1280 800 2 0 {name=l98 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {park pulse} -20 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MKDp
L=14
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
C {devices/lab_pin.sym} 20 970 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 2 0 {name=l301 sig_type=std_logic lab=pre_s_b}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l302 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {L 12 keeps the park switches on for about 9 ns, so the PMOS gates reach vbp_park before the hold closes} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MKDn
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
C {devices/lab_pin.sym} 280 970 0 0 {name=l304 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 240 1000 2 0 {name=l305 sig_type=std_logic lab=pre_s_b}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l307 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MKEp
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 970 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1000 2 0 {name=l309 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l310 sig_type=std_logic lab=pre_d_b}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MKEn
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
C {devices/lab_pin.sym} 800 970 0 0 {name=l312 sig_type=std_logic lab=pre_d_b}
C {devices/lab_pin.sym} 760 1000 2 0 {name=l313 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l315 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MKp[1:0]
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
C {devices/lab_pin.sym} 1060 970 0 0 {name=l316 sig_type=std_logic lab=vdd,park_x}
C {devices/lab_pin.sym} 1020 1000 2 0 {name=l317 sig_type=std_logic lab=pre_s_b,pre_d}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l318 sig_type=std_logic lab=park_x,park}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MKn1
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
C {devices/lab_pin.sym} 1320 970 0 0 {name=l320 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1280 1000 2 0 {name=l321 sig_type=std_logic lab=pre_s_b}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l323 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=MKn2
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
C {devices/lab_pin.sym} 1580 970 0 0 {name=l324 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1540 1000 2 0 {name=l325 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l326 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l327 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MHn3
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
C {devices/lab_pin.sym} 1320 570 0 0 {name=l330 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1280 600 2 0 {name=l331 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l332 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l333 sig_type=std_logic lab=vss}
T {park in the hold gate, so the hold waits for the park switches to open} 1340 640 0 0 0.2 0.2 {}
T {park start and hold end} -20 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MLp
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 2 0 {name=l341 sig_type=std_logic lab=pre_late}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l342 sig_type=std_logic lab=pre_s_b}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MLn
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
C {devices/lab_pin.sym} 280 1170 0 0 {name=l344 sig_type=std_logic lab=pre_s_b}
C {devices/lab_pin.sym} 240 1200 2 0 {name=l345 sig_type=std_logic lab=pre_late}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l346 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l347 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MJp
L=12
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
C {devices/lab_pin.sym} 540 1170 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1200 2 0 {name=l349 sig_type=std_logic lab=pre_d_b}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l350 sig_type=std_logic lab=pre_e}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l351 sig_type=std_logic lab=vdd}
T {L 12 keeps the hold closed for about 6 ns at tt} 560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MJn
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
C {devices/lab_pin.sym} 800 1170 0 0 {name=l352 sig_type=std_logic lab=pre_e}
C {devices/lab_pin.sym} 760 1200 2 0 {name=l353 sig_type=std_logic lab=pre_d_b}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l354 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l355 sig_type=std_logic lab=vss}
