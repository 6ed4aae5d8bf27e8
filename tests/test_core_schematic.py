import re
import shutil
from pathlib import Path

import pytest
from power_down import without_power_down

from outrig.hand import fit, sizing
from outrig.measure.ngspice import parse_figures, run_deck, write_deck
from outrig.xschem import __main__ as command
from outrig.xschem import core
from outrig.xschem.core import CELL, PORTS, ROLES, check_netlist, frame_problems, parse_units, stacks
from outrig.xschem.netlist import SchematicError, write_netlist

CASES = Path(__file__).parent / "cases"
LIMIT = 1e-6  # relative, schematic against hand_core
FIGURES = ("n1_relative", "n2_relative", "iout_relative")
OFF_CURRENT = 1.0  # nA, VDD and OUT with PD high
OFF_LEVEL = 1.0  # mV, n1 and n2 with PD high


@pytest.fixture(scope="module")
def result():
    return sizing.size(sizing.Devices(fit.load()))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist(core.SCHEMATIC, tmp_path_factory.mktemp("xschem"), frame=frame_problems)


@pytest.fixture(scope="module")
def text(netlist):
    return netlist.read_text()


def edit(text, name, pattern, replacement):
    """Apply one substitution to the instance of one unit, with its continuation lines, and fail if it
    does not apply once."""
    lines = text.splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if line.startswith(f"{name} ")]
    assert len(matches) == 1, f"no single line for {name}"
    first = last = matches[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    changed, count = re.subn(pattern, replacement, "".join(lines[first:last + 1]))
    assert count == 1, f"{pattern!r} does not occur once on {name}"
    return "".join(lines[:first]) + changed + "".join(lines[last + 1:])


def drop(text, pattern):
    """The netlist without the lines that match, and without their continuation lines."""
    kept, dropping = [], False
    for line in text.splitlines(keepends=True):
        if not line.startswith("+"):
            dropping = bool(re.match(pattern, line))
        if not dropping:
            kept.append(line)
    assert len(kept) < len(text.splitlines())
    return "".join(kept)


def fake_xschem(folder, body):
    script = folder / "fake_xschem"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


# GENERATED SCHEMATIC

def test_schematic_is_generated(result):
    assert core.SCHEMATIC.read_text() == core.schematic(result)


def test_schematic_says_it_is_generated():
    lines = core.SCHEMATIC.read_text().splitlines()
    assert any(line.startswith(f"T {{{core.NOTICE}}}") for line in lines)


# NETLIST OF THE COMMITTED SCHEMATIC

def test_netlist_ports(text):
    heads = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [f".subckt {CELL} VDD VSS PD VM VIN OUT"]
    assert [line for line in text.splitlines() if line.strip()][-1] == ".ends"


def test_netlist_units(text, result):
    units, problems = parse_units(text)
    assert problems == []
    nmos, pmos = result.devices.nmos, result.devices.pmos
    assert len(units) == (4 * nmos.columns * nmos.series + pmos.columns * pmos.series + sizing.SWITCH.columns
                          + 2 * sizing.PULL_DOWN.columns)
    sized = stacks(result.devices)
    for role in ROLES:
        stack = sized[role.name]
        members = [unit for unit in units if unit.name.startswith(f"X{role.name}_")]
        assert len(members) == stack.columns * stack.series
        assert {(float(unit.parameters["w"]), float(unit.parameters["l"])) for unit in members} == \
            {(stack.width, stack.length)}


def test_netlist_topology(text, result):
    assert check_netlist(text, result) == []


# MISWIRED NETLISTS

MISWIRED = {
    "M4 gate on n2": (lambda text: edit(text, "XM4_c0u1", r" n1 m4_c0s1 ", " n2 m4_c0s1 "),
                      "XM4_c0u1: gate on n2, expected n1"),
    "nMOS bulk on n2": (lambda text: edit(text, "XM1_c1u2", r" VSS sky130", " n2 sky130"),
                        "XM1_c1u2: bulk on n2, expected vss"),
    "pMOS bulk on VSS": (lambda text: edit(text, "XM3_c0u0", r" VDD sky130", " VSS sky130"),
                         "XM3_c0u0: bulk on vss, expected vdd"),
    "M5 column missing": (lambda text: drop(text, r"XM5_c1u\d "), "M5: 4 units, expected 2 x 4"),
    "unit with m=2": (lambda text: edit(text, "XM2_c0u1", r" m=1", " m=2"), "XM2_c0u1: m=2"),
    "unit with mult=2": (lambda text: edit(text, "XM2_c0u1", r" m=1", " mult=2 m=1"), "XM2_c0u1: mult=2"),
    "W changed": (lambda text: edit(text, "XM3_c1u1", r" W=8 ", " W=8.4 "), "XM3_c1u1: W=8.4, expected 8"),
    "L changed": (lambda text: edit(text, "XM1_c0u0", r" L=5 ", " L=4 "), "XM1_c0u0: L=4, expected 5"),
    "two fingers": (lambda text: edit(text, "XM5_c0u2", r" nf=1 ", " nf=2 "), "XM5_c0u2: nf=2, expected 1"),
    "W missing": (lambda text: edit(text, "XM4_c1u0", r" W=5 ", " "), "XM4_c1u0: W is missing"),
    "pMOS model on M3": (lambda text: edit(text, "XM3_c1u2", r"pfet", "nfet"), "XM3_c1u2: model"),
    "series node shorted to OUT": (lambda text: edit(text, "XM4_c0u0", r"^XM4_c0u0 m4_c0s1 ", "XM4_c0u0 OUT "),
                                   "M4: the column from XM4_c0u0 has 1 units in series, expected 4"),
    "columns share a series node": (lambda text: edit(text, "XM1_c1u1", r" m1_c1s1 ", " m1_c0s1 "),
                                    "M1: series node m1_c0s1"),
    "unit turned round": (lambda text: edit(text, "XM5_c0u1", r"m5_c0s2 n2 m5_c0s1", "m5_c0s1 n2 m5_c0s2"),
                          "M5: series node m5_c0s1"),
    "extra column": (lambda text: text.replace("XM4_c0u0 ", "XM4_c9u0 OUT n1 VM VSS sky130_fd_pr__nfet_g5v0d10v5 "
                                               "L=5 W=5 nf=1 m=1\nXM4_c0u0 ", 1),
                     "M4: 9 units, expected 2 x 4"),
    "unit of no device": (lambda text: edit(text, "XM5_c0u0", r"^XM5", "XM6"), "XM6_c0u0 belongs to no device"),
    "name used twice": (lambda text: edit(text, "XM2_c1u2", r"^XM2_c1u2", "XM2_c1u1"),
                        "instance names used twice: xm2_c1u1"),
    "ports reordered": (lambda text: text.replace("VM VIN OUT", "VIN VM OUT", 1), "exactly one line"),
    "no .ends": (lambda text: drop(text, r"\.ends"), ".ends"),
    "empty netlist": (lambda text: "", "exactly one line"),
    "second subcircuit": (lambda text: text + f".subckt {CELL} VDD VSS VM VIN OUT\n.ends\n", "exactly one line"),
    "line outside the subcircuit": (lambda text: text + "XM5_c5u0 OUT n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5\n",
                                    "outside"),
    "resistor in the core": (lambda text: text.replace(".ends", "R1 OUT VDD 43k\n.ends"), "R1 OUT VDD 43k"),
    "garbled parameter": (lambda text: edit(text, "XM1_c0u1", r" W=5 ", " W=5 'x "), "cannot read"),
    "switch missing": (lambda text: drop(text, r"XMSW_"), "MSW, the power-down switch from VDD to s3, is missing"),
    "pull-down of n1 missing": (lambda text: drop(text, r"XMPD1_"), "MPD1, the pull-down of n1, is missing"),
    "pull-down of n2 missing": (lambda text: drop(text, r"XMPD2_"), "MPD2, the pull-down of n2, is missing"),
    "one switch unit missing": (lambda text: drop(text, r"XMSW_c1u0 "), "MSW: 1 units, expected 2 x 1"),
    "switch of the wrong width": (lambda text: edit(text, "XMSW_c1u0", r" W=2.5 ", " W=2 "),
                                  "XMSW_c1u0: W=2, expected 2.5"),
    "switch of the wrong length": (lambda text: edit(text, "XMSW_c0u0", r" L=0.5 ", " L=1 "),
                                   "XMSW_c0u0: L=1, expected 0.5"),
    "switch as an nMOS device": (lambda text: edit(text, "XMSW_c0u0", r"pfet", "nfet"), "XMSW_c0u0: model"),
    "switch gate on VSS": (lambda text: edit(text, "XMSW_c1u0", r" PD ", " VSS "),
                           "XMSW_c1u0: gate on vss, expected pd"),
    "switch body on s3": (lambda text: edit(text, "XMSW_c0u0", r" VDD sky130", " s3 sky130"),
                          "XMSW_c0u0: bulk on s3, expected vdd"),
    "switch turned round": (lambda text: edit(text, "XMSW_c0u0", r"^XMSW_c0u0 s3 PD VDD ", "XMSW_c0u0 VDD PD s3 "),
                            "MSW: 1 units have their source on VDD, expected 2 columns"),
    "M3 past the switch": (lambda text: edit(text, "XM3_c2u0", r" s3 VDD ", " VDD VDD "),
                           "M3: 3 units have their source on s3, expected 4 columns"),
    "pull-down on the wrong node": (lambda text: edit(text, "XMPD1_c0u0", r"^XMPD1_c0u0 n1 ", "XMPD1_c0u0 n2 "),
                                    "MPD1: XMPD1_c0u0 ends on n2, expected n1"),
    "pull-down gate on VIN": (lambda text: edit(text, "XMPD2_c0u0", r" PD ", " VIN "),
                              "XMPD2_c0u0: gate on vin, expected pd"),
    "pull-down of the wrong width": (lambda text: edit(text, "XMPD2_c0u0", r" W=0.42 ", " W=1 "),
                                     "XMPD2_c0u0: W=1, expected 0.42"),
    "pull-down with two fingers": (lambda text: edit(text, "XMPD1_c0u0", r" nf=1 ", " nf=2 "),
                                   "XMPD1_c0u0: nf=2, expected 1"),
    "second pull-down on n2": (lambda text: text.replace("XMPD2_c0u0 ", "XMPD2_c1u0 n2 PD VSS VSS "
                                                         "sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1\n"
                                                         "XMPD2_c0u0 ", 1),
                               "MPD2: 2 units, expected 1 x 1"),
    "no PD port": (lambda text: text.replace("VSS PD VM", "VSS VM", 1), "exactly one line"),
}


@pytest.mark.parametrize("case", MISWIRED)
def test_miswired_netlist_refused(text, result, case):
    change, expected = MISWIRED[case]
    problems = check_netlist(change(text), result)
    assert any(expected in problem for problem in problems), problems


# WRITE_NETLIST REFUSALS

def test_missing_executable(tmp_path):
    with pytest.raises(SchematicError, match="not on PATH"):
        write_netlist(core.SCHEMATIC, tmp_path, frame=frame_problems, xschem="nokit-xschem")


def test_xschem_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="not on PATH"):
        write_netlist(core.SCHEMATIC, tmp_path, frame=frame_problems)
    assert command.main(["--netlist", str(tmp_path)]) == 1


