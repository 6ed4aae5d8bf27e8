import numpy as np
import pytest

from outrig.study import pair
from outrig.study.decks import StudyError

LEVELS = np.round(np.arange(pair.BALANCE_POINTS) * 1e-3 + 1.6, 6)
CROSSING = 2.6372


def balance_text(levels=LEVELS, crossing=CROSSING, shift_sweep=False):
    # M4 falls and M5 rises with the level, and they meet at the crossing
    m4 = 5e-6 - 4e-6 * (levels - crossing)
    m5 = 5e-6 + 6e-6 * (levels - crossing)
    second = levels + (1e-3 if shift_sweep else 0.0)
    return "\n".join(f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(levels, m4, second, m4 + m5)) + "\n"


# BALANCE LEVEL

def test_balance_level_of_synthetic_currents():
    level, m4, m5 = pair.read_balance(balance_text())
    assert np.allclose(m4 + m5, 10e-6 + 2e-6 * (level - CROSSING))
    assert pair.balance_level(level, m4, m5) == pytest.approx(CROSSING, abs=1e-7)


@pytest.mark.parametrize("text, message", [
    (balance_text()[: balance_text().rindex("\n", 0, -1) + 1], "1700 points"),
    (balance_text(shift_sweep=True), "sweep columns"),
    (balance_text().replace("e-06", "e-O6", 1), "not numeric"),
    ("", "no data"),
    (balance_text(levels=LEVELS[::-1]), "does not rise"),
])
def test_garbled_balance_record_fails(text, message):
    with pytest.raises((StudyError, pair.NgspiceError), match=message):
        pair.read_balance(text)


def test_no_balance_fails():
    level, m4, m5 = pair.read_balance(balance_text(crossing=3.5))
    with pytest.raises(StudyError, match="no sign change"):
        pair.balance_level(level, m4, m5)


def test_two_balances_fail():
    level, m4, m5 = pair.read_balance(balance_text())
    bent = m4 - 2e-5 * ((level - 2.0) > 0) * ((level - 2.2) < 0)
    with pytest.raises(StudyError, match="sign changes"):
        pair.balance_level(level, bent, m5)


@pytest.mark.parametrize("log", ["", "vm_v = 0.70\nvm_v = 0.71\n", "other = 1\n"])
def test_follower_vm_needs_one_figure(log):
    with pytest.raises((StudyError, pair.NgspiceError)):
        pair.follower_vm(log)


def test_follower_vm_read():
    assert pair.follower_vm("Circuit: x\nvm_v = 0.706093\n") == pytest.approx(0.706093)


# WORST AND SMALLEST

def found_with(values, bench, figure):
    """Points whose pair runs carry the given figure at the shift 0 and a neutral value at the others."""
    neutral = {"x2_mv": 50.0, "err_pct": 0.0, "lin_dbc": -200.0}[figure]
    found = {}
    for index, value in enumerate(values):
        runs = {("pair", bench, shift): {figure: neutral} for shift in pair.SHIFTS}
        runs[("pair", bench, 0.0)] = {figure: value}
        found[("tt", index)] = runs
    return found


@pytest.mark.parametrize("values, where", [((11.5, 20.0, 30.0), 0), ((30.0, 20.0, 11.5), 2)])
def test_floor_is_a_tenth_of_the_smallest_2fin_term(values, where):
    floor, point, shift = pair.square_floor(found_with(values, "harm", "x2_mv"))
    assert floor == pytest.approx(1.15e-3)
    assert point == ("tt", where) and shift == 0.0


@pytest.mark.parametrize("value", [0.0, -3.0])
def test_floor_refuses_a_pair_that_does_not_square(value):
    with pytest.raises(StudyError, match="does not square"):
        pair.square_floor(found_with((20.0, value), "harm", "x2_mv"))


@pytest.mark.parametrize("values, where", [((0.39, 0.2, 0.1), 0), ((0.1, 0.2, 0.39), 2)])
def test_worst_squaring_error(values, where):
    value, point, shift = pair.worst(found_with(values, "square", "err_pct"), "square", "err_pct")
    assert value == 0.39 and point == ("tt", where) and shift == 0.0


@pytest.mark.parametrize("values, where", [((-29.9, -33.0, -40.0), 0), ((-40.0, -33.0, -29.9), 2)])
def test_worst_linear_term(values, where):
    value, point, _ = pair.worst(found_with(values, "harm", "lin_dbc"), "harm", "lin_dbc")
    assert value == -29.9 and point == ("tt", where)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="make netlists"):
        pair.netlist(tmp_path / "outrig_squarer_pair.spice")


# V00 AGAINST VCM

def v00_result(low, high, gain=1.0):
    result = {("pair", "square", shift): {"v00_v": 2.47, "k": gain} for shift in pair.SHIFTS}
    result[("pair", "square", pair.SHIFTS[0])]["v00_v"] = low
    result[("pair", "square", pair.SHIFTS[-1])]["v00_v"] = high
    return result


@pytest.mark.parametrize("low, high, slope", [(2.48, 2.46, -1 / 3), (2.46, 2.48, 1 / 3)])
def test_v00_slope_takes_the_sense_of_vcm(low, high, slope):
    assert pair.v00_slope(v00_result(low, high)) == pytest.approx(slope)
    assert pair.vcm_band(v00_result(low, high)) == pytest.approx(0.01 * 0.09 * 3)
