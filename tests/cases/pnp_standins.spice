* Stand-ins of the pnp_05v5 arrays for the pnp bench, built of the kit's devices as the schematics
* are. extra_en joins one more unit to EN, r_e1_ohm puts a resistor in series with the single unit's
* emitter, swap exchanges the emitters of the single unit and of the N units, and open_e1 or open_b
* leaves the single unit's emitter or base on 1e15 Ohm. The joins are resistors, because ngspice's
* .if evaluates every parameter of the kit's combined library, some of which it never defines.

* 3.40 UM EMITTERS, 3 X 3
.subckt outrig_pnp_e3p40_1to8 E1 EN B C
XA1 C base_a emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40
XB1 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB2 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB3 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB4 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB5 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB6 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB7 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB8 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB9 C B emitter_extra sky130_fd_pr__pnp_05v5_W3p40L3p40
rbase_a base_a B {1e-3 + open_b * 1e15}
ra_e1 emitter_a E1 {1e-3 + r_e1_ohm + open_e1 * 1e15 + swap * 1e15}
ra_en emitter_a EN {1e-3 + (1 - swap) * 1e15}
rb_en emitter_b EN {1e-3 + swap * 1e15}
rb_e1 emitter_b E1 {1e-3 + (1 - swap) * 1e15}
rextra emitter_extra emitter_b {1e-3 + (1 - extra_en) * 1e15}
.ends

* 3.40 UM EMITTERS, 5 X 5 WITH DUMMIES
.subckt outrig_pnp_e3p40_1to8_5x5 E1 EN B C
XA1 C base_a emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40
XB1 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB2 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB3 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB4 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB5 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB6 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB7 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB8 C B emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XB9 C B emitter_extra sky130_fd_pr__pnp_05v5_W3p40L3p40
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
rbase_a base_a B {1e-3 + open_b * 1e15}
ra_e1 emitter_a E1 {1e-3 + r_e1_ohm + open_e1 * 1e15 + swap * 1e15}
ra_en emitter_a EN {1e-3 + (1 - swap) * 1e15}
rb_en emitter_b EN {1e-3 + swap * 1e15}
rb_e1 emitter_b E1 {1e-3 + (1 - swap) * 1e15}
rextra emitter_extra emitter_b {1e-3 + (1 - extra_en) * 1e15}
.ends
