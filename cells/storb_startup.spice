* storb_startup: injection into the mirror input until the core's own bias current is up
.subckt storb_startup vdda vss gate k in vref

* leaker, cut off with VSG = 0 once k reaches VDDA; s has no pull-down of its own on k, because
* one switched on at a middle k cut the injection while the reset could not take k below it
xmlk s k vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd s s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injection at the leaker current, and a reference of 1.08 times a quarter of it against the
* mirror's quarter-size sense output on k: k rises once the follower adds its own current to the
* injection, and the small excess keeps a running core from being held with the injection on
xminj in s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrf k s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.08 l=4 ad=0.31 as=0.31 pd=3.0 ps=3.0

* k is held low until VREF is up, because the sense alone cannot tell a running core from one
* stalled at a low VREF with current in the string; the pull-up is off once k is high
xmhp h k vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhn h vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhk k h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset of k after a collapse, on while the follower gate is low
xmpd1 p1 gate k k sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd2 p2 gate p1 p1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd3 p3 gate p2 p2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd4 vss gate p3 p3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck k vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

cw1 k vss 3f
cw2 h vss 2f
.ends storb_startup
