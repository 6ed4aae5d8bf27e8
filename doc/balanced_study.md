# Balanced-pair study

The block squares with two cores in opposite phase on one R_L (*Outrig architecture*, sections
"Squarer core" and "Why the block is balanced"). Core A takes VIP = VCM + vi, core B takes
VIN = VCM - vi, and the odd terms of the two cores cancel on OUT. This note sizes the pair for the
square law at every corner and temperature, measures it against one core, and sets the floor of the
harm bench's sense rule. The last part adds mismatch, chooses the column count, compares the VM
followers, runs the M4 faults and makes the wake-up budget by hand.

## Circuit and benches

The pair is the xschem schematic outrig_squarer_pair: two instances of outrig_squarer_core (xa on
VIP, xb on VIN) with one VM, and R_L as four res_high_po units of 1.41 x 87.4 um in series from VDD
to OUT. Its sizes come from the hand sizing (*Hand analysis of the squarer core*, section Sizing).
Each core carries its power-down switch MSW between VDD and the M3 stack and its pull-downs on n1 and
n2 (same note, section Schematic). Every study deck holds PD low, so MSW is on and drops about 4 mV
at tt and 27 C.

The square and harm benches of the specification run on the pair through the study wrapper
benches/study/pair_wrapper.spice, which stands in for outrig_squarer and is never signed off. It holds
VM and VCM on ideal sources and puts an offset source in series with each core's input.

- **VM** comes from a model of the follower (benches/study/balance_dc.sp). A replica of M3 as a
  diode and a replica of M4 as a source follower each carry the stage-1 current of the hand sizing,
  2.54 uA, from ideal current sources, and VM is buffered from the follower's source. The current
  stands for I_ref, which the reference will hold flat in temperature. VM then tracks VDD and the
  thresholds as the drawn follower will (*Outrig architecture*, section "Bias block"), and the
  stage-1 current at the servo's level is the same at every point.
- **VCM** is the a1 = a2 level of a replica core: one core on its own R_L, with the same VM, whose input
  level is swept in 1 mV steps until M4 and M5 carry equal currents. The pair runs at that level and
  30 mV to either side.
- **Points** are tt, ss (res and cap high) and ff (res and cap low), each at -40, 27 and 125 C, and the
  crossings ss with res and cap low and ff with res and cap high at the same temperatures.

Overdrive is read as vgs - vth of the unit at the source end of the stack, from the kit's model. A
saturation margin is the stack's drain-source voltage less that overdrive. The hand model's overdrive
is that of the fitted square law, and reads about 0.017 V higher at tt and 27 C.

## Sizing

Each device is built from one unit per type, in columns of units in series.

| device | unit, W/L um | columns x series | gate area, um2 |
|---|---|---|---|
| M1, M2, M4, M5 (nfet_g5v0d10v5) | 5/5 | 2 x 4 | 200 |
| M3 (pfet_g5v0d10v5) | 8/3 | 4 x 3 | 288 |
| MSW (pfet_g5v0d10v5) | 2.5/0.5 | 2 x 1 | 2.5 |
| MPD1, MPD2 (nfet_g5v0d10v5) | 0.42/0.5 | 1 x 1 | 0.21 |
| R_L (res_high_po, 1.41 um) | 1.41/87.4 | 1 x 4 | |

At a fixed bias current the overdrive goes as 1/sqrt(K), and K of the nMOS stack is about 1.5 times
larger at -40 C than at 27 C. For 0.25 V at -40 C the overdrive at 27 C must be near 0.30 V as the
model reads it, which the hand sizing's a = 0.35 V gives with some margin. Raising the overdrive by the current alone
costs M1 about three times the step in headroom (the overdrives of M1, M2 and M3 all grow), and M1 is
the tightest device at ss and -40 C with vi = +0.3 V. So the nMOS stack was made one unit longer,
which lowers its K by a quarter at the same current per column, and M3 was given four columns, which lowers its overdrive
and the share of the input on n1 (0.29 against 0.45 on n2). R_L is chosen by hand for k = 1 V/V^2.

The unequal shares move one core's vertex well below its a1 = a2 level (*Vertex study of the squarer
core*). The pair does not need the two to meet, because its odd terms cancel by symmetry, and the
a1 = a2 level keeps M4 and M5 equally far from cut-off at full scale.

## Results

<!-- begin balanced: written by python -m outrig.study.pair --write -->
Written by `make balanced-study` on commit 05a689e.

| figure, tt, 27 C | hand | ngspice |
|---|---|---|
| VM, V | 0.708 | 0.706 |
| VCM at a1 = a2, V | 2.637 | 2.632 |
| a of M4 at vi = 0, V | 0.338 | 0.321 |
| a of M5 at vi = 0, V | 0.350 | 0.333 |
| M1 margin at vi = +0.3 V, worst core, V | 0.268 | 0.279 |
| k of the pair, V/V^2 | 1.000 | 1.145 |
| V00, V | 2.470 | 2.486 |
| pair current at vi = 0, uA | 15.25 | 14.96 |
| pair current at vi = +0.3 V, uA | 17.12 | 17.04 |

