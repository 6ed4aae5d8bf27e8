# outrig_bias

outrig_bias biases the squarer core from the single 3.3 V supply and sets its input level. The core
is the circuit of "Direct-Coupled MOS Squaring Circuit" (section II, Fig. 1(a)) with the pMOS M3 of
its section IV. Section IV also notes that the adjustment which removes the linear term is the
critical one, and that controlling it automatically leads to a more complex circuit. The
servo below is that circuitry. It acts on the input level VCM rather than on V_SS.

This note predates the balanced pair. The plan has since dropped the static replica pair and the
VCM preset described below: the servo sets VCM where one replica's M4 and M5 currents are equal, and
its sense is the same from either rail (*Outrig architecture*, section "Bias block"). The main pair
shares one VM follower, as the VM comparison of *Balanced-pair study* shows, and the replicas have
their own. The note will be rewritten with the bias block.

The block contains these parts:

- **Reference.** outrig_ref is drawn, and *outrig_ref* describes it with its study. A PTAT current
  of about 1 uA from 1:8 pnp_05v5 units and a V_BE/R current from the same single unit are summed in
  mirrors, so that I_ref has a near-zero temperature coefficient at 27 C. The start-up device
  conducts only while the reference sits at zero current.
- **VM followers.** The main core, both servo replicas and the OUTREF replica each have a flipped
  voltage follower and shunt of their own. Each follower is a unit of M4 whose gate sits on a
  replica of n1, and all are scaled by unit count and driven from one gate line.
- **Replica servo.** Two replicas take VCM + d and VCM - d (d = 0.17 V), and an amplifier drives VCM
  until their outputs are equal.
- **OUTREF replica.** Its input is at VCM, and it has no part in the loop.
- **VCM preset.** A stage-1 replica fed by I_ref gives the preset level V_P, the input level at which
  the M4 and M5 gate biases match. A class-AB follower drives VCM toward V_P when VCM is far from it.
- **Decoupling.** cap_mim_m3_1 arrays on VM, VCM and the mirror gate lines.

Every replica is a subset of the main core's columns, with the same series count and R_L scaled to
match.

In operation the servo holds VCM where the fin term of a 0.2 V peak input vanishes, and the output
stage of the preset is off. With PD high the switch in series with every M3 source is open, n1 and
n2 are pulled to VSS, the reference, start-up, amplifier and preset are off, and no DC path from VDD
remains.

## Static replica servo (S2)

We drop the chopped single replica before the vertex study, and the servo is a static pair of
replicas. No clock or oscillator is placed in the block, and none appears in its pins or its
budgets. Each bench must find a DC operating point, with PD low and with PD high.

The benches depend on that operating point. squaring_error and active_current are DC sweeps,
bandwidth is an AC run about an operating point, the wake figure takes its final value from the
operating point, and each transient starts from a settled operating point to keep the CI time. A
chopped replica has no operating point, because in a DC analysis its clock stands still and VCM
settles at a rail or at an arbitrary level. Its trim would also take three clock periods or more,
3 us at 1 MHz against the 1.0 us trim line of the wake-up budget.

Without the chopped replica the de term of the pair stays in the budget, and the vertex study sizes
the pair for it (the Outrig architecture, section Mismatch budget, and Design review of the plan,
R6). At the starting sizes the hand budget of sigma(D) is as follows.

| part | hand figure |
|---|---|
| main core, 4 columns of 4 units of 5/4 um | 1.15 mV |
| mean of the two replica nulls, 2 columns each | 1.71 mV / sqrt(2) = 1.21 mV |
| de term at de = 0.2 % and a = 0.3 V | 0.002 × (0.09 + 0.17^2/4) / 0.17 V = 1.14 mV |
| root sum of squares | 2.02 mV |
| left for the amplifier within 2.3 mV | sqrt(2.3^2 - 2.02^2) = 1.10 mV |

At 0.74 mV of D per mV of offset, the amplifier's offset must then have a sigma of 1.5 mV or less.

Note that de = 0.2 % is a target and not a measured figure. The VGS mismatch of M4 and M5 alone is
9.7 mV um / sqrt(160 um2) = 0.77 mV for a device of 2 columns of 4 units. At a = 0.3 V that moves
the current of one replica by 2 × 0.77 mV / 0.3 V / sqrt(2) = 0.36 %, and the difference between the
two replicas by 0.51 %. This would make the de term 2.9 mV, more than the whole budget. The study
therefore measures de in its Monte Carlo instead of assuming it, grows the replica units until the
root sum is 2.3 mV or less, and records the area and current of the result. The schematic Monte
Carlo of the vertex study (step 5) and spec:linear_term_mc after extraction will show this rule met.
The operating point rule will be shown by the benches of the squarer signoff, all of which run
without a clock.

