import re
from pathlib import Path

import numpy as np
import pytest

from outrig.hand import reference as hand
from outrig.measure import startup_bench as bench
from outrig.measure.startup import RATIO_MIN, StartupError, passes
from outrig.study import top_benches
from outrig.study.reference import CASES, PD_EDGE, RAMPS, VDD, WINDOW, start_case

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/startup.sp"
OPERATING = 1.0e-6  # A, every output at the operating point
PROBES = top_benches.unit_probes()
UNITS = {pin: sum(1 for name, _, _ in PROBES if name == pin) for pin, _, _ in PROBES}
PINS = tuple(UNITS)


# RECORDS AS NGSPICE WRITES THEM

def write_named(path, names, rows):
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_operating(folder, currents=None, probes=PROBES):
    currents = currents or {}
    values = [currents.get(pin, OPERATING) / UNITS[pin] for pin, _, _ in probes]
    return write_named(folder / bench.OPERATING, [probe for _, _, probe in probes], [values])


def write_case(folder, case, ends=None, start=0.0, probes=PROBES, stop=None):
    """A record that starts at start of the operating value and ends at each pin's share of it."""
    ends = ends or {}
    _, t0, end = start_case(case)
    time = np.linspace(0.0, end if stop is None else stop, 41)
    rows = []
    for moment in time:
        row = [moment]
        for pin, _, _ in probes:
            share = start if moment <= t0 else ends.get(pin, 1.0)
            row.append(share * OPERATING / UNITS[pin])
        rows.append(row + [moment])
    names = [bench.TIME] + [probe for _, _, probe in probes] + [bench.TIME]
    return write_named(folder / bench.RECORD.format(case=case), names, rows)


def run_folder(folder, ratios=None):
    """Records of every case, each ending with IVM_P at the case's ratio and every other output at 1."""
    ratios = ratios or {}
    write_operating(folder)
    for case in CASES:
        start = 1.0 if case in bench.STEADY else 0.02
        write_case(folder, case, {"IVM_P": ratios.get(case, 1.0)}, start)
    return folder


# FIGURES

def test_figures_of_a_clean_run(tmp_path):
    figures = top_benches.measure_startup(run_folder(tmp_path))
    assert figures["iref_op_ua"] == pytest.approx(1.0)
    assert figures["iref_ratio_min"] == pytest.approx(1.0)
    assert [name for name in figures if name.startswith("ratio_")] == [f"ratio_{case}" for case in CASES]


@pytest.mark.parametrize("ratio", [RATIO_MIN - 0.001, RATIO_MIN + 0.001])
def test_case_just_past_the_limit(tmp_path, ratio):
    figures = top_benches.measure_startup(run_folder(tmp_path, {"zero": ratio}))
    assert figures["iref_ratio_min"] == pytest.approx(ratio)
    assert figures["ratio_zero"] == pytest.approx(ratio)
    assert passes(figures["iref_ratio_min"]) == (ratio > RATIO_MIN)


@pytest.mark.parametrize("worst", [CASES[0], CASES[-1]])
def test_worst_case_first_or_last(tmp_path, worst):
    other = CASES[-1] if worst == CASES[0] else CASES[0]
    figures = top_benches.measure_startup(run_folder(tmp_path, {worst: 0.96, other: 0.98}))
    assert figures["iref_ratio_min"] == pytest.approx(0.96)
    assert figures[f"ratio_{worst}"] == pytest.approx(0.96)


@pytest.mark.parametrize("worst", [PINS[0], PINS[-1]])
def test_worst_output_first_or_last(tmp_path, worst):
    other = PINS[-1] if worst == PINS[0] else PINS[0]
    write_operating(tmp_path)
    write_case(tmp_path, "pd", {worst: 0.9, other: 0.97})
    operating = bench.operating_values(tmp_path / bench.OPERATING, PROBES)
    _, t0, _ = start_case("pd")
    assert bench.case_ratio(tmp_path / "startup_pd.txt", "pd", t0, WINDOW, operating, 1e-6, PROBES) == (
        worst, pytest.approx(0.9))


def test_least_operating_value(tmp_path):
    run_folder(tmp_path)
    write_operating(tmp_path, {"ISRV_N": 0.8e-6})
    assert top_benches.measure_startup(tmp_path)["iref_op_ua"] == pytest.approx(0.8)


