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
xmpon on ub vf vf sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the gates only move on a code change
xmnon on ub vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmpon
xmponb onb ua vf vf sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmpon
xmnonb onb ua vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmpon
.ends storb_trim_bit
