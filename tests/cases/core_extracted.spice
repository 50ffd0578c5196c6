* storb_core, extracted by Magic
.subckt storb_core rtop e1 e2 tail d1 d2 vss
X0 vss vss vss sky130_fd_pr__res_high_po_0p69 l=27.5
X1 rtop net_1_5_2_5 vss sky130_fd_pr__res_high_po_0p69 l=83
X2 net_1_5_2_5 b2 vss sky130_fd_pr__res_high_po_0p69 l=83
X3 b2 net_3_1_2_5 vss sky130_fd_pr__res_high_po_0p69 l=27.5
X4 net_3_1_2_5 net_4_1_2_5 vss sky130_fd_pr__res_high_po_0p69 l=27.5
X5 net_5_1_2_5 net_4_1_2_5 vss sky130_fd_pr__res_high_po_0p69 l=27.5
X6 net_5_1_2_5 b1 vss sky130_fd_pr__res_high_po_0p69 l=27.5
X7 b1 net_7_3_2_5 vss sky130_fd_pr__res_high_po_0p69 l=27.5
X8 bq1 net_7_3_2_5 vss sky130_fd_pr__res_high_po_0p69
+ l=13
X9 b1 eq3 vss sky130_fd_pr__res_high_po_0p69 l=27.5
X10 b1 net_10_2_9_5 vss sky130_fd_pr__res_high_po_0p69 l=330
X11 net_10_2_9_5 vss vss sky130_fd_pr__res_high_po_0p69 l=330
X12 e2 net_12_8_1_5 vss sky130_fd_pr__res_high_po_0p69 l=330
X13 net_12_8_1_5 b2 vss sky130_fd_pr__res_high_po_0p69 l=330
X14 vss vss eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
X15 vss bq1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X16 vss bq1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X17 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X18 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X19 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X20 vss b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X21 vss bq1 bq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X22 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X23 d1 e1 tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=13.05 pd=90.58 as=13.05 ps=90.58 w=45 l=10
X24 d2 e2 tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=13.05 pd=90.58 as=13.05 ps=90.58 w=45 l=10
Cw0 b1 b2 2.11118e-15
Cw1 net_7_3_2_5 e2 4.693e-16
Cw2 net_4_1_2_5 vss 1.1e-15
.ends