@pytest.mark.parametrize("case", ["zero", "pd", "ramp_100us"])
def test_window_end_is_read_at_t0_plus_window(tmp_path, case):
    """IVM_N rises linearly from t0 to twice its operating value at t0 + 2 windows, so it reads 1 at the end."""
    run_folder(tmp_path)
    _, t0, end = start_case(case)
    assert end == pytest.approx(t0 + WINDOW)
    time = np.linspace(0.0, t0 + 2 * WINDOW, 81)
    rising = 2 * np.clip((time - t0) / (2 * WINDOW), 0.0, None)
    rows = [[moment] + [(share if pin == "IVM_N" else 1.0) * OPERATING / UNITS[pin] for pin, _, _ in PROBES]
            for moment, share in zip(time, rising)]
    write_named(tmp_path / bench.RECORD.format(case=case), [bench.TIME] + [probe for _, _, probe in PROBES], rows)
    assert top_benches.measure_startup(tmp_path)[f"ratio_{case}"] == pytest.approx(1.0)


# FAILURES

def test_missing_case_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "startup_vbe_off.txt").unlink()
    with pytest.raises(StartupError, match="startup_vbe_off.txt"):
        top_benches.measure_startup(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / bench.OPERATING).unlink()
    with pytest.raises(StartupError, match=bench.OPERATING):
        top_benches.measure_startup(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text[:-1],
    lambda text: text.replace("e-07", "e-0x", 1),
    lambda text: text.rsplit(" ", 3)[0] + "\n",
    lambda text: text.partition("\n")[2],
], ids=["empty", "cut short", "not a number", "short row", "no names"])
def test_garbled_record_fails(tmp_path, garble):
    run_folder(tmp_path)
    path = tmp_path / "startup_zero.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(StartupError, match="startup_zero.txt"):
        top_benches.measure_startup(tmp_path)


def test_missing_probe_column_fails(tmp_path):
    run_folder(tmp_path)
    write_case(tmp_path, "zero", start=0.02, probes=PROBES[:-1])
    pin, unit, _ = PROBES[-1]
    with pytest.raises(StartupError, match=f"unit {unit} of {pin}"):
        top_benches.measure_startup(tmp_path)


def test_missing_probe_in_operating_point_fails(tmp_path):
    run_folder(tmp_path)
    write_operating(tmp_path, probes=PROBES[1:])
    with pytest.raises(StartupError, match=PROBES[0][1]):
        top_benches.measure_startup(tmp_path)


@pytest.mark.parametrize("share, held", [(0.5, True), (0.499, False)])
def test_operating_value_below_half_the_hand_value_fails_the_row(tmp_path, share, held):
    run_folder(tmp_path)
    write_operating(tmp_path, {"IVMO_N": share * hand.OUTPUT_UA * 1e-6})
    figures = top_benches.measure_startup(tmp_path)
    assert figures["iref_op_ua"] == pytest.approx(share)
    assert figures["op_held"] == (1 if held else 0)
    if not held:
        assert figures["iref_ratio_min"] == pytest.approx(share) and share < RATIO_MIN


def test_a_reference_stuck_at_zero_fails_the_row(tmp_path):
    """The start-up device removed: the operating point lands at zero current and so does every case."""
    run_folder(tmp_path)
    write_operating(tmp_path, {pin: 1e-12 for pin, _, _ in PROBES})
    figures = top_benches.measure_startup(tmp_path)
    assert figures["op_held"] == 0 and figures["iref_ratio_min"] < 1e-5


@pytest.mark.parametrize("start, held", [(bench.START_SHARE, True), (bench.START_SHARE + 0.001, False)])
def test_forced_case_that_starts_at_the_operating_point_fails(tmp_path, start, held):
    run_folder(tmp_path)
    write_case(tmp_path, "zero_detector_low", start=start)
    if held:
        top_benches.measure_startup(tmp_path)
    else:
        with pytest.raises(StartupError, match="zero_detector_low .* did not hold"):
            top_benches.measure_startup(tmp_path)


def test_record_short_of_the_window_fails(tmp_path):
    run_folder(tmp_path)
    _, _, end = start_case("pd")
    write_case(tmp_path, "pd", start=0.0, stop=0.9 * end)
    with pytest.raises(StartupError, match="not the window"):
        top_benches.measure_startup(tmp_path)