| point | VM, V | VCM at a1 = a2, V | less one core's vertex, mV | a of M4, V | a of M5, V | M1 margin, V | M4 margin, V | M5 margin, V | lowest M4 or M5 overdrive at full scale, V | pair current at vi = 0, uA | at vi = +0.3 V, uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.6175 | 2.6936 | +90.7 | 0.264 | 0.276 | 0.212 | 1.364 | 1.935 | 0.139 | 14.95 | 18.24 |
| tt, 27 C | 0.7061 | 2.6320 | +138.1 | 0.321 | 0.333 | 0.279 | 1.262 | 1.913 | 0.198 | 14.96 | 17.04 |
| tt, 125 C | 0.8366 | 2.5350 | +214.2 | 0.403 | 0.414 | 0.380 | 1.047 | 1.824 | 0.280 | 14.97 | 16.20 |
| ss, -40 C | 0.5665 | 2.7462 | +90.7 | 0.267 | 0.277 | 0.143 | 1.292 | 1.813 | 0.141 | 14.94 | 18.18 |
| ss, 27 C | 0.6542 | 2.6859 | +138.4 | 0.324 | 0.336 | 0.209 | 1.194 | 1.795 | 0.200 | 14.94 | 17.00 |
| ss, 125 C | 0.7836 | 2.5912 | +215.1 | 0.406 | 0.417 | 0.307 | 0.978 | 1.702 | 0.283 | 14.95 | 16.17 |
| ff, -40 C | 0.6687 | 2.6410 | +90.6 | 0.262 | 0.274 | 0.281 | 1.447 | 2.069 | 0.138 | 14.96 | 18.30 |
| ff, 27 C | 0.7581 | 2.5781 | +137.8 | 0.319 | 0.331 | 0.349 | 1.340 | 2.043 | 0.196 | 14.97 | 17.08 |
| ff, 125 C | 0.8898 | 2.4788 | +213.3 | 0.400 | 0.411 | 0.452 | 1.126 | 1.956 | 0.277 | 14.98 | 16.23 |
| ss, res low, -40 C | 0.5665 | 2.7462 | +90.7 | 0.267 | 0.277 | 0.143 | 1.562 | 2.083 | 0.141 | 14.94 | 18.19 |
| ss, res low, 27 C | 0.6542 | 2.6859 | +138.4 | 0.324 | 0.336 | 0.209 | 1.453 | 2.054 | 0.200 | 14.94 | 17.00 |
| ss, res low, 125 C | 0.7836 | 2.5911 | +215.1 | 0.406 | 0.417 | 0.307 | 1.240 | 1.965 | 0.283 | 14.95 | 16.17 |
| ff, res high, -40 C | 0.6687 | 2.6411 | +90.6 | 0.262 | 0.274 | 0.281 | 1.173 | 1.794 | 0.138 | 14.96 | 18.29 |
| ff, res high, 27 C | 0.7581 | 2.5781 | +137.7 | 0.319 | 0.331 | 0.349 | 1.075 | 1.778 | 0.196 | 14.97 | 17.08 |
| ff, res high, 125 C | 0.8898 | 2.4788 | +213.3 | 0.400 | 0.411 | 0.452 | 0.859 | 1.688 | 0.277 | 14.98 | 16.23 |

| point | k, V/V^2 | squaring error at -30, 0, +30 mV, % | lin_dbc at -30, 0, +30 mV | 2fin term, mV | V00 per VCM, V/V | one core: k, V/V^2 | squaring error, % | lin_dbc |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 1.789 | 0.37, 0.34, 0.30 | -280.6, -282.8, -177.4 | 35.16 | -0.327 | 0.895 | 57.44 | 5.2 |
| tt, 27 C | 1.145 | 0.23, 0.22, 0.20 | -276.7, -283.3, -282.5 | 22.52 | -0.322 | 0.573 | 90.81 | 9.0 |
| tt, 125 C | 0.708 | 0.14, 0.14, 0.13 | -278.4, -276.0, -273.9 | 13.92 | -0.313 | 0.354 | 144.70 | 13.0 |
| ss, -40 C | 1.995 | 0.36, 0.31, 0.25 | -286.2, -286.2, -291.7 | 39.08 | -0.365 | 0.998 | 57.45 | 5.2 |
| ss, 27 C | 1.276 | 0.22, 0.20, 0.17 | -277.1, -287.2, -281.0 | 25.01 | -0.359 | 0.638 | 91.01 | 9.1 |
| ss, 125 C | 0.788 | 0.14, 0.13, 0.12 | -177.8, -281.1, -274.3 | 15.42 | -0.350 | 0.394 | 145.36 | 13.1 |
| ff, -40 C | 1.556 | 0.38, 0.36, 0.32 | -283.2, -288.0, -282.4 | 30.68 | -0.284 | 0.778 | 57.39 | 5.2 |
| ff, 27 C | 0.997 | 0.24, 0.23, 0.21 | -275.8, -281.9, -276.7 | 19.67 | -0.279 | 0.499 | 90.60 | 9.0 |
| ff, 125 C | 0.617 | 0.14, 0.14, 0.13 | -275.7, -275.2, -273.5 | 12.18 | -0.272 | 0.309 | 144.10 | 12.9 |
| ss, res low, -40 C | 1.495 | 0.36, 0.31, 0.25 | -279.9, -278.6, -281.9 | 29.48 | -0.273 | 0.747 | 57.45 | 5.2 |
| ss, res low, 27 C | 0.956 | 0.23, 0.20, 0.17 | -179.6, -277.3, -275.3 | 18.87 | -0.269 | 0.478 | 91.02 | 9.0 |
| ss, res low, 125 C | 0.590 | 0.14, 0.13, 0.12 | -273.4, -275.4, -272.3 | 11.65 | -0.262 | 0.295 | 145.36 | 13.0 |
| ff, res high, -40 C | 2.077 | 0.38, 0.35, 0.32 | -289.0, -285.5, -180.1 | 40.65 | -0.379 | 1.039 | 57.39 | 5.2 |
| ff, res high, 27 C | 1.331 | 0.24, 0.22, 0.21 | -281.5, -282.1, -279.9 | 26.06 | -0.373 | 0.666 | 90.59 | 9.0 |
| ff, res high, 125 C | 0.824 | 0.14, 0.14, 0.13 | -277.6, -273.1, -281.1 | 16.11 | -0.363 | 0.412 | 144.09 | 13.0 |

