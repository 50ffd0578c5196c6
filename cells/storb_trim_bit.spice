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
* each output is three 20 um devices in series, so a gate takes about a microsecond to swing and the
* channel charge of a switch leaves it over that time rather than as one step on vref
xmpon1 on ub pon1 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpon2 pon1 ub pon2 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpon3 pon2 ub vf vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnon1 on ub non1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnon2 non1 ub non2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnon3 non2 ub vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmponb1 onb ua ponb1 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmponb2 ponb1 ua ponb2 vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmponb3 ponb2 ua vf vf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnonb1 onb ua nonb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnonb2 nonb1 ua nonb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnonb3 nonb2 ua vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends storb_trim_bit
