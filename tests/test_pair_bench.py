from functools import partial
from pathlib import Path

import pytest

from outrig.measure.ngspice import result_of, run_bench, run_together

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/pair_offset.sp"
STANDINS = ROOT / "tests/cases/pair_standins.spice"

# gate A offset, gate B offset, expected vos_uv of both pairs
CASES = {
    "equal_halves": (0, 0, 0),
    "plus_1mV_gate_a": (1e-3, 0, 1000),
    "minus_1mV_gate_a": (-1e-3, 0, -1000),
    "plus_1mV_gate_b": (0, 1e-3, -1000),
}


def run(gate_a_offset, gate_b_offset):
    return run_bench(BENCH, cells=[STANDINS], section="tt",
                     params={"vdd": 3.3, "gate_a_offset": gate_a_offset, "gate_b_offset": gate_b_offset})


@pytest.fixture(scope="module")
def runs():
    calls = {(gate_a_offset, gate_b_offset): partial(run, gate_a_offset, gate_b_offset)
             for gate_a_offset, gate_b_offset, _ in CASES.values()}
    return dict(zip(calls, run_together(calls.values())))


@pytest.mark.parametrize("gate_a_offset, gate_b_offset, expected", CASES.values(), ids=CASES.keys())
def test_pair_offset(runs, gate_a_offset, gate_b_offset, expected):
    figures = result_of(runs[gate_a_offset, gate_b_offset])

    # vos_uv comes once per pair, nMOS first
    offsets = figures["vos_uv"]
    assert offsets == figures["vos_n_uv"] + figures["vos_p_uv"]

    tolerance = 0.02 * abs(expected) if expected else 1.0
    assert offsets == [pytest.approx(expected, abs=tolerance)] * 2
