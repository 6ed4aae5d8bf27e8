import argparse
import math
import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

from outrig.hand import sizing, wake
from outrig.kit import MODELS
from outrig.measure import harm, montecarlo
from outrig.measure.ngspice import NgspiceError, parse_figures, read_wrdata, result_of, run_deck, run_process, \
    run_together
from outrig.study import pair, rails, vertex
from outrig.study.decks import ROOT, StudyError, crossing_points, points, publish, study_deck
from outrig.xschem.netlist import logical_lines

DOC = pair.DOC
RUNS = ROOT / "build/study/mismatch"
VM_WRAPPER = ROOT / "benches/study/vm_wrapper.spice"
VM_DECK = ROOT / "benches/study/vm_harm.sp"
SUPPLY_DECK = ROOT / "benches/study/supply_op.sp"
AC_DECK = ROOT / "benches/study/out_ac.sp"
SEED_CONFIG = ROOT / "tests/cases/pair_mc/squarer.toml"
BEGIN = "<!-- begin mismatch: written by python -m outrig.study.mismatch --write -->"
END = "<!-- end mismatch -->"

BUDGET = 2.3  # mV, sigma(D) for -20 dBc in 90% of runs (Outrig architecture, section Why the block is balanced)
CHOICE = 1.6  # mV, two thirds of BUDGET, the rest left to the layout
CHECK_POINT = ("tt", 27)
VM_POINTS = (("tt", 27), ("ff", -40), ("ff_rhigh", -40))  # ff at -40 C gives M4 its least overdrive
WAKE_POINTS = (("ss", -40), ("ss", 125))
WIDENING = 1.2  # M4 unit width of the fault, times the drawn one
VCM_STEP = 0.03  # V, either way, for V00 per VCM
VM_STEP = 0.01  # V, either way, for V00 per VM
CURRENT_STEP = 0.01  # I_ref raised by 1% for V00 per share of bias current
RUN_BUDGET = 6.0  # s, the harm bench's average time a run (Outrig architecture, section Budgets)
TIMEOUT = 300  # s, one ngspice run
SEED_SAMPLES = 3  # seeds that signoff sim and the study decks both run
LOAD = 1e-12  # F on OUT in every bench
VDD = 3.3  # V, the supply of every study deck

# Stand-ins for outrig_squarer, each with the drawn or derived pair and the wrapper that feeds it
CONFIGURATIONS = {
    "pair_2": "balanced pair, 2 + 2 columns (as drawn)",
    "pair_1": "balanced pair, 1 + 1 columns",
    "core": "single core, 2 columns, VCM at its own null",
}


# NETLISTS

def instance_lines(text):
    """Logical lines of a netlist with the index of the physical line each starts on."""
    starts = [number for number, line in enumerate(text.splitlines()) if not line.startswith("+") or number == 0]
    return list(zip(starts, logical_lines(text)))


def drop_columns(text, kept):
    """The netlist without the unit instances of columns at or past kept[role], kept as role -> columns."""
    pattern = re.compile(r"^X(M\d|MSW)_c(\d+)u\d+\s", re.IGNORECASE)
    lines = text.splitlines()
    removed = set()
    found = {role: set() for role in kept}
    for start, line in instance_lines(text):
        match = pattern.match(line)
        if not match or match.group(1).upper() not in kept:
            continue
        role, column = match.group(1).upper(), int(match.group(2))
        found[role].add(column)
        if column >= kept[role]:
            removed.add(start)
            following = start + 1
            while following < len(lines) and lines[following].startswith("+"):
                removed.add(following)
                following += 1
    for role, columns in found.items():
        if kept[role] < 1 or kept[role] > len(columns):
            raise StudyError(f"{role} has {len(columns)} columns, and {kept[role]} cannot be kept")
    return "\n".join(line for number, line in enumerate(lines) if number not in removed) + "\n"


