import inspect
import math

import pytest

from outrig.hand import paper
from outrig.hand.paper import HandInputError

# DISCRETE EXAMPLE OF SECTION III

EXAMPLE = dict(device_constant=0.55e-3, load_resistance=1000.0, vt=2.0, vdd=8.0, vss=8.0, input_level=0.0)
OVERDRIVE = 2.0  # VDD/2 - VT
HEADROOM = 6.0  # VDD - VT
ARGUMENTS = dict(EXAMPLE, vi=0.5, overdrive=OVERDRIVE, headroom=HEADROOM, bias=3.17)

FUNCTIONS = [
    paper.stage_one_outputs,
    paper.output_overdrives,
    paper.resistor_load_bias,
    paper.resistor_load_output,
    paper.balance_error,
    paper.balanced_input_level,
    paper.balanced_overdrive,
    paper.balanced_signal,
    paper.balanced_bias,
    paper.resistor_load_input_margin,
    paper.mos_load_headroom,
    paper.mos_load_output,
    paper.mos_load_signal,
    paper.mos_load_bias,
    paper.mos_load_approximate_signal,
    paper.mos_load_input_margin,
    paper.gain_ratio,
]


def call(function, **changes):
    names = inspect.signature(function).parameters
    return function(**{name: changes.get(name, ARGUMENTS[name]) for name in names})


def pick(*names):
    return {name: EXAMPLE[name] for name in names}


def test_example_resistor_load_bias():
    assert paper.resistor_load_bias(**EXAMPLE) == pytest.approx(3.6, abs=1e-9)
    assert paper.balanced_bias(**pick("vdd", "vt", "device_constant", "load_resistance")) == pytest.approx(3.6, abs=1e-9)


def test_example_mos_load_bias():
    assert paper.mos_load_headroom(vdd=8.0, vt=2.0) == HEADROOM
    assert paper.mos_load_bias(vdd=8.0, vt=2.0) == pytest.approx(3.17, abs=0.01)


@pytest.mark.parametrize("vi", [2.0, -2.0])
def test_example_output_at_two_volts(vi):
    bias = paper.resistor_load_bias(**EXAMPLE)
    assert paper.balanced_signal(device_constant=0.55e-3, load_resistance=1000.0, vi=vi) == pytest.approx(-1.1)
    assert paper.resistor_load_output(**EXAMPLE, vi=vi) - bias == pytest.approx(-1.1)


def test_example_gain_ratio():
    ratio = paper.gain_ratio(**pick("device_constant", "load_resistance", "vdd", "vt"))
    assert ratio == pytest.approx(3.11, abs=0.01)
    coefficients = paper.balanced_signal(0.55e-3, 1000.0, 1.0) / paper.mos_load_approximate_signal(OVERDRIVE, 1.0)
    assert ratio == pytest.approx(coefficients)


@pytest.mark.parametrize("vi", [-3.0, -0.2, 0.7, 2.0])
def test_first_stage_splits_signal(vi):
    rest_one, rest_two = paper.stage_one_outputs(vdd=8.0, vss=8.0, input_level=0.0, vi=0.0)
    v1, v2 = paper.stage_one_outputs(vdd=8.0, vss=8.0, input_level=0.0, vi=vi)
    assert v1 - rest_one == pytest.approx(-vi / 2)
    assert v2 - rest_two == pytest.approx(vi / 2)


def test_example_is_balanced():
    assert paper.balanced_input_level(vdd=8.0, vss=8.0) == 0.0
    assert paper.balance_error(**pick("vdd", "vss", "input_level", "vt")) == 0.0
    assert paper.output_overdrives(**pick("vdd", "vss", "input_level", "vt")) == (OVERDRIVE, OVERDRIVE)
    assert paper.balanced_overdrive(vdd=8.0, vt=2.0) == OVERDRIVE


# MOS LOAD AGAINST ITS OWN APPROXIMATIONS

def test_mos_load_output_at_rest_is_bias():
    rest = paper.mos_load_output(**pick("vdd", "vss", "input_level", "vt"), vi=0.0)
    assert rest == pytest.approx(paper.mos_load_bias(vdd=8.0, vt=2.0))


@pytest.mark.parametrize("vi", [-2.0, -0.5, 0.3, 1.5, 2.0])
def test_mos_load_signal_matches_exact_output(vi):
    bias = paper.mos_load_bias(vdd=8.0, vt=2.0)
    exact = paper.mos_load_output(**pick("vdd", "vss", "input_level", "vt"), vi=vi) - bias
    assert paper.mos_load_signal(headroom=HEADROOM, overdrive=OVERDRIVE, bias=bias, vi=vi) == pytest.approx(exact)


