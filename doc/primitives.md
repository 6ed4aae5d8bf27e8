# Primitives

Every primitive is a Python class in outrig/magic/ whose `tcl()` method writes the Magic Tcl of one
cell. Magic's sky130 generator draws one unit device for each cell, and the class places repeated
instances of that unit and wires them on metal 1 to metal 4. A cell's SPICE schematic is written by
hand in schematics/, apart from the layout code, and LVS holds the two together.

## Cells

Each cell below passes drc, lvs and pex in `signoff run signoff/primitives.toml -v`, and its ratio,
offset or dV_BE row at tt, ss and ff. The figures come from that run in .ci/run on a clean clone of
commit 9e374b6, on the extracted netlists with resistance and capacitance, at 27 C, with no mismatch.
The sections below give how each figure is measured.

| primitive | cell | parameters | area, um2 | figure | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| pair | outrig_pair_n_w10l8_u2 | nfet, 10/8 um, 2 a side, ABBA | 1048.7 | pair.vos_uv, limit +-200 | +10.65 | +10.65 | +10.65 |
| pair | outrig_pair_p_w12l4_u4 | pfet, 12/4 um, 4 a side, ABBA/BAAB | 1597.7 | pair.vos_uv | -0.008 | -0.008 | -0.008 |
| mirror | outrig_mirror_n_w5l5_s3_1to1 | nfet, 5/5 um, 3 in series, 1:1 of 2 columns each, common-centroid | 1420.2 | mirror.ratio_err_pct, limit +-1 | -0.0066 | -0.0066 | -0.0067 |
| mirror | outrig_mirror_n_w5l5_1to4 | nfet, 5/5 um, 1:4, interdigitated | 536.0 | mirror.ratio_err_pct | +0.0074 | +0.0073 | +0.0074 |
| mirror | outrig_mirror_p_w8l3_1to2 | pfet, 8/3 um, 1:2, interdigitated | 378.3 | mirror.ratio_err_pct | +0.0022 | +0.0022 | +0.0022 |
| res_high_po array | outrig_res_w1p41_l10_1to1 | 1.41/10 um, 4 + 4 in series | 476.6 | res.ratio_err_pct, limit +-0.5 | +0.017 | +0.015 | +0.019 |
| res_high_po array | outrig_res_w1p41_l10_1to8 | 1.41/10 um, 1 + 8 in series | 491.8 | res.ratio_err_pct | -0.099 | -0.088 | -0.115 |
| res_high_po array | outrig_res_w0p69_l8_par2to4 | 0.69/8 um, 2 + 4 in parallel | 229.9 | res.ratio_err_pct | +0.0031 | +0.0028 | +0.0036 |
| cap_mim_m3_1 array | outrig_cap_u10_1to1 | 10 x 10 um, 2 + 2 | 1990.9 | cap.ratio_err_pct, limit +-1 | -0.029 | -0.026 | -0.033 |
| cap_mim_m3_1 array | outrig_cap_u10_1to4 | 10 x 10 um, 1 + 4 | 2315.1 | cap.ratio_err_pct | +0.111 | +0.098 | +0.126 |
| cap_mim_m3_1 array | outrig_cap_u10_decap | 10 x 10 um, 4 in parallel, decoupling | 1148.8 | cap.c_decap_ff, no row | 864.7 | 976.8 | 760.4 |
| pnp_05v5 array | outrig_pnp_e3p40_1to8 | 3.40 um emitters, 1:8, 3 x 3 | 429.8 | pnp.dvbe_err_pct, limit +-2 | +1.251 | +1.294 | +1.205 |
| pnp_05v5 array | outrig_pnp_e3p40_1to8_5x5 | 3.40 um emitters, 1:8, 5 x 5 with dummies | 1130.6 | pnp.dvbe_err_pct | +1.254 | +1.297 | +1.209 |

The pnp_dvbe row is also judged at -40 and 125 C, and the section on the pnp_05v5 array gives those
figures. That section also shows why the library holds no array of 0.68 um emitters.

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

## Matched mirror

