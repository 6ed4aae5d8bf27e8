import json
import math

import numpy as np
import pytest

from outrig.hand import fit
from outrig.hand.fit import FitError

LOW, HIGH = fit.WINDOW


def square(gate, constant, threshold):
    return constant * np.maximum(gate - threshold, 0.0) ** 2


def device_sweep(constant, threshold):
    """Gate sweep of the fit deck, square law inside the window and other laws on either side."""
    gate = np.arange(fit.sweep_points(*fit.NMOS_GATE)) * fit.GATE_STEP + fit.NMOS_GATE[0]
    current = square(gate, constant, threshold)
    edge = threshold + math.sqrt(LOW / constant)
    below = current < LOW
    current[below] = 0.99 * LOW * np.exp((gate[below] - edge) / 0.06)
    above = current > HIGH
    current[above] = HIGH + 0.5 * (current[above] - HIGH)
    return gate, current


# Ten points 60 mV apart, of which the five from 0.22 to 0.46 V of overdrive lie in the window
CONSTANT, THRESHOLD = 25e-6, 0.8
COARSE_GATE = THRESHOLD + 0.04 + 0.06 * np.arange(10)
COARSE = square(COARSE_GATE, CONSTANT, THRESHOLD)


def misfit(percent, position):
    """Coarse sweep whose worst error inside the window is the given percent, at the given point.

    sqrt(i) is moved by -2d at the point and +d at its neighbours. That step is orthogonal to the
    fitted line, so the fit keeps the unmoved K and VT and the error at the point is exactly set.
    """
    root = np.sqrt(COARSE)
    middle = root[position]
    step = middle * (1 - 1 / math.sqrt(1 + percent / 100)) / 2
    root[position] -= 2 * step
    root[position - 1] += step
    root[position + 1] += step
    return COARSE_GATE, root**2


# SQUARE LAW

@pytest.mark.parametrize("constant, threshold", [(27.4e-6, 0.781), (30.9e-6, 1.256)])
def test_square_law_recovers_device(constant, threshold):
    gate, current = device_sweep(constant, threshold)
    assert np.sum(current < LOW) > 20 and np.sum(current > HIGH) > 20
    found, vt, worst = fit.square_law(gate, current)
    assert found == pytest.approx(constant, rel=1e-9)
    assert vt == pytest.approx(threshold, abs=1e-9)
    assert worst < 1e-6


@pytest.mark.parametrize("last, passes", [(6, False), (7, True)])
def test_square_law_points_in_window(last, passes):
    window = (COARSE[3], COARSE[last])
    if passes:
        assert fit.square_law(COARSE_GATE, COARSE, window)[0] == pytest.approx(CONSTANT)
    else:
        with pytest.raises(FitError, match="4 points lie in the current window"):
            fit.square_law(COARSE_GATE, COARSE, window)


@pytest.mark.parametrize("position", [4, 6])
@pytest.mark.parametrize("sign", [1, -1])
def test_square_law_misfit_just_under_limit(sign, position):
    percent = sign * fit.WORST_SQUARE_LAW_PCT * (1 - 1e-4)
    constant, threshold, worst = fit.square_law(*misfit(percent, position))
    assert worst == pytest.approx(abs(percent), rel=1e-6)
    assert constant == pytest.approx(CONSTANT, rel=1e-9)
    assert threshold == pytest.approx(THRESHOLD, abs=1e-9)


@pytest.mark.parametrize("position", [4, 6])
@pytest.mark.parametrize("sign", [1, -1])
def test_square_law_misfit_just_past_limit(sign, position):
    percent = sign * fit.WORST_SQUARE_LAW_PCT * (1 + 1e-4)
    with pytest.raises(FitError, match="misses the sweep by 5.00%"):
        fit.square_law(*misfit(percent, position))


def garbled(change):
    gate, current = device_sweep(27.4e-6, 0.781)
    return change(gate.copy(), current.copy())


