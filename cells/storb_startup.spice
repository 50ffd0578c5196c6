* storb_startup: injection into the mirror input until the core's own bias current is up
.subckt storb_startup vdda vss gate k in vref

* leaker, cut off with VSG = 0 once k reaches VDDA; s has no pull-down of its own on k, because
* one switched on at a middle k cut the injection and held the core at a low-current point
xmlk s k vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd s s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injection at the leaker current, and a reference of 1.08 times a quarter of it against the
* mirror's quarter-size sense output on k: k rises once the follower adds its own current to the
* injection, and the small excess keeps a running core from being held with the injection on
xminj in s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrf k s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.08 l=4 ad=0.31 as=0.31 pd=3.0 ps=3.0

* k is held low while VREF is down, which also re-arms the start-up after a collapse; the sense
* alone cannot tell a running core from one stalled at a low VREF with current in the string.
* the long NMOS on VREF only wins against the pull-up once VREF is near its final value, because
* at sf, -40 C the core also stalls near 0.75 V
* the pull-up of h is four of the longest devices in series with their gates on the follower
* gate, so it is nearly off in operation and strong once the follower gate has fallen
xmhp1 h1 gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhp2 h2 gate h1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhp3 h3 gate h2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhp4 h gate h3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhn h vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhk k h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck k vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

cw1 k vss 3f
cw2 h vss 2f
.ends storb_startup
