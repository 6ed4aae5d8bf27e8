from functools import partial

import numpy as np
import pytest

from outrig.hand import fit, sizing, study
from outrig.hand.study import StudyError
from outrig.measure.ngspice import result_of, run_together

SWEEP = "dc vsig -0.3 0.3 0.005"
FIGURE_LINE = 'echo "split_n1 = $&split_n1"\n'


@pytest.fixture(scope="module")
def hand():
    return study.hand_figures(sizing.size(sizing.Devices(fit.load())))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    text = study.DECK.read_text()
    assert text.count(SWEEP) == 1
    short_sweep = tmp_path_factory.mktemp("short_sweep") / "hand_core.sp"
    short_sweep.write_text(text.replace(SWEEP, "dc vsig -0.3 0.3 0.01"))

    assert text.count(FIGURE_LINE) == 1
    missing_figure = tmp_path_factory.mktemp("missing_figure") / "hand_core.sp"
    missing_figure.write_text(text.replace(FIGURE_LINE, ""))

    calls = {
        "committed": study.simulate,
        "short_sweep": partial(study.simulate, short_sweep),
        "missing_figure": partial(study.simulate, missing_figure),
    }
    return dict(zip(calls, run_together(calls.values())))


@pytest.fixture(scope="module")
def run(runs):
    return result_of(runs["committed"])


@pytest.fixture(scope="module")
def simulated(run):
    return study.simulated_figures(*run)


# COMMITTED SIZING AGAINST NGSPICE

def test_sweep_read(run):
    _, sweep = run
    assert len(sweep["vi"]) == study.SWEEP_POINTS
    assert sweep["vi"][0] == pytest.approx(-0.3) and sweep["vi"][-1] == pytest.approx(0.3)
    assert np.count_nonzero(sweep["vi"] == 0.0) == 1


def test_hand_agrees(hand, simulated):
    assert study.compare(hand, simulated) == []


# The pair has two cores on one R_L, so its k is twice that of one core on its own R_L
def test_pair_is_two_cores(hand, simulated):
    for figures in (hand, simulated):
        assert figures["gain_pair"] == pytest.approx(2 * figures["gain_core"], rel=0.02)


def test_doc_block_is_generated(hand, simulated):
    text = sizing.DOC.read_text()
    assert sizing.replace_block(text, study.table(hand, simulated), study.BEGIN, study.END) == text


def test_short_sweep(runs):
    with pytest.raises(StudyError, match="hand_core.txt holds 61 points, expected 121"):
        result_of(runs["short_sweep"])


def test_missing_figure(runs):
    with pytest.raises(StudyError, match="printed no split_n1"):
        result_of(runs["missing_figure"])


def sweep_text(shift=0.0, column=2):
    rows = []
    for vi in np.linspace(-0.3, 0.3, study.SWEEP_POINTS):
        values = [vi, 2.8, vi, 3.0, vi, 1.5e-5, vi, 5e-6]
        values[column] += shift
        rows.append(" ".join(f"{value:.8e}" for value in values))
    return "\n".join(rows) + "\n"


def test_sweep_columns_agree():
    sweep = study.read_sweep(sweep_text())
    assert np.count_nonzero(sweep["vi"] == 0.0) == 1


@pytest.mark.parametrize("column", [2, 4, 6])
def test_sweep_columns_differ(column):
    with pytest.raises(StudyError, match="sweep columns"):
        study.read_sweep(sweep_text(shift=1e-3, column=column))


# AGREEMENT BAND

def gains(pair=1.07, core=0.535):
    return {"gain_pair": pair, "gain_core": core}


@pytest.mark.parametrize("ratio, passes", [(1.2501, False), (1.2499, True), (0.7499, False), (0.7501, True)])
@pytest.mark.parametrize("key", ["gain_pair", "gain_core"])
def test_agreement_band(key, ratio, passes):
    simulated = gains()
    hand = {**simulated, key: ratio * simulated[key]}
    misses = study.compare(hand, simulated)
    if passes:
        assert misses == []
    else:
        assert len(misses) == 1 and misses[0].startswith(f"{key}: hand ")


@pytest.mark.parametrize("side, value", [("simulated", 0.0), ("simulated", -1.07), ("hand", -1.07), ("hand", 0.0)])
@pytest.mark.parametrize("key", ["gain_pair", "gain_core"])
def test_wrong_sense(key, side, value):
    figures = {"hand": gains(), "simulated": gains()}
    figures[side][key] = value
    misses = study.compare(figures["hand"], figures["simulated"])
    assert len(misses) == 1 and misses[0].startswith(f"{key}: a gain of the wrong sense")