def lengthened_load(text, units):
    """The pair netlist with R_L redrawn as units res_high_po units in series from VDD to OUT."""
    pattern = re.compile(r"^(XRL_u)\d+\s+\S+\s+\S+\s+(\S+\s+\S+.*)$", re.IGNORECASE)
    lines = text.splitlines()
    chain = [number for number, line in enumerate(lines) if pattern.match(line)]
    if not chain or chain != list(range(chain[0], chain[0] + len(chain))):
        raise StudyError("the pair netlist holds no single run of R_L units")
    prefix, rest = pattern.match(lines[chain[0]]).groups()
    nodes = ["VDD"] + [f"rl_s{step}" for step in range(1, units)] + ["OUT"]
    drawn = [f"{prefix}{step} {nodes[step + 1]} {nodes[step]} {rest}" for step in range(units)]
    return "\n".join(lines[:chain[0]] + drawn + lines[chain[-1] + 1:]) + "\n"


def narrowed_pair(text, columns, drawn_columns):
    """The drawn pair with columns nMOS columns a core, M3 and the switch MSW keeping their ratio to them, and
    R_L scaled to keep k. The pull-downs stay, one unit each."""
    if drawn_columns % columns:
        raise StudyError(f"{columns} columns do not divide the drawn {drawn_columns}")
    ratio = drawn_columns // columns
    kept = {"M1": columns, "M2": columns, "M4": columns, "M5": columns}
    for role in ("M3", "MSW"):
        drawn = count_columns(text, role)
        if drawn % ratio:
            raise StudyError(f"{role} has {drawn} columns, which {ratio} does not divide")
        kept[role] = drawn // ratio
    return lengthened_load(drop_columns(text, kept), count_load_units(text) * ratio)


def count_columns(text, role):
    pattern = re.compile(rf"^X{role}_c(\d+)u\d+\s", re.IGNORECASE)
    return len({int(match.group(1)) for line in logical_lines(text) if (match := pattern.match(line))})


def count_load_units(text):
    return sum(1 for line in logical_lines(text) if re.match(r"^XRL_u\d+\s", line, re.IGNORECASE))


def core_block(text):
    """The outrig_squarer_core subcircuit of a netlist, from its .subckt line to its .ends line."""
    found = re.findall(r"(?ims)^\.subckt\s+outrig_squarer_core\s.*?^\.ends\b[^\n]*", text)
    if len(found) != 1:
        raise StudyError("the netlist holds no single outrig_squarer_core block")
    return found[0]


def widened_m4(text, scale, core_a_only):
    """M4 units of the core given scale times their width, in core A alone or in both cores.

    For core A alone the core's block is copied as outrig_squarer_core_a just after it, and xa takes
    the copy, so core B keeps the drawn subcircuit."""
    core = core_block(text)
    widths = re.compile(r"^(XM4_c\d+u\d+\s.*?\bW=)([0-9.]+)", re.IGNORECASE | re.MULTILINE)
    wide, count = widths.subn(lambda match: f"{match.group(1)}{float(match.group(2)) * scale:g}", core)
    if count == 0:
        raise StudyError("the core holds no M4 unit")
    if not core_a_only:
        return text.replace(core, wide)
    wide = re.sub(r"(?i)^\.subckt\s+outrig_squarer_core\s", ".subckt outrig_squarer_core_a ", wide)
    wide = re.sub(r"(?im)^\.ends\b.*$", ".ends outrig_squarer_core_a", wide)
    text, count = re.subn(r"(?im)^(xa\s.*\s)outrig_squarer_core\s*$", r"\1outrig_squarer_core_a", text)
    if count != 1:
        raise StudyError("the pair netlist holds no single instance xa of outrig_squarer_core")
    return text.replace(core, core + "\n\n" + wide)


def gate_area(text):
    """um2, W times L of every MOS unit in the text."""
    area = 0.0
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("XM"):
            continue
        models = [token for token in tokens if token in MODELS.values()]
        values = dict(token.split("=", 1) for token in tokens if re.match(r"^[WL]=[0-9.]+$", token))
        if len(models) != 1 or set(values) != {"W", "L"}:
            raise StudyError(f"cannot read the size of {tokens[0]}")
        area += float(values["W"]) * float(values["L"])
    return area


def write_cells(folder, pair_text):
    """The netlist of each stand-in's pair under folder, by name."""
    folder.mkdir(parents=True, exist_ok=True)
    drawn = count_columns(pair_text, "M1")
    texts = {"pair_2": pair_text, "pair_1": narrowed_pair(pair_text, 1, drawn),
             "m4a_wide": widened_m4(pair_text, WIDENING, True), "m4_wide": widened_m4(pair_text, WIDENING, False)}
    paths = {}
    for name, text in texts.items():
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text(text)
    return paths


