* Schematic copies whose output units are out_scale times as wide as the input units.
* An out_scale of 1.01 makes every output 1 % stronger, so ratio_err_pct reads about +1.

* NMOS 1:1, THREE IN SERIES
.subckt outrig_mirror_n_w5l5_s3_1to1 IN OUT S B
XA1_1 a1_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA1_2 a1_2 IN a1_1 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA1_3 IN IN a1_2 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA2_1 a2_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA2_2 a2_2 IN a2_1 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XA2_3 IN IN a2_2 B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB1_1 b1_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB1_2 b1_2 IN b1_1 B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB1_3 OUT IN b1_2 B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB2_1 b2_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB2_2 b2_2 IN b2_1 B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB2_3 OUT IN b2_2 B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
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

* NMOS 1:4
.subckt outrig_mirror_n_w5l5_1to4 IN OUT S B
XA1 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XB1 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB2 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB3 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XB4 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 W={5 * out_scale} L=5 nf=1
XD1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
XD2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1
.ends

* PMOS 1:2
.subckt outrig_mirror_p_w8l3_1to2 IN OUT S B
XA1 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
XB1 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W={8 * out_scale} L=3 nf=1
XB2 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W={8 * out_scale} L=3 nf=1
XD1 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
XD2 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3 nf=1
.ends
