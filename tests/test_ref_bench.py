import re
from pathlib import Path

import numpy as np
import pytest

from outrig.hand import reference as hand
from outrig.measure import ref_bench as bench
from outrig.measure.startup import StartupError
from outrig.study import top_benches

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/ref.sp"
PROBES = top_benches.unit_probes()
UNITS = {pin: sum(1 for name, _, _ in PROBES if name == pin) for pin, _, _ in PROBES}
PINS = tuple(UNITS)
TEMPERATURES = (27.0, -40.0, -30.0, 0.0, 50.0, 100.0, 125.0)  # the order the deck writes them in
DRIFT_LIMIT = 5.0  # %, the ref_drift row


def currents_at(temperature, drifts):
    """1 uA at 27 C, falling linearly to 1 - drift at 125 C; a pin absent from drifts keeps 1 uA."""
    return {pin: 1e-6 * (1 - drifts.get(pin, 0.0) / 100 * max(temperature - 27.0, 0.0) / 98.0) for pin in PINS}


def write_sweep(folder, drifts=None, temperatures=TEMPERATURES, probes=PROBES, floor=None):
    """ref_temp.txt as ngspice appends it: the names again before each operating point's row."""
    drifts = drifts or {}
    names = [probes[0][2], bench.TEMPERATURE] + [probe for _, _, probe in probes]
    lines = []
    for temperature in temperatures:
        currents = currents_at(temperature, drifts)
        if floor and temperature == floor[0]:
            currents[floor[1]] = floor[2]
        values = [currents[pin] / UNITS[pin] for pin, _, _ in probes]
        lines += [" " + " ".join(f"{name:<17}" for name in names),
                  " ".join(f"{value: .10e}" for value in [values[0], temperature, *values]) + " "]
    path = folder / bench.RECORD
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures(tmp_path):
    write_sweep(tmp_path, {"IVM_N": 2.0})
    figures = top_benches.measure_ref(tmp_path)
    assert figures["drift_pct"] == pytest.approx(2.0)
    assert figures["drift_ivm_n_pct"] == pytest.approx(2.0)
    assert figures["drift_ivm_p_pct"] == pytest.approx(0.0)
    assert [name for name in figures][1:] == [f"drift_{pin.lower()}_pct" for pin in PINS]


@pytest.mark.parametrize("drift", [DRIFT_LIMIT - 0.01, DRIFT_LIMIT + 0.01])
def test_drift_just_past_the_limit(tmp_path, drift):
    write_sweep(tmp_path, {"ISRV_P": drift})
    assert top_benches.measure_ref(tmp_path)["drift_pct"] == pytest.approx(drift)


@pytest.mark.parametrize("worst", [PINS[0], PINS[-1]])
def test_largest_drift_first_or_last(tmp_path, worst):
    other = PINS[-1] if worst == PINS[0] else PINS[0]
    write_sweep(tmp_path, {worst: 3.0, other: 2.0})
    assert top_benches.measure_ref(tmp_path)["drift_pct"] == pytest.approx(3.0)


def test_value_at_27_c_is_the_reference(tmp_path):
    write_sweep(tmp_path, floor=(27.0, "IVMS_P", 0.9e-6))
    assert top_benches.measure_ref(tmp_path)["drift_ivms_p_pct"] == pytest.approx(100 * 0.1 / 0.9)


@pytest.mark.parametrize("share, held", [(0.5, True), (0.499, False)])
def test_point_below_half_the_hand_value_fails(tmp_path, share, held):
    write_sweep(tmp_path, floor=(-30.0, "IVMO_N", share * hand.OUTPUT_UA * 1e-6))
    if held:
        assert top_benches.measure_ref(tmp_path)["drift_ivmo_n_pct"] == pytest.approx(100 * (1 - share))
    else:
        with pytest.raises(StartupError, match="IVMO_N .* at -30 C, below half"):
            top_benches.measure_ref(tmp_path)


@pytest.mark.parametrize("temperatures, message", [
    ((-40.0, 0.0, 125.0), "points at 27 C"),
    ((27.0, -40.0, 0.0, 27.0, 125.0), "twice"),
    ((27.0, -30.0, 0.0, 125.0), "not -40 to 125 C"),
    ((27.0, -40.0, 0.0, 120.0), "not -40 to 125 C"),
], ids=["no 27 C", "27 C twice", "short of -40 C", "short of 125 C"])
def test_bad_temperatures_fail(tmp_path, temperatures, message):
    write_sweep(tmp_path, temperatures=temperatures)
    with pytest.raises(StartupError, match=message):
        top_benches.measure_ref(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(StartupError, match=bench.RECORD):
        top_benches.measure_ref(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text[:-1],
    lambda text: text.replace("e-07", "e-0x", 1),
    lambda text: text.replace(bench.TEMPERATURE, "temp", 1),
], ids=["empty", "cut short", "not a number", "no temperature"])
def test_garbled_record_fails(tmp_path, garble):
    path = write_sweep(tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(StartupError, match=bench.RECORD):
        top_benches.measure_ref(tmp_path)


def test_missing_probe_column_fails(tmp_path):
    write_sweep(tmp_path, probes=PROBES[:-1])
    pin, unit, _ = PROBES[-1]
    with pytest.raises(StartupError, match=f"unit {unit} of {pin}"):
        top_benches.measure_ref(tmp_path)


def test_command(tmp_path, capsys):
    write_sweep(tmp_path, {"IVM_P": 1.5})
    assert top_benches.main(["ref", "--dir", str(tmp_path)]) == 0
    assert "drift_pct = 1.5\n" in capsys.readouterr().out
    (tmp_path / bench.RECORD).unlink()
    assert top_benches.main(["ref", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("ref: ")


# THE DECK

def test_deck_saves_every_unit_and_covers_the_span():
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    saved = [word for line in control.splitlines() if line.startswith("save ") for word in line.split()[1:]]
    assert saved == [probe for _, _, probe in PROBES]
    first = re.findall(r"(?m)^option temp=(\S+)$", control)
    looped = re.search(r"(?m)^foreach temperature (.*)$", control)[1].split()
    temperatures = [float(value) for value in first + looped]
    assert temperatures[0] == 27.0
    assert min(temperatures) == bench.SPAN[0] and max(temperatures) == bench.SPAN[1]
    assert len(set(temperatures)) == len(temperatures)
    assert np.all(np.diff(sorted(temperatures)) <= 10.0)
