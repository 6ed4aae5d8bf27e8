import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from outrig.hand.devices import Resistor, Stack
from outrig.kit import MODEL_LIBRARY
from outrig.measure.ngspice import NgspiceError, kit_file, parse_figures, read_columns, run_deck

FIT_FILE = Path(__file__).with_name("device_fit.json")

NMOS = Stack("nfet_g5v0d10v5", width=5, length=5, series=4, columns=2)
PMOS = Stack("pfet_g5v0d10v5", width=8, length=3, series=3, columns=4)
RESISTOR_WIDTH = 1.41
RESISTOR_LENGTHS = (10, 20, 40, 80)

SECTION = "tt"
TEMPERATURE = 27
DRAIN_VOLTAGE = 1.5  # V across each stack while its gate is swept
WINDOW = (1e-6, 6e-6)  # A, from 0.19 to 0.47 V of overdrive; below 1 uA the devices leave the square law
LOW_CURRENT = 0.5e-6  # A, where the misfit outside the window is reported
GATE_STEP = 0.005
NMOS_GATE = (0.5, 2.2)
PMOS_GATE = (0.5, 2.2)
SOURCE_BULK = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
MINIMUM_POINTS = 5
SURFACE = (0.30, 1.50)  # V, search range of 2 phi_F
SURFACE_STEP = 0.005
WORST_SQUARE_LAW_PCT = 5.0  # largest current error of the fit inside the window
VDD = 3.3


class FitError(ValueError):
    pass


# SQUARE LAW

