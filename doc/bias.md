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
| VDD | 3.3 V supply. The figures hold at 3.3 V, and no supply range is specified. |
| VSS | ground and substrate |
| PD | power-down, active high at 3.3 V logic |
| VCM | servo output, the input level of both cores and the reference of the driving stage |
| VM | source of the main pair's M4 devices |
| OUTREF | output of the zero-input replica. Without mismatch it follows V(OUT) at vi = 0 within 0.5 mV at the nine points and within 2.6 mV at ff with high res and 125 C (table Operating points). Under mismatch it is no zero reference (section OUTREF). |

The result is V(OUT) at vi less V(OUT) at vi = 0, the reading of every output figure in these notes.
The wake-up figures take OUT alone against its final value.

## Reference

outrig_ref (*outrig_ref*) gives about 1 uA on each of its outputs. Six of them bias the followers and
two the servo's cascodes.

| output | feeds |
|---|---|
| IVM_P, IVM_N | main follower: its drain, and its n1 replica |
| IVMS_P, IVMS_N | servo replica's follower |
| IVMO_P, IVMO_N | OUTREF replica's follower |
| ISRV_P, ISRV_N | the diodes that bias the servo's nMOS and pMOS cascodes |

## VM followers

Each VM comes from a flipped voltage follower built from the core's own units.

- The n1 replica is one column of M3 units behind its own series switch, and the reference sinks
  I_ref from it.
- The follower is one column of M4 units, with its gate on the n1 replica and its source on VM. The
  reference sources I_ref into its drain.
- The shunt, with its gate on the follower's drain, is two columns of M4 units on the main VM and
  one column of five M4 units in series on each replica's VM.

The follower carries exactly I_ref whatever its load, so VM sits one M4 V_GS below the n1 replica and
tracks VDD and the thresholds. M3's column in the core carries about 0.64 uA and M4's about 1.3 uA,
so at 1 uA the n1 replica runs at a higher current density than M3 and the follower at a lower one
than M4. The two shifts of V_GS nearly cancel, the stage-1 current follows I_ref, and M4 and M5 keep
0.252 V of overdrive or more at every point and crossing (table Operating points), against the 0.25 V
the plan asks.

The main pair shares one follower, because the fin currents of M4A and M4B are in opposite phase and
cancel on VM (*Balanced-pair study*, section VM follower). The servo and OUTREF replicas have their
own, with one shunt column for their one M4 column.