def set_item(values, index, value):
    values[index] = value
    return values


GARBLED_SWEEPS = {
    "falling current": (lambda gate, current: (gate, set_item(current, 150, current[148])), "current falls"),
    "repeated gate": (lambda gate, current: (set_item(gate, 150, gate[149]), current), "does not rise"),
    "nan current": (lambda gate, current: (gate, set_item(current, 150, np.nan)), "not finite"),
    "inf gate": (lambda gate, current: (set_item(gate, 340, np.inf), current), "not finite"),
    "unequal lengths": (lambda gate, current: (gate, current[:-1]), "differ in length"),
    "2-D": (lambda gate, current: (np.stack([gate, gate]), np.stack([current, current])), "differ in length"),
}


@pytest.mark.parametrize("change, message", GARBLED_SWEEPS.values(), ids=GARBLED_SWEEPS.keys())
def test_square_law_garbled(change, message):
    with pytest.raises(FitError, match=message):
        fit.square_law(*garbled(change))


def test_square_law_flat_current():
    gate, current = device_sweep(27.4e-6, 0.781)
    current[(current >= LOW) & (current <= HIGH)] = 3e-6
    with pytest.raises(FitError):
        fit.square_law(gate, current)


# BODY EFFECT

def thresholds(zero_bias, gamma, surface, source_bulk=fit.SOURCE_BULK):
    source_bulk = np.asarray(source_bulk)
    return zero_bias + gamma * (np.sqrt(surface + source_bulk) - math.sqrt(surface))


@pytest.mark.parametrize("zero_bias, gamma, surface", [
    (0.781, 0.723, 0.66), (0.45, 0.35, 0.905), (0.9, 1.1, 0.40), (0.6, 0.5, 1.20),
])
def test_body_effect_recovers(zero_bias, gamma, surface):
    found = fit.body_effect(fit.SOURCE_BULK, thresholds(zero_bias, gamma, surface))
    assert found == pytest.approx((zero_bias, gamma, surface), abs=1e-9)


@pytest.mark.parametrize("surface", [0.2, 2.0])
def test_body_effect_outside_search(surface):
    with pytest.raises(FitError, match="end of its search"):
        fit.body_effect(fit.SOURCE_BULK, thresholds(0.781, 0.723, surface))


def test_body_effect_three_points():
    source_bulk = fit.SOURCE_BULK[::3]
    found = fit.body_effect(source_bulk, thresholds(0.781, 0.723, 0.66, source_bulk))
    assert found == pytest.approx((0.781, 0.723, 0.66), abs=1e-9)


@pytest.mark.parametrize("source_bulk, threshold, message", [
    (fit.SOURCE_BULK[:2], thresholds(0.781, 0.723, 0.66, fit.SOURCE_BULK[:2]), "three source-bulk points"),
    (fit.SOURCE_BULK, thresholds(0.781, 0.723, 0.66)[:-1], "three source-bulk points"),
    (fit.SOURCE_BULK, thresholds(0.781, -0.2, 0.66), "does not rise"),
    (fit.SOURCE_BULK, np.where(np.arange(7) == 3, np.nan, thresholds(0.781, 0.723, 0.66)), "not finite"),
], ids=["two points", "unequal lengths", "falling threshold", "nan"])
def test_body_effect_bad(source_bulk, threshold, message):
    with pytest.raises(FitError, match=message):
        fit.body_effect(source_bulk, threshold)


# RESISTOR LINE

@pytest.mark.parametrize("lengths", [fit.RESISTOR_LENGTHS, (10, 80)])
def test_straight_line_recovers(lengths):
    resistances = [277.9 + 230.3 * length for length in lengths]
    assert fit.straight_line(lengths, resistances) == pytest.approx((277.9, 230.3), rel=1e-9)


