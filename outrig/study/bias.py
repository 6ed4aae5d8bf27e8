import argparse
import math
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

from outrig.hand import bias as hand
from outrig.hand import fit, wake
from outrig.hand import reference as reference_hand
from outrig.hand.sizing import CURRENT_BUDGET, Devices, SizingError, size
from outrig.measure import startup
from outrig.measure.ngspice import NgspiceError, finite_number, parse_figures, read_wrdata, rising_curve, run_deck
from outrig.study import pair
from outrig.study.decks import ROOT, StudyError, crossing_points, points, publish, study_deck
from outrig.study.mismatch import run_keyed
from outrig.study.pair import commit, point_name
from outrig.study.reference import fill, single

DOC = ROOT / "doc/bias.md"
RUNS = ROOT / "build/study/bias"
TOP = ROOT / "build/xschem/outrig_squarer.spice"
OP_DECK = ROOT / "benches/study/bias_op.sp"
REPLICA_DECK = ROOT / "benches/study/bias_replica.sp"
PAIR_DECK = ROOT / "benches/study/bias_pair.sp"
SENSE_DECK = ROOT / "benches/study/bias_sense.sp"
LOOP_DECKS = {"servo": ROOT / "benches/study/bias_loop_servo.sp",
              "follower": ROOT / "benches/study/bias_loop_follower.sp"}
WAKE_DECK = ROOT / "benches/study/bias_wake.sp"
BEGIN = "<!-- begin bias: written by python -m outrig.study.bias --write -->"
END = "<!-- end bias -->"

CORE_CELL = "outrig_squarer_core"
CORES = {"A": "xdut.xpair.xa", "B": "xdut.xpair.xb"}
BIAS = "xdut.xbias"
REFERENCE = "xdut.xbias.xref"
VDD = 3.3
FULL_SCALE = wake.FULL_SCALE_INPUT

# LIMITS
SHUNT_MIN = 0.3  # V, each shunt's V_GS over the VM it makes
OVERDRIVE_MIN = pair.OVERDRIVE_MIN
BAND = 0.030  # V, VCM to either side of the pair's a1 = a2 level
BAND_BELOW = 0.016  # V, the tighter band for VCM below the level
SERVO_OFFSET = 0.005  # V, closed-loop VCM against the replica's crossing
SENSE_STEP = 0.050  # V, VCM forced below and above its closed-loop level
PHASE_MIN = 45.0  # degrees
PLAN_UA = CURRENT_BUDGET
LIMIT_UA = 60.0  # largest VDD current with PD low
AGREEMENT = 0.10  # largest share by which a line of the current budget may differ from its hand figure
VCM_BAND = 1.83e-3  # V, VCM's band at ss, 125 C
VM_BANDS = (0.5e-3, 0.24e-3)  # V, VM's loose and tight bands
VM_LINE = wake.ALLOTTED["vm"]
BIAS_LINE_END = wake.ALLOTTED["reference"] + wake.ALLOTTED["bias"]  # s after t0, where VCM's line may begin

# POINTS AND CASES
CHECK_POINT = ("tt", 27)
M1_POINTS = (("ss", -40), ("ss_rlow", -40), ("ss_rlow", 27), ("ss_rlow", 125))
LOOP_POINTS = (("ss", -40), ("tt", 27), ("ff", 125))
LOOP_LOADS = (0.0, 5e-12)  # F, outside the block on VCM
CURRENT_POINTS = (("ff", -40), ("ff", 125))
WAKE_POINTS = (("ss", -40), ("ss", 125))
WAKE_CASES = {"vcm_low": 0, "vcm_high": 1}  # the bench's switch to VDD, open (0) or closed (1) until t0
PD_POINTS = (("tt", 27), ("ff", 125))
GAIN = {("ss", -40): 1.973, ("ss", 125): 0.782}  # V/V^2, k of the pair at a1 = a2 (Balanced-pair study)
T0 = 1e-6  # s, PD starts to fall
FALL = 10e-9  # s
WINDOW = 10e-6  # s, after t0
STEP = 2e-9  # s, largest time step of a wake
SWEEP_HALF = 0.080  # V, the replica's sweep to either side of the closed-loop VCM
SWEEP_STEP = 1e-3  # V
BREAK = 1e9  # H, the loop-break inductor
MIM_AREA_CAPACITANCE = 2.0e-15  # F/um2, cap_mim_m3_1 without its edges
HAND_AGREEMENT = 0.25  # share by which the servo's unity-gain frequency may differ from the hand figure
MINIMUM_POINTS = 5  # of a swept or AC record


# NETLIST

def netlist(path=TOP):
    if not Path(path).is_file():
        raise StudyError(f"no netlist at {path}; run make netlists")
    return Path(path)


def subckt(text, cell):
    """The instance fields of one subcircuit, continuation lines left out."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?\n(.*?)^\.ends\b", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise StudyError(f"the netlist holds no subcircuit {cell}")
    return [line.split() for line in match.group(1).splitlines() if line[:1] in ("X", "x")]


def source_units(text, cell, part):
    """(instance, model) of the source-end unit of every column of a part, in lower case."""
    found = []
    for fields in subckt(text, cell):
        if re.fullmatch(rf"x{re.escape(part.lower())}_c\d+u0", fields[0].lower()):
            if len(fields) < 6:
                raise StudyError(f"{cell}: {fields[0]} is not a MOS unit")
            found.append((fields[0].lower(), fields[5]))
    if not found:
        raise StudyError(f"{cell} holds no unit of {part}")
    return found


def supplied_units(text):
    """(instance, model, drain) of every pMOS unit of the reference with its source on VDD."""
    found = [(fields[0].lower(), fields[5], fields[1].upper()) for fields in subckt(text, reference_hand.CELL)
             if len(fields) >= 6 and "pfet" in fields[5] and fields[3].upper() == "VDD"]
    if not found:
        raise StudyError(f"{reference_hand.CELL} holds no pMOS on VDD")
    return found


def probe(path, unit, parameter="id"):
    instance, model = unit
    return f"@m.{path}.{instance}.m{model}[{parameter}]"


def overdrive(path, unit):
    return f"{probe(path, unit, 'vgs')} - {probe(path, unit, 'vth')}"


def regated(text, cell, part, old, new):
    """The netlist with the gate of every unit of a part in one subcircuit moved from net old to net new."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"the netlist holds no subcircuit {cell}")
    body, count = match.group(0), 0
    lines = body.split("\n")
    for index, line in enumerate(lines):
        fields = line.split(" ")
        if re.fullmatch(rf"X{re.escape(part)}_c\d+u\d+", fields[0]):
            if len(fields) < 6 or fields[2] != old:
                raise StudyError(f"{fields[0]} has no gate on {old}")
            fields[2] = new
            lines[index] = " ".join(fields)
            count += 1
    if count == 0:
        raise StudyError(f"{cell} holds no unit of {part}")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def added(text, cell, lines):
    """The netlist with lines added at the end of one subcircuit."""
    pattern = re.compile(rf"(^\.subckt\s+{re.escape(cell)}\s.*?)(^\.ends\b)", re.MULTILINE | re.DOTALL)
    text, count = pattern.subn(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text)
    if count != 1:
        raise StudyError(f"the netlist holds no single subcircuit {cell}")
    return text


