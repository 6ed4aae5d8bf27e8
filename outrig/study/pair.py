import argparse
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

from outrig.hand import sizing
from outrig.measure import harm, square
from outrig.measure.ngspice import NgspiceError, parse_figures, read_columns, result_of, run_deck, run_together
from outrig.study.decks import ROOT, StudyError, crossing_points, points, publish, study_deck
from outrig.study.vertex import root, vertex

DOC = ROOT / "doc/balanced_study.md"
RUNS = ROOT / "build/study/balanced"
CORE = ROOT / "build/xschem/outrig_squarer_core.spice"
PAIR = ROOT / "build/xschem/outrig_squarer_pair.spice"
PAIR_WRAPPER = ROOT / "benches/study/pair_wrapper.spice"
CORE_WRAPPER = ROOT / "benches/study/core_wrapper.spice"
BALANCE_DECK = ROOT / "benches/study/balance_dc.sp"
OP_DECK = ROOT / "benches/study/pair_op.sp"
BEGIN = "<!-- begin balanced: written by python -m outrig.study.pair --write -->"
END = "<!-- end balanced -->"

SHIFTS = (-0.030, 0.0, 0.030)  # V, VCM about the a1 = a2 level of the replica core
AMPLITUDE = 0.2  # V, peak of the harm bench's sine
FLOOR_SHARE = 0.1  # of the smallest k A^2 / 2, the floor of the harm bench's sense rule
OFFSET = 2e-3  # V, the source in series with one core's input in the D_eff check
CHECK_POINT = ("tt", 27)
RAILS = (0.0, 0.3, 3.3)  # V, VCM held with the servo open, tt and 27 C
BALANCE_POINTS = 1701  # dc vlevel 1.6 3.3 0.001 in the deck
OVERDRIVE_MIN = 0.25  # V, M4 and M5 at vi = 0, every corner and temperature
ROWS = {"squaring_error": 2.0, "linear_term": -30.0}  # limits of the Outrig specification


# BALANCE LEVEL

def read_balance(text, name="balance_dc.txt"):
    """level, M4 current and M5 current of the replica core from the wrdata file of the balance deck."""
    rows = np.asarray(read_columns(text, 4, name))
    if len(rows) != BALANCE_POINTS:
        raise StudyError(f"{name} holds {len(rows)} points, expected {BALANCE_POINTS}")
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise StudyError(f"{name}: the sweep columns of its vectors differ")
    level, m4, load = rows[:, 0], rows[:, 1], rows[:, 3]
    if np.any(np.diff(level) <= 0):
        raise StudyError(f"{name}: the level does not rise monotonically")
    return level, m4, load - m4


def balance_level(level, m4, m5):
    """The one input level at which M4 and M5 carry equal currents (the paper's a1 = a2)."""
    difference = m4 - m5
    return root(lambda x: float(np.interp(x, level, difference)), level[0], level[-1] - 1e-3, "M4 and M5 balance")


def follower_vm(log):
    figures = parse_figures(log)
    if len(figures.get("vm_v", [])) != 1:
        raise StudyError("the balance deck printed no single vm_v")
    return figures["vm_v"][0]


# RUNS

def netlist(path):
    if not Path(path).is_file():
        raise StudyError(f"no netlist at {path}; run make netlists")
    return Path(path)


def run_balance(corner, temperature, folder, core=CORE, scale=1.0):
    """VM, the a1 = a2 level and one core's vertex, with the stage-1 current of the hand sizing times scale."""
    cells = [netlist(core), sizing.NETLIST]
    deck = study_deck(BALANCE_DECK, corner, temperature, cells, {"istage_scale": f"{scale:.9g}"})
    log, written = run_deck(deck, outputs=("balance_dc.txt",), keep=folder, timeout=300)
    level, m4, m5 = read_balance(written["balance_dc.txt"])
    return {"vm": follower_vm(log), "level": balance_level(level, m4, m5), "vertex": vertex(level, -(m4 + m5))}