# RUNS

def run_keyed(jobs):
    """Run (key, call) pairs together; return key -> result, raising the first failure."""
    keys = [key for key, _ in jobs]
    return {key: result_of(outcome) for key, outcome in zip(keys, run_together([call for _, call in jobs]))}


def nested(results):
    """(group, member) -> result as group -> {member: result}."""
    found = {}
    for (*group, member), result in results.items():
        found.setdefault(group[0] if len(group) == 1 else tuple(group), {})[member] = result
    return found


def stand_in(name, cells, level):
    """Cells, parameters and wrapper of a stand-in at a point with its VM and input level."""
    vm = level["vm"]
    if name == "core":
        return ([pair.netlist(pair.CORE), sizing.NETLIST, pair.CORE_WRAPPER],
                {"vm_study": f"{vm:.6f}", "vcm_study": f"{level['null']:.6f}"}, "study_core_wrapper")
    return [cells[name], pair.PAIR_WRAPPER], pair.pair_params(vm, level["level"]), "study_pair_wrapper"


def run_levels(runs, selected):
    """VM, the a1 = a2 level and one core's null at each point."""
    found = run_keyed([(point, partial(pair.run_balance, *point, runs / f"{point[0]}_{point[1]}" / "balance"))
                       for point in selected])
    curves = run_keyed([(point, partial(vertex.run_dc, *point, found[point]["vm"], found[point]["vertex"],
                                        runs / f"{point[0]}_{point[1]}" / "core_dc")) for point in selected])
    for point, curve in curves.items():
        found[point]["null"] = vertex.levels(*curve)["null"]
    return found


def monte_carlo(runs, cells, levels, names, selected, seeds=montecarlo.SEEDS):
    """The harm bench on every stand-in at every point, without mismatch and at each seed."""
    jobs = []
    for name in names:
        for point in selected:
            corner, temperature = point
            files, params, wrapper = stand_in(name, cells, levels[point])
            for seed in (None, *seeds):
                folder = runs / f"{corner}_{temperature}" / name / ("nominal" if seed is None else f"seed_{seed}")
                jobs.append(((name, point, seed), partial(pair.run_bench, "harm", corner, temperature, folder, files,
                                                          params, wrapper, seed)))
    return nested(run_keyed(jobs))


def summaries(found, seeds=montecarlo.SEEDS):
    try:
        return {key: montecarlo.reduce([(seed, runs[seed]) for seed in seeds], seeds)
                for key, runs in found.items()}
    except montecarlo.MonteCarloError as error:
        raise StudyError(str(error)) from None


def run_supply(runs, cells, levels, name):
    corner, temperature = CHECK_POINT
    files, params, wrapper = stand_in(name, cells, levels[CHECK_POINT])
    deck = study_deck(SUPPLY_DECK, corner, temperature, files, params, {"outrig_squarer": wrapper})
    log, _ = run_deck(deck, keep=runs / f"{corner}_{temperature}" / name / "supply", timeout=TIMEOUT)
    return single_figures(log, "supply")


def single_figures(log, deck):
    figures = parse_figures(log)
    if any(len(values) != 1 for values in figures.values()):
        raise StudyError(f"the {deck} deck printed a figure twice")
    return {name: values[0] for name, values in figures.items()}


# VM FOLLOWERS

def vm_terms(path):
    """fin and 2fin terms of VM and of each core's M4 source current, and of the two currents' sum."""
    rows = np.asarray(read_wrdata(path, 10, StudyError))
    instants = rows[:, 0]
    stop = instants[-1]
    start = stop - harm.CYCLES / harm.FIN
    points = harm.CYCLES * harm.POINTS_PER_CYCLE
    interval = (stop - start) / points
    try:
        series = {name: harm.resample(instants, rows[:, column], start, stop, points)
                  for name, column in (("vi", 1), ("vma", 3), ("vmb", 5), ("ima", 7), ("imb", 9))}
        series["isum"] = series["ima"] + series["imb"]
        return {f"{name}_{harmonic}": abs(harm.term(series[name], interval, harm.FIN, harmonic))
                for name in ("vma", "vmb", "ima", "imb", "isum") for harmonic in (1, 2)}
    except harm.HarmError as error:
        raise StudyError(f"{path}: {error}") from None