def open_netlist(text):
    """The top with the servo replica's input cut from VCM and held by the source vreplica inside outrig_bias."""
    text = regated(text, hand.CELL, "SR_M1", "VCM", "sr_in")
    return added(text, hand.CELL, ["vreplica sr_in VSS {vcm_hold}"])


def break_netlist(text):
    """The top with the servo loop broken at the replica's input by an inductor to VCM and a capacitor to an
    AC source, and the main VM follower's loop opened at its shunt's gate by a series voltage source and a
    current source into the gate, for injection of either."""
    text = regated(text, hand.CELL, "SR_M1", "VCM", "sr_in")
    text = regated(text, hand.CELL, "FM_SH", "fm_d", "fm_g")
    return added(text, hand.CELL, [f"lservo VCM sr_in {BREAK:g}", "cservo sr_in servo_ac 1",
                                   "vservo servo_ac VSS dc 0 ac {servo_ac}",
                                   "vfollower fm_g fm_d dc 0 ac {follower_v}",
                                   "ifollower VSS fm_g dc 0 ac {follower_i}"])


def write_cells(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cells = {"open": folder / "outrig_squarer_open.spice", "break": folder / "outrig_squarer_break.spice"}
    cells["open"].write_text(open_netlist(text))
    cells["break"].write_text(break_netlist(text))
    return cells


# PROBES

def line_probes(text):
    """Drain-current probes of the VDD-side units of every line of the current budget, by line."""
    def core(*parts):
        return [probe(path, unit) for path in CORES.values() for part in parts
                for unit in source_units(text, CORE_CELL, part)]

    def bias(*parts):
        return [probe(BIAS, unit) for part in parts for unit in source_units(text, hand.CELL, part)]

    supplied = supplied_units(text)
    fed = {follower.source_pin for follower in hand.FOLLOWERS}
    lines = {"pair_stage": core("M3"), "pair_load": core("M4", "M5"),
             "reference": [probe(REFERENCE, (name, model)) for name, model, drain in supplied if drain not in fed]}
    for follower in hand.FOLLOWERS:
        sourced = [probe(REFERENCE, (name, model)) for name, model, drain in supplied if drain == follower.source_pin]
        if not sourced:
            raise StudyError(f"the reference sources nothing on {follower.source_pin}")
        lines[f"follower_{follower.prefix.lower()}"] = bias(f"{follower.prefix}_R") + sourced
    lines["servo_replica"] = bias("SR_M3", "SA_P4", "SA_P5")
    lines["servo_amplifier"] = bias("SA_P4O", "SA_P5M", "SA_PB")
    lines["outref_replica"] = bias("OR_M3", "OR_M4", "OR_M5")
    return lines


def unit_probes(text):
    """The units whose currents the hand figures start from, by name."""
    return {"m1_a": probe(CORES["A"], source_units(text, CORE_CELL, "M1")[0]),
            "m1_b": probe(CORES["B"], source_units(text, CORE_CELL, "M1")[0]),
            "sr_m1": probe(BIAS, source_units(text, hand.CELL, "SR_M1")[0]),
            "sr_m4": probe(BIAS, source_units(text, hand.CELL, "SR_M4")[0]),
            "sr_m5": probe(BIAS, source_units(text, hand.CELL, "SR_M5")[0]),
            "or_m1": probe(BIAS, source_units(text, hand.CELL, "OR_M1")[0]),
            "mp1": probe(REFERENCE, source_units(text, reference_hand.CELL, "MP1")[0]),
            "mdc": probe(REFERENCE, source_units(text, reference_hand.CELL, "MDC")[0])}


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def sum_lines(name, probes, scale=1e6):
    lines = [f"let {name} = 0"]
    lines += [f"let {name} = {name} + abs({item})" for item in probes]
    return lines + [f"let {name} = {name} * {scale:g}", f'echo "{name} = $&{name}"']


def op_lines(text, tag):
    """Control lines that print the levels, margins and currents of one operating point, each name
    starting with tag."""
    core = {name: source_units(text, CORE_CELL, part)[0] for name, part in (("m1", "M1"), ("m4", "M4"), ("m5", "M5"))}
    lines = []
    for name, net in (("vcm", "vcm"), ("vm", "xdut.vm"), ("vms", "xdut.xbias.vms"), ("vmo", "xdut.xbias.vmo"),
                      ("out", "out"), ("outref", "outref")):
        lines += echo(f"{tag}_{name}_v", f"v({net})")
    lines += echo(f"{tag}_offset_mv", "(v(outref) - v(out)) * 1e3")
    lines += echo(f"{tag}_idd_ua", "-i(vdd) * 1e6")
    lines += echo(f"{tag}_idd_na", "-i(vdd) * 1e9")
    for follower in hand.FOLLOWERS:
        drain = f"xdut.xbias.{follower.prefix.lower()}_d"
        output = "xdut.vm" if follower.output == "VM" else f"xdut.xbias.{follower.output.lower()}"
        lines += echo(f"{tag}_shunt_{follower.prefix.lower()}_v", f"v({drain}) - v({output})")
    for core_name, path in CORES.items():
        side = core_name.lower()
        lines += echo(f"{tag}_ov4_{side}_v", overdrive(path, core["m4"]))
        lines += echo(f"{tag}_ov5_{side}_v", overdrive(path, core["m5"]))
        lines += echo(f"{tag}_m1_margin_{side}_v", f"v({path}.n1) - v({path}.n2) - ({overdrive(path, core['m1'])})")
    for name, item in unit_probes(text).items():
        lines += echo(f"{tag}_unit_{name}_ua", f"abs({item}) * 1e6")
    for name, probes in line_probes(text).items():
        lines += sum_lines(f"{tag}_{name}_ua", probes)
    return "\n".join(lines)


# RUNS

def run_op(corner, temperature, folder, cell=TOP, pd_level=0.0):
    text = study_deck(OP_DECK, corner, temperature, [netlist(cell)], {"pd_level": pd_level})
    top = netlist(cell).read_text()
    lines = {tag: op_lines(top, tag) for tag in ("zero", "full")}
    text = fill(text, "* ZERO", lines["zero"])
    text = fill(text, "* FULL", lines["full"])
    log, _ = run_deck(text, keep=folder, timeout=600)
    found = single(parse_figures(log), folder)
    missing = sorted(set(re.findall(r'^echo "(\w+) = ', "\n".join(lines.values()), re.MULTILINE)) - set(found))
    if missing:
        raise StudyError(f"{folder}: ngspice printed no {missing[0]}")
    return found


def read_replica(path):
    """Level, the replica's M4 and M5 currents and the servo's output current from the sweep's record."""
    rows = np.asarray(read_wrdata(path, 6, StudyError))
    if not (np.array_equal(rows[:, 0], rows[:, 2]) and np.array_equal(rows[:, 0], rows[:, 4])):
        raise StudyError(f"{Path(path).name}: the sweep columns of its vectors differ")
    return rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5]


