import math

import numpy as np
import pytest

from outrig.measure import harm
from outrig.measure.harm import HarmError, fin_parts, linear_term, measure, resample, term

FIN = 100e3
AMPLITUDE = 0.2
POINTS = 1024
INTERVAL = 1 / FIN / POINTS
GAIN = 1.0  # V/V^2


def sine(count=POINTS, phase=0.0, cycles=1):
    instants = np.arange(count) * INTERVAL * cycles * POINTS / count
    return AMPLITUDE * np.sin(2 * np.pi * FIN * instants + phase)


def squarer(vi, offset, gain=GAIN):
    """Output that falls as the input's power rises, with its vertex offset from the input level."""
    return 2.9 - gain * (vi - offset) ** 2


def write_record(path, time, vi, vout):
    lines = [f"{t:.12e} {a:.12e} {t:.12e} {b:.12e}" for t, a, b in zip(time, vi, vout)]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_record(path, offset=1.58e-3, gain=GAIN, cycles=2, phase=0.0):
    """A record like the bench's, on a time grid that is not uniform and ends on a whole cycle."""
    return output_record(path, lambda vi: squarer(vi, offset, gain), cycles, phase)


def output_record(path, output, cycles=2, phase=0.0):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, 2500)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= cycles / FIN / time[-1]
    vi = AMPLITUDE * np.sin(2 * np.pi * FIN * time + phase)
    return write_record(path, time, vi, output(vi))


def exact_record(path, output, cycles=2):
    """A record whose samples fall on the post's own instants, so its terms read without interpolation."""
    time = np.arange(cycles * POINTS + 1) * INTERVAL
    vi = AMPLITUDE * np.sin(2 * np.pi * FIN * time)
    return write_record(path, time, vi, output(vi))


def terms(first, second):
    """Output whose fin term in phase with vi is first and whose 2fin term is second, in the output's sense."""
    return lambda vi: 2.9 + first * vi / AMPLITUDE + second * (1 - 2 * (vi / AMPLITUDE) ** 2)


