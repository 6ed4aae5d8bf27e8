# Vertex study of the squarer core

This note looks at one core of the balanced pair on its own, before the pair and its bias exist. The
core is the xschem schematic outrig_squarer_core with the devices of the hand sizing (*Hand analysis
of the squarer core*, section Sizing), on the R_L of the sizing (four res_high_po units of
1.41 x 45.72 um, 43.2 kOhm). VM and the input level come from ideal sources in a study wrapper that is
never signed off. VM is held at the hand value for tt and 27 C at every point, because the followers
that will set it are not drawn yet. The models and corners are signoff's: tt, ss with res and cap
high, and ff with res and cap low, each at -40, 27 and 125 C.

## Figures

Each point has one DC run and five bench runs:

- **vertex**, the input level at which V(OUT) is largest. The level is swept in 1 mV steps over
  +-0.5 V about the hand value of VCM (2.514 V), and a polynomial of degree 6 is fitted over +-0.2 V.
- **null**, the level at which the fin term of V(OUT) vanishes for a 0.2 V peak sine, taken from the
  DC curve. This is the term in phase with the input. The column "null by hand" is
  -(3/8) (b3/b2) A^2, the first-order shift of the null from the vertex for a cubic term b3.
- **b3/b2**, from the same polynomial, expanded about the vertex.
- **M4 = M5**, the level at which M4 and M5 carry equal currents. This is the paper's a1 = a2, the
  point the replica servo holds, since it compares the two currents.
- **servo null**, the level at which a static replica pair at VCM + d and VCM - d would give equal
  outputs, for d = 0.17 V (design review finding R12).
- **lin_dbc**, from the harm bench (0.2 V peak at 100 kHz, the second of two whole cycles after the
  operating point) with the input level set to each of these levels. Its fin term is also given in
  two parts, in phase with the input's sine and in quadrature with it.
- **k and squaring error**, from the square bench with the input level at the null.

## Results

<!-- begin vertex: written by python -m outrig.study.vertex --write -->
VM is held at 0.6824 V. Shifts are taken from the vertex, in mV.

| point | vertex, V | null | null by hand | b3/b2, 1/V | M4 = M5 | servo null, d = 0.17 V | k at null, V/V^2 | squaring error at null, % |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.4920 | +0.52 | +0.43 | -0.029 | -18.4 | +0.49 | 0.855 | 1.75 |
| tt, 27 C | 2.5241 | -0.31 | -0.34 | +0.023 | -9.7 | -0.30 | 0.535 | 0.34 |
| tt, 125 C | 2.5573 | -0.16 | -0.19 | +0.013 | +29.5 | -0.16 | 0.307 | 0.10 |
| ss, -40 C | 2.4695 | +0.98 | +0.93 | -0.062 | -16.2 | +0.94 | 0.930 | 2.82 |
| ss, 27 C | 2.5003 | -0.15 | -0.17 | +0.012 | -9.1 | -0.15 | 0.600 | 0.28 |
| ss, 125 C | 2.5335 | -0.07 | -0.10 | +0.006 | +27.0 | -0.07 | 0.346 | 0.03 |
| ff, -40 C | 2.5149 | +0.13 | +0.04 | -0.003 | -20.5 | +0.12 | 0.748 | 0.81 |
| ff, 27 C | 2.5483 | -0.45 | -0.48 | +0.032 | -10.6 | -0.44 | 0.461 | 0.47 |
| ff, 125 C | 2.5815 | -0.24 | -0.28 | +0.019 | +31.6 | -0.24 | 0.264 | 0.17 |