def run_replica(corner, temperature, folder, cell, vcm):
    text = netlist(TOP).read_text()
    amplifier = {"P4O": source_units(text, hand.CELL, "SA_P4O"), "N5O": source_units(text, hand.CELL, "SA_N5O")}
    m4 = [probe(BIAS, unit) for unit in source_units(text, hand.CELL, "SR_M4")]
    m5 = [probe(BIAS, unit) for unit in source_units(text, hand.CELL, "SR_M5")]
    sources = [probe(BIAS, unit) for unit in amplifier["P4O"]]
    sinks = [probe(BIAS, unit) for unit in amplifier["N5O"]]
    start, stop = round(vcm - SWEEP_HALF, 3), round(vcm + SWEEP_HALF, 3)
    deck = study_deck(REPLICA_DECK, corner, temperature, [netlist(cell)], {"vcm_hold": f"{vcm:.6f}"})
    deck = fill(deck, "* SAVE", "save " + " ".join(m4 + m5 + sources + sinks))
    deck = fill(deck, "* SWEEP", f"dc v.{BIAS}.vreplica {start:.3f} {stop:.3f} {SWEEP_STEP:g}")
    currents = [" + ".join(f"abs({item})" for item in group) for group in (m4, m5, sources, sinks)]
    deck = fill(deck, "* CURRENTS", "\n".join([f"let replica_m4 = {currents[0]}", f"let replica_m5 = {currents[1]}",
                                               f"let servo = {currents[2]} - ({currents[3]})"]))
    run_deck(deck, outputs=("replica.txt",), keep=folder, timeout=1800)
    return read_replica(Path(folder) / "replica.txt")


def read_pair(path):
    """Level and core A's M4 and M5 currents from the forced sweep's record."""
    rows = np.asarray(read_wrdata(path, 4, StudyError))
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise StudyError(f"{Path(path).name}: the sweep columns of its vectors differ")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def run_pair(corner, temperature, folder, vcm):
    """Core A's own a1 = a2 level in the block: VCM forced and swept about its closed-loop value."""
    text = netlist(TOP).read_text()
    m4 = [probe(f"{CORES['A']}", unit) for unit in source_units(text, CORE_CELL, "M4")]
    m5 = [probe(f"{CORES['A']}", unit) for unit in source_units(text, CORE_CELL, "M5")]
    start, stop = round(vcm - SWEEP_HALF, 3), round(vcm + SWEEP_HALF, 3)
    deck = study_deck(PAIR_DECK, corner, temperature, [netlist(TOP)], {"vcm_hold": f"{vcm:.6f}"})
    deck = fill(deck, "* SAVE", "save " + " ".join(m4 + m5))
    deck = fill(deck, "* SWEEP", f"dc vforce {start:.3f} {stop:.3f} {SWEEP_STEP * 2:g}")
    currents = [" + ".join(f"abs({item})" for item in group) for group in (m4, m5)]
    deck = fill(deck, "* CURRENTS", f"let pair_m4 = {currents[0]}\nlet pair_m5 = {currents[1]}")
    run_deck(deck, outputs=("pair.txt",), keep=folder, timeout=1800)
    level, first, second = read_pair(Path(folder) / "pair.txt")
    return crossing(level, first, second)


def run_sense(corner, temperature, folder, vcm):
    text = netlist(TOP).read_text()
    sources = [probe(BIAS, unit) for unit in source_units(text, hand.CELL, "SA_P4O")]
    sinks = [probe(BIAS, unit) for unit in source_units(text, hand.CELL, "SA_N5O")]
    deck = study_deck(SENSE_DECK, corner, temperature, [netlist(TOP)], {"vcm_forced": f"{vcm:.6f}"})
    deck = fill(deck, "* SERVO", "let servo = " + " + ".join(f"abs({item})" for item in sources) + " - ("
                + " + ".join(f"abs({item})" for item in sinks) + ")")
    log, _ = run_deck(deck, keep=folder, timeout=600)
    found = single(parse_figures(log), folder)
    for name in ("servo_ua", "forced_ua"):
        figure(found, name)
    return {**found, "vcm": vcm}


LOOP_RECORDS = {"servo": ("loop.txt",), "follower": ("voltage.txt", "current.txt")}


def read_ratio(path):
    """Frequency and a complex ratio from an AC record of its real and imaginary parts."""
    rows = np.asarray(read_wrdata(path, 4, StudyError))
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise StudyError(f"{Path(path).name}: the frequency columns of its vectors differ")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3]


def double_injection(voltage, current):
    """The loop gain from the ratios of voltage and current injection at one break (Middlebrook)."""
    voltage, current = np.asarray(voltage, dtype=complex), np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise StudyError("the two injections hold different frequency counts")
    return (voltage * current - 1) / (voltage + current + 2)


