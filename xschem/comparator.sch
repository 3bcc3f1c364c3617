v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked latch comparator} -400 -320 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vss}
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l242 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 2 0 {name=l243 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 30 0 0 {name=l244 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l245 sig_type=std_logic lab=vss}
T {tail, off while strobe is low} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 280 -30 0 0 {name=l246 sig_type=std_logic lab=left_src}
C {devices/lab_pin.sym} 240 0 2 0 {name=l247 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 30 0 0 {name=l248 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l249 sig_type=std_logic lab=vss}
T {short L for subthreshold speed, narrow to limit kickback into stage 4} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 540 -30 0 0 {name=l250 sig_type=std_logic lab=right_src}
C {devices/lab_pin.sym} 500 0 2 0 {name=l251 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 30 0 0 {name=l252 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 0 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 800 -30 0 0 {name=l254 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 760 0 2 0 {name=l255 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 800 30 0 0 {name=l256 sig_type=std_logic lab=left_src}
C {devices/lab_pin.sym} 800 0 0 0 {name=l257 sig_type=std_logic lab=vss}
T {regenerative pair} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l258 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l259 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l260 sig_type=std_logic lab=right_src}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l261 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l263 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l264 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 0 2 0 {name=l267 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l268 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 0 2 0 {name=l271 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l272 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l273 sig_type=std_logic lab=vdd}
T {precharge, no static current} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M8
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 2 0 {name=l275 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 250 0 0 {name=l276 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 220 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=M9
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
C {devices/lab_pin.sym} 280 190 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 220 2 0 {name=l279 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 280 250 0 0 {name=l280 sig_type=std_logic lab=left_src}
C {devices/lab_pin.sym} 280 220 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=M10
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
C {devices/lab_pin.sym} 540 190 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 220 2 0 {name=l283 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 540 250 0 0 {name=l284 sig_type=std_logic lab=right_src}
C {devices/lab_pin.sym} 540 220 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=ML1pa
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
C {devices/lab_pin.sym} 800 190 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 220 2 0 {name=l287 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 800 250 0 0 {name=l288 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 800 220 0 0 {name=l289 sig_type=std_logic lab=vdd}
T {set-reset latch, light load on the latch nodes} 820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=ML1pb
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
C {devices/lab_pin.sym} 1060 190 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 220 2 0 {name=l291 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l292 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=ML1na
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
C {devices/lab_pin.sym} 1320 190 0 0 {name=l294 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 220 2 0 {name=l295 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l296 sig_type=std_logic lab=ml1_x}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l297 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=ML1nb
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
C {devices/lab_pin.sym} 1580 190 0 0 {name=l298 sig_type=std_logic lab=ml1_x}
C {devices/lab_pin.sym} 1540 220 2 0 {name=l299 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l301 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=ML2pa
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
C {devices/lab_pin.sym} 1840 190 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 220 2 0 {name=l303 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l304 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=ML2pb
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
C {devices/lab_pin.sym} 20 410 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 440 2 0 {name=l307 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 470 0 0 {name=l308 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 20 440 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=ML2na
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
C {devices/lab_pin.sym} 280 410 0 0 {name=l310 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 240 440 2 0 {name=l311 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 280 470 0 0 {name=l312 sig_type=std_logic lab=ml2_x}
C {devices/lab_pin.sym} 280 440 0 0 {name=l313 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=ML2nb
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
C {devices/lab_pin.sym} 540 410 0 0 {name=l314 sig_type=std_logic lab=ml2_x}
C {devices/lab_pin.sym} 500 440 2 0 {name=l315 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 470 0 0 {name=l316 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 440 0 0 {name=l317 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MOp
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
C {devices/lab_pin.sym} 800 410 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 440 2 0 {name=l319 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 800 470 0 0 {name=l320 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 800 440 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MOn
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
C {devices/lab_pin.sym} 1060 410 0 0 {name=l322 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1020 440 2 0 {name=l323 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l325 sig_type=std_logic lab=vss}