`MatchedMirror` holds a diode-connected input device A and an output device B of one unit W/L, with
B made of `ratio` times as many columns as A. A column is one device of `series` units stacked drain to
source under a common gate. Every second unit up a column is turned by 180 degrees, so the gate pads
of a lower and an upper unit face each other and are joined on metal 1. The series joints then run
on metal 1 up the right side across a gate gap and up the left side across a diffusion gap, and the
inner nodes of a column never leave it. A metal 2 line up the centre of each column takes its gate
pads to the IN track.

Each row has an S track below it and the IN and OUT tracks above it, all on metal 2. IN is both the
input drain and the common gate, so the diode connection is made inside the cell. A two-row cell joins
the tracks of its rows with metal 3 straps beyond the right end of the rows. A dummy column at each
row end has the gate, source and drain of every unit strapped to the ring, and a tap ring of the
`GuardRing` primitive surrounds the whole cell, as in the pair. The pair and the mirror share this row
layout of tracks, straps, ring and port labels, in `TrackedRows` (outrig/magic/rows.py).

| parameter | meaning |
|---|---|
| device | sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 |
| w, l | unit width and length in um, on a 0.01 um grid |
| series | units in series in each column (default 1) |
| input_units | columns of the input device |
| ratio | output columns over input columns, a whole number of 1 or more |
| placement | interdigitated (one row) or common-centroid (two rows) |
| dummies | one dummy column at each row end (default on) |
| guard | tap ring around the cell (default on) |
| ring_width | width of the tap ring in um |

| port | net |
|---|---|
| IN | input drain and common gate |
| OUT | output drain |
| S | common source |
| B | body: the p-tap ring of an nMOS mirror, the n-tap ring and n-well of a pMOS mirror |

`units_placed()` lists every unit with its kind (input, output or dummy), row, column, place in the
series stack, channel centre and orientation. `centroids()` gives the mean channel centre of the input
and of the output units.

### Placement rule

An interdigitated row reads the same from either end, so the centroids of A and B both fall on the
middle of the row. The half row is filled from the row end towards the centre with the less numerous
device spread evenly, and a device with an odd column count takes the middle column. Such a row
exists unless both column counts are odd, and that case is refused (1:1 with one input column, for
example).

A common-centroid cell has two rows, the second being the first reversed, so every column has a
partner reflected through the centre of the array and the centroids coincide in x and y. Each row
must hold half of each device, so the input column count must be even.

| cell | device, unit | series | ratio, input columns | placement | rows, bottom first |
|---|---|---|---|---|---|
| outrig_mirror_n_w5l5_s3_1to1 | nfet_g5v0d10v5, 5/5 um | 3 | 1:1, 2 | common-centroid | DABD, DBAD |
| outrig_mirror_n_w5l5_1to4 | nfet_g5v0d10v5, 5/5 um | 1 | 1:4, 1 | interdigitated | DBBABBD |
| outrig_mirror_p_w8l3_1to2 | pfet_g5v0d10v5, 8/3 um | 1 | 1:2, 1 | interdigitated | DBABD |

The first cell is the squarer's M2/M5 stack, two columns of three 5/5 um units a side. The mirror has
no tap column. A pMOS cell whose p-diffusion would lie more than 14 um from the contact strip of its
n-tap ring is refused instead, so that LU.3 (15 um) holds with a margin. With `guard` off the taps are
left out and only the metal 1 of the ring is drawn as B, so the level above must tap the body. No
such cell has been through DRC or LVS.

### Measured ratio error

The mirror bench (benches/mirror_ratio.sp) feeds 1.5 uA for each input column into IN and holds OUT at
the voltage of IN with a unity voltage-controlled source. Zero-volt sources read the input and output
currents, and the bench prints 100 (I_OUT / (ratio I_IN) - 1) in percent for each cell. S and B are
at ground for the nMOS cells and at VDD for the pMOS cell. The limit is 1 % either way.

The figures below come from `make layout` and `signoff run signoff/primitives.toml -v` on
commit c48c914, on the extracted netlists with resistance and capacitance, at 27 C, with
no mismatch. On the schematics the bench reads below 1e-9 % at tt, so every figure below is wiring.