## Load on VCM (S3)

VCM leaves the block to the user's driving stage, which references its signal to it. Every bench
loads the pin with the largest load a user may connect.

| load on VCM | value |
|---|---|
| capacitance to VSS | 5 pF |
| DC current, sourced or sunk | 100 nA |

The 5 pF allows for the route to the driving stage and the gate capacitance of its input devices.
The 100 nA allows for the input bias or leakage of a driver at 125 C, or a high-value divider
referenced to VCM. Unless a case says otherwise, a bench sinks the 100 nA from VCM, which is the sense that pulls VCM
toward the latch described under Preset acting on level. The pd bench must use this sense as well, because
a sourced current would leave through the pin's junction to VDD and lower the measured VDD current.
The wake bench also runs the sourcing sense and an unloaded pin.

**The servo supplies the load current with a small error.** In operation the preset is off, so the
amplifier carries the 100 nA. A single transconductance stage needs an input of I / G_m to deliver
it, and the replicas turn D into that input with a gain of 4 k d = 1.36 (k = 2, d = 0.17 V). At
G_m = 50 uS the input is 2 mV and D is 1.5 mV, nearly the 1.58 mV that the linear_term row allows.
We hold this error to 0.15 mV, which needs G_m >= 100 nA / (1.36 × 0.15 mV) = 0.49 mS from the
replica difference to the VCM current. The amplifier therefore has a second gain stage.
spec:linear_term, run with the load, will show this rule met.

**The servo is stable and fast at both ends of the load.** With a second stage the capacitance on
VCM sets the output pole, which moves down as the load rises from 0 to 5 pF, so the phase margin
falls with load while the loop slows. The phase margin must be checked at 0 and 5 pF at each corner. The loop time constant must be 0.24 us or less
with the full load (see Preset acting on level). The trim stays linear only if the output stage can
move VCM by 90 mV in 0.24 us, 0.375 V/us, which takes 1.9 uA for the 5 pF plus 0.38 uA for each pF
on chip. A loop-gain AC run of the servo at 0 and 5 pF (step 6) and the loaded and unloaded wake
cases will show this rule met.

**The preset slews the load within its 1.0 us line.** A rise from VCM = 0 to about 2.5 V moves
5 pF × 2.5 V = 12.5 pC. The preset's 2 uA alone would take 6.25 us, and with the amplifier's 4 uA
added it takes 2.1 us, against the 1.0 us preset line of the wake-up budget. Even on an unloaded pin
2 uA moves only 2 uA × 1 us / 2.5 V = 0.8 pF in that line. The preset is therefore a class-AB
follower that sources and sinks a large current only while it slews, and draws its 2 uA otherwise.
With 0.7 us for the slew and 0.3 us for the approach to the window edge, its peak current must be
at least

    I_peak = (5 pF + C_VCM) × 2.5 V / 0.7 us + 4 uA + 0.1 uA
           = 22 uA + 3.6 uA for each pF of on-chip capacitance C_VCM

where 4 uA covers the amplifier pushing the wrong way and 0.1 uA the load. The fall from VDD is
0.8 V, a third of the rise. The on-chip decoupling of VCM is kept to what the servo's stability
needs, because each pF of it costs 3.6 uA of peak current and slows the loop. spec:wakeup, loaded,
from VCM = 0 and from VCM = VDD, will show this rule met.

**The budgets carry the slew.** active_current is a DC sweep and sees only the preset's 2 uA,
because its output stage is off at the operating point. The current budget gains a transient line
for the slew, up to I_peak for 0.7 us or less after each wake or release, which draws
(5 pF + C_VCM) × 2.5 V from VDD (12.5 pC plus 2.5 pC for each pF on chip). The preset line of the
wake-up budget keeps its 1.0 us with the full load. The wake bench will print the peak VDD current of
each case beside its time (wake.idd_peak_ua), and its loaded cases at ss and -40 C will show the
preset line met.

Note that the charge held on VCM does not last through PD under load. With PD high the amplifier's
output is open, and 100 nA moves 5 pF by 20 mV/us, so VCM leaves the preset window within a few us
and then drifts to a rail. A wake after a long PD is therefore a full slew, which the
from-rail cases of the wake bench model.

## Preset acting on level (S1)

Whenever PD is low and VCM lies more than 50 mV from V_P, the preset drives VCM toward V_P, sourcing
or sinking. Inside that window its output stage is off. No PD edge, timer or latch takes part, so
with PD low the block has one operating point and reaches it from any VCM.

