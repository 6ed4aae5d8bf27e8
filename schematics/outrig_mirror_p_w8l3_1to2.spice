* pMOS matched mirror 1:2, 8/3 um units, one input and two output columns in one row (BAB)
.subckt outrig_mirror_p_w8l3_1to2 IN OUT S B
XA1 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
XB1 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
XB2 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
XD1 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
XD2 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
.ends
