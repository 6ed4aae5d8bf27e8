from functools import partial

import pytest

from outrig.hand import fit, sizing
from outrig.hand.study import hand_figures
from outrig.measure.ngspice import result_of, run_together
from outrig.study import vertex
from outrig.xschem import core as core_schematic
from outrig.xschem.netlist import write_netlist

AGREEMENT = 0.25  # hand k against square.k
POINT = ("tt", 27)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("squarer_benches")
    core = write_netlist(core_schematic.SCHEMATIC, folder / "xschem", frame=core_schematic.frame_problems)
    hand = sizing.size(sizing.Devices(fit.load()))
    corner, temperature = POINT
    calls = {
        "square": partial(vertex.run_bench, "square", corner, temperature, hand.vm, hand.vcm, folder / "square", core),
        "harm": partial(vertex.run_bench, "harm", corner, temperature, hand.vm, hand.vcm, folder / "harm", core),
    }
    outcomes = dict(zip(calls, run_together(calls.values())))

    # The study runs its own pool, so it comes after the two bench runs
    try:
        outcomes["study"] = vertex.study(hand.vm, hand.vcm, folder / "vertex", [POINT], core)
    except Exception as error:
        outcomes["study"] = error
    return hand, outcomes


def test_square_gain_against_hand(runs):
    hand, outcomes = runs
    simulated = result_of(outcomes["square"])["k"]
    expected = hand_figures(hand)["gain_core"]
    assert abs(expected / simulated - 1) <= AGREEMENT


# The 2fin term of the harm bench is k A^2 / 2 with k from the square bench
def test_harm_2fin_term_against_square_gain(runs):
    _, outcomes = runs
    gain = result_of(outcomes["square"])["k"]
    figures = result_of(outcomes["harm"])
    assert figures["x2_mv"] == pytest.approx(gain * vertex.AMPLITUDE**2 / 2 * 1e3, rel=0.03)
    assert figures["vi_peak_v"] == pytest.approx(vertex.AMPLITUDE, rel=1e-3)
    assert figures["lin20_pass"] == (1 if figures["lin_dbc"] <= -20 else 0)


def test_vertex_table_row_is_current(runs):
    hand, outcomes = runs
    found = result_of(outcomes["study"])
    document = vertex.DOC.read_text()
    assert vertex.level_row(POINT, found[POINT]) in document
    assert vertex.linear_row(POINT, found[POINT]) in document
    assert f"VM is held at {hand.vm:.4f} V" in document
