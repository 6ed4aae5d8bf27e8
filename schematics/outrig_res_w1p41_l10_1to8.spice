* res_high_po array, 1.41/10 um units, one A and eight B in series (BBBBABBBB)
.subckt outrig_res_w1p41_l10_1to8 P T N B
XA1 P T B sky130_fd_pr__res_high_po_1p41 L=10
XB1 T b1 B sky130_fd_pr__res_high_po_1p41 L=10
XB2 b1 b2 B sky130_fd_pr__res_high_po_1p41 L=10
XB3 b2 b3 B sky130_fd_pr__res_high_po_1p41 L=10
XB4 b3 b4 B sky130_fd_pr__res_high_po_1p41 L=10
XB5 b4 b5 B sky130_fd_pr__res_high_po_1p41 L=10
XB6 b5 b6 B sky130_fd_pr__res_high_po_1p41 L=10
XB7 b6 b7 B sky130_fd_pr__res_high_po_1p41 L=10
XB8 b7 N B sky130_fd_pr__res_high_po_1p41 L=10
XD1 B B B sky130_fd_pr__res_high_po_1p41 L=10
XD2 B B B sky130_fd_pr__res_high_po_1p41 L=10
.ends