def run_vm(scheme, corner, temperature, level, folder, seed=None):
    cells = [pair.netlist(pair.CORE), sizing.NETLIST, VM_WRAPPER]
    deck = study_deck(VM_DECK, corner, temperature, cells, {"vcm_study": f"{level:.6f}"},
                      {"outrig_squarer": f"study_vm_{scheme}"}, seed)
    log, _ = run_deck(deck, outputs=(harm.RECORD, "vm.txt"), keep=folder, timeout=TIMEOUT)
    try:
        figures = harm.measure(Path(folder) / harm.RECORD)
    except harm.HarmError as error:
        raise StudyError(f"{folder}: {error}") from None
    if seed is None:
        figures.update(single_figures(log, "vm harm"))
        figures.update(vm_terms(Path(folder) / "vm.txt"))
    return figures


def vm_study(runs, levels):
    jobs = []
    for scheme in ("shared", "split"):
        for point in VM_POINTS:
            corner, temperature = point
            folder = runs / f"{corner}_{temperature}" / f"vm_{scheme}"
            seeds = (None, *montecarlo.SEEDS) if point == CHECK_POINT else (None,)
            for seed in seeds:
                jobs.append(((scheme, point, seed), partial(run_vm, scheme, corner, temperature, levels[point]["level"],
                                                            folder / ("nominal" if seed is None else f"seed_{seed}"),
                                                            seed)))
    return nested(run_keyed(jobs))


# FAULTS

def fault_runs(runs, cells, levels, selected):
    """Square and harm on the pair with M4 widened in core A and in both cores, at the drawn levels."""
    jobs = []
    for name in ("m4a_wide", "m4_wide"):
        for point in selected:
            corner, temperature = point
            _, params, wrapper = stand_in("pair_2", cells, levels[point])
            files = [cells[name], pair.PAIR_WRAPPER]
            for bench in ("square", "harm"):
                folder = runs / f"{corner}_{temperature}" / name / bench
                jobs.append(((name, point, bench), partial(pair.run_bench, bench, corner, temperature, folder, files,
                                                           params, wrapper)))
    return nested(run_keyed(jobs))


# WAKE-UP INPUTS

def read_impedance(path):
    """Frequency and |Z| of OUT from the wrdata file of the out ac deck."""
    rows = np.asarray(read_wrdata(path, 2, StudyError))
    return rows[:, 0], rows[:, 1]


def corner_frequency(frequency, impedance):
    """The first frequency at which |Z| falls to its low-frequency value over sqrt(2)."""
    target = impedance[0] / math.sqrt(2)
    below = np.flatnonzero(impedance <= target)
    if len(below) == 0 or below[0] == 0:
        raise StudyError("|Z| of OUT never falls by 3 dB in the sweep")
    index = below[0]
    fraction = (impedance[index - 1] - target) / (impedance[index - 1] - impedance[index])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def run_out_ac(corner, temperature, vm, level, folder):
    cells = [pair.netlist(pair.PAIR), pair.PAIR_WRAPPER]
    deck = study_deck(AC_DECK, corner, temperature, cells, pair.pair_params(vm, level),
                      {"outrig_squarer": "study_pair_wrapper"})
    run_deck(deck, outputs=("out_ac.txt",), keep=folder, timeout=TIMEOUT)
    frequency, impedance = read_impedance(Path(folder) / "out_ac.txt")
    return {"resistance": float(impedance[0]), "corner_hz": corner_frequency(frequency, impedance)}


