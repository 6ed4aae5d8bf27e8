# outrig_ref

outrig_ref is the current reference of the bias block (Outrig architecture, section Bias block). A
PTAT current from the pnp_05v5 units and a V_BE/R current from the same single unit are summed in
mirrors, so that every output carries about 1 uA and drifts by under 2% from -40 to 125 C.
It runs from the 3.3 V supply, starts itself from any state, and draws no DC current with PD high.
The schematic, xschem/outrig_ref.sch, and its symbol are written from the part list in
outrig/hand/reference.py by `python -m outrig.xschem --write`, one kit device a unit, and
`make netlists` checks xschem's netlist against the same list.

## Pins

| pin | use |
|---|---|
| VDD | 3.3 V supply |
| VSS | ground and substrate |
| PD | power-down, active high at 3.3 V logic |
| IVM_P, IVMS_P, IVMO_P, ISRV_P | I_ref sourced from VDD into the pin |
| IVM_N, IVMS_N, IVMO_N, ISRV_N | I_ref sunk from the pin into VSS |

The table Outputs below names the branch each pin is meant for. The bias block's followers and servo
are not drawn yet, so the pairing of pins and branches, and the count of outputs, may change with them.
The study loads every source output with 1.0 V and every sink output with 2.0 V.

## Headroom and the loop

At ss and -40 C a plain stack of a pMOS mirror, an nMOS pair and the pnp units leaves about 0.14 V of
the supply, too little for the PTAT resistor and any saturation margin. We therefore force the two
emitter branches equal with an amplifier. Its pMOS input pair (MA1, MA2) sits at the emitter level,
0.48 to 0.80 V, with its body on its own tail, and its output g6 sits one nMOS V_GS above VSS. That
level cannot drive the pMOS gate line, so a second stage follows: M6 pulls the PTAT gate line pgp down
against the diode MD. MP1 and MP2 feed the single unit Q1 and the eight units Q8 through the
level-shift diodes MN1A and MN1B, and R1 carries dV_BE = V_T ln 8. R1 is drawn in 1.41 um units, so
that its own mismatch moves the PTAT current less than the amplifier's offset does. With the diodes in
both branches MP1 and MP2 see the same drain voltage. The amplifier's tail MT1 hangs on pgp, so the
loop biases itself and has one zero-current state.

The loop's dominant pole is g6 with the MiM CC. Its second pole is pgp, whose gate capacitance is
about 0.4 pF by hand (23 units of 1/8 um), and MD carries 1 uA so that the pole sits well above the
loop's unity-gain frequency.

## V_BE/R branch

MN2 has its gate on g1a, one V_GS above Q1's emitter, and its source on R2, so R2 sees V_EB of Q1
less the difference of the two V_GS. MN1A and MN2 carry about the same current at 27 C, so that
difference is small. MN2's drain current, V_EB / R2, goes into the diode MDC of the V_BE/R gate
line pgc. The branch is a follower and not a loop, so it has no zero-current state of its own. R2 is
chosen so that the V_BE/R current equals the PTAT current at 27 C, and every output then takes equal
units from pgp and pgc. The sum branch (MSP, MSC into MNR) sets the line nref of the sink outputs.

## Start-up

A small copy of the PTAT current (MSS into the diode MSN) sets the sense line ns. The detector node x
is pulled down by MSD on ns and pulled up by MW from the PTAT line and by MWY, a weak chain from VDD.
While the PTAT loop sits at zero current, x is high and MSU, a follower from VDD through MSW, lifts
g6 until M6 pulls pgp down. Once the sense current outgrows the two pull-ups, x falls near VSS and
MSU is cut off. At every operating point of the study MSU carries less than 1e-20 of
I_ref, and MWY's 0.17 uA at tt and 27 C is the start-up's whole share of the supply.

MW takes its source from pgp rather than from VDD, for two reasons. Its pull-up fades as pgp falls,
so the start-up stops lifting g6 as the loop comes up, and the peak of I_ref stays under 3.5 times its
final value in every case of the study. Its gate is one small unit, so a fast VDD rise does not
pump ns through it. MWY keeps x high when pgp itself hangs below VDD with no PTAT current, which a
slow VDD rise at ss and -40 C produced without it in an earlier draft.

The patch tests/faults/startup_removed.patch removes MSU from a copy of the part list. From the
zero-current state the patched reference ends the 20 us window at under a fifth of its operating
value at every condition of the study, so the startup row fails, as the table at the end shows.

## Power-down

With PD high, SPP and SPC hold pgp and pgc at VDD, and SG6, ST1, SGA, SGB, SNR and SNS hold g6, the
amplifier tail, both level-shift diodes, nref and ns at VSS. MSW opens MSU's supply, and x is pulled to
VDD with no path to VSS. Every MiM capacitor is then held at zero volts, and no DC path from VDD
remains. The local inverter MIP and MIN makes PD's inverse for the pMOS switches. Without SGA, g1a
floats with PD high, and MN2 can conduct from VDD through MDC and R2.