def printed(tmp_path, capsys):
    assert harm.main(["--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    return {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}


# LINEAR TERM

@pytest.mark.parametrize("offset", [1.58e-3, -1.58e-3])
def test_offset_reads_four_d_over_a(offset):
    vi = sine()
    lin, _, _ = linear_term(vi, squarer(vi, offset), INTERVAL, FIN)
    assert lin == pytest.approx(20 * math.log10(4 * abs(offset) / AMPLITUDE), abs=0.1)


@pytest.mark.parametrize("phase", [0.0, 0.7, -2.1])
def test_phase_of_the_record_does_not_matter(phase):
    vi = sine(phase=phase)
    lin, first, second = linear_term(vi, squarer(vi, 1.58e-3), INTERVAL, FIN)
    assert lin == pytest.approx(20 * math.log10(4 * 1.58e-3 / AMPLITUDE), abs=0.01)
    assert second == pytest.approx(GAIN * AMPLITUDE**2 / 2, rel=1e-6)
    assert first == pytest.approx(2 * GAIN * 1.58e-3 * AMPLITUDE, rel=1e-6)


def test_several_whole_cycles():
    vi = sine(count=3 * POINTS, cycles=3)
    lin, _, second = linear_term(vi, squarer(vi, 1.58e-3), INTERVAL, FIN)
    assert lin == pytest.approx(20 * math.log10(4 * 1.58e-3 / AMPLITUDE), abs=0.01)
    assert second == pytest.approx(GAIN * AMPLITUDE**2 / 2, rel=1e-6)


# Each side of the -20 dBc line of lin20_pass, set by the vertex offset
@pytest.mark.parametrize("lin_dbc, passes", [(-20.01, 1), (-19.99, 0)])
def test_lin20_pass_at_its_limit(tmp_path, lin_dbc, passes):
    offset = AMPLITUDE / 4 * 10 ** (lin_dbc / 20)
    figures = measure(bench_record(tmp_path / "harm.txt", offset))
    assert figures["lin_dbc"] == pytest.approx(lin_dbc, abs=0.005)
    assert figures["lin20_pass"] == passes


def test_in_phase_and_quadrature_parts():
    vi = sine(phase=0.4)
    theta = 2 * np.pi * np.arange(POINTS) / POINTS + 0.4
    vout = 1.2 + 3e-3 * np.sin(theta) - 5e-3 * np.cos(theta) + 0.02 * np.cos(2 * theta)
    in_phase, quadrature = fin_parts(vi, vout, INTERVAL, FIN)
    assert in_phase == pytest.approx(3e-3, rel=1e-9)
    assert quadrature == pytest.approx(-5e-3, rel=1e-9)


# WRONG SENSE

@pytest.mark.parametrize("gain", [-1.0, -0.01])
def test_rising_output_is_wrong_sense(tmp_path, gain):
    figures = measure(bench_record(tmp_path / "harm.txt", 1.58e-3, gain=gain))
    assert figures["lin_dbc"] == harm.NOT_SQUARING_DBC
    assert figures["lin20_pass"] == 0
    assert figures["x2_mv"] < 0


# Each side of a 2fin term of zero, both far below the floor, so neither reads a ratio
@pytest.mark.parametrize("gain, right_sense", [(1e-3, True), (-1e-3, False)])
def test_sense_at_zero_gain(gain, right_sense):
    vi = sine()
    lin, _, second = linear_term(vi, squarer(vi, 0.0, gain), INTERVAL, FIN)
    assert (second > 0) == right_sense
    assert second < harm.SQUARE_FLOOR
    assert lin == harm.NOT_SQUARING_DBC


def test_output_without_2fin_is_wrong_sense():
    vi = sine()
    lin, _, second = linear_term(vi, 1.0 + 0.01 * vi, INTERVAL, FIN)
    assert lin == harm.NOT_SQUARING_DBC
    assert abs(second) < 1e-12


# Output falling as the input's power rises, and rising
@pytest.mark.parametrize("gain", [GAIN, -GAIN])
def test_command_reads_the_sense(tmp_path, capsys, gain):
    bench_record(tmp_path / "harm.txt", 1.58e-3, gain=gain)
    figures = printed(tmp_path, capsys)
    if gain > 0:
        assert figures["x2_mv"] == pytest.approx(gain * AMPLITUDE**2 / 2 * 1e3, rel=1e-4)
        assert figures["lin_dbc"] == pytest.approx(20 * math.log10(4 * 1.58e-3 / AMPLITUDE), abs=0.01)
        assert figures["squares"] == 1
        assert "deff_mv" in figures
    else:
        assert figures["x2_mv"] == pytest.approx(gain * AMPLITUDE**2 / 2 * 1e3, rel=1e-4)
        assert figures["lin_dbc"] == harm.NOT_SQUARING_DBC
        assert figures["lin20_pass"] == 0
        assert figures["squares"] == 0
        assert "deff_mv" not in figures
    assert figures["vi_peak_v"] == pytest.approx(AMPLITUDE, rel=1e-4)


# SQUARE FLOOR

# Each side of the floor, set on the 2fin term in volts, with a fin term of a twentieth of it
@pytest.mark.parametrize("scale, passes", [(1.0001, True), (0.9999, False)])
def test_command_at_the_square_floor(tmp_path, capsys, scale, passes):
    second = scale * harm.SQUARE_FLOOR
    exact_record(tmp_path / "harm.txt", terms(0.05 * second, second))
    figures = printed(tmp_path, capsys)
    assert figures["x2_mv"] == pytest.approx(second * 1e3, rel=1e-5)  # printed to six digits
    assert figures["x1_sin_mv"] == pytest.approx(0.05 * second * 1e3, rel=1e-5)
    assert figures["squares"] == (1 if passes else 0)
    if passes:
        assert figures["lin_dbc"] == pytest.approx(20 * math.log10(0.05), abs=1e-3)
        assert figures["lin20_pass"] == 1
        assert "deff_mv" in figures
    else:
        assert figures["lin_dbc"] == harm.NOT_SQUARING_DBC
        assert figures["lin20_pass"] == 0
        assert "deff_mv" not in figures


def test_squares_on_each_side_of_the_floor():
    assert harm.squares(1.0001 * harm.SQUARE_FLOOR)
    assert not harm.squares(0.9999 * harm.SQUARE_FLOOR)
    assert not harm.squares(0.0)
    assert not harm.squares(-1.0)
    assert not harm.squares(math.nan)


# A small fin and a large 2fin term, and the two swapped
@pytest.mark.parametrize("first, second", [(2, 30), (30, 2)])
def test_command_with_fin_and_2fin_swapped(tmp_path, capsys, first, second):
    floor = harm.SQUARE_FLOOR
    exact_record(tmp_path / "harm.txt", terms(first * floor, second * floor))
    figures = printed(tmp_path, capsys)
    assert figures["squares"] == 1
    assert figures["lin_dbc"] == pytest.approx(20 * math.log10(first / second), abs=1e-3)
    assert figures["lin20_pass"] == (1 if first < second else 0)


# D_EFF

def core(offset):
    return lambda vi: 2.9 - GAIN * (vi + offset) ** 2


def pair(offset_a, offset_b):
    return lambda vi: 2.9 - GAIN * (vi + offset_a) ** 2 - GAIN * (-vi + offset_b) ** 2


@pytest.mark.parametrize("output, deff", [(pair(2e-3, 0.0), 1e-3), (pair(0.0, 2e-3), -1e-3), (core(1.58e-3), 1.58e-3)],
                         ids=["pair, D_A", "pair, D_B", "one core"])
def test_command_prints_deff(tmp_path, capsys, output, deff):
    output_record(tmp_path / "harm.txt", output)
    figures = printed(tmp_path, capsys)
    assert figures["squares"] == 1
    assert figures["deff_mv"] == pytest.approx(deff * 1e3, rel=0.005)


@pytest.mark.parametrize("second", [0.5, 0.0, -2.0])
def test_deff_of_a_block_that_does_not_square_fails(second):
    with pytest.raises(HarmError, match="does not square"):
        harm.effective_offset(AMPLITUDE, 1e-3, second * harm.SQUARE_FLOOR)


# WHOLE CYCLES

@pytest.mark.parametrize("count", [POINTS + 1, POINTS - 3, POINTS // 2 * 3])
def test_record_not_whole_cycles_is_refused(count):
    with pytest.raises(HarmError, match="not a whole number"):
        term(np.ones(count), INTERVAL, FIN, 1)


def test_record_ending_between_cycles_is_refused(tmp_path):
    path = bench_record(tmp_path / "harm.txt", cycles=2)
    rows = np.loadtxt(path)
    rows[:, [0, 2]] *= 1.25
    np.savetxt(path, rows)
    with pytest.raises(HarmError, match="cycles"):
        measure(path)


# RESAMPLING

def test_resample_is_uniform_and_exact_on_a_line():
    time = np.array([0.0, 0.3, 1.1, 2.0])
    values = 3 * time - 1
    samples = resample(time, values, 0.0, 2.0, 8)
    assert samples == pytest.approx(3 * np.arange(8) / 4 - 1)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (0.0, 2.1), (1.0, 1.0)])
def test_window_outside_record_is_refused(start, stop):
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(HarmError):
        resample(time, time, start, stop, 8)


# GARBLED RECORDS

def good_rows(tmp_path):
    return np.loadtxt(bench_record(tmp_path / "good.txt"))


GARBLED = {
    "empty": lambda rows: "",
    "text": lambda rows: "time vi time out\n",
    "three columns": lambda rows: "\n".join(" ".join(f"{v:.9e}" for v in row[:3]) for row in rows),
    "nan": lambda rows: "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows).replace(
        f"{rows[50, 3]:.9e}", "nan", 1),
    "time columns differ": lambda rows: "\n".join(
        " ".join(f"{v:.9e}" for v in (row[0], row[1], row[2] * 1.001, row[3])) for row in rows),
    "time falls": lambda rows: "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows[::-1]),
    "cut short": lambda rows: "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows[: len(rows) // 3]),
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_record_fails(tmp_path, garble):
    path = tmp_path / "harm.txt"
    path.write_text(garble(good_rows(tmp_path)))
    with pytest.raises(HarmError):
        measure(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(HarmError, match="no record"):
        measure(tmp_path / "harm.txt")


# COMMAND LINE

def test_command_prints_figures(tmp_path, capsys):
    bench_record(tmp_path / "harm.txt")
    assert harm.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lin_dbc"]) == pytest.approx(20 * math.log10(4 * 1.58e-3 / AMPLITUDE), abs=0.01)
    assert printed["lin20_pass"] == "1"


@pytest.mark.parametrize("content", [None, "", "0 0.1 0 2.9\n1e-5 oops 1e-5 2.9\n"], ids=["missing", "empty", "garbled"])
def test_command_fails_without_figures(tmp_path, capsys, content):
    if content is not None:
        (tmp_path / "harm.txt").write_text(content)
    assert harm.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("harm: ")
    assert len(captured.err.splitlines()) == 1


def test_command_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert harm.main([]) != 0
    assert capsys.readouterr().out == ""


# A fin term at or below the round-off of the 2fin term reads the round-off figure, never a failed run
@pytest.mark.parametrize("first, expected", [(0.0, -300.0), (1e-17, -300.0), (1e-15, -300.0), (1e-14, -280.0)])
def test_ratio_at_round_off(first, expected):
    assert harm.ratio_dbc(first, 1.0) == pytest.approx(expected)


# DRIFT

def drifting(second, drift, cycles=2):
    """2fin term second and a ramp of OUT by drift over the last cycle of a record of cycles."""
    return lambda vi, time: terms(0.0, second)(vi) + drift * FIN * time


def drift_record(path, second, drift, cycles=2):
    time = np.arange(cycles * POINTS + 1) * INTERVAL
    vi = AMPLITUDE * np.sin(2 * np.pi * FIN * time)
    return write_record(path, time, vi, drifting(second, drift, cycles)(vi, time))


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_drift_at_its_limit(tmp_path, share, passes):
    second = 12e-3
    allowed = harm.DRIFT_SHARE * 10 ** (harm.LIMIT_DBC / 20) * second * math.pi
    record = drift_record(tmp_path / "harm.txt", second, share * allowed)
    if passes:
        figures = measure(record)
        assert figures["drift_mv"] == pytest.approx(share * allowed * 1e3, rel=1e-6)
    else:
        with pytest.raises(HarmError, match="drifts"):
            measure(record)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_of_either_sign_is_refused(tmp_path, sign):
    record = drift_record(tmp_path / "harm.txt", 12e-3, sign * 1e-3)
    with pytest.raises(HarmError, match="drifts"):
        measure(record)


def test_drift_of_a_block_that_does_not_square_is_left_to_the_sense_rule(tmp_path):
    record = drift_record(tmp_path / "harm.txt", -12e-3, 1e-3)
    assert measure(record)["lin_dbc"] == harm.NOT_SQUARING_DBC


def test_drift_term_of_a_ramp_matches_the_coherent_term():
    time = np.arange(POINTS) * INTERVAL
    ramp = 1e-3 * FIN * time
    assert abs(term(ramp, INTERVAL, FIN, 1)) == pytest.approx(harm.drift_term(1e-3, 1), rel=1e-2)
