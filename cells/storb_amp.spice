* storb_amp: mirror load, second stage, Miller compensation
.subckt storb_amp d1 d2 gate vss

* first-stage load, two 5/16 devices in series a side (5/32, longer than the kit's 20 um bins):
* at a given gate area its share of the offset falls as 1/L; the overdrive rises to about 0.25 V
xm3a d2 d2 s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3b s3 d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4a d1 d2 s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4b s4 d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage, weak inversion at 1 uA for the most gm, which sets the positive gain of the global loop
xm5 gate d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* miller capacitor with nulling resistor; 26 x 26 um (about 1.4 pF) keeps both loops near 50 deg
* with the larger input pair and the longer loads, whose mirror pole sits lower
xcc gate cz sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrz cz d1 vss sky130_fd_pr__res_high_po_0p69 l=27.5

* wire loads
cw1 d1 vss 5f
cw2 d2 vss 5f
cw3 gate vss 8f
.ends storb_amp
