import math
import re

import numpy as np
import pytest

from outrig.measure.montecarlo import SEEDS, MonteCarloError, figures_from_log, read_folders, reduce


def sample(lin_dbc, deff_mv=1.0):
    figures = {"lin_dbc": lin_dbc, "lin20_pass": 1 if lin_dbc <= -20.0 else 0}
    if deff_mv is not None:
        figures["deff_mv"] = deff_mv
    return figures


def run(failing, lin_dbc=-30.0):
    """All 40 seeds, the first failing ones at -10 dBc and the rest at lin_dbc."""
    return [(seed, sample(-10.0 if seed <= failing else lin_dbc)) for seed in SEEDS]


# SHARE

def test_36_of_40_passes():
    summary = reduce(run(4))
    assert (summary.samples, summary.passing, summary.share, summary.passes) == (40, 36, 0.9, True)


def test_35_of_40_fails():
    summary = reduce(run(5))
    assert (summary.passing, summary.share, summary.passes) == (35, 0.875, False)


def test_limit_itself_passes():
    assert reduce(run(0, -20.0)).passing == 40
    assert reduce(run(0, -19.999)).passing == 0


# WORST SAMPLE

@pytest.mark.parametrize("last", [False, True])
def test_worst_first_or_last(last):
    values = {seed: -40.0 + 0.1 * seed for seed in SEEDS}
    values[23] = -21.5
    values[7] = -21.0
    order = [7] + [seed for seed in SEEDS if seed != 7]
    if last:
        order.reverse()
    summary = reduce([(seed, sample(values[seed])) for seed in order])
    assert (summary.worst_seed, summary.worst_dbc) == (7, -21.0)


def test_worst_tie_takes_lowest_seed():
    samples = run(0)
    samples[30] = (31, sample(-25.0))
    samples[11] = (12, sample(-25.0))
    assert reduce(reversed(samples)).worst_seed == 12


# OFFSET SPREAD

def test_sigma_of_deff():
    offsets = np.linspace(-2.0, 3.0, 40) ** 2
    summary = reduce([(seed, sample(-30.0, offsets[seed - 1])) for seed in SEEDS])
    assert summary.sigma_deff_mv == pytest.approx(np.std(offsets, ddof=1), rel=1e-12)
    assert summary.mean_deff_mv == pytest.approx(np.mean(offsets), rel=1e-12)
    assert summary.squaring == 40


def test_sigma_none_when_one_does_not_square():
    samples = run(0)
    samples[9] = (10, sample(-30.0, deff_mv=None))
    summary = reduce(samples)
    assert (summary.sigma_deff_mv, summary.mean_deff_mv, summary.squaring) == (None, None, 39)


# FAILURES

def test_missing_sample():
    with pytest.raises(MonteCarloError, match="no sample for seeds 17"):
        reduce([pair for pair in run(0) if pair[0] != 17])


def test_duplicated_seed():
    with pytest.raises(MonteCarloError, match="seed 3 is given twice"):
        reduce(run(0) + [(3, sample(-30.0))])


def test_seed_outside():
    with pytest.raises(MonteCarloError, match="seed 41 is not one"):
        reduce(run(0)[1:] + [(41, sample(-30.0))])


@pytest.mark.parametrize("value", ["abc", math.nan, None])
def test_garbled_lin_dbc(value):
    samples = run(0)
    samples[4] = (5, {"lin_dbc": value})
    with pytest.raises(MonteCarloError, match="seed 5: lin_dbc"):
        reduce(samples)


@pytest.mark.parametrize("value", [math.inf, True, "1.0"])
def test_garbled_deff(value):
    samples = run(0)
    samples[4] = (5, sample(-30.0, value))
    with pytest.raises(MonteCarloError, match="seed 5: deff_mv"):
        reduce(samples)


def test_numpy_figures():
    samples = [(seed, {"lin_dbc": np.float64(-30.0), "lin20_pass": np.int64(1)}) for seed in SEEDS]
    assert reduce(samples).passes


def test_pass_flag_not_a_flag():
    samples = run(0)
    samples[8] = (9, {"lin_dbc": -30.0, "lin20_pass": 2})
    with pytest.raises(MonteCarloError, match="seed 9: lin20_pass is 2, not 0 or 1"):
        reduce(samples)


def test_pass_flag_disagrees():
    samples = run(0)
    samples[8] = (9, {"lin_dbc": -19.0, "lin20_pass": 1})
    with pytest.raises(MonteCarloError, match="seed 9: lin20_pass"):
        reduce(samples)


def test_no_seeds():
    with pytest.raises(MonteCarloError, match="no seed"):
        reduce([], seeds=())


def test_no_lin_dbc():
    samples = run(0)
    samples[0] = (1, {"lin20_pass": 1, "deff_mv": 1.0})
    with pytest.raises(MonteCarloError, match="seed 1: .*no lin_dbc"):
        reduce(samples)


# POST LOGS

def test_good_log():
    log = "lin_dbc = -27.3512\nlin20_pass = 1\n\nx1_mv = 0.0134\ndeff_mv = 1.5e-05\n"
    assert figures_from_log(log) == {"lin_dbc": -27.3512, "lin20_pass": 1.0, "x1_mv": 0.0134, "deff_mv": 1.5e-05}


def test_log_name_twice():
    with pytest.raises(MonteCarloError, match="lin_dbc is printed twice"):
        figures_from_log("lin_dbc = -27\nlin_dbc = -28\n")


def test_log_garbled_line():
    with pytest.raises(MonteCarloError, match="line 2"):
        figures_from_log("lin_dbc = -27\nharm: the record holds 1.5 cycles\n")


def test_empty_log():
    with pytest.raises(MonteCarloError, match="no figure"):
        figures_from_log("\n\n")


def test_read_folders(tmp_path):
    for seed in (1, 2):
        (tmp_path / f"mc{seed}").mkdir()
    (tmp_path / "mc1" / "post.log").write_text("lin_dbc = -27\nlin20_pass = 1\n")
    assert read_folders({1: tmp_path / "mc1"}) == [(1, {"lin_dbc": -27.0, "lin20_pass": 1.0})]
    with pytest.raises(MonteCarloError, match=re.escape(f"seed 2: no post.log at {tmp_path / 'mc2'}")):
        read_folders({1: tmp_path / "mc1", 2: tmp_path / "mc2"})
