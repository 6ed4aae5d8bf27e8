import dataclasses
import re
from pathlib import Path

import pytest
from power_down import without_power_down

from outrig.hand import fit, sizing
from outrig.hand.devices import Resistor
from outrig.kit import RESISTOR_WIDTHS
from outrig.measure.ngspice import parse_figures, result_of, run_deck, run_together, write_deck
from outrig.xschem import __main__ as command
from outrig.xschem import core, pair
from outrig.xschem.drawing import NOTICE
from outrig.xschem.netlist import SchematicError, write_netlist

CASES = Path(__file__).parent / "cases"
LIMIT = 1.0  # mV, OUT of the schematic against hand_core and hand_load
MADE_UP = Resistor(1.41, 40.0, 4)  # R_L of the miswired table, apart from the committed sizing


@pytest.fixture(scope="module")
def result():
    return sizing.size(sizing.Devices(fit.load()))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist(pair.SCHEMATIC, tmp_path_factory.mktemp("xschem"), frame=pair.frame_problems)


@pytest.fixture(scope="module")
def made_up(result):
    return dataclasses.replace(result, resistor=MADE_UP)


@pytest.fixture(scope="module")
def made_up_text(made_up, tmp_path_factory):
    """Netlist of a pair schematic drawn from a made-up R_L, so the table below does not follow the sizing."""
    folder = tmp_path_factory.mktemp("made_up")
    drawn = folder / f"{pair.CELL}.sch"
    drawn.write_text(pair.schematic(made_up))
    return write_netlist(drawn, folder / "out", frame=pair.frame_problems).read_text()


def edit(text, name, pattern, replacement):
    """Apply one substitution to the line of one instance, and fail if it does not apply once."""
    lines = text.splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if line.startswith(f"{name} ")]
    assert len(matches) == 1, f"no single line for {name}"
    changed, count = re.subn(pattern, replacement, lines[matches[0]])
    assert count == 1, f"{pattern!r} does not occur once on {name}"
    lines[matches[0]] = changed
    return "".join(lines)


def drop(text, name):
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(f"{name} ")]
    assert len(kept) == len(text.splitlines()) - 1, f"no single line for {name}"
    return "".join(kept)


def into_pair(text, line):
    """Add a line at the end of the pair's own subcircuit."""
    head = f".subckt {pair.CELL} "
    assert text.count(head) == 1
    before, after = text.split(head)
    body, ends, rest = after.partition("\n.ends\n")
    return before + head + body + "\n" + line + ends + rest


def fake_xschem(folder, body):
    script = folder / "fake_xschem"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def unit_line(name, first, second, body, width, length):
    return f"{name} {first} {second} {body} sky130_fd_pr__res_high_po_{width} L={length:g} mult=1 m=1"


# GENERATED SCHEMATIC AND SYMBOL

def test_schematic_is_generated(result):
    assert pair.SCHEMATIC.read_text() == pair.schematic(result)


def test_symbol_is_generated():
    assert pair.SYMBOL.read_text() == pair.symbol()


def test_schematic_says_it_is_generated():
    lines = pair.SCHEMATIC.read_text().splitlines()
    assert any(line.startswith(f"T {{{NOTICE}}}") for line in lines)
    assert any(line.startswith("T {") and "Outrig architecture, section Squarer core" in line for line in lines)


def test_symbol_pins():
    pins = re.findall(r"^B 5 .* \{name=(\w+) dir=(\w+)\}$", pair.SYMBOL.read_text(), re.MULTILINE)
    assert pins == [("VDD", "inout"), ("VSS", "inout"), ("PD", "in"), ("VM", "inout"), ("VIP", "in"),
                    ("VIN", "in"), ("OUT", "out")]