def wake_runs(runs, levels):
    """At each wake point: V00 and k at the a1 = a2 level, V00 with VCM, VM and I_ref moved, OUT's pole."""
    jobs = []
    for point in WAKE_POINTS:
        corner, temperature = point
        vm, level = levels[point]["vm"], levels[point]["level"]
        folder = runs / f"{corner}_{temperature}" / "wake"
        cases = {"base": (vm, level), "vcm_low": (vm, level - VCM_STEP), "vcm_high": (vm, level + VCM_STEP),
                 "vm_low": (vm - VM_STEP, level), "vm_high": (vm + VM_STEP, level)}
        for name, (at_vm, at_level) in cases.items():
            jobs.append(((point, name), partial(pair.run_pair, "square", corner, temperature, at_vm, at_level,
                                                folder / name)))
        jobs.append(((point, "ac"), partial(run_out_ac, corner, temperature, vm, level, folder / "out_ac")))
        jobs.append(((point, "op"), partial(pair.run_op, corner, temperature, vm, level, folder / "op")))
        jobs.append(((point, "raised"), partial(pair.run_balance, corner, temperature, folder / "balance_raised",
                                                pair.CORE, 1 + CURRENT_STEP)))
    found = nested(run_keyed(jobs))

    # V00 with I_ref raised: the raised VM and a1 = a2 level, then the square bench
    jobs = [(point, partial(pair.run_pair, "square", point[0], point[1], found[point]["raised"]["vm"],
                            found[point]["raised"]["level"],
                            runs / f"{point[0]}_{point[1]}" / "wake" / "current_raised"))
            for point in WAKE_POINTS]
    for point, result in run_keyed(jobs).items():
        found[point]["current_raised"] = result
    return found


def wake_condition(point, runs, levels):
    base = runs["base"]
    drop = VDD - base["v00_v"]
    return wake.Condition(
        name=pair.point_name(point), gain=base["k"], drop=drop,
        per_vcm=(runs["vcm_high"]["v00_v"] - runs["vcm_low"]["v00_v"]) / (2 * VCM_STEP),
        per_vm=(runs["vm_high"]["v00_v"] - runs["vm_low"]["v00_v"]) / (2 * VM_STEP),
        vm=levels[point]["vm"], vcm=levels[point]["level"],
        tau_out=1 / (2 * math.pi * runs["ac"]["corner_hz"]), vdd=VDD)


# SEED CHECK

def seed_check(runs, cells, levels):
    """deff_mv of the first seeds from signoff sim and from the study decks, on one netlist at CHECK_POINT."""
    corner, temperature = CHECK_POINT
    vm, level = levels[CHECK_POINT]["vm"], levels[CHECK_POINT]["level"]
    folder = runs / "seed_check"
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "outrig_squarer_seed_check.spice"
    cell.write_text(rails.cell_netlist(level, vm, cells["pair_2"].read_text(), pair.PAIR_WRAPPER.read_text()))
    out = folder / "signoff"
    command = ["signoff", "sim", str(SEED_CONFIG.relative_to(ROOT)), "harm", "--schematic", "-D",
               f"cell={cell.resolve()}", "--corner", corner,
               "--at", f"temp={temperature}", "--samples", str(SEED_SAMPLES),
               "-j", str(len(os.sched_getaffinity(0))), "--out", str(out)]
    returncode, log = run_process("signoff", command, ROOT, TIMEOUT * SEED_SAMPLES, StudyError)
    (folder / "signoff.log").write_text(log)
    if returncode != 0:
        raise StudyError(f"signoff sim exited with code {returncode} on the seed check")
    seeds = tuple(range(1, SEED_SAMPLES + 1))
    folders = {seed: out / "spec" / "harm" / f"{corner}_temp_{float(temperature)}_sample_{seed}" for seed in seeds}
    try:
        signed = dict(montecarlo.read_folders(folders))
    except montecarlo.MonteCarloError as error:
        raise StudyError(f"seed check: {error}") from None
    files, params, wrapper = stand_in("pair_2", cells, levels[CHECK_POINT])
    ours = run_keyed([(seed, partial(pair.run_bench, "harm", corner, temperature, folder / f"study_seed_{seed}", files,
                                     params, wrapper, seed)) for seed in seeds])
    return {seed: (signed[seed]["deff_mv"], ours[seed]["deff_mv"]) for seed in seeds}


# STUDY

def study(runs=RUNS, selected=None):
    chosen = [point for point in points() if selected is None or point in selected]
    order = points() + crossing_points()
    needed = sorted(set(chosen) | {CHECK_POINT, *VM_POINTS, *WAKE_POINTS}, key=order.index)
    cells = write_cells(runs / "cells", pair.netlist(pair.PAIR).read_text())
    levels = run_levels(runs, needed)
    found = {"cells": cells, "levels": levels, "points": chosen}
    found["mc"] = monte_carlo(runs, cells, levels, CONFIGURATIONS, chosen)
    found["summaries"] = summaries(found["mc"])
    found["supply"] = {name: run_supply(runs, cells, levels, name) for name in CONFIGURATIONS}
    found["vm"] = vm_study(runs, levels)
    found["vm_summaries"] = summaries({key: runs for key, runs in found["vm"].items() if key[1] == CHECK_POINT})
    found["faults"] = fault_runs(runs, cells, levels, chosen)
    found["wake"] = wake_runs(runs, levels)
    found["seeds"] = seed_check(runs, cells, levels)
    return found


