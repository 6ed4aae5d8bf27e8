# Hand analysis of the squarer core

The core is the circuit of "Direct-Coupled MOS Squaring Circuit" (Seriki and Newcomb, section II,
Fig. 1(a)) with M3 made a pMOS device, as section IV of the paper suggests, and the paper's three rails
mapped onto one 3.3 V supply. The block is a balanced pair of two such cores on one R_L. Core A takes
VCM + vi and core B takes VCM - vi, so the quadratic terms of the two cores add on OUT and their odd
terms cancel.

| paper | here |
|---|---|
| +VDD | VDD, 3.3 V |
| -VSS | VSS, 0 V |
| ground, the source of M4 | VM, an ideal source in this note |
| Vi | VCM, an ideal source in this note |
| vi | VIP - VCM in core A, VCM - VIN in core B |

The paper's equations (2) to (8) are in `outrig.hand.paper`, one function each, and their tests
recompute the paper's discrete example of section III. The sizing below is `outrig.hand.sizing`.

## Device constants

The paper takes every device to be equal and free of body effect. Neither holds here. M3 is a pMOS
device, and M1 and M4 have their sources above VSS while their bulk is on VSS. We therefore fit
i = K (vgs - VT)^2 to each stack as it is built, at tt and 27 C, with 1.5 V across the stack and a
current between 1 and 6 uA (about 0.19 to 0.47 V of overdrive). The nMOS stack is swept at seven
source-bulk voltages from 0 to 1.5 V, and VT = VT0 + gamma (sqrt(2 phi_F + VSB) - sqrt(2 phi_F)) is
fitted to its seven thresholds. The hand model interpolates K of the nMOS stack in VSB, because the
fitted K rises with it. res_high_po of 1.41 um width is fitted from four lengths.

`python -m outrig.hand.fit` runs the sweeps and writes outrig/hand/device_fit.json, which the sizing
reads. Below 1 uA the devices leave the square law, and the fitted law is 13 to 15% low at 0.5 uA.
The hand model is therefore least accurate for an M4 or M5 that a full-scale input turns down.

## Sizing

The design starts from three choices:

- a = 0.35 V of overdrive on M5 at vi = 0 at tt and 27 C, so that M4 and M5 keep 0.25 V or more
  at -40 C, where K is largest and the bias current is the same;
- k = 1 V/V^2 for the pair, so full scale (vi = 0.3 V on each input) is 90 mV;
- every device of the main core between 100 and 300 um2 of gate area. At 100 um2 the plan's
  21 mV um / sqrt(2 A_core) gives 1.48 mV of sigma(D_eff), inside the 1.6 mV that the Monte Carlo
  study keeps for the schematic.

The nMOS devices are two columns of four 5/5 um units (200 um2), and M3 is four columns of three
8/3 um units (288 um2). M3 has about 2.4 times the K of the nMOS stack, which lowers its overdrive
and the share of the input on n1, and both give M1 room at ss and -40 C. Stage 1 stays linear in the
input under the square law whatever the ratio, because M1 and M2 are equal, so the pair still squares.
M2 and M5 are equal stacks, so M5 carries the stage-1 current.

The unequal shares move the vertex of one core well away from the level of equal M4 and M5 currents
(about 140 mV at tt and 27 C, *Vertex study of the squarer core*). The balanced pair does not need
them to meet, because its odd terms cancel by symmetry. The servo holds equal currents, which keeps
M4 and M5 equally far from cut-off at full scale.

The stage-1 current follows from a, and VCM from the stage-1 stack with the body effect of M1. VM is
then set where M4 carries the current of M5, which is the condition the servo will hold. R_L is
chosen for k = 1 V/V^2 from the curvature of the two cores' current at VCM, and is rounded to four
res_high_po units of a whole 0.01 um length. The sweep of the pair over +-0.3 V under the square law
gives the fitted k and the squaring error of the square law alone, which is near zero because the
pair cancels the odd terms of stage 1.