## Decoupling

The PTAT line pgp is inside the loop, and its gate capacitance already couples it to VDD. A MiM from
pgp to VDD slows the loop's second pole, and the table Decoupling shows that 5 x 5 um costs up to 0.5
us of the wake-up budget at ss, so pgp gets none. The V_BE/R line pgc lies outside every loop and
takes 10 x 10 um. The sink line nref takes no MiM, for the reasons below.

## Sink line

The four sink outputs mirror the sum branch: MSP and MSC put one unit of each gate line, about
0.5 uA, into the diode MNR (two units), and each sink output takes four units on nref. SNR holds nref
at VSS in PD, so on a wake the sum branch must first charge nref to a V_GS of about 1.0 V, and the
line then follows the gate lines with a time constant of its capacitance over MNR's g_m.

As first drawn, nref carried a 20 x 20 um MiM, about 0.8 pF at the kit's 2 fF/um2, beside the gates
of its 18 units. Waking from the PD-high state (case pd) at ss -40 C, ss 125 C and ff with high res
at -40 C, the three conditions with the least margin, the sunk outputs then came within 0.071% of
their value only after 4.9 to 5.7 us, against the 2.3 us of the wake-up budget's first two lines.
We tried these changes at the same conditions (table Decoupling):

| attempt | change | slowest output within 0.071%, us | result |
|---|---|---|---|
| as drawn | 20 x 20 um MiM on nref | 5.05, 5.67 and 4.90 | missed |
| 1 | MiM of 10 x 10 um | 2.46, 2.71 and 2.20 | missed |
| 2 | no MiM, and the sum branch doubled (two units of each gate line into four units of MNR) | 2.20, 2.32 and 2.39 | missed |
| 3 | MiM of 5 x 5 um | 2.20, 2.15 and 2.29 | met |
| 4, kept | no MiM | 2.18, 2.14 and 2.28 | met |

Doubling the sum branch raises MNR's g_m, but the second units of MSP and MSC load pgp and pgc, so the
sourced outputs themselves slow down (ISRV_P at ss 125 C in the table). It would also add 0.5 uA to
the reference's own current by hand, past its 5 uA line (4.914 uA at tt and 27 C as drawn). We did not
hold nref at a level other than VSS in PD, because a bias level with PD high needs a DC path from VDD.
A driver for the line would put its own offset in series with every sink output.

We keep no MiM on nref. Its decoupling is the gate capacitance of its own 18 units, about 0.31 pF at
tt and 27 C (17.4 fF a unit in the operating point). What a MiM would buy is a smaller disturbance
when the drain of one sink output moves, because the drain couples onto the shared line through its
overlap capacitance. The table A step on a sink output drops the far end of ISRV_N by 1 V in 20 ns.
Without a MiM the other sink outputs move by 2.4 to 3.5% and are back within 0.071% in 0.29 to 0.38
us. A 20 x 20 um MiM cuts the excursion to under 1% but stretches the recovery to 0.70 to 0.92 us, and
a 5 x 5 um MiM trims the excursion by a sixth for 0.03 to 0.05 us more. Only the recovery counts
against the wake-up budget, so the line is fastest bare. By hand, the four units' overlap of 1.2 fF
over the line's 0.31 pF, times g_m / I_D of 8.4 /V, gives 3.1%, and the time constant of 0.31 pF over
MNR's 4.2 uS is 75 ns, which brings 3.1% within 0.071% in 0.29 us (table Hand check, against 2.9% and
0.30 us simulated).

The step shows what the followers and the servo must respect. The wake-up budget gives VM 0.4 us to
recover after VCM lands, and a 1 V step on a sink output's drain alone costs the other sink outputs
0.3 to 0.4 us. The servo's class-AB output stage should therefore not swing the drain of the sink
output that biases it, or it should take its bias from a line of its own.

## Results

The tables below are written by `make reference-study`, which runs one ngspice process a core on the
xschem netlist with the models that signoff loads. Its decks use `.option reltol=1e-5`, because at
the default tolerance the operating point resolves the high-gain node g6 only to a few mV, and I_ref
then jumped from one point of a temperature sweep to the next. The ref and startup benches of the top
schematic will need the same option. The start-up decks integrate with Gear's method, because with
the trapezoidal rule a run with no event drifted by more than the 0.071% band. The study fails if the
run with no event (case steady) moves by more than a tenth of that band.

- **Hand check.** At tt and 27 C the PTAT branch is within 1% of V_T ln 8 / R1 and the V_BE/R branch
  within 1% of V_EB / R2, with R1 and R2 from probes of the same units and V_EB from Q1's emitter.
  The PTAT branch rises and the V_BE/R branch falls from -40 to 125 C at every corner.
