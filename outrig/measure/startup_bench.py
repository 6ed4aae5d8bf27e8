from pathlib import Path

import numpy as np

from outrig.measure import startup
from outrig.measure.ngspice import NgspiceError, read_columns, rising_curve

OPERATING = "startup_op.txt"
RECORD = "startup_{case}.txt"
TIME = "time"
STEADY = ("steady",)  # cases that start at the operating point
START_SHARE = 0.9  # of the operating value, the most that the least output of any other case starts at


# RECORDS

def read_named(path):
    """Columns of a wrdata file written with wr_vecnames, by vector name in lower case.

    ngspice repeats the scale under its own name where a plot holds it among the saved vectors, so the
    first column of a name is the one taken. With appendwrite each write repeats the names, and those
    lines are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise startup.StartupError(f"no record at {path}")
    text = path.read_text(errors="replace")

    # ngspice ends every line it writes, so a last line without its newline was cut off
    if not text.strip():
        raise startup.StartupError(f"{path.name} is empty")
    if not text.endswith("\n"):
        raise startup.StartupError(f"{path.name}: the last line is cut short")
    header, _, body = text.lstrip("\n").partition("\n")
    names = header.split()
    if any(name[0].isdigit() or name[0] in "+-." for name in names):
        raise startup.StartupError(f"{path.name} starts with no vector names: {header.strip()[:60]!r}")
    body = "\n".join(line for line in body.split("\n") if line.split() != names)
    try:
        rows = np.asarray(read_columns(body, len(names), path.name))
    except NgspiceError as error:
        raise startup.StartupError(str(error)) from None
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), rows[:, index])
    return columns


def output_currents(columns, probes, name):
    """Each output's current, by pin: the drain currents of its units summed. probes holds (pin, unit,
    probe) for every unit."""
    if not probes:
        raise startup.StartupError("no unit probe is given")
    currents = {}
    for pin, unit, probe in probes:
        values = columns.get(probe.lower())
        if values is None:
            raise startup.StartupError(f"{name} holds no current of unit {unit} of {pin} ({probe})")
        currents[pin] = currents.get(pin, 0.0) + values
    return currents


# FIGURES

def operating_values(path, probes):
    """Each output's current at the steered operating point, by pin, in A."""
    path = Path(path)
    currents = output_currents(read_named(path), probes, path.name)
    rows = {len(values) for values in currents.values()}
    if rows != {1}:
        raise startup.StartupError(f"{path.name} holds {max(rows)} rows, not the one of an operating point")
    values = {pin: startup.finite(f"the operating current of {pin}", float(values[0]))
              for pin, values in currents.items()}
    return values


def case_ratio(path, case, t0, window, operating, hand_value, probes, forced=True):
    """(pin, ratio) of the output with the least current at t0 + window over its operating value.

    A forced state is held by switches on named nets, and a switch on a net that has been renamed holds
    a floating node of its own without a word from ngspice. The case would then run from the operating
    point, so a forced case must start with an output well below it.
    """
    path = Path(path)
    columns = read_named(path)
    if TIME not in columns:
        raise startup.StartupError(f"{path.name} holds no {TIME} column")
    currents = output_currents(columns, probes, path.name)
    end = t0 + window
    slack = startup.WINDOW_ROUNDOFF * window
    ratios, starts = {}, {}
    for pin, wave in currents.items():
        time, wave = rising_curve(columns[TIME], wave, startup.MINIMUM_POINTS, startup.StartupError,
                                  (TIME, pin), path.name)
        if time[0] > t0 + slack or time[-1] < end - slack:
            raise startup.StartupError(f"{path.name} covers {time[0]:g} to {time[-1]:g} s, not the window "
                                       f"{t0:g} to {end:g} s")
        if pin not in operating:
            raise startup.StartupError(f"the operating point holds no current of {pin}")
        try:
            ratios[pin] = startup.startup_ratio(float(np.interp(end, time, wave)), operating[pin], hand_value)
            starts[pin] = startup.startup_ratio(float(wave[0]), operating[pin], hand_value)
        except startup.StartupError as error:
            raise startup.StartupError(f"case {case}, {pin}: {error}") from None
    pin, start = startup.worst(starts)
    if forced and start > START_SHARE:
        raise startup.StartupError(f"case {case} starts with its least output {pin} at {start:.3f} of its operating "
                                   f"value, so its initial state did not hold")
    return startup.worst(ratios)


def measure(folder, cases, window, probes, hand_value):
    """The least operating value in uA, the least ratio over every case and each case's own.

    cases maps each case's name to its t0. An operating point that did not hold the intended state, with
    an output below half the hand value, fails the row rather than the run: the ratios are then taken
    against the hand value, and the least ratio is no more than the least operating value over the hand
    value, below a half, whatever the cases reach.
    """
    if not cases:
        raise startup.StartupError("no start-up case is given")
    hand_value = startup.finite("the hand value", hand_value)
    if hand_value <= 0:
        raise startup.StartupError(f"the hand value is {hand_value:g}, not a positive current")
    folder = Path(folder)
    operating = operating_values(folder / OPERATING, probes)
    lowest = min(operating.values())
    held = lowest >= startup.HELD_SHARE * hand_value
    basis = operating if held else {pin: hand_value for pin in operating}
    ratios = {case: case_ratio(folder / RECORD.format(case=case), case, t0, window, basis, hand_value, probes,
                               case not in STEADY)[1]
              for case, t0 in cases.items()}
    _, least = startup.worst(ratios)
    if not held:
        least = min(least, lowest / hand_value)
    figures = {"iref_op_ua": lowest * 1e6, "op_held": 1 if held else 0, "iref_ratio_min": least}
    figures.update({f"ratio_{case}": ratio for case, ratio in ratios.items()})
    return figures
