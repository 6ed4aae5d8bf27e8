from pathlib import Path

import numpy as np

from outrig.measure import startup
from outrig.measure.startup_bench import output_currents, read_named

RECORD = "ref_temp.txt"
TEMPERATURE = "temperature"
SPAN = (-40.0, 125.0)  # C


def sweep(path, probes, span=SPAN):
    """Temperatures, rising, and each output's current at them, by pin, from the record of the ref bench."""
    path = Path(path)
    columns = read_named(path)
    if TEMPERATURE not in columns:
        raise startup.StartupError(f"{path.name} holds no {TEMPERATURE} column")
    temperatures = columns[TEMPERATURE]
    order = np.argsort(temperatures, kind="stable")
    temperatures = temperatures[order]
    if np.any(np.diff(temperatures) <= 0):
        raise startup.StartupError(f"{path.name} holds a temperature twice")
    low, high = span
    if (abs(temperatures[0] - low) > startup.SAME_TEMPERATURE
            or abs(temperatures[-1] - high) > startup.SAME_TEMPERATURE):
        raise startup.StartupError(f"{path.name} covers {temperatures[0]:g} to {temperatures[-1]:g} C, not "
                                   f"{low:g} to {high:g} C")
    currents = {pin: values[order] for pin, values in output_currents(columns, probes, path.name).items()}
    return temperatures, currents


def measure(folder, probes, hand_value):
    """The largest drift over the outputs and each output's own, in percent of its value at 27 C.

    Every temperature has an operating point of its own, so each one is held to half the hand value, as
    the start-up ratio is; a point in the zero-current state would read as the drift of leakage.
    """
    temperatures, currents = sweep(Path(folder) / RECORD, probes)
    drifts = {}
    for pin, values in currents.items():
        low = int(np.argmin(values))
        if values[low] < startup.HELD_SHARE * hand_value:
            raise startup.StartupError(f"{pin} carries {values[low]:g} A at {temperatures[low]:g} C, below half "
                                       f"the hand value {hand_value:g} A")
        try:
            drifts[pin] = startup.drift_pct(temperatures, values)
        except startup.StartupError as error:
            raise startup.StartupError(f"{pin}: {error}") from None
    largest = min(drifts, key=lambda pin: (-drifts[pin], pin))
    figures = {"drift_pct": drifts[largest]}
    figures.update({f"drift_{pin.lower()}_pct": drift for pin, drift in drifts.items()})
    return figures
