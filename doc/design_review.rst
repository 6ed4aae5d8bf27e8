Design review table
===================

This table carries each finding of *Design review of the plan* (R1 to R13) and each case of the
second review (S1 to S3), with the test or run that shows it closed. The second review worked from
the text of the Outrig architecture alone, and nothing was simulated for it. Each of its three cases
holds for the plan as written. The rules that answer S1 to S3 are given in *outrig_bias*, in the
sections named below. Built so far are the six primitives of *Primitives* with their cells,
benches and layout checks, the hand analysis at tt and 27 C, the squarer core and the balanced pair
in xschem, the square and harm benches with the first vertex table (*Vertex study of the squarer
core*), and the corner table of the pair (*Balanced-pair study*). The bias is not drawn, so every
finding is still open, R8 in part.

.. list-table::
   :header-rows: 1
   :widths: 24 9 14 53

   * - Finding
     - Severity
     - Status
     - Closed by
   * - R1. PD leaves the core and the replicas conducting
     - high
     - open, fix in the plan
     - Open. Reference, PD and servo (step 6). The pd bench will enter PD from the active state,
       and the fault that removes the PD switch of the main M3 must fail ``spec:pd_current``.
   * - R2. Mismatch budget without the squarer's own devices
     - high
     - open, fix in the plan
     - Open. Vertex study (step 5), whose schematic Monte Carlo with signoff's 40 seeds is set
       against the 2.3 mV hand budget before any squarer layout. ``spec:linear_term_mc`` after
       extraction (step 7) will close it.
   * - R3. No start-up for the VCM servo
     - high
     - open, fix in the plan
     - Open. Reference, PD and servo (step 6). The wake bench will wake from VCM = 0 and from
       VCM = VDD, and the fault that removes the preset must fail ``spec:wakeup``. S1 changes the
       preset to act on level.
   * - R4. Wake figure passes a stuck or drifting output
     - high
     - open, fix in the plan
     - Open. Wake bench and its settling measure (step 6). Unit tests with a stuck and a slow-tail
       waveform must fail the limit, and the final value comes from the DC operating point of the
       same deck.
   * - R5. Opening the servo loop crashes ngspice
     - medium
     - open, fix in the plan
     - Open. Replica servo (step 6). The servo-open fault keeps a DC path, and its test will check
       that the run completes and prints ``harm.lin_dbc``.
   * - R6. Servo budget without the mismatch between the two replicas
     - high
     - open, fix in the plan
     - Open. Vertex study (step 5). With the chopped replica dropped (S2), its Monte Carlo sizes
       the static pair for the de term and records the area and current.
   * - R7. Wake-up needs VCM within 1.5 mV of its servo point
     - high
     - open, fix in the plan
     - Open. Vertex study (step 5) for the wake-up sum by hand at ss and -40 C, then
       ``spec:wakeup`` on the wake bench (step 6) and after extraction (step 7).
   * - R8. Current budget without the signal current and the hot fast corner
     - medium
     - partly addressed
     - Partly addressed. The hand sizing (*Hand analysis of the squarer core*, section Sizing)
       gives the core's rows of the budget at vi = +0.3 V, tt and 27 C: 5.95 uA for stage 1 and
       11.95 uA for M4 and M5 of both cores, 40.9 uA in all with the plan's starting figures for the
       bias block. The budget at ff, -40 C and 125 C goes to the balanced-pair study (step 5), and
       ``spec:active_current`` and ``spec:ref_drift`` (step 6) will show the current and the
       temperature coefficient of I_ref.
   * - R9. CI time past its bound
     - medium
     - partly addressed
     - The README carries the time of .ci/run pinned to two cores (``taskset -c 0,1``) with
       every primitive built, 218 s on commit 9e374b6. Open until the squarer benches of steps 4
       to 7 run in CI within 60 minutes on two cores, with the added wake cases of S1 and S3.
   * - R10. Shared VM rail degenerates the main M4 alone
     - high
     - open, fix in the plan
     - Open. VM followers (step 6), one for each core. ``spec:linear_term`` after extraction
       (step 7) will close it.
   * - R11. Width-scaled replicas sit off the main core's null
     - high
     - open, fix in the plan
     - Open. The pair primitive builds every device of a cell from one unit W/L
       (outrig_pair_n_w10l8_u2 and outrig_pair_p_w12l4_u4), but no replica is built. Vertex study
       (step 5) and replica servo (step 6), where a schematic run must hold the replicas' null
       within 0.2 mV of the main core's at every corner.
   * - R12. The servo's null is not the null of the linear term
     - medium
     - open, fix in the plan
     - Open. The first vertex table (*Vertex study of the squarer core*) puts the null of a
       static replica pair with d = 0.17 V within 0.12 mV of the null of one core at every corner
       and temperature, with VM held. The balanced pair (T3) has since replaced that servo, and
       ``spec:linear_term`` on the pair at every corner will close it.
   * - R13. OUT has no zero-input reference
     - medium
     - open, fix in the plan
     - Open. OUTREF replica (step 6), and the generated datasheet (step 8) with the OUTREF offset
       from V00 and the VCM range.
   * - S1. Servo can latch with VCM near 0 V after a supply rise with PD low
     - high
     - open, holds as filed
     - Open. Reference, PD and servo (step 6), with the preset acting on level (*outrig_bias*,
       section Preset acting on level). The wake bench adds a supply rise with PD low and a VCM
       pull to VSS released in active mode, each at both signs of amplifier offset, all counted
       in ``spec:wakeup``.
   * - S2. Chopped servo has no DC operating point and no clock
     - high
     - open, holds as filed, chopped replica dropped
     - Open. Vertex study (step 5), which sizes the static pair for its de term (*outrig_bias*,
       section Static replica servo). The benches of steps 6 and 7 each need a DC operating point.
   * - S3. No bench loads the VCM pin
     - high
     - open, holds as filed
     - Open. Reference, PD and servo (step 6). Every bench will put 5 pF and 100 nA on VCM, and
       the wake bench runs loaded and unloaded (*outrig_bias*, section Load on VCM).
       ``spec:wakeup`` and ``spec:linear_term`` will show the preset and the servo sized for the load.

