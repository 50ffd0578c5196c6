* storb_core with its well, as Magic writes it
.subckt storb_core rtop e1 e2 tail d1 d2 vss
X0 a b vss sky130_fd_pr__res_high_po_0p69 l=25.2
Cw1 d1 tail 3.5e-14
Cw2 tail vss 1.01684e-12
C3 vss tail 20f
.ends
.subckt other tail vss
C9 tail vss 5p
.ends
