# Primitives

Every primitive is a Python class in outrig/magic/ whose `tcl()` method writes the Magic Tcl of one
cell. Magic's sky130 generator draws one unit device for each cell, and the class places repeated
instances of that unit and wires them on metal 1 to metal 3. A cell's SPICE schematic is written by
hand in schematics/, apart from the layout code, and LVS holds the two together.

## Common-centroid pair

`CommonCentroidPair` holds two matched devices A and B of one unit W/L. Each unit has its source on
the left and its drain on the right, and all units face the same way. The sources, drains and gates
run on metal 2 tracks below and above each row. A dummy unit at each row end has its gate, source and
drain on the body, and a tap ring of the `GuardRing` primitive surrounds the whole cell.

| parameter | meaning |
|---|---|
| device | sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 |
| w, l | unit width and length in um, on a 0.01 um grid |
| units | units a side, even |
| pattern | ABBA (one row, repeated) or ABBA/BAAB (two rows, the second the complement of the first) |
| dummies | one dummy at each row end |
| ring_width | width of the tap ring in um |

| port | net |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates of A and B |
| S | common source |
| B | body: the p-tap ring of an nMOS pair, the n-tap ring and n-well of a pMOS pair |

A pMOS row whose end lies more than 14 um from the ring gets a tap column between its two middle
units, because Magic's LU.3 rule wants every p-diffusion within 15 um of an n-tap. The column keeps
the row symmetric about its centre.

### Measured offset

The pair bench (benches/pair_offset.sp) diode-connects both halves at 5 uA a side and reports the
source in series with gate A that would balance the pair, V(GB) - V(GA). The figures below come from
`signoff run signoff/primitives.toml` in .ci/run on commit fc64bdf, on the extracted netlists with resistance and capacitance, at
27 C, with no mismatch. The limit is 200 uV either way.

| cell | device, unit | units a side, pattern | tt | ss | ff |
|---|---|---|---|---|---|
| outrig_pair_n_w10l8_u2 | nfet_g5v0d10v5, 10/8 um | 2, ABBA | +10.65 uV | +10.65 uV | +10.65 uV |
| outrig_pair_p_w12l4_u4 | pfet_g5v0d10v5, 12/4 um | 4, ABBA/BAAB | -0.008 uV | -0.008 uV | -0.008 uV |

The nMOS figure is the IR drop along the source track. The S port is at the left end of a metal 2
track of 0.4 um, about 3 Ohm for each unit pitch of 9.58 um at 0.125 Ohm a square. With 2.5 uA in
each of the four units the sources sit about 29, 52, 67 and 74 uV above the port (A, B, B, A). The B
sources are then 7.5 uV higher on average, and the B gate must rise by as much, so the hand estimate
is +7.5 uV against the +10.65 uV extracted. The sign agrees and the size is within a factor of 1.5.
We have not traced the remaining difference, and we have made no hand estimate for the two-row
routing of the pMOS pair.
