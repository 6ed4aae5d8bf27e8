* MIM decoupling array, four 10 x 10 um units in parallel in one row
* B is the p-tap ring round the array, with no device on it
.subckt outrig_cap_u10_decap TOP BOT B
XA1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
