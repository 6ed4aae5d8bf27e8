* res_high_po array, 0.69/8 um units, two A and four B in parallel (BABBAB)
.subckt outrig_res_w0p69_l8_par2to4 P T N B
XA1 P T B sky130_fd_pr__res_high_po_0p69 L=8
XA2 P T B sky130_fd_pr__res_high_po_0p69 L=8
XB1 T N B sky130_fd_pr__res_high_po_0p69 L=8
XB2 T N B sky130_fd_pr__res_high_po_0p69 L=8
XB3 T N B sky130_fd_pr__res_high_po_0p69 L=8
XB4 T N B sky130_fd_pr__res_high_po_0p69 L=8
XD1 B B B sky130_fd_pr__res_high_po_0p69 L=8
XD2 B B B sky130_fd_pr__res_high_po_0p69 L=8
.ends
