import argparse
import sys
from pathlib import Path

import numpy as np

from outrig.hand import fit, sizing
from outrig.measure.ngspice import NgspiceError, parse_figures, read_columns, run_deck, write_deck
from outrig.measure.square import SquareFitError, square_fit

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/study/hand_core.sp"
BEGIN = "<!-- begin study: written by python -m outrig.hand.study --write -->"
END = "<!-- end study -->"
AGREEMENT = 0.25  # largest relative difference of k, hand against simulation
SMALL_INPUT = 0.05  # V, the narrow fit that tells the curvature at the bias point from the tails
SWEEP_POINTS = 121  # dc vsig -0.3 0.3 0.005 in the deck


FIGURES = ("v00_pair_v", "v00_core_v", "n1_v", "n2_v", "split_n1", "split_n2", "idd_pair_ua", "im4_pair_ua")


class StudyError(RuntimeError):
    pass


def simulate(deck=DECK, netlist=sizing.NETLIST, vdd=3.3):
    text = write_deck(deck, "tt", [netlist], {"vdd": vdd})
    log, written = run_deck(text, outputs=("hand_core.txt",), timeout=180)
    figures = {name: values[0] for name, values in parse_figures(log).items()}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StudyError(f"the deck printed no {', '.join(missing)}")
    return figures, read_sweep(written["hand_core.txt"])


def read_sweep(text, name="hand_core.txt"):
    rows = np.asarray(read_columns(text, 8, name))
    if len(rows) != SWEEP_POINTS:
        raise StudyError(f"{name} holds {len(rows)} points, expected {SWEEP_POINTS}")
    if any(not np.array_equal(rows[:, column], rows[:, 0]) for column in (2, 4, 6)):
        raise StudyError(f"{name}: the sweep columns of its vectors differ")
    sweep = {"vi": rows[:, 0], "pair": rows[:, 1], "core": rows[:, 3], "idd": rows[:, 5], "im4": rows[:, 7]}

    # The scale reads 1.5e-16 V where the sweep passes zero
    sweep["vi"] = np.where(np.abs(sweep["vi"]) < 1e-12, 0.0, sweep["vi"])
    return sweep


def hand_figures(result):
    devices, design = result.devices, result.design
    vdd, vm, vcm, load = design.vdd, result.vm, result.vcm, result.load
    inputs = np.linspace(-design.full_scale_input, design.full_scale_input, sizing.SWEEP_POINTS)
    core = [vdd - load * sizing.core_current(devices, vdd, vm, vcm + vi) for vi in inputs]
    core_gain, _ = square_fit(inputs, core, design.full_scale_input)
    quiet_a, quiet_b = result.quiescent
    output, first, second = result.full
    return {
        "gain_pair": result.gain_fit,
        "gain_pair_small": result.gain_small,
        "gain_core": core_gain,
        "error_pair_pct": result.error_pct,
        "v00_pair_v": result.bias_output,
        "v00_core_v": vdd - load * sizing.core_current(devices, vdd, vm, vcm),
        "n1_v": quiet_a.n1,
        "n2_v": quiet_a.n2,
        "split_n1": result.split_m4,
        "split_n2": result.split_m5,
        "idd_pair_ua": (quiet_a.supply + quiet_b.supply) * 1e6,
        "im4_pair_ua": (quiet_a.m4 + quiet_b.m4) * 1e6,
        "idd_full_ua": (first.supply + second.supply) * 1e6,
        "im4_full_ua": (first.m4 + second.m4) * 1e6,
    }


def simulated_figures(figures, sweep, full_scale_input=0.3):
    gain_pair, error_pair = square_fit(sweep["vi"], sweep["pair"], full_scale_input)
    gain_core, _ = square_fit(sweep["vi"], sweep["core"], full_scale_input)
    narrow = np.abs(sweep["vi"]) <= SMALL_INPUT * (1 + 1e-9)
    gain_small, _ = square_fit(sweep["vi"][narrow], sweep["pair"][narrow], SMALL_INPUT, minimum_points=11)
    last = int(np.argmax(sweep["vi"]))
    return {
        "gain_pair": gain_pair,
        "gain_pair_small": gain_small,
        "gain_core": gain_core,
        "error_pair_pct": error_pair,
        **{name: figures[name] for name in FIGURES},
        "idd_full_ua": sweep["idd"][last] * 1e6,
        "im4_full_ua": sweep["im4"][last] * 1e6,
    }


# The squaring error of the square law is near zero, so its row carries no ratio
ROWS = (
    ("gain_pair", "k of the pair, V/V^2", "{:.3f}"),
    ("gain_pair_small", "k of the pair at vi = 0 (hand), fit over +-0.05 V (ngspice), V/V^2", "{:.3f}"),
    ("gain_core", "k of one core on its own R_L, V/V^2", "{:.3f}"),
    ("error_pair_pct", "squaring error of the pair, %", "{:.2f}"),
    ("v00_pair_v", "V00 of the pair, V", "{:.3f}"),
    ("v00_core_v", "V00 of one core, V", "{:.3f}"),
    ("n1_v", "n1 at vi = 0, V", "{:.3f}"),
    ("n2_v", "n2 at vi = 0, V", "{:.3f}"),
    ("split_n1", "share of vi on n1 of core A", "{:.3f}"),
    ("split_n2", "share of vi on n2 of core A", "{:.3f}"),
    ("idd_pair_ua", "VDD current of the pair at vi = 0, uA", "{:.2f}"),
    ("im4_pair_ua", "M4 current of both cores at vi = 0, uA", "{:.2f}"),
    ("idd_full_ua", "VDD current of the pair at vi = +0.3 V, uA", "{:.2f}"),
    ("im4_full_ua", "M4 current of both cores at vi = +0.3 V, uA", "{:.2f}"),
)


def table(hand, simulated):
    lines = ["| figure | hand | ngspice | hand / ngspice |", "|---|---|---|---|"]
    for key, label, form in ROWS:
        ratio = "" if key == "error_pair_pct" else f"{hand[key] / simulated[key]:.3f}"
        lines.append(f"| {label} | {form.format(hand[key])} | {form.format(simulated[key])} | {ratio} |")
    return "\n".join(lines) + "\n"


def compare(hand, simulated, agreement=AGREEMENT):
    """Names of the gains whose hand value lies outside the agreement band of the simulated one."""
    misses = []
    for key in ("gain_pair", "gain_core"):
        if simulated[key] <= 0 or hand[key] <= 0:
            misses.append(f"{key}: a gain of the wrong sense (hand {hand[key]:.3f}, ngspice {simulated[key]:.3f})")
        elif abs(hand[key] / simulated[key] - 1) > agreement:
            misses.append(f"{key}: hand {hand[key]:.3f} against ngspice {simulated[key]:.3f}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand k of the 3.3 V sizing against an ngspice DC sweep")
    parser.add_argument("--write", action="store_true", help="rewrite the study table in the hand analysis note")
    args = parser.parse_args(argv)
    try:
        result = sizing.size(sizing.Devices(fit.load()))
        hand = hand_figures(result)
        simulated = simulated_figures(*simulate())
    except (fit.FitError, sizing.SizingError, NgspiceError, SquareFitError, StudyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    block = table(hand, simulated)
    if args.write:
        sizing.DOC.write_text(sizing.replace_block(sizing.DOC.read_text(), block, BEGIN, END))
    else:
        print(block, end="")
    misses = compare(hand, simulated)
    for miss in misses:
        print(f"study: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