| cell | tt | ss | ff |
|---|---|---|---|
| outrig_mirror_n_w5l5_s3_1to1 | -0.0066 % | -0.0066 % | -0.0067 % |
| outrig_mirror_n_w5l5_1to4 | +0.0074 % | +0.0073 % | +0.0074 % |
| outrig_mirror_p_w8l3_1to2 | +0.0022 % | +0.0022 % | +0.0022 % |

For the 1:4 cell we estimated the IR drop on metal 2 at 0.125 Ohm a square, about 2.06 Ohm for each
column pitch of 6.58 um of a 0.4 um track. The S port is at the left end of the S track, and with
1.5 uA in every unit the sources of the output columns sit on average 3.9 uV below that of the input
column. The input drain current also runs along the IN track, which carries the gates, so the output
gates sit on average 1.7 uV above the input gate. The outputs then see 5.5 uV more gate-source
voltage than the input. The device fit of the hand analysis gives K = 27.41 uA/V^2 for the 10/15
stack at tt, 27 C, in i = K (vgs - VT)^2, so K = 41.1 uA/V^2 for one 5/5 um unit. At 1.5 uA the
overdrive is 0.19 V and gm/I = 2 / 0.19 V = 10.5 per volt, which gives +0.0058 % against the
+0.0074 % extracted. The sign agrees and the size is within a factor of 1.3. We have made no hand
estimate for the two-row cell or the pMOS cell. The drop on the OUT track lowers the output drains by
some tens of uV. Even at a gds/I of 0.1 per volt, far above that of a 5 um long device, that moves the
current by less than 0.001 %.

## res_high_po array

`ResistorArray` holds two sections A and B of one res_high_po unit, for resistor ratios. Magic's
generator draws one unit (guard 0), and the class places the units side by side as vertical strips
at the generator's own spacing of 0.48 um. The end pads are joined on metal 1 stubs and metal 2
tracks above and below the array. One dummy unit at each end has both ends strapped to a p-tap ring
of the `GuardRing` primitive. The resistor's third terminal is the substrate under it, which Magic
extracts onto the ring's net, so the ring is the body port B. The kit model hangs only capacitance
on that terminal. Its voltage coefficient acts on the drop across each unit.

In a series array the units of each section are chained, and the two chains meet at the tap T. In a
parallel array the units of A are in parallel between P and T and those of B between T and N, so the
ratio inverts.

| parameter | meaning |
|---|---|
| width | unit width in um: 0.35, 0.69, 1.41, 2.85 or 5.73 (device sky130_fd_pr__res_high_po_0p35 and so on) |
| length | unit length in um, 0.5 or more, on a 0.01 um grid |
| units_a, units_b | units in section A and in section B, not both odd |
| connection | series or parallel |
| dummies | one dummy at each end of the row, tied to B (default on) |
| ring_width | width of the tap ring in um |

The drawn ratio R_B / R_A is units_b / units_a in series and units_a / units_b in parallel.

| port | series | parallel |
|---|---|---|
| P | free end of A | A ends on the bottom track |
| T | tap between A and B | every top end, on one track |
| N | free end of B | B ends on the bottom track |
| B | p-tap ring, body of every unit and both ends of each dummy | same |

In a series array P, T and N are labelled on the end pads of the units they reach, so that no track
lies between a port and A. In a parallel array they are labelled on their tracks at the centre of the
row.

### Placement

The units form one row whose order reads the same from either end, so a linear gradient along the row
shifts both sections alike. Half the units of each section go on each side of the centre, and the
odd section, where there is one, takes the centre column. On each half the smaller section is spread
evenly, each unit in the middle of its share of the half. The mirror and the capacitor array take
their rows from the same rule (`symmetric_row` in outrig/magic/placement.py). Two odd counts have no such order and are refused. `units_placed()` lists
every unit with its section (A, B or D for a dummy) and column, and a placement check will read this
order.