@pytest.mark.parametrize("vi, close", [(0.1, True), (-0.1, True), (2.0, False)])
def test_approximate_signal_holds_for_small_input(vi, close):
    bias = paper.mos_load_bias(vdd=8.0, vt=2.0)
    full = paper.mos_load_signal(headroom=HEADROOM, overdrive=OVERDRIVE, bias=bias, vi=vi)
    approximate = paper.mos_load_approximate_signal(overdrive=OVERDRIVE, vi=vi)
    difference = abs(approximate / full - 1)
    assert (difference < 0.01) if close else (difference > 0.03)


# BAD INPUT

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize(
    "function, name",
    [(function, name) for function in FUNCTIONS for name in inspect.signature(function).parameters],
    ids=lambda item: getattr(item, "__name__", item),
)
def test_non_finite_argument(function, name, value):
    with pytest.raises(HandInputError, match=rf"\b{name}\b"):
        call(function, **{name: value})


@pytest.mark.parametrize("value", [0.0, -1e-12])
@pytest.mark.parametrize("name", ["device_constant", "load_resistance"])
@pytest.mark.parametrize(
    "function",
    [paper.resistor_load_bias, paper.resistor_load_output, paper.balanced_signal, paper.balanced_bias, paper.gain_ratio],
)
def test_load_not_positive(function, name, value):
    with pytest.raises(HandInputError, match=rf"\b{name}\b"):
        call(function, **{name: value})


@pytest.mark.parametrize("vdd", [4.0 - 1e-9, 4.0])
@pytest.mark.parametrize("function", [paper.balanced_overdrive, paper.balanced_bias, paper.mos_load_bias, paper.gain_ratio])
def test_supply_at_or_below_two_thresholds(function, vdd):
    with pytest.raises(HandInputError, match=r"\bvdd\b"):
        call(function, vdd=vdd)


@pytest.mark.parametrize("value", [0.0, -1e-9])
@pytest.mark.parametrize(
    "function",
    [paper.resistor_load_input_margin, paper.mos_load_input_margin, paper.mos_load_approximate_signal, paper.mos_load_signal],
)
def test_overdrive_not_positive(function, value):
    with pytest.raises(HandInputError, match=r"\boverdrive\b"):
        call(function, overdrive=value)


@pytest.mark.parametrize("input_level, name", [(4.0, "a1"), (5.0, "a1"), (-4.0, "a2"), (-5.0, "a2")])
@pytest.mark.parametrize("function", [paper.resistor_load_bias, paper.resistor_load_output, paper.mos_load_output])
def test_output_device_off_at_bias(function, input_level, name):
    with pytest.raises(HandInputError, match=rf"\b{name}\b"):
        call(function, input_level=input_level)


@pytest.mark.parametrize(
    "function, changes, name",
    [
        (paper.mos_load_headroom, dict(vdd=2.0), "vdd"),
        (paper.mos_load_headroom, dict(vdd=1.0), "vdd"),
        (paper.mos_load_signal, dict(headroom=0.0), "headroom"),
        (paper.mos_load_signal, dict(headroom=-1.0), "headroom"),
    ],
)
def test_headroom_not_positive(function, changes, name):
    with pytest.raises(HandInputError, match=rf"\b{name}\b"):
        call(function, **changes)


def test_mos_load_signal_without_real_solution():
    # These values make the bracket of (7c) cancel to just above (a3 - V00)^2 in floating point
    with pytest.raises(HandInputError, match="no real solution"):
        paper.mos_load_signal(headroom=100000003.0, overdrive=0.1, bias=0.7, vi=0.0)


# INPUT LIMITS

@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("step, inside", [(-1e-9, True), (1e-9, False)])
@pytest.mark.parametrize(
    "function, limit",
    [(paper.resistor_load_input_margin, 2 * OVERDRIVE), (paper.mos_load_input_margin, 4 * OVERDRIVE / 10)],
)
def test_margin_just_past_limit(function, limit, step, inside, sign):
    margin = function(overdrive=OVERDRIVE, vi=sign * (limit + step))
    assert (margin > 0) if inside else (margin < 0)


@pytest.mark.parametrize("vi", [5.0, -5.0])
def test_outputs_not_clipped_beyond_limit(vi):
    gain = 0.55e-3 * 1000.0
    assert paper.balanced_signal(device_constant=0.55e-3, load_resistance=1000.0, vi=vi) == pytest.approx(-gain * vi**2 / 2)
    assert paper.resistor_load_output(**EXAMPLE, vi=vi) == pytest.approx(3.6 - gain * vi**2 / 2)
    assert paper.mos_load_output(**pick("vdd", "vss", "input_level", "vt"), vi=vi) == pytest.approx(
        HEADROOM - math.sqrt((OVERDRIVE - vi / 2) ** 2 + (OVERDRIVE + vi / 2) ** 2)
    )
    assert paper.mos_load_approximate_signal(overdrive=OVERDRIVE, vi=vi) == pytest.approx(-vi**2 / (4 * math.sqrt(2) * OVERDRIVE))