- **Current budget.** The reference's own VDD current, the outputs left out, is within its 5 uA line
  at tt and 27 C, and about 6.3 uA at ff and 125 C, where the budget is checked.
- **Drift.** The source and sink outputs drift by 0.9 to 1.7%, against the stretch limit of 5% and
  our goal of 2%. The drift is largest at ss.
- **Start-up.** The start-up and wake tables record all eight outputs, and each figure of a case is
  that of its worst output: the least end ratio, the longest settling time and the largest peak,
  each output against its own operating value. Every output of every case ends its 20 us window at
  the operating value. Case zero starts from pgp held at VDD and g6 at VSS (the PTAT loop's
  zero-current state), zero_detector_low adds x held at VSS, vbe_off holds pgc at VDD and R2 at VSS
  with the PTAT loop running, pd wakes from the PD-high operating point, and the ramp cases raise VDD
  with PD low, with t0 where VDD reaches 99%.
- **Wake-up budget.** The wake-up budget gives the reference 0.8 us to come up and 1.5 us more to
  settle, 2.3 us in all. Every output settles within 0.16% in 2.20 us or less, and within the 0.071%
  that the Balanced-pair study asks of a bias current in 2.28 us or less, at ff and at the crossings
  as well. The slowest case is pd at ff with high res and -40 C. A sunk output settles last in almost
  every case, and without mismatch the four are alike, so the tables name the first of them by name,
  ISRV_N. The start-up overshoots, so the last exit from a 10% band comes at up to 1.46 us, later than
  the first line's 0.8 us. Only the sum of the two lines holds, with 0.02 to 0.1 us to spare.
- **Power-down.** The VDD current with PD high is well under 1 nA at tt, 27 C and at ff, 125 C.
- **Mismatch.** With signoff's 40 seeds the source output has a sigma of about 4% and the PTAT branch
  of 6 to 11%, mostly from the amplifier's offset, which V_T ln 8 (54 mV at 27 C) turns into current.
  The sink output's sigma is 5.5 to 6.9%, because the mismatch of MNR and each sink output adds its
  own share. Every seed starts from the zero-current state. The slowest seed, whose PTAT branch sits
  far below the mean, brings every output within 0.16% in 2.55 us and within 0.071% in 2.87 us at ss,
  -40 C, past the 2.3 us of the budget's two lines. Larger input devices and loads in the amplifier
  lower the offset but add capacitance at g6 and d1, and in a scan outside the study they slowed
  every wake past the budget, so they stay as drawn. Each instance of the netlist takes its mismatch
  draws in turn, and the MiM on nref took some of its own, so with it gone the same seeds give a
  different sample (the source output's sigma at tt and 27 C reads 4.23% where it read 4.10% with
  the MiM in place).

## Not yet covered

- No row of the specification limits I_ref's spread, and the wake-up budget is met at the corners
  but not by every mismatch seed (section Results).
- The margin of every output to the 2.3 us line is 0.02 us at ff with high res and -40 C, so the
  wiring capacitance of pgp and nref after layout is what decides it.
- The ramp of 100 us, zero_detector_low and vbe_off run at tt, 27 C and at ss only.
- The layout is not drawn. Q1 and Q8 are the units of the pnp array cell outrig_pnp_e3p40_1to8.

<!-- begin reference: written by python -m outrig.study.reference --write -->
Written by `make reference-study` on commit db69798.

### Devices

