import math
from functools import partial
from pathlib import Path

import pytest

from outrig.measure.ngspice import NgspiceError, result_of, run_bench, run_together

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/pnp_dvbe.sp"
STANDINS = ROOT / "tests/cases/pnp_standins.spice"
CELLS = ("e3p40", "e3p40_5x5")
SCHEMATICS = [ROOT / f"schematics/outrig_pnp_{name}.spice" for name in ("e3p40_1to8", "e3p40_1to8_5x5")]
FAULT_FREE = {"extra_en": 0, "r_e1_ohm": 0, "swap": 0, "open_e1": 0, "open_b": 0}

BOLTZMANN_EV = 8.617333262e-5
IE = 1e-6

# The kit model of the 3.40 um unit reads 1.2 % above V_T ln 8 at tt and 27 C, mostly from its
# reverse Early voltage. 2 % holds it and catches a factor of 2 or a swapped sense by far.
HAND_TOLERANCE_PCT = 2

TEMPS = [-40, 125]
OPENS = ["open_e1", "open_b"]


def hand_mv(temp, ratio=8):
    return 1000 * BOLTZMANN_EV * (temp + 273.15) * math.log(ratio)


def run(cells=(STANDINS,), temp=None, tmp_path=None, **faults):
    cells = list(cells)
    if temp is not None:
        setting = tmp_path / f"temp_{temp}.spice"
        setting.write_text(f".temp {temp}\n")
        cells.append(setting)
    params = {**FAULT_FREE, **faults} if STANDINS in cells else {}
    return run_bench(BENCH, cells=cells, section="tt", params=params)


def errors(figures):
    """dvbe_err_pct of every cell, checked against their named copies."""
    named = [figures[f"dvbe_err_{cell}_pct"][0] for cell in CELLS]
    assert figures["dvbe_err_pct"] == named
    return named


def dvbe_mv(figures):
    return [figures[f"dvbe_{cell}_mv"][0] for cell in CELLS]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp_bench")
    garbled = folder / "garbled.spice"
    garbled.write_text(SCHEMATICS[0].read_text().replace("XB8 C B EN", "XB8 C B"))

    calls = {
        "schematics": partial(run, SCHEMATICS),
        "standins": run,
        **{f"temp_{temp}": partial(run, SCHEMATICS, temp=temp, tmp_path=folder) for temp in TEMPS},
        "extra_en": partial(run, extra_en=1),
        "r_e1_ohm": partial(run, r_e1_ohm=1000),
        "swap": partial(run, swap=1),
        **{fault: partial(run, **{fault: 1}) for fault in OPENS},
        "one_schematic": partial(run, SCHEMATICS[:1]),
        "no_cell": partial(run, []),
        "garbled": partial(run, [garbled] + SCHEMATICS[1:]),
    }
    return dict(zip(calls, run_together(calls.values())))


@pytest.fixture(scope="module")
def schematic_figures(runs):
    return result_of(runs["schematics"])


@pytest.fixture(scope="module")
def standin_figures(runs):
    return result_of(runs["standins"])


# HAND COMPARISON

def test_schematics_against_vt_ln_n_at_27c(schematic_figures):
    figures = schematic_figures
    assert figures["vt_mv"] == [pytest.approx(1000 * BOLTZMANN_EV * 300.15, abs=1e-4)]
    assert figures["hand_mv"] == [pytest.approx(hand_mv(27), abs=1e-4)]
    for cell, value in zip(CELLS, dvbe_mv(figures)):
        assert value == pytest.approx(hand_mv(27), rel=HAND_TOLERANCE_PCT / 100), cell
    # the figure is the same comparison, in percent
    for value, error in zip(dvbe_mv(figures), errors(figures)):
        assert error == pytest.approx(100 * (value / figures["hand_mv"][0] - 1), abs=1e-3)


def test_schematics_with_and_without_dummies(schematic_figures):
    e3p40, e3p40_5x5 = errors(schematic_figures)
    assert e3p40 == pytest.approx(e3p40_5x5, abs=1e-4)
    assert 0.5 < e3p40 < 2


@pytest.mark.parametrize("temp", TEMPS)
def test_thermal_voltage_follows_the_simulated_temperature(runs, temp):
    # a V_T fixed at 27 C would read -22 % at -40 C and +33 % at 125 C
    figures = result_of(runs[f"temp_{temp}"])
    assert figures["vt_mv"] == [pytest.approx(1000 * BOLTZMANN_EV * (temp + 273.15), abs=1e-4)]
    for cell, value in zip(CELLS, dvbe_mv(figures)):
        assert value == pytest.approx(hand_mv(temp), rel=HAND_TOLERANCE_PCT / 100), cell


# STAND-INS

def test_standins_read_as_the_schematics(standin_figures, schematic_figures):
    assert errors(standin_figures) == [pytest.approx(value, abs=0.01)
                                       for value in errors(schematic_figures)]


def test_one_more_unit_in_en(runs, standin_figures):
    # 1:9 instead of 1:8 scales dV_BE by ln 9 / ln 8, less a little from the current level
    base, extra = errors(standin_figures), errors(result_of(runs["extra_en"]))
    for before, after in zip(base, extra):
        assert (1 + after / 100) / (1 + before / 100) == pytest.approx(math.log(9) / math.log(8),
                                                                       rel=1e-3)


def test_resistor_in_series_with_e1(runs, standin_figures):
    # 1 kOhm at 1 uA adds 1 mV, 1.86 % of V_T ln 8, near the size of the limit
    base, shifted = errors(standin_figures), errors(result_of(runs["r_e1_ohm"]))
    step = 100 * 1000 * IE * 1000 / hand_mv(27)
    for before, after in zip(base, shifted):
        assert after - before == pytest.approx(step, abs=1e-3)


def test_swapped_emitters_read_minus_200(runs):
    for error in errors(result_of(runs["swap"])):
        assert -210 < error < -200


@pytest.mark.parametrize("fault", OPENS)
def test_open_single_unit_reads_far_out(runs, fault):
    assert all(error > 1e4 for error in errors(result_of(runs[fault])))


def test_missing_cell_fails(runs):
    with pytest.raises(NgspiceError, match="unknown subckt"):
        result_of(runs["one_schematic"])
    with pytest.raises(NgspiceError):
        result_of(runs["no_cell"])


def test_garbled_cell_fails(runs):
    with pytest.raises(NgspiceError):
        result_of(runs["garbled"])