@pytest.mark.parametrize("lengths, resistances, message", [
    ((10,), (2580.0,), "two lengths"),
    ((10, 20, 40), (2580.0, 4884.0), "two lengths"),
    ((10, 20, 40, 80), (18702.0, 9490.0, 4884.0, 2580.0), "does not rise"),
], ids=["one point", "unequal lengths", "falling"])
def test_straight_line_bad(lengths, resistances, message):
    with pytest.raises(FitError, match=message):
        fit.straight_line(lengths, resistances)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_straight_line_not_finite(bad):
    with pytest.raises(FitError):
        fit.straight_line(fit.RESISTOR_LENGTHS, [2580.0, bad, 9490.0, 18702.0])


# SWEEP ROWS

@pytest.mark.parametrize("extra", [-1, 1])
def test_split_sweeps_row_count(extra):
    rows = [[0.0, 0.0]] * (5 * 7 + extra)
    with pytest.raises(FitError, match=f"nmos.txt holds {35 + extra} rows, expected 5 x 7"):
        fit.split_sweeps(rows, 5, 7, "nmos.txt")


def test_split_sweeps():
    rows = [[float(index), 0.0] for index in range(15)]
    sweeps = fit.split_sweeps(rows, 5, 3, "nmos.txt")
    assert [sweep[:, 0].tolist() for sweep in sweeps] == [[0, 1, 2, 3, 4], [5, 6, 7, 8, 9], [10, 11, 12, 13, 14]]


# FIT FILE

def test_load_missing(tmp_path):
    with pytest.raises(FitError, match="cannot read the device fit"):
        fit.load(tmp_path / "device_fit.json")


def test_load_garbled(tmp_path):
    path = tmp_path / "device_fit.json"
    path.write_text(fit.FIT_FILE.read_text()[:300])
    with pytest.raises(FitError, match="cannot read the device fit"):
        fit.load(path)


MISSING = {
    "nmos section": (("nmos",), "has no nmos section"),
    "pmos section": (("pmos",), "has no pmos section"),
    "res_high_po section": (("res_high_po",), "has no res_high_po section"),
    "temperature": (("temperature",), "lacks temperature"),
    "window": (("window",), "lacks window"),
    "low_current": (("low_current",), "lacks low_current"),
    "nmos body": (("nmos", "body"), "nmos section .* lacks body"),
    "pmos vt": (("pmos", "vt"), "pmos section .* lacks vt"),
    "res_high_po per_um": (("res_high_po", "per_um"), "res_high_po section .* lacks per_um"),
}


@pytest.mark.parametrize("keys, message", MISSING.values(), ids=MISSING.keys())
def test_load_missing_entry(tmp_path, keys, message):
    data = json.loads(fit.FIT_FILE.read_text())
    holder = data
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    path = tmp_path / "device_fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match=message):
        fit.load(path)


@pytest.mark.parametrize("text", [
    "[]",
    '["nmos", "pmos", "res_high_po"]',
    "5",
], ids=["empty list", "list of names", "number"])
def test_load_not_an_object(tmp_path, text):
    path = tmp_path / "device_fit.json"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.load(path)


# COMMITTED FIT AGAINST A FRESH RUN

def figures(data, path=""):
    if isinstance(data, dict):
        for key, value in data.items():
            yield from figures(value, f"{path}/{key}")
    elif isinstance(data, list):
        for index, value in enumerate(data):
            yield from figures(value, f"{path}[{index}]")
    else:
        yield path, data


@pytest.fixture(scope="module")
def fresh():
    return json.loads(json.dumps(fit.run_fit()))


def test_committed_fit_is_generated(fresh):
    committed = dict(figures(fit.load()))
    generated = dict(figures(fresh))
    assert generated.keys() == committed.keys()
    for path, value in committed.items():
        if isinstance(value, float):
            assert generated[path] == pytest.approx(value, rel=1e-3), path
        else:
            assert generated[path] == value, path
    assert {"/nmos/body/gamma", "/pmos/k[0]", "/res_high_po/per_um"} <= committed.keys()

