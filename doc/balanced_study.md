# Balanced-pair study

The block squares with two cores in opposite phase on one R_L (*Outrig architecture*, sections
"Squarer core" and "Why the block is balanced"). Core A takes VIP = VCM + vi, core B takes
VIN = VCM - vi, and the odd terms of the two cores cancel on OUT. This note sizes the pair for the
square law at every corner and temperature, measures it against one core, and sets the floor of the
harm bench's sense rule. Mismatch is not simulated here.

## Circuit and benches

The pair is the xschem schematic outrig_squarer_pair: two instances of outrig_squarer_core (xa on
VIP, xb on VIN) with one VM, and R_L as four res_high_po units of 1.41 x 87.4 um in series from VDD
to OUT. Its sizes come from the hand sizing (*Hand analysis of the squarer core*, section Sizing).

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
is that of the fitted square law, and reads about 0.014 V higher at tt and 27 C.

## Sizing

Each device is built from one unit per type, in columns of units in series.

| device | unit, W/L um | columns x series | gate area, um2 |
|---|---|---|---|
| M1, M2, M4, M5 (nfet_g5v0d10v5) | 5/5 | 2 x 4 | 200 |
| M3 (pfet_g5v0d10v5) | 8/3 | 4 x 3 | 288 |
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
Written by `make balanced-study` on commit 8f534f0.

| figure, tt, 27 C | hand | ngspice |
|---|---|---|
| VM, V | 0.708 | 0.706 |
| VCM at a1 = a2, V | 2.637 | 2.639 |
| a of M4 at vi = 0, V | 0.338 | 0.324 |
| a of M5 at vi = 0, V | 0.350 | 0.337 |
| M1 margin at vi = +0.3 V, worst core, V | 0.268 | 0.281 |
| k of the pair, V/V^2 | 1.000 | 1.135 |
| V00, V | 2.470 | 2.471 |
| pair current at vi = 0, uA | 15.25 | 15.23 |
| pair current at vi = +0.3 V, uA | 17.12 | 17.31 |

| point | VM, V | VCM at a1 = a2, V | less one core's vertex, mV | a of M4, V | a of M5, V | M1 margin, V | M4 margin, V | M5 margin, V | lowest M4 or M5 overdrive at full scale, V | pair current at vi = 0, uA | at vi = +0.3 V, uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.6175 | 2.6993 | +103.6 | 0.267 | 0.278 | 0.215 | 1.352 | 1.920 | 0.142 | 15.23 | 18.50 |
| tt, 27 C | 0.7061 | 2.6390 | +153.9 | 0.324 | 0.337 | 0.281 | 1.248 | 1.896 | 0.201 | 15.23 | 17.31 |
| tt, 125 C | 0.8366 | 2.5437 | +233.6 | 0.407 | 0.418 | 0.380 | 1.031 | 1.805 | 0.284 | 15.23 | 16.46 |
| ss, -40 C | 0.5665 | 2.7522 | +104.3 | 0.269 | 0.280 | 0.146 | 1.278 | 1.795 | 0.144 | 15.23 | 18.45 |
| ss, 27 C | 0.6542 | 2.6933 | +155.2 | 0.327 | 0.339 | 0.211 | 1.178 | 1.775 | 0.203 | 15.23 | 17.27 |
| ss, 125 C | 0.7836 | 2.6004 | +235.8 | 0.410 | 0.421 | 0.308 | 0.960 | 1.680 | 0.287 | 15.23 | 16.44 |
| ff, -40 C | 0.6687 | 2.6465 | +102.9 | 0.265 | 0.276 | 0.284 | 1.438 | 2.055 | 0.140 | 15.23 | 18.54 |
| ff, 27 C | 0.7581 | 2.5847 | +152.8 | 0.321 | 0.334 | 0.351 | 1.329 | 2.029 | 0.199 | 15.23 | 17.33 |
| ff, 125 C | 0.8898 | 2.4870 | +231.4 | 0.403 | 0.415 | 0.453 | 1.114 | 1.940 | 0.281 | 15.23 | 16.48 |
| ss, res low, -40 C | 0.5665 | 2.7522 | +104.3 | 0.269 | 0.280 | 0.146 | 1.551 | 2.068 | 0.143 | 15.23 | 18.45 |
| ss, res low, 27 C | 0.6542 | 2.6933 | +155.2 | 0.327 | 0.339 | 0.211 | 1.441 | 2.039 | 0.203 | 15.23 | 17.28 |
| ss, res low, 125 C | 0.7836 | 2.6004 | +235.8 | 0.410 | 0.421 | 0.308 | 1.227 | 1.947 | 0.287 | 15.23 | 16.44 |
| ff, res high, -40 C | 0.6687 | 2.6465 | +102.9 | 0.265 | 0.276 | 0.284 | 1.159 | 1.777 | 0.140 | 15.23 | 18.54 |
| ff, res high, 27 C | 0.7581 | 2.5847 | +152.7 | 0.321 | 0.334 | 0.351 | 1.060 | 1.760 | 0.199 | 15.23 | 17.33 |
| ff, res high, 125 C | 0.8898 | 2.4870 | +231.4 | 0.403 | 0.415 | 0.453 | 0.842 | 1.668 | 0.281 | 15.23 | 16.48 |

