* pnp_05v5 array, 0.68 um emitters, one unit in the centre of eight, in a ring of sixteen dummies
.subckt outrig_pnp_e0p68_1to8_5x5 E1 EN B C
XA1 C B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XB1 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XB2 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XB3 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XB4 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XB5 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XB6 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XB7 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XB8 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XD1 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD2 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD3 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD4 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD5 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD6 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD7 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD8 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD9 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD10 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD11 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD12 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD13 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD14 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD15 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
XD16 C C C sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
