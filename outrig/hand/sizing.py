import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from outrig.hand import fit, paper
from outrig.hand.devices import Resistor, Stack
from outrig.measure.square import square_fit

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc/hand_analysis.md"
NETLIST = ROOT / "benches/study/hand_core.spice"
BEGIN = "<!-- begin sizing: written by python -m outrig.hand.sizing --write -->"
END = "<!-- end sizing -->"

AREA_RANGE = (100.0, 300.0)  # um2, each device of the main core
CURRENT_BUDGET = 54.0  # uA, the active limit less 10%
SWEEP_POINTS = 61
STEP = 1e-3  # V, for the numeric derivatives about VCM

# Power-down devices of each core. The switch is sized as a switch and not from the fitted units, because
# its drop between VDD and the M3 stack comes straight off M1's headroom.
SWITCH = Stack("pfet_g5v0d10v5", width=2.5, length=0.5, series=1, columns=2)
PULL_DOWN = Stack("nfet_g5v0d10v5", width=0.42, length=0.5, series=1, columns=1)  # MPD1 on n1, MPD2 on n2
SWITCH_DROP = 10e-3  # V, at most, at the quiescent stage-1 current

# Rows of the current budget that belong to the bias block, with the starting figures of the plan
BIAS_ROWS = (
    ("servo replica, a quarter of the columns", 4.0),
    ("OUTREF replica, a quarter of the columns", 4.0),
    ("reference, PTAT and V_BE/R", 5.0),
    ("servo amplifier, quiescent", 4.0),
    ("VM followers", 6.0),
)


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    vdd: float = 3.3
    overdrive: float = 0.35  # V, a of M2 and M5 at vi = 0, tt and 27 C
    gain: float = 1.0  # V/V^2, k of the pair
    full_scale_input: float = 0.3  # V, vi on each input
    resistor_units: int = 4
    length_step: float = 0.01  # um


# DEVICE CONSTANTS

class Devices:
    """Square-law constants of the fitted stacks, with the body effect of the nMOS stack."""

    def __init__(self, data):
        try:
            self.read(data)
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise fit.FitError(f"the device fit holds a bad entry: {error!r}") from None

    def read(self, data):
        self.data = data
        nmos, pmos, resistor = data["nmos"], data["pmos"], data["res_high_po"]
        self.nmos = Stack(nmos["device"], nmos["width"], nmos["length"], nmos["series"], nmos["columns"])
        self.pmos = Stack(pmos["device"], pmos["width"], pmos["length"], pmos["series"], pmos["columns"])
        self.source_bulk = np.asarray(nmos["source_bulk"], dtype=float)
        self.nmos_constants = np.asarray(nmos["k"], dtype=float)
        self.threshold_zero = nmos["body"]["vt0"]
        self.gamma = nmos["body"]["gamma"]
        self.surface = nmos["body"]["surface"]
        self.pmos_constant = pmos["k"][0]
        self.pmos_threshold = pmos["vt"][0]
        self.resistor_width = resistor["width"]
        self.resistor_end = resistor["end"]
        self.resistor_per_um = resistor["per_um"]
        numbers = [*self.nmos_constants, self.threshold_zero, self.gamma, self.surface, self.pmos_constant,
                   self.pmos_threshold, self.resistor_end, self.resistor_per_um]
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError("a figure that is not finite")
        if min(self.nmos_constants) <= 0 or self.pmos_constant <= 0 or self.resistor_per_um <= 0:
            raise ValueError("a K or a resistance per um of zero or less")

    def nmos_threshold(self, source_bulk):
        source_bulk = max(source_bulk, 0.0)
        return self.threshold_zero + self.gamma * (math.sqrt(self.surface + source_bulk) - math.sqrt(self.surface))

    def nmos_constant(self, source_bulk):
        return float(np.interp(source_bulk, self.source_bulk, self.nmos_constants))

    def resistance(self, resistor):
        return resistor.units * (self.resistor_end + self.resistor_per_um * resistor.length)


# CORE UNDER THE SQUARE LAW

@dataclass(frozen=True)
class CoreState:
    vin: float
    stage: float  # A, stage-1 current
    n1: float
    n2: float
    m4: float  # A
    m5: float  # A
    overdrive1: float
    overdrive4: float
    overdrive5: float

    @property
    def output(self):
        return self.m4 + self.m5

    @property
    def supply(self):
        return self.stage + self.m4 + self.m5

    @property
    def m1_margin(self):
        return (self.n1 - self.n2) - self.overdrive1


