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
| tt, -40 C | 2.4844 | +3.07 | +3.19 | -0.213 | +55.5 | +2.97 | 0.968 | 3.64 |
| tt, 27 C | 2.4915 | +2.33 | +2.34 | -0.156 | +137.1 | +2.25 | 0.604 | 3.33 |
| tt, 125 C | 2.4727 | +2.03 | +2.03 | -0.135 | +297.5 | +1.96 | 0.365 | 2.90 |
| ss, -40 C | 2.4687 | +2.94 | +3.21 | -0.214 | +38.3 | +2.87 | 1.084 | 3.29 |
| ss, 27 C | 2.4791 | +2.41 | +2.45 | -0.164 | +112.5 | +2.33 | 0.687 | 3.27 |
| ss, 125 C | 2.4659 | +2.11 | +2.11 | -0.141 | +263.4 | +2.03 | 0.414 | 2.97 |
| ff, -40 C | 2.4992 | +2.95 | +2.99 | -0.199 | +74.8 | +2.84 | 0.827 | 4.09 |
| ff, 27 C | 2.5034 | +2.19 | +2.19 | -0.146 | +162.9 | +2.11 | 0.514 | 3.23 |
| ff, 125 C | 2.4790 | +1.95 | +1.95 | -0.130 | +332.6 | +1.88 | 0.312 | 2.81 |

| point | lin_dbc at vertex | at null | at M4 = M5 | at servo null | fin in phase at vertex, mV | same from the DC curve, mV | fin in phase at null, mV | fin in quadrature at null, mV | 2fin at null, mV |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | -21.7 | -25.6 | 0.7 | -25.6 | +1.1240 | +1.1887 | -0.0583 | -0.9902 | 18.97 |
| tt, 27 C | -23.6 | -27.4 | 8.9 | -27.4 | +0.5543 | +0.5637 | -0.0069 | -0.5050 | 11.85 |
| tt, 125 C | -24.9 | -29.7 | 15.9 | -29.6 | +0.3179 | +0.2966 | +0.0226 | -0.2326 | 7.16 |
| ss, -40 C | -20.8 | -23.4 | -2.7 | -23.4 | +1.1489 | +1.2785 | -0.1190 | -1.4269 | 21.17 |
| ss, 27 C | -23.0 | -26.3 | 7.2 | -26.3 | +0.6435 | +0.6636 | -0.0165 | -0.6468 | 13.41 |
| ss, 125 C | -24.4 | -29.0 | 14.9 | -28.9 | +0.3722 | +0.3489 | +0.0251 | -0.2852 | 8.09 |
| ff, -40 C | -22.5 | -27.2 | 3.4 | -27.2 | +0.9419 | +0.9751 | -0.0295 | -0.7064 | 16.26 |
| ff, 27 C | -24.3 | -28.2 | 10.5 | -28.1 | +0.4476 | +0.4507 | -0.0019 | -0.3957 | 10.13 |
| ff, 125 C | -25.3 | -30.2 | 16.9 | -30.1 | +0.2620 | +0.2433 | +0.0193 | -0.1892 | 6.14 |
<!-- end vertex -->

## Findings

The sizing was changed for the balanced pair (*Hand analysis of the squarer core*, section Sizing):
M3 now has about 2.4 times the K of the nMOS stack, so n1 carries 0.29 of the input and n2 0.45. The
tables above are for that sizing, and one core on its own behaves quite differently from the first
table of this note.

- The null lies 1.95 to 3.07 mV above the vertex, because the unequal shares give one core a larger
  cubic term (b3/b2 from -0.214 to -0.130 per volt). The first-order hand shift -(3/8) (b3/b2) A^2
  agrees with the simulated null within 0.3 mV.
- The static replica pair with d = 0.17 V would find the null within 0.11 mV at every point. The plan
  has since replaced that servo with the balanced pair, whose linear term cancels by symmetry (design
  review, T3).
- The level of equal M4 and M5 currents lies 38 to 333 mV above the vertex with VM held at its value
  for tt and 27 C, and one core held there reads -2.7 to +16.9 dBc. With equal shares, M4 and M5 would
  balance near the vertex. With n1 carrying less of the input, the output current still rises with
  the level where the two currents are equal. The balanced pair cancels that linear term, and
  *Balanced-pair study* measures the pair at this level with VM from a model of its follower.
- At 100 kHz the fin term of one core has a part in quadrature with the input, 0.19 to 1.43 mV at the
  null, against at most 0.12 mV left in phase. lin_dbc at the null is -23.4 to -30.2 dBc, under
  -30 dBc only at ff and 125 C. It comes from the two signal paths through n1 and n2, whose fin currents cancel
  in phase at the null but not in quadrature. In the balanced pair core B's fin term changes sign with
  vi, so the part in quadrature cancels too, to the extent that the two cores match.
- One core's squaring error at its null is 2.8 to 4.1%, above the 2% of the specification at every
  point, from the same cubic term. The pair cancels it (0.4% or less in *Balanced-pair study*). k of
  one core falls from 0.83 to 1.08 V/V^2 at -40 C to 0.31 to 0.41 V/V^2 at 125 C with VM and R_L held.
- square.k of one core at tt and 27 C, with the input at the hand value of VCM, is within 25% of the
  hand value of 0.500 V/V^2 for one core on its own R_L (*Hand analysis of the squarer core*, section
  Hand against simulation). A unit test holds the two within 25%, and holds the harm bench's 2fin term
  within 3% of k A^2 / 2 from the square bench.

## Runs

The tables were written by `python -m outrig.study.vertex --write` on commit 87773d7. Each point's runs
are kept in build/study/vertex/POINT/ (for example build/study/vertex/ss_-40/), one folder a run,
each with its deck run.sp, its log run.log and its record:

| run | deck | input level |
|---|---|---|
| dc | benches/study/vertex_dc.sp | swept |
| harm_vertex, harm_null, harm_balance, harm_servo | benches/harm.sp | the vertex, the null, M4 = M5 and the servo null |
| square_null | benches/square.sp | the null |

The study runs the benches as signoff would, with the study wrapper in place of outrig_squarer. The
unit tests run the tt, 27 C point again and compare its two rows with the tables.