def pair_params(vm, vcm, offsets=(0.0, 0.0)):
    return {"vm_study": f"{vm:.6f}", "vcm_study": f"{vcm:.6f}",
            "offset_a": f"{offsets[0]:.6g}", "offset_b": f"{offsets[1]:.6g}"}


def run_op(corner, temperature, vm, vcm, folder, pair=PAIR):
    deck = study_deck(OP_DECK, corner, temperature, [netlist(pair), PAIR_WRAPPER], pair_params(vm, vcm))
    log, _ = run_deck(deck, keep=folder, timeout=300)
    figures = parse_figures(log)
    single = {name: values[0] for name, values in figures.items() if len(values) == 1}
    if len(single) != len(figures):
        raise StudyError(f"{folder}: a figure of the op deck was printed twice")
    return single


def run_bench(bench, corner, temperature, folder, cells, params, stand_in, seed=None):
    """Figures of the square or harm bench on a stand-in, with the wall time of its ngspice run in seconds."""
    record = {"harm": harm.RECORD, "square": square.RECORD}[bench]
    deck = study_deck(ROOT / f"benches/{bench}.sp", corner, temperature, cells, params,
                      {"outrig_squarer": stand_in}, seed)
    began = time.monotonic()
    run_deck(deck, outputs=(record,), keep=folder, timeout=300)
    elapsed = time.monotonic() - began
    measure = harm.measure if bench == "harm" else square.measure
    try:
        return {**measure(Path(folder) / record), "seconds": elapsed}
    except (harm.HarmError, square.SquareFitError) as error:
        raise StudyError(f"{folder}: {error}") from None


def run_pair(bench, corner, temperature, vm, vcm, folder, offsets=(0.0, 0.0), pair=PAIR):
    return run_bench(bench, corner, temperature, folder, [netlist(pair), PAIR_WRAPPER],
                     pair_params(vm, vcm, offsets), "study_pair_wrapper")


def run_core(bench, corner, temperature, vm, vcm, folder, core=CORE):
    return run_bench(bench, corner, temperature, folder, [netlist(core), sizing.NETLIST, CORE_WRAPPER],
                     {"vm_study": f"{vm:.6f}", "vcm_study": f"{vcm:.6f}"}, "study_core_wrapper")


def all_points():
    return points() + crossing_points()


def study(runs=RUNS, selected=None, core=CORE, pair=PAIR):
    """Every point with its VM, a1 = a2 level, op figures, pair runs at each shift and the single core."""
    chosen = [point for point in all_points() if selected is None or point in selected]
    balances = run_together([partial(run_balance, corner, temperature, runs / f"{corner}_{temperature}" / "balance",
                                     core) for corner, temperature in chosen])
    found = {point: result_of(outcome) for point, outcome in zip(chosen, balances)}

    calls, keys = [], []
    for point in chosen:
        corner, temperature = point
        vm, level = found[point]["vm"], found[point]["level"]
        folder = runs / f"{corner}_{temperature}"
        calls.append(partial(run_op, corner, temperature, vm, level, folder / "op", pair))
        keys.append((point, "op"))
        for shift in SHIFTS:
            for bench in ("square", "harm"):
                calls.append(partial(run_pair, bench, corner, temperature, vm, level + shift,
                                     folder / f"pair_{bench}_{shift * 1e3:+.0f}", pair=pair))
                keys.append((point, ("pair", bench, shift)))
        for bench in ("square", "harm"):
            calls.append(partial(run_core, bench, corner, temperature, vm, level, folder / f"core_{bench}", core))
            keys.append((point, ("core", bench)))
    for (point, key), outcome in zip(keys, run_together(calls)):
        found[point][key] = result_of(outcome)
    return found


