* nMOS matched mirror 1:1, 5/5 um units three in series, two columns a side in two rows (AB over BA)
.subckt outrig_mirror_n_w5l5_s3_1to1 IN OUT S B
XA1_1 a1_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA1_2 a1_2 IN a1_1 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA1_3 IN IN a1_2 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA2_1 a2_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA2_2 a2_2 IN a2_1 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA2_3 IN IN a2_2 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB1_1 b1_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB1_2 b1_2 IN b1_1 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB1_3 OUT IN b1_2 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB2_1 b2_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB2_2 b2_2 IN b2_1 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB2_3 OUT IN b2_2 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD1_1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD1_2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD1_3 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD2_1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD2_2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD2_3 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD3_1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD3_2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD3_3 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD4_1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD4_2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD4_3 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
.ends