| point | k, V/V^2 | squaring error at -30, 0, +30 mV, % | lin_dbc at -30, 0, +30 mV | 2fin term, mV | V00 per VCM, V/V | one core: k, V/V^2 | squaring error, % | lin_dbc |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 1.770 | 0.38, 0.35, 0.31 | -280.7, -184.8, -283.5 | 34.81 | -0.372 | 0.885 | 65.96 | 6.4 |
| tt, 27 C | 1.135 | 0.24, 0.22, 0.20 | -181.1, -282.6, -276.8 | 22.34 | -0.358 | 0.568 | 101.85 | 10.0 |
| tt, 125 C | 0.704 | 0.15, 0.14, 0.13 | -176.9, -276.0, -273.3 | 13.83 | -0.342 | 0.352 | 158.99 | 13.8 |
| ss, -40 C | 1.973 | 0.37, 0.32, 0.26 | -284.6, -181.9, -280.5 | 38.67 | -0.418 | 0.987 | 66.43 | 6.5 |
| ss, 27 C | 1.264 | 0.23, 0.21, 0.18 | -182.0, -275.5, -281.3 | 24.79 | -0.402 | 0.632 | 102.72 | 10.1 |
| ss, 125 C | 0.782 | 0.14, 0.13, 0.12 | -276.9, -282.1, -177.6 | 15.33 | -0.385 | 0.391 | 160.62 | 13.9 |
| ff, -40 C | 1.541 | 0.39, 0.37, 0.33 | -283.9, -278.8, -284.5 | 30.39 | -0.321 | 0.771 | 65.48 | 6.3 |
| ff, 27 C | 0.989 | 0.25, 0.23, 0.21 | -279.0, -276.1, -179.7 | 19.52 | -0.309 | 0.495 | 101.02 | 9.9 |
| ff, 125 C | 0.614 | 0.15, 0.14, 0.14 | -277.1, -272.3, -277.7 | 12.11 | -0.296 | 0.307 | 157.43 | 13.7 |
| ss, res low, -40 C | 1.478 | 0.37, 0.32, 0.26 | -279.4, -279.7, -283.0 | 29.17 | -0.313 | 0.739 | 66.44 | 6.5 |
| ss, res low, 27 C | 0.947 | 0.23, 0.21, 0.18 | -280.5, -179.4, -275.8 | 18.71 | -0.301 | 0.474 | 102.73 | 10.1 |
| ss, res low, 125 C | 0.586 | 0.14, 0.13, 0.12 | -274.2, -270.9, -272.8 | 11.58 | -0.288 | 0.293 | 160.62 | 13.9 |
| ff, res high, -40 C | 2.057 | 0.39, 0.36, 0.33 | -186.2, -285.4, -186.0 | 40.27 | -0.429 | 1.029 | 65.48 | 6.4 |
| ff, res high, 27 C | 1.320 | 0.24, 0.23, 0.21 | -182.3, -275.9, -279.2 | 25.86 | -0.413 | 0.660 | 101.02 | 10.0 |
| ff, res high, 125 C | 0.819 | 0.14, 0.14, 0.13 | -284.9, -275.7, -277.7 | 16.03 | -0.395 | 0.410 | 157.43 | 13.8 |

| figure | worst | where | limit | margin |
|---|---|---|---|---|
| squaring error, % | 0.39 | ff, -40 C, -30 mV | 2 | 1.61 |
| lin_dbc, dBc | -176.9 | tt, 125 C, -30 mV | -30 | 146.9 |
| a of M4 or M5 at vi = 0, V | 0.265 | ff, res high, -40 C | 0.25 or more | 0.015 |
| M1 margin at vi = +0.3 V, V | 0.146 | ss, -40 C | above 0 | 0.146 |
| VCM error that moves V00 by 1% of full scale, mV | 1.83 | ss, 125 C | none | |