def run_loop(loop, load, corner, temperature, folder, cell):
    params = {"vcm_load": f"{load:g}", "servo_ac": int(loop == "servo"), "follower_v": int(loop == "follower"),
              "follower_i": 0}
    deck = study_deck(LOOP_DECKS[loop], corner, temperature, [netlist(cell)], params)
    run_deck(deck, outputs=LOOP_RECORDS[loop], keep=folder, timeout=600)
    records = [read_ratio(Path(folder) / name) for name in LOOP_RECORDS[loop]]
    if loop == "servo":
        return loop_figures(*records[0])
    (frequency, voltage), (other, current) = records
    if not np.array_equal(frequency, other):
        raise StudyError(f"{folder}: the two injections ran at different frequencies")
    return loop_figures(frequency, double_injection(voltage, current))


def run_wake(case, corner, temperature, folder, cell=TOP):
    params = {"held": WAKE_CASES[case], "t0": f"{T0:g}", "t0_end": f"{T0 + FALL:g}"}
    deck = study_deck(WAKE_DECK, corner, temperature, [netlist(cell)], params)
    deck = fill(deck, "* TRAN", f"tran {STEP:g} {T0 + WINDOW:g} 0 {STEP:g}")
    run_deck(deck, outputs=("wake.txt", "wake_final.txt"), keep=folder, timeout=3600)
    try:
        rows = startup.read_waveform(Path(folder) / "wake.txt", 3)
        final = startup.read_waveform(Path(folder) / "wake_final.txt", 3)
    except startup.StartupError as error:
        raise StudyError(f"{folder}: {error}") from None
    if len(final) != 1:
        raise StudyError(f"{folder}: the operating point's record holds {len(final)} rows, not one")
    record = {"time": rows[:, 0], "out": rows[:, 1], "vcm": rows[:, 2], "vm": rows[:, 3]}
    return {"record": record, "final": dict(zip(("out", "vcm", "vm"), final[0, 1:]))}


def folder_of(runs, point, run):
    return runs / f"{point[0]}_{point[1]}" / run


def study(runs=RUNS):
    top = netlist()
    cells = write_cells(top.read_text(), runs / "cells")

    # operating points first, because the sweeps about VCM start from its closed-loop value
    found = run_keyed([(("op", point), partial(run_op, *point, folder_of(runs, point, "op")))
                       for point in points() + crossing_points()])
    closed = {point: found[("op", point)]["zero_vcm_v"] for point in points()}

    # the slowest runs first
    jobs = [(("wake", case, point), partial(run_wake, case, *point, folder_of(runs, point, f"wake_{case}")))
            for point in WAKE_POINTS for case in WAKE_CASES]
    jobs.append((("replica", CHECK_POINT), partial(run_replica, *CHECK_POINT, folder_of(runs, CHECK_POINT, "replica"),
                                                   cells["open"], closed[CHECK_POINT])))
    jobs += [(("pair", point), partial(run_pair, *point, folder_of(runs, point, "pair"), closed[point]))
             for point in points()]
    jobs += [(("pd", point), partial(run_op, *point, folder_of(runs, point, "pd"), pd_level=VDD))
             for point in PD_POINTS]
    jobs += [(("balance", point), partial(pair.run_balance, *point, folder_of(runs, point, "balance")))
             for point in points()]
    jobs += [(("sense", side), partial(run_sense, *CHECK_POINT, folder_of(runs, CHECK_POINT, f"sense_{side}"),
                                       closed[CHECK_POINT] + sign * SENSE_STEP))
             for side, sign in (("below", -1), ("above", 1))]
    for point in LOOP_POINTS:
        jobs += [(("loop", "servo", load, point),
                  partial(run_loop, "servo", load, *point, folder_of(runs, point, f"loop_servo_{load * 1e12:.0f}pf"),
                          cells["break"])) for load in LOOP_LOADS]
        jobs.append((("loop", "follower", LOOP_LOADS[-1], point),
                     partial(run_loop, "follower", LOOP_LOADS[-1], *point, folder_of(runs, point, "loop_follower"),
                             cells["break"])))
    return {**found, **run_keyed(jobs)}


# FIGURES

def finite(name, value):
    return finite_number(name, value, StudyError)


def least(values):
    """(key, value) of the least value, the first key by name on a tie."""
    if not values:
        raise StudyError("no value is given")
    checked = {key: finite(f"the value of {key}", value) for key, value in values.items()}
    key = min(checked, key=lambda name: (checked[name], str(name)))
    return key, checked[key]


def greatest(values):
    """(key, value) of the greatest value, the first key by name on a tie."""
    if not values:
        raise StudyError("no value is given")
    checked = {key: finite(f"the value of {key}", value) for key, value in values.items()}
    key = min(checked, key=lambda name: (-checked[name], str(name)))
    return key, checked[key]


def figure(op, name):
    if name not in op:
        raise StudyError(f"the operating point holds no {name}")
    return finite(name, op[name])


def least_shunt(op, tag="zero"):
    """(follower, V_GS less its VM) of the follower with the least shunt margin."""
    return least({follower.prefix: figure(op, f"{tag}_shunt_{follower.prefix.lower()}_v")
                  for follower in hand.FOLLOWERS})


def least_shunt_of_both(op):
    """(follower and input, margin) of the least shunt margin at vi = 0 and at vi = +0.3 V."""
    found = {}
    for tag, vi in (("zero", "vi = 0"), ("full", "vi = +0.3 V")):
        follower, value = least_shunt(op, tag)
        found[f"{follower} at {vi}"] = value
    return least(found)


def worse_m1(op):
    """(core, margin) of the core whose M1 has the smaller saturation margin at vi = +0.3 V."""
    return least({core: figure(op, f"full_m1_margin_{core.lower()}_v") for core in CORES})


def in_band(difference):
    """Whether VCM less the pair's a1 = a2 level lies within the band, and within the plan's figure from below."""
    difference = finite("the difference", difference)
    return {"band": abs(difference) <= BAND, "below": difference >= -BAND_BELOW}


