* storb_follower: NMOS source follower, VREF at its source
.subckt storb_follower gate vref drain vss

* weak inversion at the string current, gm about 30 uS puts the VREF pole near 2.4 MHz with 2 pF
xm1 drain gate vref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

cw1 vref vss 10f
.ends storb_follower