# TABLES

def core_area_of_text(text):
    """um2, gate area of one core's MOS units, from the outrig_squarer_core block of a netlist."""
    return gate_area(core_block(text))


def core_area(path):
    return core_area_of_text(Path(path).read_text())


def stand_in_size(name, cells):
    """(gate area of the cores, um2, R_L units) of a stand-in."""
    if name == "core":
        return core_area(pair.netlist(pair.CORE)), count_load_units(sizing.NETLIST.read_text())
    return 2 * core_area(cells[name]), count_load_units(cells[name].read_text())


def worst_point(found, name, selected, figure):
    """The point with the largest figure of a stand-in's summary, the first on a tie."""
    return max(selected, key=lambda point: (getattr(found[(name, point)], figure), -selected.index(point)))


def least_point(found, name, selected):
    return min(selected, key=lambda point: (found[(name, point)].passing, selected.index(point)))


def run_seconds(found):
    seconds = [run["seconds"] for runs in found.values() for run in runs.values()]
    return float(np.mean(seconds)), float(np.max(seconds)), len(seconds)


def mc_tables(found):
    names, selected, summary = list(CONFIGURATIONS), found["points"], found["summaries"]
    lines = ["| stand-in | gate area of the cores, um2 | R_L units | current at vi = 0, uA | at vi = +0.3 V, uA "
             "| largest sigma(D_eff), mV | where | worst lin_dbc | where, seed | least samples at -20 dBc | where |",
             "|" + "---|" * 11]
    for name in names:
        area, units = stand_in_size(name, found["cells"])
        supply = found["supply"][name]
        spread = worst_point(summary, name, selected, "sigma_deff_mv")
        worst = worst_point(summary, name, selected, "worst_dbc")
        least = least_point(summary, name, selected)
        lines.append(f"| {CONFIGURATIONS[name]} | {area:.0f} | {units} | {supply['idd_q_ua']:.2f} | "
                     f"{supply['idd_fs_ua']:.2f} | {summary[(name, spread)].sigma_deff_mv:.3f} | "
                     f"{pair.point_name(spread)} | {summary[(name, worst)].worst_dbc:.1f} | "
                     f"{pair.point_name(worst)}, {summary[(name, worst)].worst_seed} | "
                     f"{summary[(name, least)].passing} of {summary[(name, least)].samples} | "
                     f"{pair.point_name(least)} |")
    lines += ["", "| point | " + " | ".join(f"sigma, {short(name)}" for name in names) + " | "
              + " | ".join(f"worst lin_dbc, {short(name)}" for name in names) + " | "
              + " | ".join(f"at -20 dBc, {short(name)}" for name in names) + " |",
              "|" + "---|" * (1 + 3 * len(names))]
    for point in selected:
        cells = [f"{summary[(name, point)].sigma_deff_mv:.3f}" for name in names]
        cells += [f"{summary[(name, point)].worst_dbc:.1f}" for name in names]
        cells += [f"{summary[(name, point)].passing}" for name in names]
        lines.append(f"| {pair.point_name(point)} | " + " | ".join(cells) + " |")
    mean, largest, count = run_seconds(found["mc"])
    lines += ["", f"The harm bench took {mean:.2f} s a run on average and {largest:.2f} s at most over these "
                  f"{count} runs, against the {RUN_BUDGET:g} s average of the time budget."]
    return lines


def short(name):
    return {"pair_2": "2 + 2", "pair_1": "1 + 1", "core": "one core"}[name]