def stage_one(devices, vdd, vin):
    """Stage-1 current and the nodes n1 and n2 for an input level vin."""
    def level(root):
        n2 = devices.threshold_zero + root / math.sqrt(devices.nmos_constant(0.0))
        return n2 + devices.nmos_threshold(n2) + root / math.sqrt(devices.nmos_constant(n2)), n2

    if vin <= level(0.0)[0]:
        return 0.0, vdd - devices.pmos_threshold, devices.threshold_zero

    low, high = 0.0, 1e-3
    while level(high)[0] < vin:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if level(middle)[0] < vin:
            low = middle
        else:
            high = middle
    root = (low + high) / 2
    n2 = level(root)[1]
    n1 = vdd - devices.pmos_threshold - root / math.sqrt(devices.pmos_constant)
    return root * root, n1, n2


def core_state(devices, vdd, vm, vin):
    stage, n1, n2 = stage_one(devices, vdd, vin)
    overdrive1 = vin - n2 - devices.nmos_threshold(n2)
    overdrive4 = n1 - vm - devices.nmos_threshold(vm)
    overdrive5 = n2 - devices.threshold_zero
    m4 = devices.nmos_constant(vm) * max(overdrive4, 0.0) ** 2
    m5 = devices.nmos_constant(0.0) * max(overdrive5, 0.0) ** 2
    return CoreState(vin, stage, n1, n2, m4, m5, overdrive1, overdrive4, overdrive5)


def pair_output(devices, vdd, vm, vcm, load, vi):
    """OUT of the balanced pair, core A on VCM + vi and core B on VCM - vi, one R_L to VDD."""
    first = core_state(devices, vdd, vm, vcm + vi)
    second = core_state(devices, vdd, vm, vcm - vi)
    current = first.output + second.output
    return vdd - load * current, first, second


def core_current(devices, vdd, vm, vin):
    return core_state(devices, vdd, vm, vin).output


# SIZING

@dataclass(frozen=True)
class Sizing:
    design: Design
    devices: Devices
    vm: float
    vcm: float
    split_m4: float  # share of vi on n1
    split_m5: float  # share of vi on n2
    curvature: float  # A/V^2, output current of one core over vi^2
    resistor: Resistor
    load: float  # ohm
    gain_small: float  # V/V^2 at vi = 0
    gain_fit: float  # V/V^2, least squares over the sweep
    error_pct: float
    bias_output: float
    quiescent: tuple  # states of core A and core B at vi = 0
    full: tuple  # output and states at vi = +full scale

    @property
    def full_scale(self):
        return self.gain_fit * self.design.full_scale_input ** 2


def balance_vm(devices, n1, current):
    """VM that gives M4 the current of M5, found by bisection."""
    def excess(vm):
        return n1 - vm - devices.nmos_threshold(vm) - math.sqrt(current / devices.nmos_constant(vm))

    low, high = 0.0, n1
    if excess(low) <= 0:
        raise SizingError("overdrive: M4 cannot carry the current of M5 with VM at VSS")
    if excess(high) >= 0:
        raise SizingError("overdrive: no VM below n1 balances M4 and M5")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def check_areas(devices):
    for role, stack in (("nMOS (M1, M2, M4, M5)", devices.nmos), ("pMOS (M3)", devices.pmos)):
        if not AREA_RANGE[0] <= stack.area <= AREA_RANGE[1]:
            raise SizingError(f"area: {role} at {stack.area:g} um2 lies outside "
                              f"{AREA_RANGE[0]:g} to {AREA_RANGE[1]:g} um2")


def size(devices, design=Design()):
    result = solve(devices, design)
    check(result)
    return result


