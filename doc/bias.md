# outrig_bias

outrig_bias biases the balanced pair from the single 3.3 V supply and sets its input level. The pair
is two cores of "Direct-Coupled MOS Squaring Circuit" (section II, Fig. 1(a), with the pMOS M3 of
section IV) on one R_L. Section IV notes that the adjustment which removes the linear term is the
critical one and that doing it automatically needs more circuitry. In the balanced pair the linear
term cancels by symmetry, so the bias only has to hold each core's gate biases equal (the paper's
a1 = a2) within about 30 mV, and it does so by moving VCM, the input's DC level.

The schematic, xschem/outrig_bias.sch, is written from the part list in outrig/hand/bias.py by
`python -m outrig.xschem --write`, one kit device a unit, and `make netlists` checks xschem's netlist
against the same list. xschem/outrig_squarer.sch places outrig_bias beside outrig_squarer_pair, and
VM joins the two.

## Pins

| pin | use |
|---|---|
| VDD | 3.3 V supply |
| VSS | ground and substrate |
| PD | power-down, active high at 3.3 V logic |
| VCM | servo output, the input level of both cores and the reference of the driving stage |
| VM | source of the main pair's M4 devices |
| OUTREF | output of the zero-input replica |

## Reference

outrig_ref (*outrig_ref*) gives about 1 uA on each of its outputs. Six of them bias the followers.

| output | feeds |
|---|---|
| IVM_P, IVM_N | main follower: its drain, and its n1 replica |
| IVMS_P, IVMS_N | servo replica's follower |
| IVMO_P, IVMO_N | OUTREF replica's follower |
| ISRV_P, ISRV_N | nothing; joined on one net |

The servo drawn here needs no bias current of its own, so ISRV_P and ISRV_N are spare. Joined, they
carry one output current from VDD to VSS.

## VM followers

Each VM comes from a flipped voltage follower built from the core's own units.

- The n1 replica is one column of M3 units behind its own series switch, and the reference sinks
  I_ref from it.
- The follower is one column of M4 units, with its gate on the n1 replica and its source on VM. The
  reference sources I_ref into its drain.
- The shunt is two columns of M4 units on the main VM and one on each replica's, with its gate on the
  follower's drain.

The follower carries exactly I_ref whatever its load, so VM sits one M4 V_GS below the n1 replica and
tracks VDD and the thresholds. M3's column in the core carries about 0.64 uA and M4's about 1.3 uA,
so at 1 uA the n1 replica runs at a higher current density than M3 and the follower at a lower one
than M4. The two shifts of V_GS nearly cancel, and the stage-1 current at the servo's level lands
within a few percent of the hand sizing's 2.54 uA (table Operating points gives the overdrive of M4
and M5 that results).

The main pair shares one follower, because the fin currents of M4A and M4B are in opposite phase and
cancel on VM (*Balanced-pair study*, section VM follower). The servo and OUTREF replicas have their
own, with one shunt column for their one M4 column.

