outrig_squarer_core schematic, text pasted in place of xschem's records
C sky130_fd_pr/nfet_g5v0d10v5.sym 0 0 0 0 name=M5_c0u0 W=5 L=5
