import numpy as np
import pytest

from outrig.measure.square import SquareFitError, square_fit

FULL_SCALE = 0.3


def grid(points=61):
    return np.linspace(-FULL_SCALE, FULL_SCALE, points)


def parabola(vi, gain, offset=2.87, slope=0.0):
    return offset + slope * vi - gain * vi * vi


def bumped(vi, gain, bumps):
    """Parabola with bumps given as (vi, percent of k * 0.09)."""
    vout = parabola(vi, gain)
    for where, percent in bumps:
        index = int(np.argmin(np.abs(vi - where)))
        vout[index] += percent / 100 * gain * FULL_SCALE**2
    return vout


# GAIN

@pytest.mark.parametrize("points", [61, 121])
@pytest.mark.parametrize("gain", [0.8, 1.3])
def test_gain_of_parabola(gain, points):
    vi = grid(points)
    found, error = square_fit(vi, parabola(vi, gain))
    assert found == pytest.approx(gain, rel=1e-3)
    assert error < 1e-9


# An odd term does not move k on a symmetric grid, but it is part of the squaring error
@pytest.mark.parametrize("points", [61, 121])
@pytest.mark.parametrize("gain", [0.8, 1.3])
def test_linear_term_leaves_gain(gain, points):
    vi = grid(points)
    found, error = square_fit(vi, parabola(vi, gain, offset=-0.4, slope=0.05))
    assert found == pytest.approx(gain, rel=1e-3)
    assert error == pytest.approx(0.05 * FULL_SCALE / (gain * FULL_SCALE**2) * 100, rel=1e-6)


# SQUARING ERROR
# The bumps sit near vi = 0, where they hardly move k, so the error reads each bump at its own size.

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("where", [-0.05, 0.01, 0.04])
@pytest.mark.parametrize("percent, above", [(2.01, True), (1.99, False)])
def test_single_bump_at_two_percent(percent, above, where, sign):
    vi = grid()
    _, error = square_fit(vi, bumped(vi, 1.0, [(where, sign * percent)]))
    assert (error > 2.0) if above else (error < 2.0)


@pytest.mark.parametrize("signs", [(1, 1), (1, -1), (-1, 1)])
@pytest.mark.parametrize("larger_first", [True, False])
def test_larger_of_two_bumps(larger_first, signs):
    sizes = (3.0, 1.5) if larger_first else (1.5, 3.0)
    bumps = [(-0.05, signs[0] * sizes[0]), (0.03, signs[1] * sizes[1])]
    vi = grid(121)
    _, error = square_fit(vi, bumped(vi, 1.3, bumps))
    assert error == pytest.approx(3.0, rel=1e-3)


# WRONG SENSE

@pytest.mark.parametrize("vout", [parabola(grid(), -0.9), np.full(61, 1.7)], ids=["inverted", "flat"])
def test_gain_not_positive(vout):
    gain, error = square_fit(grid(), vout)
    assert gain <= 0
    assert error == float("inf")


# GARBLED SWEEPS

def without(vi, index):
    return np.delete(vi, index)


def with_value(values, index, value):
    values = values.copy()
    values[index] = value
    return values


def swapped(vi):
    vi = vi.copy()
    vi[[10, 11]] = vi[[11, 10]]
    return vi


GOOD = grid()
GOOD_OUT = parabola(GOOD, 1.0)

GARBLED = {
    "lengths differ": (GOOD, GOOD_OUT[:-1], "length"),
    "60 points": (without(GOOD, 5), without(GOOD_OUT, 5), "60 points"),
    "empty": (np.array([]), np.array([]), "0 points"),
    "nan in vout": (GOOD, with_value(GOOD_OUT, 20, np.nan), "not finite"),
    "inf in vi": (with_value(GOOD, 60, np.inf), GOOD_OUT, "not finite"),
    "vi not rising": (swapped(GOOD), GOOD_OUT, "rise"),
    "vi repeated": (with_value(GOOD, 11, GOOD[10]), GOOD_OUT, "rise"),
    "short of -0.3": (np.append(GOOD[1:], 0.31), GOOD_OUT, "covers"),
    "short of +0.3": (np.insert(GOOD[:-1], 0, -0.31), GOOD_OUT, "covers"),
    "short at both ends": (GOOD * 0.99, GOOD_OUT, "covers"),
    "no point at 0": (grid(62), parabola(grid(62), 1.0), "vi = 0"),
    "past +-0.3": (GOOD * 1.01, GOOD_OUT, "covers"),
    "not numeric": (GOOD.astype(str).tolist()[:-1] + ["0.3 V"], GOOD_OUT, "not numeric"),
    "2-D": (np.stack([GOOD, GOOD]), np.stack([GOOD_OUT, GOOD_OUT]), "length"),
}


@pytest.mark.parametrize("vi, vout, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_sweep(vi, vout, message):
    with pytest.raises(SquareFitError, match=message):
        square_fit(vi, vout)


def test_sixty_one_points_pass():
    gain, _ = square_fit(GOOD, GOOD_OUT)
    assert gain == pytest.approx(1.0)


@pytest.mark.parametrize("scale, passes", [(1 - 0.5e-9, True), (1 - 2e-9, False)])
def test_coverage_tolerance(scale, passes):
    vi = GOOD * scale
    if passes:
        assert square_fit(vi, GOOD_OUT)[0] == pytest.approx(1.0)
    else:
        with pytest.raises(SquareFitError, match="covers"):
            square_fit(vi, GOOD_OUT)