def test_operating_point_of_two_rows_fails(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / bench.OPERATING
    text = path.read_text()
    path.write_text(text + text.partition("\n")[2])
    with pytest.raises(StartupError, match="2 rows"):
        top_benches.measure_startup(tmp_path)


def test_repeated_names_of_appended_writes_are_skipped(tmp_path):
    path = write_named(tmp_path / "record.txt", ["time", "a"], [[0.0, 1.0]])
    path.write_text(path.read_text() * 2)
    assert np.array_equal(bench.read_named(path)["a"], [1.0, 1.0])


# COMMAND

def test_command_prints_figures(tmp_path, capsys):
    assert top_benches.main(["startup", "--dir", str(run_folder(tmp_path, {"ramp_1us": 0.97}))]) == 0
    out = capsys.readouterr().out
    assert "iref_ratio_min = 0.97\n" in out
    assert "ratio_ramp_1us = 0.97\n" in out


def test_command_fails_without_figures(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "startup_steady.txt").unlink()
    assert top_benches.main(["startup", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("startup: ")


# THE DECK AGAINST THE STUDY

def control_lines(text):
    block = text[text.index(".control"):text.index(".endc")]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.startswith("*")]


def test_deck_saves_every_unit():
    saved = [word for line in control_lines(DECK.read_text()) if line.startswith("save ") for word in line.split()[1:]]
    assert saved == [probe for _, _, probe in PROBES]


def test_deck_runs_every_case_over_its_window():
    lines = control_lines(DECK.read_text())
    written = [re.fullmatch(r"wrdata startup_(\w+)\.txt all", line) for line in lines]
    cases = [match[1] for match in written if match]
    assert cases == ["op", *CASES]
    stops = [float(line.split()[2].replace("u", "e-6")) for line in lines if line.startswith("tran ")]
    assert stops == pytest.approx([start_case(case)[2] for case in CASES])


def number(word):
    """A number of the deck, with its SPICE suffix, and the supply for the vector that holds it."""
    if word == "$&supply":
        return VDD
    scale = {"u": 1e-6, "n": 1e-9}.get(word[-1], 1.0)
    return float(word[:-1] if scale != 1.0 else word) * scale


def deck_cases():
    """The switches closed and the waveforms of VDD and PD in force at each case's run of the deck."""
    text = DECK.read_text()
    switches = {}
    for node, rail, control in re.findall(r"(?m)^s\w+ xdut\.xbias\.xref\.(\w+) (\w+) (\w+) 0 hold$", text):
        switches.setdefault(f"v{control}", {})[node] = rail
    controls, sources, found = set(), {}, {}
    for line in control_lines(text):
        match = re.fullmatch(r"alter @(\w+)\[pwl\] = \[ (.*) \]", line)
        if match and match[1] in switches:
            (controls.add if match[2] == "0 1 1n 0" else controls.discard)(match[1])
        elif match:
            sources[match[1]] = [number(word) for word in match[2].split()]
        match = re.fullmatch(r"wrdata startup_(\w+)\.txt all", line)
        if match and match[1] != "op":
            held = {node: rail for control in controls for node, rail in switches[control].items()}
            found[match[1]] = {"held": held, **{name: list(values) for name, values in sources.items()}}
    return found


def test_deck_forces_the_states_of_the_study():
    """The study's .ic nodes of each case are switched to the rail of their value, and no others."""
    found = deck_cases()
    for case in CASES:
        lines, _, _ = start_case(case, VDD)
        ic = "\n".join(line for line in lines.splitlines() if line.startswith(".ic"))
        levels = re.findall(r"v\(xref\.(\w+)\)=(\S+)", ic)
        held = {node: "vdd" if float(value) == VDD else "0" for node, value in levels}
        assert found[case]["held"] == held, case


def test_deck_edges_and_ramps_are_the_study_s():
    found = deck_cases()
    start, fall = PD_EDGE
    assert found["pd"]["vpd"] == pytest.approx([0, VDD, start, VDD, start + fall, 0])
    for case in CASES:
        if case != "pd":
            assert found[case].get("vpd", [0, 0, 1, 0]) == [0, 0, 1, 0], case
        if case in RAMPS:
            assert found[case]["vdd"] == pytest.approx([0, 0, RAMPS[case], VDD]), case
        else:
            assert "vdd" not in found[case], case


def test_no_case_or_no_probe_fails(tmp_path):
    run_folder(tmp_path)
    with pytest.raises(StartupError, match="no start-up case"):
        bench.measure(tmp_path, {}, WINDOW, PROBES, 1e-6)
    with pytest.raises(StartupError, match="no unit probe"):
        bench.measure(tmp_path, {"zero": 0.0}, WINDOW, [], 1e-6)