The tables below are written by `python -m outrig.hand.sizing --write` (`make netlists`), which also
writes the study netlist benches/study/hand_core.spice. The column "paper's form" maps the same
rails onto the paper's, with +VDD = VDD - VM, VSS = VM and Vi = VCM - VM, and takes every device as
the nMOS stack at VSB = 0, as (5b), (5c), (6a) and (6b) do. The current budget holds only the two
rows of the core. The other five rows are the plan's starting figures until the bias block is sized.

<!-- begin sizing: written by python -m outrig.hand.sizing --write -->
| stack, tt, 27 C | VSB, V | K, uA/V^2 | VT, V | worst misfit from 1 to 6 uA, % | misfit at 0.5 uA, % |
|---|---|---|---|---|---|
| nfet_g5v0d10v5, 2 x 4 of 5/5 | 0 | 20.74 | 0.787 | 2.0 | -11.9 |
| nfet_g5v0d10v5, 2 x 4 of 5/5 | 1 | 22.66 | 1.130 | 1.5 | -9.7 |
| pfet_g5v0d10v5, 4 x 3 of 8/3 | 0 | 50.39 | 0.986 | 4.9 | -27.1 |

Body effect of the nMOS stack: gamma = 0.724 V^0.5, 2 phi_F = 0.670 V. res_high_po of 1.41 um: 230.3 ohm/um and 278 ohm of end resistance.

| device | type | units (columns x series of W/L um) | W/L | gate area, um2 |
|---|---|---|---|---|
| M1, M2, M4, M5 | nfet_g5v0d10v5 | 2 x 4 of 5/5 | 10/20 | 200 |
| M3 | pfet_g5v0d10v5 | 4 x 3 of 8/3 | 32/9 | 288 |
| MSW | pfet_g5v0d10v5 | 2 x 1 of 2.5/0.5 | 5/0.5 | 2.5 |
| MPD1, MPD2 | nfet_g5v0d10v5 | 1 x 1 of 0.42/0.5 | 0.42/0.5 | 0.21 |

R_L is 4 res_high_po units of 1.41 x 87.4 um in series (W/L 1.41/349.6), 81.63 kOhm.

| figure | hand model | paper's form |
|---|---|---|
| K of the nMOS stack at VSB = 0, uA/V^2 | 20.74 | same |
| K of M4 at VSB = VM, uA/V^2 | 22.26 | 20.74 |
| K of the pMOS stack, uA/V^2 | 50.39 | as nMOS |
| VT of the nMOS stack at VSB = 0, V | 0.787 | same |
| VT of M1 at VSB = n2, V | 1.167 | 0.787 |
| VT of M4 at VSB = VM, V | 1.044 | 0.787 |
| abs(VT) of the pMOS stack, V | 0.986 | 0.787 |
| VM, V | 0.708 | same |
| VCM, V | 2.637 | 2.592 |
| overdrive a of M5, V | 0.350 | 0.509 |
| overdrive a of M4, V | 0.338 | 0.509 |
| share of vi on n1 and on n2 | 0.290 and 0.452 | 0.500 each |
| k of the pair at vi = 0, V/V^2 | 1.000 | 1.693 |
| k of the pair, fit over +-0.3 V, V/V^2 | 1.000 | 1.693 |
| full scale k * 0.09, mV | 90.0 | 152.4 |
| squaring error of the square law alone, % | 0.01 | 0 |
| V00, V | 2.470 | 1.542 |
| OUT at vi = +0.3 V, V | 2.380 | |

| device at vi = +0.3 V | core A | core B | saturation margin, worst core |
|---|---|---|---|
| M1 overdrive, V | 0.462 | 0.206 | 0.268 |
| M4 overdrive, V | 0.251 | 0.424 | 1.248 |
| M5 overdrive, V | 0.486 | 0.215 | 1.894 |

| part, at vi = +0.3 V | current, uA | source |
|---|---|---|
| stage 1 of both cores | 5.86 | hand model |
| M4 and M5 of both cores, with signal | 11.27 | hand model |
| servo replica, a quarter of the columns | 4.0 | starting figure of the plan, set with the bias block |
| OUTREF replica, a quarter of the columns | 4.0 | starting figure of the plan, set with the bias block |
| reference, PTAT and V_BE/R | 5.0 | starting figure of the plan, set with the bias block |
| servo amplifier, quiescent | 4.0 | starting figure of the plan, set with the bias block |
| VM followers | 6.0 | starting figure of the plan, set with the bias block |
| total | 40.1 | budget 54 at ff, -40 C and 125 C |
<!-- end sizing -->

