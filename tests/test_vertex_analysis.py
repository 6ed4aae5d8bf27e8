import numpy as np
import pytest

from outrig.study import vertex
from outrig.study.decks import StudyError

CENTRE = 2.5
LEVEL = CENTRE + np.linspace(-0.5, 0.5, vertex.DC_POINTS)


def curve(top=2.52, b2=-0.5, b3=0.05):
    x = LEVEL - top
    return 3.0 + b2 * x**2 + b3 * x**3


def currents(balance=2.51):
    m4 = 2e-6 * np.exp(-(LEVEL - balance) / 0.2)
    m5 = 2e-6 * np.exp((LEVEL - balance) / 0.2)
    return m4, m5


# LEVELS

@pytest.mark.parametrize("b3", [0.05, -0.08, 0.0])
def test_levels_of_a_cubic(b3):
    top, b2 = 2.52, -0.5
    found = vertex.levels(LEVEL, curve(top, b2, b3), *currents(2.49))

    # vertex of b2 x^2 + b3 x^3 lies at x = 0; fin term at x: 2 b2 x A + b3 (3 x^2 A + 3/4 A^3)
    amplitude = vertex.AMPLITUDE
    roots = np.roots([3 * b3 * amplitude, 2 * b2 * amplitude, 0.75 * b3 * amplitude**3]) if b3 else [0.0]
    null = min(np.real(roots), key=abs)
    d = vertex.SERVO_OFFSET
    servo = min(np.real(np.roots([3 * b3, 2 * b2, b3 * d**2])), key=abs) if b3 else 0.0

    assert found["vertex"] == pytest.approx(top, abs=1e-6)
    assert found["null"] - top == pytest.approx(null, abs=2e-6)
    assert found["servo"] - top == pytest.approx(servo, abs=2e-6)
    assert found["balance"] == pytest.approx(2.49, abs=1e-6)


def test_hand_null_shift_follows_the_cubic():
    coefficients = vertex.expansion(LEVEL, curve(2.52, -0.5, 0.05), 2.52)
    assert coefficients[3] / coefficients[2] == pytest.approx(-0.1, rel=1e-6)
    assert vertex.hand_null_shift(coefficients) == pytest.approx(3 / 8 * 0.1 * 0.04, rel=1e-6)


def test_fin_term_of_the_curve():
    first, second = vertex.fin_term(LEVEL, curve(2.52, -0.5, 0.0), 2.52 + 1e-3)
    assert first == pytest.approx(2 * -0.5 * 1e-3 * 0.2, rel=1e-3)
    assert second == pytest.approx(0.5 * 0.04 / 2, rel=1e-4)
    assert vertex.dbc(first, second) == pytest.approx(20 * np.log10(4e-3 / 0.2), abs=0.01)
    assert vertex.dbc(first, -second) == vertex.harm.NOT_SQUARING_DBC


# The vertex is the higher of two peaks, whichever comes first
@pytest.mark.parametrize("higher_first", [True, False])
def test_vertex_is_the_higher_peak(higher_first):
    low, high = (2.3, 2.7) if higher_first else (2.7, 2.3)
    out = 3.0 + 0.02 * np.exp(-((LEVEL - low) / 0.05) ** 2) + 0.01 * np.exp(-((LEVEL - high) / 0.05) ** 2)
    assert vertex.vertex(LEVEL, out) == pytest.approx(low, abs=2e-3)


def test_vertex_near_the_end_of_the_sweep_fails():
    with pytest.raises(StudyError, match="too near the end"):
        vertex.vertex(LEVEL, curve(top=2.9))


# ROOTS

def test_root_without_sign_change_fails():
    with pytest.raises(StudyError, match="no sign change"):
        vertex.root(lambda x: x - 3.0, 2.4, 2.6, "test")


def test_root_with_two_sign_changes_fails():
    with pytest.raises(StudyError, match="2 sign changes"):
        vertex.root(lambda x: (x - 2.45) * (x - 2.55), 2.4, 2.6, "test")


def test_root_at_a_grid_point():
    assert vertex.root(lambda x: x - 2.5, 2.4, 2.6, "test") == pytest.approx(2.5, abs=1e-12)


def test_level_outside_the_sweep_fails():
    with pytest.raises(StudyError, match="outside the sweep"):
        vertex.fin_term(LEVEL, curve(), LEVEL[-1] - 0.1)


# DC RECORD

def record(rows):
    return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


def good_rows():
    shift = LEVEL - CENTRE
    m4, m5 = currents()
    return np.column_stack([shift, LEVEL, shift, curve(), shift, m4, shift, m4 + m5])


def test_read_curve_gives_both_currents():
    level, out, m4, m5 = vertex.read_curve(record(good_rows()))
    assert level == pytest.approx(LEVEL)
    assert m5 == pytest.approx(currents()[1])


GARBLED = {
    "short": lambda rows: rows[:-1],
    "sweep columns differ": lambda rows: np.column_stack([rows[:, :2], rows[:, 2] + 1e-3, rows[:, 3:]]),
    "level falls": lambda rows: np.column_stack([rows[:, 0], rows[::-1, 1], rows[:, 2:]]),
    "seven columns": lambda rows: rows[:, :7],
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_curve_fails(garble):
    with pytest.raises((StudyError, vertex.NgspiceError)):
        vertex.read_curve(record(garble(good_rows())))


def test_empty_curve_fails():
    with pytest.raises(vertex.NgspiceError):
        vertex.read_curve("")
