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
from outrig.hand.wake import ALLOTTED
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
FAULT_PATCH = ROOT / "tests/faults/startup_removed.patch"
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
LINE = ALLOTTED["reference"] + ALLOTTED["bias"]  # s, the reference's share of the wake-up budget
QUIET_SHARE = 0.1  # of the tightest band, the most a run with no event may move
PD_EDGE = (1e-6, 10e-9)  # s, PD starts to fall, and its fall time
RAMPS = {"ramp_1us": 1e-6, "ramp_100us": 100e-6}  # s, VDD from 0 to 3.3 V
ZERO = "v(xref.pgp)={vdd} v(xref.g6)=0"
PINS = tuple(output.pin for output in hand.OUTPUTS)
POLARITY = {output.pin: output.polarity for output in hand.OUTPUTS}

# Name, MiM sides on the PTAT, V_BE/R and sink lines in um (0 for none), and units a line in the sum branch
DECOUPLING = (("drawn", 0, 10, 0, 1), ("PTAT line 5 x 5", 5, 10, 0, 1), ("PTAT line 10 x 10", 10, 10, 0, 1),
              ("V_BE/R line 15 x 15", 0, 15, 0, 1), ("V_BE/R line 20 x 20", 0, 20, 0, 1),
              ("sink line 5 x 5", 0, 10, 5, 1), ("sink line 10 x 10", 0, 10, 10, 1),
              ("sink line 20 x 20", 0, 10, 20, 1), ("sum branch doubled", 0, 10, 0, 2))
DECOUPLING_POINTS = (("ss", -40), ("ss", 125), ("ff_rhigh", -40))
KICK_VARIANTS = ("drawn", "sink line 5 x 5", "sink line 20 x 20")
KICKED = "ISRV_N"
KICK = (1e-6, 20e-9, 1.0, 5e-6)  # s, V: the step's start, its fall, the drain's drop and the window after it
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
    """Control lines that print V_DS less V_DSsat of the first unit of every biased device, the current of
    every MOS part's first unit, the sink line's unit capacitance and transconductances, R1, R2 and the two
    branch currents."""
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
    diode = f"@m.xref.xmnr_c0u0.m{parts['MNR'].model}"
    kicked = f"@m.xref.xmo_{KICKED.lower()}_c0u0.m{parts['MO_' + KICKED].model}"
    lines += [f"let cgg_line_unit = {diode}[cgg] * 1e15", f"let gm_diode_unit = {diode}[gm] * 1e6",
              f"let cov_kicked_unit = {kicked}[cgdo] * 1e15", f"let gm_kicked_unit = {kicked}[gm] * 1e6",
              'echo "cgg_line_unit_ff = $&cgg_line_unit"', 'echo "gm_diode_unit_us = $&gm_diode_unit"',
              'echo "cov_kicked_unit_ff = $&cov_kicked_unit"', 'echo "gm_kicked_unit_us = $&gm_kicked_unit"']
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


def record(text, folder, t0):
    """Run a start-up deck and read every output's current and VDD from its record."""
    run_deck(text, outputs=("ref_start.txt",), keep=folder, timeout=600)
    try:
        rows = startup.read_waveform(Path(folder) / "ref_start.txt", len(PINS) + 1)
    except startup.StartupError as error:
        raise StudyError(f"{folder}: {error}") from None
    return {"time": rows[:, 0], "outputs": {pin: rows[:, column] for column, pin in enumerate(PINS, 1)},
            "vdd": rows[:, -1], "t0": t0}


def run_start(case, corner, temperature, folder, cell=NETLIST, seed=None):
    lines, t0, stop = start_case(case)
    text = study_deck(START_DECK, corner, temperature, [netlist(cell)], LOADS, seed=seed)
    text = fill(text, "* CASE", lines)
    text = fill(text, "* TRAN", f"tran {STEP:g} {stop:g} 0 {STEP:g}")
    return record(text, folder, t0)


