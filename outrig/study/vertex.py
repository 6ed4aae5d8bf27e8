import argparse
import math
import sys
from functools import partial
from pathlib import Path

import numpy as np

from outrig.hand import sizing
from outrig.measure import harm, square
from outrig.measure.ngspice import NgspiceError, read_columns, result_of, run_deck, run_together
from outrig.study.decks import ROOT, StudyError, points, publish, study_deck

DOC = ROOT / "doc/vertex_study.md"
RUNS = ROOT / "build/study/vertex"
CORE = ROOT / "build/xschem/outrig_squarer_core.spice"
WRAPPER = ROOT / "benches/study/core_wrapper.spice"
DC_DECK = ROOT / "benches/study/vertex_dc.sp"
BEGIN = "<!-- begin vertex: written by python -m outrig.study.vertex --write -->"
END = "<!-- end vertex -->"

AMPLITUDE = 0.2  # V, peak of the harm bench's sine
SERVO_OFFSET = 0.17  # V, d of the static replica pair, sqrt(3)/2 of the amplitude
FIT_WINDOW = 0.2  # V, half width of the polynomial fit about the vertex
FIT_DEGREE = 6
SEARCH = 0.1  # V, half width about the vertex in which each level is sought
BALANCE_SEARCH = 0.45  # V, the same for the level of equal M4 and M5 currents, which lies far from the vertex when M3 is wider than the nMOS stack
SAMPLES = 1024  # points of one cycle in the fin term of the DC curve
DC_POINTS = 1001  # dc vshift -0.5 0.5 0.001 in the deck


# DC CURVE

def read_curve(text, name="vertex_dc.txt"):
    """level, V(OUT), M4 current and M5 current from the wrdata file of the DC deck."""
    rows = np.asarray(read_columns(text, 8, name))
    if len(rows) != DC_POINTS:
        raise StudyError(f"{name} holds {len(rows)} points, expected {DC_POINTS}")
    if any(not np.array_equal(rows[:, column], rows[:, 0]) for column in (2, 4, 6)):
        raise StudyError(f"{name}: the sweep columns of its vectors differ")
    level, out, m4, load = rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7]
    if np.any(np.diff(level) <= 0):
        raise StudyError(f"{name}: the level does not rise monotonically")
    return level, out, m4, load - m4


def interpolate(level, values, where):
    where = np.asarray(where, dtype=float)
    if np.any(where < level[0]) or np.any(where > level[-1]):
        raise StudyError(f"a level from {where.min():.4f} to {where.max():.4f} V lies outside the sweep "
                         f"{level[0]:.4f} to {level[-1]:.4f} V")
    return np.interp(where, level, values)


def root(function, low, high, name):
    """The one sign change of function on a 1 mV grid from low to high, refined by bisection."""
    grid = np.arange(low, high + 0.5e-3, 1e-3)
    values = np.array([function(x) for x in grid])
    changes = np.flatnonzero(np.sign(values[:-1]) * np.sign(values[1:]) <= 0)
    if len(changes) == 0:
        raise StudyError(f"{name}: no sign change from {low:.3f} to {high:.3f} V")
    if len(changes) > 1 and np.any(np.diff(changes) > 1):
        raise StudyError(f"{name}: {len(changes)} sign changes from {low:.3f} to {high:.3f} V")
    left, right = grid[changes[0]], grid[changes[0] + 1]
    for _ in range(60):
        middle = (left + right) / 2
        if np.sign(function(middle)) == np.sign(function(left)):
            left = middle
        else:
            right = middle
    return (left + right) / 2


def vertex(level, out):
    """Level of the largest V(OUT), from a polynomial fit about the sweep's own largest point."""
    top = level[int(np.argmax(out))]
    window = np.abs(level - top) <= FIT_WINDOW
    if window.sum() < 2 * FIT_DEGREE or top - FIT_WINDOW < level[0] or top + FIT_WINDOW > level[-1]:
        raise StudyError(f"the largest V(OUT) lies at {top:.3f} V, too near the end of the sweep")
    fitted = np.polynomial.Polynomial.fit(level[window], out[window], FIT_DEGREE)
    slope = fitted.deriv()
    return root(slope, top - 0.01, top + 0.01, "vertex")


