* pMOS common-centroid pair, 12/4 um units, four a side in two rows (ABBA over BAAB)
.subckt outrig_pair_p_w12l4_u4 DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XA2 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XA3 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XA4 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB1 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB2 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB3 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB4 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD1 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD2 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD3 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD4 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
.ends
