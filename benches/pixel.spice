* 3T pixel and column line (bench model)

.subckt pixel col fd_step vpix rst_b sel vss cfd=5f cstep=1f cline=2p

* reset to vpix through a pfet so the column starts high
* Release rst_b with an edge of 100 ns or more, because a fast edge injects fd above vpix
* and forward-biases its junction. L=1 keeps the off leakage low at ff_hot.
xreset fd rst_b vpix vpix sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* buffer fd onto the column through the row select
* The select is wide and the follower narrow so the select stays in triode with sel at vpix.
xfollower vpix fd source vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.48 nrs=0.48 sa=0 sb=0 sd=0 mult=1 m=1
xselect source sel col vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* couple the photon step into fd
cfd fd vss {cfd}
cstep fd_step fd {cstep}

* load the column line
cline col vss {cline}
.ends
