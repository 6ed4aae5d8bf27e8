import math
import numbers
from pathlib import Path

import numpy as np

from outrig.measure.ngspice import finite_number, read_wrdata, rising_curve

RATIO_MIN = 0.95  # reference current at the end of the window over its operating value
HELD_SHARE = 0.5  # least operating value, as a share of the hand value, of a run that holds its state
MINIMUM_POINTS = 4  # of a settling record
REFERENCE_C = 27.0
SAME_TEMPERATURE = 1e-6  # C
WINDOW_ROUNDOFF = 1e-9  # share of the window by which a record may fall short of its ends


class StartupError(ValueError):
    pass


def finite(name, value):
    return finite_number(name, value, StartupError)


# START-UP RATIO

def startup_ratio(final, operating, hand):
    """Reference current at the end of the window over its value at the operating point.

    The operating point is steered with .nodeset to the intended state, but it can still land in the
    zero-current state. Both values would then be a few pA and their ratio would read near 1, so an
    operating value below HELD_SHARE of the hand value fails the run instead.
    """
    hand = finite("the hand value", hand)
    if hand <= 0:
        raise StartupError(f"the hand value is {hand:g}, not a positive current")
    final = finite("the final value", final)
    operating = finite("the operating value", operating)
    if operating < HELD_SHARE * hand:
        raise StartupError(f"the operating value {operating:g} is below half the hand value {hand:g}, "
                           "so the operating point did not hold the intended state")
    return final / operating


def passes(ratio):
    return ratio >= RATIO_MIN


def worst(ratios):
    """(state, ratio) of the least ratio, the first state by name on a tie."""
    if not ratios:
        raise StartupError("no start-up ratio is given")
    values = {state: finite(f"the ratio of state {state}", ratio) for state, ratio in ratios.items()}
    state = min(values, key=lambda name: (values[name], str(name)))
    return state, values[state]


def slowest(times):
    """(output, time) of the longest settling time, the first output by name on a tie."""
    if not times:
        raise StartupError("no settling time is given")
    values = {output: finite(f"the settling time of {output}", time) for output, time in times.items()}
    if any(value < 0 for value in values.values()):
        raise StartupError("a settling time is below zero")
    output = min(values, key=lambda name: (-values[name], str(name)))
    return output, values[output]


# SETTLING

def settle_time(time, value, final, band, t0, window):
    """Time from t0 until value stays within band * |final| of final, in the window t0 to t0 + window.

    The result is the last exit from the band less t0. The exit is interpolated linearly between the
    last sample outside the band and the next one, at the band edge on the side of that sample. A value
    still outside at the end of the window reads window, and one that never leaves the band reads 0.
    Samples before t0 or after the window are ignored.
    """
    time, value = rising_curve(time, value, MINIMUM_POINTS, StartupError, ("time", "value"))
    final = finite("the final value", final)
    if final == 0:
        raise StartupError("the final value is 0, so a relative band has no width")
    band = finite("the band", band)
    if band <= 0:
        raise StartupError(f"the band is {band:g}, not a positive share")
    t0 = finite("t0", t0)
    window = finite("the window", window)
    if window <= 0:
        raise StartupError(f"the window is {window:g} s, not a positive length")

    # record must cover the window
    end = t0 + window
    slack = WINDOW_ROUNDOFF * window
    if time[0] > t0 + slack or time[-1] < end - slack:
        raise StartupError(f"the record covers {time[0]:g} to {time[-1]:g} s, not the window {t0:g} to {end:g} s")
    inside_window = (time >= t0 - slack) & (time <= end + slack)
    time, deviation = time[inside_window], value[inside_window] - final

    limit = band * abs(final)
    outside = np.flatnonzero(np.abs(deviation) > limit)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return window

    # crossing of the band edge
    edge = math.copysign(limit, deviation[last])
    share = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    exit_time = time[last] + share * (time[last + 1] - time[last])
    return float(exit_time - t0)


# TEMPERATURE DRIFT

def drift_pct(temperatures, currents, reference=REFERENCE_C):
    """Spread of the current over the sweep, in percent of its value at the reference temperature."""
    temperatures, currents = rising_curve(temperatures, currents, 3, StartupError,
                                          ("temperature", "current"), "sweep")
    if np.any(currents <= 0):
        raise StartupError("the sweep holds a current that is not positive")
    at_reference = np.flatnonzero(np.abs(temperatures - reference) <= SAME_TEMPERATURE)
    if len(at_reference) != 1:
        raise StartupError(f"the sweep holds {len(at_reference)} points at {reference:g} C, not one")
    return float(100 * (currents.max() - currents.min()) / currents[at_reference[0]])


# RECORD FROM THE BENCH

def read_waveform(path, columns):
    """Rows of time and the given number of vectors from a wrdata file.

    ngspice writes each vector as a pair of columns (scale, value), so a file of n vectors holds 2 n
    columns. The result holds the shared time column and then one column a vector.
    """
    if isinstance(columns, bool) or not isinstance(columns, numbers.Integral) or columns < 1:
        raise StartupError(f"{columns!r} is not a count of vectors")
    rows = np.asarray(read_wrdata(path, 2 * columns, StartupError))
    path = Path(path)
    scales = rows[:, 0::2]
    if np.any(scales != scales[:, :1]):
        raise StartupError(f"{path.name}: the time columns of its vectors differ")
    return np.column_stack([scales[:, 0], rows[:, 1::2]])