The smallest 2fin term of the pair, k A^2 / 2, is 11.47 mV at ss, res low, 125 C, VCM +30 mV, so a tenth of it is 1.147 mV.

| D_eff check at tt, 27 C, 2 mV in series with | D_eff, mV | lin_dbc |
|---|---|---|
| neither core | -0.0000 | -282.6 |
| core A | +1.0124 | -33.9 |
| core B | -1.0124 | -33.9 |

| VCM held at, V, tt, 27 C | k, V/V^2 | err_pct printed | 2fin term, mV | fin term, mV | lin_dbc printed | lin20_pass |
|---|---|---|---|---|---|---|
| 0 | -0.0202 | 1000 | +0.0016 | 4.27e-05 | 100 | 0 |
| 0.3 | -0.0287 | 1000 | +0.0011 | 2.50e-04 | 100 | 0 |
| 3.3 | -0.3514 | 1000 | -7.7986 | 1.47e-13 | 100 | 0 |
<!-- end balanced -->

The first table sets the hand figures of outrig.hand beside the simulation at tt and 27 C. The
simulated k is 13.5% above the hand k, as in *Hand analysis of the squarer core*, section Hand
against simulation.

- **Squaring error** is 0.39% or less at every point and shift, against 2%.
- **Linear term.** The fin term of the pair is zero to the simulator's round-off at every point, so
  lin_dbc reads between -170 and -290 dBc. Figures below about -150 dBc measure nothing but the
  round-off of an exactly symmetric circuit. Mismatch between the cores sets the real figure.
- **Overdrive.** M4 and M5 keep 0.265 V or more at vi = 0 (ff at -40 C, with either res corner), 15 mV
  above the 0.25 V asked for. The turned-down device at full scale keeps 0.14 V.
- **Saturation.** M1 keeps 0.146 V at ss, -40 C and vi = +0.3 V, and M4 and M5 keep 0.84 V or more.
- **k** is 1.135 V/V^2 at tt and 27 C, and runs from 0.586 V/V^2 (ss with res low, 125 C) to
  2.057 V/V^2 (ff with res high, -40 C). It falls with temperature as the mobility does.
- **Current.** The pair draws 15.2 uA at vi = 0 at every point, set by the stage-1 current, and at most
  18.54 uA at vi = +0.3 V (ff, -40 C), 16.48 uA at ff, 125 C. With the plan's starting figures for the
  bias (23 uA in all) that is 41.5 uA at ff, -40 C and 39.5 uA at ff, 125 C, against the budget of
  54 uA (*Outrig architecture*, section "Current budget").
- **One core** at its own a1 = a2 level reads +6 to +14 dBc and 65 to 161% of squaring error, because
  at that level one core's output current still rises with the input. The pair beats it at every
  point. One core at its own null does far better (-23.7 to -33.2 dBc, 3.1 to 4.5%, *Vertex study of
  the squarer core*), but no servo finds that null.
- **VCM.** Moving VCM by 30 mV either way changes k by 1 to 1.5% and the squaring error by 0.06
  points or less. V00 moves by -0.29 to -0.43 V per V of VCM, because the a1 = a2 level lies on the
  flank of each core's parabola. OUTREF sees the same VCM, so the reading V(OUT) - V(OUTREF) cancels
  that to first order, but the wake figure is taken on OUT alone. Holding OUT within 1% of full scale
  needs VCM within 1.83 mV at ss, 125 C, not the band of about 16 mV that the plan's wake-up budget
  assumed. signoff/pending carries it for the budget by hand.
- **Gain mismatch.** The a1 = a2 level lies 103 to 236 mV above one core's vertex (second table), so
  VCM sits that far from the vertex of both cores. *Outrig architecture*, section "Mismatch budget",
  gives eps E / 2 of D_eff for a common error E and a relative gain mismatch eps of the cores: at
  E = 236 mV and eps = 1% that is 1.2 mV, not the 0.15 mV the plan took for E = 30 mV. The kit's
  models carry threshold mismatch alone, so a Monte Carlo on them cannot show this term, and
  signoff/pending carries it.

## Sense rule and floor

The harm bench takes X(2fin) in the sense of the specified output, and fails a term of the wrong
sense or one below SQUARE_FLOOR of the harm post, a tenth of the smallest k A^2 / 2 in the corner
table (11.47 mV at ss with res low, 125 C, VCM + 30 mV), so 1.147 mV. The square bench fails a fit
with k <= 0. Either prints a figure that fails its row (lin_dbc = 100 dBc, err_pct = 1000 %), and the
run completes. The harm post also prints squares = 1 or 0, and D_eff only when the block squares.

