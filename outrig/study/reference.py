import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
from functools import partial
from pathlib import Path

import numpy as np

from outrig.hand import reference as hand
from outrig.kit import CAPACITOR
from outrig.measure import startup
from outrig.measure.montecarlo import SEEDS
from outrig.measure.ngspice import NgspiceError, parse_figures, run_deck
from outrig.study.decks import ROOT, StudyError, crossing_points, points, publish, study_deck
from outrig.study.mismatch import run_keyed
from outrig.study.pair import commit, point_name
from outrig.xschem import reference as schematic
from outrig.xschem.netlist import SchematicError, write_netlist

DOC = ROOT / "doc/reference.md"
RUNS = ROOT / "build/study/reference"
NETLIST = ROOT / "build/xschem/outrig_ref.spice"
OP_DECK = ROOT / "benches/study/ref_op.sp"
TEMP_DECK = ROOT / "benches/study/ref_temp.sp"
START_DECK = ROOT / "benches/study/ref_start.sp"
FAULT_PATCH = ROOT / "tests/faults/startup_removed_ref.patch"
HAND_SOURCE = ROOT / "outrig/hand/reference.py"
BEGIN = "<!-- begin reference: written by python -m outrig.study.reference --write -->"
END = "<!-- end reference -->"

LOADS = {"source_load": 1.0, "sink_load": 2.0}  # V, the outputs' far ends
CONDITIONS = (("tt", 27), ("ss", -40), ("ss", 125))
OTHER_CONDITIONS = (("ff", -40), ("ff", 125), ("ss_rlow", -40), ("ss_rlow", 125), ("ff_rhigh", -40),
                    ("ff_rhigh", 125))
OTHER_CASES = ("pd", "zero", "ramp_1us")
PD_POINTS = (("tt", 27), ("ff", 125))
HEADROOM_POINTS = (("ss", -40), ("ff", 125))
CORNERS = ("tt", "ss", "ff")
WINDOW = 20e-6  # s, after t0
STEP = 5e-9  # s, largest time step of a start-up run
UP_BAND = 0.1  # I_ref is up, the handover of the wake-up budget by hand
BAND = 0.0016  # I_ref band of the wake-up budget
BIAS_BAND = 0.00071  # band the Balanced-pair study asks of every bias current
QUIET_SHARE = 0.1  # of the tightest band, the most a run with no event may move
PD_EDGE = (1e-6, 10e-9)  # s, PD starts to fall, and its fall time
RAMPS = {"ramp_1us": 1e-6, "ramp_100us": 100e-6}  # s, VDD from 0 to 3.3 V
ZERO = "v(xref.pgp)={vdd} v(xref.g6)=0"
DECOUPLING = (("drawn", 0, 10), ("PTAT line 5 x 5", 5, 10), ("PTAT line 10 x 10", 10, 10),
              ("V_BE/R line 15 x 15", 0, 15), ("V_BE/R line 20 x 20", 0, 20))  # name, CP and CPC sides in um
SATURATED = ("MP1", "MP2", "MN1A", "MN1B", "MT1", "MA1", "MA2", "ML1", "ML2", "M6", "MD", "MN2", "MDC", "MSP",
             "MSC", "MNR", "MSS", "MSN") + tuple(part.name for part in hand.output_parts())
VDD = 3.3


# CASES