| figure | worst | where | limit | margin |
|---|---|---|---|---|
| squaring error, % | 0.38 | ff, -40 C, -30 mV | 2 | 1.62 |
| lin_dbc, dBc | -177.4 | tt, -40 C, +30 mV | -30 | 147.4 |
| a of M4 or M5 at vi = 0, V | 0.262 | ff, res high, -40 C | 0.25 or more | 0.012 |
| M1 margin at vi = +0.3 V, V | 0.143 | ss, -40 C | above 0 | 0.143 |
| VCM error that moves V00 by 1% of full scale, mV | 2.02 | ss, 125 C | none | |

The smallest 2fin term of the pair, k A^2 / 2, is 11.56 mV at ss, res low, 125 C, VCM +30 mV, so a tenth of it is 1.156 mV.

| D_eff check at tt, 27 C, 2 mV in series with | D_eff, mV | lin_dbc |
|---|---|---|
| neither core | +0.0000 | -283.3 |
| core A | +1.0127 | -33.9 |
| core B | -1.0127 | -33.9 |

| VCM held at, V, tt, 27 C | k, V/V^2 | err_pct printed | 2fin term, mV | fin term, mV | lin_dbc printed | lin20_pass |
|---|---|---|---|---|---|---|
| 0 | -0.0117 | 1000 | +0.0018 | 9.54e-06 | 100 | 0 |
| 0.3 | -0.0183 | 1000 | +0.0011 | 2.72e-04 | 100 | 0 |
| 3.3 | -0.4379 | 1000 | -9.8045 | 1.81e-13 | 100 | 0 |
<!-- end balanced -->

The first table sets the hand figures of outrig.hand beside the simulation at tt and 27 C. The
simulated k is 14.5% above the hand k, as in *Hand analysis of the squarer core*, section Hand
against simulation.

- **Squaring error** is 0.38% or less at every point and shift, against 2%.
- **Linear term.** The fin term of the pair is zero to the simulator's round-off at every point, so
  lin_dbc reads between -170 and -290 dBc. Figures below about -150 dBc measure nothing but the
  round-off of an exactly symmetric circuit. Mismatch between the cores sets the real figure.
- **Overdrive.** M4 and M5 keep 0.262 V or more at vi = 0 (ff at -40 C, with either res corner), 12 mV
  above the 0.25 V asked for. The turned-down device at full scale keeps 0.14 V.
- **Saturation.** M1 keeps 0.143 V at ss, -40 C and vi = +0.3 V, and M4 and M5 keep 0.86 V or more.
- **k** is 1.145 V/V^2 at tt and 27 C, and runs from 0.590 V/V^2 (ss with res low, 125 C) to
  2.077 V/V^2 (ff with res high, -40 C). It falls with temperature as the mobility does.
- **Current.** The pair draws 15.0 uA at vi = 0 at every point, set by the stage-1 current, and at most
  18.30 uA at vi = +0.3 V (ff, -40 C), 16.23 uA at ff, 125 C. With the plan's starting figures for the
  bias (23 uA in all) that is 41.3 uA at ff, -40 C and 39.2 uA at ff, 125 C, against the budget of
  54 uA (*Outrig architecture*, section "Current budget").
- **One core** at its own a1 = a2 level reads +5 to +13 dBc and 57 to 145% of squaring error, because
  at that level one core's output current still rises with the input. The pair beats it at every
  point. One core at its own null does far better (-23.4 to -30.2 dBc, 2.8 to 4.1%, *Vertex study of
  the squarer core*), but no servo finds that null.
- **VCM.** Moving VCM by 30 mV either way changes k by 0.9 to 1.3% and the squaring error by 0.07
  points or less. V00 moves by -0.26 to -0.38 V per V of VCM, because the a1 = a2 level lies on the
  flank of each core's parabola. OUTREF sees the same VCM, so V(OUT) - V(OUTREF) would cancel that to
  first order, but every output figure of these notes reads V(OUT) against its own value at vi = 0,
  and the wake figure takes OUT alone (*outrig_bias*, section Pins). Holding OUT within 1% of full scale
  needs VCM within 2.02 mV at ss, 125 C, not the band of about 16 mV that the plan's wake-up budget
  assumed. signoff/pending carries it for the budget by hand.
- **Gain mismatch.** The a1 = a2 level lies 91 to 215 mV above one core's vertex (second table), so
  VCM sits that far from the vertex of both cores. *Outrig architecture*, section "Mismatch budget",
  gives eps E / 2 of D_eff for a common error E and a relative gain mismatch eps of the cores: at
  E = 215 mV and eps = 1% that is 1.1 mV, not the 0.15 mV the plan took for E = 30 mV. The kit's
  models carry threshold mismatch alone, so a Monte Carlo on them cannot show this term, and
  signoff/pending carries it.

