* MIM capacitor array, 10 x 10 um units, two a section in one row (ABBA) between end dummies
* B is the p-tap ring round the array, with no device on it
.subckt outrig_cap_u10_1to1 CA CB C B
XA1 C CA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XA2 C CA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB1 C CB sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XB2 C CB sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD1 C C sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD2 C C sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
