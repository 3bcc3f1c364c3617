v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim drivers} -400 -320 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=code5}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=code4}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=code3}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=half}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=step}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=on5}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=on4}
C {devices/opin.sym} -400 200 0 0 {name=p11 lab=on3}
C {devices/opin.sym} -400 240 0 0 {name=p12 lab=on2}
C {devices/opin.sym} -400 280 0 0 {name=p13 lab=on1}
C {devices/opin.sym} -400 320 0 0 {name=p14 lab=on0}
C {devices/opin.sym} -400 360 0 0 {name=p15 lab=off5}
C {devices/opin.sym} -400 400 0 0 {name=p16 lab=off4}
C {devices/opin.sym} -400 440 0 0 {name=p17 lab=off3}
C {devices/opin.sym} -400 480 0 0 {name=p18 lab=off2}
C {devices/opin.sym} -400 520 0 0 {name=p19 lab=off1}
C {devices/opin.sym} -400 560 0 0 {name=p20 lab=off0}
C {devices/opin.sym} -400 600 0 0 {name=p21 lab=half_on}
C {devices/opin.sym} -400 640 0 0 {name=p22 lab=half_off}
C {devices/opin.sym} -400 680 0 0 {name=p23 lab=step_b}
C {devices/iopin.sym} -400 720 0 0 {name=p24 lab=vdd}
C {devices/iopin.sym} -400 760 0 0 {name=p25 lab=vss}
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
C {devices/lab_pin.sym} 20 380 0 0 {name=l11 sig_type=std_logic lab=off5,off4,off3,off2,off1,off0}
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
C {devices/lab_pin.sym} 280 380 0 0 {name=l15 sig_type=std_logic lab=off5,off4,off3,off2,off1,off0}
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
C {devices/lab_pin.sym} 540 320 0 0 {name=l17 sig_type=std_logic lab=off5,off4,off3,off2,off1,off0}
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
C {devices/lab_pin.sym} -20 700 2 0 {name=l26 sig_type=std_logic lab=off3,off2,off1,off0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l27 sig_type=std_logic lab=on3,on2,on1,on0}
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
C {devices/lab_pin.sym} 280 670 0 0 {name=l29 sig_type=std_logic lab=on3,on2,on1,on0}
C {devices/lab_pin.sym} 240 700 2 0 {name=l30 sig_type=std_logic lab=off3,off2,off1,off0}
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
C {devices/lab_pin.sym} 500 700 2 0 {name=l34 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 540 730 0 0 {name=l35 sig_type=std_logic lab=on4}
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
C {devices/lab_pin.sym} 800 670 0 0 {name=l37 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 760 700 2 0 {name=l38 sig_type=std_logic lab=off4}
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
C {devices/lab_pin.sym} 1020 700 2 0 {name=l42 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l43 sig_type=std_logic lab=on5}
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
C {devices/lab_pin.sym} 1320 670 0 0 {name=l45 sig_type=std_logic lab=on5}
C {devices/lab_pin.sym} 1280 700 2 0 {name=l46 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bits 4 and 5 drive the wider switches} 520 620 0 0 0.2 0.2 {}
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