## Sense rule and floor

The harm bench takes X(2fin) in the sense of the specified output, and fails a term of the wrong
sense or one below SQUARE_FLOOR of the harm post, a tenth of the smallest k A^2 / 2 in the corner
table (11.56 mV at ss with res low, 125 C, VCM + 30 mV), so 1.156 mV. The square bench fails a fit
with k <= 0. Either prints a figure that fails its row (lin_dbc = 100 dBc, err_pct = 1000 %), and the
run completes. The harm post also prints squares = 1 or 0, and D_eff only when the block squares.

With VCM held at a rail, as with the servo open, the pair at tt and 27 C gives (last table of the
results):

- at 0 V, k = -0.01 V/V^2 but a 2fin term of +0.0018 mV, of the right sense. The fin term is smaller
  still, so the ratio alone would read -31.2 dBc and pass linear_term. The floor fails it.
- at 0.3 V, a 2fin term of +0.0012 mV, failed by the floor;
- at 3.3 V, k = -0.44 V/V^2 and a 2fin term of -9.8 mV, failed by the sense.

signoff reads those figures as row misses, not as failed runs. `python -m outrig.study.rails --write`
(`make rails-study`) writes the pair and its wrapper with VCM held at 0 V and at 3.3 V as a netlist of
outrig_squarer, and runs `signoff sim` on the case configuration tests/cases/sense_rule/squarer.toml
with the square and harm benches at every corner and temperature, the mismatch row with its 40
samples included. As a control, the same run holds VCM at the hand sizing's a1 = a2 level
(2.6372 V) at every point. Every run printed its figures. At both rails each row was missed at every
point, and at the control level each was met, so the misses come from the figures the benches print
and not from the way signoff reads a figure in dBc:

<!-- begin rails: written by python -m outrig.study.rails --write -->
Written by `make rails-study` on commit cde7e02.

| VCM held at, V | row | signoff sim's verdict on the schematic |
|---|---|---|
| 0 | squaring_error | missed on the schematic: 1000 % of full-scale output (at most 2) at tt temp=-40; 9 values from 1000 to 1000, 9 outside |
| 0 | linear_term | missed on the schematic: 100 dBc (at most -30) at tt temp=-40; 9 values from 100 to 100, 9 outside |
| 0 | linear_term_mc | missed on the schematic: 0 share of runs (at least 0.9) at tt temp=-40, mean of 40 samples; 9 values from 0 to 0, 9 outside |
| 3.3 | squaring_error | missed on the schematic: 1000 % of full-scale output (at most 2) at tt temp=-40; 9 values from 1000 to 1000, 9 outside |
| 3.3 | linear_term | missed on the schematic: 100 dBc (at most -30) at tt temp=-40; 9 values from 100 to 100, 9 outside |
| 3.3 | linear_term_mc | missed on the schematic: 0 share of runs (at least 0.9) at tt temp=-40, mean of 40 samples; 9 values from 0 to 0, 9 outside |
| 2.6372 | squaring_error | met on the schematic: 0.313847 % of full-scale output (at most 2) at ff temp=-40; 9 values from 0.022547 to 0.31385 |
| 2.6372 | linear_term | met on the schematic: -197.517 dBc (at most -30) at ff temp=125; 9 values from -204.6 to -197.52 |
| 2.6372 | linear_term_mc | met on the schematic: 1 share of runs (at least 0.9) at tt temp=-40, mean of 40 samples; 9 values from 1 to 1 |
<!-- end rails -->

The control run also gives a first look at mismatch, with VCM at one level for every point rather
than at each point's a1 = a2 level. Over its 40 samples at each of the nine points, the harm post's
D_eff has a sigma of 1.14 to 1.27 mV and the worst sample reads -23.6 dBc (signoff sim's summary in
build/study/rails/signoff_hand_harm.log, make rails-study on commit cde7e02). The Monte Carlo study of
the column count repeats it at each point's own level.

## D_eff check

With D = VCM - V_null for each core, a source of 2 mV in series with core A's input alone gives
D_A = +2 mV and D_eff = (D_A - D_B) / 2 = +1 mV, and the same source in core B gives -1 mV. The harm
post reads D_eff as -A X(fin, in phase) / (4 X(2fin)). At tt and 27 C it reads +1.012 mV and
-1.012 mV, within 5% of the hand values, and lin_dbc is -33.9 dBc against 20 log10(4 x 1 mV / 0.2 V)
= -34.0 dBc. tests/test_balanced_runs.py runs the check again, with the sense rule at the three
levels of VCM and the tt, 27 C rows of the tables above.

## Mismatch, VM and faults

