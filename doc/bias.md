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