The loop of a follower has two poles, at the follower's drain and at VM. The drain node carries a
10 x 10 um MiM and is the dominant pole. The MiM on VM (32 x 32 um on the main VM, 17 x 17 um on the
replicas') keeps VM's step small when the M4 current moves, and the conductance of the M4 sources on
VM keeps its pole well above the loop's crossover. The shunt's V_GS must exceed VM by 0.3 V, so that
the follower stays saturated, and a shunt of four units in series meets it (table Operating points).

## Servo

The servo replica is half a core: two columns of M3 behind its own switch and one column each of M1,
M2, M4 and M5, on its own VM. It is the smallest subset of whole columns, and a quarter of the
pair's columns, as the plan starts from. VCM drives its M1. Its M4 and M5 drains are kept apart and
each feeds a pMOS diode of one M3 unit.

- SA_P4O mirrors the M4 current into VCM with six units.
- SA_P5M copies the M5 current into the nMOS diode SA_N5, and SA_N5O sinks six times that from VCM.

At the operating point the two legs carry equal currents and VCM rests where the replica's M4 and M5
currents are equal, the a1 = a2 level. If VCM is too high, stage 1 of the replica carries more, M5
more and M4 less, and the net current pulls VCM down. The same holds from either rail.

- At VCM = 0, M1 is off, n1 of the replica sits near VDD less a threshold, and n2 at VSS. M4 conducts
  and M5 does not, so only the sourcing leg drives VCM, and harder than at rest.
- At VCM = VDD, stage 1 carries several times its current, M5 follows it and M4 turns off, so only
  the sinking leg drives VCM.

There is no preset, latch or second stable state. The output stage is class AB in the sense that its
current follows the replica's imbalance, which at either rail is several times the quiescent current.
The loop has one high-impedance node, VCM itself, so it is a single-stage loop whose dominant pole is
the capacitance on VCM. A 38 x 38 um MiM on VCM keeps the phase margin with no load on the pin, where
the replica's own poles at n1 and n2 would otherwise come close to the crossover. The tables Loop and
Servo give the margins, the final point against an open sweep and the sense.

The user's 100 nA on VCM is carried by an imbalance of the legs, 17 nA of replica current at six
units, which moves VCM by about 3 mV from the a1 = a2 level at a replica transconductance of about
5 uS. The pair needs VCM only within about 30 mV.

## OUTREF

The OUTREF replica is the same half core with its input on VCM and its M4 and M5 drains joined on 16
units of R_L. It carries a quarter of the pair's output current, so four times R_L drops the same
voltage, and OUTREF sits at V00. It takes no part in the loop. Its offset from V00 is in the table
Operating points.

## Power-down

With PD high:

- a pfet in series with the source of every M3 opens. The main cores have two units of 2.5/0.5 um
  each (*Hand analysis of the squarer core*), and each replica and each n1 replica one unit, for
  half or less of the current, so the drops match in operation;
- nfets hold n1 and n2 of every replica, each n1 replica, each follower's drain and every VM at VSS;
- with its replica off, the servo's legs carry no current, and a weak nfet (0.42/8 um) holds VCM and
  its MiM at VSS;
- the reference is off (*outrig_ref*, section Power-down).

Every node is then held at a rail, so the PD state is one DC state, and no DC path from VDD
remains. VCM is held only weakly, because a driving stage may hold the pin at either rail through a
power-down, and the wake cases start from both.

## Load on VCM

Every bench loads VCM with 5 pF and 100 nA, sunk unless a case says otherwise. The servo carries
both: the table Loop has the phase margin with 0 and 5 pF on the pin, and the wake tables have
VCM's landing with the load.

## Not yet covered

- The supply, pd, wake, psrr and ac benches of the top are not written (issue Bias, part 3). The wake
  cases here are the study's.
- ISRV_P and ISRV_N of the reference are spare and draw one output current.
- No layout.

## Results

<!-- begin bias: written by python -m outrig.study.bias --write -->
Written by `make bias-study` on commit 63f8673. Each run is kept in build/study/bias/POINT/RUN.

### Operating points

From benches/study/bias_op.sp at every point and crossing, vi = 0 and +0.3 V (run op).

| point | VCM, V | VM, V | VMS, V | VMO, V | shunt less VM at vi = 0, FM, FS, FO, V | a of M4, V | a of M5, V | V00, V | OUTREF less V00, mV | VDD current at vi = 0, uA | at vi = +0.3 V, uA | M1 margin at vi = +0.3 V, V (core) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.7013 | 0.6038 | 0.6037 | 0.6037 | 0.740, 0.667, 0.667 | 0.284 | 0.279 | 2.4394 | +12.99 | 44.63 | 47.90 | 0.213 (A) |
| tt, 27 C | 2.6408 | 0.6909 | 0.6906 | 0.6906 | 0.662, 0.574, 0.574 | 0.344 | 0.337 | 2.4204 | +12.52 | 45.02 | 47.09 | 0.279 (A) |
| tt, 125 C | 2.5368 | 0.8245 | 0.8235 | 0.8235 | 0.530, 0.424, 0.424 | 0.424 | 0.415 | 2.3900 | +10.03 | 44.82 | 46.06 | 0.388 (A) |
| ss, -40 C | 2.7214 | 0.5720 | 0.5718 | 0.5718 | 0.773, 0.703, 0.703 | 0.272 | 0.266 | 2.4252 | +13.10 | 40.11 | 43.36 | 0.183 (A) (asked) |
| ss, 27 C | 2.6534 | 0.6627 | 0.6624 | 0.6624 | 0.686, 0.602, 0.602 | 0.328 | 0.321 | 2.4084 | +12.68 | 40.34 | 42.40 | 0.257 (A) |
| ss, 125 C | 2.5384 | 0.8014 | 0.8007 | 0.8007 | 0.542, 0.440, 0.440 | 0.404 | 0.394 | 2.3809 | +10.79 | 40.02 | 41.25 | 0.378 (A) |
| ff, -40 C | 2.6920 | 0.6295 | 0.6294 | 0.6294 | 0.721, 0.644, 0.644 | 0.302 | 0.297 | 2.4546 | +13.06 | 51.09 | 54.38 | 0.230 (A) |
| ff, 27 C | 2.6416 | 0.7115 | 0.7113 | 0.7113 | 0.655, 0.562, 0.562 | 0.366 | 0.360 | 2.4330 | +12.55 | 51.70 | 53.78 | 0.285 (A) |
| ff, 125 C | 2.5522 | 0.8382 | 0.8369 | 0.8369 | 0.540, 0.427, 0.427 | 0.453 | 0.444 | 2.3999 | +9.72 | 51.66 | 52.89 | 0.379 (A) |
| ss, res low, -40 C | 2.8113 | 0.5185 | 0.5184 | 0.5184 | 0.893, 0.812, 0.812 | 0.315 | 0.307 | 2.4319 | +15.10 | 53.01 | 56.19 | 0.076 (A) (asked) |
| ss, res low, 27 C | 2.7652 | 0.5980 | 0.5978 | 0.5978 | 0.833, 0.735, 0.735 | 0.381 | 0.371 | 2.4136 | +14.73 | 53.41 | 55.42 | 0.127 (A) (asked) |
| ss, res low, 125 C | 2.6800 | 0.7219 | 0.7214 | 0.7214 | 0.727, 0.606, 0.606 | 0.470 | 0.457 | 2.3857 | +13.71 | 53.01 | 54.20 | 0.217 (A) (asked) |
| ff, res high, -40 C | 2.6045 | 0.6815 | 0.6813 | 0.6813 | 0.605, 0.538, 0.538 | 0.261 | 0.257 | 2.4476 | +11.27 | 38.68 | 42.02 | 0.333 (A) |
| ff, res high, 27 C | 2.5329 | 0.7744 | 0.7741 | 0.7741 | 0.513, 0.433, 0.433 | 0.315 | 0.311 | 2.4272 | +10.51 | 39.08 | 41.20 | 0.411 (A) |
| ff, res high, 125 C | 2.4250 | 0.9144 | 0.9080 | 0.9080 | 0.363, 0.276, 0.276 | 0.388 | 0.387 | 2.3870 | -6.92 | 39.57 | 40.82 | 0.523 (A) |

The least shunt margin at the corners is 0.424 V (FS at vi = +0.3 V, tt, 125 C) against 0.3 V or more (met), and at the crossings 0.276 V (FS at vi = +0.3 V, ff, res high, 125 C, missed). The least overdrive of core A's M4 and M5 at vi = 0 is 0.257 V (M5, ff, res high, -40 C) against 0.25 V or more (met). M1's least saturation margin is 0.076 V (core A, ss, res low, -40 C) against a limit above 0 (met). The points asked for read 0.183 V at ss, -40 C, 0.076 V at ss, res low, -40 C, 0.127 V at ss, res low, 27 C, 0.217 V at ss, res low, 125 C.

### VCM against the pair's a1 = a2 level

From benches/study/bias_op.sp and benches/study/balance_dc.sp (runs op and balance).

| point | closed-loop VCM, V | the pair's a1 = a2 level, V | VCM less the level, mV | within 30 mV | within 16 mV from below | VM, V | VM of the model, V | core A's a of M4 less a of M5, mV |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.7013 | 2.6993 | +2.0 | yes | yes | 0.6038 | 0.6175 | +5.2 |
| tt, 27 C | 2.6408 | 2.6390 | +1.8 | yes | yes | 0.6909 | 0.7061 | +6.4 |
| tt, 125 C | 2.5368 | 2.5437 | -6.9 | yes | yes | 0.8245 | 0.8366 | +9.4 |
| ss, -40 C | 2.7214 | 2.7522 | -30.9 | no | no | 0.5720 | 0.5665 | +5.9 |
| ss, 27 C | 2.6534 | 2.6933 | -39.9 | no | no | 0.6627 | 0.6542 | +7.0 |
| ss, 125 C | 2.5384 | 2.6004 | -62.0 | no | no | 0.8014 | 0.7836 | +10.0 |
| ff, -40 C | 2.6920 | 2.6465 | +45.5 | no | yes | 0.6295 | 0.6687 | +4.7 |
| ff, 27 C | 2.6416 | 2.5847 | +56.9 | no | yes | 0.7115 | 0.7581 | +6.1 |
| ff, 125 C | 2.5522 | 2.4870 | +65.2 | no | yes | 0.8382 | 0.8898 | +9.2 |

### Servo's final point and sense

From benches/study/bias_replica.sp on the top with the replica's input cut from VCM, and benches/study/bias_sense.sp (runs replica, sense_below and sense_above).

| figure at tt, 27 C | V |
|---|---|
| closed-loop VCM | 2.6408 |
| the replica's M4 and M5 currents cross | 2.6592 |
| the amplifier's output meets the 100 nA load | 2.6408 |

Closed-loop VCM lies -18.5 mV from the replica's crossing, against 5 mV either way (missed).

| VCM forced to | servo's output current, uA | current into the forcing source, uA | acts to |
|---|---|---|---|
| 2.5908 V, below | +1.817 | +1.715 | raise VCM (met) |
| 2.6907 V, above | -1.645 | -1.748 | lower VCM (met) |

### Loop stability

From benches/study/bias_loop_servo.sp, the servo broken at the replica's input by 1 GH to VCM and 1 F to an AC source, and benches/study/bias_loop_follower.sp, the main VM follower opened at its shunt's gate by a series voltage source and a current source, each injecting in turn, with the loop gain (T_v T_i - 1) / (T_v + T_i + 2) of the two ratios (runs loop_servo_0pf, loop_servo_5pf and loop_follower). The follower's drain carries the shunt's gate capacitance, which an inductor and capacitor break would take off it.

| loop | load on VCM, pF | point | DC loop gain | unity-gain frequency, MHz | phase margin, degrees |
|---|---|---|---|---|---|
| servo | 0 | ss, -40 C | 93.0 | 1.393 | 53.4 |
| servo | 0 | tt, 27 C | 81.4 | 1.279 | 53.3 |
| servo | 0 | ff, 125 C | 63.7 | 1.126 | 54.7 |
| servo | 5 | ss, -40 C | 93.0 | 0.700 | 72.1 |
| servo | 5 | tt, 27 C | 81.4 | 0.610 | 73.1 |
| servo | 5 | ff, 125 C | 63.7 | 0.510 | 74.5 |
| main VM follower | 5 | ss, -40 C | 220.5 | 1.014 | 63.7 |
| main VM follower | 5 | tt, 27 C | 183.4 | 0.924 | 64.1 |
| main VM follower | 5 | ff, 125 C | 82.8 | 0.799 | 65.9 |

The servo's least phase margin is 53.3 degrees (0 pF, tt, 27 C) against 45 or more (met). The main VM follower's least is 63.7 degrees (ss, -40 C) (met).

### Current by line at vi = +0.3 V

From benches/study/bias_op.sp (run op).

| line | ff, -40 C, uA | by hand, uA | difference | ff, 125 C, uA | by hand, uA | difference |
|---|---|---|---|---|---|---|
| pair, stage 1 of both cores (M3) | 7.11 | 7.11 | +0.0% | 6.27 | 6.27 | +0.0% |
| pair, R_L (M4 and M5 of both cores) | 14.41 | 14.22 | +1.3% | 12.82 | 12.53 | +2.3% |
| reference, less its sourced outputs | 6.25 | 5.99 | +4.4% | 7.44 | 7.22 | +3.1% |
| main VM follower | 2.25 | 2.21 | +2.0% | 2.26 | 2.23 | +1.5% |
| servo replica's follower | 2.26 | 2.21 | +2.1% | 2.26 | 2.23 | +1.6% |
| OUTREF replica's follower | 2.26 | 2.21 | +2.1% | 2.26 | 2.23 | +1.6% |
| servo replica (M3, M4 and M5) | 4.51 | 4.38 | +3.0% | 4.43 | 4.32 | +2.6% |
| servo amplifier (SA_P4O and SA_P5M) | 10.80 | 11.00 | -1.8% | 10.71 | 10.73 | -0.3% |
| OUTREF replica (M3 and R_L) | 4.51 | 4.38 | +3.0% | 4.43 | 4.32 | +2.5% |
| rest (switches, start-up and leakage) | 0.004 | | | 0.005 | | |
| VDD current | **54.38** | 53.72 | | **52.89** | 52.08 | |

At ff, -40 C the VDD current is 54.38 uA against the plan's 54 uA (missed) and the 60 uA limit (met), and every line is within 10% of its hand figure. At ff, 125 C the VDD current is 52.89 uA against the plan's 54 uA (met) and the 60 uA limit (met), and every line is within 10% of its hand figure.

### VM after VCM lands

From benches/study/bias_wake.sp, vi = +0.3 V, PD falls at 1 us (runs wake_vcm_low and wake_vcm_high).

| point | VCM until t0 | VM's largest excursion, mV | after VCM lands, mV | VCM within 1.83 mV, us | VM within 0.5 mV, us | VM within 0.24 mV, us | VM after VCM, us | OUT band, mV | OUT within 1%, us |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | held at VSS by the block | 1336.9 | 2.54 | 2.92 | 3.26 | 3.33 | +0.42 | 1.78 | 3.41 |
| ss, -40 C | held at VDD by the bench | 471.0 | 5.45 | 1.96 | 2.25 | 2.27 | +0.31 | 1.78 | 2.32 |
| ss, 125 C | held at VSS by the block | 1070.4 | 4.28 | 3.07 | 3.31 | 3.34 | +0.27 | 0.70 | 3.52 |
| ss, 125 C | held at VDD by the bench | 654.3 | 0.44 | 2.63 | 2.42 | 2.77 | +0.14 | 0.70 | 2.93 |

VM comes within 0.24 mV at most 0.42 us after VCM lands (ss, -40 C, VCM low until t0), against the 0.4 us of its line (missed).

### Power-down

From benches/study/bias_op.sp with PD high (run pd).

| point | VDD current with PD high, nA | the main pair's M3 and R_L, nA | the rest, nA |
|---|---|---|---|
| tt, 27 C | 35223.20 | 35222.91 | 0.29 |
| ff, 125 C | 36574.20 | 36572.19 | 2.01 |
<!-- end bias -->