| device | kind | role | unit, um | units | tt, 27 C, uA a unit |
|---|---|---|---|---|---|
| MP1 | pmos | PTAT source, single pnp | 1/8 | 4 | 0.243 |
| MP2 | pmos | PTAT source, eight pnp units | 1/8 | 4 | 0.243 |
| MN1A | nmos | level shift, gate of the V_BE/R follower | 4/4 | 1 | 0.972 |
| MN1B | nmos | level shift, balances MP2 with MP1 | 4/4 | 1 | 0.972 |
| R1 | res | dV_BE resistor | 1.41 x 59 | 1 x 4 in series |  |
| Q1 | pnp | single pnp unit, centre of the array | 3.40 um emitter | 1 |  |
| Q8 | pnp | eight pnp units round it | 3.40 um emitter | 8 |  |
| MT1 | pmos | amplifier tail | 1/8 | 1 | 0.244 |
| MA1 | pmos | amplifier input, single pnp side | 10/2 | 1 | 0.122 |
| MA2 | pmos | amplifier input, eight-unit side | 10/2 | 1 | 0.122 |
| ML1 | nmos | amplifier load, diode | 1/8 | 1 | 0.122 |
| ML2 | nmos | amplifier load | 1/8 | 1 | 0.122 |
| M6 | nmos | second stage | 1/8 | 4 | 0.242 |
| MD | pmos | diode of the PTAT gate line | 1/8 | 4 | 0.242 |
| CC | cap | compensation | 8 x 8 um | 1 |  |
| MN2 | nmos | V_BE/R follower | 4/4 | 1 | 0.975 |
| R2 | res | V_BE/R resistor | 0.35 x 86.5 | 1 x 8 in series |  |
| MDC | pmos | diode of the V_BE/R gate line | 1/8 | 4 | 0.244 |
| CPC | cap | decoupling of the V_BE/R gate line | 10 x 10 um | 1 |  |
| MSP | pmos | PTAT share of the sum | 1/8 | 1 | 0.247 |
| MSC | pmos | V_BE/R share of the sum | 1/8 | 1 | 0.248 |
| MNR | nmos | diode of the sink gate line | 1/8 | 2 | 0.247 |
| MSS | pmos | PTAT sense | 0.42/8 | 1 | 0.123 |
| MSN | nmos | PTAT sense, diode | 0.42/8 | 1 | 0.123 |
| MSD | nmos | detector pull-down | 0.42/8 | 4 | 0.041 |
| MW | pmos | detector pull-up from the PTAT line | 0.42/8 | 1 | 0.000 |
| MWY | pmos | detector pull-up from VDD, weak | 0.42/20 | 1 x 5 in series | 0.166 |
| MSW | pmos | start-up supply switch | 0.42/0.5 | 1 | 0.000 |
| MSU | nmos | start-up device, lifts g6 | 0.42/20 | 1 | 0.000 |
| MIP | pmos | PD inverter | 1/0.5 | 1 | 0.000 |
| MIN | nmos | PD inverter | 0.42/0.5 | 1 | 0.000 |
| SPP | pmos | holds the PTAT gate line at VDD | 0.42/0.5 | 1 | 0.000 |
| SPC | pmos | holds the V_BE/R gate line at VDD | 0.42/0.5 | 1 | 0.000 |
| SG6 | nmos | holds g6 at VSS | 0.42/0.5 | 1 | 0.000 |
| SGA | nmos | holds the V_BE/R follower's gate at VSS | 0.42/0.5 | 1 | 0.000 |
| SGB | nmos | holds g1b at VSS, as g1a | 0.42/0.5 | 1 | 0.000 |
| ST1 | nmos | holds the amplifier tail at VSS | 0.42/0.5 | 1 | 0.000 |
| SNR | nmos | holds the sink gate line at VSS | 0.42/0.5 | 1 | 0.000 |
| SNS | nmos | holds the sense line at VSS | 0.42/0.5 | 1 | 0.000 |
| MO_IVM_P_P | pmos | main VM follower, drain of the follower device, PTAT share | 1/8 | 2 | 0.247 |
| MO_IVM_P_C | pmos | main VM follower, drain of the follower device, V_BE/R share | 1/8 | 2 | 0.248 |
| MO_IVM_N | nmos | main VM follower, replica of n1 | 1/8 | 4 | 0.250 |
| MO_IVMS_P_P | pmos | servo replica's VM follower, drain of the follower device, PTAT share | 1/8 | 2 | 0.247 |
| MO_IVMS_P_C | pmos | servo replica's VM follower, drain of the follower device, V_BE/R share | 1/8 | 2 | 0.248 |
| MO_IVMS_N | nmos | servo replica's VM follower, replica of n1 | 1/8 | 4 | 0.250 |
| MO_IVMO_P_P | pmos | OUTREF replica's VM follower, drain of the follower device, PTAT share | 1/8 | 2 | 0.247 |
| MO_IVMO_P_C | pmos | OUTREF replica's VM follower, drain of the follower device, V_BE/R share | 1/8 | 2 | 0.248 |
| MO_IVMO_N | nmos | OUTREF replica's VM follower, replica of n1 | 1/8 | 4 | 0.250 |
| MO_ISRV_P_P | pmos | servo amplifier, input stage, PTAT share | 1/8 | 2 | 0.247 |
| MO_ISRV_P_C | pmos | servo amplifier, input stage, V_BE/R share | 1/8 | 2 | 0.248 |
| MO_ISRV_N | nmos | servo amplifier, class-AB output stage | 1/8 | 4 | 0.250 |

### Outputs

| pin | direction | feeds | tt, 27 C, uA | ss, 27 C, uA | ff, 27 C, uA |
|---|---|---|---|---|---|
| IVM_P | source | main VM follower, drain of the follower device | 0.989 | 0.888 | 1.136 |
| IVM_N | sink | main VM follower, replica of n1 | 0.998 | 0.895 | 1.146 |
| IVMS_P | source | servo replica's VM follower, drain of the follower device | 0.989 | 0.888 | 1.136 |
| IVMS_N | sink | servo replica's VM follower, replica of n1 | 0.998 | 0.895 | 1.146 |
| IVMO_P | source | OUTREF replica's VM follower, drain of the follower device | 0.989 | 0.888 | 1.136 |
| IVMO_N | sink | OUTREF replica's VM follower, replica of n1 | 0.998 | 0.895 | 1.146 |
| ISRV_P | source | servo amplifier, input stage | 0.989 | 0.888 | 1.136 |
| ISRV_N | sink | servo amplifier, class-AB output stage | 0.998 | 0.895 | 1.146 |

