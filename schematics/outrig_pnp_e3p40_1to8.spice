* pnp_05v5 array, 3.40 um emitters, one unit in the centre of eight in a 3 x 3 square
.subckt outrig_pnp_e3p40_1to8 E1 EN B C
XA1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XB1 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB2 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB3 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB4 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB5 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB6 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB7 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XB8 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
