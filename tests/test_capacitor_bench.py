from functools import partial
from pathlib import Path

import pytest

from outrig.measure.ngspice import NgspiceError, result_of, run_bench, run_together

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/cap_ratio.sp"
STANDINS = ROOT / "tests/cases/cap_standins.spice"
CELLS = ("outrig_cap_u10_1to1", "outrig_cap_u10_1to4", "outrig_cap_u10_decap")
SCHEMATICS = [ROOT / f"schematics/{cell}.spice" for cell in CELLS]
FAULT_FREE = {"extra_b": 0, "extra_cb_1to1_ff": 0, "extra_cb_1to4_ff": 0, "open_a": 0, "open_b": 0}

# A unit more in B is an exact ratio of kit devices, so 0.05 % is far tighter than a factor of
# 2 or a swapped sense, and far looser than the six digits that the bench prints.
TOLERANCE_PCT = 0.05


def run(cells=(STANDINS,), **faults):
    return run_bench(BENCH, cells=list(cells), section="tt", params={**FAULT_FREE, **faults})


def one_percent_more_on_cb():
    equal = run()
    return run(extra_cb_1to1_ff=equal["cb_1to1_ff"][0] / 100,
               extra_cb_1to4_ff=equal["cb_1to4_ff"][0] / 100)


def ratio_errors(figures):
    """ratio_err_pct of the 1:1 and the 1:4 cell, checked against their named copies."""
    errors = figures["ratio_err_pct"]
    assert errors == figures["ratio_err_1to1_pct"] + figures["ratio_err_1to4_pct"]
    return errors


def subcircuits(path):
    """Ports and element lines of each subcircuit in a SPICE file."""
    found, name = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and not words[0].startswith("*"):
            found[name][1].append(words)
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # no join at all: the operating point is singular and the ratio a division by zero
    lines = STANDINS.read_text().splitlines()
    floating = tmp_path_factory.mktemp("capacitor_bench") / "floating.spice"
    floating.write_text("\n".join(line for line in lines if not line.startswith("rjoin_a")) + "\n")

    # The 1 % run waits for a run of its own at equal C_B, so it goes first.
    calls = {
        "one_percent_more_on_cb": one_percent_more_on_cb,
        "schematics": partial(run, SCHEMATICS),
        "equal": run,
        "extra_b": partial(run, extra_b=1),
        "open_a": partial(run, open_a=1),
        "open_b": partial(run, open_b=1),
        "floating": partial(run, [floating]),
        "two_schematics": partial(run, SCHEMATICS[::2]),
        "no_cell": partial(run, []),
    }
    return dict(zip(calls, run_together(calls.values())))


@pytest.mark.parametrize("path", SCHEMATICS + [STANDINS], ids=lambda path: path.name)
def test_ring_port_b_carries_no_device(path):
    found = subcircuits(path)
    assert set(found) >= ({path.stem} if path in SCHEMATICS else set(CELLS))
    for name, (ports, elements) in found.items():
        assert ports[-1] == "B", name
        assert elements, name
        assert all("B" not in words[1:] for words in elements), name


def test_schematics_read_zero(runs):
    figures = result_of(runs["schematics"])
    assert ratio_errors(figures) == [pytest.approx(0, abs=TOLERANCE_PCT)] * 2

    # sections of 2, 2, 1 and 4 units, and 4 units in parallel
    unit = figures["ca_1to4_ff"][0]
    assert 150 < unit < 250
    for name, units in (("ca_1to1_ff", 2), ("cb_1to1_ff", 2), ("cb_1to4_ff", 4), ("c_decap_ff", 4)):
        assert figures[name] == [pytest.approx(units * unit, rel=1e-4)], name


def test_equal_standins_read_zero(runs):
    assert ratio_errors(result_of(runs["equal"])) == [pytest.approx(0, abs=TOLERANCE_PCT)] * 2


def test_one_more_unit_in_b(runs):
    # 3 over 2 and 5 over 4 of the drawn ratio
    assert ratio_errors(result_of(runs["extra_b"])) == [pytest.approx(50, abs=TOLERANCE_PCT),
                                            pytest.approx(25, abs=TOLERANCE_PCT)]


def test_one_percent_more_on_cb(runs):
    figures = result_of(runs["one_percent_more_on_cb"])
    assert ratio_errors(figures) == [pytest.approx(1, abs=0.01)] * 2


def test_section_a_on_an_open_reads_far_out(runs):
    # C_A reads about 1e-16 fF, so the ratio error is some 1e20 %
    assert all(error > 1e6 for error in ratio_errors(result_of(runs["open_a"])))


def test_section_b_on_an_open_reads_minus_100(runs):
    assert ratio_errors(result_of(runs["open_b"])) == [pytest.approx(-100, abs=TOLERANCE_PCT)] * 2


def test_floating_section_fails(runs):
    with pytest.raises(NgspiceError):
        result_of(runs["floating"])


def test_missing_cell_fails(runs):
    with pytest.raises(NgspiceError, match="unknown subckt"):
        result_of(runs["two_schematics"])
    with pytest.raises(NgspiceError):
        result_of(runs["no_cell"])
