import math
from collections import Counter

import pytest

from outrig.hand import reference
from outrig.hand.reference import (OUTPUTS, PARTS, PORTS, Output, ReferenceDesignError, all_parts,
                                   output_current, output_parts, plain_stack_left, ptat_current, sink_current,
                                   thermal_voltage, vbe_current)
from outrig.kit import CAPACITOR, NFET, PFET, resistor_model

TERMINALS = {"nmos": 4, "pmos": 4, "pnp": 3, "res": 3, "cap": 2}


def by_name(parts):
    return {part.name: part for part in parts}


# PART LIST

def test_names_are_unique():
    names = [part.name for part in all_parts()]
    assert len(names) == len(set(names))


def test_terminal_count_of_every_kind():
    for part in all_parts():
        assert len(part.nets) == TERMINALS[part.kind], part.name


def test_every_port_is_used_and_no_inner_net_floats():
    uses = Counter(net for part in all_parts() for net in part.nets)
    assert set(PORTS) <= set(uses)
    floating = [net for net, count in uses.items() if count < 2 and net not in PORTS]
    assert floating == []


def test_ports():
    assert PORTS[:3] == ("VDD", "VSS", "PD")
    assert PORTS[3:] == tuple(output.pin for output in OUTPUTS)


def test_models():
    parts = by_name(PARTS)
    assert parts["MN1A"].model == NFET
    assert parts["MP1"].model == PFET
    assert parts["CC"].model == CAPACITOR
    assert parts["R1"].model == resistor_model(1.41)
    assert parts["R2"].model == resistor_model(reference.RESISTOR_WIDTH)
    assert parts["Q1"].model == reference.PNP_UNIT


def test_units():
    parts = by_name(PARTS)
    assert parts["Q8"].units == reference.RATIO
    assert parts["Q1"].units == 1
    assert parts["R2"].units == 8
    assert parts["MWY"].units == 5
    assert parts["MP1"].units == 4


def test_pnp_ratio_and_matched_sources():
    parts = by_name(PARTS)
    assert parts["Q8"].count == 8 * parts["Q1"].count
    assert parts["MP1"].count == parts["MP2"].count
    assert (parts["MP1"].width, parts["MP1"].length) == (parts["MP2"].width, parts["MP2"].length)


def test_start_up_device_lifts_g6():
    assert by_name(PARTS)["MSU"].nets == ("s0", "x", "g6", "VSS")


# OUTPUT PARTS

def test_source_output_has_a_share_of_each_line():
    parts = output_parts((Output("IVM_P", "source", "main VM follower"),))
    assert [(part.name, part.nets[1], part.count) for part in parts] == [
        ("MO_IVM_P_P", "pgp", reference.SOURCE_UNITS), ("MO_IVM_P_C", "pgc", reference.SOURCE_UNITS)]
    assert all(part.nets[0] == "IVM_P" and part.kind == "pmos" for part in parts)


def test_sink_output_mirrors_nref():
    (part,) = output_parts((Output("IVM_N", "sink", "main VM follower"),))
    assert part.name == "MO_IVM_N"
    assert part.nets == ("IVM_N", "nref", "VSS", "VSS")
    assert (part.kind, part.count) == ("nmos", reference.SINK_UNITS)


def test_output_of_no_polarity_fails():
    with pytest.raises(ReferenceDesignError, match="IVM_P"):
        output_parts((Output("IVM_P", "both", "main VM follower"),))


def test_all_parts():
    sources = sum(output.polarity == "source" for output in OUTPUTS)
    assert all_parts()[:len(PARTS)] == PARTS
    assert len(all_parts()) == len(PARTS) + 2 * sources + (len(OUTPUTS) - sources)


# HAND FIGURES

def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert thermal_voltage(-reference.KELVIN) == 0.0


def test_ptat_current():
    assert ptat_current(27, 54.66e3) == pytest.approx(thermal_voltage(27) * math.log(8) / 54.66e3)
    assert ptat_current(27, 54.66e3) == pytest.approx(0.984e-6, rel=1e-3)
    assert ptat_current(125, 54.66e3) > ptat_current(-40, 54.66e3)


@pytest.mark.parametrize("r1", [0.0, -1.0, math.nan])
def test_ptat_current_without_a_resistor_fails(r1):
    with pytest.raises(ReferenceDesignError, match="R1"):
        ptat_current(27, r1)


def test_ptat_current_just_above_zero():
    assert ptat_current(27, 1e-9) > 0


def test_vbe_current():
    assert vbe_current(0.679, 684.3e3) == pytest.approx(0.992e-6, rel=1e-3)
    assert vbe_current(1e-9, 1e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("vbe, r2", [(0.679, 0.0), (0.0, 684.3e3), (-0.679, 684.3e3), (0.679, math.nan),
                                     (math.nan, 684.3e3)])
def test_vbe_current_of_bad_inputs_fails(vbe, r2):
    with pytest.raises(ReferenceDesignError):
        vbe_current(vbe, r2)


def test_plain_stack_left():
    assert plain_stack_left() == pytest.approx(0.14)
    assert plain_stack_left({"a": 1.0, "b": 2.5}, 3.3) == pytest.approx(-0.2)


def test_output_currents_from_the_branches():
    assert output_current(1e-6, 1e-6) == pytest.approx(1e-6)
    assert sink_current(1e-6, 1e-6) == pytest.approx(1e-6)
    assert output_current(0.8e-6, 1.2e-6) == pytest.approx(1e-6)
    assert output_current(2e-6, 0.0) == pytest.approx(1e-6)
    assert sink_current(0.0, 2e-6) == pytest.approx(1e-6)


def test_output_current_follows_the_unit_counts():
    parts = by_name(all_parts())
    ptat, vbe = 1.0, 3.0
    per_unit = ptat / parts["MP1"].count + vbe / parts["MDC"].count
    assert output_current(ptat, vbe) == pytest.approx(parts["MO_IVM_P_P"].count * per_unit)
    mirror = parts["MO_IVM_N"].count / parts["MNR"].count
    assert sink_current(ptat, vbe) == pytest.approx(mirror * (parts["MSP"].count * ptat / parts["MP1"].count
                                                             + parts["MSC"].count * vbe / parts["MDC"].count))


# SINK LINE

def test_sink_line_units():
    assert reference.sink_line_units(all_parts()) == 2 + 4 * 4


def test_line_step_by_hand():
    assert reference.line_step(1.0, 1.2e-15, 0.3e-12, 8.0) == pytest.approx(0.032)


@pytest.mark.parametrize("arguments", [(0.0, 1e-15, 3e-13, 8.0), (1.0, -1e-15, 3e-13, 8.0), (1.0, 1e-15, math.nan, 8.0),
                                       (1.0, 1e-15, 3e-13, math.inf), (1.0, 1e-15, 3e-13, "8")])
def test_line_step_of_bad_figures_fails(arguments):
    with pytest.raises(ReferenceDesignError):
        reference.line_step(*arguments)


@pytest.mark.parametrize("step, time", [(0.03, 75e-9 * math.log(0.03 / 0.00071)), (0.00071, 0.0), (0.0005, 0.0)])
def test_recovery_time(step, time):
    assert reference.recovery_time(step, 0.00071, 75e-9) == pytest.approx(time)


@pytest.mark.parametrize("arguments", [(0.0, 0.00071, 75e-9), (0.03, 0.0, 75e-9), (0.03, 0.00071, math.inf),
                                       (math.nan, 0.00071, 75e-9)])
def test_recovery_time_of_bad_figures_fails(arguments):
    with pytest.raises(ReferenceDesignError):
        reference.recovery_time(*arguments)