A preset that acts only at wake-up leaves a latch. From VCM near 0 V both replicas sit in weak
inversion with equal outputs, and the amplifier sees only its own offset. An offset of the wrong
sign drives VCM down and holds it there, and the detector stays dead until PD is cycled. This
happens when VDD rises with PD already low, where there is no PD edge, and when something pulls VCM
low in active mode. No row catches it if the wake cases all begin with PD falling, because startup
checks only the reference current. Near VDD the replica outputs can also meet at their low limit,
so the window acts on both sides.

**The window holds the servo point with margin.** The servo point lies 7 to 25 mV from V_P at the
corners (the Outrig architecture, section Bias block). A half-width of 50 mV leaves 25 mV for the
mismatch of V_P, of the window edges and of the servo point, so a settled servo never meets an
active preset. In each corner and mismatch sample the settled VCM must lie within 40 mV of V_P. The
harm bench prints VCM - V_P (harm.vcm_preset_mv), and a row of our own in the squarer
configuration will hold it to 40 mV over the corners and the 40 mismatch samples.

**The preset outdrives the amplifier.** Outside the window the preset must win whatever the sign of
the amplifier's offset, so its peak current exceeds the amplifier's full 4 uA plus the load current.
I_peak above includes both. The supply-rise cases of the wake bench, at each sign of offset, will
show this rule met.

**The servo captures from either window edge.** The replica difference must have the correct sign
over V_P ± 50 mV at every corner, so that the servo takes over where the preset lets go. By hand
this holds with room. At 90 mV from the servo point the replica inputs lie at most 90 + 170 =
260 mV from the vertex, inside the limit |v_i| <= 2a of "Direct-Coupled MOS Squaring Circuit"
(section II, equation (6c)), which is 0.5 V at a = 0.25 V. A DC sweep of the replica difference
over V_P ± 100 mV at each corner, in the vertex study (step 5) and on the servo schematic
(step 6), will show this rule met.

**The trim fits its line from the window edge.** The preset leaves VCM up to 50 + 40 = 90 mV from
the servo point, not 25 mV. Trimming to 1.5 mV then takes tau × ln(90 / 1.5) = 4.1 tau, so the
1.0 us trim line needs a loop time constant of 0.24 us or less with the full load. At 0.3 us the
trim would take 1.23 us. spec:wakeup will show this rule met.

**The wake figure rejects a dead operating point.** The wake figure takes its final value from the
DC operating point, so a block with a second stable state could pass against a dead final value.
The wake bench prints VCM at the operating point, and if it lies outside the preset window the
figure is the length of the simulation window. The preset-removed fault, which must fail spec:wakeup, will show this rule at
work.

**The servo-open fault still fails.** As worded, the fault that opens the loop puts both amplifier
inputs on one replica output, so the amplifier has no error and VCM goes where its offset sends it. The
preset stops VCM at a window edge, at least 10 mV from the servo point. 10 mV of D gives a linear
term of 4 × 10 mV / 200 mV = 0.2, or -14 dBc, far above the -30 dBc limit, so spec:linear_term
still fails with the fault planted.

## Wake bench

Every case holds vi = 0.3 V and counts in wake.t_settle_us, which is the worst of the cases. Each
case is measured from its own t0 against the operating point of the same deck, and the bench also
prints the time of each case so that a failure names its case.

| case | start | t0 | load on VCM |
|---|---|---|---|
| PD edge | active, then PD | PD falls | sinking, and unloaded |
| from VCM = 0 | PD high, VCM at 0 V | PD falls | sinking, and unloaded |
| from VCM = VDD | PD high, VCM at VDD | PD falls | sourcing, and unloaded |
| supply rise | VDD ramps from 0 to 3.3 V in 10 us with PD low, amplifier offset of +10 mV and of -10 mV | end of the ramp | sinking |
| VCM pulled low | active, VCM pulled to VSS through 1 kOhm for 2 us, amplifier offset of +10 mV and of -10 mV | release | sinking |

A loaded case carries the 5 pF and the 100 nA in the sense given. The sourcing sense is used from
VDD because there it opposes the preset's fall. An unloaded case has nothing on VCM.

The offset is a source in series with the amplifier's non-inverting input, placed by the bench in
the netlist it reads, so the layout carries no test device. 10 mV is over six times the 1.5 mV sigma
that the budget leaves the amplifier, and only its sign matters for the latch. The final value of
an offset case comes from the operating point with the same offset in place.

These cases make ten transients a corner in place of three. The two-core CI time that R9 of Design
review of the plan asks for must show that they fit.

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
