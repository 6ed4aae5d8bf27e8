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

## cap_mim_m3_1 array

`CapacitorArray` places MIM units (sky130_fd_pr__cap_mim_m3_1) of one size in a single row. Magic's
generator draws one unit (nx and ny of 1) and the class places that cell once for each unit and
wires the plates. Sections A and B each have their own bottom plates on metal 3, and the top plates
of every unit (capm, brought up on metal 4) form the common plate C. The bottom plate carries the
larger parasitic capacitance to the substrate. The common plate is usually the high-impedance node
(a charge-summing node or a gate), so it takes the top plate, and the sections, which are driven
from low-impedance sources, take the bottom plates.

The decoupling variant puts every unit in parallel between TOP (top plates) and BOT (bottom plates).
A line such as VM, VCM or a mirror gate line goes on TOP and its ground on BOT, so that the bottom
plate's parasitic to the substrate sits on ground and substrate noise does not reach the line
through it.

The array has no guard ring. A MIM sits on metal 3 above field oxide and has no junction in the
substrate, so a ring would have nothing to collect and would not screen the bottom plate from the
substrate under it.

| parameter | meaning |
|---|---|
| unit_w, unit_l | unit MIM width and length in um, 2 to 30 um (the generator's limits), on a 0.01 um grid |
| units_a | units in section A, 1 or more |
| units_b | units in section B, 1 or more, and 0 for decoupling |
| decoupling | one section between TOP and BOT |
| dummies | one dummy at each row end; must be False for decoupling |

| port | net |
|---|---|
| CA, CB | bottom plates of section A and B, metal 2 bus |
| C | top plates of A and B, and both plates of every dummy, metal 4 bus |
| TOP | decoupling: top plates, metal 4 bus |
| BOT | decoupling: bottom plates, metal 2 bus |

### Placement and wiring

The row is symmetric about its centre, so the centroids of A and B coincide. A section with an odd
count has one unit at the centre. Each half spreads the A units evenly among the B units, and the
right half mirrors the left. Two odd counts have no common centroid in one row and are refused.
With dummies, a dummy is placed at each row end, with both plates tied to C, so that the end units
of the row see a unit on both sides. `order` gives the row as a string and `units_placed()` lists
each unit's instance, section (A, B or D), row, column and MIM body centre in 5 nm units.

| cell | unit | units A, B | row |
|---|---|---|---|
| outrig_cap_u10_1to1 | 10 x 10 um | 2, 2 | D ABBA D |
| outrig_cap_u10_1to4 | 10 x 10 um | 1, 4 | D BBABB D |
| outrig_cap_u10_decap | 10 x 10 um | 4, decoupling | AAAA |

The bottom plates are spaced 1.5 um, because Magic's capm.11 wants 1.34 um from a MIM body to the
metal 3 of another plate and the body sits 0.2 um inside its own plate. Each top plate has a 1 um
metal 4 stub up to a 2 um metal 4 bus 1.5 um above the row. Each bottom plate has a 1 um metal 3
stub down to a 2 um metal 2 bus, through a via 2 field. The bus of the larger section (B on a tie)
runs nearest the row, because the top plates' fringe field reaches that bus along the whole row and
the larger section takes this fixed extra with the smaller relative error. A dummy's bottom plate
reaches the C bus on metal 4 from the generator's via 3 strip.

Magic's resistance extraction works on these cells, so they keep the library's "rc" parasitics.

### Measured ratio

The cap bench (benches/cap_ratio.sp) drives C of each sectioned array with 1 V AC at 1 MHz and holds
CA and CB at AC ground through their own 0 V sources. A section's capacitance is Im(I) / (2 pi f)
of its source. It takes the section's units and the wiring between C and the section's net. The
plates' capacitance to the substrate and the coupling between CA and CB return through other paths
and stay out. The figure is 100 ((C_B / C_A) / drawn ratio - 1).

The figures below come from `make layout` and `signoff run signoff/primitives.toml -v` on commit
7adda49, on the extracted netlists with resistance and capacitance, at 27 C, with no mismatch. The
limit is 1 % either way.

| cell | drawn ratio | tt | ss | ff |
|---|---|---|---|---|
| outrig_cap_u10_1to1 | 1 | -0.029 % | -0.026 % | -0.033 % |
| outrig_cap_u10_1to4 | 4 | +0.111 % | +0.098 % | +0.126 % |

The schematics, whose units are identical, read 0 % at every corner, and the unit reads 206.0 fF
at tt, 234.1 fF at ss and 180.0 fF at ff. The error is therefore all wiring. The extracted
netlists hold this coupling between C and each section's net:

| cell | C to CA | C to CB | per unit, A | per unit, B |
|---|---|---|---|---|
| outrig_cap_u10_1to1 | 21.37 fF | 21.25 fF | 10.69 fF | 10.62 fF |
| outrig_cap_u10_1to4 | 10.38 fF | 42.49 fF | 10.38 fF | 10.62 fF |

Adding these to the drawn units gives -0.029 % and +0.111 % at tt, -0.026 % and +0.098 % at ss, and
-0.033 % and +0.126 % at ff, the same as measured to the printed digits. Most of the 10.4 to 10.7 fF
of each unit is Magic's metal 4 to metal 3 overlap and fringe capacitance under the top plate (0.084
fF/um2 over 9.61 x 9.61 um gives 7.8 fF, and 0.071 fF/um along its edge gives 2.7 fF). There the
MIM's own top plate lies between the two metals, so we take this part as a double count of the
device, but it is the same for every unit and cancels in the ratio. What remains is the difference
per unit, about 0.24 fF for B in the 1:4 cell, where the dummies flank B and the CB bus runs nearest
the row. In the 1:1 cell the dummies flank A and the CB bus runs nearest, and the two nearly cancel.