def square_law(gate, current, window=WINDOW):
    """K and VT of i = K (vgs - VT)^2 over the part of the sweep whose current lies in the window."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.shape != current.shape or gate.ndim != 1:
        raise FitError("gate and current sweeps differ in length")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise FitError("the sweep holds a value that is not finite")
    if np.any(np.diff(gate) <= 0):
        raise FitError("the gate sweep does not rise monotonically")
    if np.any(np.diff(current) < 0):
        raise FitError("the current falls as the gate voltage rises")

    inside = (current >= window[0]) & (current <= window[1])
    if inside.sum() < MINIMUM_POINTS:
        raise FitError(f"{inside.sum()} points lie in the current window, at least {MINIMUM_POINTS} are needed")

    if np.any(np.diff(current[inside]) <= 0):
        raise FitError("the current stays flat inside the window")
    slope, intercept = np.polyfit(gate[inside], np.sqrt(current[inside]), 1)
    constant = slope**2
    threshold = -intercept / slope
    model = constant * (gate[inside] - threshold) ** 2
    worst_pct = float(np.max(np.abs(model / current[inside] - 1)) * 100)
    if worst_pct > WORST_SQUARE_LAW_PCT:
        raise FitError(f"the square law misses the sweep by {worst_pct:.2f}% inside the window "
                       f"(at most {WORST_SQUARE_LAW_PCT}%)")
    return float(constant), float(threshold), worst_pct


def paired(first, second, minimum, points, fit_name):
    """Two sweeps as arrays of equal length, at least minimum long and finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or len(first) < minimum:
        raise FitError(f"the {fit_name} fit needs {points} or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise FitError(f"the {fit_name} points hold a value that is not finite")
    return first, second


def body_effect(source_bulk, threshold):
    """VT0, gamma and 2 phi_F of VT = VT0 + gamma (sqrt(2 phi_F + VSB) - sqrt(2 phi_F))."""
    source_bulk, threshold = paired(source_bulk, threshold, 3, "three source-bulk points", "body-effect")

    surfaces = np.arange(SURFACE[0], SURFACE[1] + SURFACE_STEP / 2, SURFACE_STEP)
    best = None
    for surface in surfaces:
        term = np.sqrt(surface + source_bulk) - math.sqrt(surface)
        design = np.column_stack([np.ones_like(term), term])
        solution, *_ = np.linalg.lstsq(design, threshold, rcond=None)
        error = float(np.sum((design @ solution - threshold) ** 2))
        if best is None or error < best[0]:
            best = (error, float(solution[0]), float(solution[1]), float(surface))
    _, zero_bias, gamma, surface = best
    if gamma <= 0:
        raise FitError("the threshold does not rise with source-bulk voltage")
    if surface in (surfaces[0], surfaces[-1]):
        raise FitError(f"2 phi_F of the best fit lies at the end of its search, {surface:.3f} V")
    return zero_bias, gamma, surface


def straight_line(lengths, resistances):
    """End and per-um resistance of R = end + per_um * L."""
    lengths, resistances = paired(lengths, resistances, 2, "two lengths", "resistor")
    per_um, end = np.polyfit(lengths, resistances, 1)
    if per_um <= 0:
        raise FitError("the resistance does not rise with length")
    return float(end), float(per_um)


# DECK

def sweep_points(start, stop):
    return int(round((stop - start) / GATE_STEP)) + 1


def fit_deck():
    lines = ["* device fit for the hand sizing",
             f".lib {kit_file(MODEL_LIBRARY)} {SECTION}",
             f".temp {TEMPERATURE}",
             "",
             "* NMOS, source at 0, bulk at -vsb",
             f"vnd nd 0 {DRAIN_VOLTAGE}", "vng ng 0 1", "vnb nb 0 0"]
    lines += NMOS.netlist("n", "nd", "ng", "0", "nb")
    lines += ["", "* PMOS, source and bulk at VDD",
              f"vps ps 0 {VDD}", f"vpd pd 0 {VDD - DRAIN_VOLTAGE}", f"vpg pg 0 {VDD - 1}"]
    lines += PMOS.netlist("p", "pd", "pg", "ps", "ps")
    lines += ["", "* RESISTORS, 1 V each"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"vr{index} r{index} 0 1")
        lines += Resistor(RESISTOR_WIDTH, length, 1).netlist(f"r{index}", f"r{index}", "0", "0")

    bulk = SOURCE_BULK
    bulk_step = bulk[1] - bulk[0]
    lines += ["", ".control", "op"]
    for index in range(len(RESISTOR_LENGTHS)):
        lines += [f"let resistance = 1 / abs(i(vr{index}))", f'echo "resistance_{index} = $&resistance"']
    lines += [f"dc vng {NMOS_GATE[0]} {NMOS_GATE[1]} {GATE_STEP} vnb {-bulk[0]} {-bulk[-1]} {-bulk_step}",
              "wrdata nmos.txt i(vnd)",
              f"dc vpg {VDD - PMOS_GATE[0]} {VDD - PMOS_GATE[1]} {-GATE_STEP}",
              "wrdata pmos.txt i(vpd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_sweeps(rows, points, sweeps, name):
    if len(rows) != points * sweeps:
        raise FitError(f"{name} holds {len(rows)} rows, expected {points} x {sweeps}")
    data = np.asarray(rows)
    return [data[index * points:(index + 1) * points] for index in range(sweeps)]


# FIT

def low_current_misfit(gate, current, constant, threshold, low=LOW_CURRENT):
    """Misfit in percent of the fitted law at a current below the window."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if not current[0] < low < current[-1]:
        raise FitError(f"the sweep does not pass through {low:g} A")
    voltage = float(np.interp(low, current, gate))
    return (constant * max(voltage - threshold, 0.0) ** 2 / low - 1) * 100


def fit_stack(stack, gate, current, source_bulk):
    if len(current) != len(source_bulk):
        raise FitError(f"{len(current)} sweeps for {len(source_bulk)} source-bulk voltages")
    constants, thresholds, worst, low = [], [], [], []
    for sweep in current:
        constant, threshold, worst_pct = square_law(gate, sweep)
        constants.append(constant)
        thresholds.append(threshold)
        worst.append(worst_pct)
        low.append(low_current_misfit(gate, sweep, constant, threshold))
    result = {"device": stack.device, "width": stack.width, "length": stack.length,
              "series": stack.series, "columns": stack.columns,
              "source_bulk": list(source_bulk), "k": constants, "vt": thresholds, "square_law_pct": worst,
              "low_current_pct": low}
    if len(source_bulk) >= 3:
        zero_bias, gamma, surface = body_effect(source_bulk, thresholds)
        result["body"] = {"vt0": zero_bias, "gamma": gamma, "surface": surface}
    return result


def run_fit():
    log, written = run_deck(fit_deck(), outputs=("nmos.txt", "pmos.txt"), timeout=180)
    figures = parse_figures(log)
    resistances = [figures[f"resistance_{index}"][0] for index in range(len(RESISTOR_LENGTHS))]

    nmos_points = sweep_points(*NMOS_GATE)
    nmos_rows = read_columns(written["nmos.txt"], 2, "nmos.txt")
    nmos = split_sweeps(nmos_rows, nmos_points, len(SOURCE_BULK), "nmos.txt")
    gate = nmos[0][:, 0]
    if any(not np.allclose(sweep[:, 0], gate) for sweep in nmos):
        raise FitError("nmos.txt: the gate sweeps of the source-bulk steps differ")
    nmos_fit = fit_stack(NMOS, gate, [-sweep[:, 1] for sweep in nmos], SOURCE_BULK)

    pmos_points = sweep_points(*PMOS_GATE)
    (pmos,) = split_sweeps(read_columns(written["pmos.txt"], 2, "pmos.txt"), pmos_points, 1, "pmos.txt")
    source_gate = VDD - pmos[:, 0]
    pmos_fit = fit_stack(PMOS, source_gate, [np.abs(pmos[:, 1])], (0.0,))

    end, per_um = straight_line(RESISTOR_LENGTHS, resistances)
    return {
        "generator": "python -m outrig.hand.fit (writes this file; do not edit)",
        "section": SECTION, "temperature": TEMPERATURE, "drain_voltage": DRAIN_VOLTAGE,
        "window": list(WINDOW), "low_current": LOW_CURRENT,
        "nmos": nmos_fit, "pmos": pmos_fit,
        "res_high_po": {"width": RESISTOR_WIDTH, "lengths": list(RESISTOR_LENGTHS),
                        "resistance": resistances, "end": end, "per_um": per_um},
    }


SECTIONS = {
    "nmos": ("device", "width", "length", "series", "columns", "source_bulk", "k", "vt", "body",
             "square_law_pct", "low_current_pct"),
    "pmos": ("device", "width", "length", "series", "columns", "source_bulk", "k", "vt",
             "square_law_pct", "low_current_pct"),
    "res_high_po": ("width", "end", "per_um"),
}


def load(path=FIT_FILE):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"cannot read the device fit {path}: {error}") from None
    if not isinstance(data, dict):
        raise FitError(f"the device fit {path} is not a table of sections")
    missing = [key for key in ("temperature", "window", "low_current") if key not in data]
    if missing:
        raise FitError(f"the device fit {path} lacks {', '.join(missing)}")
    for key, fields in SECTIONS.items():
        section = data.get(key)
        if not isinstance(section, dict):
            raise FitError(f"the device fit {path} has no {key} section")
        missing = [field for field in fields if field not in section]
        if missing:
            raise FitError(f"the {key} section of {path} lacks {', '.join(missing)}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit K and VT of the core's devices and res_high_po from ngspice")
    parser.add_argument("--out", default=str(FIT_FILE))
    args = parser.parse_args(argv)
    try:
        data = run_fit()
    except (FitError, NgspiceError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    for key in ("nmos", "pmos"):
        part = data[key]
        print(f"{key}: K = {part['k'][0] * 1e6:.2f} uA/V^2, VT = {part['vt'][0]:.3f} V at VSB = 0")
    print(f"res_high_po: {data['res_high_po']['per_um']:.1f} ohm/um, end {data['res_high_po']['end']:.0f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
