* Stand-ins for the res_high_po arrays, each with one spare unit in section A and one in B. A spare
* is in circuit when its parameter (extra_a, extra_b) is 1. In a series section a resistor of 1 mOhm
* shorts the spare out; in a parallel section one of 1 TOhm cuts it off.

* 4 + 4 IN SERIES
.subckt outrig_res_w1p41_l10_1to1 P T N B
XA1 P a1 B sky130_fd_pr__res_high_po_1p41 L=10
XA2 a1 a2 B sky130_fd_pr__res_high_po_1p41 L=10
XA3 a2 a3 B sky130_fd_pr__res_high_po_1p41 L=10
XA4 a3 a4 B sky130_fd_pr__res_high_po_1p41 L=10
XA5 a4 T B sky130_fd_pr__res_high_po_1p41 L=10
RA5 a4 T {1e-3 + extra_a * 1e12}
XB1 T b1 B sky130_fd_pr__res_high_po_1p41 L=10
XB2 b1 b2 B sky130_fd_pr__res_high_po_1p41 L=10
XB3 b2 b3 B sky130_fd_pr__res_high_po_1p41 L=10
XB4 b3 b4 B sky130_fd_pr__res_high_po_1p41 L=10
XB5 b4 N B sky130_fd_pr__res_high_po_1p41 L=10
RB5 b4 N {1e-3 + extra_b * 1e12}
XD1 B B B sky130_fd_pr__res_high_po_1p41 L=10
XD2 B B B sky130_fd_pr__res_high_po_1p41 L=10
.ends

* 1 + 8 IN SERIES
.subckt outrig_res_w1p41_l10_1to8 P T N B
XA1 P a1 B sky130_fd_pr__res_high_po_1p41 L=10
XA2 a1 T B sky130_fd_pr__res_high_po_1p41 L=10
RA2 a1 T {1e-3 + extra_a * 1e12}
XB1 T b1 B sky130_fd_pr__res_high_po_1p41 L=10
XB2 b1 b2 B sky130_fd_pr__res_high_po_1p41 L=10
XB3 b2 b3 B sky130_fd_pr__res_high_po_1p41 L=10
XB4 b3 b4 B sky130_fd_pr__res_high_po_1p41 L=10
XB5 b4 b5 B sky130_fd_pr__res_high_po_1p41 L=10
XB6 b5 b6 B sky130_fd_pr__res_high_po_1p41 L=10
XB7 b6 b7 B sky130_fd_pr__res_high_po_1p41 L=10
XB8 b7 b8 B sky130_fd_pr__res_high_po_1p41 L=10
XB9 b8 N B sky130_fd_pr__res_high_po_1p41 L=10
RB9 b8 N {1e-3 + extra_b * 1e12}
XD1 B B B sky130_fd_pr__res_high_po_1p41 L=10
XD2 B B B sky130_fd_pr__res_high_po_1p41 L=10
.ends

* 2 + 4 IN PARALLEL
.subckt outrig_res_w0p69_l8_par2to4 P T N B
XA1 P T B sky130_fd_pr__res_high_po_0p69 L=8
XA2 P T B sky130_fd_pr__res_high_po_0p69 L=8
XA3 P a3 B sky130_fd_pr__res_high_po_0p69 L=8
RA3 a3 T {1e-3 + (1 - extra_a) * 1e12}
XB1 T N B sky130_fd_pr__res_high_po_0p69 L=8
XB2 T N B sky130_fd_pr__res_high_po_0p69 L=8
XB3 T N B sky130_fd_pr__res_high_po_0p69 L=8
XB4 T N B sky130_fd_pr__res_high_po_0p69 L=8
XB5 T b5 B sky130_fd_pr__res_high_po_0p69 L=8
RB5 b5 N {1e-3 + (1 - extra_b) * 1e12}
XD1 B B B sky130_fd_pr__res_high_po_0p69 L=8
XD2 B B B sky130_fd_pr__res_high_po_0p69 L=8
.ends
