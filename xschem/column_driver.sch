v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe, input hold and trim step driver} -400 -320 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=freeze4}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=strobe_in}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=inhold_in}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=step_in}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=inhold}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=inhold_b}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=step}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=vss}
T {strobe gate} -20 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MGp[1:0]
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
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=freeze4,strobe_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MGn[1:0]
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
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=strobe_b,strobe_x}
C {devices/lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=strobe_in,freeze4}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=strobe_x,vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {L 2 keeps the strobe 1 ns behind freeze4 at ff_hot} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MGBp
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
C {devices/lab_pin.sym} 500 0 2 0 {name=l10 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MGBn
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
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 760 0 2 0 {name=l14 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {input hold buffer} -20 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIp[1:0]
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 2 0 {name=l18 sig_type=std_logic lab=inhold_in,inhold_b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=inhold_b,inhold}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MIn[1:0]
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
C {devices/lab_pin.sym} 280 170 0 0 {name=l21 sig_type=std_logic lab=inhold_b,inhold}
C {devices/lab_pin.sym} 240 200 2 0 {name=l22 sig_type=std_logic lab=inhold_in,inhold_b}
C {devices/lab_pin.sym} 280 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {trim step delay} -20 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MS1p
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 2 0 {name=l26 sig_type=std_logic lab=step_in}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=step_in_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MS1n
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
C {devices/lab_pin.sym} 280 370 0 0 {name=l29 sig_type=std_logic lab=step_in_b}
C {devices/lab_pin.sym} 240 400 2 0 {name=l30 sig_type=std_logic lab=step_in}
C {devices/lab_pin.sym} 280 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MS2p[1:0]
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
C {devices/lab_pin.sym} 540 370 0 0 {name=l33 sig_type=std_logic lab=vdd,step_x}
C {devices/lab_pin.sym} 500 400 2 0 {name=l34 sig_type=std_logic lab=step_in_b}
C {devices/lab_pin.sym} 540 430 0 0 {name=l35 sig_type=std_logic lab=step_x,step_ramp}
C {devices/lab_pin.sym} 540 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {Two L 9.75 in series delay the rising step by 25 ns at tt. One device of L 20 fails the model check at ss.} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MS2n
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
C {devices/lab_pin.sym} 800 370 0 0 {name=l37 sig_type=std_logic lab=step_ramp}
C {devices/lab_pin.sym} 760 400 2 0 {name=l38 sig_type=std_logic lab=step_in_b}
C {devices/lab_pin.sym} 800 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MS3p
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
C {devices/lab_pin.sym} 1060 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l42 sig_type=std_logic lab=step_ramp}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MS3n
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
C {devices/lab_pin.sym} 1320 370 0 0 {name=l45 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 1280 400 2 0 {name=l46 sig_type=std_logic lab=step_ramp}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=MS4p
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
C {devices/lab_pin.sym} 1580 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 400 2 0 {name=l50 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l51 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MS4n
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
C {devices/lab_pin.sym} 1840 370 0 0 {name=l53 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 1800 400 2 0 {name=l54 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l56 sig_type=std_logic lab=vss}