def start_case(name, vdd=VDD):
    """Source and .ic lines of a start-up case, its t0 and the end of its run."""
    supply, power_down = f"vdd vdd 0 {vdd}", "vpd pd 0 0"
    held, t0 = "", 0.0
    if name == "steady":
        held = ".nodeset v(xref.pgp)=2.0 v(xref.pgc)=2.0 v(xref.g6)=0.9 v(xref.nref)=0.9"
    elif name == "pd":
        start, fall = PD_EDGE
        power_down = f"vpd pd 0 pwl(0 {vdd} {start:g} {vdd} {start + fall:g} 0)"
        t0 = start
    elif name == "zero":
        held = ".ic " + ZERO.format(vdd=vdd)
    elif name == "zero_detector_low":
        held = ".ic " + ZERO.format(vdd=vdd) + " v(xref.x)=0"
    elif name == "vbe_off":
        held = (".nodeset v(xref.pgp)=2.0 v(xref.g6)=0.9\n"
                f".ic v(xref.pgc)={vdd} v(xref.r2t)=0")
    elif name in RAMPS:
        rise = RAMPS[name]
        supply = f"vdd vdd 0 pwl(0 0 {rise:g} {vdd})"
        t0 = 0.99 * rise
    else:
        raise StudyError(f"no start-up case {name!r}")
    lines = [supply, power_down] + ([held] if held else [])
    return "\n".join(lines), t0, t0 + WINDOW


CASES = ("steady", "pd", "zero", "zero_detector_low", "vbe_off", *RAMPS)


