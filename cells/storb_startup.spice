* storb_startup: injection into the mirror whenever the mirror carries no current
.subckt storb_startup vdda vss gate nb in

* leaker, four of the longest devices in series with their gates on the follower gate,
* so it is cut off while the follower conducts and fully on when the gate has collapsed
xmlk1 l1 gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlk2 l2 gate l1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlk3 l3 gate l2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlk4 s gate l3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release sense: a copy of the mirror's bias current, 1 uA when running, twice the leaker's worst case
xmsn s nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.6 ps=20.6

* injection, pulls the mirror input down while s is high
xminj in s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6

cw1 s vss 3f
.ends storb_startup