### Hand check

| figure at tt, 27 C | by hand | simulated | error |
|---|---|---|---|
| PTAT branch, V_T ln 8 / R1, uA | 0.970 | 0.972 | +0.2% |
| V_BE/R branch, V_EB / R2, uA | 0.975 | 0.975 | -0.0% |
| source output, uA | 0.972 | 0.989 | +1.7% |
| excursion of the other sink outputs for a 1 V step on ISRV_N, % | 3.140 | 2.941 | -6.3% |
| its recovery within 0.071%, us | 0.285 | 0.301 | +5.7% |

| corner | PTAT branch, -40 C to 125 C, uA | V_BE/R branch, -40 C to 125 C, uA |
|---|---|---|
| tt | 0.777 to 1.213 | 1.153 to 0.719 |
| ss | 0.688 to 1.075 | 1.047 to 0.651 |
| ff | 0.903 to 1.409 | 1.306 to 0.818 |

### Operating points

| point | source output, uA | sink output, uA | own VDD current, uA | PTAT branch, uA | V_BE/R branch, uA | MSU over the source output | least saturation margin, V (device) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.985 | 0.992 | 4.452 | 0.777 | 1.153 | 1.5e-33 | 0.805 (MA2) |
| tt, 27 C | 0.989 | 0.998 | 4.914 | 0.972 | 0.975 | 1.7e-31 | 0.587 (MA2) |
| tt, 125 C | 0.977 | 0.988 | 5.450 | 1.213 | 0.719 | 1.6e-23 | 0.260 (MA2) |
| ss, -40 C | 0.886 | 0.892 | 3.973 | 0.688 | 1.047 | 1.4e-33 | 0.824 (MA2) |
| ss, 27 C | 0.888 | 0.895 | 4.375 | 0.861 | 0.885 | 9.2e-32 | 0.607 (MA2) |
| ss, 125 C | 0.873 | 0.883 | 4.843 | 1.075 | 0.651 | 7.7e-24 | 0.282 (MA2) |
| ff, -40 C | 1.127 | 1.136 | 5.132 | 0.903 | 1.306 | 1.5e-33 | 0.784 (MA2) |
| ff, 27 C | 1.136 | 1.146 | 5.679 | 1.130 | 1.106 | 3.0e-31 | 0.563 (MA2) |
| ff, 125 C | 1.126 | 1.139 | 6.312 | 1.409 | 0.818 | 3.2e-23 | 0.234 (MA2) |
| ss, res low, -40 C | 1.176 | 1.183 | 5.234 | 0.917 | 1.394 | 1.1e-33 | 0.807 (MA2) |
| ss, res low, 27 C | 1.180 | 1.189 | 5.781 | 1.147 | 1.180 | 2.5e-32 | 0.583 (MA2) |
| ss, res low, 125 C | 1.165 | 1.176 | 6.412 | 1.433 | 0.873 | 7.1e-25 | 0.246 (MA2) |
| ff, res high, -40 C | 0.849 | 0.857 | 3.907 | 0.678 | 0.981 | 1.9e-33 | 0.799 (MA2) |
| ff, res high, 27 C | 0.854 | 0.863 | 4.309 | 0.848 | 0.829 | 1.1e-30 | 0.586 (MA2) |
| ff, res high, 125 C | 0.845 | 0.855 | 4.780 | 1.058 | 0.610 | 4.9e-22 | 0.271 (MA2) |

### Headroom

At ss and -40 C (pnp_05v5 V_EB 0.80 V, nMOS 10/15 V_GS 1.04 V, pMOS 16/9 V_SG 1.32 V), a plain stack of a pMOS mirror, an nMOS pair and the pnp units leaves 0.14 V of the 3.3 V supply.