def deff_check(found, runs=RUNS, pair=PAIR):
    """D_eff of the pair at CHECK_POINT with no offset, OFFSET in core A alone and OFFSET in core B alone."""
    corner, temperature = CHECK_POINT
    vm, level = found[CHECK_POINT]["vm"], found[CHECK_POINT]["level"]
    cases = {"none": (0.0, 0.0), "core A": (OFFSET, 0.0), "core B": (0.0, OFFSET)}
    calls = [partial(run_pair, "harm", corner, temperature, vm, level, runs / f"{corner}_{temperature}" / f"deff_{name}",
                     offsets, pair) for name, offsets in cases.items()]
    return {name: result_of(outcome) for name, outcome in zip(cases, run_together(calls))}


def rail_runs(found, runs=RUNS, pair=PAIR):
    """The pair with VCM held at each of RAILS, as with the servo open, at CHECK_POINT."""
    corner, temperature = CHECK_POINT
    vm = found[CHECK_POINT]["vm"]
    keys = [(level, bench) for level in RAILS for bench in ("square", "harm")]
    calls = [partial(run_pair, bench, corner, temperature, vm, level,
                     runs / f"{corner}_{temperature}" / f"rail_{bench}_{level:g}", pair=pair) for level, bench in keys]
    return dict(zip(keys, (result_of(outcome) for outcome in run_together(calls))))


# REDUCTIONS

def pair_runs(found, bench):
    return [(point, shift, result[("pair", bench, shift)]) for point, result in found.items() for shift in SHIFTS]


def square_floor(found):
    """A tenth of the smallest 2fin term of the pair, k A^2 / 2, over every point and shift, and where it lies."""
    point, shift, figures = min(pair_runs(found, "harm"), key=lambda run: run[2]["x2_mv"])
    if figures["x2_mv"] <= 0:
        raise StudyError(f"the pair does not square at {point_name(point)}, VCM {shift * 1e3:+.0f} mV")
    return FLOOR_SHARE * figures["x2_mv"] * 1e-3, point, shift


def v00_slope(result):
    """Change of V00 with a VCM common to both cores, from the square runs at the outer shifts."""
    low, high = result[("pair", "square", SHIFTS[0])], result[("pair", "square", SHIFTS[-1])]
    return (high["v00_v"] - low["v00_v"]) / (SHIFTS[-1] - SHIFTS[0])


def vcm_band(result):
    """The VCM error, in V, that moves V00 by 1% of full scale (k * 0.09 V^2)."""
    return 0.01 * result[("pair", "square", 0.0)]["k"] * 0.09 / abs(v00_slope(result))


def worst(found, bench, figure):
    """The largest value of a figure over every point and shift of the pair, with where it lies."""
    point, shift, figures = max(pair_runs(found, bench), key=lambda run: run[2][figure])
    return figures[figure], point, shift


# TABLES

def point_name(point):
    corner, temperature = point
    names = {"ss_rlow": "ss, res low", "ff_rhigh": "ff, res high"}
    return f"{names.get(corner, corner)}, {temperature} C"


