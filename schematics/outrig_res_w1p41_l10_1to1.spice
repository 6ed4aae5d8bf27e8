* res_high_po array, 1.41/10 um units, four A and four B in series (ABABBABA)
.subckt outrig_res_w1p41_l10_1to1 P T N B
XA1 P a1 B sky130_fd_pr__res_high_po_1p41 L=10
XA2 a1 a2 B sky130_fd_pr__res_high_po_1p41 L=10
XA3 a2 a3 B sky130_fd_pr__res_high_po_1p41 L=10
XA4 a3 T B sky130_fd_pr__res_high_po_1p41 L=10
XB4 T b1 B sky130_fd_pr__res_high_po_1p41 L=10
XB3 b1 b2 B sky130_fd_pr__res_high_po_1p41 L=10
XB2 b2 b3 B sky130_fd_pr__res_high_po_1p41 L=10
XB1 b3 N B sky130_fd_pr__res_high_po_1p41 L=10
XD1 B B B sky130_fd_pr__res_high_po_1p41 L=10
XD2 B B B sky130_fd_pr__res_high_po_1p41 L=10
.ends