With VCM held at a rail, as with the servo open, the pair at tt and 27 C gives (last table of the
results):

- at 0 V, k = -0.02 V/V^2 but a 2fin term of +0.0016 mV, of the right sense. The fin term is smaller
  still, so the ratio alone would read -31.3 dBc and pass linear_term. The floor fails it.
- at 0.3 V, a 2fin term of +0.0011 mV, failed by the floor;
- at 3.3 V, k = -0.35 V/V^2 and a 2fin term of -7.8 mV, failed by the sense.

signoff reads those figures as row misses, not as failed runs. `python -m outrig.study.rails --write`
(`make rails-study`) writes the pair and its wrapper with VCM held at 0 V and at 3.3 V as a netlist of
outrig_squarer, and runs `signoff sim` on the case configuration tests/cases/sense_rule/squarer.toml
with the square and harm benches at every corner and temperature, the mismatch row with its 40
samples included. As a control, the same run holds VCM at the hand sizing's a1 = a2 level
(2.6372 V) at every point. Every run printed its figures. At both rails each row was missed at every
point, and at the control level each was met, so the misses come from the figures the benches print
and not from the way signoff reads a figure in dBc:

<!-- begin rails: written by python -m outrig.study.rails --write -->
Written by `make rails-study` on commit 0286125.

| VCM held at, V | row | signoff sim's verdict on the schematic |
|---|---|---|
| 0 | squaring_error | missed on the schematic: 1000 % of full-scale output (at most 2) at tt temp=-40; 9 values from 1000 to 1000, 9 outside |
| 0 | linear_term | missed on the schematic: 100 dBc (at most -30) at tt temp=-40; 9 values from 100 to 100, 9 outside |
| 0 | linear_term_mc | missed on the schematic: 0 share of runs (at least 0.9) at tt temp=-40, mean of 40 samples; 9 values from 0 to 0, 9 outside |
| 3.3 | squaring_error | missed on the schematic: 1000 % of full-scale output (at most 2) at tt temp=-40; 9 values from 1000 to 1000, 9 outside |
| 3.3 | linear_term | missed on the schematic: 100 dBc (at most -30) at tt temp=-40; 9 values from 100 to 100, 9 outside |
| 3.3 | linear_term_mc | missed on the schematic: 0 share of runs (at least 0.9) at tt temp=-40, mean of 40 samples; 9 values from 0 to 0, 9 outside |
| 2.6372 | squaring_error | met on the schematic: 0.324833 % of full-scale output (at most 2) at ff temp=-40; 9 values from 0.08766 to 0.32483 |
| 2.6372 | linear_term | met on the schematic: -195.237 dBc (at most -30) at ff temp=125; 9 values from -208.79 to -195.24 |
| 2.6372 | linear_term_mc | met on the schematic: 1 share of runs (at least 0.9) at tt temp=-40, mean of 40 samples; 9 values from 1 to 1 |
<!-- end rails -->

The control run also gives a first look at mismatch, with VCM at one level for every point rather
than at each point's a1 = a2 level. Over its 40 samples at each of the nine points, the harm post's
D_eff has a sigma of 0.99 to 1.06 mV and the worst sample reads -26.1 dBc (signoff sim's summary in
build/study/rails/signoff_hand_harm.log, make rails-study on commit 0286125). The Monte Carlo study of
the column count repeats it at each point's own level.

## D_eff check

With D = VCM - V_null for each core, a source of 2 mV in series with core A's input alone gives
D_A = +2 mV and D_eff = (D_A - D_B) / 2 = +1 mV, and the same source in core B gives -1 mV. The harm
post reads D_eff as -A X(fin, in phase) / (4 X(2fin)). At tt and 27 C it reads +1.012 mV and
-1.012 mV, within 5% of the hand values, and lin_dbc is -33.9 dBc against 20 log10(4 x 1 mV / 0.2 V)
= -34.0 dBc. tests/test_balanced_runs.py runs the check again, with the sense rule at the three
levels of VCM and the tt, 27 C rows of the tables above.

## Runs

`make balanced-study` runs `python -m outrig.study.pair --write`, one ngspice process a core, and
rewrites the tables above. On commit 6476803 it took 20 s on 8 cores. Each point keeps its runs in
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

## Open points

- VM comes from an ideal current here. The drawn follower and reference must show the overdrive and
  the current again (signoff/pending, overdrive_follower).
- sigma(D_eff) and the column count by Monte Carlo with signoff's 40 seeds, and M4 widened alike in
  both cores, are not run yet.
