* A source between each gate port and the gates of its half sets the offset. A positive
* value lifts the gates above the port, so a positive gate_a_offset reads as a positive vos_uv.

* NMOS PAIR
.subckt outrig_pair_n_w10l8_u2 DA DB GA GB S B
voffset_a gate_a GA {gate_a_offset}
voffset_b gate_b GB {gate_b_offset}
XA1 DA gate_a S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XA2 DA gate_a S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XB1 DB gate_b S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XB2 DB gate_b S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XD1 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
XD2 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1
.ends

* PMOS PAIR
.subckt outrig_pair_p_w12l4_u4 DA DB GA GB S B
voffset_a gate_a GA {gate_a_offset}
voffset_b gate_b GB {gate_b_offset}
XA1 DA gate_a S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XA2 DA gate_a S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XA3 DA gate_a S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XA4 DA gate_a S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB1 DB gate_b S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB2 DB gate_b S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB3 DB gate_b S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XB4 DB gate_b S B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD1 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD2 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD3 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
XD4 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 nf=1
.ends
