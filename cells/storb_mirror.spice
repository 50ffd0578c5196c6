* storb_mirror: cascoded PMOS current amplifier of the global loop
.subckt storb_mirror vdda vss in tail ie1 ie2 ld nb

* input, wide-swing cascode so the follower drain sits a VSG below VDDA
xmi1 xi in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=10 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmi2 in vc xi vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* tail, one long device because it keeps only 0.2 to 0.3 V at ss, -40 C, 3.0 V
xmt tail in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=10 ad=4.64 as=4.64 pd=32.6 ps=32.6

* emitter currents, strong inversion (Vov about 0.2 V) and 640 um2 each for matching
xme1 xe1 in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=20 ad=9.28 as=9.28 pd=64.6 ps=64.6
xmc1 ie1 vc xe1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xme2 xe2 in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=20 ad=9.28 as=9.28 pd=64.6 ps=64.6
xmc2 ie2 vc xe2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* second-stage load, uncascoded to keep the gate drive headroom
xmld ld lg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=10 ad=4.64 as=4.64 pd=32.6 ps=32.6

* the load's gate is low-passed to VDDA near 100 kHz (1.3 Mohm, 1.25 pF), because the follower's
* load current mirrored straight into the second stage is positive feedback near the local loop's UGB
xrlg1 in lg1 vdda sky130_fd_pr__res_high_po_0p35 l=350
xrlg2 lg1 lg2 vdda sky130_fd_pr__res_high_po_0p35 l=350
xrlg3 lg2 lg3 vdda sky130_fd_pr__res_high_po_0p35 l=350
xrlg4 lg3 lg vdda sky130_fd_pr__res_high_po_0p35 l=350
xclg vdda lg sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* cascode bias, 0.5 uA into an NMOS mirror and a weak PMOS diode
xmb nb in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnb1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmnb2 vc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6
* W/L a tenth of the cascodes, so the main devices keep about 1.3 Vov across them
xmpb vc vc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.6 ps=4.6

* wire loads
cw1 in vss 15f
cw2 vc vss 10f
cw3 xi vss 3f
cw4 xe1 vss 3f
cw5 xe2 vss 3f
cw6 nb vss 3f
.ends storb_mirror