The loop of a follower has two poles, at the follower's drain and at VM. The drain node carries an
8 x 8 um MiM and is the dominant pole. The MiM on VM (32 x 32 um on the main VM, 17 x 17 um on the
replicas') keeps VM's step small when the M4 current moves, and the conductance of the M4 sources on
VM keeps its pole well above the loop's crossover.

The shunt's V_GS must exceed VM by 0.3 V, so that the follower stays saturated. A replica's shunt
carries only its follower's current and one M4 column's, against about half a main shunt column's
more, and with four units in series it kept only 0.276 V at ff with high res and 125 C (`make
bias-study` on commit 8634550). One more unit in series raises its V_GS, and every shunt keeps
0.331 V or more at the corners and crossings (table Operating points).

## Servo

The servo replica is half a core: two columns of M3 behind its own switch and one column each of M1,
M2, M4 and M5, on its own VM. It is the smallest subset of whole columns, and a quarter of the
pair's columns, as the plan starts from. VCM drives its M1. Its M4 and M5 drains are kept apart and
each feeds a pMOS diode of one M3 unit.

- SA_P4O mirrors the M4 current into VCM with four units.
- SA_P5M copies the M5 current into the nMOS diode SA_N5 of one M5 unit, and SA_N5O sinks four times
  that from VCM.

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
the replica's own poles at n1 and n2 would otherwise come close to the crossover. The tables Loop
stability and Servo's final point and sense give the margins, the final point against an open sweep
and the sense.

The user's 100 nA on VCM is carried by an imbalance of the legs, 25 nA of replica current at four
units, which moves VCM by about 5 mV at a replica transconductance of about 5 uS.

The mirrors are cascoded, because their drains sit far from their diodes. As first drawn, without
cascodes and with six output units, SA_P4O's drain sat at VCM, about 0.66 V below VDD, while its diode
dropped about 1.2 V, and SA_P5M's and SA_N5O's drains sat well above theirs. Channel-length
modulation then gave the M4 leg less gain than the M5 leg, and VCM settled 18.5 mV below the
replica's crossing at tt, 27 C, and 15.6 to 21.0 mV below core A's own a1 = a2 level (`make
bias-study` on commit 8634550). Now:

- the turn of the M5 share (SA_P5 to SA_P5M) and its sink (SA_N5 to SA_N5O) are cascoded on both
  sides, so each copy sees its diode's drain voltage;
- SA_P4O's drain sits at VCM, too near VDD for a cascode, so only its diode SA_P4 is cascoded, which
  brings the diode's drain-source voltage down toward SA_P4O's;
- the cascode gates come from two diodes, a 1/8 um pMOS unit on ISRV_N and a 1/8 um nMOS unit on
  ISRV_P, the two outputs of the reference that nothing else needs.

VCM now lies 1.2 mV from the replica's crossing at tt, 27 C, against the 5 mV the second simulation
allows, and within 1.8 mV of core A's own a1 = a2 level at the nine points (tables Servo's final
point and sense, and VCM against the pair's a1 = a2 level). Against the level of the Balanced-pair
study it lies from -34.0 to +92.9 mV. That study holds the stage-1 current at the hand sizing's
2.54 uA at every point, while the drawn block follows I_ref, which lies about 10% below tt at ss and
15% above it at ff, so its level is not the block's. Four output units instead of six keep the
current within the plan's budget. With nothing on VCM they leave 62.1 degrees of phase margin or
more at the three points of the table Loop stability, where the input sources are referenced to VCM,
and less at ff, -40 C (issue 39).

## OUTREF

The OUTREF replica is the same half core with its input on VCM and its M4 and M5 drains joined on 16
units of R_L. It carries a quarter of the pair's output current, so four times R_L drops the same
voltage, and OUTREF sits within 0.5 mV of V00 at the nine points and 2.6 mV at ff with high res and
125 C (table Operating points). It takes no part in the loop.

Under mismatch OUTREF is no zero reference. It stands on the whole drop across its R_L, 0.89 to
0.98 V at ss, while 1% of full scale is 1.80 mV at ss, -40 C and 0.71 mV at ss, 125 C
(*Balanced-pair study*, section Wake-up budget by hand). Each 1% by which the replica's current
differs from the pair's therefore moves OUTREF by 5 to 14% of full scale. Its offset under mismatch
is a datasheet figure and has not been measured.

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
remains. A driving stage that holds VCM at VDD through a power-down drives the hold nfet, which
then draws microamps from that stage, so the stage should release VCM or hold it at VSS. The wake
cases start from VCM at either rail.

## Load on VCM

Every bench loads VCM with 5 pF and 100 nA, sunk unless a case says otherwise. The servo carries
both: the table Loop stability has the phase margin with 0 and 5 pF on the pin, and the wake tables
have VCM's landing with the load.

Every bench loads OUT and OUTREF with 1 pF each, and the wake-up figures hold for that load. A
larger load on OUT slows the wake-up.

## Results in brief

From `make bias-study` on commit 32428e0 (tables below):

- VCM lies within 1.8 mV of core A's own a1 = a2 level at the nine points, and 1.2 mV from the servo
  replica's crossing at tt, 27 C. Forced 50 mV to either side, the servo drives it back.
- At the three points of the table Loop stability, with the input sources referenced to VCM, the
  servo keeps 62.1 degrees of phase margin or more with nothing on VCM and 77.6 with 5 pF, and the
  main VM follower 60.1 degrees. With nothing on VCM the servo's margin is less at ff, -40 C
  (issue 39). At tt, 27 C the servo's unity-gain frequency with 5 pF is 0.420 MHz, against
  0.459 MHz by hand from the replica's transconductance, four output units and the capacitance on
  VCM.
- Every follower's shunt keeps its V_GS 0.331 V or more above its VM, and M4 and M5 keep 0.252 V of
  overdrive or more, at the corners and the crossings.
- Waking from the PD-high state with VCM held at VSS or at VDD, OUT is within 1% of full scale in
  2.96 us or less at ss, -40 C and ss, 125 C.
- VM is back within 0.24 mV 0.42 us or less after VCM lands, against the 0.4 us of its line, and
  0.21 us or less after the later of VCM's landing and the end of the bias line, 2.3 us after t0. The
  line misses only where VCM lands early (ss, -40 C, VCM held at VDD until t0), while VM still follows
  I_ref, and OUT is within 1% there 2.36 us after t0.
- With PD high the top draws 0.43 nA at tt, 27 C.
- Every line of the current budget is within 4.3% of its hand figure, and the top draws 52.81 uA at
  ff, -40 C and 51.15 uA at ff, 125 C, at vi = +0.3 V, within the plan's 54 uA.
- With the switches in, M1 keeps 0.155 V of saturation margin at ss, -40 C and 0.046 V at ss with low
  res and -40 C, at vi = +0.3 V.

## Not yet covered

- The supply, pd, wake, psrr and ac benches of the top are not written (issue Bias, part 3). The wake
  cases here are the study's.
- The startup and ref benches read the reference's outputs by device probes, which an extracted
  netlist renames.
- The bias study runs without mismatch.
- No layout.

## Results

<!-- begin bias: written by python -m outrig.study.bias --write -->
Written by `make bias-study` on commit 32428e0. Each run is kept in build/study/bias/POINT/RUN.

### Operating points

From benches/study/bias_op.sp at every point and crossing, vi = 0 and +0.3 V (run op).

| point | VCM, V | VM, V | VMS, V | VMO, V | shunt less VM at vi = 0, FM, FS, FO, V | a of M4, V | a of M5, V | V00, V | OUTREF less V00, mV | VDD current at vi = 0, uA | at vi = +0.3 V, uA | M1 margin at vi = +0.3 V, V (core) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.7169 | 0.6038 | 0.6038 | 0.6038 | 0.727, 0.710, 0.711 | 0.275 | 0.286 | 2.4481 | -0.15 | 43.29 | 46.56 | 0.184 (A) |
| tt, 27 C | 2.6578 | 0.6909 | 0.6908 | 0.6908 | 0.648, 0.628, 0.628 | 0.333 | 0.345 | 2.4282 | -0.18 | 43.60 | 45.68 | 0.248 (A) |
| tt, 125 C | 2.5558 | 0.8244 | 0.8242 | 0.8242 | 0.515, 0.491, 0.491 | 0.413 | 0.423 | 2.3968 | -0.43 | 43.35 | 44.58 | 0.356 (A) |
| ss, -40 C | 2.7364 | 0.5720 | 0.5719 | 0.5719 | 0.761, 0.745, 0.745 | 0.263 | 0.273 | 2.4339 | -0.15 | 38.92 | 42.17 | 0.155 (A) (asked) |
| ss, 27 C | 2.6698 | 0.6626 | 0.6626 | 0.6626 | 0.673, 0.654, 0.654 | 0.318 | 0.328 | 2.4163 | -0.17 | 39.09 | 41.15 | 0.228 (A) |
| ss, 125 C | 2.5572 | 0.8013 | 0.8012 | 0.8012 | 0.528, 0.505, 0.505 | 0.393 | 0.402 | 2.3877 | -0.36 | 38.73 | 39.95 | 0.347 (A) |
| ff, -40 C | 2.7081 | 0.6295 | 0.6295 | 0.6295 | 0.707, 0.690, 0.690 | 0.292 | 0.304 | 2.4634 | -0.15 | 49.53 | 52.81 | 0.200 (A) |
| ff, 27 C | 2.6592 | 0.7115 | 0.7114 | 0.7114 | 0.640, 0.619, 0.619 | 0.355 | 0.368 | 2.4410 | -0.19 | 50.05 | 52.13 | 0.253 (A) |
| ff, 125 C | 2.5716 | 0.8381 | 0.8379 | 0.8379 | 0.525, 0.499, 0.499 | 0.441 | 0.453 | 2.4070 | -0.43 | 49.92 | 51.15 | 0.345 (A) |
| ss, res low, -40 C | 2.8267 | 0.5185 | 0.5185 | 0.5185 | 0.879, 0.860, 0.860 | 0.304 | 0.314 | 2.4430 | -0.15 | 51.36 | 54.53 | 0.046 (A) (asked) |
| ss, res low, 27 C | 2.7820 | 0.5980 | 0.5979 | 0.5979 | 0.818, 0.795, 0.795 | 0.369 | 0.379 | 2.4240 | -0.17 | 51.68 | 53.69 | 0.095 (A) (asked) |
| ss, res low, 125 C | 2.6996 | 0.7218 | 0.7217 | 0.7217 | 0.709, 0.682, 0.682 | 0.457 | 0.466 | 2.3948 | -0.22 | 51.26 | 52.45 | 0.182 (A) (asked) |
| ff, res high, -40 C | 2.6202 | 0.6815 | 0.6814 | 0.6814 | 0.594, 0.578, 0.578 | 0.252 | 0.264 | 2.4543 | -0.16 | 37.54 | 40.89 | 0.306 (A) |
| ff, res high, 27 C | 2.5499 | 0.7744 | 0.7743 | 0.7743 | 0.501, 0.483, 0.483 | 0.306 | 0.319 | 2.4331 | -0.24 | 37.88 | 40.00 | 0.382 (A) |
| ff, res high, 125 C | 2.4367 | 0.9141 | 0.9131 | 0.9131 | 0.353, 0.331, 0.331 | 0.380 | 0.392 | 2.3937 | -2.59 | 37.95 | 39.20 | 0.501 (A) |

The least shunt margin at the corners is 0.491 V (FS at vi = +0.3 V, tt, 125 C) against 0.3 V or more (met), and at the crossings 0.331 V (FS at vi = +0.3 V, ff, res high, 125 C, met). The least overdrive of core A's M4 and M5 at vi = 0 is 0.252 V (M4, ff, res high, -40 C) against 0.25 V or more (met). M1's least saturation margin is 0.046 V (core A, ss, res low, -40 C) against a limit above 0 (met). The points asked for read 0.155 V at ss, -40 C, 0.046 V at ss, res low, -40 C, 0.095 V at ss, res low, 27 C, 0.182 V at ss, res low, 125 C.

### VCM against the pair's a1 = a2 level

From benches/study/bias_op.sp, benches/study/bias_pair.sp with VCM forced and swept on the top, and benches/study/balance_dc.sp of the Balanced-pair study, whose VM comes from an ideal follower model at the hand sizing's stage-1 current (runs op, pair and balance).

| point | closed-loop VCM, V | core A's a1 = a2 level in the block, V | VCM less it, mV | within 30 mV | within 16 mV from below | the study's a1 = a2 level, V | VCM less it, mV | within both | VM, V | VM of the study's model, V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.7169 | 2.7171 | -0.3 | yes | yes | 2.6936 | +23.2 | yes | 0.6038 | 0.6175 |
| tt, 27 C | 2.6578 | 2.6589 | -1.1 | yes | yes | 2.6320 | +25.8 | yes | 0.6909 | 0.7061 |
| tt, 125 C | 2.5558 | 2.5574 | -1.5 | yes | yes | 2.5350 | +20.8 | yes | 0.8244 | 0.8366 |
| ss, -40 C | 2.7364 | 2.7370 | -0.6 | yes | yes | 2.7462 | -9.8 | yes | 0.5720 | 0.5665 |
| ss, 27 C | 2.6698 | 2.6712 | -1.4 | yes | yes | 2.6859 | -16.1 | no | 0.6626 | 0.6542 |
| ss, 125 C | 2.5572 | 2.5590 | -1.8 | yes | yes | 2.5912 | -34.0 | no | 0.8013 | 0.7836 |
| ff, -40 C | 2.7081 | 2.7082 | -0.1 | yes | yes | 2.6410 | +67.0 | no | 0.6295 | 0.6687 |
| ff, 27 C | 2.6592 | 2.6602 | -1.0 | yes | yes | 2.5781 | +81.1 | no | 0.7115 | 0.7581 |
| ff, 125 C | 2.5716 | 2.5733 | -1.6 | yes | yes | 2.4788 | +92.9 | no | 0.8381 | 0.8898 |

### Servo's final point and sense

From benches/study/bias_replica.sp on the top with the replica's input cut from VCM, and benches/study/bias_sense.sp (runs replica, sense_below and sense_above).

| figure at tt, 27 C | V |
|---|---|
| closed-loop VCM | 2.6578 |
| the replica's M4 and M5 currents cross | 2.6589 |
| the amplifier's output meets the 100 nA load | 2.6578 |

Closed-loop VCM lies -1.2 mV from the replica's crossing, against 5 mV either way (met).

| VCM forced to | servo's output current, uA | current into the forcing source, uA | acts to |
|---|---|---|---|
| 2.6078 V, below | +1.252 | +1.151 | raise VCM (met) |
| 2.7078 V, above | -1.071 | -1.172 | lower VCM (met) |

### Loop stability

From benches/study/bias_loop_servo.sp, the servo broken at the replica's input by 1 GH to VCM and 1 F to an AC source, and benches/study/bias_loop_follower.sp, the main VM follower opened at its shunt's gate by a series voltage source and a current source, each injecting in turn, with the loop gain (T_v T_i - 1) / (T_v + T_i + 2) of the two ratios (runs loop_servo_0pf, loop_servo_5pf and loop_follower). The follower's drain carries the shunt's gate capacitance, which an inductor and capacitor break would take off it.

| loop | load on VCM, pF | point | DC loop gain | unity-gain frequency, MHz | phase margin, degrees |
|---|---|---|---|---|---|
| servo | 0 | ss, -40 C | 99.4 | 1.042 | 62.1 |
| servo | 0 | tt, 27 C | 87.0 | 0.950 | 62.2 |
| servo | 0 | ff, 125 C | 68.0 | 0.836 | 63.0 |
| servo | 5 | ss, -40 C | 99.4 | 0.486 | 77.6 |
| servo | 5 | tt, 27 C | 87.0 | 0.420 | 78.4 |
| servo | 5 | ff, 125 C | 68.0 | 0.350 | 79.5 |
| main VM follower | 5 | ss, -40 C | 220.0 | 1.135 | 60.1 |
| main VM follower | 5 | tt, 27 C | 181.1 | 1.026 | 60.9 |
| main VM follower | 5 | ff, 125 C | 74.6 | 0.876 | 63.4 |

By hand at tt, 27 C, the replica's M4 less M5 current falls by 5.69 uS of VCM at its crossing (run replica), 4 output units give 22.8 uS into the 38 x 38 um MiM and 5 pF, and the servo crosses unity at 0.459 MHz, against 0.420 MHz simulated (-9%, within 25%).

The servo's least phase margin is 62.1 degrees (0 pF, ss, -40 C) against 45 or more (met). The main VM follower's least is 60.1 degrees (ss, -40 C) (met).

### Current by line at vi = +0.3 V

From benches/study/bias_op.sp (run op).

| line | ff, -40 C, uA | by hand, uA | difference | ff, 125 C, uA | by hand, uA | difference |
|---|---|---|---|---|---|---|
| pair, stage 1 of both cores (M3) | 7.40 | 7.40 | +0.0% | 6.48 | 6.48 | +0.0% |
| pair, R_L (M4 and M5 of both cores) | 14.29 | 14.79 | -3.4% | 12.73 | 12.96 | -1.8% |
| reference, less its sourced outputs | 6.25 | 5.99 | +4.3% | 7.43 | 7.22 | +3.0% |
| main VM follower | 2.25 | 2.21 | +2.0% | 2.26 | 2.23 | +1.5% |
| servo replica's follower | 2.26 | 2.21 | +2.1% | 2.26 | 2.23 | +1.5% |
| OUTREF replica's follower | 2.26 | 2.21 | +2.1% | 2.26 | 2.23 | +1.5% |
| servo replica (M3, M4 and M5) | 4.60 | 4.60 | +0.1% | 4.50 | 4.48 | +0.3% |
| servo amplifier (SA_P4O, SA_P5M and the cascode bias SA_PB) | 8.91 | 8.78 | +1.5% | 8.72 | 8.63 | +1.1% |
| OUTREF replica (M3 and R_L) | 4.60 | 4.60 | +0.1% | 4.50 | 4.48 | +0.3% |
| rest (switches, start-up and leakage) | 0.004 | | | 0.005 | | |
| VDD current | **52.81** | 52.78 | | **51.15** | 50.95 | |

At ff, -40 C the VDD current is 52.81 uA against the plan's 54 uA (met) and the 60 uA limit (met), and every line is within 10% of its hand figure. At ff, 125 C the VDD current is 51.15 uA against the plan's 54 uA (met) and the 60 uA limit (met), and every line is within 10% of its hand figure.

### VM after VCM lands

From benches/study/bias_wake.sp, vi = +0.3 V, PD falls at 1 us (runs wake_vcm_low and wake_vcm_high).

| point | VCM until t0 | VM's largest excursion, mV | after VCM lands, mV | VCM within 1.83 mV, us | VM within 0.5 mV, us | VM within 0.24 mV, us | VM after VCM, us | VM after the later of VCM and the bias line, us | OUT band, mV | OUT within 1%, us |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | held at VSS by the block | 572.2 | 2.21 | 2.15 | 2.25 | 2.27 | +0.12 | -0.03 | 1.78 | 2.40 |
| ss, -40 C | held at VDD by the bench | 572.2 | 4.35 | 2.09 | 2.47 | 2.51 | +0.42 | +0.21 | 1.78 | 2.36 |
| ss, 125 C | held at VSS by the block | 801.6 | 0.14 | 3.15 | 2.86 | 2.99 | -0.17 | -0.17 | 0.70 | 2.95 |
| ss, 125 C | held at VDD by the bench | 801.5 | 0.11 | 3.04 | 2.83 | 2.93 | -0.11 | -0.11 | 0.70 | 2.96 |

VM comes within 0.24 mV at most 0.42 us after VCM lands (ss, -40 C, VCM high until t0), against the 0.4 us of its line (missed).

VCM's line of the wake-up budget begins where the bias line ends, 2.3 us after t0, so a VCM that lands earlier leaves VM still following I_ref. Counted from the later of the two, VM comes within 0.24 mV at most 0.21 us after (ss, -40 C, VCM high until t0), against the same 0.4 us (met).

### Power-down

From benches/study/bias_op.sp with PD high (run pd).

| point | VDD current with PD high, nA | the main pair's M3 and R_L, nA | the rest, nA |
|---|---|---|---|
| tt, 27 C | 0.43 | 0.03 | 0.41 |
| ff, 125 C | 1.61 | 0.14 | 1.47 |
<!-- end bias -->