def choice_table(found):
    """Each pair stand-in against the choice rule and the rows it bears on."""
    selected, summary = found["points"], found["summaries"]
    lines = ["| figure | limit | " + " | ".join(f"{short(name)} | margin" for name in ("pair_2", "pair_1")) + " |",
             "|" + "---|" * 6]
    rows = []
    for name in ("pair_2", "pair_1"):
        spread = max(summary[(name, point)].sigma_deff_mv for point in selected)
        least = min(summary[(name, point)].share for point in selected)
        nominal = max(found["mc"][(name, point)][None]["lin_dbc"] for point in selected)
        area, _ = stand_in_size(name, found["cells"])
        current = found["supply"][name]["idd_fs_ua"]
        rows.append([(spread, CHOICE - spread, "{:.3f}"), (spread, BUDGET - spread, "{:.3f}"),
                     (least, least - montecarlo.SHARE, "{:.3f}"),
                     (nominal, -30.0 - nominal, "{:.1f}"), (current, None, "{:.2f}"), (area, None, "{:.0f}")])
    names = [("sigma(D_eff), worst point, against the choice, mV", f"{CHOICE:g}"),
             ("sigma(D_eff), worst point, against the budget, mV", f"{BUDGET:g}"),
             ("share of samples at -20 dBc, least point (linear_term_mc)", f"{montecarlo.SHARE:g} or more"),
             ("lin_dbc without mismatch, worst point (linear_term)", "-30"),
             ("pair current at vi = +0.3 V, tt, 27 C, uA (active_current)", "part of 54"),
             ("gate area of the cores, um2 (area)", "part of 20000")]
    for index, (figure, limit) in enumerate(names):
        cells = []
        for row in rows:
            value, margin, form = row[index]
            cells += [form.format(value), "" if margin is None else form.format(margin)]
        lines.append(f"| {figure} | {limit} | " + " | ".join(cells) + " |")
    return lines


def vm_table(found, hand):
    quiet = hand.quiescent[0]
    by_hand = 2 * quiet.m4 / quiet.overdrive4 * hand.split_m4 * pair.AMPLITUDE
    lines = ["| point | VM | VM, V | M4 current a core, uA | fin of M4A's current, uA | fin of M4B's, uA "
             "| fin of their sum, uA | sum over one, dB | fin on VM of core A, uV | 2fin on VM, uV "
             "| 2fin term of OUT, mV "
             "| lin_dbc |", "|" + "---|" * 12]
    for point in VM_POINTS:
        for scheme in ("shared", "split"):
            run = found["vm"][(scheme, point)][None]
            ratio = 20 * math.log10(max(run["isum_1"] / run["ima_1"], 1e-15))
            scheme_name = "one for both cores" if scheme == "shared" else "one a core"
            lines.append(f"| {pair.point_name(point)} | {scheme_name} | "
                         f"{run['vma_v']:.4f} | {run['im4a_a'] * 1e6:.3f} | {run['ima_1'] * 1e6:.4f} | "
                         f"{run['imb_1'] * 1e6:.4f} | {run['isum_1'] * 1e6:.2e} | {ratio:.0f} | "
                         f"{run['vma_1'] * 1e6:.2e} | {run['vma_2'] * 1e6:.1f} | {run['x2_mv']:.3f} | "
                         f"{run['lin_dbc']:.1f} |")
    lines += ["", f"By hand, M4's g_m (2 I / a) times n1's share of the input ({hand.split_m4:.3f}) times the "
                  f"{pair.AMPLITUDE:g} V peak gives a fin current of {by_hand * 1e6:.3f} uA a core at tt, 27 C.",
              "", f"| VM, {pair.point_name(CHECK_POINT)}, 40 seeds | sigma(D_eff), mV | worst lin_dbc | seed "
                  "| samples at -20 dBc |", "|---|---|---|---|---|"]
    for scheme in ("shared", "split"):
        summary = found["vm_summaries"][(scheme, CHECK_POINT)]
        lines.append(f"| {'one for both cores' if scheme == 'shared' else 'one a core'} | "
                     f"{summary.sigma_deff_mv:.3f} | {summary.worst_dbc:.1f} | {summary.worst_seed} | "
                     f"{summary.passing} of {summary.samples} |")
    return lines