| point | lin_dbc at vertex | at null | at M4 = M5 | at servo null | fin in phase at vertex, mV | same from the DC curve, mV | fin in phase at null, mV | fin in quadrature at null, mV | 2fin at null, mV |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | -26.5 | -26.7 | -8.4 | -26.7 | +0.1367 | +0.1785 | -0.0414 | -0.7935 | 17.14 |
| tt, 27 C | -25.1 | -25.1 | -14.1 | -25.1 | -0.0914 | -0.0659 | -0.0256 | -0.5891 | 10.65 |
| tt, 125 C | -22.2 | -22.2 | -4.4 | -22.2 | -0.0384 | -0.0201 | -0.0183 | -0.4706 | 6.10 |
| ss, -40 C | -24.9 | -25.5 | -9.2 | -25.5 | +0.2992 | +0.3653 | -0.0653 | -0.9960 | 18.73 |
| ss, 27 C | -25.0 | -25.0 | -14.5 | -25.0 | -0.0690 | -0.0359 | -0.0333 | -0.6716 | 11.94 |
| ss, 125 C | -22.5 | -22.5 | -5.2 | -22.5 | -0.0324 | -0.0100 | -0.0224 | -0.5178 | 6.88 |
| ff, -40 C | -27.3 | -27.4 | -7.6 | -27.4 | +0.0122 | +0.0395 | -0.0273 | -0.6398 | 14.94 |
| ff, 27 C | -25.0 | -25.1 | -13.5 | -25.1 | -0.1016 | -0.0825 | -0.0192 | -0.5084 | 9.19 |
| ff, 125 C | -22.0 | -22.0 | -3.8 | -22.0 | -0.0404 | -0.0258 | -0.0146 | -0.4173 | 5.25 |
<!-- end vertex -->

## Findings

- The null lies within 1 mV of the vertex at every point, because the cubic term is small in this
  sizing (b3/b2 from -0.062 to +0.032 per volt). The first-order hand shift -(3/8) (b3/b2) A^2 agrees
  with the simulated null within 0.09 mV.
- The static replica pair with d = 0.17 V would find the null within 0.04 mV at every point, which is
  what finding R12 chose d for. The plan has since replaced that servo with the balanced pair, whose
  linear term cancels by symmetry (design review, T3).
- The level of equal M4 and M5 currents lies 9 to 21 mV below the vertex at -40 and 27 C, and 27 to
  32 mV above it at 125 C, with VM held at its value for tt and 27 C. A single core held there reads
  -3.8 to -14.5 dBc. In the pair an error of VCM common to both cores drops out of the linear term,
  but the plan gives the servo about 30 mV, and ff at 125 C already lies at +31.6 mV. The pair study
  and the bias block must show this level again with VM from its follower, which tracks the
  thresholds.
- At 100 kHz the fin term of one core has a part in quadrature with the input, 0.42 to 1.00 mV at the
  null, against 0.015 to 0.065 mV left in phase. It does not move with the input level, so lin_dbc
  at the vertex, the null and the servo null agrees within 0.6 dB (-22.0 to -27.4 dBc), and no input level
  brings one core under -30 dBc at 100 kHz. The DC curve, which has no dynamics, has no such part. It
  comes from the two signal paths through n1 and n2, whose fin currents cancel in phase at the null
  but not in quadrature. In the balanced pair core B's fin term changes sign with vi, so the part in
  quadrature cancels too, to the extent that the two cores match.
- The small part in phase that the transient adds (the fin term at the null, and the difference
  between the two columns for the vertex) would move a null taken from the harm bench by 0.2 mV or
  less.
- One core's squaring error at its null is 0.03 to 2.82%, and is above 2% only at ss and -40 C, where
  M4 and M5 carry about 1 uA with VM held. The sizing for 0.25 V of overdrive at every corner belongs
  to the pair study (design review, T4). k of one core falls from 0.75 to 0.93 V/V^2 at -40 C to 0.26
  to 0.35 V/V^2 at 125 C with VM and R_L held. The plan expects the pair's k to fall to about
  0.6 V/V^2 at 125 C with VM from its follower, and the pair study measures it there.
- square.k at tt and 27 C is 0.535 V/V^2 against the hand value of 0.500 V/V^2 for one core on its own
  R_L (*Hand analysis of the squarer core*, section Hand against simulation). A unit test holds the two
  within 25%, and holds the harm bench's 2fin term within 3% of k A^2 / 2 from the square bench.

## Runs

The tables were written by `python -m outrig.study.vertex --write` on commit 3c6cabb. Each point's runs
are kept in build/study/vertex/POINT/ (for example build/study/vertex/ss_-40/), one folder a run,
each with its deck run.sp, its log run.log and its record:

| run | deck | input level |
|---|---|---|
| dc | benches/study/vertex_dc.sp | swept |
| harm_vertex, harm_null, harm_balance, harm_servo | benches/harm.sp | the vertex, the null, M4 = M5 and the servo null |
| square_null | benches/square.sp | the null |

The study runs the benches as signoff would, with the study wrapper in place of outrig_squarer. The
unit tests run the tt, 27 C point again and compare its two rows with the tables.
