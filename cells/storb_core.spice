* storb_core: offset-PTAT input pair and bandgap string
.subckt storb_core rtop e1 e2 tail d1 d2 vss

* R2, top of the string below the trim ladder; nine bars set K so that code 128 gives 1.200 V
xr21 rtop r21 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr22 r21 r22 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr23 r22 r23 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr24 r23 r24 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr25 r24 r25 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr26 r25 r26 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr27 r26 r27 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr28 r27 r28 vss sky130_fd_pr__res_high_po_0p69 l=87.3
xr29 r28 b2 vss sky130_fd_pr__res_high_po_0p69 l=87.3

* R1 sets I = dVBE/R1 so that R2 and the ladder carry about 1.0 uA at 27 C, 0.61 mV a step,
* with rx's current taken out of them (four 12.4k units)
xr11 b2 r11 vss sky130_fd_pr__res_high_po_0p69 l=25.2
xr12 r11 r12 vss sky130_fd_pr__res_high_po_0p69 l=25.2
xr13 r12 r13 vss sky130_fd_pr__res_high_po_0p69 l=25.2
xr14 r13 b1 vss sky130_fd_pr__res_high_po_0p69 l=25.2

* base resistor of Q1, a unit and a short piece: rx takes Q2's emitter current below Q1's, so
* the base currents no longer match, and this value keeps the zero-TC voltage within 2 mV while
* the PNPs' beta moves from its sf to its fs corner (6 to 23)
xrb1 b1 rb1 vss sky130_fd_pr__res_high_po_0p69 l=25.2
xrb2 rb1 bq1 vss sky130_fd_pr__res_high_po_0p69 l=4

* R4 lifts B1 a PTAT 12 mV above Q3; Q3 takes the whole string current, and with the curvature
* correction in place VBE3 needs no divider to put the zero-TC voltage at 1.200 V
xr41 b1 eq3 vss sky130_fd_pr__res_high_po_0p69 l=25.2

* curvature: rx across Q2's emitter and base takes VEB2/rx, about 0.16 uA at 27 C, out of Q2's
* emitter current and returns it into B2. The share falls from 0.26 cold to 0.08 hot, so dVBE gains
* a convex term, and so does the current it takes out of R2 and the ladder; see the design notes
xrx1 e2 rx1 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx6 rx5 rx6 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx7 rx6 rx7 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx8 rx7 rx8 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx9 rx8 rx9 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx10 rx9 rx10 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx11 rx10 rx11 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx12 rx11 rx12 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx13 rx12 rx13 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx14 rx13 rx14 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx15 rx14 rx15 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx16 rx15 rx16 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx17 rx16 rx17 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx18 rx17 rx18 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx19 rx18 rx19 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx20 rx19 rx20 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx21 rx20 rx21 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx22 rx21 rx22 vss sky130_fd_pr__res_high_po_0p69 l=330
xrx23 rx22 b2 vss sky130_fd_pr__res_high_po_0p69 l=330

* Q3, diode below B1
xq3 vss vss eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q1 four units, Q2 32 units, emitter followers at equal current; four units of Q1 halve the
* pair's IS and beta mismatch and sit at the centre of Q2's array
xq1_1 vss bq1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2 vss bq1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_3 vss bq1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_4 vss bq1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_25 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_26 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_27 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_28 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_29 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_30 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* collector-base area on Q1's base, behind RB: Q2's 32 units leak about 4.6 nA out of B2 at 125 C,
* and 24 units with emitter on base, 0.76 of Q2's area, draw the matching current through RB
xql_1 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_2 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_3 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_4 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_5 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_6 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_7 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_8 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_9 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_10 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_11 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_12 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_13 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_14 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_15 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_16 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_17 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_18 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_19 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_20 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_21 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_22 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_23 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xql_24 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* input pair, four 45/10 units a side in common centroid, 1800 um2 a side for 0.4 mV sigma;
* the long channel keeps its output conductance, and so the systematic offset's drift, low; well on the tail
xm1a d1 e1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm1b d1 e1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm1c d1 e1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm1d d1 e1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2a d2 e2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2b d2 e2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2c d2 e2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2d d2 e2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=45 l=10 ad=13.05 as=13.05 pd=90.58 ps=90.58

.ends storb_core