def kick_deck(corner, temperature, cell=NETLIST):
    """The start-up deck of the steady reference, with the far end of one sink output dropping by a step."""
    start, fall, drop, window = KICK
    far = LOADS["sink_load"]
    step = (f"v{KICKED.lower()} {KICKED.lower()} 0 pwl(0 {far:g} {start:g} {far:g} {start + fall:g} "
            f"{far - drop:g})")
    lines, _, _ = start_case("steady")
    text = study_deck(START_DECK, corner, temperature, [netlist(cell)], LOADS)
    text = fill(text, f"v{KICKED.lower()} {KICKED.lower()} 0 {{sink_load}}", step)
    text = fill(text, "* CASE", lines)
    return fill(text, "* TRAN", f"tran {STEP:g} {start + window:g} 0 {STEP:g}")


def run_kick(corner, temperature, folder, cell=NETLIST):
    return record(kick_deck(corner, temperature, cell), folder, KICK[0])


def mim_line(name, net, rail, side):
    return f"{name} {net} {rail} {CAPACITOR} W={side:g} L={side:g} MF=1 m=1\n"


def decoupled(text, pgp_side, pgc_side, nref_side=0, sum_units=1):
    """The netlist with the V_BE/R line's MiM resized, a MiM of the given side added on the PTAT line (to
    VDD) and on the sink line (to VSS), and the sum branch widened to sum_units units a line with its diode
    in step."""
    line = re.compile(r"^(XCPC_c0u0 .*\bW=)\S+( L=)\S+", re.MULTILINE)
    text, count = line.subn(rf"\g<1>{pgc_side:g}\g<2>{pgc_side:g}", text)
    if count != 1:
        raise StudyError("the netlist holds no single XCPC_c0u0")
    added = ""
    if pgp_side:
        added += mim_line("XCP_c0u0", "pgp", "VDD", pgp_side)
    if nref_side:
        added += mim_line("XCN_c0u0", "nref", "VSS", nref_side)
    if sum_units != 1:
        parts = {part.name: part for part in hand.PARTS}
        for name in ("MSP", "MSC", "MNR"):
            added += more_units(text, name, parts[name].count * sum_units)
    if added:
        text, count = re.subn(r"^\.ends\b", lambda match: added + match.group(0), text, flags=re.MULTILINE)
        if count != 1:
            raise StudyError("the netlist holds no single .ends")
    return text


def more_units(text, name, total):
    """Lines that copy the first unit of a device until it has total columns."""
    columns = re.findall(rf"^X{name}_c(\d+)u0 (.*)$", text, flags=re.MULTILINE)
    if not columns or [int(column) for column, _ in columns] != list(range(len(columns))):
        raise StudyError(f"the netlist holds no columns c0, c1 ... of {name}")
    if total < len(columns):
        raise StudyError(f"{name} has {len(columns)} columns, more than {total}")
    return "".join(f"X{name}_c{column}u0 {columns[0][1]}\n" for column in range(len(columns), total))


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
    for index, (name, *sides) in enumerate(DECOUPLING):
        tag = "_".join(str(value) for value in sides)
        variant = runs / "decoupling" / f"variant_{tag}.spice"
        variant.parent.mkdir(parents=True, exist_ok=True)
        variant.write_text(decoupled(base, *sides))
        # the drawn reference's pd runs are those of the start-up table
        if index:
            jobs += [(("decoupling", name, point),
                      partial(run_start, "pd", *point, runs / f"decoupling_{tag}_{point[0]}_{point[1]}", variant))
                     for point in DECOUPLING_POINTS]
        if name in KICK_VARIANTS:
            jobs += [(("kick", name, point), partial(run_kick, *point, runs / f"kick_{tag}_{point[0]}_{point[1]}",
                                                     variant)) for point in CONDITIONS]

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


def hand_outputs(op, temperature):
    """Each output's current by hand, uA, by pin."""
    ptat, vbe, source = hand_values(op, temperature)
    sink = hand.sink_current(ptat, vbe)
    return {pin: source if POLARITY[pin] == "source" else sink for pin in PINS}