def crossing(level, first, second):
    """The level where first and second cross, from their one sign change on the swept grid."""
    level, first = rising_curve(level, first, MINIMUM_POINTS, StudyError, ("level", "first current"), "sweep")
    _, second = rising_curve(level, second, MINIMUM_POINTS, StudyError, ("level", "second current"), "sweep")
    difference = first - second
    sign = np.sign(difference)
    changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if len(changes) == 0:
        raise StudyError(f"the currents do not cross from {level[0]:.3f} to {level[-1]:.3f} V")
    if len(changes) > 1 and np.any(np.diff(changes) > 1):
        raise StudyError(f"the currents cross {len(changes)} times from {level[0]:.3f} to {level[-1]:.3f} V")
    index = changes[0]
    if difference[index] == 0:
        return float(level[index])
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(level[index] + share * (level[index + 1] - level[index]))


def servo_offset(closed, replica):
    """VCM less the replica's crossing, and whether it is within the limit."""
    offset = finite("closed-loop VCM", closed) - finite("the replica's crossing", replica)
    return offset, abs(offset) <= SERVO_OFFSET


def sense_of(current):
    """+1 where the servo's net current raises VCM, -1 where it lowers it."""
    current = finite("the servo's current", current)
    if current == 0:
        raise StudyError("the servo delivers no net current, so it has no sense")
    return 1 if current > 0 else -1


def loop_figures(frequency, gain):
    """DC loop gain, unity-gain frequency and phase margin of a loop gain against frequency."""
    frequency, _ = rising_curve(frequency, np.abs(gain), MINIMUM_POINTS, StudyError, ("frequency", "gain"),
                                "AC record")
    gain = np.asarray(gain, dtype=complex)
    if not np.all(np.isfinite(gain)) or frequency[0] <= 0:
        raise StudyError("the AC record holds a gain that is not finite or a frequency of zero or less")
    if gain[0].real <= 1 or abs(gain[0].imag) > gain[0].real:
        raise StudyError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not a negative feedback above 1")
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise StudyError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")
    index = below[0] - 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    unity = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return {"dc_gain": float(magnitude[0]), "unity_hz": unity, "margin_deg": 180.0 + float(at_unity)}


def out_band(point):
    """V, 1% of full scale at a wake point."""
    if point not in GAIN:
        raise StudyError(f"no k of the pair at {point_name(point)}")
    return wake.BAND * GAIN[point] * FULL_SCALE ** 2


def settled(record, final, name, band, t0=T0, window=WINDOW):
    """Time after t0 at which a wave of the record comes within band (V) of its final value for good."""
    try:
        value = finite(f"the final value of {name}", final[name])
        return startup.settle_time(record["time"], record[name], value, band / abs(value), t0, window)
    except startup.StartupError as error:
        raise StudyError(f"{name}: {error}") from None
    except KeyError:
        raise StudyError(f"the record holds no {name}") from None


def wake_figures(run, point, t0=T0, window=WINDOW):
    """Settling times of VCM, VM and OUT and VM's largest excursions after a wake."""
    record, final = run["record"], run["final"]
    vcm = settled(record, final, "vcm", VCM_BAND, t0, window)
    vm = [settled(record, final, "vm", band, t0, window) for band in VM_BANDS]
    out = settled(record, final, "out", out_band(point), t0, window)
    time = np.asarray(record["time"], dtype=float)
    deviation = np.abs(np.asarray(record["vm"], dtype=float) - final["vm"])
    after_t0 = (time >= t0) & (time <= t0 + window)
    landed = after_t0 & (time >= t0 + vcm)
    return {"vcm": vcm, "vm_loose": vm[0], "vm": vm[1], "vm_after_vcm": vm[1] - vcm,
            "vm_after_lines": vm[1] - max(vcm, BIAS_LINE_END), "out": out,
            "excursion": float(deviation[after_t0].max()), "excursion_landed": float(deviation[landed].max())}


def slope_at_crossing(level, first, second):
    """d(first - second)/d(level) where the two cross, from the two sweep points about the crossing."""
    where = crossing(level, first, second)
    difference = np.asarray(first, dtype=float) - np.asarray(second, dtype=float)
    index = int(np.clip(np.searchsorted(level, where) - 1, 0, len(level) - 2))
    return float((difference[index + 1] - difference[index]) / (level[index + 1] - level[index]))


def servo_unity_by_hand(transconductance, load):
    """Unity-gain frequency of the servo as one transconductance into VCM's MiM and the load."""
    transconductance, load = finite("the transconductance", transconductance), finite("the load", load)
    capacitance = MIM_AREA_CAPACITANCE * hand.MIM["VCM"] ** 2 + load
    if transconductance >= 0 or capacitance <= 0:
        raise StudyError(f"a transconductance of {transconductance:g} S into {capacitance:g} F is no servo")
    return -transconductance / (2 * math.pi * capacitance)


def stable(margin):
    return finite("the phase margin", margin) >= PHASE_MIN


# CURRENT BY LINE

LINES = (("pair_stage", "pair, stage 1 of both cores (M3)"),
         ("pair_load", "pair, R_L (M4 and M5 of both cores)"),
         ("reference", "reference, less its sourced outputs"),
         ("follower_fm", "main VM follower"),
         ("follower_fs", "servo replica's follower"),
         ("follower_fo", "OUTREF replica's follower"),
         ("servo_replica", "servo replica (M3, M4 and M5)"),
         ("servo_amplifier", "servo amplifier (SA_P4O, SA_P5M and the cascode bias SA_PB)"),
         ("outref_replica", "OUTREF replica (M3 and R_L)"))


def committed_sizing():
    try:
        return size(Devices(fit.load()))
    except (fit.FitError, SizingError) as error:
        raise StudyError(f"no sizing from the committed device fit: {error}") from None


def counts_of(sizing):
    """Unit counts of the bias parts and the reference, by part name, and the columns of a main core's nMOS."""
    parts = {part.name: part for part in hand.parts(sizing) + reference_hand.all_parts()}
    return parts, sizing.devices.nmos.columns


def reference_own(ptat, vbe, parts):
    """The reference's VDD current by hand, less its sourced outputs to the followers: every pMOS on the PTAT
    or V_BE/R gate line carries the branch's unit current scaled by its width."""
    fed = {follower.source_pin for follower in hand.FOLLOWERS}
    unit = {"pgp": ptat / parts["MP1"].units, "pgc": vbe / parts["MDC"].units}
    total = 0.0
    for part in parts.values():
        if part.kind == "pmos" and part.nets[2] == "VDD" and part.nets[1] in unit and part.nets[0] not in fed:
            if part.length != reference_hand.PU[1]:
                raise StudyError(f"{part.name} is not of the mirror unit's length")
            total += part.units * part.width / reference_hand.PU[0] * unit[part.nets[1]]
    return total


