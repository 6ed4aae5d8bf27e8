# Small cells for the guard-ring and placement checks. tests/layout_cases.py draws each
# as GDS. Positions are in um.

# a closed p-tap ring round the row
[ring_closed]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# the right side of the ring cut by one 5 nm grid step
[ring_gap_one_grid]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2], gap = [17.0, -0.5, 17.5, -0.495] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# a closed n-tap ring where p-tap is declared
[ring_wrong_type]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ntap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# a closed n-tap ring, declared n-tap
[ring_ntap_closed]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ntap" }
draw = [
  { element = "ring", tap = "ntap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# a closed ring that leaves the last dummy outside
[ring_misses_a_unit]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 13.6, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# no tap at all
[ring_absent]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# a closed ring on a cell that declares none
[ring_not_declared]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" } }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# ABBA between dummies, centroids together
[row_coincident]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# both B units 5 nm to the right
[row_one_grid_x]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.005, 0.000], net = "CB" },
  { element = "mim", at = [9.005, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# both B units 4 nm to the right, under one grid step
[row_inside_grid_x]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.004, 0.000], net = "CB" },
  { element = "mim", at = [9.004, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# A units 10 nm and B units 5 nm to the right
[row_a10_b5]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.010, 0.000], net = "CA" },
  { element = "mim", at = [6.005, 0.000], net = "CB" },
  { element = "mim", at = [9.005, 0.000], net = "CB" },
  { element = "mim", at = [12.010, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# A units 5 nm and B units 10 nm to the right
[row_a5_b10]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.005, 0.000], net = "CA" },
  { element = "mim", at = [6.010, 0.000], net = "CB" },
  { element = "mim", at = [9.010, 0.000], net = "CB" },
  { element = "mim", at = [12.005, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# both sections 5 nm to the right
[row_a5_b5]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.005, 0.000], net = "CA" },
  { element = "mim", at = [6.005, 0.000], net = "CB" },
  { element = "mim", at = [9.005, 0.000], net = "CB" },
  { element = "mim", at = [12.005, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# the right dummy left out
[row_missing_dummy]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
]

# BAAB drawn where ABBA is declared
[row_swapped]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CB" },
  { element = "mim", at = [6.000, 0.000], net = "CA" },
  { element = "mim", at = [9.000, 0.000], net = "CA" },
  { element = "mim", at = [12.000, 0.000], net = "CB" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# the left dummy's plate on CA
[row_dummy_wired]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "CA" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]

# plates 1.005 um wide, so that every centre falls on half a database unit
[row_half_dbu_centres]
declared = { kind = "mim", rows = ["DABBAD"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C", plate = 1.005 },
  { element = "mim", at = [3.000, 0.000], net = "CA", plate = 1.005 },
  { element = "mim", at = [6.000, 0.000], net = "CB", plate = 1.005 },
  { element = "mim", at = [9.000, 0.000], net = "CB", plate = 1.005 },
  { element = "mim", at = [12.000, 0.000], net = "CA", plate = 1.005 },
  { element = "mim", at = [15.000, 0.000], net = "C", plate = 1.005 },
]

# A B A at even spacing
[column_coincident]
declared = { kind = "mim", rows = ["A", "B", "A"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "mim", at = [0.0, 0.0], net = "CA" },
  { element = "mim", at = [0.0, 3.0], net = "CB" },
  { element = "mim", at = [0.0, 6.000], net = "CA" },
]

# the top A 10 nm high, so the A centroid is 5 nm above B
[column_one_grid_y]
declared = { kind = "mim", rows = ["A", "B", "A"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "mim", at = [0.0, 0.0], net = "CA" },
  { element = "mim", at = [0.0, 3.0], net = "CB" },
  { element = "mim", at = [0.0, 6.010], net = "CA" },
]

# the top A 8 nm high, 4 nm between centroids
[column_inside_grid_y]
declared = { kind = "mim", rows = ["A", "B", "A"], sections = { A = "CA", B = "CB" }, tap = "ptap" }
draw = [
  { element = "mim", at = [0.0, 0.0], net = "CA" },
  { element = "mim", at = [0.0, 3.0], net = "CB" },
  { element = "mim", at = [0.0, 6.008], net = "CA" },
]

# two-gate stacks S-A-A-DA, DB-B-B-S, S-B-B-DB, DA-A-A-S
[mos_series]
declared = { kind = "mos", rows = ["AABBBBAA"], sections = { A = "DA", B = "DB" }, tap = "ptap" }
draw = [
  { element = "mos", at = [0, 0.0], gates = 2, left = "S", right = "DA" },
  { element = "mos", at = [10, 0.0], gates = 2, left = "DB", right = "S" },
  { element = "mos", at = [20, 0.0], gates = 2, left = "S", right = "DB" },
  { element = "mos", at = [30, 0.0], gates = 2, left = "DA", right = "S" },
]

# one stack from DA to DB
[mos_short]
declared = { kind = "mos", rows = ["AA"], sections = { A = "DA", B = "DB" }, tap = "ptap" }
draw = [
  { element = "mos", at = [0, 0.0], gates = 2, left = "DA", right = "DB" },
]

# a gate at the end of its diffusion
[mos_one_side]
declared = { kind = "mos", rows = ["A"], sections = { A = "DA", B = "DB" }, tap = "ptap" }
draw = [
  { element = "mos", at = [0.0, 0.0], left = "S", right = "DA" },
  { element = "rect", layer = "poly", bounds = [0.5, -1.3, 1.0, 1.3] },
]

# P-T, T-N, T-N, P-T bodies
[res_row]
declared = { kind = "res", rows = ["ABBA"], sections = { A = "P", B = "N" }, tap = "ptap" }
draw = [
  { element = "res", at = [0, 0.0], top = "P", bottom = "T" },
  { element = "res", at = [3, 0.0], top = "T", bottom = "N" },
  { element = "res", at = [6, 0.0], top = "T", bottom = "N" },
  { element = "res", at = [9, 0.0], top = "P", bottom = "T" },
]

# 1:8, the single unit in the centre
[pnp_grid]
declared = { kind = "pnp", rows = ["BBB", "BAB", "BBB"], sections = { A = "E1", B = "EN" }, tap = "ptap" }
draw = [
  { element = "pnp", at = [0.000, 0.000], net = "EN" },
  { element = "pnp", at = [4.000, 0.000], net = "EN" },
  { element = "pnp", at = [8.000, 0.000], net = "EN" },
  { element = "pnp", at = [0.000, 4.000], net = "EN" },
  { element = "pnp", at = [4.000, 4.000], net = "E1" },
  { element = "pnp", at = [8.000, 4.000], net = "EN" },
  { element = "pnp", at = [0.000, 8.000], net = "EN" },
  { element = "pnp", at = [4.000, 8.000], net = "EN" },
  { element = "pnp", at = [8.000, 8.000], net = "EN" },
]

# the centre unit 5 nm to the right
[pnp_centre_off]
declared = { kind = "pnp", rows = ["BBB", "BAB", "BBB"], sections = { A = "E1", B = "EN" }, tap = "ptap" }
draw = [
  { element = "pnp", at = [0.000, 0.000], net = "EN" },
  { element = "pnp", at = [4.000, 0.000], net = "EN" },
  { element = "pnp", at = [8.000, 0.000], net = "EN" },
  { element = "pnp", at = [0.000, 4.000], net = "EN" },
  { element = "pnp", at = [4.005, 4.000], net = "E1" },
  { element = "pnp", at = [8.000, 4.000], net = "EN" },
  { element = "pnp", at = [0.000, 8.000], net = "EN" },
  { element = "pnp", at = [4.000, 8.000], net = "EN" },
  { element = "pnp", at = [8.000, 8.000], net = "EN" },
]

# MIM units where MOS units are declared
[no_units]
declared = { kind = "mos", rows = ["DABBAD"], sections = { A = "DA", B = "DB" }, tap = "ptap" }
draw = [
  { element = "ring", tap = "ptap", inner = [-2, -2, 17, 2] },
  { element = "mim", at = [0.000, 0.000], net = "C" },
  { element = "mim", at = [3.000, 0.000], net = "CA" },
  { element = "mim", at = [6.000, 0.000], net = "CB" },
  { element = "mim", at = [9.000, 0.000], net = "CB" },
  { element = "mim", at = [12.000, 0.000], net = "CA" },
  { element = "mim", at = [15.000, 0.000], net = "C" },
]