| cell | unit | units A and B, connection | order | drawn ratio |
|---|---|---|---|---|
| outrig_res_w1p41_l10_1to1 | 1.41/10 um | 4 and 4, series | D ABABBABA D | 1 |
| outrig_res_w1p41_l10_1to8 | 1.41/10 um | 1 and 8, series | D BBBBABBBB D | 8 |
| outrig_res_w0p69_l8_par2to4 | 0.69/8 um | 2 and 4, parallel | D BABBAB D | 0.5 |

Each chain of a series array runs in column order. A starts on its bottom end, and B starts at the
unit nearest the end of A, on the same side, so that T stays on one side of the row. Tracks that
overlap along the row are given separate rows of tracks.

### Measured ratio

The res bench (benches/res_ratio.sp) holds each tap at 1.0 V, forces a current into P and draws one
out of N, and reads each section from the port voltages. The currents are set so that every unit
carries 10 uA in both sections. Each unit then drops the same voltage in both sections (26 mV for a
1.41/10 um unit, 43 mV for a 0.69/8 um unit), so the voltage coefficient acts alike on both. The
figure is ratio_err_pct = 100 ((R_B / R_A) / drawn ratio - 1), printed once for each cell. The limit
is 0.5 % either way.

The figures below come from `signoff run signoff/primitives.toml -v` in .ci/run on a clean clone
of commit ac858a3, on the extracted netlists with resistance and capacitance, at 27 C, with no mismatch.

| cell | tt | ss | ff |
|---|---|---|---|
| outrig_res_w1p41_l10_1to1 | +0.0168 % | +0.0149 % | +0.0195 % |
| outrig_res_w1p41_l10_1to8 | -0.0989 % | -0.0877 % | -0.1147 % |
| outrig_res_w0p69_l8_par2to4 | +0.0031 % | +0.0028 % | +0.0036 % |

On the hand schematics the bench reads zero to within 1e-10 % at all three corners, so every
figure above comes from the extracted wiring.

### Hand estimate for the 1:8 cell

By our own fit at tt, 27 C, the 1.41 um unit has 230 Ohm/um and about 278 Ohm of ends, so a 10 um
unit is about 2,580 Ohm. Metal 2 is 0.125 Ohm a square, and the current in the B chain runs along
about 30 squares of 0.8 um track, or 4 Ohm over eight units. That alone would give +0.02 %, and it
is not the largest term.

The largest term is the end stack (poly contact, local interconnect and metal 1 pad) that the
extraction places between each port label and the body. We have no hand value for it, so the
figures in this paragraph are read from the extracted netlist. It is about 10.5 Ohm from each label
to its body end. The lone A unit carries two of them, 21 Ohm or 0.82 % of the
unit. Each B unit carries on average 148 Ohm / 8 = 18.5 Ohm, made of the link from T (13.5 Ohm),
four links on the bottom side (13.5 Ohm each, end stacks and tracks), three on the top side
(23.4 Ohm each) and the end at N (10.5 Ohm). The estimate is then

    (8 x 2,580 + 148) / (8 x (2,580 + 21)) - 1 = -0.10 %

against -0.099 % extracted at tt. The top and bottom links differ by about 10 Ohm although they are
drawn alike, and we have not traced why the extraction gives them different end stacks. The ss and
ff figures scale inversely with the unit's resistance at those corners, as the wiring does not
change.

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

A p-tap ring of the `GuardRing` primitive surrounds the units, buses and stubs of every cell, the
decoupling array included, 1.0 um clear of them. The ring is there because the guard-ring check of
the Outrig architecture (section "Layout") wants a closed tap ring around every matched primitive.
Its metal 1 is the port B, and Magic puts the plates' capacitance to the substrate on that net.