The paper's form misses this design by a wide margin, because the pMOS threshold is about 0.2 V above
the nMOS one and the body effect adds about 0.38 V to VT of M1 and 0.26 V to VT of M4. With them, a
is 0.35 V where (5c) gives 0.51 V. The body effect of M1 takes about a tenth of the input off n2,
which carries 0.45 of vi, and the wider M3 leaves 0.29 of vi on n1. Every device keeps more than
0.25 V of saturation margin at vi = +0.3 V at tt and 27 C. M1 of core A is the tightest, with about
0.27 V.

## Hand against simulation

`python -m outrig.hand.study` runs benches/study/hand_core.sp, a study deck that signs nothing off.
It loads the hand netlist with ideal sources for VM and VCM at their hand values, and sweeps vi over
-0.3 to 0.3 V in 121 points, on the pair and on one core with its own R_L. Both k figures are
least-squares fits of vo = -k vi^2, with vo taken from OUT less its value at vi = 0. The hand k must
lie within 25% of the simulated one, which catches a factor of 2 or a lost 1/2 of (6a). The test
tests/test_hand_study.py runs the deck and checks both the band and that the table below is the one
the deck gives now.

<!-- begin study: written by python -m outrig.hand.study --write -->
| figure | hand | ngspice | hand / ngspice |
|---|---|---|---|
| k of the pair, V/V^2 | 1.000 | 1.138 | 0.879 |
| k of the pair at vi = 0 (hand), fit over +-0.05 V (ngspice), V/V^2 | 1.000 | 1.131 | 0.884 |
| k of one core on its own R_L, V/V^2 | 0.500 | 0.569 | 0.878 |
| squaring error of the pair, % | 0.01 | 0.22 |  |
| V00 of the pair, V | 2.470 | 2.477 | 0.997 |
| V00 of one core, V | 2.885 | 2.888 | 0.999 |
| n1 at vi = 0, V | 2.090 | 2.088 | 1.001 |
| n2 at vi = 0, V | 1.137 | 1.137 | 1.000 |
| share of vi on n1 of core A | 0.290 | 0.290 | 1.000 |
| share of vi on n2 of core A | 0.452 | 0.452 | 1.000 |
| VDD current of the pair at vi = 0, uA | 15.25 | 15.13 | 1.007 |
| M4 current of both cores at vi = 0, uA | 5.08 | 5.02 | 1.011 |
| VDD current of the pair at vi = +0.3 V, uA | 17.12 | 17.22 | 0.995 |
| M4 current of both cores at vi = +0.3 V, uA | 5.41 | 5.46 | 0.991 |
<!-- end study -->

The operating point agrees within 1.1% and the split of the input within 0.1%. The simulated k is
14% above the hand k. It is nearly the same when the fit is taken over +-0.05 V instead of +-0.3 V
(second row), so the difference lies in the curvature of the devices at their bias point, which the
window fit of K averages, and not in the tails of the sweep.

## Schematic

The core schematic xschem/outrig_squarer_core.sch is written from the sizing above, never by hand. Each
device is drawn as its columns of kit units in series (nfet_g5v0d10v5 or pfet_g5v0d10v5, nf = 1,
mult = 1), with M3, M1 and M2 on the left and M4 and M5 on the right. Its netlist is the one source of
device sizes for the layout.

| port | connects to |
|---|---|
| VDD | source and bulk of MSW, bulk of M3 |
| VSS | sources of M2, M5, MPD1 and MPD2, every nMOS bulk |
| PD | gates of MSW, MPD1 and MPD2 |
| VM | source of M4 |
| VIN | gate of M1 |
| OUT | drains of M4 and M5 |

Each core has its own power-down devices. PD is 3.3 V logic and is asserted high.

- MSW, two pfet_g5v0d10v5 units of 2.5/0.5 um in parallel, joins VDD to s3, the source end of the M3
  stack. The bodies of M3 stay on VDD.