@pytest.mark.parametrize("case, message", [
    ("core_schematic_garbled.sch", "exited with code 10"),
    ("core_schematic_junk.sch", "malformed"),
])
def test_garbled_schematic(tmp_path, case, message):
    garbled = tmp_path / f"{CELL}.sch"
    shutil.copy(CASES / case, garbled)
    with pytest.raises(SchematicError, match=message):
        write_netlist(garbled, tmp_path / "out", frame=frame_problems)


def test_missing_schematic(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        write_netlist(tmp_path / f"{CELL}.sch", tmp_path, frame=frame_problems)


FRAME = f".subckt {CELL} VDD VSS PD VM VIN OUT"


@pytest.mark.parametrize("body, message", [
    ("exit 3", "exited with code 3"),
    ("exit 0", "wrote no"),
    ("echo 'Error: undriven node: OUT'", "reported"),
    # these two write into the folder given after -o
    ('while [ "$1" != -o ]; do shift; done; printf ".subckt outrig_squarer_core VDD VSS\\n.ends\\n" > "$2/'
     f'{CELL}.spice"', "exactly one line"),
    ('while [ "$1" != -o ]; do shift; done; printf "' + FRAME + '\\n" > "$2/' + f'{CELL}.spice"', ".ends"),
])
def test_xschem_faults(tmp_path, body, message):
    with pytest.raises(SchematicError, match=message):
        write_netlist(core.SCHEMATIC, tmp_path / "out", frame=frame_problems, xschem=fake_xschem(tmp_path, body))


def test_stale_netlist_not_read(tmp_path, text):
    out = tmp_path / "out"
    out.mkdir()
    (out / f"{CELL}.spice").write_text(text)
    with pytest.raises(SchematicError, match="wrote no"):
        write_netlist(core.SCHEMATIC, out, frame=frame_problems, xschem=fake_xschem(tmp_path, "exit 0"))


def test_timeout(tmp_path):
    with pytest.raises(SchematicError, match="timed out"):
        write_netlist(core.SCHEMATIC, tmp_path / "out", frame=frame_problems,
                      xschem=fake_xschem(tmp_path, "exec sleep 30"), timeout=1)


# OPERATING POINT AGAINST HAND_CORE

def misses(figures, limit=LIMIT):
    found = []
    for name in FIGURES:
        values = figures.get(name)
        if values is None or len(values) != 1:
            found.append(f"{name} missing or given {len(values or [])} times")
        elif abs(values[0]) > limit:
            found.append(f"{name} = {values[0]:.3g}, beyond {limit:g}")
    return found


@pytest.mark.parametrize("value, count", [(0.99e-6, 0), (-0.99e-6, 0), (1.01e-6, 1), (-1.01e-6, 1)])
def test_limit(value, count):
    figures = {name: [0.0] for name in FIGURES} | {"n2_relative": [value]}
    assert len(misses(figures)) == count


def test_missing_figure_is_a_miss():
    assert misses({"n1_relative": [0.0], "iout_relative": [0.0]}) == ["n2_relative missing or given 0 times"]


# The kit symbols set nrd = nrs = 0.29/W, where hand_core keeps the model's own default. That alone moves
# the OUT current by about 8.5e-4, so both are dropped from a copy for this comparison. hand_core has no
# power-down devices, so the copy also shorts MSW, whose drop lowers n1 by about 0.25%.
def test_operating_point(netlist, tmp_path):
    bare = without_power_down(netlist.read_text())
    dropped = sizing.SWITCH.columns + 2 * sizing.PULL_DOWN.columns
    assert len(parse_units(bare)[0]) == len(parse_units(netlist.read_text())[0]) - dropped
    text, count = re.subn(r" nrd='0\.29 / W' nrs='0\.29 / W'", "", bare)
    assert count == len(parse_units(bare)[0])
    bare = tmp_path / netlist.name
    bare.write_text(text)
    deck = write_deck(CASES / "core_schematic_op.sp", "tt", [sizing.NETLIST, bare], {"vdd": 3.3})
    log, _ = run_deck(deck)
    figures = parse_figures(log)
    assert misses(figures) == []
    assert figures["iout_ua"][0] > 1.0


# POWER-DOWN

@pytest.fixture(scope="module")
def power_down(netlist):
    deck = write_deck(CASES / "core_power_down_op.sp", "tt", [sizing.NETLIST, netlist], {"vdd": 3.3})
    log, _ = run_deck(deck)
    figures = parse_figures(log)
    assert all(len(values) == 1 for values in figures.values())
    return {name: values[0] for name, values in figures.items()}


def test_switch_drop(power_down, result):
    assert power_down["stage_ua"] == pytest.approx(result.quiescent[0].stage * 1e6, rel=0.05)
    assert 0 < power_down["switch_drop_mv"] < sizing.SWITCH_DROP * 1e3


def test_core_off_with_pd_high(power_down):
    assert abs(power_down["off_supply_na"]) < OFF_CURRENT
    assert abs(power_down["off_out_na"]) < OFF_CURRENT
    assert abs(power_down["off_n1_mv"]) < OFF_LEVEL
    assert abs(power_down["off_n2_mv"]) < OFF_LEVEL


# SYMBOL

def test_symbol_pins():
    directions = {"iopin.sym": "inout", "ipin.sym": "in", "opin.sym": "out"}
    pins = re.findall(r"^B 5 .* \{name=(\w+) dir=(\w+)\}$", core.SCHEMATIC.with_suffix(".sym").read_text(), re.MULTILINE)
    assert pins == [(port, directions[core.PIN_SYMBOLS[port]]) for port in PORTS]