def solve(devices, design=Design()):
    """The sizing for a design, before the check that its devices stay on and saturated."""
    for name in ("vdd", "overdrive", "gain", "full_scale_input", "length_step"):
        value = getattr(design, name)
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name}: must be a positive finite number, got {value!r}")
    if not isinstance(design.resistor_units, int) or design.resistor_units < 1:
        raise SizingError(f"resistor_units: must be a whole number of 1 or more, got {design.resistor_units!r}")
    check_areas(devices)
    vdd, overdrive = design.vdd, design.overdrive

    # Stage 1 at the balance point
    current = devices.nmos_constant(0.0) * overdrive**2
    n2 = devices.threshold_zero + overdrive
    vcm = n2 + devices.nmos_threshold(n2) + math.sqrt(current / devices.nmos_constant(n2))
    n1 = vdd - devices.pmos_threshold - math.sqrt(current / devices.pmos_constant)
    if n1 <= n2:
        raise SizingError(f"overdrive: stage 1 does not fit in {vdd:g} V (n1 {n1:.3f} V below n2 {n2:.3f} V)")
    vm = balance_vm(devices, n1, current)

    # Small-signal split and curvature about VCM
    above = core_state(devices, vdd, vm, vcm + STEP)
    below = core_state(devices, vdd, vm, vcm - STEP)
    split_m4 = (below.n1 - above.n1) / (2 * STEP)
    split_m5 = (above.n2 - below.n2) / (2 * STEP)
    curvature = (core_current(devices, vdd, vm, vcm + STEP) + core_current(devices, vdd, vm, vcm - STEP)
                 - 2 * core_current(devices, vdd, vm, vcm)) / (2 * STEP**2)

    # R_L as res_high_po units
    target = design.gain / (2 * curvature)
    unit_length = (target / design.resistor_units - devices.resistor_end) / devices.resistor_per_um
    unit_length = round(unit_length / design.length_step) * design.length_step
    if unit_length <= 0:
        raise SizingError(f"gain: {design.gain:g} V/V^2 needs R_L of {target:.0f} ohm, below the end resistance "
                          f"of {design.resistor_units} res_high_po units")
    resistor = Resistor(devices.resistor_width, round(unit_length, 6), design.resistor_units)
    load = devices.resistance(resistor)

    # Sweep of the pair
    inputs = np.linspace(-design.full_scale_input, design.full_scale_input, SWEEP_POINTS)
    outputs = [pair_output(devices, vdd, vm, vcm, load, vi)[0] for vi in inputs]
    gain_fit, error_pct = square_fit(inputs, outputs, design.full_scale_input)

    bias_output, *quiescent = pair_output(devices, vdd, vm, vcm, load, 0.0)
    full = pair_output(devices, vdd, vm, vcm, load, design.full_scale_input)
    return Sizing(design, devices, vm, vcm, split_m4, split_m5, curvature, resistor, load,
                  2 * curvature * load, gain_fit, error_pct, bias_output, tuple(quiescent), full)


def check(result):
    """A sizing whose M4 or M5 cuts off, or whose devices leave saturation, at full scale is refused."""
    full_scale = result.design.full_scale_input
    _, first, second = result.full
    for device, attribute in (("M4", "overdrive4"), ("M5", "overdrive5")):
        lowest = min(getattr(state, attribute) for state in (first, second))
        if lowest <= 0:
            raise SizingError(f"overdrive: {device} cuts off at vi = +-{full_scale:g} V "
                              f"(overdrive {lowest:.3f} V), outside (6c)")
    for device, margin in margins(result).items():
        if margin <= 0:
            raise SizingError(f"overdrive: {device} leaves saturation at vi = +{full_scale:g} V "
                              f"(margin {margin:.3f} V)")


# TABLES

def margins(sizing):
    """Saturation margins (VDS less overdrive) at vi = +full scale, worst of the two cores."""
    output, first, second = sizing.full
    return {
        "M1": min(first.m1_margin, second.m1_margin),
        "M4": min(output - sizing.vm - state.overdrive4 for state in (first, second)),
        "M5": min(output - state.overdrive5 for state in (first, second)),
    }


def paper_form(sizing):
    """The same rails mapped onto the paper's, with equal devices and no body effect."""
    devices, vdd, vm = sizing.devices, sizing.design.vdd, sizing.vm
    constant, threshold = devices.nmos_constant(0.0), devices.threshold_zero
    upper, lower = vdd - vm, vm  # +VDD and VSS of the paper about VM
    overdrive = paper.balanced_overdrive(upper, threshold)
    level = paper.balanced_input_level(upper, lower) + vm
    gain = -2 * paper.balanced_signal(constant, sizing.load, 1.0)
    drop = 2 * (upper - paper.balanced_bias(upper, threshold, constant, sizing.load))
    return {"overdrive": overdrive, "vcm": level, "gain": gain, "bias_output": vdd - drop,
            "split": paper.stage_one_outputs(upper, lower, level - vm, 1.0)[1]
            - paper.stage_one_outputs(upper, lower, level - vm, 0.0)[1]}