def expansion(level, out, centre):
    """b0 to b6 of V(OUT) = sum of b_n (level - centre)^n over +-FIT_WINDOW."""
    window = np.abs(level - centre) <= FIT_WINDOW
    coefficients = np.polynomial.polynomial.polyfit(level[window] - centre, out[window], FIT_DEGREE)
    return coefficients


def fin_term(level, out, centre, amplitude=AMPLITUDE):
    """Signed fin and 2fin terms of V(OUT) for centre + amplitude sin(theta), read off the DC curve.

    The fin term is the coefficient of sin(theta), the 2fin term that of cos(2 theta), so a squarer whose
    output falls as the input's power rises has a positive 2fin term.
    """
    theta = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    values = interpolate(level, out, centre + amplitude * np.sin(theta))
    first = 2 * np.dot(values, np.sin(theta)) / SAMPLES
    second = 2 * np.dot(values, np.cos(2 * theta)) / SAMPLES
    return first, second


def dbc(first, second):
    return 20 * math.log10(abs(first) / second) if second > 0 else harm.NOT_SQUARING_DBC


def levels(level, out, m4, m5):
    """The vertex, the fin-term null, the level of equal M4 and M5 currents and the servo's null."""
    top = vertex(level, out)
    low, high = top - SEARCH, top + SEARCH
    null = root(lambda x: fin_term(level, out, x)[0], low, high, "fin-term null")
    balance = root(lambda x: float(interpolate(level, m4 - m5, x)), max(top - BALANCE_SEARCH, level[0]),
                   min(top + BALANCE_SEARCH, level[-1] - 1e-3), "M4 and M5 balance")
    servo = root(lambda x: float(interpolate(level, out, x + SERVO_OFFSET) - interpolate(level, out, x - SERVO_OFFSET)),
                 low, high, "servo null")
    return {"vertex": top, "null": null, "balance": balance, "servo": servo}


def hand_null_shift(coefficients, amplitude=AMPLITUDE):
    """Null less vertex to first order in the cubic: -(3/8) (b3/b2) A^2."""
    return -3 / 8 * coefficients[3] / coefficients[2] * amplitude**2


# RUNS

def core_netlist(netlist):
    if not Path(netlist).is_file():
        raise StudyError(f"no core netlist at {netlist}; run make netlists")
    return Path(netlist)


def run_dc(corner, temperature, vm, centre, folder, core=CORE):
    cells = [core_netlist(core), sizing.NETLIST]
    deck = study_deck(DC_DECK, corner, temperature, cells, {"vm_study": vm, "vcm_study": centre})
    _, written = run_deck(deck, outputs=("vertex_dc.txt",), keep=folder, timeout=300)
    return read_curve(written["vertex_dc.txt"])


def run_bench(bench, corner, temperature, vm, level, folder, core=CORE):
    record = {"harm": harm.RECORD, "square": square.RECORD}[bench]
    cells = [core_netlist(core), sizing.NETLIST, WRAPPER]
    deck = study_deck(ROOT / f"benches/{bench}.sp", corner, temperature, cells,
                      {"vm_study": f"{vm:.6f}", "vcm_study": f"{level:.6f}"},
                      {"outrig_squarer": "study_core_wrapper"})
    run_deck(deck, outputs=(record,), keep=folder, timeout=300)
    measure = harm.measure if bench == "harm" else square.measure
    try:
        return measure(Path(folder) / record)
    except (harm.HarmError, square.SquareFitError) as error:
        raise StudyError(f"{folder}: {error}") from None


BENCH_RUNS = (("harm", "vertex"), ("harm", "null"), ("harm", "balance"), ("harm", "servo"), ("square", "null"))


