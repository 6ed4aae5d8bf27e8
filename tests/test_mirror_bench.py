import re
from functools import partial
from pathlib import Path

import pytest

from outrig.measure.ngspice import NgspiceError, result_of, run_bench, run_together

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/mirror_ratio.sp"
STANDINS = ROOT / "tests/cases/mirror_standins.spice"
CELLS = ("n_w5l5_s3_1to1", "n_w5l5_1to4", "p_w8l3_1to2")

# A 1 % wider unit does not give exactly 1 % more current, because the kit's model parameters
# depend on W: the 5 um nFET reads up to +1.13 % and the 8 um pFET +0.97 %. A band of 0.25 points
# holds that spread and still tells +1 % from +2 % or from -1 %.
TOLERANCE = 0.25

# output width scale, expected ratio_err_pct of every cell
CASES = {
    "equal_units": (1.0, 0.0),
    "output_1pct_wider": (1.01, 1.0),
    "output_1pct_narrower": (0.99, -1.0),
}


def run(cells, out_scale=1.0):
    return run_bench(BENCH, cells=[cells], section="tt", params={"vdd": 3.3, "out_scale": out_scale})


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_bench")

    # every output column's top drain is cut from OUT, so nothing drives the output port
    text = re.sub(r"^(XB\S*) OUT ", r"\1 cut ", STANDINS.read_text(), flags=re.MULTILINE)
    assert text.count(" cut ") == 8
    open_output = folder / "open.spice"
    open_output.write_text(text)

    text = STANDINS.read_text()
    start = text.index(".subckt outrig_mirror_n_w5l5_1to4")
    missing = folder / "missing.spice"
    missing.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])

    calls = {
        **{out_scale: partial(run, STANDINS, out_scale) for out_scale, _ in CASES.values()},
        "doubled": partial(run, STANDINS, 1.02),
        "open": partial(run, open_output),
        "missing": partial(run, missing),
    }
    return dict(zip(calls, run_together(calls.values())))


@pytest.mark.parametrize("out_scale, expected", CASES.values(), ids=CASES.keys())
def test_mirror_ratio(runs, out_scale, expected):
    figures = result_of(runs[out_scale])

    # ratio_err_pct comes once per cell, in the order of the named copies
    errors = figures["ratio_err_pct"]
    assert errors == [figures[f"ratio_err_{cell}_pct"][0] for cell in CELLS]
    tolerance = TOLERANCE if expected else 0.01
    assert errors == [pytest.approx(expected, abs=tolerance)] * len(CELLS)


def test_doubled_output_is_not_read_as_1pct(runs):
    errors = result_of(runs["doubled"])["ratio_err_pct"]
    assert all(error > 1 + TOLERANCE for error in errors)


def test_open_output_reads_far_out(runs):
    errors = result_of(runs["open"])["ratio_err_pct"]
    assert errors == [pytest.approx(-100, abs=1)] * len(CELLS)


def test_missing_cell_fails(runs):
    with pytest.raises(NgspiceError):
        result_of(runs["missing"])
