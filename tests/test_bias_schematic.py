import re

import pytest

from outrig.hand import bias as hand
from outrig.hand import reference as hand_reference
from outrig.hand.sizing import committed_sizing
from outrig.xschem import bias, top
from outrig.xschem.blocks import symbol_pins
from outrig.xschem.netlist import SchematicError, write_netlist


@pytest.fixture(scope="module")
def sizing():
    return committed_sizing("test")


@pytest.fixture(scope="module")
def bias_text(tmp_path_factory):
    return write_netlist(bias.SCHEMATIC, tmp_path_factory.mktemp("bias"), frame=bias.frame_problems).read_text()


@pytest.fixture(scope="module")
def top_text(tmp_path_factory):
    return write_netlist(top.SCHEMATIC, tmp_path_factory.mktemp("top"), frame=top.frame_problems).read_text()


def replace_once(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} does not occur"
    return changed


def drop_lines(text, pattern):
    kept = [line for line in text.splitlines(keepends=True) if not re.match(pattern, line)]
    assert len(kept) < len(text.splitlines()), f"nothing matches {pattern!r}"
    return "".join(kept)


# PART LIST

def test_replicas_are_half_a_core(sizing):
    parts = {part.name: part for part in hand.parts(sizing)}
    assert parts["SR_M3"].count == sizing.devices.pmos.columns // 2
    for name in ("SR_M1", "SR_M2", "SR_M4", "SR_M5", "OR_M1", "OR_M4"):
        assert parts[name].count == sizing.devices.nmos.columns // 2
        assert (parts[name].width, parts[name].length, parts[name].series) == (
            sizing.devices.nmos.width, sizing.devices.nmos.length, sizing.devices.nmos.series)
    assert parts["OR_RL"].series == 4 * sizing.resistor.units


@pytest.mark.parametrize("columns", [0, 1, 3])
def test_a_half_core_needs_an_even_column_count(columns):
    with pytest.raises(hand.BiasDesignError, match="even column count"):
        hand.replica_columns(columns)


def test_every_reference_output_has_a_net():
    nets = hand.reference_nets()
    assert set(nets) == set(hand_reference.PORTS)
    assert nets["ISRV_N"] == "sa_vbp" and nets["ISRV_P"] == "sa_vbn"


def test_a_reference_output_without_a_net_is_refused(monkeypatch):
    monkeypatch.setattr(hand, "CASCODE_BIAS", {"ISRV_P": "sa_vbn"})
    with pytest.raises(hand.BiasDesignError, match="ISRV_N"):
        hand.reference_nets()


def test_every_mos_part_holds_a_power_down_state(sizing):
    """Every VM, follower drain, n1 replica and replica n1 and n2 has a pull-down on PD."""
    parts = hand.parts(sizing)
    held = {part.nets[0] for part in parts if part.kind == "nmos" and part.nets[1] == "PD"}
    for follower in hand.FOLLOWERS:
        p = follower.prefix.lower()
        assert {follower.output, f"{p}_d", f"{p}_n1"} <= held
    assert {"sr_n1", "sr_n2", "or_n1", "or_n2", "VCM"} <= held


# BIAS NETLIST

def test_drawn_bias_netlist_is_clean(bias_text, sizing):
    assert bias.check_netlist(bias_text, sizing) == []


BIAS_FAULTS = {
    "shunt column missing": (lambda text: drop_lines(text, r"XFM_SH_c1u"), "FM_SH: 4 units, expected 2 x 4"),
    "cascode on the wrong gate": (lambda text: replace_once(text, r"^(XSA_P4C_c0u0 \S+) sa_vbp ", r"\1 VDD "),
                                  "XSA_P4C_c0u0: terminal 2 on vdd, expected sa_vbp"),
    "reference output swapped": (lambda text: replace_once(text, r"^xref VDD VSS PD fm_d fm_n1",
                                                           "xref VDD VSS PD fm_n1 fm_d"),
                                 "xref: IVM_P on fm_n1, expected fm_d"),
    "reference missing": (lambda text: drop_lines(text, r"xref "), "needs one instance xref"),
    "stray device": (lambda text: replace_once(text, r"^\.ends", "XSTRAY_c0u0 a b c d sky130_fd_pr__nfet_g5v0d10v5 "
                                                                "W=1 L=1 nf=1\n.ends"),
                     "XSTRAY_c0u0 belongs to no part"),
    "garbled line": (lambda text: replace_once(text, r"^\.ends", "junk\n.ends"), "is not a subcircuit instance"),
}


@pytest.mark.parametrize("fault", BIAS_FAULTS)
def test_bias_check_finds(bias_text, sizing, fault):
    change, message = BIAS_FAULTS[fault]
    problems = bias.check_netlist(change(bias_text), sizing)
    assert any(message in problem for problem in problems), problems


def test_bias_netlist_without_the_reference_subcircuit_fails(bias_text, sizing):
    start = bias_text.index(".subckt outrig_ref")
    cut = bias_text[:start]
    assert any("exactly one subcircuit outrig_ref" in problem for problem in bias.check_netlist(cut, sizing))


def test_empty_bias_netlist_fails(sizing):
    assert bias.check_netlist("", sizing)


# TOP NETLIST

def test_drawn_top_netlist_is_clean(top_text, sizing):
    assert top.check_netlist(top_text, sizing) == []


TOP_FAULTS = {
    "VM cut between the blocks": (lambda text: replace_once(text, r"^(xbias VDD VSS PD VCM) VM ", r"\1 VMX "),
                                  "xbias: VM on vmx, expected vm"),
    "pair missing": (lambda text: drop_lines(text, r"xpair "), "xpair (outrig_squarer_pair) is missing"),
    "wrong cell": (lambda text: replace_once(text, r"^(xbias .*) outrig_bias$", r"\1 outrig_ref"),
                   "xbias: cell outrig_ref, expected outrig_bias"),
    "fault inside the bias": (lambda text: drop_lines(text, r"XSA_N5OC_c0u0 "),
                              "outrig_bias: SA_N5OC"),
    "port order": (lambda text: replace_once(text, r"^\.subckt outrig_squarer VDD VSS PD VIP VIN",
                                             ".subckt outrig_squarer VDD VSS PD VIN VIP"), "must open with"),
}


@pytest.mark.parametrize("fault", TOP_FAULTS)
def test_top_check_finds(top_text, sizing, fault):
    change, message = TOP_FAULTS[fault]
    problems = top.check_netlist(change(top_text), sizing)
    assert any(message in problem for problem in problems), problems


# SYMBOLS

def test_symbol_pins_lie_on_the_sides():
    pins = symbol_pins(bias.symbol())
    assert set(pins) == set(bias.PORTS)
    assert pins["VDD"][2] == (0, -1) and pins["VSS"][2] == (0, 1) and pins["PD"][2] == (-1, 0)
    assert all(pins[pin][2] == (1, 0) for pin in ("VCM", "VM", "OUTREF"))


def test_symbol_without_pins_is_refused():
    with pytest.raises(SchematicError, match="no pin boxes"):
        symbol_pins("v {xschem version=3.4.7}\n")