| device | role | margin at ss, -40 C, V | margin at ff, 125 C, V |
|---|---|---|---|
| MP1 | PTAT source, single pnp | 1.019 | 1.371 |
| MP2 | PTAT source, eight pnp units | 1.019 | 1.372 |
| MN1A | level shift, gate of the V_BE/R follower | 1.167 | 0.821 |
| MN1B | level shift, balances MP2 with MP1 | 1.167 | 0.821 |
| MT1 | amplifier tail | 1.162 | 1.628 |
| MA1 | amplifier input, single pnp side | 0.875 | 0.332 |
| MA2 | amplifier input, eight-unit side | 0.824 | 0.234 |
| ML1 | amplifier load, diode | 0.912 | 0.661 |
| ML2 | amplifier load | 0.963 | 0.759 |
| M6 | second stage | 1.831 | 1.833 |
| MD | diode of the PTAT gate line | 1.127 | 0.799 |
| MN2 | V_BE/R follower | 0.998 | 1.506 |
| MDC | diode of the V_BE/R gate line | 1.141 | 0.776 |
| MSP | PTAT share of the sum | 2.003 | 1.968 |
| MSC | V_BE/R share of the sum | 1.954 | 2.064 |
| MNR | diode of the sink gate line | 0.940 | 0.685 |
| MSS | PTAT sense | 1.986 | 1.931 |
| MSN | PTAT sense, diode | 0.932 | 0.666 |
| MO_IVM_P_P | main VM follower, drain of the follower device, PTAT share | 2.081 | 1.878 |
| MO_IVM_P_C | main VM follower, drain of the follower device, V_BE/R share | 2.032 | 1.973 |
| MO_IVM_N | main VM follower, replica of n1 | 1.862 | 1.776 |
| MO_IVMS_P_P | servo replica's VM follower, drain of the follower device, PTAT share | 2.081 | 1.878 |
| MO_IVMS_P_C | servo replica's VM follower, drain of the follower device, V_BE/R share | 2.032 | 1.973 |
| MO_IVMS_N | servo replica's VM follower, replica of n1 | 1.862 | 1.776 |
| MO_IVMO_P_P | OUTREF replica's VM follower, drain of the follower device, PTAT share | 2.081 | 1.878 |
| MO_IVMO_P_C | OUTREF replica's VM follower, drain of the follower device, V_BE/R share | 2.032 | 1.973 |
| MO_IVMO_N | OUTREF replica's VM follower, replica of n1 | 1.862 | 1.776 |
| MO_ISRV_P_P | servo amplifier, input stage, PTAT share | 2.081 | 1.878 |
| MO_ISRV_P_C | servo amplifier, input stage, V_BE/R share | 2.032 | 1.973 |
| MO_ISRV_N | servo amplifier, class-AB output stage | 1.862 | 1.776 |

### Temperature drift

| corner | source output at 27 C, uA | drift of the source output | sink output at 27 C, uA | drift of the sink output |
|---|---|---|---|---|
| tt | 0.989 | 1.22% | 0.998 | 1.02% |
| ss | 0.888 | 1.65% | 0.895 | 1.38% |
| ff | 1.136 | 0.86% | 1.146 | 1.00% |

### Start-up and wake

| case | point | source output, uA | sink output, uA | least end of window over its value | within 10%, us | within 0.16%, us | within 0.071%, us | last output within 0.071% | largest peak over the value |
|---|---|---|---|---|---|---|---|---|---|
| steady | tt, 27 C | 0.989 | 0.998 | 1.0000 | 0.00 | 0.00 | 0.00 | none | 1.00 |
| steady | ss, -40 C | 0.886 | 0.892 | 1.0000 | 0.00 | 0.00 | 0.00 | none | 1.00 |
| steady | ss, 125 C | 0.873 | 0.883 | 1.0000 | 0.00 | 0.00 | 0.00 | none | 1.00 |
| pd | tt, 27 C | 0.989 | 0.998 | 1.0000 | 1.23 | 1.86 | 2.20 | ISRV_N | 1.86 |
| pd | ss, -40 C | 0.886 | 0.892 | 1.0000 | 1.36 | 2.11 | 2.18 | ISRV_N | 1.70 |
| pd | ss, 125 C | 0.873 | 0.883 | 1.0000 | 1.32 | 2.07 | 2.14 | ISRV_N | 1.57 |
| zero | tt, 27 C | 0.989 | 0.998 | 1.0000 | 1.10 | 1.75 | 2.08 | ISRV_N | 2.23 |
| zero | ss, -40 C | 0.886 | 0.892 | 1.0000 | 1.28 | 2.04 | 2.11 | ISRV_N | 2.60 |
| zero | ss, 125 C | 0.873 | 0.883 | 1.0000 | 1.28 | 2.08 | 2.14 | ISRV_N | 1.56 |
| zero_detector_low | tt, 27 C | 0.989 | 0.998 | 1.0000 | 1.09 | 1.77 | 2.07 | ISRV_N | 1.92 |
| zero_detector_low | ss, -40 C | 0.886 | 0.892 | 1.0000 | 1.16 | 1.96 | 2.04 | ISRV_N | 1.99 |
| zero_detector_low | ss, 125 C | 0.873 | 0.883 | 1.0000 | 1.36 | 2.17 | 2.25 | ISRV_N | 1.41 |
| vbe_off | tt, 27 C | 0.989 | 0.998 | 1.0000 | 0.53 | 0.91 | 0.98 | ISRV_N | 1.00 |
| vbe_off | ss, -40 C | 0.886 | 0.892 | 1.0000 | 0.57 | 0.92 | 0.99 | ISRV_N | 1.00 |
| vbe_off | ss, 125 C | 0.873 | 0.883 | 1.0000 | 0.74 | 1.28 | 1.37 | ISRV_N | 1.00 |
| ramp_1us | tt, 27 C | 0.989 | 0.998 | 1.0000 | 1.16 | 1.81 | 2.07 | ISRV_N | 1.24 |
| ramp_1us | ss, -40 C | 0.886 | 0.892 | 1.0000 | 1.42 | 2.15 | 2.24 | ISRV_N | 1.17 |
| ramp_1us | ss, 125 C | 0.873 | 0.883 | 1.0000 | 1.31 | 2.10 | 2.19 | ISRV_N | 1.19 |
| ramp_100us | tt, 27 C | 0.989 | 0.998 | 1.0000 | 0.00 | 0.00 | 1.14 | ISRV_N | 1.00 |
| ramp_100us | ss, -40 C | 0.886 | 0.892 | 1.0000 | 0.00 | 0.00 | 1.15 | ISRV_N | 1.00 |
| ramp_100us | ss, 125 C | 0.873 | 0.883 | 1.0000 | 0.00 | 0.00 | 1.22 | ISRV_N | 1.00 |

