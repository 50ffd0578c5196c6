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
X8 bq1 net_7_3_2_5 vss sky130_fd_