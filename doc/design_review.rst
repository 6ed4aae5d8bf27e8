Design review table
===================

This table carries each finding of *Design review of the plan* (R1 to R13), each case of the
second review (S1 to S3), and the findings of its second to sixth rounds (T1 to T6, U1 to U5, V1 to
V5, W1 to W4 and X1 to X5), with the test or run that shows each closed, or the issue that will
close it. The second review worked from the
text of the Outrig architecture alone, and nothing was simulated for it. The rules that answer S1 to
S3 are given in *outrig_bias*, in the sections named below. Built so far are the six primitives of
*Primitives* with their cells, benches and layout checks, the hand analysis at tt and 27 C, the
squarer core and the balanced pair in xschem, the square and harm benches with the first vertex
table (*Vertex study of the squarer core*), the corner table, Monte Carlo, VM comparison, M4 faults
and wake-up budget of the pair (*Balanced-pair study*), and the reference of the bias block with its
study (*outrig_ref*), and the rest of the bias block with the top schematic and its study (*outrig_bias*).
The layout of the squarer is not drawn, so no finding is closed after extraction. A status of "schematic measured" means a study has run it on a
schematic (the pair's through a wrapper), "reference measured" that the reference study shows the
reference's share of it, and "moot" that the balanced pair removed the part it was about.

.. list-table::
   :header-rows: 1
   :widths: 24 9 14 53

   * - Finding
     - Severity
     - Status
     - Closed by
   * - R1. PD leaves the core and the replicas conducting
     - high
     - schematic measured
     - Every M3 of the main cores, the replicas and the n1 replicas has a series pfet switch, and n1, n2,
       every VM, the followers' drains and VCM are held at VSS with PD high (*outrig_bias*, section
       Power-down). The top draws 0.43 nA at its PD-high operating point at tt, 27 C (``make bias-study`` on
       commit 32428e0). The pd bench, which enters PD from the active state, and the fault
       ``pd_switch_removed`` come with issue Bias, part 3.
   * - R2. Mismatch budget without the squarer's own devices
     - high
     - schematic measured
     - Balanced-pair study, section Mismatch, VM and faults (``make mismatch-study`` on commit a26757d). With signoff's 40 seeds on
       every device of both cores, the drawn pair (2 + 2 columns) gives sigma(D_eff) of 0.995 to
       1.062 mV over the nine points, against 1.05 mV by hand and the 2.3 mV budget, and every
       sample meets -20 dBc. ``spec:linear_term_mc`` on the extracted block (step 7) will close it.
   * - R3. No start-up for the VCM servo
     - high
     - changed by S1
     - No preset is drawn. The servo's sense is the same from either rail, and forced 50 mV below and above its level it raises and lowers VCM, and the study wakes the top from VCM held at VSS and at VDD with OUT within 1% in 2.96 us or less (``make bias-study`` on commit 32428e0). ``spec:wakeup`` on the wake
       bench (issue Bias, part 3) will close it.
   * - R4. Wake figure passes a stuck or drifting output
     - high
     - open, fix in the plan
     - Open. Wake bench and its settling measure (step 6). Unit tests with a stuck and a slow-tail
       waveform must fail the limit, and the final value comes from the DC operating point of the
       same deck.
   * - R5. Opening the servo loop crashes ngspice
     - medium
     - closed on the schematic
     - The fault ``servo_loop_opened`` (tests/faults/servo_loop_opened.patch) ties the servo replica's input
       to VSS, so every node keeps a DC path. signoff's faults check runs it in CI, the harm bench completes
       at all nine points and prints ``harm.lin_dbc = 100``, the figure of a 2fin term of the wrong sense,
       and ``spec:linear_term`` fails.
   * - R6. Servo budget without the mismatch between the two replicas
     - high
     - moot
     - Made moot by the balanced pair (T3). No replica pair sets the null, so there is no de term.
       The Monte Carlo of the Balanced-pair study (``make mismatch-study`` on commit a26757d) compares the pair with one core at its
       own null instead.
   * - R7. Wake-up needs VCM within 1.5 mV of its servo point
     - high
     - budget by hand
     - The wake-up budget by hand in the Balanced-pair study (``make mismatch-study`` on commit a26757d) needs VCM within 4.25 mV at
       ss, -40 C and 1.83 mV at ss, 125 C, and its lines add up to 3.87 and 3.96 us, 1 us or more
       inside the 5 us row. ``spec:wakeup`` on the wake bench (step 6) and after extraction (step 7)
       will close it.
   * - R8. Current budget without the signal current and the hot fast corner
     - medium
     - schematic measured
     - The current by line of the bias study puts every line within 4.3% of its hand figure, and the top draws 52.81 uA at ff, -40 C and 51.15 uA at ff, 125 C at vi = +0.3 V (``make bias-study`` on commit
       32428e0), within the plan's 54 uA and the 60 uA row. The ref bench on the top reads a drift of I_ref of 1.12% at tt and 1.51% at ss, the worst corner (signoff run of .ci/run, README section State).
       ``spec:active_current`` (issue Bias, part 3) will close it.
   * - R9. CI time past its bound
     - medium
     - partly addressed
     - The README carries the time of .ci/run pinned to two cores (``taskset -c 0,1``), 1507 s on
       commit 84e464c with the squarer's square, harm, startup and ref benches, the 360 mismatch runs
       and both faults on the top schematic, inside the 60 minutes. Open until the wake bench (issue 19)
       and the extracted top (step 7) run in CI within the same bound.
   * - R10. Shared VM rail degenerates the main M4 alone
     - high
     - changed by T3
     - The balanced pair shares one follower, because the fin currents of M4A and M4B cancel on it
       (Balanced-pair study, section VM follower). The servo and OUTREF replicas have their own followers,
       scaled to their one M4 column (*outrig_bias*, section VM followers). ``spec:linear_term`` after
       extraction (step 7) will close it.
   * - R11. Width-scaled replicas sit off the main core's null
     - high
     - schematic measured
     - The replicas are half cores of whole columns of the main units. The servo holds VCM within 1.8 mV of core A's own a1 = a2 level at the nine points, and 1.2 mV from the replica's crossing at tt, 27 C, once its mirrors are cascoded (``make bias-study`` on commit 32428e0). OUTREF lies within 0.5 mV of V00 at the corners.
   * - R12. The servo's null is not the null of the linear term
     - medium
     - moot
     - Made moot by the balanced pair. Its fin term is at round-off without mismatch at the
       a1 = a2 level of every point, 103 to 236 mV from one core's vertex (``make balanced-study``),
       and the Monte Carlo at that level meets -20 dBc in every sample (``make mismatch-study`` on commit a26757d).
       ``spec:linear_term`` after extraction (step 7) will show it on the block.
   * - R13. OUT has no zero-input reference
     - medium
     - schematic measured
     - The OUTREF replica is drawn, and without mismatch OUTREF lies within 0.5 mV of V00 at the nine points and 2.6 mV at ff with high res and 125 C (``make bias-study`` on commit 32428e0). Under mismatch it is no zero reference, because each 1% of the replica's current against the pair's moves it by 5 to 14% of full scale at ss (*outrig_bias*, section OUTREF). Every output figure reads V(OUT) less its own value at vi = 0 (*outrig_bias*, section Pins). The datasheet (step 8) will give the
       offset under mismatch and the VCM range.
   * - S1. Servo can latch with VCM near 0 V after a supply rise with PD low
     - high
     - schematic measured
     - No preset and no latch: the servo has one stable state (*outrig_bias*, section Servo). The study
       forces VCM 50 mV to either side and wakes the top from VCM at VSS and at VDD (``make bias-study`` on
       commit 32428e0). The supply rise with PD low is a case of the wake bench (issue Bias, part 3).
   * - S2. Chopped servo has no DC operating point and no clock
     - high
     - moot
     - Made moot. No chopped or static replica pair sets the null. The Monte Carlo of the
       Balanced-pair study (``make mismatch-study`` on commit a26757d) compares the pair with one core at its own null, and every
       stand-in in it has a DC operating point.
   * - S3. No bench loads the VCM pin
     - high
     - schematic measured
     - Every bench of the top puts 5 pF and 100 nA on VCM, and the servo carries them: squaring_error,
       linear_term and linear_term_mc are met on the schematic of the top at all nine points (signoff run in
       .ci/run, README section State), and at the three points of its loop table, with the input sources referenced to VCM, the servo keeps 77.6 degrees of phase margin or more with 5 pF and 62.1 with none (``make bias-study`` on commit 32428e0). With none it keeps less at ff, -40 C (issue 39). The loaded and unloaded wake cases come with
       issue Bias, part 3.

   * - T1. The squaring gain is about 1 V/V^2, not 2
     - medium
     - closed
     - The hand sizing is made for k = 1 V/V^2 (*Hand analysis of the squarer core*, section Sizing,
       tests/test_hand_sizing.py), and the drawn pair gives 1.135 V/V^2 at tt, 27 C on the schematic
       (Balanced-pair study, ``make balanced-study``).
   * - T2. The static replica pair cannot meet the mismatch budget
     - high
     - moot
     - Made moot by T3. The Monte Carlo of the Balanced-pair study (``make mismatch-study`` on commit a26757d) runs the pair and one
       core at its own null, and no replica sets the null.
   * - T3. A balanced pair replaces the null-seeking servo
     - high
     - schematic measured
     - Balanced-pair study: the fin term is at round-off at every point and crossing
       (``make balanced-study``), the D_eff check is run again by tests/test_balanced_runs.py, and
       with signoff's 40 seeds the drawn pair gives sigma(D_eff) of 1.062 mV or less and 40 of 40
       samples at -20 dBc at all nine points (``make mismatch-study`` on commit a26757d). ``spec:linear_term`` and
       ``spec:linear_term_mc`` on the extracted block (step 7) will close it.
   * - T4. The probe's core ran near weak inversion
     - medium
     - closed on the schematic
     - With the drawn follower M4 and M5 keep 0.252 V of overdrive or more at vi = 0 at every point and
       crossing (``make bias-study`` on commit 32428e0, table Operating points).
   * - T5. A balanced pair hides two faults unless the benches are written for it
     - high
     - schematic measured
     - The harm post's sense rule and floor (tests/test_harm.py) and ``make rails-study``. The fault
       ``servo_loop_opened`` runs in CI and fails ``spec:linear_term`` through the sense rule at all nine
       points. The ``main_m4_widened`` fault comes with the pair's layout (issue Layout, part 2).
   * - T6. The wake-up window depends on bias settling, not on VCM
     - medium
     - budget by hand
     - The wake-up budget by hand (``make mismatch-study`` on commit a26757d) carries I_ref within 0.195% at ss, -40 C and 0.071% at
       ss, 125 C, and VM within 0.41 and 0.24 mV. ``spec:wakeup`` on the wake bench (step 6) will
       close it.
   * - U1. The one-core M4 fault could not be drawn
     - high
     - open, fix in the plan
     - Open. The common-centroid pair with a width for each side comes with the layout of the pair
       (step 7), and with it the ``main_m4_widened`` fault. On the schematic, M4A at 6/5 um units
       fails ``linear_term`` at every point, -1.7 to -5.3 dBc (``make mismatch-study`` on commit a26757d).
   * - U2. The wake and current budgets were checked at the old pure-PTAT corners
     - medium
     - budget by hand
     - The wake-up budget holds by hand at ss, -40 C and ss, 125 C with 1 us of margin (``make mismatch-study`` on commit a26757d), and
       the corner table gives the pair's current at ff, -40 C and ff, 125 C (``make balanced-study``).
       ``spec:wakeup`` and ``spec:active_current`` (step 6) will close it.
   * - U3. The supply-rise wake case had no t0
     - medium
     - open, fix in the plan
     - Open. Wake bench and its settling measure (step 6), with a unit test in which a case without
       a t0 fails.
   * - U4. The mismatch row was held at one condition only
     - medium
     - schematic measured
     - The Monte Carlo of the Balanced-pair study (``make mismatch-study`` on commit a26757d) runs the 40 seeds at all nine points, and
       the harm bench takes 0.79 s a run on average against the 6 s of the time budget.
       ``spec:linear_term_mc`` in CI (steps 6 and 7) will close it.
   * - U5. The mismatch formula contradicted its own example
     - medium
     - closed
     - The formula gives 1.05 mV at 2 + 2 columns, and the drawn pair measures 0.995 to 1.062 mV
       over the nine points (``make mismatch-study`` on commit a26757d). At 1 + 1 it gives 1.48 mV against 1.81 to 1.98 mV measured.
   * - V1. VCM's landing knocked VM off after its wake-up line had closed
     - high
     - schematic measured
     - The bias study wakes the top from the PD-high state with VCM held at VSS and at VDD at ss, -40 C and
       ss, 125 C, and VM is back within 0.24 mV 0.42 us or less after VCM lands against the 0.4 us of its line, and 0.21 us or less after the later of VCM's landing and the end of the bias line. The one miss is a wake in which VCM lands before the bias line ends and VM still follows I_ref (``make bias-study`` on commit 32428e0, table VM after VCM lands). The wake bench (issue Bias,
       part 3) will hold the line.
   * - V2. The startup row could pass a reference that never starts
     - high
     - schematic measured
     - The start-up ratio of ``outrig.measure.startup`` divides by an operating value from an
       operating point steered with .nodeset and refuses one below half the hand value
       (tests/test_startup_post.py, 2 pA over 2 pA fails). The reference study (``make
       reference-study`` on commit db69798) steers its operating points, so every output of every
       case ends at 1.0000 of its operating value, and with the start-up device removed by
       tests/faults/startup_removed.patch every output ends its window at 0.17 of it or less.
       The startup bench of the top schematic and its ``startup_removed`` fault (step 6) will close it.
   * - V3. The PD switch used up M1's headroom
     - high
     - schematic measured
     - Each main core's switch is two units of 2.5/0.5 um and drops 3.9 mV at tt, 27 C
       (tests/test_core_schematic.py), and with the switches in M1 keeps 0.155 V of margin at ss, -40 C and 0.046 V at ss with low res and -40 C, at vi = +0.3 V (``make bias-study`` on commit 32428e0).
   * - V4. The wake bench would break the CI time budget
     - medium
     - open, fix in the plan
     - Open. The wake bench runs every case of a condition in one ngspice session (step 6). The
       reference study's decks already keep a run with no event within a tenth of the 0.071% band.
   * - V5. No wake case started from a long power-down
     - medium
     - open, reference measured
     - In outrig_ref every node that would float is held at a rail with PD high, and the reference
       study (``make reference-study`` on commit db69798) wakes it from the PD-high operating point
       with every output within 0.16% in 2.11 us or less and within 0.071% in 2.20 us or less at
       tt, 27 C and at ss, -40 C and 125 C. The followers, the servo and the wake bench (issue 19,
       Bias, part 3) will close it.
   * - W1. The drawn pair had no place for the main cores' power-down switches
     - high
     - schematic built
     - The main cores' series switches and pull-downs are in the core schematic, and the pair has a PD pin
       (*Hand analysis of the squarer core*). Issue 25 (Layout, part 1) draws the two series switches as one
       interleaved A/B cell, issue 26 (Layout, part 2) places them, and the fault ``pd_switch_removed`` comes
       with the pd bench of issue 19 (Bias, part 3).
   * - W2. M4 and M5 drawn with a shared drain could not be checked
     - high
     - open, fix in the plan
     - Open. Issue 25 (Layout, part 1) keeps the primitive's ports DA, DB, GA, GB, the sources and B
       on every like-device cell and names the placement and offset tests.
   * - W3. The size reader would stop the M4-widened fault from building
     - high
     - open, fix in the plan
     - Open. Issue 25 (Layout, part 1) writes the reader that returns each side's unit and refuses
       only what no cell can draw, and issue 26 (Layout, part 2) builds the fault
       ``main_m4_widened`` with core A in its own subcircuit.
   * - W4. A route's resistance was taken as a gain error only
     - medium
     - open, fix in the plan
     - Open. Issue 26 (Layout, part 2) estimates the layout's D_eff with both terms, the shift
       I1 dR at each gate's tap and eps E / 2, against the extracted pair.
   * - X1. One unit a side can never be common-centroid
     - high
     - open, fix in the plan
     - Open. Issue 32 (Layout, part 3) splits MA1, MA2, MN1A, MN1B and the unmatched devices into
       two units each, in the part list, the schematic and the layout, and runs the reference
       study again. Issue 33 (Layout, part 4) names the placement check's run on outrig_ref.
   * - X2. The sunk outputs of the reference were never timed, and they are too slow
     - high
     - closed
     - The reference study's start-up, wake and mismatch tables record all eight outputs and take
       each case's figure from its slowest output (tests/test_reference_study.py picks it first or
       last). The sink line dropped its 20 x 20 um MiM after the attempts of *outrig_ref*, section
       Sink line, and every output is within 0.071% in 2.28 us or less in every case at tt, 27 C,
       ss, -40 C and ss, 125 C, and in pd, zero and ramp_1us at ff and at the crossings, against the
       2.3 us of the budget's first two lines (``make reference-study`` on commit db69798). With
       mismatch the slowest seed takes 2.87 us, a miss already listed for the reference's loop.
       Issue 33 (Layout, part 4) runs the same cases on the extracted reference.
   * - X3. Wiring on the PTAT line can eat the reference's wake margin
     - medium
     - open, fix in the plan
     - Open. Issue 33 (Layout, part 4) reports the wiring capacitance of pgp, g6 and nref against
       their budget and runs the extracted reference at ff with high res and -40 C. That case now
       has 0.02 us of margin for every output (``make reference-study`` on commit db69798).
   * - X4. The square and harm benches on the top would run without the reference's solver options
     - medium
     - closed on the schematic
     - The square and harm benches of the top take ``.option reltol=1e-5`` and the harm bench Gear's method,
       and the harm post refuses a run whose OUT drifts by more than a tenth of what reaches -30 dBc
       (tests/test_harm.py). The harm run on the top schematic takes 4 to 5 s. It is timed on the extracted
       top in step 7.
   * - X5. Every line of the wake-up budget claimed the whole band
     - medium
     - open, fix in the plan
     - Open. The plan's Wake-up budget gives the bands from the drawn sizes (1.78 and 0.70 mV) and
       the reason each line may take its band whole. The wake bench of issue 19 (Bias, part 3)
       measures the sum on the top.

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
