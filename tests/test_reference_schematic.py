import dataclasses
import re

import pytest

from outrig.hand import reference as hand
from outrig.xschem import reference
from outrig.xschem.drawing import NOTICE
from outrig.xschem.netlist import write_netlist
from outrig.xschem.reference import CELL, PORTS, check_netlist, frame_problems

HEAD = f".subckt {CELL} {' '.join(PORTS)}"

# The part list with two columns of chains for R2 and MWY, apart from the drawn one
SPLIT = {"R2": (2, 4), "MWY": (2, 3)}
CHAINS = tuple(dataclasses.replace(part, count=SPLIT[part.name][0], series=SPLIT[part.name][1])
               if part.name in SPLIT else part for part in hand.all_parts())


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    return write_netlist(reference.SCHEMATIC, tmp_path_factory.mktemp("xschem"), frame=frame_problems).read_text()


@pytest.fixture(scope="module")
def chains_text(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chains")
    drawn = folder / f"{CELL}.sch"
    drawn.write_text(reference.schematic(CHAINS))
    return write_netlist(drawn, folder / "out", frame=frame_problems).read_text()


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


def drop(text, name):
    lines = text.splitlines(keepends=True)
    first = [index for index, line in enumerate(lines) if line.startswith(f"{name} ")]
    assert len(first) == 1, f"no single line for {name}"
    last = first[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    return "".join(lines[:first[0]] + lines[last + 1:])


def before_ends(text, line):
    assert text.count("\n.ends\n") == 1
    return text.replace("\n.ends\n", f"\n{line}\n.ends\n")


# GENERATED SCHEMATIC AND SYMBOL

def test_schematic_is_generated():
    assert reference.SCHEMATIC.read_text() == reference.schematic()


def test_symbol_is_generated():
    assert reference.SYMBOL.read_text() == reference.symbol()


def test_schematic_says_it_is_generated():
    lines = reference.SCHEMATIC.read_text().splitlines()
    assert any(line.startswith(f"T {{{NOTICE}}}") for line in lines)


def test_every_unit_is_drawn():
    names = re.findall(r"^C \{sky130_fd_pr/\S+\.sym\} .*\{name=(\S+) ", reference.schematic(), re.MULTILINE)
    assert len(names) == len(set(names)) == sum(part.units for part in hand.all_parts())


def test_symbol_pins():
    pins = re.findall(r"^B 5 .* \{name=(\w+) dir=(\w+)\}$", reference.symbol(), re.MULTILINE)
    assert [name for name, _ in pins] == list(PORTS)
    assert dict(pins) == {"VDD": "inout", "VSS": "inout", "PD": "in"} | {pin: "out" for pin in PORTS[3:]}


def test_symbol_instance(tmp_path):
    """An instance of the symbol, each pin on a net named after it, netlists with the pins in order."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{CELL}.sym}} 0 0 0 0 {{name=x1}}"]
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", reference.SYMBOL.read_text(), re.MULTILINE)
    for index, (x1, y1, x2, y2, port) in enumerate(boxes):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        pin = reference.PIN_SYMBOLS[reference.DIRECTIONS[port]]
        lines.append(f"C {{{pin}}} {x:g} {y:g} 0 0 {{name=p{index} lab=net_{port}}}")
    parent = tmp_path / "ref_parent.sch"
    parent.write_text("\n".join(lines) + "\n")
    text = write_netlist(parent, tmp_path / "out", frame=lambda text: []).read_text()
    instances = [line for line in text.splitlines() if line.startswith("x1 ")]
    assert instances == [f"x1 {' '.join('net_' + port for port in PORTS)} {CELL}"]


# UNITS OF A CHAIN

def test_resistor_chain_nets():
    r2 = next(part for part in hand.PARTS if part.name == "R2")
    nets = [reference.unit_nets(r2, 0, step) for step in range(r2.series)]
    assert nets[0] == ["r2t", "r2_c0s1", "VSS"]
    assert nets[-1] == ["r2_c0s7", "VSS", "VSS"]
    assert all(lower[1] == upper[0] for lower, upper in zip(nets, nets[1:]))


def test_mos_chain_runs_from_source_to_drain():
    mwy = next(part for part in hand.PARTS if part.name == "MWY")
    nets = [reference.unit_nets(mwy, 0, step) for step in range(mwy.series)]
    assert nets[0] == ["mwy_c0s1", "r2t", "VDD", "VDD"]
    assert nets[-1] == ["x", "r2t", "mwy_c0s4", "VDD"]
    assert all(lower[0] == upper[2] for lower, upper in zip(nets, nets[1:]))


def test_single_unit_keeps_the_part_nets():
    msu = next(part for part in hand.PARTS if part.name == "MSU")
    assert reference.unit_nets(msu, 0, 0) == list(msu.nets)


# NETLIST OF THE COMMITTED SCHEMATIC

def test_netlist_ports(text):
    heads = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [HEAD]


def test_netlist_matches_the_part_list(text):
    assert check_netlist(text) == []


def test_unit_count(text):
    units = [line for line in text.splitlines() if line.startswith("X")]
    assert len(units) == sum(part.units for part in hand.all_parts())


def test_list_without_msu_refuses_the_netlist(text):
    parts = tuple(part for part in hand.all_parts() if part.name != "MSU")
    assert check_netlist(text, parts) == ["XMSU_c0u0 belongs to no part of the reference"]


def test_made_up_chains(chains_text, text):
    assert check_netlist(chains_text, CHAINS) == []
    assert check_netlist(chains_text) != []
    assert check_netlist(text, CHAINS) != []


# MISWIRED NETLISTS

MOS_UNIT = "sky130_fd_pr__nfet_g5v0d10v5 L=8 W=1 nf=1 mult=1 m=1"

MISWIRED = {
    "MP1 drain on g1b": (lambda text: edit(text, "XMP1_c2u0", r"^XMP1_c2u0 g1a ", "XMP1_c2u0 g1b "),
                         "XMP1_c2u0: terminal 1 on g1b, expected g1a"),
    "Q8 emitter on e1": (lambda text: edit(text, "XQ8_c3u0", r" en sky130", " e1 sky130"),
                         "XQ8_c3u0: terminal 3 on e1, expected en"),
    "MN2 gate on g1b": (lambda text: edit(text, "XMN2_c0u0", r" g1a r2t ", " g1b r2t "),
                        "XMN2_c0u0: terminal 2 on g1b, expected g1a"),
    "MWY gate on VDD": (lambda text: edit(text, "XMWY_c0u2", r" r2t ", " VDD "),
                        "XMWY_c0u2: terminal 2 on vdd, expected r2t"),
    "W changed": (lambda text: edit(text, "XMA1_c0u0", r" W=10 ", " W=9.9 "), "XMA1_c0u0: W=9.9, expected 10"),
    "L changed": (lambda text: edit(text, "XMN2_c0u0", r" L=4 ", " L=4.5 "), "XMN2_c0u0: L=4.5, expected 4"),
    "resistor L changed": (lambda text: edit(text, "XR1_c0u1", r" L=59 ", " L=58 "),
                           "XR1_c0u1: L=58, expected 59"),
    "cap W changed": (lambda text: edit(text, "XCPC_c0u0", r" W=10 ", " W=11 "), "XCPC_c0u0: W=11, expected 10"),
    "W missing": (lambda text: edit(text, "XMSU_c0u0", r" W=0.42 ", " "), "XMSU_c0u0: W is missing"),
    "wider resistor": (lambda text: edit(text, "XR2_c0u5", r"_0p35 ", "_0p69 "), "XR2_c0u5: model"),
    "nMOS model on MP2": (lambda text: edit(text, "XMP2_c1u0", r"pfet", "nfet"), "XMP2_c1u0: model"),
    "two fingers": (lambda text: edit(text, "XM6_c3u0", r" nf=1 ", " nf=2 "), "XM6_c3u0: NF=2, expected 1"),
    "Q8 unit missing": (lambda text: drop(text, "XQ8_c5u0"), "Q8: 7 units, expected 8 x 1"),
    "MSU missing": (lambda text: drop(text, "XMSU_c0u0"), "MSU: 0 units, expected 1 x 1"),
    "extra unknown instance": (lambda text: before_ends(text, f"XMX_c0u0 pgp x VSS VSS {MOS_UNIT}"),
                               "XMX_c0u0 belongs to no part of the reference"),
    "extra unit of a part": (lambda text: before_ends(text, f"XSG6_c1u0 g6 PD VSS VSS {MOS_UNIT}"),
                             "SG6: 2 units, expected 1 x 1"),
    "name used twice": (lambda text: edit(text, "XQ8_c5u0", r"^XQ8_c5u0", "XQ8_c4u0"),
                        "instance names used twice: xq8_c4u0"),
    "MOS unit with m=2": (lambda text: edit(text, "XMSW_c0u0", r" m=1", " m=2"),
                          "XMSW_c0u0: m=2, every unit must be a single device"),
    "MOS unit with mult=2": (lambda text: edit(text, "XMD_c1u0", r" mult=1", " mult=2"),
                             "XMD_c1u0: mult=2, every unit must be a single device"),
    "pnp unit with m=2": (lambda text: edit(text, "XQ1_c0u0", r" m=1", " m=2"),
                          "XQ1_c0u0: m=2, every unit must be a single device"),
    "cap with MF=2": (lambda text: edit(text, "XCC_c0u0", r" MF=1", " MF=2"),
                      "XCC_c0u0: mf=2, every unit must be a single device"),
    "resistor with m=2": (lambda text: edit(text, "XR1_c0u0", r" m=1", " m=2"),
                          "XR1_c0u0: m=2, every unit must be a single device"),
    "R2 chain skips a node": (lambda text: edit(text, "XR2_c0u3", r" r2_c0s4 ", " r2_c0s5 "),
                              "R2: series node r2_c0s5 after XR2_c0u3"),
    "R2 chain shorted to VSS": (lambda text: edit(text, "XR2_c0u3", r" r2_c0s4 ", " VSS "),
                                "R2: the chain from XR2_c0u0 has 4 units, expected 8"),
    "R2 unit turned round": (lambda text: edit(text, "XR2_c0u6", r" r2_c0s6 r2_c0s7 ", " r2_c0s7 r2_c0s6 "),
                             "R2: series node r2_c0s6 after XR2_c0u5"),
    "R1 chain starts on en": (lambda text: edit(text, "XR1_c0u0", r"^XR1_c0u0 eb ", "XR1_c0u0 en "),
                              "R1: 0 chains start on eb, expected 1"),
    "MWY chain cut short": (lambda text: edit(text, "XMWY_c0u2", r"^XMWY_c0u2 mwy_c0s3 ", "XMWY_c0u2 x "),
                            "MWY: the chain from XMWY_c0u0 has 3 units, expected 5"),
    "MWY unit turned round": (lambda text: edit(text, "XMWY_c0u1", r"^XMWY_c0u1 mwy_c0s2 r2t mwy_c0s1 ",
                                                "XMWY_c0u1 mwy_c0s1 r2t mwy_c0s2 "),
                              "MWY: series node mwy_c0s1 after XMWY_c0u0"),
    "MWY series node on a probe": (lambda text: before_ends(text, f"XSNS_c1u0 mwy_c0s2 PD VSS VSS {MOS_UNIT}"),
                                   "MWY: series node mwy_c0s2 after XMWY_c0u1"),
    "garbled instance": (lambda text: before_ends(text, "XMP1_c9u0"),
                         "line 'XMP1_c9u0' is not a subcircuit instance"),
    "element that is no subcircuit": (lambda text: before_ends(text, "C1 g6 VSS 1p"),
                                      "line 'C1 g6 VSS 1p' is not a subcircuit instance"),
    "garbled parameter": (lambda text: edit(text, "XMT1_c0u0", r" W=1 ", " W=1 'x "), "cannot read"),
    "no .ends": (lambda text: re.sub(r"(?m)^\.ends\n", "", text), "exactly one .ends"),
    "ports reordered": (lambda text: text.replace(" PD IVM_P ", " IVM_P PD ", 1), "exactly one line"),
    "other cell": (lambda text: text.replace(HEAD, HEAD.replace(CELL, "nokit_ref"), 1), "exactly one line"),
    "second subcircuit": (lambda text: text + f"{HEAD}\n.ends\n", "exactly one line"),
    "line outside the subcircuit": (lambda text: text + f"XMSU_c1u0 s0 x g6 VSS {MOS_UNIT}\n", "outside"),
    "empty netlist": (lambda text: "", "exactly one line"),
}


@pytest.mark.parametrize("case", MISWIRED)
def test_miswired_netlist_refused(text, case):
    change, expected = MISWIRED[case]
    problems = check_netlist(change(text))
    assert any(expected in problem for problem in problems), problems


CHAINS_MISWIRED = {
    "columns share a series node": (lambda text: edit(text, "XR2_c1u1", r"^XR2_c1u1 r2_c1s1 ", "XR2_c1u1 r2_c0s1 "),
                                    "R2: series node r2_c0s1 after XR2_c0u0"),
    "chain crosses to the other column": (lambda text: edit(text, "XMWY_c0u1", r"^XMWY_c0u1 mwy_c0s2 ",
                                                            "XMWY_c0u1 mwy_c1s2 "),
                                          "MWY: series node mwy_c1s2 after XMWY_c1u1"),
    "one column": (lambda text: drop(drop(drop(drop(text, "XR2_c1u0"), "XR2_c1u1"), "XR2_c1u2"), "XR2_c1u3"),
                   "R2: 4 units, expected 2 x 4"),
}


@pytest.mark.parametrize("case", CHAINS_MISWIRED)
def test_miswired_chains_refused(chains_text, case):
    change, expected = CHAINS_MISWIRED[case]
    problems = check_netlist(change(chains_text), CHAINS)
    assert any(expected in problem for problem in problems), problems