def kick_by_hand(op, parts=None):
    """A step on the kicked output's drain by hand: the other sink outputs' excursion, the sink line's time
    constant in s, and the recovery within the tightest band in s."""
    parts = {part.name: part for part in (hand.all_parts() if parts is None else parts)}
    capacitance = hand.sink_line_units(parts.values()) * op["cgg_line_unit_ff"] * 1e-15
    tau = capacitance / (parts["MNR"].units * op["gm_diode_unit_us"] * 1e-6)
    overlap = parts["MO_" + KICKED].units * op["cov_kicked_unit_ff"] * 1e-15
    step = hand.line_step(KICK[2], overlap, capacitance, op["gm_kicked_unit_us"] / op[f"id_mo_{KICKED.lower()}_ua"])
    return step, tau, hand.recovery_time(step, BIAS_BAND, tau)


def least_ratio(ratios):
    try:
        return startup.worst(ratios)
    except startup.StartupError as error:
        raise StudyError(str(error)) from None


def longest(times):
    try:
        return startup.slowest(times)
    except startup.StartupError as error:
        raise StudyError(str(error)) from None


def wave_of(run, pin):
    wave = run["outputs"].get(pin)
    if wave is None:
        raise StudyError(f"the record holds no current of {pin}")
    return wave


def output_figures(run, op, temperature, window=WINDOW):
    """End ratio, settling times to the three bands, peak and largest excursion of each output, by pin,
    each against the output's own operating value."""
    by_hand = hand_outputs(op, temperature)
    time, t0 = run["time"], run["t0"]
    after = time >= t0
    found = {}
    for pin in PINS:
        wave, operating = wave_of(run, pin), op[f"out_{pin.lower()}_ua"] * 1e-6
        try:
            end = float(np.interp(t0 + window, time, wave))
            ratio = startup.startup_ratio(end, operating, by_hand[pin] * 1e-6)
            settle = {band: startup.settle_time(time, wave, operating, band, t0, window)
                      for band in (UP_BAND, BAND, BIAS_BAND)}
        except startup.StartupError as error:
            raise StudyError(f"{pin}: {error}") from None
        found[pin] = {"end": end, "ratio": ratio, "up": settle[UP_BAND], "settle": settle[BAND],
                      "bias_settle": settle[BIAS_BAND], "peak": float(wave[after].max() / operating),
                      "moved": float(np.abs(wave[after] - operating).max() / operating)}
    return found


def start_figures(run, op, temperature):
    """The figures of one start-up run over every output: the least end ratio, the longest settling times
    with the output that settles last to the tightest band, and the largest peak and excursion."""
    found = output_figures(run, op, temperature)
    least, ratio = least_ratio({pin: figures["ratio"] for pin, figures in found.items()})
    times = {band: longest({pin: figures[band] for pin, figures in found.items()})
             for band in ("up", "settle", "bias_settle")}
    return {"ratio": ratio, "least": least, "top_ratio": max(figures["ratio"] for figures in found.values()),
            "up": times["up"][1], "settle": times["settle"][1], "bias_settle": times["bias_settle"][1],
            "slowest": times["bias_settle"][0], "peak": max(figures["peak"] for figures in found.values()),
            "moved": max(figures["moved"] for figures in found.values())}


def kick_figures(run, op, temperature):
    """Largest excursion and settling time to the tightest band of the sink outputs that share the kicked
    output's gate line, after the step."""
    found = output_figures(run, op, temperature, KICK[3])
    others = {pin: figures for pin, figures in found.items() if POLARITY[pin] == "sink" and pin != KICKED}
    slowest, settle = longest({pin: figures["bias_settle"] for pin, figures in others.items()})
    return {"moved": max(figures["moved"] for figures in others.values()), "settle": settle, "slowest": slowest}