The least ratio is 1.0000, case pd at ss, 125 C, against the startup row's 0.95 (met). The last output to settle within 0.071% is ISRV_N, case zero_detector_low at ss, 125 C, in 2.25 us, against the 2.3 us of the budget's first two lines (met).

### Start-up at ff and at the crossings

| case | point | source output, uA | sink output, uA | least end of window over its value | within 10%, us | within 0.16%, us | within 0.071%, us | last output within 0.071% | largest peak over the value |
|---|---|---|---|---|---|---|---|---|---|
| pd | ff, -40 C | 1.127 | 1.136 | 1.0000 | 1.29 | 1.95 | 2.14 | ISRV_N | 2.01 |
| pd | ff, 125 C | 1.126 | 1.139 | 1.0000 | 0.97 | 1.55 | 1.83 | ISRV_N | 1.40 |
| pd | ss, res low, -40 C | 1.176 | 1.183 | 1.0000 | 1.17 | 1.74 | 2.06 | ISRV_N | 1.41 |
| pd | ss, res low, 125 C | 1.165 | 1.176 | 1.0000 | 1.11 | 1.88 | 2.06 | ISRV_N | 1.29 |
| pd | ff, res high, -40 C | 0.849 | 0.857 | 1.0000 | 1.46 | 2.20 | 2.28 | ISRV_N | 2.51 |
| pd | ff, res high, 125 C | 0.845 | 0.855 | 1.0000 | 1.17 | 1.76 | 1.98 | ISRV_N | 1.83 |
| zero | ff, -40 C | 1.127 | 1.136 | 1.0000 | 1.26 | 1.91 | 2.10 | ISRV_N | 2.92 |
| zero | ff, 125 C | 1.126 | 1.139 | 1.0000 | 0.96 | 1.56 | 1.84 | ISRV_N | 1.44 |
| zero | ss, res low, -40 C | 1.176 | 1.183 | 1.0000 | 1.10 | 1.68 | 1.99 | ISRV_N | 2.29 |
| zero | ss, res low, 125 C | 1.165 | 1.176 | 1.0000 | 1.09 | 1.88 | 2.06 | ISRV_N | 1.38 |
| zero | ff, res high, -40 C | 0.849 | 0.857 | 1.0000 | 1.40 | 2.13 | 2.20 | ISRV_N | 3.41 |
| zero | ff, res high, 125 C | 0.845 | 0.855 | 1.0000 | 1.15 | 1.76 | 1.99 | ISRV_N | 1.84 |
| ramp_1us | ff, -40 C | 1.127 | 1.136 | 1.0000 | 0.99 | 1.55 | 1.84 | ISRV_N | 1.33 |
| ramp_1us | ff, 125 C | 1.126 | 1.139 | 1.0000 | 0.89 | 1.51 | 1.71 | ISRV_P | 1.29 |
| ramp_1us | ss, res low, -40 C | 1.176 | 1.183 | 1.0000 | 1.23 | 1.84 | 2.11 | ISRV_N | 1.36 |
| ramp_1us | ss, res low, 125 C | 1.165 | 1.176 | 1.0000 | 1.10 | 1.79 | 2.08 | ISRV_N | 1.22 |
| ramp_1us | ff, res high, -40 C | 0.849 | 0.857 | 1.0000 | 1.17 | 1.87 | 1.94 | ISRV_N | 1.54 |
| ramp_1us | ff, res high, 125 C | 0.845 | 0.855 | 1.0000 | 1.05 | 1.60 | 1.84 | ISRV_N | 1.41 |

