import math

import numpy as np
import pytest

from outrig.measure.startup import (RATIO_MIN, StartupError, drift_pct, passes, read_waveform, settle_time,
                                    slowest, startup_ratio, worst)

HAND = 1.5e-6  # A

# One sample a second, rising into a band of 0.1 at 1.8 s and leaving it again at 5 s
TIME = np.arange(11.0)
VALUE = np.array([0.0, 0.5, 1.0, 1.0, 1.0, 1.2, 1.0, 1.0, 1.0, 1.0, 1.0])


# START-UP RATIO

def test_ratio():
    assert startup_ratio(1.44e-6, 1.5e-6, HAND) == pytest.approx(0.96)


@pytest.mark.parametrize("operating, held", [(0.5 * HAND, True), (0.499 * HAND, False)])
def test_operating_value_at_half_the_hand_value(operating, held):
    if held:
        assert startup_ratio(operating, operating, HAND) == 1.0
    else:
        with pytest.raises(StartupError, match="below half"):
            startup_ratio(operating, operating, HAND)


def test_zero_current_state_is_no_ratio_of_one():
    with pytest.raises(StartupError, match=r"2e-12 .* 1\.5e-06"):
        startup_ratio(2e-12, 2e-12, HAND)


@pytest.mark.parametrize("final, operating, hand", [
    (1e-6, 1e-6, 0.0), (1e-6, 1e-6, -HAND), (1e-6, 1e-6, math.nan), (1e-6, 1e-6, math.inf),
    (math.nan, 1e-6, HAND), (1e-6, math.inf, HAND), ("1e-6", 1e-6, HAND),
])
def test_bad_ratio_inputs(final, operating, hand):
    with pytest.raises(StartupError):
        startup_ratio(final, operating, hand)


@pytest.mark.parametrize("ratio, result", [(0.951, True), (RATIO_MIN, True), (0.949, False)])
def test_pass_limit(ratio, result):
    assert passes(ratio) == result


@pytest.mark.parametrize("states", [["slow", "tt", "fast"], ["fast", "tt", "slow"]])
def test_worst_first_or_last(states):
    ratios = dict(zip(states, [0.97, 0.99, 1.01] if states[0] == "slow" else [1.01, 0.99, 0.97]))
    assert worst(ratios) == ("slow", 0.97)


@pytest.mark.parametrize("ratios", [{}, {"tt": 0.98, "slow": math.nan}])
def test_worst_of_nothing_fails(ratios):
    with pytest.raises(StartupError):
        worst(ratios)


@pytest.mark.parametrize("outputs", [["IVM_N", "IVM_P", "ISRV_P"], ["ISRV_P", "IVM_P", "IVM_N"]])
def test_slowest_first_or_last(outputs):
    times = dict(zip(outputs, [2.4e-6, 2.1e-6, 2.0e-6] if outputs[0] == "IVM_N" else [2.0e-6, 2.1e-6, 2.4e-6]))
    assert slowest(times) == ("IVM_N", 2.4e-6)


def test_slowest_tie_goes_by_name():
    assert slowest({"IVM_P": 2.0e-6, "ISRV_N": 2.0e-6, "IVM_N": 1.0e-6}) == ("ISRV_N", 2.0e-6)


@pytest.mark.parametrize("times", [{}, {"IVM_P": 2e-6, "IVM_N": math.nan}, {"IVM_P": 2e-6, "IVM_N": "2e-6"},
                                   {"IVM_P": 2e-6, "IVM_N": -1e-9}])
def test_slowest_of_nothing_or_garbled_fails(times):
    with pytest.raises(StartupError):
        slowest(times)


# SETTLING

def test_late_excursion_counts():
    assert settle_time(TIME, VALUE, 1.0, 0.1, 0.0, 10.0) == pytest.approx(5.5)


def test_entry_from_below():
    value = np.where(TIME == 5, 1.0, VALUE)
    assert settle_time(TIME, value, 1.0, 0.1, 0.0, 10.0) == pytest.approx(1.8)


def test_only_samples_from_t0_count():
    value = np.where(TIME == 5, 1.0, VALUE)
    assert settle_time(TIME, value, 1.0, 0.1, 3.0, 7.0) == 0.0
    assert settle_time(TIME, VALUE, 1.0, 0.1, 3.0, 7.0) == pytest.approx(2.5)