Questions on the plan
---------------------

These came up while the table was written, from the text of the Outrig architecture alone. None was
simulated, and each goes to the step named.

- The squaring gain looks nearer 1 V/V^2 than the 2 V/V^2 of the current budget. The 0.49 uA of
  2fin current into 40 kOhm gives 19.6 mV at OUT, and a 0.2 V peak input with vo = -k vi^2 gives
  k A^2 / 2 at 2fin, so k = 0.98 V/V^2. At k = 1 each mV of amplifier offset gives 1.47 mV of D, not
  0.74 mV. Settled, and taken into the plan as T1: the hand sizing is made for k = 1 V/V^2 with
  43.2 kOhm and 0.30 V of overdrive, and its study deck gives k = 1.07 V/V^2 at tt and 27 C
  (*Hand analysis of the squarer core*, section Hand against simulation).
- One chopped replica is given 2.36 mV, while the root sum of its two parts (1.15 mV and 1.71 mV)
  is 2.06 mV. The difference may be the spread of 40 seeds or a correlation. The vertex study
  (step 5) measures it again.
- de = 0.2 % has no stated source. The VGS mismatch of M4 and M5 alone gives about 0.5 % between two
  replicas of 2 columns, a de term near 2.9 mV (*outrig_bias*, section Static replica servo). The
  vertex study measures de in its Monte Carlo.
- The plan does not say how VCM + d and VCM - d are made. Near either rail one of the two shifts
  clips, and the replicas' equal outputs from VCM = 0 depend on that circuit (step 6).
- The servo-open fault puts both amplifier inputs on one replica output, so the loop carries no
  error, and VCM goes where the amplifier's offset sends it. It still fails spec:linear_term
  (*outrig_bias*, section Preset acting on level), but the loop does not run in the sense R5 gives.
