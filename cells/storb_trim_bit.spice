* storb_trim_bit: level shifter and switch drivers of one trim bit
.subckt storb_trim_bit vf vddd vss tin on onb

* complement on vddd
xmip tinb tin vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for a mid-rail trip
xmin tinb tin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate

* level shifter to vf
* the pull-downs get only vddd (1.62 V at ss, -40 C) against loads that see all of vf,
* so the loads are long and narrow
xmna ua tin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 times the load w/l
xmnb ub tinb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmna
xmpa ua ub vf vf sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak load, only holds the level
xmpb ub ua vf vf sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmpa

* switch drivers
* each edge is a chain of always-on 20 um devices from the rail that limits the gate current, then a
* small switch to the output, so the fast level-shifter edges reach the switch gates only through the
* small switch, and no chain node is left floating
* nine nmos units against three pmos units give rise and fall times near 2 us; a switch opens early in
* its gate's ramp and closes late, so a code change opens the old segments before it shorts the new ones

* on
xmonups on ub onup0 vf sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonup1 onup1 vss vf vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonup2 onup2 vss onup1 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonup3 onup0 vss onup2 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondns on ub ondn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmondn1 ondn1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn2 ondn2 vf ondn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn3 ondn3 vf ondn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn4 ondn4 vf ondn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn5 ondn5 vf ondn4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn6 ondn6 vf ondn5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn7 ondn7 vf ondn6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn8 ondn8 vf ondn7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmondn9 ondn0 vf ondn8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* onb
xmonbups onb ua onbup0 vf sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonbup1 onbup1 vss vf vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbup2 onbup2 vss onbup1 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbup3 onbup0 vss onbup2 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdns onb ua onbdn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonbdn1 onbdn1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn2 onbdn2 vf onbdn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn3 onbdn3 vf onbdn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn4 onbdn4 vf onbdn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn5 onbdn5 vf onbdn4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn6 onbdn6 vf onbdn5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn7 onbdn7 vf onbdn6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn8 onbdn8 vf onbdn7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonbdn9 onbdn0 vf onbdn8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends storb_trim_bit