The least ratio is 1.0000, case pd at ss, res low, -40 C, against the startup row's 0.95 (met). The last output to settle within 0.071% is ISRV_N, case pd at ff, res high, -40 C, in 2.28 us, against the 2.3 us of the budget's first two lines (met).

### Decoupling

| variant | PTAT line MiM, um | V_BE/R line MiM, um | sink line MiM, um | sum branch, units a line | within 0.16% at ss, -40 C, us | within 0.071%, us (last output) | within 0.16% at ss, 125 C, us | within 0.071%, us (last output) | within 0.16% at ff, res high, -40 C, us | within 0.071%, us (last output) |
|---|---|---|---|---|---|---|---|---|---|---|
| drawn | none | 10 x 10 | none | 1 | 2.11 | 2.18 (ISRV_N) | 2.07 | 2.14 (ISRV_N) | 2.20 | 2.28 (ISRV_N) |
| PTAT line 5 x 5 | 5 x 5 | 10 x 10 | none | 1 | 2.36 | 2.69 (ISRV_N) | 2.21 | 2.62 (ISRV_N) | 2.12 | 2.18 (ISRV_N) |
| PTAT line 10 x 10 | 10 x 10 | 10 x 10 | none | 1 | 3.57 | 3.74 (ISRV_N) | 3.00 | 3.10 (ISRV_N) | 3.04 | 3.46 (ISRV_N) |
| V_BE/R line 15 x 15 | none | 15 x 15 | none | 1 | 2.11 | 2.18 (ISRV_N) | 2.47 | 2.62 (ISRV_N) | 2.21 | 2.28 (ISRV_N) |
| V_BE/R line 20 x 20 | none | 20 x 20 | none | 1 | 2.67 | 2.81 (ISRV_N) | 3.63 | 3.87 (ISRV_N) | 2.55 | 2.70 (ISRV_N) |
| sink line 5 x 5 | none | 10 x 10 | 5 x 5 | 1 | 2.13 | 2.20 (ISRV_N) | 2.07 | 2.15 (ISRV_N) | 2.22 | 2.29 (ISRV_N) |
| sink line 10 x 10 | none | 10 x 10 | 10 x 10 | 1 | 2.31 | 2.46 (ISRV_N) | 2.56 | 2.71 (ISRV_N) | 2.13 | 2.20 (ISRV_P) |
| sink line 20 x 20 | none | 10 x 10 | 20 x 20 | 1 | 4.83 | 5.05 (ISRV_N) | 5.34 | 5.67 (ISRV_N) | 4.69 | 4.90 (ISRV_N) |
| sum branch doubled | none | 10 x 10 | none | 2 | 2.14 | 2.20 (ISRV_N) | 2.07 | 2.32 (ISRV_P) | 2.31 | 2.39 (ISRV_N) |

### A step on a sink output

| variant | sink line MiM, um | largest excursion at tt, 27 C | within 0.071%, us | largest excursion at ss, -40 C | within 0.071%, us | largest excursion at ss, 125 C | within 0.071%, us |
|---|---|---|---|---|---|---|---|
| drawn | none | 2.94% | 0.30 | 3.46% | 0.29 | 2.42% | 0.38 |
| sink line 5 x 5 | 5 x 5 | 2.55% | 0.34 | 2.95% | 0.32 | 2.04% | 0.43 |
| sink line 20 x 20 | 20 x 20 | 0.88% | 0.70 | 0.97% | 0.71 | 0.64% | 0.92 |

### Mismatch

| point | source output, mean, uA | sigma | sink output, mean, uA | sigma | PTAT branch, sigma | least start-up ratio (seed) | longest time within 0.16%, us (seed) | longest time within 0.071%, us (seed, output) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.983 | 4.23% | 0.989 | 6.10% | 7.96% | 1.0000 (17) | 2.23 (15) | 2.32 (15, IVM_N) |
| ss, -40 C | 0.879 | 4.57% | 0.883 | 6.87% | 10.94% | 1.0000 (40) | 2.55 (15) | 2.87 (15, IVMO_P) |
| ss, 125 C | 0.868 | 3.93% | 0.876 | 5.49% | 5.88% | 1.0000 (39) | 2.35 (15) | 2.51 (15, IVM_N) |

### Power-down current

| point | VDD current with PD high, nA |
|---|---|
| tt, 27 C | 0.113 |
| ff, 125 C | 0.282 |

### Start-up device removed

| point | source output of the drawn reference, uA | least output at the end of the window over its value (output) | greatest |
|---|---|---|---|
| tt, 27 C | 0.989 | 0.026 (ISRV_P) | 0.027 |
| ss, -40 C | 0.886 | 0.17 (ISRV_P) | 0.17 |
| ss, 125 C | 0.873 | 2.8e-05 (IVM_P) | 4e-05 |
<!-- end reference -->