def study(vm, centre, runs=RUNS, selected=None, core=CORE):
    """Every point of the study, each with its DC curve and bench runs."""
    chosen = [point for point in points() if selected is None or point in selected]
    curves = run_together([partial(run_dc, corner, temperature, vm, centre, runs / f"{corner}_{temperature}" / "dc",
                                   core) for corner, temperature in chosen])
    found = {}
    for point, outcome in zip(chosen, curves):
        curve = result_of(outcome)
        found[point] = {"curve": curve, "levels": levels(*curve)}
        found[point]["coefficients"] = expansion(curve[0], curve[1], found[point]["levels"]["vertex"])

    calls, keys = [], []
    for point in chosen:
        corner, temperature = point
        for bench, name in BENCH_RUNS:
            level = found[point]["levels"][name]
            folder = runs / f"{corner}_{temperature}" / f"{bench}_{name}"
            calls.append(partial(run_bench, bench, corner, temperature, vm, level, folder, core))
            keys.append((point, bench, name))
    for key, outcome in zip(keys, run_together(calls)):
        point, bench, name = key
        found[point][f"{bench}_{name}"] = result_of(outcome)
    return found


# TABLES

def point_name(point):
    corner, temperature = point
    return f"{corner}, {temperature} C"


def level_row(point, result):
    level, out, m4, m5 = result["curve"]
    found, coefficients = result["levels"], result["coefficients"]
    shift = {name: (found[name] - found["vertex"]) * 1e3 for name in ("null", "balance", "servo")}
    figures = result["square_null"]
    return (f"| {point_name(point)} | {found['vertex']:.4f} | {shift['null']:+.2f} | "
            f"{hand_null_shift(coefficients) * 1e3:+.2f} | {coefficients[3] / coefficients[2]:+.3f} | "
            f"{shift['balance']:+.1f} | {shift['servo']:+.2f} | {figures['k']:.3f} | {figures['err_pct']:.2f} |")


def linear_row(point, result):
    level, out, _, _ = result["curve"]
    runs = {name: result[f"harm_{name}"] for name in ("vertex", "null", "balance", "servo")}
    quasi_static, _ = fin_term(level, out, result["levels"]["vertex"])
    return (f"| {point_name(point)} | {runs['vertex']['lin_dbc']:.1f} | {runs['null']['lin_dbc']:.1f} | "
            f"{runs['balance']['lin_dbc']:.1f} | {runs['servo']['lin_dbc']:.1f} | "
            f"{runs['vertex']['x1_sin_mv']:+.4f} | {quasi_static * 1e3:+.4f} | {runs['null']['x1_sin_mv']:+.4f} | "
            f"{runs['null']['x1_cos_mv']:+.4f} | {runs['null']['x2_mv']:.2f} |")


def table(found, vm):
    lines = [f"VM is held at {vm:.4f} V. Shifts are taken from the vertex, in mV.", "",
             "| point | vertex, V | null | null by hand | b3/b2, 1/V | M4 = M5 | servo null, d = 0.17 V "
             "| k at null, V/V^2 | squaring error at null, % |",
             "|" + "---|" * 9]
    lines += [level_row(point, result) for point, result in found.items()]
    lines += ["", "| point | lin_dbc at vertex | at null | at M4 = M5 | at servo null "
              "| fin in phase at vertex, mV | same from the DC curve, mV | fin in phase at null, mV "
              "| fin in quadrature at null, mV | 2fin at null, mV |",
              "|" + "---|" * 10]
    lines += [linear_row(point, result) for point, result in found.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Vertex study of one squarer core at every corner and temperature")
    parser.add_argument("--write", action="store_true", help="rewrite the table in doc/vertex_study.md")
    args = parser.parse_args(argv)
    hand = sizing.size(sizing.Devices(sizing.fit.load()))
    try:
        found = study(hand.vm, hand.vcm)
    except (StudyError, NgspiceError) as error:
        print(f"vertex: {error}", file=sys.stderr)
        return 1
    block = table(found, hand.vm)
    publish(block, DOC, BEGIN, END, args.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