def commit(doc=DOC):
    """The short hash of HEAD, marked when tracked files other than the study note differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot read the commit: {error}") from None
    changed = [line for line in changed if not line.endswith(str(doc.relative_to(ROOT)))]
    return head + (" with uncommitted changes" if changed else "")


def bias_table(found):
    lines = ["| point | VM, V | VCM at a1 = a2, V | less one core's vertex, mV | a of M4, V | a of M5, V "
             "| M1 margin, V | M4 margin, V | M5 margin, V | lowest M4 or M5 overdrive at full scale, V "
             "| pair current at vi = 0, uA | at vi = +0.3 V, uA |",
             "|" + "---|" * 12]
    for point, result in found.items():
        op = result["op"]
        m1 = min(op["m1_margin_a_v"], op["m1_margin_b_v"])
        m4 = min(op["m4_margin_a_v"], op["m4_margin_b_v"])
        m5 = min(op["m5_margin_a_v"], op["m5_margin_b_v"])
        lowest = min(op["ov4_a_fs_v"], op["ov4_b_fs_v"], op["ov5_a_fs_v"], op["ov5_b_fs_v"])
        lines.append(f"| {point_name(point)} | {result['vm']:.4f} | {result['level']:.4f} | "
                     f"{(result['level'] - result['vertex']) * 1e3:+.1f} | {op['ov4_v']:.3f} | "
                     f"{op['ov5_v']:.3f} | {m1:.3f} | {m4:.3f} | {m5:.3f} | {lowest:.3f} | {op['idd_q_ua']:.2f} | "
                     f"{op['idd_fs_ua']:.2f} |")
    return lines


def corner_table(found):
    lines = ["| point | k, V/V^2 | squaring error at -30, 0, +30 mV, % | lin_dbc at -30, 0, +30 mV "
             "| 2fin term, mV | V00 per VCM, V/V | one core: k, V/V^2 | squaring error, % | lin_dbc |",
             "|" + "---|" * 9]
    for point, result in found.items():
        squares = [result[("pair", "square", shift)] for shift in SHIFTS]
        harms = [result[("pair", "harm", shift)] for shift in SHIFTS]
        core_square, core_harm = result[("core", "square")], result[("core", "harm")]
        errors = ", ".join(f"{figures['err_pct']:.2f}" for figures in squares)
        linear = ", ".join(f"{figures['lin_dbc']:.1f}" for figures in harms)
        lines.append(f"| {point_name(point)} | {squares[1]['k']:.3f} | {errors} | {linear} | "
                     f"{harms[1]['x2_mv']:.2f} | {v00_slope(result):+.3f} | {core_square['k']:.3f} | "
                     f"{core_square['err_pct']:.2f} | "
                     f"{core_harm['lin_dbc']:.1f} |")
    return lines


def hand_table(hand, found):
    """Hand figures of the sizing beside the simulation at tt, 27 C."""
    result = found[CHECK_POINT]
    op, figures = result["op"], result[("pair", "square", 0.0)]
    quiet, _ = hand.quiescent
    margins = sizing.margins(hand)
    output, first, second = hand.full
    rows = [("VM, V", hand.vm, result["vm"], "{:.3f}"),
            ("VCM at a1 = a2, V", hand.vcm, result["level"], "{:.3f}"),
            ("a of M4 at vi = 0, V", quiet.overdrive4, op["ov4_v"], "{:.3f}"),
            ("a of M5 at vi = 0, V", quiet.overdrive5, op["ov5_v"], "{:.3f}"),
            ("M1 margin at vi = +0.3 V, worst core, V", margins["M1"],
             min(op["m1_margin_a_v"], op["m1_margin_b_v"]), "{:.3f}"),
            ("k of the pair, V/V^2", hand.gain_fit, figures["k"], "{:.3f}"),
            ("V00, V", hand.bias_output, figures["v00_v"], "{:.3f}"),
            ("pair current at vi = 0, uA", 2 * quiet.supply * 1e6, op["idd_q_ua"], "{:.2f}"),
            ("pair current at vi = +0.3 V, uA", (first.supply + second.supply) * 1e6, op["idd_fs_ua"], "{:.2f}")]
    lines = ["| figure, tt, 27 C | hand | ngspice |", "|---|---|---|"]
    lines += [f"| {name} | {form.format(by_hand)} | {form.format(simulated)} |" for name, by_hand, simulated, form in rows]
    return lines


def summary(found, deff):
    floor, floor_point, floor_shift = square_floor(found)
    error, error_point, error_shift = worst(found, "square", "err_pct")
    linear, linear_point, linear_shift = worst(found, "harm", "lin_dbc")
    overdrive_point = min(found, key=lambda point: min(found[point]["op"]["ov4_v"], found[point]["op"]["ov5_v"]))
    overdrive = min(found[overdrive_point]["op"]["ov4_v"], found[overdrive_point]["op"]["ov5_v"])
    margin_point = min(found, key=lambda point: min(found[point]["op"]["m1_margin_a_v"],
                                                    found[point]["op"]["m1_margin_b_v"]))
    margin = min(found[margin_point]["op"]["m1_margin_a_v"], found[margin_point]["op"]["m1_margin_b_v"])
    band_point = min(found, key=lambda point: vcm_band(found[point]))
    lines = ["| figure | worst | where | limit | margin |", "|---|---|---|---|---|",
             f"| squaring error, % | {error:.2f} | {point_name(error_point)}, {error_shift * 1e3:+.0f} mV | "
             f"{ROWS['squaring_error']:g} | {ROWS['squaring_error'] - error:.2f} |",
             f"| lin_dbc, dBc | {linear:.1f} | {point_name(linear_point)}, {linear_shift * 1e3:+.0f} mV | "
             f"{ROWS['linear_term']:g} | {ROWS['linear_term'] - linear:.1f} |",
             f"| a of M4 or M5 at vi = 0, V | {overdrive:.3f} | {point_name(overdrive_point)} | "
             f"{OVERDRIVE_MIN:g} or more | {overdrive - OVERDRIVE_MIN:.3f} |",
             f"| M1 margin at vi = +0.3 V, V | {margin:.3f} | {point_name(margin_point)} | above 0 | {margin:.3f} |",
             f"| VCM error that moves V00 by 1% of full scale, mV | {vcm_band(found[band_point]) * 1e3:.2f} | "
             f"{point_name(band_point)} | none | |",
             "",
             f"The smallest 2fin term of the pair, k A^2 / 2, is {floor / FLOOR_SHARE * 1e3:.2f} mV at "
             f"{point_name(floor_point)}, VCM {floor_shift * 1e3:+.0f} mV, so a tenth of it is "
             f"{floor * 1e3:.3f} mV.",
             "",
             f"| D_eff check at {point_name(CHECK_POINT)}, {OFFSET * 1e3:g} mV in series with | D_eff, mV | "
             "lin_dbc |", "|---|---|---|"]
    for name, figures in deff.items():
        reading = f"{figures['deff_mv']:+.4f}" if "deff_mv" in figures else "none printed"
        lines.append(f"| {name if name != 'none' else 'neither core'} | {reading} | {figures['lin_dbc']:.1f} |")
    return lines


def rail_table(rails):
    lines = [f"| VCM held at, V, {point_name(CHECK_POINT)} | k, V/V^2 | err_pct printed | 2fin term, mV "
             "| fin term, mV | lin_dbc printed | lin20_pass |", "|---|---|---|---|---|---|---|"]
    for level in RAILS:
        fit, figures = rails[(level, "square")], rails[(level, "harm")]
        lines.append(f"| {level:g} | {fit['k']:+.4f} | {fit['err_pct']:g} | {figures['x2_mv']:+.4f} | "
                     f"{figures['x1_mv']:.2e} | {figures['lin_dbc']:g} | {figures['lin20_pass']} |")
    return lines


def tables(hand, found, deff, rails):
    lines = [f"Written by `make balanced-study` on commit {commit()}.", ""]
    lines += hand_table(hand, found) + [""] + bias_table(found) + [""] + corner_table(found) + [""]
    lines += summary(found, deff) + [""] + rail_table(rails)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corner table of the balanced pair and the single core")
    parser.add_argument("--write", action="store_true", help=f"rewrite the tables in {DOC.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    hand = sizing.committed_sizing("balanced")
    if hand is None:
        return 1
    try:
        found = study()
        deff = deff_check(found)
        rails = rail_runs(found)
        block = tables(hand, found, deff, rails)
    except (StudyError, NgspiceError, KeyError) as error:
        print(f"balanced: {error}", file=sys.stderr)
        return 1
    publish(block, DOC, BEGIN, END, args.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