HAND_UNITS = ("m1_a", "m1_b", "sr_m1", "sr_m4", "sr_m5", "or_m1", "mp1", "mdc")


def hand_lines(op, parts, core_columns, tag="full"):
    """Each line of the current budget by hand, uA, from unit counts and the measured unit currents of M1,
    of the replicas' M1, of the servo replica's M4 and M5 and of the reference's two branches."""
    unit = {name: figure(op, f"{tag}_unit_{name}_ua") for name in HAND_UNITS}
    stage = core_columns * (unit["m1_a"] + unit["m1_b"])
    replica = parts["SR_M1"].count * unit["sr_m1"]
    outref = parts["OR_M1"].count * unit["or_m1"]
    ptat, vbe = parts["MP1"].units * unit["mp1"], parts["MDC"].units * unit["mdc"]

    # M5 mirrors M2, and at a1 = a2 M4 carries what M5 does
    lines = {"pair_stage": stage, "pair_load": 2 * stage, "reference": reference_own(ptat, vbe, parts)}
    follower = reference_hand.output_current(ptat, vbe) + reference_hand.sink_current(ptat, vbe)
    for each in hand.FOLLOWERS:
        lines[f"follower_{each.prefix.lower()}"] = follower
    lines["servo_replica"] = replica * (1 + 2 * parts["SR_M5"].count / parts["SR_M2"].count)

    # SA_P4O mirrors the replica's M4 share onto VCM, SA_P5M turns its M5 share down to VSS, and SA_PB
    # carries the sunk output that biases the pMOS cascodes
    drains = {name: parts[f"SR_{name}"].count * unit[f"sr_{name.lower()}"] for name in ("M4", "M5")}
    lines["servo_amplifier"] = (parts["SA_P4O"].count / parts["SA_P4"].count * drains["M4"]
                                + parts["SA_P5M"].count / parts["SA_P5"].count * drains["M5"]
                                + reference_hand.sink_current(ptat, vbe))
    lines["outref_replica"] = outref * (1 + 2 * parts["OR_M5"].count / parts["OR_M2"].count)
    return lines


def current_lines(op, parts, core_columns, tag="full"):
    """Simulated and hand figure of every line, with the share by which they differ and whether it is within
    the agreement, and the totals."""
    by_hand = hand_lines(op, parts, core_columns, tag)
    rows = {}
    for name, _ in LINES:
        simulated = figure(op, f"{tag}_{name}_ua")
        share = simulated / by_hand[name] - 1
        rows[name] = {"simulated": simulated, "hand": by_hand[name], "share": share, "agrees": abs(share) <= AGREEMENT}
    total = figure(op, f"{tag}_idd_ua")
    summed = sum(row["simulated"] for row in rows.values())
    return rows, {"total": total, "lines": summed, "rest": total - summed, "hand": sum(by_hand.values())}


def within_budget(total):
    total = finite("the VDD current", total)
    return {"plan": total <= PLAN_UA, "limit": total <= LIMIT_UA}


# TABLES

def verdict(passes):
    return "met" if passes else "missed"


def op_table(found):
    rows = ["| point | VCM, V | VM, V | VMS, V | VMO, V | shunt less VM at vi = 0, FM, FS, FO, V | a of M4, V | a of M5, V "
            "| V00, V | OUTREF less V00, mV | VDD current at vi = 0, uA | at vi = +0.3 V, uA "
            "| M1 margin at vi = +0.3 V, V (core) |", "|" + "---|" * 13]
    for point in points() + crossing_points():
        op = found[("op", point)]
        shunts = ", ".join(f"{op[f'zero_shunt_{follower.prefix.lower()}_v']:.3f}" for follower in hand.FOLLOWERS)
        core, margin = worse_m1(op)
        flag = " (asked)" if point in M1_POINTS else ""
        rows.append(f"| {point_name(point)} | {op['zero_vcm_v']:.4f} | {op['zero_vm_v']:.4f} | "
                    f"{op['zero_vms_v']:.4f} | {op['zero_vmo_v']:.4f} | {shunts} | {op['zero_ov4_a_v']:.3f} | "
                    f"{op['zero_ov5_a_v']:.3f} | {op['zero_out_v']:.4f} | {op['zero_offset_mv']:+.2f} | "
                    f"{op['zero_idd_ua']:.2f} | {op['full_idd_ua']:.2f} | {margin:.3f} ({core}){flag} |")
    every = points() + crossing_points()
    shunt = {point: least_shunt_of_both(found[("op", point)]) for point in every}
    corner_point, corner_least = least({point: shunt[point][1] for point in points()})
    crossing_point, crossing_least = least({point: shunt[point][1] for point in crossing_points()})
    overdrive = {point: least({"M4": found[("op", point)]["zero_ov4_a_v"], "M5": found[("op", point)]["zero_ov5_a_v"]})
                 for point in every}
    overdrive_point, overdrive_least = least({point: value for point, (_, value) in overdrive.items()})
    margin = {point: worse_m1(found[("op", point)]) for point in every}
    margin_point, margin_least = least({point: value for point, (_, value) in margin.items()})
    asked = ", ".join(f"{margin[point][1]:.3f} V at {point_name(point)}" for point in M1_POINTS)
    rows += ["", f"The least shunt margin at the corners is {corner_least:.3f} V ({shunt[corner_point][0]}, "
                 f"{point_name(corner_point)}) against {SHUNT_MIN:g} V or more ({verdict(corner_least >= SHUNT_MIN)}), "
                 f"and at the crossings {crossing_least:.3f} V ({shunt[crossing_point][0]}, "
                 f"{point_name(crossing_point)}, {verdict(crossing_least >= SHUNT_MIN)}). The least overdrive of core "
                 f"A's M4 and M5 at vi = 0 is {overdrive_least:.3f} V ({overdrive[overdrive_point][0]}, "
                 f"{point_name(overdrive_point)}) against {OVERDRIVE_MIN:g} V or more "
                 f"({verdict(overdrive_least >= OVERDRIVE_MIN)}). M1's least saturation margin is {margin_least:.3f} V "
                 f"(core {margin[margin_point][0]}, {point_name(margin_point)}) against a limit above 0 "
                 f"({verdict(margin_least > 0)}). The points asked for read {asked}."]
    return rows


