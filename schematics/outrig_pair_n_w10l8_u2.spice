* nMOS common-centroid pair, 10/8 um units, two a side in one row (ABBA)
.subckt outrig_pair_n_w10l8_u2 DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XB1 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XB2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XD1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XD2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
.ends
