# Outrig

Outrig is a Python library of SKY130 layout primitives and the analog blocks built from them. Each
primitive is a Python class with parameters that writes Magic Tcl, and Magic's sky130 device
generators draw its devices. The first block, `outrig_squarer`, is an integrated form of the
direct-coupled MOS squaring circuit of Seriki and Newcomb ("Direct-Coupled MOS Squaring Circuit",
section II) with its own bias. It serves as a duty-cycled power detector. Its result is V(OUT) at vi
less V(OUT) at vi = 0, the reading of every output figure in these notes, and the benches of the
block run at 3.3 V with 1 pF on OUT and on OUTREF. OUTREF, the output of a zero-input replica,
follows V(OUT) at vi = 0 without mismatch, but under mismatch it is no zero reference
(*outrig_bias*, sections Pins and OUTREF).

## Code

| folder | what it holds |
|---|---|
| outrig/kit.py | kit names that several folders read: the kit folder and its model library, device and model names, MOS minimum sizes, res_high_po widths |
| outrig/measure/ | the ngspice runner and the bench post-processing that signoff runs |
| outrig/hand/ | the paper's equations, the device fit, the sizing of the integrated design and its hand study, the part lists and hand figures of the reference and the bias block |
| outrig/xschem/ | the core, pair, reference, bias and top schematic and symbol writers, xschem netlisting, and the netlist checks against the sizing and the part lists |
| outrig/magic/ | the Tcl writer, the layout primitives and the GDS writer |
| outrig/checks/ | the guard-ring and placement checks on GDS |
| outrig/study/ | study decks and their runs (vertex, balanced pair, rails, mismatch, reference, bias), and the design's side of the startup and ref bench posts |

A module imports only from its own folder and from those listed before it, never in a circle.
tests/test_rooms.py holds that order.

## Commands

| command | what it does |
|---|---|
| `make` | builds every netlist and layout from source and runs `signoff run` on each configuration in signoff/ |
| `make test` | runs the unit tests |
| `make check-layout` | builds the layout, writes each primitive cell's GDS with Magic into build/gds/, and runs the guard-ring and placement checks on it (doc/primitives.md, section Layout checks) |

`make layout` writes the Magic views alone, into build/mag/. `make netlists` writes the hand sizing's
tables in doc/hand_analysis.md and its study netlist from the committed device fit, writes the core
and pair schematics (xschem/outrig_squarer_core.sch, xschem/outrig_squarer_pair.sch) from the same
sizing, the reference and bias schematics (xschem/outrig_ref.sch, xschem/outrig_bias.sch) from their
part lists and the top (xschem/outrig_squarer.sch) with `python -m outrig.xschem`, and has xschem
netlist them into build/xschem/.

| study | command | note |
|---|---|---|
| one core at every corner and temperature | `python -m outrig.study.vertex --write` | doc/vertex_study.md |
| the balanced pair at every corner, temperature and crossing | `make balanced-study` | doc/balanced_study.md |
| signoff sim on the pair with VCM held at each rail | `make rails-study` | doc/balanced_study.md |
| Monte Carlo of the column count, VM followers, M4 faults and wake-up budget, with the rail study | `make mismatch-study` | doc/balanced_study.md |
| the reference's operating points, drift, start-up, decoupling, power-down current and start-up fault | `make reference-study` | doc/reference.md |
| the bias block on the top: operating points, VCM against the pair's a1 = a2 level, the servo's final point and sense, loop stability, current by line, VM after VCM lands, power-down current | `make bias-study` | doc/bias.md |

The unit tests run the tt, 27 C point of the first two again and compare it with the tables.

The first `make` or `make test` sets up a virtual environment in .venv, on `$PYTHON_EXE` with its site
packages and with pytest from PyPI, and later calls reuse it.

## Tools

The project needs these on PATH: `signoff`, Magic, netgen, ngspice and xschem, with the sky130A kit under
`$PDK_ROOT`, and `$PYTHON_EXE` naming a Python 3.11 that carries klayout and numpy. `signoff` is the
project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which lists every row, cell and fault not yet built
or met.

## State

| configuration | cells | last verdict |
|---|---|---|
| signoff/primitives.toml | two common-centroid pairs, three matched mirrors, three res_high_po arrays, three cap_mim_m3_1 arrays and two pnp_05v5 arrays (doc/primitives.md) | SIGNOFF PASS (drc, lvs and pex pass on all thirteen cells, the five characterisation rows pass, and both layout faults are caught) |
| signoff/squarer.toml | outrig_squarer: the pair, the bias block and the top are drawn in xschem, and the square, harm, startup and ref benches and the faults servo_loop_opened and startup_removed run on the top schematic; the layout is not drawn yet | SIGNOFF OPEN (on the schematic squaring_error reads 0.32% at worst, linear_term -192.8 dBc, linear_term_mc 1 at every point, startup 1, and the stretch row ref_drift 1.51%; both faults are caught; every row waits for the layout, and the supply, pd, wake and model benches are not written) |

## CI time

.ci/run runs `make test`, which sets up .venv as above, builds every netlist and layout from source,
runs `make check-layout`, runs `signoff run` on both configurations and prints signoff/pending.

Pinned to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, .ci/run took 1507 s in
all on commit 84e464c, and 1349 s from the first bench on, most of it the squarer signoff on the top
schematic (369 harm runs, with the 40 mismatch seeds at nine points). Its `make test`, the first step
on the fresh clone, set up .venv and passed 2029 tests in 144 s. Unpinned on eight cores, commit
f79b78c took 473 s in all and 370 s from the first bench on.
Most of the unit-test time is ngspice runs of the benches on their schematic stand-ins,
which each test module starts together, one run a core.