def test_symbol_instance(tmp_path):
    """An instance of the symbol, each pin on a port of the parent named after it, netlists with the pins in
    order."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{pair.CELL}.sym}} 0 0 0 0 {{name=x1}}"]
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", pair.SYMBOL.read_text(), re.MULTILINE)
    for index, (x1, y1, x2, y2, port) in enumerate(boxes):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        pin = pair.PIN_SYMBOLS[pair.DIRECTIONS[port]]
        lines.append(f"C {{{pin}}} {x:g} {y:g} 0 0 {{name=p{index} lab=net_{port}}}")
    parent = tmp_path / "pair_parent.sch"
    parent.write_text("\n".join(lines) + "\n")
    text = write_netlist(parent, tmp_path / "out", frame=lambda text: []).read_text()
    instances = [line for line in text.splitlines() if line.startswith("x1 ")]
    assert instances == [f"x1 {' '.join('net_' + port for port in pair.PORTS)} {pair.CELL}"]


def test_load_follows_sizing(made_up):
    lines = [line for line in pair.schematic(made_up).splitlines() if "res_high_po" in line and line.startswith("C ")]
    assert len(lines) == MADE_UP.units
    assert all(line.startswith("C {sky130_fd_pr/res_high_po_1p41.sym}") for line in lines)
    assert all(" L=40 " in line and " mult=1" in line for line in lines)


# NETLIST OF THE COMMITTED SCHEMATIC

def test_netlist_ports(netlist):
    heads = [line for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert heads == [f".subckt {pair.CELL} VDD VSS PD VM VIP VIN OUT", f".subckt {core.CELL} VDD VSS PD VM VIN OUT"]


def test_netlist_topology(netlist, result):
    assert pair.check_netlist(netlist.read_text(), result) == []


def test_made_up_netlist(made_up_text, made_up, result):
    assert pair.check_netlist(made_up_text, made_up) == []
    if result.resistor != MADE_UP:
        assert pair.check_netlist(made_up_text, result) != []


def test_command_line(tmp_path, capsys):
    assert command.main(["--netlist", str(tmp_path)]) == 0
    assert f"{pair.CELL}: {tmp_path / pair.CELL}.spice" in capsys.readouterr().out


# MISWIRED NETLISTS
# Drawn from MADE_UP, four units of 1.41 x 40 um with nodes rl_s1 to rl_s3.

WIDTH = RESISTOR_WIDTHS[MADE_UP.width]
OTHER_UNIT = unit_line("XRL_u4", "rl_s4", "OUT", "VSS", WIDTH, MADE_UP.length)
PARALLEL_UNIT = unit_line("XRL_u4", "OUT", "VDD", "VSS", WIDTH, MADE_UP.length)

MISWIRED = {
    "ports swapped": (lambda text: text.replace("VIP VIN OUT", "VIN VIP OUT", 1),
                      f"exactly one line '.subckt {pair.CELL} VDD VSS PD VM VIP VIN OUT'"),
    "core B on VIP": (lambda text: edit(text, "xb", r" VIN OUT ", " VIP OUT "), "xb: VIN on vip, expected vin"),
    "VM of core A on VSS": (lambda text: edit(text, "xa", r" VM VIP ", " VSS VIP "), "xa: VM on vss, expected vm"),
    "PD of core B on VSS": (lambda text: edit(text, "xb", r" PD ", " VSS "), "xb: PD on vss, expected pd"),
    "PD of core A on VIP": (lambda text: edit(text, "xa", r" PD ", " VIP "), "xa: PD on vip, expected pd"),
    "core without PD": (lambda text: edit(text, "xa", r" PD ", " "), "xa: 5 nodes, outrig_squarer_core has 6 pins"),
    "pair without PD": (lambda text: text.replace("VSS PD VM VIP", "VSS VM VIP", 1),
                        f"exactly one line '.subckt {pair.CELL} VDD VSS PD VM VIP VIN OUT', ahead of"),
    "core missing": (lambda text: drop(text, "xb"), "core B (xb) is missing"),
    "third core": (lambda text: into_pair(text, "xc VDD VSS PD VM VIN OUT outrig_squarer_core"),
                   "the pair holds 3 instances of outrig_squarer_core, expected 2"),
    "core with m=2": (lambda text: edit(text, "xa", r"outrig_squarer_core$", "outrig_squarer_core m=2"),
                      "xa: m=2 on outrig_squarer_core"),
    "R_L unit missing": (lambda text: drop(text, "XRL_u3"), "R_L: 3 res_high_po units, expected 4"),
    "extra R_L unit": (lambda text: into_pair(edit(text, "XRL_u3", r" OUT ", " rl_s4 "), OTHER_UNIT),
                       "R_L: the chain from VDD to OUT has 5 units in series, expected 4"),
    "R_L unit in parallel": (lambda text: into_pair(text, PARALLEL_UNIT), "R_L: 2 units end on VDD, expected 1"),
    "unit of wrong L": (lambda text: edit(text, "XRL_u2", r" L=40 ", " L=41 "), "XRL_u2: L=41, expected 40"),
    "L missing": (lambda text: edit(text, "XRL_u2", r" L=40 ", " "), "XRL_u2: L is missing"),
    "unit of wrong W": (lambda text: edit(text, "XRL_u0", r" L=40 ", " L=40 W=0.69 "), "XRL_u0: W=0.69, expected 1.41"),
    "wrong model": (lambda text: edit(text, "XRL_u1", r"res_high_po_1p41", "res_high_po_0p69"),
                    "XRL_u1: model sky130_fd_pr__res_high_po_0p69, expected sky130_fd_pr__res_high_po_1p41"),
    "tap on the middle node": (lambda text: edit(text, "xb", r" OUT ", " rl_s2 "),
                               "R_L: series node rl_s2 after XRL_u1 must join it to exactly one further unit"),
    "chain ends on VM": (lambda text: edit(text, "XRL_u3", r" OUT ", " VM "),
                         "R_L: XRL_u3 ends on vm, expected OUT or a series node"),
    "body on VDD": (lambda text: edit(text, "XRL_u1", r" VSS ", " VDD "), "XRL_u1: body on vdd, expected vss"),
    "unit with m=2": (lambda text: edit(text, "XRL_u2", r" m=1", " m=2"), "XRL_u2: m=2"),
    "unit with mult=2": (lambda text: edit(text, "XRL_u0", r" mult=1", " mult=2"), "XRL_u0: mult=2"),
    "extra device": (lambda text: into_pair(text, "XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1"),
                     "XC1 (sky130_fd_pr__cap_mim_m3_1) is neither a core nor an R_L unit"),
    "ideal resistor": (lambda text: into_pair(text, "R1 OUT VDD 43k"), "line 'R1 OUT VDD 43k' is not a subcircuit"),
    "garbled parameter": (lambda text: edit(text, "XRL_u1", r" mult=1", " =1 mult=1"), "XRL_u1: cannot read '=1'"),
    "garbled line": (lambda text: into_pair(text, "@@ 4k7 ~~"), "line '@@ 4k7 ~~' is not a subcircuit"),
    "name used twice": (lambda text: edit(text, "XRL_u2", r"^XRL_u2", "XRL_u1"), "instance names used twice: xrl_u1"),
    "core subcircuit missing": (lambda text: text.split("\n* expanding")[0],
                                "exactly one subcircuit outrig_squarer_core, it has 0"),
    "core miswired inside": (lambda text: edit(text, "XM4_c0u0", r" n1 ", " n2 "),
                             "outrig_squarer_core: XM4_c0u0: gate on n2, expected n1"),
    "switch miswired inside": (lambda text: edit(text, "XMSW_c0u0", r" W=2.5 ", " W=3 "),
                               "outrig_squarer_core: XMSW_c0u0: W=3, expected 2.5"),
    "line outside the subcircuits": (lambda text: text + "XRL_u9 OUT VDD VSS sky130_fd_pr__res_high_po_1p41\n",
                                     "lies outside every .subckt"),
    "no .ends": (lambda text: text.replace("\n.ends\n", "\n", 1), "no .ends closes"),
    "empty file": (lambda text: "", f"exactly one line '.subckt {pair.CELL}"),
}


def test_messages_differ():
    messages = [message for _, message in MISWIRED.values()]
    assert len(set(messages)) == len(messages)


@pytest.mark.parametrize("case", MISWIRED)
def test_miswired_netlist_refused(made_up_text, made_up, case):
    change, expected = MISWIRED[case]
    problems = pair.check_netlist(change(made_up_text), made_up)
    assert any(expected in problem for problem in problems), problems


def test_wrong_model_either_way(made_up_text, made_up):
    """The width asked for comes from the sizing, so a netlist of 1p41 units fails a sizing of 0p69 units."""
    narrow = dataclasses.replace(made_up, resistor=Resistor(0.69, 40.0, 4))
    problems = pair.check_netlist(made_up_text, narrow)
    assert sum("expected sky130_fd_pr__res_high_po_0p69" in problem for problem in problems) == 4


# WRITE_NETLIST ON THE PAIR

@pytest.mark.parametrize("body, message", [
    ("exit 0", "wrote no"),
    # these write into the folder given after -o
    ('while [ "$1" != -o ]; do shift; done; printf ".subckt outrig_squarer_pair VDD VSS PD VM VIP VIN OUT\\n'
     f'.ends\\n" > "$2/{pair.CELL}.spice"', "exactly one subcircuit outrig_squarer_core"),
    ('while [ "$1" != -o ]; do shift; done; printf ".subckt outrig_squarer_core VDD VSS PD VM VIN OUT\\n.ends\\n"'
     f' > "$2/{pair.CELL}.spice"', f"exactly one line '.subckt {pair.CELL}"),
])
def test_xschem_faults(tmp_path, body, message):
    with pytest.raises(SchematicError, match=message):
        write_netlist(pair.SCHEMATIC, tmp_path / "out", xschem=fake_xschem(tmp_path, body),
                      frame=pair.frame_problems)


# OPERATING POINT AGAINST HAND_CORE AND HAND_LOAD

def misses(figures, limit=LIMIT):
    values = figures.get("out_difference_mv")
    if values is None or len(values) != 1:
        return [f"out_difference_mv missing or given {len(values or [])} times"]
    if abs(values[0]) > limit:
        return [f"OUT differs by {values[0]:.3g} mV, beyond {limit:g} mV"]
    return []


@pytest.mark.parametrize("value, count", [(0.99, 0), (-0.99, 0), (1.01, 1), (-1.01, 1)])
def test_limit(value, count):
    assert len(misses({"out_difference_mv": [value]})) == count


def test_missing_figure_is_a_miss():
    assert misses({"out_hand": [2.9]}) == ["out_difference_mv missing or given 0 times"]
    assert misses({"out_difference_mv": [0.1, 0.2]}) == ["out_difference_mv missing or given 2 times"]


def short_one_unit(text, last, inner):
    """R_L one unit short: the line of the last unit goes, and its inner node becomes OUT."""
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != [last]]
    assert len(kept) == len(lines) - 1, f"no single line for {last}"
    changed, count = re.subn(rf"(?<=\s){inner}(?=\s)", "out", "".join(kept))
    assert count == 1, f"{inner} is not on exactly one line besides {last}"
    return changed


# hand_core has no power-down devices, and the drop of MSW alone moves OUT by about 13 mV, so the pair is
# compared with MSW shorted and the pull-downs left out.
def test_operating_point(netlist, result, tmp_path):
    units = result.resistor.units
    assert units >= 2, "a unit cannot be dropped from an R_L of one unit"
    last, inner = f"_u{units - 1}", f"rl_s{units - 1}"
    bare = tmp_path / "bare_pair.spice"
    bare.write_text(without_power_down(netlist.read_text()))
    short_pair = tmp_path / "short_pair.spice"
    short_pair.write_text(short_one_unit(bare.read_text(), f"XRL{last}", inner))
    short_hand = tmp_path / "short_hand.spice"
    short_hand.write_text(short_one_unit(sizing.NETLIST.read_text(), f"xrl{last}", inner))

    bench = CASES / "pair_schematic_op.sp"
    runs = {"as drawn": [sizing.NETLIST, bare], "schematic short": [sizing.NETLIST, short_pair],
            "hand short": [short_hand, bare]}
    decks = [write_deck(bench, "tt", cells, {"vdd": 3.3}) for cells in runs.values()]
    outcomes = run_together([lambda deck=deck: parse_figures(run_deck(deck)[0]) for deck in decks])
    figures = dict(zip(runs, (result_of(outcome) for outcome in outcomes)))

    assert misses(figures["as drawn"]) == []
    assert 0 < figures["as drawn"]["out_hand"][0] < result.design.vdd
    for case in ("schematic short", "hand short"):
        assert len(misses(figures[case])) == 1 and "beyond" in misses(figures[case])[0], case
