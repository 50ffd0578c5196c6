* storb_mirror: cascoded PMOS current amplifier of the global loop
.subckt storb_mirror vdda vss in tail ie1 ie2 ld sense

* input, wide-swing cascode so the follower drain sits a VSG below VDDA
xmi1 xi in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=10 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmi2 in vc xi vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* tail, one long device because it keeps only 0.2 to 0.3 V at ss, -40 C, 3.0 V; its gate and
* the emitter sources' gates are on the filtered line gf
xmt tail gf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=10 ad=4.64 as=4.64 pd=32.6 ps=32.6

* emitter currents, strong inversion (Vov about 0.2 V) and 640 um2 each for matching
xme1 xe1 gf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=20 ad=9.28 as=9.28 pd=64.6 ps=64.6
xmc1 ie1 vc xe1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xme2 xe2 gf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=20 ad=9.28 as=9.28 pd=64.6 ps=64.6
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

* gf filter, 1.3 Mohm into about 3 pF of gate (near 40 kHz): the E1-E2 imbalance and the tail
* currents carry the global loop's gain near 1 to 2 MHz, and a common filter keeps E1 and E2 equal
xrgf1 in gf1 vdda sky130_fd_pr__res_high_po_0p35 l=350
xrgf2 gf1 gf2 vdda sky130_fd_pr__res_high_po_0p35 l=350
xrgf3 gf2 gf3 vdda sky130_fd_pr__res_high_po_0p35 l=350
xrgf4 gf3 gf vdda sky130_fd_pr__res_high_po_0p35 l=350

* start-up sense, a quarter of the tail current, taken after the filter and cascoded like the
* emitter outputs so that the start-up sees the current that the core is actually biased with
xms xs gf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc sense vc xs vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, 0.5 uA into an NMOS mirror and a weak PMOS diode
xmb nb in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnb1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmnb2 vc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6
* W/L a fortieth of the cascodes, so the main devices keep about 0.2 V above VDSsat at ss, -40 C
xmpb vc vc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw1 in vss 15f
cw2 vc vss 10f
cw3 xi vss 3f
cw4 xe1 vss 3f
cw5 xe2 vss 3f
cw6 nb vss 3f
.ends storb_mirror