- MPD1 and MPD2, one nfet_g5v0d10v5 unit of 0.42/0.5 um each, pull n1 and n2 to VSS.

With PD high, stage 1 has no supply and the gates of M4 and M5 sit at VSS, so the core draws only
leakage. The switch is sized as a switch and not from the fitted units, because its drop comes straight
off the saturation margin of M1, the tightest device of the core. It must drop less than 10 mV at the
quiescent stage-1 current. Its size and that of the pull-downs are constants of the sizing
(SWITCH and PULL_DOWN), and the schematic and its netlist check take them from there.

R_L is not part of the core. The balanced pair has one R_L (res_high_po) from VDD to the OUT node that
its two cores share, so it is drawn with the pair.

The pair schematic xschem/outrig_squarer_pair.sch is also written from the sizing. It holds two
instances of the core symbol, xa for core A and xb for core B, and R_L as the sizing's res_high_po
units in series from VDD to OUT. Each unit is a single device (mult = 1) of the sizing's length with
its body on VSS, and the series nodes are named rl_s1, rl_s2 and so on, as in hand_load. The pair
symbol xschem/outrig_squarer_pair.sym is written with it and has its ports in the order below.

| port | connects to |
|---|---|
| VDD | VDD of both cores, top end of R_L |
| VSS | VSS of both cores, every R_L body |
| PD | PD of both cores |
| VM | VM of both cores |
| VIP | VIN of core A |
| VIN | VIN of core B |
| OUT | OUT of both cores, bottom end of R_L |

`python -m outrig.xschem --write` rewrites both schematics and the pair symbol. The core symbol
xschem/outrig_squarer_core.sym is kept by hand, and a test holds its pins to the core's port order.
`python -m outrig.xschem --netlist DIR` has xschem write DIR/outrig_squarer_core.spice and DIR/outrig_squarer_pair.spice and
checks each against the sizing. The pair check also runs the core check on the core subcircuit that the
pair netlist carries. `make netlists` does both, into build/xschem. xschem netlists the kit symbols in
their simulation format, with source and drain areas and perimeters and nrd = nrs = 0.29/W.

hand_core has no power-down devices, so both tests below compare a copy of the netlist with MSW
shorted and MPD1 and MPD2 left out.

The test tests/test_core_schematic.py runs the core netlist against hand_core at tt and 27 C, with VM
and VCM at their hand values and OUT held at 2.87 V. With nrd and nrs also dropped from the copy, n1,
n2 and the OUT current of the netlist agree with those of hand_core within 1e-6. Left in, the symbols'
nrd and nrs, which replace the model's own default, move the OUT current by about 8.5e-4.

The same test runs the core as drawn with PD low and then high (tests/cases/core_power_down_op.sp).
With PD low, MSW drops 3.9 mV at 2.52 uA of stage-1 current. n1 falls by 5.2 mV, the rest from the
body effect of M3, whose bodies stay on VDD, and the OUT current by 1.6%. With PD high, VDD draws 0.06 nA and n1 and n2 sit below 1 uV. The test holds
the drop to its limit, the stage-1 current within 5% of the hand figure, and with PD high the VDD and
OUT currents below 1 nA and n1 and n2 below 1 mV.

The test tests/test_pair_schematic.py runs the pair netlist against two hand_core and one hand_load at
tt and 27 C, with VM at vm_hand and both inputs at vcm_hand. OUT of the copy and OUT of the hand cells
must agree within 1 mV. They differ by about 0.6 mV, and with nrd and nrs dropped as well the
difference falls below 1 uV. Left in, MSW raises OUT by about 13 mV. A copy with one R_L unit dropped,
on either side, must miss by more than 1 mV.

## Open points

- This note covers tt and 27 C only, with ideal VM and VCM. The overdrive, the saturation margins,
  k and the current at every corner and temperature are in *Balanced-pair study*, and the column
  count is chosen there by Monte Carlo.
- At vi = +-0.3 V the turned-down M5 runs at about 0.21 V of overdrive and 1 uA, at the lower
  end of the fitted window.
