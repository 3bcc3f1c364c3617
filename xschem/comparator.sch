v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked latch comparator} -400 -320 0 0 0.6 0.6 {}
T {Index 1 is the left side of each pair, index 0 the right.} -400 -270 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vss}
T {input pair and regenerative latch} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT
L=0.15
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MI[1:0]
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=left_src,right_src}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inp,inn}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {short L for subthreshold speed, narrow to limit kickback into stage 4} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MX[1:0]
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
C {devices/lab_pin.sym} 320 -330 2 0 {name=l9 sig_type=std_logic lab=left,right}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=right,left}
C {devices/lab_pin.sym} 320 -270 2 0 {name=l11 sig_type=std_logic lab=left_src,right_src}
C {devices/lab_pin.sym} 320 -300 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MY[1:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l14 sig_type=std_logic lab=right,left}
C {devices/lab_pin.sym} 320 -570 2 0 {name=l15 sig_type=std_logic lab=left,right}
C {devices/lab_pin.sym} 320 -600 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MPC[3:0]
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 920 -630 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l18 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 920 -570 2 0 {name=l19 sig_type=std_logic lab=left,right,left_src,right_src}
C {devices/lab_pin.sym} 920 -600 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {precharge} 960 -660 0 0 0.2 0.2 {}
T {set-reset latch of two NAND gates, light load on the latch nodes} 1500 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MLpa[1:0]
L=0.15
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
C {devices/lab_pin.sym} 1520 -630 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l22 sig_type=std_logic lab=left,right}
C {devices/lab_pin.sym} 1520 -570 2 0 {name=l23 sig_type=std_logic lab=q,q_b}
C {devices/lab_pin.sym} 1520 -600 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MLpb[1:0]
L=0.15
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
C {devices/lab_pin.sym} 1820 -630 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l26 sig_type=std_logic lab=q_b,q}
C {devices/lab_pin.sym} 1820 -570 2 0 {name=l27 sig_type=std_logic lab=q,q_b}
C {devices/lab_pin.sym} 1820 -600 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MLna[1:0]
L=0.15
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
C {devices/lab_pin.sym} 1520 -330 2 0 {name=l29 sig_type=std_logic lab=q,q_b}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l30 sig_type=std_logic lab=left,right}
C {devices/lab_pin.sym} 1520 -270 2 0 {name=l31 sig_type=std_logic lab=ml1_x,ml2_x}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MLnb[1:0]
L=0.15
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
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l33 sig_type=std_logic lab=ml1_x,ml2_x}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l34 sig_type=std_logic lab=q_b,q}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l36 sig_type=std_logic lab=vss}
T {output inverter} 2200 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MOp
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
C {devices/lab_pin.sym} 2220 -630 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l38 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2220 -570 2 0 {name=l39 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 2220 -600 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MOn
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
C {devices/lab_pin.sym} 2220 -330 2 0 {name=l41 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l42 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2220 -270 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -300 2 0 {name=l44 sig_type=std_logic lab=vss}