| parameter | meaning |
|---|---|
| unit_w, unit_l | unit MIM width and length in um, 2 to 30 um (the generator's limits), on a 0.01 um grid |
| units_a | units in section A, 1 or more |
| units_b | units in section B, 1 or more, and 0 for decoupling |
| decoupling | one section between TOP and BOT |
| dummies | one dummy at each row end; must be False for decoupling |
| ring_width | width of the tap ring in um (default 0.5) |

| port | net |
|---|---|
| CA, CB | bottom plates of section A and B, metal 2 bus |
| C | top plates of A and B, and both plates of every dummy, metal 4 bus |
| TOP | decoupling: top plates, metal 4 bus |
| BOT | decoupling: bottom plates, metal 2 bus |
| B | p-tap ring, metal 1, and the substrate under the array |

### Placement and wiring

The row is symmetric about its centre, so the centroids of A and B coincide. A section with an odd
count has one unit at the centre. Each half spreads the less numerous section evenly among the other, and the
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
of its source. It takes the section's units and the wiring between C and the section's net. B is
on ground. The plates' capacitance to the ring and the substrate and the coupling between CA and CB
return through other paths and stay out. The figure is 100 ((C_B / C_A) / drawn ratio - 1).

The figures below come from `make layout` and `signoff run signoff/primitives.toml -v` on commit
c414667, on the extracted netlists with resistance and capacitance, at 27 C, with no mismatch. The
limit is 1 % either way. They are the same to the printed digits as before the ring was added,
because the ring only adds capacitance from the plates to B.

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

## pnp_05v5 unit-ratio array

`PnpArray` holds the 1:N pair of the PTAT reference: one pnp_05v5 unit A in the centre of an odd
square and N units B placed point-symmetric about it. The units are the kit's fixed cells
(sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 or _W3p40L3p40), placed by Magic's generator and stepped at
its own pitch of 3.72 or 6.44 um, so that neighbours abut and share their collector tap. In each
unit the emitter is the p+ diffusion in the middle, the base is the n-well with its n-tap ring, and
the collector is the p-substrate, reached through the p-tap ring at the unit's edge. The abutting
rings form a grid of p-tap between the units, and the outer rings close a p-tap ring round the whole
array, so the array has no ring of its own.

| parameter | meaning |
|---|---|
| emitter | 0.68 or 3.4 um, the kit's two devices sky130_fd_pr__pnp_05v5_W0p68L0p68 and _W3p40L3p40 |
| ratio | N, even and 2 or more |
| dummies | a ring of dummy units round the square (default off) |

| port | net |
|---|---|
| E1 | emitter of the single unit, on a metal 3 spine |
| EN | emitters of the N units, on a metal 3 spine |
| B | every base, on a metal 3 spine |
| C | collector: every p-tap ring and the substrate, and the emitter and base of every dummy, on a metal 1 strip over the bottom tap |

### Placement and wiring

The square is the smallest odd one that holds 1 + N units (3 x 3 up to N = 8, 5 x 5 up to 24). A
takes the centre, and B fills the places nearest to it in pairs reflected through the centre, so the
centroids of A and B coincide in x and y. Places left over get dummies. An odd N has no such layout
and is refused, as is an N under 2. `rows` gives the square bottom row first, and `units_placed()`
lists each unit with its instance, section (A, B or D), row, column and emitter centre in 5 nm units.

| cell | emitter | ratio | rows, bottom first |
|---|---|---|---|
| outrig_pnp_e3p40_1to8 | 3.40 um | 1:8 | BBB, BAB, BBB |
| outrig_pnp_e3p40_1to8_5x5 | 3.40 um | 1:8 | DDDDD, DBBBD, DBABD, DBBBD, DDDDD |

Each row has its own metal 2 tracks. A metal 1 stub runs from the emitter pad of each unit up to the
E1 or EN track above it, and a contact on the bottom side of the base ring reaches the B track under
it. The tracks end on metal 3 spines beyond the right edge of the array. A dummy has its emitter pad,
base ring and collector tap joined by a metal 1 strap, so that it carries no current. The hand
schematics hold one instance of the kit's subcircuit (pins c, b and e) for each unit, dummies
included, with all three pins of a dummy on C.

We leave the dummy ring off by default. The kit's cell already surrounds every unit with the same
base ring and collector tap, and the model has no term for what lies beyond them. A ring costs 16
units for N = 8, and the 5 x 5 cells read within 0.005 points of the 3 x 3 cells below.

### Measured dV_BE

The pnp bench (benches/pnp_dvbe.sp) holds base and collector of each cell at 0 V and forces 1 uA
into E1 and 1 uA into EN, so each B unit runs at 1/8 of the current of A. The figure is
dvbe_err_pct = 100 (dV_BE / (V_T ln 8) - 1), with dV_BE = V(E1) - V(EN) and V_T = kT/q at the
simulated temperature. The limit is 2 % either way.

The figures below come from `make layout` and `signoff run signoff/primitives.toml -v` on commit
6d0d9df, on the extracted netlists with resistance and capacitance, with no mismatch.

| cell | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|
| outrig_pnp_e0p68_1to8 | +5.084 % | +5.685 % | +5.608 % | +5.156 % | +5.736 % | +5.648 % | +5.014 % | +5.634 % | +5.568 % |
| outrig_pnp_e0p68_1to8_5x5 | +5.087 % | +5.687 % | +5.610 % | +5.158 % | +5.738 % | +5.649 % | +5.016 % | +5.636 % | +5.570 % |
| outrig_pnp_e3p40_1to8 | +1.227 % | +1.251 % | +1.360 % | +1.289 % | +1.294 % | +1.389 % | +1.162 % | +1.205 % | +1.332 % |
| outrig_pnp_e3p40_1to8_5x5 | +1.232 % | +1.254 % | +1.363 % | +1.294 % | +1.297 % | +1.392 % | +1.167 % | +1.209 % | +1.335 % |

The .ci/run on a clean clone of commit 9e374b6 gave the same figures for the 3.40 um cells to the
digits shown. The 3.40 um cells meet the row everywhere, with 0.6 points to spare. The 0.68 um cells miss it
everywhere, by 3 to 3.7 points. They passed drc, lvs and pex in that run, and were then taken out
of the library, so `signoff run` judges only the 3.40 um arrays, and the PTAT reference is to use
them. `PnpArray` still draws 0.68 um units, and an array of them will miss the row as below. The hand schematics, run with `signoff sim
signoff/primitives.toml pnp --schematic` at each corner and temperature on the same commit, read
+4.66 to +5.47 % for the 0.68 um unit and +1.07 to +1.34 % for the 3.40 um unit. The miss is
therefore the device's own, and the wiring adds 0.27 points at tt, 27 C for 0.68 um and 0.06
points for 3.40 um. The extracted netlist of outrig_pnp_e0p68_1to8 has 162 Ohm between the E1 label
and the emitter of A. At 1 uA against 1/8 uA that is 0.14 mV, or +0.26 %. We have not traced how the
extraction splits it between the kit cell's contacts and our metal, nor whether the model's own
emitter resistance already counts the emitter contact.

### Hand estimate

The kit's model of each unit is a Gummel-Poon transistor. The terms below are each taken alone from
its parameters at tt, 27 C, with 1 uA in A and 1/8 uA in each B, and V_EB read from the bench.

| term | 0.68 um | 3.40 um |
|---|---|---|
| emission coefficient, 100 (nf - 1) | nf = 1.028, +2.80 % | nf = 1.0009, +0.09 % |
| reverse Early voltage, 100 nf V_T / (var - V_EB) | var = 4.3 V, +0.75 % | var = 4.3 V, +0.72 % |
| high injection, 100 nf ln(qb_A / qb_B) / ln 8 with qb = (1 + sqrt(1 + 4 I_C / ikf)) / 2 | ikf = 33 uA, +1.18 % | ikf = 386 uA, +0.10 % |
| emitter resistance, 100 re (7/8 uA) / (V_T ln 8) | re = 219 Ohm, +0.36 % | re = 5.4 Ohm, +0.01 % |
| base resistance, 100 rb (I_B,A - I_B,B) / (V_T ln 8) | rb = 316 Ohm, +0.03 % | rb = 73 Ohm, +0.01 % |
| recombination current, 100 nf (f_B - f_A) / ln 8 | ne = 1.64, +0.15 % | ne = 1.64, +0.31 % |
| sum | +5.27 % | +1.24 % |
| hand schematic at tt, 27 C | +5.42 % | +1.19 % |

Here f is the part of a unit's emitter current that the model's base-emitter recombination term
(ise, ne) takes, with ise carried from the model's 30 C to 27 C. The first two terms do not depend
on the current and come to +3.5 % for the 0.68 um unit, so no current level brings it within the
limit. The same bench on the hand schematics at tt, run as `signoff sim signoff/primitives.toml pnp
--schematic --corner tt --at ie=10n,100n,1u,10u` on commit 6d0d9df, shows this. Its least reading
for 0.68 um is +3.27 %.

| ie | 0.68 um, -40 C | 27 C | 125 C | 3.40 um, -40 C | 27 C | 125 C |
|---|---|---|---|---|---|---|
| 10 nA | +4.62 % | +4.39 % | +3.27 % | +3.38 % | +2.60 % | +2.03 % |
| 100 nA | +3.76 % | +4.05 % | +3.30 % | +1.71 % | +1.53 % | +1.44 % |
| 1 uA | +4.73 % | +5.42 % | +5.41 % | +1.14 % | +1.19 % | +1.31 % |
| 10 uA | +17.19 % | +19.08 % | +22.97 % | +1.82 % | +2.03 % | +2.45 % |

Below about 100 nA the recombination current grows on both sizes, and above 1 uA the 0.68 um unit
runs into its knee. The 3.40 um unit meets the row at 100 nA and at 1 uA, and misses it at 10 nA and
at 10 uA. The reference is planned for 1 to 2 uA.

## Layout checks

Two checks of ours read the GDS that Magic writes from each primitive cell. `make check-layout`
builds the layout, writes build/gds/ and runs both. They use klayout.db, flatten the cell and trace
its nets through the drawn layers, from diffusion and poly up to metal 5, with the port labels as
net names. Each prints one line per cell, and the command fails on any failed line. A missing, empty
or unreadable GDS, a cell that is not in the library, and a device that cannot be parsed (a gate with
one side, a unit that reaches both section ports) all fail.

A cell is held to what its parameters declare (outrig/checks/declared.py): the tap type of its ring,
the section of every column as the primitive's `rows` give it (D for a dummy), the units stacked in
each column, and the port that each section's units reach.

| primitive | unit | section A reaches | section B reaches | ring |
|---|---|---|---|---|
| common-centroid pair | gate | DA | DB | p-tap (nMOS) or n-tap (pMOS) |
| matched mirror | gate | IN | OUT | p-tap (nMOS) or n-tap (pMOS) |
| res_high_po array | body under the poly resistor marker | P | N | p-tap |
| cap_mim_m3_1 array | MIM top plate, by its bottom plate | CA (BOT for decoupling) | CB | p-tap |
| pnp_05v5 array | emitter | E1 | EN | p-tap |

**Guard ring.** The tap of the declared type (tap under p or n implant) is merged, and one piece of
it must have holes that hold every device body of the cell: diffusion, MIM plates and resistor
bodies. A gap of one grid step opens the piece. A closed ring of the other tap type fails, and so does
a ring that leaves a device outside. The check does not ask whether the ring is contacted or tied to
a port; LVS and the cell's own tests cover that.

**Placement.** Units are joined through nets that carry no label, so that a series stack is one
column, and each stack takes the section whose port it reaches. A stack that reaches neither port is
a dummy. Units must stand in rows of equal y. Read left to right from the bottom row up, each row
must equal the declared row letter for letter, dummies included. The centroids of A and B, taken over
every unit, must lie less than one grid step (5 nm) apart in x and in y. The decoupling array has one
section and is held to its order alone.

The declared order comes from the same parameters that draw the cell. A wrong rule in the
placement code that still gives a symmetric row would pass, and only the centroid test guards it.

Two planted faults, each a patch in tests/faults/ that signoff's faults check applies to a copy of
the project before it runs `make check-layout`:

| fault | what the patch does | caught by |
|---|---|---|
| guard_ring_removed | the pair is drawn without its ring | guard-ring, on both pair cells |
| centroid_order_broken | every row of the pair is drawn in the order of its first row | placement, on outrig_pair_p_w12l4_u4, whose centroids still coincide |

In the .ci/run on a clean clone of commit 9e374b6, `make check-layout` passed all 26 checks on the
thirteen cells, and the faults check of `signoff run signoff/primitives.toml` caught both faults.