def fault_table(found):
    lines = ["| point | M4A widened: lin_dbc | D_eff, mV | squaring error, % | M4 widened in both: lin_dbc "
             "| squaring error, % | 2fin term, mV | drawn: 2fin term, mV |", "|" + "---|" * 8]
    for point in found["points"]:
        one, both = found["faults"][("m4a_wide", point)], found["faults"][("m4_wide", point)]
        drawn = found["mc"][("pair_2", point)][None]
        deff = f"{one['harm']['deff_mv']:+.2f}" if "deff_mv" in one["harm"] else "none printed"
        lines.append(f"| {pair.point_name(point)} | {one['harm']['lin_dbc']:.1f} | {deff} | "
                     f"{one['square']['err_pct']:.2f} | {both['harm']['lin_dbc']:.1f} | "
                     f"{both['square']['err_pct']:.2f} | {both['harm']['x2_mv']:.2f} | {drawn['x2_mv']:.2f} |")
    return lines


def wake_tables(found):
    lines = []
    for point in WAKE_POINTS:
        runs = found["wake"][point]
        condition = wake_condition(point, runs, found["levels"])
        op = runs["op"]
        hand_vm = condition.drop / op["ov4_v"]
        raised = (runs["current_raised"]["v00_v"] - runs["base"]["v00_v"]) / CURRENT_STEP
        lines += [f"**{condition.name}.** k = {condition.gain:.3f} V/V^2, so 1% of full scale is "
                  f"{condition.out_band * 1e3:.3f} mV. R_L drops {condition.drop:.3f} V, so every bias current must "
                  f"be within {condition.current_band * 100:.3f}% (V00 moved by {raised:+.3f} V for all of I_ref, "
                  f"against -{condition.drop:.3f} V by hand). V00 moves by {condition.per_vcm:+.3f} V per V of "
                  f"VCM and by {condition.per_vm:+.3f} V per V of VM ({hand_vm:+.3f} by hand, the drop over "
                  f"a of M4), so VCM must be within {condition.vcm_band * 1e3:.2f} mV and VM within "
                  f"{condition.vm_band * 1e3:.3f} mV. OUT has {runs['ac']['resistance'] / 1e3:.1f} kOhm and its "
                  f"pole at {runs['ac']['corner_hz'] / 1e6:.2f} MHz, a time constant of "
                  f"{condition.tau_out * 1e9:.0f} ns ({runs['ac']['resistance'] * LOAD * 1e9:.0f} ns by hand for "
                  f"R_L with the 1 pF load alone).", "",
                  "| line | quantity | band | start | time constants | time constant, ns | slew, us | time, us "
                  "| given, us |", "|" + "---|" * 9]
        for line in wake.lines(condition):
            scale, unit = (100, "%") if line.unit != "V" else (1e3, " mV")
            lines.append(f"| {line.name} | {line.quantity} | {line.band * scale:.3g}{unit} | "
                         f"{line.start * scale:.3g}{unit} | {line.count:.2f} | "
                         f"{line.tau * 1e9:.0f}{'' if line.given else ' or less'} | {line.slew * 1e6:.2f} | "
                         f"{line.time * 1e6:.2f} | {line.allotted * 1e6:g} |")
        problems = wake.problems(condition)
        lines += ["", f"The lines add up to {wake.total(condition) * 1e6:.2f} us against "
                      f"{(wake.LIMIT - wake.MARGIN) * 1e6:g} us. The servo's output stage must source or sink "
                      f"{wake.slew_current(condition) * 1e6:.1f} uA while it slews. "
                  + ("No line overruns." if not problems else "Overruns: " + "; ".join(problems) + "."), ""]
    return lines


def seed_table(found):
    lines = [f"| seed, {pair.point_name(CHECK_POINT)} | D_eff from signoff sim, mV | from the study deck, mV |",
             "|---|---|---|"]
    lines += [f"| {seed} | {signed:+.6f} | {ours:+.6f} |" for seed, (signed, ours) in found["seeds"].items()]
    return lines


def tables(found, hand):
    lines = [f"Written by `make mismatch-study` on commit {pair.commit()}.", ""]
    lines += mc_tables(found) + [""] + choice_table(found) + [""] + vm_table(found, hand) + [""]
    lines += fault_table(found) + [""] + wake_tables(found) + seed_table(found)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo, VM, faults and wake-up inputs of the balanced pair")
    parser.add_argument("--write", action="store_true", help=f"rewrite the tables in {DOC.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    hand = sizing.committed_sizing("mismatch")
    if hand is None:
        return 1
    try:
        found = study()
        block = tables(found, hand)
    except (StudyError, NgspiceError, wake.WakeError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    publish(block, DOC, BEGIN, END, args.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