def test_outside_at_the_end_reads_the_window():
    value = np.append(VALUE[:-1], 1.2)
    assert settle_time(TIME, value, 1.0, 0.1, 0.0, 10.0) == 10.0


@pytest.mark.parametrize("peak, result", [(1.25, 0.0), (1.2501, 5.0)])
def test_band_edge(peak, result):
    value = np.where(TIME == 5, peak, 1.0)
    assert settle_time(TIME, value, 1.0, 0.25, 0.0, 10.0) == pytest.approx(result, abs=1e-3)


def test_window_of_zero_length_fails():
    with pytest.raises(StartupError, match="not a positive length"):
        settle_time(TIME, VALUE, 1.0, 0.1, 0.0, 0.0)


@pytest.mark.parametrize("time, value, final, window", [
    (TIME, VALUE, 1.0, 10.5),
    (TIME[:3], VALUE[:3], 1.0, 2.0),
    (np.where(TIME == 6, 5.0, TIME), VALUE, 1.0, 10.0),
    (TIME, np.where(TIME == 7, math.nan, VALUE), 1.0, 10.0),
    (TIME, VALUE, 0.0, 10.0),
], ids=["truncated", "three points", "time repeats", "nan", "final zero"])
def test_bad_settling_record(time, value, final, window):
    with pytest.raises(StartupError):
        settle_time(time, value, final, 0.1, 0.0, window)


# TEMPERATURE DRIFT

@pytest.mark.parametrize("currents", [[0.98, 1.0, 1.03], [1.03, 1.0, 0.98]])
def test_drift(currents):
    assert drift_pct([-40.0, 27.0, 125.0], currents) == pytest.approx(5.0)


@pytest.mark.parametrize("temperatures, currents", [
    ([-40.0, 26.99, 125.0], [0.98, 1.0, 1.03]),
    ([-40.0, 27.0, 27.0000005, 125.0], [0.98, 1.0, 1.0, 1.03]),
    ([-40.0, 125.0, 27.0], [0.98, 1.03, 1.0]),
    ([27.0, 125.0], [1.0, 1.03]),
    ([-40.0, 27.0, 125.0], [0.0, 1.0, 1.03]),
    ([-40.0, 27.0, 125.0], [0.98, 1.0, math.inf]),
], ids=["no reference", "reference twice", "not rising", "two points", "zero current", "infinite"])
def test_bad_sweep(temperatures, currents):
    with pytest.raises(StartupError):
        drift_pct(temperatures, currents)


# RECORD FROM THE BENCH

def write_record(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))
    return path


def test_read_waveform(tmp_path):
    path = write_record(tmp_path / "startup.txt", [[t, v, t, 2 * v] for t, v in zip(TIME, VALUE)])
    assert np.array_equal(read_waveform(path, 2), np.column_stack([TIME, VALUE, 2 * VALUE]))


@pytest.mark.parametrize("columns", [0, -1, 1.0, True])
def test_count_of_vectors_below_one_or_not_whole_fails(tmp_path, columns):
    path = write_record(tmp_path / "startup.txt", [[t, v] for t, v in zip(TIME, VALUE)])
    with pytest.raises(StartupError, match="not a count of vectors"):
        read_waveform(path, columns)


def test_missing_record_names_the_file(tmp_path):
    with pytest.raises(StartupError, match="startup.txt"):
        read_waveform(tmp_path / "startup.txt", 2)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0 0.0 2.0 \n 1.0 1.0 1.0 2.0 \n 2.0 1.0 2.0\n",
    " 0.0 1.0 0.0 2.0 \n 1.0 1.0 1.0 2.0 \n 2.0 1.0 2.0 2.",
    " 0.0 1.0 0.0 2.0 \n 1.0 amps 1.0 2.0 \n",
    " 0.0 1.0 0.0 2.0 \n 1.0 1.0 1.5 2.0 \n",
], ids=["empty", "short last line", "cut mid-number", "text", "time columns differ"])
def test_garbled_record_names_the_file(tmp_path, text):
    (tmp_path / "startup.txt").write_text(text)
    with pytest.raises(StartupError, match="startup.txt"):
        read_waveform(tmp_path / "startup.txt", 2)