def fill(text, marker, lines):
    """text with its one marker line replaced by lines."""
    pattern = re.compile(rf"^{re.escape(marker)}$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise StudyError(f"the deck holds {len(found)} lines {marker!r}, expected one")
    return pattern.sub(lambda _: lines, text)


def probe_lines(part, name):
    """A chain of one resistor part's units on its own, with 0.1 V across it."""
    lines = [f"v{name} {name} 0 0.1"]
    nodes = [name] + [f"{name}_s{step}" for step in range(1, part.series)] + ["0"]
    for step in range(part.series):
        lines.append(f"x{name}_u{step} {nodes[step]} {nodes[step + 1]} 0 {part.model} L={part.length:g}")
    return lines


def level_lines(parts=None):
    """Control lines that print V_DS less V_DSsat of the first unit of every biased device."""
    parts = {part.name: part for part in (hand.all_parts() if parts is None else parts)}
    lines = []
    for name in SATURATED:
        part = parts[name]
        model = f"@m.xref.x{name.lower()}_c0u0.m{part.model}"
        key = name.lower()
        lines += [f"let vds_{key} = abs({model}[vds])", f"let vdsat_{key} = abs({model}[vdsat])",
                  f"let margin_{key} = vds_{key} - vdsat_{key}",
                  f'echo "margin_{key}_v = $&margin_{key}"']
    for part in parts.values():
        if part.kind in ("nmos", "pmos"):
            key = part.name.lower()
            lines += [f"let id_{key} = abs(@m.xref.x{key}_c0u0.m{part.model}[id]) * 1e6",
                      f'echo "id_{key}_ua = $&id_{key}"']
    lines += ["let r1_kohm = 0.1 / (-i(vpr1)) / 1e3", "let r2_kohm = 0.1 / (-i(vpr2)) / 1e3",
              'echo "r1_kohm = $&r1_kohm"', 'echo "r2_kohm = $&r2_kohm"',
              f"let ptat_unit = abs(@m.xref.xmp1_c0u0.m{parts['MP1'].model}[id])",
              f"let vbe_unit = abs(@m.xref.xmdc_c0u0.m{parts['MDC'].model}[id])",
              f"let ptat_ua = {parts['MP1'].count} * ptat_unit * 1e6",
              f"let vbe_ua = {parts['MDC'].count} * vbe_unit * 1e6",
              'echo "ptat_ua = $&ptat_ua"', 'echo "vbe_ua = $&vbe_ua"']
    return "\n".join(lines)


# RUNS

def netlist(path=NETLIST):
    if not Path(path).is_file():
        raise StudyError(f"no netlist at {path}; run make netlists")
    return Path(path)


def single(figures, folder):
    if any(len(values) != 1 for values in figures.values()):
        raise StudyError(f"{folder}: a figure of the deck was printed twice")
    return {name: values[0] for name, values in figures.items()}


def run_op(corner, temperature, folder, cell=NETLIST, pd_level=0.0, seed=None):
    parts = {part.name: part for part in hand.all_parts()}
    text = study_deck(OP_DECK, corner, temperature, [netlist(cell)], {**LOADS, "pd_level": pd_level}, seed=seed)
    text = fill(text, "* PROBES", "\n".join(probe_lines(parts["R1"], "pr1") + probe_lines(parts["R2"], "pr2")))
    text = fill(text, "* LEVELS", level_lines())
    log, _ = run_deck(text, keep=folder, timeout=300)
    return single(parse_figures(log), folder)


def run_temp(corner, folder, cell=NETLIST):
    text = study_deck(TEMP_DECK, corner, 27, [netlist(cell)], LOADS)
    text = text.replace("\n.temp 27\n", "\n")
    run_deck(text, outputs=("ref_temp.txt",), keep=folder, timeout=300)
    try:
        rows = startup.read_waveform(Path(folder) / "ref_temp.txt", 4)
    except startup.StartupError as error:
        raise StudyError(f"{folder}: {error}") from None
    parts = {part.name: part for part in hand.all_parts()}
    return {"temperature": rows[:, 0], "source": rows[:, 1], "sink": rows[:, 2],
            "ptat": rows[:, 3] * parts["MP1"].count, "vbe": rows[:, 4] * parts["MDC"].count}


def run_start(case, corner, temperature, folder, cell=NETLIST, seed=None):
    lines, t0, stop = start_case(case)
    text = study_deck(START_DECK, corner, temperature, [netlist(cell)], LOADS, seed=seed)
    text = fill(text, "* CASE", lines)
    text = fill(text, "* TRAN", f"tran {STEP:g} {stop:g} 0 {STEP:g}")
    run_deck(text, outputs=("ref_start.txt",), keep=folder, timeout=600)
    try:
        rows = startup.read_waveform(Path(folder) / "ref_start.txt", 2)
    except startup.StartupError as error:
        raise StudyError(f"{folder}: {error}") from None
    return {"time": rows[:, 0], "iref": rows[:, 1], "vdd": rows[:, 2], "t0": t0}


def decoupled(text, pgp_side, pgc_side):
    """The netlist with a MiM of the given side from the PTAT line to VDD and the V_BE/R line's MiM resized."""
    line = re.compile(r"^(XCPC_c0u0 .*\bW=)\S+( L=)\S+", re.MULTILINE)
    text, count = line.subn(rf"\g<1>{pgc_side:g}\g<2>{pgc_side:g}", text)
    if count != 1:
        raise StudyError("the netlist holds no single XCPC_c0u0")
    if pgp_side:
        added = f"XCP_c0u0 pgp VDD {CAPACITOR} W={pgp_side:g} L={pgp_side:g} MF=1 m=1\n"
        text, count = re.subn(r"^\.ends\b", lambda match: added + match.group(0), text, flags=re.MULTILINE)
        if count != 1:
            raise StudyError("the netlist holds no single .ends")
    return text


def patched_parts(patch=FAULT_PATCH, source=HAND_SOURCE):
    """The part list of a copy of the hand module with the patch applied."""
    with tempfile.TemporaryDirectory(prefix="outrig_fault_") as folder:
        copy = Path(folder) / source.relative_to(ROOT)
        copy.parent.mkdir(parents=True)
        shutil.copy(source, copy)
        # --forward and --fuzz=0 refuse a patch that only applies reversed or on shifted context, which
        # --batch would apply silently
        result = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "--silent", "-d", folder, "-i", str(patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise StudyError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")
        spec = importlib.util.spec_from_file_location("outrig_patched_reference", copy)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module.all_parts()


def fault_netlist(folder, patch=FAULT_PATCH):
    parts = patched_parts(patch)
    folder.mkdir(parents=True, exist_ok=True)
    sch = folder / f"{schematic.CELL}.sch"
    sch.write_text(schematic.schematic(parts))
    try:
        path = write_netlist(sch, folder / "netlist", frame=schematic.frame_problems)
    except SchematicError as error:
        raise StudyError(str(error)) from None
    problems = schematic.check_netlist(path.read_text(), parts)
    if problems:
        raise StudyError(f"the patched reference: {problems[0]}")
    return path


def study(runs=RUNS):
    cell = netlist()
    jobs = [(("op", point), partial(run_op, *point, runs / f"op_{point[0]}_{point[1]}"))
            for point in points() + crossing_points()]
    jobs += [(("pd", point), partial(run_op, *point, runs / f"pd_{point[0]}_{point[1]}", pd_level=VDD))
             for point in PD_POINTS]
    jobs += [(("temp", corner), partial(run_temp, corner, runs / f"temp_{corner}")) for corner in CORNERS]
    jobs += [(("start", case, point), partial(run_start, case, *point, runs / f"start_{case}_{point[0]}_{point[1]}"))
             for case in CASES for point in CONDITIONS]
    jobs += [(("start", case, point), partial(run_start, case, *point, runs / f"start_{case}_{point[0]}_{point[1]}"))
             for case in OTHER_CASES for point in OTHER_CONDITIONS]

    base = cell.read_text()
    for name, pgp_side, pgc_side in DECOUPLING[1:]:
        variant = runs / "decoupling" / f"cp{pgp_side}_cpc{pgc_side}.spice"
        variant.parent.mkdir(parents=True, exist_ok=True)
        variant.write_text(decoupled(base, pgp_side, pgc_side))
        jobs += [(("decoupling", name, point),
                  partial(run_start, "pd", *point, runs / f"decoupling_{pgp_side}_{pgc_side}_{point[0]}_{point[1]}",
                          variant)) for point in CONDITIONS[1:]]

    for point in CONDITIONS:
        tag = f"{point[0]}_{point[1]}"
        jobs += [(("mc_op", point, seed), partial(run_op, *point, runs / f"mc_op_{tag}_{seed}", seed=seed))
                 for seed in SEEDS]
        jobs += [(("mc_start", point, seed),
                  partial(run_start, "zero", *point, runs / f"mc_zero_{tag}_{seed}", seed=seed)) for seed in SEEDS]

    faulty = fault_netlist(runs / "startup_removed")
    jobs += [(("fault", point), partial(run_start, "zero", *point, runs / f"fault_{point[0]}_{point[1]}", faulty))
             for point in CONDITIONS]
    return run_keyed(jobs)


# FIGURES

def hand_values(op, temperature):
    """PTAT and V_BE/R branch currents by hand, uA, from R1, R2 and the single unit's V_EB."""
    ptat = hand.ptat_current(temperature, op["r1_kohm"] * 1e3) * 1e6
    vbe = hand.vbe_current(op["e1_v"], op["r2_kohm"] * 1e3) * 1e6
    return ptat, vbe, hand.output_current(ptat, vbe)


def start_figures(run, op, temperature):
    """End ratio, settling times to both bands and the peak of one start-up run against its operating value."""
    _, _, iref_hand = hand_values(op, temperature)
    operating = op["iref_src_ua"] * 1e-6
    time, iref, t0 = run["time"], run["iref"], run["t0"]
    try:
        end = float(np.interp(t0 + WINDOW, time, iref))
        ratio = startup.startup_ratio(end, operating, iref_hand * 1e-6)
        settle = {band: startup.settle_time(time, iref, operating, band, t0, WINDOW)
                  for band in (UP_BAND, BAND, BIAS_BAND)}
    except startup.StartupError as error:
        raise StudyError(str(error)) from None
    after = time >= t0
    return {"end": end, "ratio": ratio, "up": settle[UP_BAND], "settle": settle[BAND], "bias_settle": settle[BIAS_BAND],
            "peak": float(iref[after].max() / operating),
            "moved": float(np.abs(iref[after] - operating).max() / operating)}


def quiet_problem(figures):
    """A run with no event must stay within a tenth of the tightest band of its operating value."""
    if figures["moved"] > QUIET_SHARE * BIAS_BAND:
        return (f"the run with no event moved by {100 * figures['moved']:.4f}% of I_ref, more than "
                f"{100 * QUIET_SHARE * BIAS_BAND:.4f}%")
    return None


# TABLES

def fmt(value, digits=3):
    return f"{value:.{digits}f}"


def size_of(part):
    if part.kind in ("nmos", "pmos"):
        return f"{part.width:g}/{part.length:g}"
    if part.kind == "res":
        return f"{part.width:g} x {part.length:g}"
    if part.kind == "cap":
        return f"{part.width:g} x {part.length:g} um"
    return "3.40 um emitter"


def device_table(found):
    rows = ["| device | kind | role | unit, um | units | tt, 27 C, uA a unit |", "|---|---|---|---|---|---|"]
    currents = found[("op", ("tt", 27))]
    for part in hand.all_parts():
        units = f"{part.count}" if part.series == 1 else f"{part.count} x {part.series} in series"
        current = currents.get(f"id_{part.name.lower()}_ua")
        rows.append(f"| {part.name} | {part.kind} | {part.role} | {size_of(part)} | {units} | "
                    f"{'' if current is None else f'{current:.3f}'} |")
    return rows


def output_table(found):
    rows = ["| pin | direction | feeds | " + " | ".join(f"{corner}, 27 C, uA" for corner in CORNERS) + " |",
            "|---|---|---|" + "---|" * len(CORNERS)]
    for output in hand.OUTPUTS:
        key = f"out_{output.pin.lower()}_ua"
        cells = [f"{found[('op', (corner, 27))][key]:.3f}" for corner in CORNERS]
        rows.append(f"| {output.pin} | {output.polarity} | {output.feeds} | " + " | ".join(cells) + " |")
    return rows


def hand_table(found):
    op = found[("op", ("tt", 27))]
    ptat, vbe, output = hand_values(op, 27)
    temps = {corner: found[("temp", corner)] for corner in CORNERS}
    rows = ["| figure at tt, 27 C | by hand | simulated | error |", "|---|---|---|---|"]
    for name, by_hand, simulated in (("PTAT branch, V_T ln 8 / R1, uA", ptat, op["ptat_ua"]),
                                     ("V_BE/R branch, V_EB / R2, uA", vbe, op["vbe_ua"]),
                                     ("source output, uA", output, op["iref_src_ua"])):
        rows.append(f"| {name} | {by_hand:.3f} | {simulated:.3f} | {100 * (simulated / by_hand - 1):+.1f}% |")
    rows.append("")
    rows.append("| corner | PTAT branch, -40 C to 125 C, uA | V_BE/R branch, -40 C to 125 C, uA |")
    rows.append("|---|---|---|")
    for corner, sweep in temps.items():
        rows.append(f"| {corner} | {sweep['ptat'][0] * 1e6:.3f} to {sweep['ptat'][-1] * 1e6:.3f} | "
                    f"{sweep['vbe'][0] * 1e6:.3f} to {sweep['vbe'][-1] * 1e6:.3f} |")
    return rows


def point_table(found):
    rows = ["| point | source output, uA | sink output, uA | own VDD current, uA | PTAT branch, uA "
            "| V_BE/R branch, uA | MSU over the source output | least saturation margin, V (device) |",
            "|---|---|---|---|---|---|---|---|"]
    for point in points() + crossing_points():
        op = found[("op", point)]
        device, margin = least_margin(op)
        share = op["id_msu_ua"] / op["iref_src_ua"]
        rows.append(f"| {point_name(point)} | {op['iref_src_ua']:.3f} | {op['iref_snk_ua']:.3f} | "
                    f"{op['own_ua']:.3f} | {op['ptat_ua']:.3f} | {op['vbe_ua']:.3f} | {share:.1e} | "
                    f"{margin:.3f} ({device}) |")
    return rows


def least_margin(op):
    margins = {name: op[f"margin_{name.lower()}_v"] for name in SATURATED}
    device = min(margins, key=lambda name: (margins[name], name))
    return device, margins[device]


def headroom_table(found):
    parts = {part.name: part for part in hand.all_parts()}
    left = hand.plain_stack_left()
    levels = ", ".join(f"{name} {value:.2f} V" for name, value in hand.STACK_LEVELS.items())
    rows = [f"At ss and -40 C ({levels}), a plain stack of a pMOS mirror, an nMOS pair and the pnp units "
            f"leaves {left:.2f} V of the {hand.VDD:g} V supply.", "",
            "| device | role | " + " | ".join(f"margin at {point_name(point)}, V" for point in HEADROOM_POINTS) + " |",
            "|---|---|" + "---|" * len(HEADROOM_POINTS)]
    for name in SATURATED:
        cells = [fmt(found[("op", point)][f"margin_{name.lower()}_v"]) for point in HEADROOM_POINTS]
        rows.append(f"| {name} | {parts[name].role} | " + " | ".join(cells) + " |")
    return rows


def drift_table(found):
    rows = ["| corner | source output at 27 C, uA | drift of the source output | sink output at 27 C, uA "
            "| drift of the sink output |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        sweep = found[("temp", corner)]
        try:
            source = startup.drift_pct(sweep["temperature"], sweep["source"])
            sink = startup.drift_pct(sweep["temperature"], sweep["sink"])
        except startup.StartupError as error:
            raise StudyError(f"temperature sweep at {corner}: {error}") from None
        at = int(np.flatnonzero(np.abs(sweep["temperature"] - startup.REFERENCE_C) <= startup.SAME_TEMPERATURE)[0])
        rows.append(f"| {corner} | {sweep['source'][at] * 1e6:.3f} | {source:.2f}% | {sweep['sink'][at] * 1e6:.3f} | "
                    f"{sink:.2f}% |")
    return rows


def least_ratio(ratios):
    try:
        return startup.worst(ratios)
    except startup.StartupError as error:
        raise StudyError(str(error)) from None


def worst_start(found, cases=CASES, conditions=CONDITIONS):
    """The case and point of the least end-of-window ratio, with the ratio."""
    return least_ratio({(case, point): start_figures(found[("start", case, point)], found[("op", point)],
                                                     point[1])["ratio"]
                        for case in cases for point in conditions})


def start_table(found, cases=CASES, conditions=CONDITIONS):
    rows = ["| case | point | I_ref operating value, uA | end of window over it | within 10%, us | within 0.16%, us "
            "| within 0.071%, us | peak over the operating value |", "|---|---|---|---|---|---|---|---|"]
    for case in cases:
        for point in conditions:
            op = found[("op", point)]
            figures = start_figures(found[("start", case, point)], op, point[1])
            rows.append(f"| {case} | {point_name(point)} | {op['iref_src_ua']:.3f} | {figures['ratio']:.4f} | "
                        f"{figures['up'] * 1e6:.2f} | {figures['settle'] * 1e6:.2f} | {figures['bias_settle'] * 1e6:.2f} | "
                        f"{figures['peak']:.2f} |")
    (case, point), ratio = worst_start(found, cases, conditions)
    rows += ["", f"The least ratio is {ratio:.4f}, case {case} at {point_name(point)}, against the startup row's "
                 f"{startup.RATIO_MIN:g} ({'met' if startup.passes(ratio) else 'missed'})."]
    return rows


def decoupling_table(found):
    rows = ["| MiM on the lines | PTAT line side, um | V_BE/R line side, um | "
            + " | ".join(f"within 0.16% at {point_name(point)}, us | within 0.071%, us" for point in CONDITIONS[1:])
            + " |", "|---|---|---|" + "---|---|" * len(CONDITIONS[1:])]
    for name, pgp_side, pgc_side in DECOUPLING:
        cells = []
        for point in CONDITIONS[1:]:
            run = found[("start", "pd", point)] if name == "drawn" else found[("decoupling", name, point)]
            figures = start_figures(run, found[("op", point)], point[1])
            cells += [f"{figures['settle'] * 1e6:.2f}", f"{figures['bias_settle'] * 1e6:.2f}"]
        rows.append(f"| {name} | {pgp_side or 'none'} | {pgc_side} | " + " | ".join(cells) + " |")
    return rows


def mismatch_table(found, seeds=SEEDS):
    rows = ["| point | source output, mean, uA | sigma | PTAT branch, sigma | least start-up ratio (seed) "
            "| longest time within 0.16%, us (seed) |", "|---|---|---|---|---|---|"]
    for point in CONDITIONS:
        ops = {seed: found[("mc_op", point, seed)] for seed in seeds}
        source = np.array([op["iref_src_ua"] for op in ops.values()])
        ptat = np.array([op["ptat_ua"] for op in ops.values()])
        figures = {seed: start_figures(found[("mc_start", point, seed)], ops[seed], point[1]) for seed in seeds}
        least, ratio = least_ratio({seed: value["ratio"] for seed, value in figures.items()})
        slowest = max(figures, key=lambda seed: (figures[seed]["settle"], -seed))
        rows.append(f"| {point_name(point)} | {source.mean():.3f} | {100 * source.std(ddof=1) / source.mean():.2f}% | "
                    f"{100 * ptat.std(ddof=1) / ptat.mean():.2f}% | {ratio:.4f} ({least}) | "
                    f"{figures[slowest]['settle'] * 1e6:.2f} ({slowest}) |")
    return rows


def pd_table(found):
    rows = ["| point | VDD current with PD high, nA |", "|---|---|"]
    for point in PD_POINTS:
        rows.append(f"| {point_name(point)} | {found[('pd', point)]['idd_na']:.3f} |")
    return rows


def fault_table(found):
    rows = ["| point | I_ref operating value of the drawn reference, uA | I_ref at the end of the window, uA "
            "| ratio |", "|---|---|---|---|"]
    for point in CONDITIONS:
        op = found[("op", point)]
        figures = start_figures(found[("fault", point)], op, point[1])
        rows.append(f"| {point_name(point)} | {op['iref_src_ua']:.3f} | {figures['end'] * 1e6:.3g} | "
                    f"{figures['ratio']:.2g} |")
    return rows


def tables(found):
    quiet = [quiet_problem(start_figures(found[("start", "steady", point)], found[("op", point)], point[1]))
             for point in CONDITIONS]
    problems = [problem for problem in quiet if problem]
    if problems:
        raise StudyError(problems[0])
    sections = [("Devices", device_table), ("Outputs", output_table), ("Hand check", hand_table),
                ("Operating points", point_table), ("Headroom", headroom_table),
                ("Temperature drift", drift_table), ("Start-up and wake", start_table),
                ("Start-up at ff and at the crossings", partial(start_table, cases=OTHER_CASES,
                                                                 conditions=OTHER_CONDITIONS)),
                ("Decoupling", decoupling_table), ("Mismatch", mismatch_table), ("Power-down current", pd_table),
                ("Start-up device removed", fault_table)]
    lines = [f"Written by `make reference-study` on commit {commit(DOC)}.", ""]
    for title, table in sections:
        lines += [f"### {title}", "", *table(found), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m outrig.study.reference",
                                     description="Operating points, drift, start-up, decoupling and power-down "
                                                 "of the reference")
    parser.add_argument("--write", action="store_true", help=f"rewrite the tables of {DOC.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        found = study()
        block = tables(found)
    except (StudyError, NgspiceError) as error:
        print(f"reference study: {error}", file=sys.stderr)
        return 1
    publish(block, DOC, BEGIN, END, args.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
