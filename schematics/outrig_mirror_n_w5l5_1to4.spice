* nMOS matched mirror 1:4, 5/5 um units, one input and four output columns in one row (BBABB)
.subckt outrig_mirror_n_w5l5_1to4 IN OUT S B
XA1 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB1 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB2 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB3 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB4 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
.ends
