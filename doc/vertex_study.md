# Vertex study of the squarer core

This note looks at one core of the balanced pair on its own, before the pair and its bias exist. The
core is the xschem schematic outrig_squarer_core with the devices of the hand sizing (*Hand analysis
of the squarer core*, section Sizing), on the R_L of the sizing (four res_high_po units of
1.41 x 87.4 um, 81.6 kOhm). VM and the input level come from ideal sources in a study wrapper that is
never signed off. VM is held at the hand value for tt and 27 C at every point, because the followers
that will set it are not drawn yet. The models and corners are signoff's: tt, ss with res and cap
high, and ff with res and cap low, each at -40, 27 and 125 C.

## Figures

Each point has one DC run and five bench runs:

- **vertex**, the input level at which V(OUT) is largest. The level is swept in 1 mV steps over
  +-0.5 V about the hand value of VCM (2.637 V), and a polynomial of degree 6 is fitted over +-0.2 V.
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
VM is held at 0.7080 V. Shifts are taken from the vertex, in mV.

| point | vertex, V | null | null by hand | b3/b2, 1/V | M4 = M5 | servo null, d = 0.17 V | k at null, V/V^2 | squaring error at null, % |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.4809 | +3.39 | +3.53 | -0.235 | +62.2 | +3.28 | 0.967 | 3.99 |
| tt, 27 C | 2.4827 | +2.63 | +2.64 | -0.176 | +152.8 | +2.53 | 0.607 | 3.70 |
| tt, 125 C | 2.4547 | +2.26 | +2.26 | -0.151 | +328.8 | +2.18 | 0.370 | 3.21 |
| ss, -40 C | 2.4665 | +3.21 | +3.50 | -0.234 | +42.8 | +3.13 | 1.082 | 3.62 |
| ss, 27 C | 2.4723 | +2.69 | +2.74 | -0.182 | +125.0 | +2.60 | 0.689 | 3.61 |
| ss, 125 C | 2.4501 | +2.32 | +2.33 | -0.155 | +291.1 | +2.24 | 0.420 | 3.26 |
| ff, -40 C | 2.4941 | +3.30 | +3.35 | -0.224 | +84.3 | +3.18 | 0.827 | 4.52 |
| ff, 27 C | 2.4924 | +2.50 | +2.50 | -0.167 | +182.1 | +2.41 | 0.518 | 3.63 |
| ff, 125 C | 2.4588 | +2.18 | +2.18 | -0.145 | +367.5 | +2.10 | 0.317 | 3.12 |

| point | lin_dbc at vertex | at null | at M4 = M5 | at servo null | fin in phase at vertex, mV | same from the DC curve, mV | fin in phase at null, mV | fin in quadrature at null, mV | 2fin at null, mV |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | -21.3 | -26.1 | 1.7 | -26.0 | +1.2520 | +1.3118 | -0.0527 | -0.9432 | 18.96 |
| tt, 27 C | -23.4 | -28.5 | 9.9 | -28.4 | +0.6354 | +0.6385 | -0.0004 | -0.4483 | 11.92 |
| tt, 125 C | -24.9 | -32.5 | 16.9 | -32.3 | +0.3641 | +0.3353 | +0.0303 | -0.1704 | 7.27 |
| ss, -40 C | -20.6 | -23.7 | -1.7 | -23.7 | +1.2707 | +1.3940 | -0.1118 | -1.3792 | 21.13 |
| ss, 27 C | -22.8 | -27.2 | 8.2 | -27.2 | +0.7297 | +0.7424 | -0.0085 | -0.5868 | 13.46 |
| ss, 125 C | -24.4 | -31.5 | 15.8 | -31.3 | +0.4227 | +0.3902 | +0.0345 | -0.2164 | 8.20 |
| ff, -40 C | -22.0 | -27.8 | 4.5 | -27.8 | +1.0644 | +1.0936 | -0.0252 | -0.6618 | 16.28 |
| ff, 27 C | -24.0 | -29.4 | 11.5 | -29.4 | +0.5201 | +0.5182 | +0.0035 | -0.3441 | 10.21 |
| ff, 125 C | -25.3 | -33.2 | 17.8 | -33.0 | +0.3015 | +0.2771 | +0.0254 | -0.1351 | 6.25 |
<!-- end vertex -->

## Findings

The sizing was changed for the balanced pair (*Hand analysis of the squarer core*, section Sizing):
M3 now has about 2.4 times the K of the nMOS stack, so n1 carries 0.29 of the input and n2 0.45. The
tables above are for that sizing, and one core on its own behaves quite differently from the first
table of this note.

- The null lies 2.2 to 3.4 mV above the vertex, because the unequal shares give one core a larger
  cubic term (b3/b2 from -0.235 to -0.145 per volt). The first-order hand shift -(3/8) (b3/b2) A^2
  agrees with the simulated null within 0.3 mV.
- The static replica pair with d = 0.17 V would find the null within 0.12 mV at every point. The plan
  has since replaced that servo with the balanced pair, whose linear term cancels by symmetry (design
  review, T3).
- The level of equal M4 and M5 currents lies 43 to 368 mV above the vertex with VM held at its value
  for tt and 27 C, and one core held there reads -1.7 to +17.8 dBc. With equal shares, M4 and M5 would
  balance near the vertex. With n1 carrying less of the input, the output current still rises with
  the level where the two currents are equal. The balanced pair cancels that linear term, and
  *Balanced-pair study* measures the pair at this level with VM from a model of its follower.
- At 100 kHz the fin term of one core has a part in quadrature with the input, 0.14 to 1.38 mV at the
  null, against at most 0.11 mV left in phase. lin_dbc at the null is -23.7 to -33.2 dBc, under
  -30 dBc only at 125 C. It comes from the two signal paths through n1 and n2, whose fin currents cancel
  in phase at the null but not in quadrature. In the balanced pair core B's fin term changes sign with
  vi, so the part in quadrature cancels too, to the extent that the two cores match.
- One core's squaring error at its null is 3.1 to 4.5%, above the 2% of the specification at every
  point, from the same cubic term. The pair cancels it (0.4% or less in *Balanced-pair study*). k of
  one core falls from 0.83 to 1.08 V/V^2 at -40 C to 0.32 to 0.42 V/V^2 at 125 C with VM and R_L held.
- square.k of one core at tt and 27 C, with the input at the hand value of VCM, is within 25% of the
  hand value of 0.500 V/V^2 for one core on its own R_L (*Hand analysis of the squarer core*, section
  Hand against simulation). A unit test holds the two within 25%, and holds the harm bench's 2fin term
  within 3% of k A^2 / 2 from the square bench.

## Runs

The tables were written by `python -m outrig.study.vertex --write` on commit 569ef03. Each point's runs
are kept in build/study/vertex/POINT/ (for example build/study/vertex/ss_-40/), one folder a run,
each with its deck run.sp, its log run.log and its record:

| run | deck | input level |
|---|---|---|
| dc | benches/study/vertex_dc.sp | swept |
| harm_vertex, harm_null, harm_balance, harm_servo | benches/harm.sp | the vertex, the null, M4 = M5 and the servo null |
| square_null | benches/square.sp | the null |

The study runs the benches as signoff would, with the study wrapper in place of outrig_squarer. The
unit tests run the tt, 27 C point again and compare its two rows with the tables.