def tables(sizing):
    devices, design = sizing.devices, sizing.design
    quiet_a, _ = sizing.quiescent
    output, first, second = sizing.full
    ideal = paper_form(sizing)
    fs = design.full_scale_input

    data = devices.data
    low_uA = data["low_current"] * 1e6
    lines = [f"| stack, tt, {data['temperature']} C | VSB, V | K, uA/V^2 | VT, V | worst misfit from "
             f"{data['window'][0] * 1e6:g} to {data['window'][1] * 1e6:g} uA, % | misfit at {low_uA:g} uA, % |",
             "|---|---|---|---|---|---|"]
    for key, stack in (("nmos", devices.nmos), ("pmos", devices.pmos)):
        part = data[key]
        for index, voltage in enumerate(part["source_bulk"]):
            if voltage not in (0.0, 1.0):
                continue
            lines.append(f"| {stack.device}, {stack.label} | {voltage:g} | {part['k'][index] * 1e6:.2f} | "
                         f"{part['vt'][index]:.3f} | "
                         f"{part['square_law_pct'][index]:.1f} | {part['low_current_pct'][index]:+.1f} |")
    lines += ["", f"Body effect of the nMOS stack: gamma = {devices.gamma:.3f} V^0.5, "
              f"2 phi_F = {devices.surface:.3f} V. res_high_po of {devices.resistor_width:g} um: "
              f"{devices.resistor_per_um:.1f} ohm/um and {devices.resistor_end:.0f} ohm of end resistance.", ""]

    lines += ["| device | type | units (columns x series of W/L um) | W/L | gate area, um2 |",
              "|---|---|---|---|---|"]
    for role, stack in (("M1, M2, M4, M5", devices.nmos), ("M3", devices.pmos), ("MSW", SWITCH),
                        ("MPD1, MPD2", PULL_DOWN)):
        lines.append(f"| {role} | {stack.device} | {stack.label} | {stack.columns * stack.width:g}/"
                     f"{stack.series * stack.length:g} | {stack.area:g} |")
    resistor = sizing.resistor
    lines += ["", f"R_L is {resistor.units} res_high_po units of {resistor.width:g} x {resistor.length:g} um in "
              f"series (W/L {resistor.width:g}/{resistor.units * resistor.length:g}), {sizing.load / 1e3:.2f} kOhm."]

    lines += ["", "| figure | hand model | paper's form |", "|---|---|---|",
              f"| K of the nMOS stack at VSB = 0, uA/V^2 | {devices.nmos_constant(0.0) * 1e6:.2f} | same |",
              f"| K of M4 at VSB = VM, uA/V^2 | {devices.nmos_constant(sizing.vm) * 1e6:.2f} | "
              f"{devices.nmos_constant(0.0) * 1e6:.2f} |",
              f"| K of the pMOS stack, uA/V^2 | {devices.pmos_constant * 1e6:.2f} | as nMOS |",
              f"| VT of the nMOS stack at VSB = 0, V | {devices.threshold_zero:.3f} | same |",
              f"| VT of M1 at VSB = n2, V | {devices.nmos_threshold(quiet_a.n2):.3f} | "
              f"{devices.threshold_zero:.3f} |",
              f"| VT of M4 at VSB = VM, V | {devices.nmos_threshold(sizing.vm):.3f} | "
              f"{devices.threshold_zero:.3f} |",
              f"| abs(VT) of the pMOS stack, V | {devices.pmos_threshold:.3f} | {devices.threshold_zero:.3f} |",
              f"| VM, V | {sizing.vm:.3f} | same |",
              f"| VCM, V | {sizing.vcm:.3f} | {ideal['vcm']:.3f} |",
              f"| overdrive a of M5, V | {quiet_a.overdrive5:.3f} | {ideal['overdrive']:.3f} |",
              f"| overdrive a of M4, V | {quiet_a.overdrive4:.3f} | {ideal['overdrive']:.3f} |",
              f"| share of vi on n1 and on n2 | {sizing.split_m4:.3f} and {sizing.split_m5:.3f} | "
              f"{ideal['split']:.3f} each |",
              f"| k of the pair at vi = 0, V/V^2 | {sizing.gain_small:.3f} | {ideal['gain']:.3f} |",
              f"| k of the pair, fit over +-{fs:g} V, V/V^2 | {sizing.gain_fit:.3f} | {ideal['gain']:.3f} |",
              f"| full scale k * {fs**2:g}, mV | {sizing.full_scale * 1e3:.1f} | "
              f"{ideal['gain'] * fs**2 * 1e3:.1f} |",
              f"| squaring error of the square law alone, % | {sizing.error_pct:.2f} | 0 |",
              f"| V00, V | {sizing.bias_output:.3f} | {ideal['bias_output']:.3f} |",
              f"| OUT at vi = +{fs:g} V, V | {output:.3f} | |"]

    lines += ["", f"| device at vi = +{fs:g} V | core A | core B | saturation margin, worst core |",
              "|---|---|---|---|"]
    worst = margins(sizing)
    lines.append(f"| M1 overdrive, V | {first.overdrive1:.3f} | {second.overdrive1:.3f} | {worst['M1']:.3f} |")
    lines.append(f"| M4 overdrive, V | {first.overdrive4:.3f} | {second.overdrive4:.3f} | {worst['M4']:.3f} |")
    lines.append(f"| M5 overdrive, V | {first.overdrive5:.3f} | {second.overdrive5:.3f} | {worst['M5']:.3f} |")

    stage = (first.stage + second.stage) * 1e6
    signal = (first.output + second.output) * 1e6
    total = stage + signal + sum(value for _, value in BIAS_ROWS)
    lines += ["", f"| part, at vi = +{fs:g} V | current, uA | source |", "|---|---|---|",
              f"| stage 1 of both cores | {stage:.2f} | hand model |",
              f"| M4 and M5 of both cores, with signal | {signal:.2f} | hand model |"]
    lines += [f"| {name} | {value:.1f} | starting figure of the plan, set with the bias block |"
              for name, value in BIAS_ROWS]
    lines.append(f"| total | {total:.1f} | budget {CURRENT_BUDGET:g} at ff, -40 C and 125 C |")
    return "\n".join(lines) + "\n"