def balance_table(found):
    rows = ["| point | closed-loop VCM, V | core A's a1 = a2 level in the block, V | VCM less it, mV "
            f"| within {BAND * 1e3:g} mV | within {BAND_BELOW * 1e3:g} mV from below "
            "| the study's a1 = a2 level, V | VCM less it, mV | within both | VM, V | VM of the study's model, V |",
            "|" + "---|" * 11]
    for point in points():
        op, balance, own = found[("op", point)], found[("balance", point)], found[("pair", point)]
        vcm, level = op["zero_vcm_v"], balance["level"]
        block, model = in_band(vcm - own), in_band(vcm - level)
        rows.append(f"| {point_name(point)} | {vcm:.4f} | {own:.4f} | {(vcm - own) * 1e3:+.1f} | "
                    f"{'yes' if block['band'] else 'no'} | {'yes' if block['below'] else 'no'} | {level:.4f} | "
                    f"{(vcm - level) * 1e3:+.1f} | {'yes' if model['band'] and model['below'] else 'no'} | "
                    f"{op['zero_vm_v']:.4f} | {balance['vm']:.4f} |")
    return rows


def servo_table(found):
    level, m4, m5, servo = found[("replica", CHECK_POINT)]
    replica = crossing(level, m4, m5)
    closed = found[("op", CHECK_POINT)]["zero_vcm_v"]
    balance = crossing(level, servo, np.full(len(level), wake.VCM_LOAD_CURRENT))
    offset, within = servo_offset(closed, replica)
    rows = ["| figure at tt, 27 C | V |", "|---|---|",
            f"| closed-loop VCM | {closed:.4f} |",
            f"| the replica's M4 and M5 currents cross | {replica:.4f} |",
            f"| the amplifier's output meets the 100 nA load | {balance:.4f} |", "",
            f"Closed-loop VCM lies {offset * 1e3:+.1f} mV from the replica's crossing, against "
            f"{SERVO_OFFSET * 1e3:g} mV either way ({verdict(within)}).", "",
            "| VCM forced to | servo's output current, uA | current into the forcing source, uA | acts to |",
            "|---|---|---|---|"]
    for side, expected in (("below", 1), ("above", -1)):
        sense = found[("sense", side)]
        acts = sense_of(sense["forced_ua"])
        rows.append(f"| {sense['vcm']:.4f} V, {side} | {sense['servo_ua']:+.3f} | {sense['forced_ua']:+.3f} | "
                    f"{'raise' if acts > 0 else 'lower'} VCM ({verdict(acts == expected)}) |")
    return rows


def loop_table(found):
    rows = ["| loop | load on VCM, pF | point | DC loop gain | unity-gain frequency, MHz | phase margin, degrees |",
            "|---|---|---|---|---|---|"]
    cases = [("servo", load) for load in LOOP_LOADS] + [("follower", LOOP_LOADS[-1])]
    worst = {}
    for loop, load in cases:
        for point in LOOP_POINTS:
            figures = found[("loop", loop, load, point)]
            worst[(loop, load, point)] = figures["margin_deg"]
            name = "servo" if loop == "servo" else "main VM follower"
            rows.append(f"| {name} | {load * 1e12:g} | {point_name(point)} | {figures['dc_gain']:.1f} | "
                        f"{figures['unity_hz'] / 1e6:.3f} | {figures['margin_deg']:.1f} |")
    level, m4, m5, _ = found[("replica", CHECK_POINT)]
    transconductance = hand.SERVO_OUTPUT_UNITS * slope_at_crossing(level, m4, m5)
    by_hand = servo_unity_by_hand(transconductance, LOOP_LOADS[-1])
    simulated = found[("loop", "servo", LOOP_LOADS[-1], CHECK_POINT)]["unity_hz"]
    share = simulated / by_hand - 1
    rows += ["", f"By hand at {point_name(CHECK_POINT)}, the replica's M4 less M5 current falls by "
                 f"{-transconductance / hand.SERVO_OUTPUT_UNITS * 1e6:.2f} uS of VCM at its crossing (run replica), "
                 f"{hand.SERVO_OUTPUT_UNITS} output units give {-transconductance * 1e6:.1f} uS into the "
                 f"{hand.MIM['VCM']:g} x {hand.MIM['VCM']:g} um MiM and {LOOP_LOADS[-1] * 1e12:g} pF, and the "
                 f"servo crosses unity at {by_hand / 1e6:.3f} MHz, against {simulated / 1e6:.3f} MHz simulated "
                 f"({share * 100:+.0f}%, {'within' if abs(share) <= HAND_AGREEMENT else 'outside'} "
                 f"{HAND_AGREEMENT * 100:g}%)."]
    servo = least({key: value for key, value in worst.items() if key[0] == "servo"})
    follower = least({key: value for key, value in worst.items() if key[0] == "follower"})
    rows += ["", f"The servo's least phase margin is {servo[1]:.1f} degrees ({servo[0][1] * 1e12:g} pF, "
                 f"{point_name(servo[0][2])}) against {PHASE_MIN:g} or more ({verdict(stable(servo[1]))}). The main "
                 f"VM follower's least is {follower[1]:.1f} degrees ({point_name(follower[0][2])}) "
                 f"({verdict(stable(follower[1]))})."]
    return rows


def current_table(found, sizing):
    parts, core_columns = counts_of(sizing)
    found_lines = {point: current_lines(found[("op", point)], parts, core_columns) for point in CURRENT_POINTS}
    rows = ["| line | " + " | ".join(f"{point_name(point)}, uA | by hand, uA | difference" for point in CURRENT_POINTS)
            + " |", "|---|" + "---|---|---|" * len(CURRENT_POINTS)]
    for name, label in LINES:
        cells = []
        for point in CURRENT_POINTS:
            row = found_lines[point][0][name]
            cells += [f"{row['simulated']:.2f}", f"{row['hand']:.2f}",
                      f"{100 * row['share']:+.1f}%{'' if row['agrees'] else ' (differs)'}"]
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    rest = [f"{found_lines[point][1]['rest']:.3f} | | " for point in CURRENT_POINTS]
    totals = [f"**{found_lines[point][1]['total']:.2f}** | {found_lines[point][1]['hand']:.2f} | "
              for point in CURRENT_POINTS]
    rows.append("| rest (switches, start-up and leakage) | " + "| ".join(rest) + "|")
    rows.append("| VDD current | " + "| ".join(totals) + "|")
    sentences = []
    for point in CURRENT_POINTS:
        total = found_lines[point][1]["total"]
        budget = within_budget(total)
        differ = [label for name, label in LINES if not found_lines[point][0][name]["agrees"]]
        sentences.append(f"At {point_name(point)} the VDD current is {total:.2f} uA against the plan's "
                         f"{PLAN_UA:g} uA ({verdict(budget['plan'])}) and the {LIMIT_UA:g} uA limit "
                         f"({verdict(budget['limit'])}), and "
                         + (f"{', '.join(differ)} differ from the hand by more than {100 * AGREEMENT:g}%."
                            if differ else f"every line is within {100 * AGREEMENT:g}% of its hand figure."))
    return rows + ["", " ".join(sentences)]