This part decides the column count of each core by Monte Carlo, compares one VM follower for both
cores with one for each core, runs the M4 faults of the plan on the schematic, and makes the wake-up
budget by hand (*Outrig architecture*, sections "Mismatch budget", "Wake-up budget" and "Planted
faults"). Every figure below comes from `make mismatch-study` on commit cde7e02, which also runs the
rail study above.

We ran the harm bench with signoff's 40 mismatch seeds, and once without mismatch, on three stand-ins
for outrig_squarer at each of the nine corner and temperature points:

- **2 + 2**, the pair as drawn, two nMOS columns a core;
- **1 + 1**, the drawn netlist with columns c1 of M1, M2, M4, M5 and MSW and columns c2 and c3 of M3
  taken out, and R_L of eight units in place of four, so that each device is a subset of the drawn
  columns and k stays as it was;
- **one core**, as drawn, on its own R_L, with its input at its own null, which one core's DC sweep
  gives at each point as in *Vertex study of the squarer core*.

Each pair runs with the follower model's VM and at the a1 = a2 level of its point, as in the corner
table. The study decks load the models as signoff does and draw a seed's mismatch as signoff does
(MC_MM_SWITCH = 1 and the seed as ngspice's seed option). The last table runs the first three seeds
through `signoff sim` (tests/cases/pair_mc) and through the study decks on one netlist, and D_eff
agrees to a few nV. A seed draws its sample device by device in netlist order, so the finished block,
with its bias devices, will draw other samples from the same seeds.

By hand, sigma(D_eff) = 21 mV um / sqrt(2 A_core), with A_core the gate area of one nMOS device in one
core (*Outrig architecture*, section "Mismatch budget"). That is 1.05 mV at 2 + 2 (A_core = 200 um2)
and 1.48 mV at 1 + 1, and one core gives 21 mV um / sqrt(200 um2) = 1.48 mV.

<!-- begin mismatch: written by python -m outrig.study.mismatch --write -->
Written by `make mismatch-study` on commit cde7e02.

| stand-in | gate area of the cores, um2 | R_L units | current at vi = 0, uA | at vi = +0.3 V, uA | largest sigma(D_eff), mV | where | worst lin_dbc | where, seed | least samples at -20 dBc | where |
|---|---|---|---|---|---|---|---|---|---|---|
| balanced pair, 2 + 2 columns (as drawn) | 2182 | 4 | 14.96 | 17.04 | 1.252 | ss, 125 C | -23.9 | ss, 125 C, 9 | 40 of 40 | tt, -40 C |
| balanced pair, 1 + 1 columns | 1091 | 8 | 7.48 | 8.52 | 1.828 | ss, 125 C | -21.7 | ss, 125 C, 36 | 40 of 40 | tt, -40 C |
| single core, 2 columns, VCM at its own null | 1091 | 4 | 6.55 | 9.18 | 1.651 | ss, 125 C | -21.4 | ss, 27 C, 16 | 40 of 40 | tt, -40 C |

| point | sigma, 2 + 2 | sigma, 1 + 1 | sigma, one core | worst lin_dbc, 2 + 2 | worst lin_dbc, 1 + 1 | worst lin_dbc, one core | at -20 dBc, 2 + 2 | at -20 dBc, 1 + 1 | at -20 dBc, one core |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 1.170 | 1.691 | 1.599 | -24.4 | -22.5 | -21.7 | 40 | 40 | 40 |
| tt, 27 C | 1.208 | 1.745 | 1.629 | -24.2 | -22.2 | -21.4 | 40 | 40 | 40 |
| tt, 125 C | 1.247 | 1.804 | 1.644 | -23.9 | -21.8 | -21.5 | 40 | 40 | 40 |
| ss, -40 C | 1.174 | 1.709 | 1.605 | -24.4 | -22.4 | -21.6 | 40 | 40 | 40 |
| ss, 27 C | 1.212 | 1.765 | 1.636 | -24.1 | -22.1 | -21.4 | 40 | 40 | 40 |
| ss, 125 C | 1.252 | 1.828 | 1.651 | -23.9 | -21.7 | -21.5 | 40 | 40 | 40 |
| ff, -40 C | 1.167 | 1.674 | 1.593 | -24.5 | -22.6 | -21.7 | 40 | 40 | 40 |
| ff, 27 C | 1.204 | 1.726 | 1.622 | -24.2 | -22.3 | -21.4 | 40 | 40 | 40 |
| ff, 125 C | 1.243 | 1.781 | 1.641 | -24.0 | -21.9 | -21.4 | 40 | 40 | 40 |

The harm bench took 1.00 s a run on average and 2.00 s at most over these 1107 runs, against the 6 s average of the time budget.

| figure | limit | 2 + 2 | margin | 1 + 1 | margin |
|---|---|---|---|---|---|
| sigma(D_eff), worst point, against the choice, mV | 1.6 | 1.252 | 0.348 | 1.828 | -0.228 |
| sigma(D_eff), worst point, against the budget, mV | 2.3 | 1.252 | 1.048 | 1.828 | 0.472 |
| share of samples at -20 dBc, least point (linear_term_mc) | 0.9 or more | 1.000 | 0.100 | 1.000 | 0.100 |
| lin_dbc without mismatch, worst point (linear_term) | -30 | -185.8 | 155.8 | -175.4 | 145.4 |
| pair current at vi = +0.3 V, tt, 27 C, uA (active_current) | part of 54 | 17.04 |  | 8.52 |  |
| gate area of the cores, um2 (area) | part of 20000 | 2182 |  | 1091 |  |

| point | VM | VM, V | M4 current a core, uA | fin of M4A's current, uA | fin of M4B's, uA | fin of their sum, uA | sum over one, dB | fin on VM of core A, uV | 2fin on VM, uV | 2fin term of OUT, mV | lin_dbc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | one for both cores | 0.7044 | 2.527 | 0.9134 | 0.9134 | 9.59e-11 | -200 | 6.13e-11 | 491.6 | 21.799 | -275.2 |
| tt, 27 C | one a core | 0.7044 | 2.527 | 0.9029 | 0.9029 | 2.26e-10 | -192 | 4.74e+03 | 194.0 | 21.775 | -278.9 |
| ff, -40 C | one for both cores | 0.6674 | 2.528 | 1.2161 | 1.2161 | 2.62e-11 | -213 | 2.00e-06 | 566.1 | 29.964 | -281.0 |
| ff, -40 C | one a core | 0.6674 | 2.528 | 1.2076 | 1.2076 | 3.84e-11 | -210 | 4.08e+03 | 232.4 | 29.902 | -283.4 |
| ff, res high, -40 C | one for both cores | 0.6674 | 2.527 | 1.2157 | 1.2157 | 1.67e-10 | -197 | 5.95e-11 | 565.7 | 39.633 | -283.8 |
| ff, res high, -40 C | one a core | 0.6674 | 2.527 | 1.2072 | 1.2072 | 3.93e-11 | -210 | 4.08e+03 | 232.0 | 39.526 | -285.3 |

By hand, M4's g_m (2 I / a) times n1's share of the input (0.290) times the 0.2 V peak gives a fin current of 0.872 uA a core at tt, 27 C.

| VM, tt, 27 C, 40 seeds | sigma(D_eff), mV | worst lin_dbc | seed | samples at -20 dBc |
|---|---|---|---|---|
| one for both cores | 1.237 | -23.9 | 9 | 40 of 40 |
| one a core | 3.263 | -15.6 | 9 | 35 of 40 |

| point | M4A widened: lin_dbc | D_eff, mV | squaring error, % | M4 widened in both: lin_dbc | squaring error, % | 2fin term, mV | drawn: 2fin term, mV |
|---|---|---|---|---|---|---|---|
| tt, -40 C | -4.9 | -28.33 | 19.29 | -185.5 | 0.42 | 37.87 | 35.16 |
| tt, 27 C | -3.3 | -33.93 | 22.80 | -284.3 | 0.27 | 24.09 | 22.52 |
| tt, 125 C | -1.6 | -41.26 | 27.53 | -276.9 | 0.17 | 14.80 | 13.92 |
| ss, -40 C | -4.7 | -29.03 | 19.67 | -298.7 | 0.39 | 42.11 | 39.08 |
| ss, 27 C | -3.1 | -34.78 | 23.29 | -281.9 | 0.25 | 26.76 | 25.01 |
| ss, 125 C | -1.4 | -42.31 | 28.13 | -274.2 | 0.16 | 16.41 | 15.43 |
| ff, -40 C | -5.1 | -27.64 | 18.90 | -283.6 | 0.43 | 33.03 | 30.68 |
| ff, 27 C | -3.6 | -33.11 | 22.33 | -180.4 | 0.28 | 21.04 | 19.68 |
| ff, 125 C | -1.8 | -40.26 | 26.95 | -264.8 | 0.17 | 12.95 | 12.18 |

**ss, -40 C.** k = 1.995 V/V^2, so 1% of full scale is 1.795 mV. R_L drops 0.893 V, so every bias current must be within 0.201% (V00 moved by -0.882 V for all of I_ref, against -0.893 V by hand). V00 moves by -0.365 V per V of VCM and by +4.266 V per V of VM (+3.347 by hand, the drop over a of M4), so VCM must be within 4.92 mV and VM within 0.421 mV. OUT has 89.5 kOhm and its pole at 1.68 MHz, a time constant of 95 ns (90 ns by hand for R_L with the 1 pF load alone).

| line | quantity | band | start | time constants | time constant, ns | slew, us | time, us | given, us |
|---|---|---|---|---|---|---|---|---|
| reference | I_ref from zero to the start-up's handover | 10% | 100% | 2.30 | 347 or less | 0.00 | 0.80 | 0.8 |
| bias | I_ref | 0.201% | 10% | 3.91 | 384 or less | 0.00 | 1.50 | 1.5 |
| bias | VM from the rail it is held at in PD | 0.421 mV | 567 mV | 7.20 | 208 or less | 0.00 | 1.50 | 1.5 |
| vcm | VCM from the farther rail | 4.92 mV | 50 mV | 2.32 | 80 | 0.62 | 0.80 | 0.8 |
| vm | VM after VCM lands | 0.421 mV | 20 mV | 3.86 | 104 or less | 0.00 | 0.40 | 0.4 |
| out | OUT after VM's last step | 1.8 mV | 85.3 mV | 3.86 | 95 | 0.00 | 0.37 | 0.5 |

The lines add up to 3.87 us against 4 us. The servo's output stage must source or sink 22.0 uA while it slews. No line overruns.

**ss, 125 C.** k = 0.788 V/V^2, so 1% of full scale is 0.709 mV. R_L drops 0.975 V, so every bias current must be within 0.073% (V00 moved by -0.964 V for all of I_ref, against -0.975 V by hand). V00 moves by -0.350 V per V of VCM and by +2.935 V per V of VM (+2.399 by hand, the drop over a of M4), so VCM must be within 2.02 mV and VM within 0.242 mV. OUT has 97.7 kOhm and its pole at 1.54 MHz, a time constant of 103 ns (98 ns by hand for R_L with the 1 pF load alone).

| line | quantity | band | start | time constants | time constant, ns | slew, us | time, us | given, us |
|---|---|---|---|---|---|---|---|---|
| reference | I_ref from zero to the start-up's handover | 10% | 100% | 2.30 | 347 or less | 0.00 | 0.80 | 0.8 |
| bias | I_ref | 0.0727% | 10% | 4.92 | 305 or less | 0.00 | 1.50 | 1.5 |
| bias | VM from the rail it is held at in PD | 0.242 mV | 784 mV | 8.08 | 186 or less | 0.00 | 1.50 | 1.5 |
| vcm | VCM from the farther rail | 2.02 mV | 50 mV | 3.21 | 80 | 0.54 | 0.80 | 0.8 |
| vm | VM after VCM lands | 0.242 mV | 20 mV | 4.42 | 91 or less | 0.00 | 0.40 | 0.4 |
| out | OUT after VM's last step | 0.709 mV | 58.7 mV | 4.42 | 103 | 0.00 | 0.46 | 0.5 |

The lines add up to 3.96 us against 4 us. The servo's output stage must source or sink 23.4 uA while it slews. No line overruns.

| seed, tt, 27 C | D_eff from signoff sim, mV | from the study deck, mV |
|---|---|---|
| 1 | +0.123468 | +0.123471 |
| 2 | -0.350004 | -0.350004 |
| 3 | -0.369922 | -0.369924 |
<!-- end mismatch -->

The tables are, in order: the Monte Carlo of each stand-in with its area and current, the same at
each point, the choice against its rule and the rows it bears on, the VM comparison, the M4 faults,
the wake-up budget at ss, -40 C and ss, 125 C, and the seed check.

### Column count

- **2 + 2** gives sigma(D_eff) of 1.167 to 1.252 mV over the nine points, 11 to 19% above the hand
  1.05 mV. Every sample at every point meets -20 dBc, and the worst reads -23.9 dBc.
- **1 + 1** gives 1.67 to 1.83 mV, about 1.2 times the hand figure. Forty samples leave about 11% of
  uncertainty on a sigma, so both draws sit high but within reason. Every sample still meets -20 dBc,
  the worst at -21.7 dBc.
- **One core** at its own null gives sigma(D) of 1.59 to 1.65 mV, at the gate area of the 1 + 1 pair
  and a little less current, with the worst sample at -21.4 dBc. No servo of the plan finds that null, so it is a reference
  only.
- The figures barely move from point to point, because every point draws the same seeds on the same
  devices. The nine points show the spread over corners, not nine times the samples.
- The power-down units of commit 87773d7 changed the order in which a seed draws its sample, so these
  samples are not those of the earlier runs. The sigmas of the stand-ins moved by up to a fifth and
  that of the split VM below by half, while the operating point moved little (corner table).

**The choice is 2 + 2, as drawn.** It is the one column count with sigma(D_eff) of 1.6 mV or less at
every point, with 0.35 mV to spare at the worst point (ss, 125 C) and 1.05 mV to the 2.3 mV budget.
The 1 + 1 pair misses the rule at every point, so the schematic keeps two columns a core. The margins
of both to the rows they bear on are in the third table, and the squaring error of the drawn pair
(0.38% at worst against 2%) is in the corner table above.

The harm bench took 1.00 s a run on average and 2.00 s at most over the 1107 runs of the Monte Carlo,
eight at a time on eight cores, against the 6 s average of the time budget. The 360 runs of
linear_term_mc would take about 6.0 minutes of one core at that rate. The study wrapper holds VM and
VCM on ideal sources, so the drawn bias will add to it.

### VM follower

benches/study/vm_wrapper.spice draws the two cores on one R_L with VM from flipped voltage followers
built from the core's own units. Each follower is one column of M4 units at M4's current density, its
gate on one column of M3 units at M3's density, with a shunt of two columns and 1 pF on the
follower's drain for the loop's dominant pole. Two such followers either share one VM or feed one
core each, so both schemes have the same devices and current. benches/study/vm_harm.sp is the harm
bench with VM and each core's M4 source current written beside OUT.

- On a shared VM the fin currents of M4A and M4B (0.91 uA at tt, 27 C, against 0.87 uA by hand, and
  1.22 uA at ff, -40 C with either res corner) cancel to round-off, 197 dB or more below either one,
  and VM carries no fin term. With one follower for each core, VM carries 4.1 to 4.7 mV at fin, so
  this follower presents about 5 kOhm at 100 kHz.
- Without mismatch the linear term reads round-off in both schemes, because the two followers are
  equal. With the 40 seeds at tt, 27 C the shared VM gives sigma(D_eff) = 1.24 mV and the split one
  3.26 mV, because the two followers' own mismatch moves one core's VM against the other's. With the
  split VM, 5 of the 40 samples miss -20 dBc (the worst at -15.6 dBc). The main pair keeps one
  follower.
- The 2fin currents of the two cores add on the shared VM (492 uV at tt, 27 C against 194 uV on each
  VM of the split scheme). Both schemes give a 2fin term of OUT about 3% below that with an ideal VM
  (21.80 and 21.78 mV against 22.52 mV at tt, 27 C), through the followers' impedance and a VM 1.7 mV
  lower. That falls in k and not in the linear term.

### M4 faults

- **M4 of core A widened by 20%**, its units at 6/5 um in a subcircuit of core A's own, core B
  unchanged: the pair reads -1.4 to -5.1 dBc at every point, with D_eff of -28 to -42 mV and a
  squaring error of 18.9 to 28%. The linear_term row fails everywhere. The plan's hand figure of about
  -5 dBc holds at -40 C, and the fault is plainer still at 125 C.
- **M4 widened alike in both cores**: the linear term stays at round-off at every point, the squaring
  error at 0.16 to 0.43%, and the 2fin term rises by 6 to 8% over the drawn pair's. The design
  tolerates it, as the plan expects, and no row of the specification catches it.
- **VCM at each rail with the servo open** is the rail study above. signoff sim misses squaring_error,
  linear_term and linear_term_mc at both rails at every point, with the 40 seeds, and meets them with
  VCM at the a1 = a2 level.

None of these is a [[fault]] entry yet. The M4 fault needs the pair's layout, whose common-centroid
pair takes a width for each side, and the servo-open fault needs the servo.

### Wake-up budget by hand

Each line of the plan's table settles exponentially from its start error to the band that 1% of full
scale sets on it, in the time the table gives it (outrig/hand/wake.py). The largest time constant
that does so is a requirement on the bias block. Two lines have figures of their own. OUT's time
constant comes from the impedance of OUT with its 1 pF load (benches/study/out_ac.sp), and the servo
loop is taken to close at 2 MHz, the upper end of what the plan's AC probe allows. VCM slews from the
farther rail to within 50 mV, and the servo's class-AB stage must carry 5 pF at that slew rate plus
the 100 nA load. The start-up hands over to the reference loop at 10% of I_ref, and the follower
keeps VM within 20 mV while its load steps as VCM lands.

The bands come from the pair's square bench at the a1 = a2 level: k and V00 there, V00 per VCM with
VCM moved by 30 mV either way, V00 per VM with VM moved by 10 mV, and V00 per share of I_ref from the
balance deck with the stage-1 current raised by 1%.

- Every bias current must be within 0.201% at ss, -40 C and **0.073% at ss, 125 C**. R_L drops 0.98 V
  at the drawn sizes, so the plan's 0.16%, made for a drop of about 0.35 V, is 2.2 times too loose
  (signoff/pending, bias_band). I_ref then needs a time constant of 305 ns or less after the
  start-up, and VM 186 ns or less from the rail it is held at in PD.
- VCM must be within 4.92 mV at ss, -40 C and 2.02 mV at ss, 125 C, and VM within 0.42 and 0.24 mV,
  tighter than the plan's 0.5 mV.
- OUT settles in 0.37 and 0.46 us of its 0.5 us, with time constants of 95 and 103 ns. R_L with the
  1 pF load alone gives 90 and 98 ns by hand, and the rest is the capacitance of the devices on OUT.
- The lines add up to 3.87 us at ss, -40 C and 3.96 us at ss, 125 C, within the 4.0 us that leaves
  1 us to the 5 us row. The servo's output stage must deliver about 23 uA while it slews up from 0 V.
  From VDD it slews only 0.55 to 0.71 V.

Two of these figures were set against a second reckoning. V00 moves by -0.882 and -0.964 V for all
of I_ref in simulation, against the drop across R_L by hand. V00 per VM is +4.27 and +2.94 V/V in
simulation, against +3.35 and +2.40 V/V by hand (the drop over a of M4, from the square law's
g_m = 2I/a), 22% and 18% low. The budget takes the simulated figures. The wake bench (step 6) will
measure the sum on the drawn block.

## Runs

`make balanced-study` runs `python -m outrig.study.pair --write`, one ngspice process a core, and
rewrites the tables above. On commit 87773d7 it took 32 s on 8 cores. Each point keeps its runs in
build/study/balanced/POINT/, one folder a run, with its deck, log and record:

| run | deck | input level |
|---|---|---|
| balance | benches/study/balance_dc.sp | swept |
| op | benches/study/pair_op.sp | a1 = a2, vi = 0 and +0.3 V |
| pair_square_-30, _+0, _+30 and pair_harm_-30, _+0, _+30 | benches/square.sp, benches/harm.sp | a1 = a2 and 30 mV to either side |
| core_square, core_harm | benches/square.sp, benches/harm.sp with the one-core wrapper | a1 = a2 |
| deff_none, deff_core A, deff_core B (tt, 27 C) | benches/harm.sp | a1 = a2 |
| rail_square_0, _0.3, _3.3 and rail_harm_0, _0.3, _3.3 (tt, 27 C) | benches/square.sp, benches/harm.sp | held |

`make rails-study` keeps signoff's runs in build/study/rails/.

`make mismatch-study` runs the rail study and then `python -m outrig.study.mismatch --write`, and
keeps every run in build/study/mismatch/POINT/STAND-IN/, one folder a seed, with the derived pair
netlists in build/study/mismatch/cells/ and the seed check in build/study/mismatch/seed_check/.

## Open points

- VM comes from an ideal current here, and from a study follower in the VM comparison. The drawn
  follower and reference must show the overdrive and the current again (signoff/pending,
  overdrive_follower), and the bias block must meet the bands of the wake-up budget.
- The kit models threshold mismatch alone, so the gain-mismatch term eps E / 2 is not in the Monte
  Carlo (signoff/pending, gain_mismatch).