def netlist(sizing):
    devices = sizing.devices
    lines = ["* Hand-sized squarer core for the study decks. Written by python -m outrig.hand.sizing --write; "
             "do not edit.",
             f".param vm_hand={sizing.vm:.4f} vcm_hand={sizing.vcm:.4f} "
             f"istage_hand={sizing.quiescent[0].stage:.4e}",
             "", ".subckt hand_core vdd vss vm vin out"]
    lines += devices.pmos.netlist("m3", "n1", "n1", "vdd", "vdd")
    lines += devices.nmos.netlist("m1", "n1", "vin", "n2", "vss")
    lines += devices.nmos.netlist("m2", "n2", "n2", "vss", "vss")
    lines += devices.nmos.netlist("m4", "out", "n1", "vm", "vss")
    lines += devices.nmos.netlist("m5", "out", "n2", "vss", "vss")
    lines += [".ends hand_core", "", ".subckt hand_load top out body"]
    lines += sizing.resistor.netlist("rl", "top", "out", "body")
    lines += [".ends hand_load", "", "* VM replica of the follower: M3 as a diode on n1r, and M4 from n1r to vmr",
              ".subckt hand_follower vdd vss n1r vmr"]
    lines += devices.pmos.netlist("m3", "n1r", "n1r", "vdd", "vdd")
    lines += devices.nmos.netlist("m4", "vdd", "n1r", "vmr", "vss")
    lines += [".ends hand_follower"]
    return "\n".join(lines) + "\n"


def replace_block(text, block, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SizingError(f"the document needs exactly one {begin!r} ... {end!r} block")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}{end}{tail}"


def committed_sizing(program):
    """The sizing from the committed device fit, or None after a message on stderr that names program."""
    try:
        return size(Devices(fit.load()))
    except (fit.FitError, SizingError, paper.HandInputError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand sizing of the 3.3 V squarer core")
    parser.add_argument("--write", action="store_true",
                        help="rewrite the sizing tables in the hand analysis note and the study netlist")
    args = parser.parse_args(argv)
    sizing = committed_sizing("sizing")
    if sizing is None:
        return 1
    block = tables(sizing)
    if args.write:
        DOC.write_text(replace_block(DOC.read_text(), block))
        NETLIST.parent.mkdir(parents=True, exist_ok=True)
        NETLIST.write_text(netlist(sizing))
    else:
        print(block, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