def wake_table(found):
    loose, tight = (f"{band * 1e3:g}" for band in VM_BANDS)
    rows = [f"| point | VCM until t0 | VM's largest excursion, mV | after VCM lands, mV "
            f"| VCM within {VCM_BAND * 1e3:g} mV, us | VM within {loose} mV, us | VM within {tight} mV, us "
            "| VM after VCM, us | VM after the later of VCM and the bias line, us | OUT band, mV "
            "| OUT within 1%, us |", "|" + "---|" * 11]
    late, later = {}, {}
    for point in WAKE_POINTS:
        for case in WAKE_CASES:
            figures = wake_figures(found[("wake", case, point)], point)
            late[(case, point)] = figures["vm_after_vcm"]
            later[(case, point)] = figures["vm_after_lines"]
            start = "held at VSS by the block" if case == "vcm_low" else "held at VDD by the bench"
            rows.append(f"| {point_name(point)} | {start} | {figures['excursion'] * 1e3:.1f} | "
                        f"{figures['excursion_landed'] * 1e3:.2f} | {figures['vcm'] * 1e6:.2f} | "
                        f"{figures['vm_loose'] * 1e6:.2f} | {figures['vm'] * 1e6:.2f} | "
                        f"{figures['vm_after_vcm'] * 1e6:+.2f} | {figures['vm_after_lines'] * 1e6:+.2f} | "
                        f"{out_band(point) * 1e3:.2f} | "
                        f"{figures['out'] * 1e6:.2f} |")
    key, slowest = greatest(late)
    rows += ["", f"VM comes within {tight} mV at most {slowest * 1e6:.2f} us after VCM lands "
                 f"({point_name(key[1])}, VCM {'low' if key[0] == 'vcm_low' else 'high'} until t0), against the "
                 f"{VM_LINE * 1e6:g} us of its line ({verdict(slowest <= VM_LINE)})."]
    key, slowest = greatest(later)
    rows += ["", f"VCM's line of the wake-up budget begins where the bias line ends, {BIAS_LINE_END * 1e6:g} us "
                 "after t0, so a VCM that lands earlier leaves VM still following I_ref. Counted from the later of "
                 f"the two, VM comes within {tight} mV at most {slowest * 1e6:.2f} us after "
                 f"({point_name(key[1])}, VCM {'low' if key[0] == 'vcm_low' else 'high'} until t0), against the same "
                 f"{VM_LINE * 1e6:g} us ({verdict(slowest <= VM_LINE)})."]
    return rows


def pd_table(found):
    rows = ["| point | VDD current with PD high, nA | the main pair's M3 and R_L, nA | the rest, nA |",
            "|---|---|---|---|"]
    for point in PD_POINTS:
        op = found[("pd", point)]
        pair_na = (op["zero_pair_stage_ua"] + op["zero_pair_load_ua"]) * 1e3
        rows.append(f"| {point_name(point)} | {op['zero_idd_na']:.2f} | {pair_na:.2f} | "
                    f"{op['zero_idd_na'] - pair_na:.2f} |")
    return rows


def tables(found, sizing):
    sections = (
        ("Operating points", "benches/study/bias_op.sp at every point and crossing, vi = 0 and +0.3 V (run op)",
         op_table),
        ("VCM against the pair's a1 = a2 level", "benches/study/bias_op.sp, benches/study/bias_pair.sp with VCM "
         "forced and swept on the top, and benches/study/balance_dc.sp of the Balanced-pair study, whose VM comes "
         "from an ideal follower model at the hand sizing's stage-1 current (runs op, pair and balance)",
         balance_table),
        ("Servo's final point and sense", "benches/study/bias_replica.sp on the top with the replica's input cut "
         "from VCM, and benches/study/bias_sense.sp (runs replica, sense_below and sense_above)", servo_table),
        ("Loop stability", "benches/study/bias_loop_servo.sp, the servo broken at the replica's input by 1 GH to "
         "VCM and 1 F to an AC source, and benches/study/bias_loop_follower.sp, the main VM follower opened at its "
         "shunt's gate by a series voltage source and a current source, each injecting in turn, with the loop gain "
         "(T_v T_i - 1) / (T_v + T_i + 2) of the two ratios (runs loop_servo_0pf, loop_servo_5pf and "
         "loop_follower). The follower's drain carries the shunt's gate capacitance, which an inductor and "
         "capacitor break would take off it", loop_table),
        ("Current by line at vi = +0.3 V", "benches/study/bias_op.sp (run op)", partial(current_table, sizing=sizing)),
        ("VM after VCM lands", "benches/study/bias_wake.sp, vi = +0.3 V, PD falls at 1 us "
         "(runs wake_vcm_low and wake_vcm_high)", wake_table),
        ("Power-down", "benches/study/bias_op.sp with PD high (run pd)", pd_table))
    lines = [f"Written by `make bias-study` on commit {commit(DOC)}. Each run is kept in build/study/bias/POINT/RUN.",
             ""]
    for title, source, table in sections:
        lines += [f"### {title}", "", f"From {source}.", "", *table(found), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m outrig.study.bias",
                                     description="Operating points, servo, loops, current, wake and power-down of the "
                                                 "bias block on the top")
    parser.add_argument("--write", action="store_true", help=f"rewrite the tables of {DOC.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        sizing = committed_sizing()
        found = study()
        block = tables(found, sizing)
    except (StudyError, NgspiceError) as error:
        print(f"bias study: {error}", file=sys.stderr)
        return 1
    publish(block, DOC, BEGIN, END, args.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