def quiet_problem(figures):
    """A run with no event must stay within a tenth of the tightest band of its operating value."""
    if figures["moved"] > QUIET_SHARE * BIAS_BAND:
        return (f"the run with no event moved by {100 * figures['moved']:.4f}% of an output, more than "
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
    kick = kick_figures(found[("kick", "drawn", ("tt", 27))], op, 27)
    step, _, recovery = kick_by_hand(op)
    rows = ["| figure at tt, 27 C | by hand | simulated | error |", "|---|---|---|---|"]
    for name, by_hand, simulated in (("PTAT branch, V_T ln 8 / R1, uA", ptat, op["ptat_ua"]),
                                     ("V_BE/R branch, V_EB / R2, uA", vbe, op["vbe_ua"]),
                                     ("source output, uA", output, op["iref_src_ua"]),
                                     (f"excursion of the other sink outputs for a {KICK[2]:g} V step on {KICKED}, %",
                                      100 * step, 100 * kick["moved"]),
                                     ("its recovery within 0.071%, us", recovery * 1e6, kick["settle"] * 1e6)):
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


def worst_start(found, cases=CASES, conditions=CONDITIONS):
    """The case and point of the least end-of-window ratio over every output, with the ratio."""
    return least_ratio({(case, point): start_figures(found[("start", case, point)], found[("op", point)],
                                                     point[1])["ratio"]
                        for case in cases for point in conditions})


def slowest_start(found, cases=CASES, conditions=CONDITIONS):
    """(case, point, output) of the longest time to the tightest band over every output, with the time."""
    times = {}
    for case in cases:
        for point in conditions:
            figures = start_figures(found[("start", case, point)], found[("op", point)], point[1])
            times[(case, point, figures["slowest"])] = figures["bias_settle"]
    return longest(times)


def last_output(figures):
    """The output that settles last to the tightest band, or none where every output stays in it."""
    return figures["slowest"] if figures["bias_settle"] else "none"


def start_table(found, cases=CASES, conditions=CONDITIONS):
    rows = ["| case | point | source output, uA | sink output, uA | least end of window over its value "
            "| within 10%, us | within 0.16%, us | within 0.071%, us | last output within 0.071% "
            "| largest peak over the value |", "|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        for point in conditions:
            op = found[("op", point)]
            figures = start_figures(found[("start", case, point)], op, point[1])
            rows.append(f"| {case} | {point_name(point)} | {op['iref_src_ua']:.3f} | {op['iref_snk_ua']:.3f} | "
                        f"{figures['ratio']:.4f} | {figures['up'] * 1e6:.2f} | {figures['settle'] * 1e6:.2f} | "
                        f"{figures['bias_settle'] * 1e6:.2f} | {last_output(figures)} | "
                        f"{figures['peak']:.2f} |")
    (case, point), ratio = worst_start(found, cases, conditions)
    (late_case, late_point, output), late = slowest_start(found, cases, conditions)
    rows += ["", f"The least ratio is {ratio:.4f}, case {case} at {point_name(point)}, against the startup row's "
                 f"{startup.RATIO_MIN:g} ({'met' if startup.passes(ratio) else 'missed'}). The last output to "
                 f"settle within 0.071% is {output}, case {late_case} at {point_name(late_point)}, in "
                 f"{late * 1e6:.2f} us, against the {LINE * 1e6:g} us of the budget's first two lines "
                 f"({'met' if late <= LINE else 'missed'})."]
    return rows


def decoupling_table(found):
    rows = ["| variant | PTAT line MiM, um | V_BE/R line MiM, um | sink line MiM, um | sum branch, units a line | "
            + " | ".join(f"within 0.16% at {point_name(point)}, us | within 0.071%, us (last output)"
                         for point in DECOUPLING_POINTS)
            + " |", "|---|---|---|---|---|" + "---|---|" * len(DECOUPLING_POINTS)]
    for index, (name, pgp_side, pgc_side, nref_side, sum_units) in enumerate(DECOUPLING):
        cells = []
        for point in DECOUPLING_POINTS:
            run = found[("decoupling", name, point)] if index else found[("start", "pd", point)]
            figures = start_figures(run, found[("op", point)], point[1])
            cells += [f"{figures['settle'] * 1e6:.2f}", f"{figures['bias_settle'] * 1e6:.2f} ({last_output(figures)})"]
        sides = [f"{side} x {side}" if side else "none" for side in (pgp_side, pgc_side, nref_side)]
        rows.append(f"| {name} | " + " | ".join(sides) + f" | {sum_units} | " + " | ".join(cells) + " |")
    return rows


def kick_table(found):
    rows = ["| variant | sink line MiM, um | "
            + " | ".join(f"largest excursion at {point_name(point)} | within 0.071%, us" for point in CONDITIONS)
            + " |", "|---|---|" + "---|---|" * len(CONDITIONS)]
    sides = {name: nref_side for name, _, _, nref_side, _ in DECOUPLING}
    for name in KICK_VARIANTS:
        cells = []
        for point in CONDITIONS:
            figures = kick_figures(found[("kick", name, point)], found[("op", point)], point[1])
            cells += [f"{100 * figures['moved']:.2f}%", f"{figures['settle'] * 1e6:.2f}"]
        side = f"{sides[name]} x {sides[name]}" if sides[name] else "none"
        rows.append(f"| {name} | {side} | " + " | ".join(cells) + " |")
    return rows


def mismatch_table(found, seeds=SEEDS):
    rows = ["| point | source output, mean, uA | sigma | sink output, mean, uA | sigma | PTAT branch, sigma "
            "| least start-up ratio (seed) | longest time within 0.16%, us (seed) "
            "| longest time within 0.071%, us (seed, output) |", "|---|---|---|---|---|---|---|---|---|"]
    for point in CONDITIONS:
        ops = {seed: found[("mc_op", point, seed)] for seed in seeds}
        source = np.array([op["iref_src_ua"] for op in ops.values()])
        sink = np.array([op["iref_snk_ua"] for op in ops.values()])
        ptat = np.array([op["ptat_ua"] for op in ops.values()])
        figures = {seed: start_figures(found[("mc_start", point, seed)], ops[seed], point[1]) for seed in seeds}
        least, ratio = least_ratio({seed: value["ratio"] for seed, value in figures.items()})
        slow_seed, slow = longest({seed: value["settle"] for seed, value in figures.items()})
        last_seed, last = longest({seed: value["bias_settle"] for seed, value in figures.items()})
        rows.append(f"| {point_name(point)} | {source.mean():.3f} | {100 * source.std(ddof=1) / source.mean():.2f}% | "
                    f"{sink.mean():.3f} | {100 * sink.std(ddof=1) / sink.mean():.2f}% | "
                    f"{100 * ptat.std(ddof=1) / ptat.mean():.2f}% | {ratio:.4f} ({least}) | "
                    f"{slow * 1e6:.2f} ({slow_seed}) | {last * 1e6:.2f} ({last_seed}, "
                    f"{figures[last_seed]['slowest']}) |")
    return rows


def pd_table(found):
    rows = ["| point | VDD current with PD high, nA |", "|---|---|"]
    for point in PD_POINTS:
        rows.append(f"| {point_name(point)} | {found[('pd', point)]['idd_na']:.3f} |")
    return rows


def fault_table(found):
    rows = ["| point | source output of the drawn reference, uA | least output at the end of the window "
            "over its value (output) | greatest |", "|---|---|---|---|"]
    for point in CONDITIONS:
        op = found[("op", point)]
        figures = start_figures(found[("fault", point)], op, point[1])
        rows.append(f"| {point_name(point)} | {op['iref_src_ua']:.3f} | {figures['ratio']:.2g} ({figures['least']}) | "
                    f"{figures['top_ratio']:.2g} |")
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
                ("Decoupling", decoupling_table), ("A step on a sink output", kick_table),
                ("Mismatch", mismatch_table), ("Power-down current", pd_table),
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
