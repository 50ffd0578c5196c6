* storb_core: offset-PTAT input pair and bandgap string
.subckt storb_core rtop e1 e2 tail d1 d2 vss

* R2, top of the string below the trim ladder (9 pieces of three units)
xr2a rtop r2a vss sky130_fd_pr__res_high_po_0p69 l=83
xr2b r2a r2b vss sky130_fd_pr__res_high_po_0p69 l=83
xr2c r2b r2c vss sky130_fd_pr__res_high_po_0p69 l=83
xr2d r2c r2d vss sky130_fd_pr__res_high_po_0p69 l=83
xr2e r2d r2e vss sky130_fd_pr__res_high_po_0p69 l=83
xr2f r2e r2f vss sky130_fd_pr__res_high_po_0p69 l=83
xr2g r2f r2g vss sky130_fd_pr__res_high_po_0p69 l=83
xr2h r2g r2h vss sky130_fd_pr__res_high_po_0p69 l=83
xr2i r2h b2 vss sky130_fd_pr__res_high_po_0p69 l=83

* R1 sets I = dVBE/R1, about 1.0 uA at 27 C (four 13.5k units)
xr1a b2 r1a vss sky130_fd_pr__res_high_po_0p69 l=27.5
xr1b r1a r1b vss sky130_fd_pr__res_high_po_0p69 l=27.5
xr1c r1b r1c vss sky130_fd_pr__res_high_po_0p69 l=27.5
xr1d r1c b1 vss sky130_fd_pr__res_high_po_0p69 l=27.5

* base resistor of Q1, R1*(R2+Rtrim)/(R1+R2+Rtrim), cancels IB2*(R2+Rtrim)
xrba b1 rba vss sky130_fd_pr__res_high_po_0p69 l=27.5
xrbb rba rbb vss sky130_fd_pr__res_high_po_0p69 l=27.5
xrbc rbb rbc vss sky130_fd_pr__res_high_po_0p69 l=27.5
xrbd rbc bq1 vss sky130_fd_pr__res_high_po_0p69 l=13

* R4 and R3 scale VBE3 by R3/(R3+R4) = 0.974 so that V0 lands near 1.200 V
xr4a b1 r4a vss sky130_fd_pr__res_high_po_0p69 l=27.5
xr4b r4a r4b vss sky130_fd_pr__res_high_po_0p69 l=27.5
xr4c r4b r4c vss sky130_fd_pr__res_high_po_0p69 l=27.5
xr4d r4c eq3 vss sky130_fd_pr__res_high_po_0p69 l=27.5
xr3a b1 r3a vss sky130_fd_pr__res_high_po_0p69 l=330
xr3b r3a r3b vss sky130_fd_pr__res_high_po_0p69 l=330
xr3c r3b r3c vss sky130_fd_pr__res_high_po_0p69 l=330
xr3d r3c r3d vss sky130_fd_pr__res_high_po_0p69 l=330
xr3e r3d r3e vss sky130_fd_pr__res_high_po_0p69 l=330
xr3f r3e r3f vss sky130_fd_pr__res_high_po_0p69 l=330
xr3g r3f r3g vss sky130_fd_pr__res_high_po_0p69 l=330
xr3h r3g r3h vss sky130_fd_pr__res_high_po_0p69 l=330
xr3i r3h r3i vss sky130_fd_pr__res_high_po_0p69 l=330
xr3j r3i r3j vss sky130_fd_pr__res_high_po_0p69 l=330
xr3k r3j r3k vss sky130_fd_pr__res_high_po_0p69 l=330
xr3l r3k r3l vss sky130_fd_pr__res_high_po_0p69 l=330
xr3m r3l vss vss sky130_fd_pr__res_high_po_0p69 l=330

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
