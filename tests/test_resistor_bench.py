from functools import partial
from pathlib import Path

import pytest

from outrig.measure.ngspice import NgspiceError, result_of, run_bench, run_together

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/res_ratio.sp"
STANDINS = ROOT / "tests/cases/res_standins.spice"
SCHEMATICS = sorted((ROOT / "schematics").glob("outrig_res_*.spice"))
CELLS = ("1to1", "1to8", "par2to4")
TOLERANCE = 0.05        # percentage points

# spare unit in A, spare unit in B, expected ratio_err_pct of the 1:1, 1:8 and parallel 2:4 cells
CASES = {
    "no_spare": (0, 0, (0, 0, 0)),
    "spare_in_b": (0, 1, (100 * (5 / 4 - 1), 100 * (9 / 8 - 1), 100 * ((2 / 5) / (2 / 4) - 1))),
    "spare_in_a": (1, 0, (100 * (4 / 5 - 1), 100 * (8 / 2 / 8 - 1), 100 * ((3 / 4) / (2 / 4) - 1))),
}

# replaced element line, replacement, cell that reads the open chain
OPENS = [
    ("XB4 b3 b4 B", "XB4 b3 open B", "1to8"),
    ("XA1 P a1 B", "XA1 P open B", "1to1"),
]


def errors(figures):
    named = [figures[f"ratio_err_{cell}_pct"][0] for cell in CELLS]
    assert figures["ratio_err_pct"] == named
    return named


def schematics_with(cells, old, new):
    text = "".join(path.read_text() for path in SCHEMATICS)
    assert text.count(old) == 1
    cells.write_text(text.replace(old, new))
    return cells


def run(cells, **params):
    return run_bench(BENCH, cells=cells, section="tt", params=params)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor_bench")
    opens = {cell: schematics_with(folder / f"open_{cell}.spice", old, new) for old, new, cell in OPENS}
    missing = folder / "missing.spice"
    missing.write_text("".join(path.read_text() for path in SCHEMATICS if "1to8" not in path.name))

    calls = {
        "schematics": partial(run, SCHEMATICS),
        **{(extra_a, extra_b): partial(run, [STANDINS], extra_a=extra_a, extra_b=extra_b)
           for extra_a, extra_b, _ in CASES.values()},
        **{f"open_{cell}": partial(run, [cells]) for cell, cells in opens.items()},
        "missing": partial(run, [missing]),
    }
    return dict(zip(calls, run_together(calls.values())))


def test_schematics_read_zero(runs):
    assert len(SCHEMATICS) == len(CELLS)
    figures = result_of(runs["schematics"])
    assert errors(figures) == [pytest.approx(0, abs=1e-3)] * len(CELLS)


@pytest.mark.parametrize("extra_a, extra_b, expected", CASES.values(), ids=CASES.keys())
def test_spare_unit(runs, extra_a, extra_b, expected):
    figures = result_of(runs[extra_a, extra_b])
    assert errors(figures) == [pytest.approx(value, abs=TOLERANCE) for value in expected]


@pytest.mark.parametrize("old, new, cell", OPENS)
def test_open_section_fails(runs, old, new, cell):
    # ngspice solves an open chain through gmin, so the figure comes out but is far off
    figures = result_of(runs[f"open_{cell}"])
    assert abs(figures[f"ratio_err_{cell}_pct"][0]) > 50
    assert sum(abs(value) > 0.5 for value in figures["ratio_err_pct"]) == 1


def test_missing_cell_fails(runs):
    with pytest.raises(NgspiceError):
        result_of(runs["missing"])
