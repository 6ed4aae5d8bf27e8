* Stand-ins of the MIM arrays for the cap bench, built of the kit's device as the schematics are.
* extra_b joins one more unit to section B, extra_cb_1to1_ff and extra_cb_1to4_ff put an ideal
* capacitance between the common plate and CB, and open_a or open_b leaves a section's plates on
* 1e15 Ohm to the port. The joins are resistors, because ngspice's .if evaluates every parameter of
* the kit's combined library, some of which it never defines.

* 1:1 ARRAY
.subckt outrig_cap_u10_1to1 CA CB C B
XA1 C plate_a sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA2 C plate_a sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB1 C plate_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB2 C plate_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB3 C plate_extra sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD1 C C sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD2 C C sky130_fd_pr__cap_mim_m3_1 W=10 L=10
rjoin_a plate_a CA {1e-3 + open_a * 1e15}
rjoin_b plate_b CB {1e-3 + open_b * 1e15}
rjoin_extra plate_extra CB {1e-3 + (1 - extra_b) * 1e15}
cextra C CB {extra_cb_1to1_ff * 1e-15}
.ends

* 1:4 ARRAY
.subckt outrig_cap_u10_1to4 CA CB C B
XA1 C plate_a sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB1 C plate_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB2 C plate_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB3 C plate_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB4 C plate_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB5 C plate_extra sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD1 C C sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD2 C C sky130_fd_pr__cap_mim_m3_1 W=10 L=10
rjoin_a plate_a CA {1e-3 + open_a * 1e15}
rjoin_b plate_b CB {1e-3 + open_b * 1e15}
rjoin_extra plate_extra CB {1e-3 + (1 - extra_b) * 1e15}
cextra C CB {extra_cb_1to4_ff * 1e-15}
.ends

* DECOUPLING ARRAY
.subckt outrig_cap_u10_decap TOP BOT B
XA1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
