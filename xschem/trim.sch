v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential trim array} -400 -320 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vtrim_lo}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vtrim_hi}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=code5}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=code4}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=code1}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=code0}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=half}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=step}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p14 lab=vss}
T {bank step inverter} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSTp
L=0.25
W=2.5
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
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MSTn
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bit gates, NAND of code and step} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MGpa[5:0]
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
C {devices/lab_pin.sym} 20 320 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 350 2 0 {name=l10 sig_type=std_logic lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 380 0 0 {name=l11 sig_type=std_logic lab=off[5:0]}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 350 0 0 {name=MGpb[5:0]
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
C {devices/lab_pin.sym} 280 320 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 350 2 0 {name=l14 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 280 380 0 0 {name=l15 sig_type=std_logic lab=off[5:0]}
C {devices/lab_pin.sym} 280 350 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 350 0 0 {name=MGna[5:0]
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
C {devices/lab_pin.sym} 540 320 0 0 {name=l17 sig_type=std_logic lab=off[5:0]}
C {devices/lab_pin.sym} 500 350 2 0 {name=l18 sig_type=std_logic lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 540 380 0 0 {name=l19 sig_type=std_logic lab=stack[5:0]}
C {devices/lab_pin.sym} 540 350 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 350 0 0 {name=MGnb[5:0]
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
C {devices/lab_pin.sym} 800 320 0 0 {name=l21 sig_type=std_logic lab=stack[5:0]}
C {devices/lab_pin.sym} 760 350 2 0 {name=l22 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 800 380 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 350 0 0 {name=l24 sig_type=std_logic lab=vss}
T {bit inverters} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MIp[3:0]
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
C {devices/lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 2 0 {name=l26 sig_type=std_logic lab=off[3:0]}
C {devices/lab_pin.sym} 20 730 0 0 {name=l27 sig_type=std_logic lab=on[3:0]}
C {devices/lab_pin.sym} 20 700 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 700 0 0 {name=MIn[3:0]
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
C {devices/lab_pin.sym} 280 670 0 0 {name=l29 sig_type=std_logic lab=on[3:0]}
C {devices/lab_pin.sym} 240 700 2 0 {name=l30 sig_type=std_logic lab=off[3:0]}
C {devices/lab_pin.sym} 280 730 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 700 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MIp4
L=0.25
W=1.2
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
C {devices/lab_pin.sym} 540 670 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 700 2 0 {name=l34 sig_type=std_logic lab=off[4]}
C {devices/lab_pin.sym} 540 730 0 0 {name=l35 sig_type=std_logic lab=on[4]}
C {devices/lab_pin.sym} 540 700 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 700 0 0 {name=MIn4
L=0.25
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
C {devices/lab_pin.sym} 800 670 0 0 {name=l37 sig_type=std_logic lab=on[4]}
C {devices/lab_pin.sym} 760 700 2 0 {name=l38 sig_type=std_logic lab=off[4]}
C {devices/lab_pin.sym} 800 730 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 700 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=MIp5
L=0.25
W=2.5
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
C {devices/lab_pin.sym} 1060 670 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 700 2 0 {name=l42 sig_type=std_logic lab=off[5]}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l43 sig_type=std_logic lab=on[5]}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MIn5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l45 sig_type=std_logic lab=on[5]}
C {devices/lab_pin.sym} 1280 700 2 0 {name=l46 sig_type=std_logic lab=off[5]}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bits 4 and 5 drive the wider switches} 520 620 0 0 0.2 0.2 {}
T {plate switches, bits 2 to 0} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MSph[2:0]
L=0.15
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
C {devices/lab_pin.sym} 20 1020 0 0 {name=l49 sig_type=std_logic lab=plate_p[2:0]}
C {devices/lab_pin.sym} -20 1050 2 0 {name=l50 sig_type=std_logic lab=on[2:0]}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l51 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1050 0 0 {name=MSpl[2:0]
L=0.15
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
C {devices/lab_pin.sym} 280 1020 0 0 {name=l53 sig_type=std_logic lab=plate_p[2:0]}
C {devices/lab_pin.sym} 240 1050 2 0 {name=l54 sig_type=std_logic lab=off[2:0]}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l55 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1050 0 0 {name=MSnl[2:0]
L=0.15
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
C {devices/lab_pin.sym} 540 1020 0 0 {name=l57 sig_type=std_logic lab=plate_n[2:0]}
C {devices/lab_pin.sym} 500 1050 2 0 {name=l58 sig_type=std_logic lab=on[2:0]}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l59 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1050 0 0 {name=MSnh[2:0]
L=0.15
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
C {devices/lab_pin.sym} 800 1020 0 0 {name=l61 sig_type=std_logic lab=plate_n[2:0]}
C {devices/lab_pin.sym} 760 1050 2 0 {name=l62 sig_type=std_logic lab=off[2:0]}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l63 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l64 sig_type=std_logic lab=vss}
T {plate switches, bits 3 to 5 and the bank} 0 1300 0 0 0.3 0.3 {}
T {Width scales with the units moved (0.375 um a unit),
so the plates settle within 25 ns at ss_cold.} 1060 1340 0 0 0.2 0.2 {}
T {bit 3} -260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MSph3
L=0.15
W=3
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
C {devices/lab_pin.sym} 20 1370 0 0 {name=l65 sig_type=std_logic lab=plate_p[3]}
C {devices/lab_pin.sym} -20 1400 2 0 {name=l66 sig_type=std_logic lab=on[3]}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l67 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MSpl3
L=0.15
W=3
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
C {devices/lab_pin.sym} 280 1370 0 0 {name=l69 sig_type=std_logic lab=plate_p[3]}
C {devices/lab_pin.sym} 240 1400 2 0 {name=l70 sig_type=std_logic lab=off[3]}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l71 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=MSnl3
L=0.15
W=3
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
C {devices/lab_pin.sym} 540 1370 0 0 {name=l73 sig_type=std_logic lab=plate_n[3]}
C {devices/lab_pin.sym} 500 1400 2 0 {name=l74 sig_type=std_logic lab=on[3]}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l75 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MSnh3
L=0.15
W=3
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
C {devices/lab_pin.sym} 800 1370 0 0 {name=l77 sig_type=std_logic lab=plate_n[3]}
C {devices/lab_pin.sym} 760 1400 2 0 {name=l78 sig_type=std_logic lab=off[3]}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l79 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {bit 4} -260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MSph4
L=0.15
W=6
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
C {devices/lab_pin.sym} 20 1620 0 0 {name=l81 sig_type=std_logic lab=plate_p[4]}
C {devices/lab_pin.sym} -20 1650 2 0 {name=l82 sig_type=std_logic lab=on[4]}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l83 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1650 0 0 {name=MSpl4
L=0.15
W=6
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
C {devices/lab_pin.sym} 280 1620 0 0 {name=l85 sig_type=std_logic lab=plate_p[4]}
C {devices/lab_pin.sym} 240 1650 2 0 {name=l86 sig_type=std_logic lab=off[4]}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l87 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1650 0 0 {name=MSnl4
L=0.15
W=6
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
C {devices/lab_pin.sym} 540 1620 0 0 {name=l89 sig_type=std_logic lab=plate_n[4]}
C {devices/lab_pin.sym} 500 1650 2 0 {name=l90 sig_type=std_logic lab=on[4]}
C {devices/lab_pin.sym} 540 1680 0 0 {name=l91 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 540 1650 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1650 0 0 {name=MSnh4
L=0.15
W=6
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
C {devices/lab_pin.sym} 800 1620 0 0 {name=l93 sig_type=std_logic lab=plate_n[4]}
C {devices/lab_pin.sym} 760 1650 2 0 {name=l94 sig_type=std_logic lab=off[4]}
C {devices/lab_pin.sym} 800 1680 0 0 {name=l95 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l96 sig_type=std_logic lab=vss}
T {bit 5} -260 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MSph5
L=0.15
W=12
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
C {devices/lab_pin.sym} 20 1870 0 0 {name=l97 sig_type=std_logic lab=plate_p[5]}
C {devices/lab_pin.sym} -20 1900 2 0 {name=l98 sig_type=std_logic lab=on[5]}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l99 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1900 0 0 {name=MSpl5
L=0.15
W=12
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
C {devices/lab_pin.sym} 280 1870 0 0 {name=l101 sig_type=std_logic lab=plate_p[5]}
C {devices/lab_pin.sym} 240 1900 2 0 {name=l102 sig_type=std_logic lab=off[5]}
C {devices/lab_pin.sym} 280 1930 0 0 {name=l103 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=MSnl5
L=0.15
W=12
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
C {devices/lab_pin.sym} 540 1870 0 0 {name=l105 sig_type=std_logic lab=plate_n[5]}
C {devices/lab_pin.sym} 500 1900 2 0 {name=l106 sig_type=std_logic lab=on[5]}
C {devices/lab_pin.sym} 540 1930 0 0 {name=l107 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 540 1900 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1900 0 0 {name=MSnh5
L=0.15
W=12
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
C {devices/lab_pin.sym} 800 1870 0 0 {name=l109 sig_type=std_logic lab=plate_n[5]}
C {devices/lab_pin.sym} 760 1900 2 0 {name=l110 sig_type=std_logic lab=off[5]}
C {devices/lab_pin.sym} 800 1930 0 0 {name=l111 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l112 sig_type=std_logic lab=vss}
T {bank} -260 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=MSbankph
L=0.15
W=12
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
C {devices/lab_pin.sym} 20 2120 0 0 {name=l113 sig_type=std_logic lab=bank_p}
C {devices/lab_pin.sym} -20 2150 2 0 {name=l114 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l115 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 2150 0 0 {name=MSbankpl
L=0.15
W=12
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
C {devices/lab_pin.sym} 280 2120 0 0 {name=l117 sig_type=std_logic lab=bank_p}
C {devices/lab_pin.sym} 240 2150 2 0 {name=l118 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 280 2180 0 0 {name=l119 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 2150 0 0 {name=MSbanknl
L=0.15
W=12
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
C {devices/lab_pin.sym} 540 2120 0 0 {name=l121 sig_type=std_logic lab=bank_n}
C {devices/lab_pin.sym} 500 2150 2 0 {name=l122 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 540 2180 0 0 {name=l123 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 540 2150 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2150 0 0 {name=MSbanknh
L=0.15
W=12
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
C {devices/lab_pin.sym} 800 2120 0 0 {name=l125 sig_type=std_logic lab=bank_n}
C {devices/lab_pin.sym} 760 2150 2 0 {name=l126 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 800 2180 0 0 {name=l127 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 800 2150 0 0 {name=l128 sig_type=std_logic lab=vss}
T {half unit} 1820 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 350 0 0 {name=MGhalfpa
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
C {devices/lab_pin.sym} 1840 320 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 350 2 0 {name=l130 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1840 380 0 0 {name=l131 sig_type=std_logic lab=half_off}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 350 0 0 {name=MGhalfpb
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
C {devices/lab_pin.sym} 2100 320 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 350 2 0 {name=l134 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 2100 380 0 0 {name=l135 sig_type=std_logic lab=half_off}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 350 0 0 {name=MGhalfna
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
C {devices/lab_pin.sym} 2360 320 0 0 {name=l137 sig_type=std_logic lab=half_off}
C {devices/lab_pin.sym} 2320 350 2 0 {name=l138 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2360 380 0 0 {name=l139 sig_type=std_logic lab=half_stack}
C {devices/lab_pin.sym} 2360 350 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 350 0 0 {name=MGhalfnb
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
C {devices/lab_pin.sym} 2620 320 0 0 {name=l141 sig_type=std_logic lab=half_stack}
C {devices/lab_pin.sym} 2580 350 2 0 {name=l142 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 2620 380 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 700 0 0 {name=MIhalfp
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
C {devices/lab_pin.sym} 1840 670 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 700 2 0 {name=l146 sig_type=std_logic lab=half_off}
C {devices/lab_pin.sym} 1840 730 0 0 {name=l147 sig_type=std_logic lab=half_on}
C {devices/lab_pin.sym} 1840 700 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 700 0 0 {name=MIhalfn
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
C {devices/lab_pin.sym} 2100 670 0 0 {name=l149 sig_type=std_logic lab=half_on}
C {devices/lab_pin.sym} 2060 700 2 0 {name=l150 sig_type=std_logic lab=half_off}
C {devices/lab_pin.sym} 2100 730 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 700 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1050 0 0 {name=MShalfph
L=0.15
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
C {devices/lab_pin.sym} 1840 1020 0 0 {name=l153 sig_type=std_logic lab=half_p}
C {devices/lab_pin.sym} 1800 1050 2 0 {name=l154 sig_type=std_logic lab=half_on}
C {devices/lab_pin.sym} 1840 1080 0 0 {name=l155 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 1840 1050 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1050 0 0 {name=MShalfpl
L=0.15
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
C {devices/lab_pin.sym} 2100 1020 0 0 {name=l157 sig_type=std_logic lab=half_p}
C {devices/lab_pin.sym} 2060 1050 2 0 {name=l158 sig_type=std_logic lab=half_off}
C {devices/lab_pin.sym} 2100 1080 0 0 {name=l159 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 2100 1050 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1050 0 0 {name=MShalfnl
L=0.15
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
C {devices/lab_pin.sym} 2360 1020 0 0 {name=l161 sig_type=std_logic lab=half_n}
C {devices/lab_pin.sym} 2320 1050 2 0 {name=l162 sig_type=std_logic lab=half_on}
C {devices/lab_pin.sym} 2360 1080 0 0 {name=l163 sig_type=std_logic lab=vtrim_lo}
C {devices/lab_pin.sym} 2360 1050 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1050 0 0 {name=MShalfnh
L=0.15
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
C {devices/lab_pin.sym} 2620 1020 0 0 {name=l165 sig_type=std_logic lab=half_n}
C {devices/lab_pin.sym} 2580 1050 2 0 {name=l166 sig_type=std_logic lab=half_off}
C {devices/lab_pin.sym} 2620 1080 0 0 {name=l167 sig_type=std_logic lab=vtrim_hi}
C {devices/lab_pin.sym} 2620 1050 0 0 {name=l168 sig_type=std_logic lab=vss}
T {capacitors, one per bit and side} 0 2400 0 0 0.3 0.3 {}
T {MF repeats the 1.85 um unit (8 fF with its rim, 100 uV LSB),
so the binary ratio holds exactly, rim included.} 0 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=Cp0 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2470 2 0 {name=l169 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 2530 2 0 {name=l170 sig_type=std_logic lab=plate_p[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2500 0 0 {name=Cp1 model=cap_mim_m3_1 W=1.85 L=1.85 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 260 2470 2 0 {name=l171 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 260 2530 2 0 {name=l172 sig_type=std_logic lab=plate_p[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2500 0 0 {name=Cp2 model=cap_mim_m3_1 W=1.85 L=1.85 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 520 2470 2 0 {name=l173 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 520 2530 2 0 {name=l174 sig_type=std_logic lab=plate_p[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2500 0 0 {name=Cp3 model=cap_mim_m3_1 W=1.85 L=1.85 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2470 2 0 {name=l175 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 780 2530 2 0 {name=l176 sig_type=std_logic lab=plate_p[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2500 0 0 {name=Cp4 model=cap_mim_m3_1 W=1.85 L=1.85 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2470 2 0 {name=l177 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1040 2530 2 0 {name=l178 sig_type=std_logic lab=plate_p[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2500 0 0 {name=Cp5 model=cap_mim_m3_1 W=1.85 L=1.85 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2470 2 0 {name=l179 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 2530 2 0 {name=l180 sig_type=std_logic lab=plate_p[5]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2500 0 0 {name=Cbankp model=cap_mim_m3_1 W=1.85 L=1.85 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2470 2 0 {name=l181 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1560 2530 2 0 {name=l182 sig_type=std_logic lab=bank_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 2500 0 0 {name=Chalfp model=cap_mim_m3_1 W=1.27 L=1.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2470 2 0 {name=l183 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1820 2530 2 0 {name=l184 sig_type=std_logic lab=half_p}
T {4 fF with its rim} 1900 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2750 0 0 {name=Cn0 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2720 2 0 {name=l185 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 2780 2 0 {name=l186 sig_type=std_logic lab=plate_n[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2750 0 0 {name=Cn1 model=cap_mim_m3_1 W=1.85 L=1.85 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 260 2720 2 0 {name=l187 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 2780 2 0 {name=l188 sig_type=std_logic lab=plate_n[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2750 0 0 {name=Cn2 model=cap_mim_m3_1 W=1.85 L=1.85 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 520 2720 2 0 {name=l189 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 2780 2 0 {name=l190 sig_type=std_logic lab=plate_n[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2750 0 0 {name=Cn3 model=cap_mim_m3_1 W=1.85 L=1.85 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2720 2 0 {name=l191 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 2780 2 0 {name=l192 sig_type=std_logic lab=plate_n[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2750 0 0 {name=Cn4 model=cap_mim_m3_1 W=1.85 L=1.85 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2720 2 0 {name=l193 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1040 2780 2 0 {name=l194 sig_type=std_logic lab=plate_n[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2750 0 0 {name=Cn5 model=cap_mim_m3_1 W=1.85 L=1.85 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2720 2 0 {name=l195 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1300 2780 2 0 {name=l196 sig_type=std_logic lab=plate_n[5]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2750 0 0 {name=Cbankn model=cap_mim_m3_1 W=1.85 L=1.85 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2720 2 0 {name=l197 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1560 2780 2 0 {name=l198 sig_type=std_logic lab=bank_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 2750 0 0 {name=Chalfn model=cap_mim_m3_1 W=1.27 L=1.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2720 2 0 {name=l199 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1820 2780 2 0 {name=l200 sig_type=std_logic lab=half_n}
