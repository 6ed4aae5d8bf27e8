* pnp_05v5 array, 3.40 um emitters, one unit in the centre of eight, in a ring of sixteen dummies
.subckt outrig_pnp_e3p40_1to8_5x5 E1 EN B C
XA1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XB1 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB2 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB3 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB4 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB5 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB6 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB7 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB8 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XD1 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD2 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD3 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD4 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD5 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD6 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD7 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD8 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD9 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD10 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD11 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD12 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD13 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD14 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD15 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD16 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
