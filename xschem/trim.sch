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
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=on5}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=on4}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=on3}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=on2}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=on1}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=on0}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=off5}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=off4}
C {devices/ipin.sym} -400 280 0 0 {name=p13 lab=off3}
C {devices/ipin.sym} -400 320 0 0 {name=p14 lab=off2}
C {devices/ipin.sym} -400 360 0 0 {name=p15 lab=off1}
C {devices/ipin.sym} -400 400 0 0 {name=p16 lab=off0}
C {devices/ipin.sym} -400 440 0 0 {name=p17 lab=half_on}
C {devices/ipin.sym} -400 480 0 0 {name=p18 lab=half_off}
C {devices/ipin.sym} -400 520 0 0 {name=p19 lab=step}
C {devices/ipin.sym} -400 560 0 0 {name=p20 lab=step_b}
C {devices/iopin.sym} -400 600 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} -400 640 0 0 {name=p22 lab=vss}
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
C {devices/lab_pin.sym} -20 1050 2 0 {name=l50 sig_type=std_logic lab=on2,on1,on0}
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
C {devices/lab_pin.sym} 240 1050 2 0 {name=l54 sig_type=std_logic lab=off2,off1,off0}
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
C {devices/lab_pin.sym} 500 1050 2 0 {name=l58 sig_type=std_logic lab=on2,on1,on0}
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
C {devices/lab_pin.sym} 760 1050 2 0 {name=l62 sig_type=std_logic lab=off2,off1,off0}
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
C {devices/lab_pin.sym} -20 1400 2 0 {name=l66 sig_type=std_logic lab=on3}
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
C {devices/lab_pin.sym} 240 1400 2 0 {name=l70 sig_type=std_logic lab=off3}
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
C {devices/lab_pin.sym} 500 1400 2 0 {name=l74 sig_type=std_logic lab=on3}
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
C {devices/lab_pin.sym} 760 1400 2 0 {name=l78 sig_type=std_logic lab=off3}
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
C {devices/lab_pin.sym} -20 1650 2 0 {name=l82 sig_type=std_logic lab=on4}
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
C {devices/lab_pin.sym} 240 1650 2 0 {name=l86 sig_type=std_logic lab=off4}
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
C {devices/lab_pin.sym} 500 1650 2 0 {name=l90 sig_type=std_logic lab=on4}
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
C {devices/lab_pin.sym} 760 1650 2 0 {name=l94 sig_type=std_logic lab=off4}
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
C {devices/lab_pin.sym} -20 1900 2 0 {name=l98 sig_type=std_logic lab=on5}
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
C {devices/lab_pin.sym} 240 1900 2 0 {name=l102 sig_type=std_logic lab=off5}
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
C {devices/lab_pin.sym} 500 1900 2 0 {name=l106 sig_type=std_logic lab=on5}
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
C {devices/lab_pin.sym} 760 1900 2 0 {name=l110 sig_type=std_logic lab=off5}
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
