import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from outrig.hand.devices import MODELS
from outrig.hand.sizing import committed_sizing
from outrig.measure.ngspice import run_process, tail

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "xschem"
CELL = "outrig_squarer_core"
SCHEMATIC = FOLDER / f"{CELL}.sch"
RCFILE = FOLDER / "xschemrc"
PORTS = ("VDD", "VSS", "VM", "VIN", "OUT")
PIN_SYMBOLS = {"VDD": "iopin.sym", "VSS": "iopin.sym", "VM": "iopin.sym", "VIN": "ipin.sym", "OUT": "opin.sym"}
INTERNAL = ("n1", "n2")
TIMEOUT = 60  # s, a guard against a hung xschem; a netlist takes well under a second
LOG_ERROR = re.compile(r"^\s*error\b|symbol not found|malformed|unable to open", re.IGNORECASE)
XSCHEM_VERSION = "3.4.7"
NOTICE = "Written by python -m outrig.hand.schematic --write from the hand sizing. Do not edit by hand."

# Drawing grid, in xschem units
UNIT_PITCH = 100
COLUMN_PITCH = 260
GROUP_GAP = 200
GATE_BUS = -40  # from the symbol origin
BULK_BUS = 150


class SchematicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Role:
    name: str
    stack: str  # attribute of Devices
    drain: str
    gate: str
    source: str
    bulk: str
    group: int  # 0 left, 1 right
    row: int


ROLES = (
    Role("M3", "pmos", drain="n1", gate="n1", source="VDD", bulk="VDD", group=0, row=0),
    Role("M1", "nmos", drain="n1", gate="VIN", source="n2", bulk="VSS", group=0, row=1),
    Role("M2", "nmos", drain="n2", gate="n2", source="VSS", bulk="VSS", group=0, row=2),
    Role("M4", "nmos", drain="OUT", gate="n1", source="VM", bulk="VSS", group=1, row=1),
    Role("M5", "nmos", drain="OUT", gate="n2", source="VSS", bulk="VSS", group=1, row=2),
)


def series_node(role, column, step):
    return f"{role.name.lower()}_c{column}s{step}"


def unit_name(role, column, step):
    return f"{role.name}_c{column}u{step}"


# SCHEMATIC

class Drawing:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, text, x, y, size=0.4):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def instance(self, symbol, x, y, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")


def draw_role(drawing, role, stack, left, top):
    """Columns of units in series, source end at the bottom for nMOS and at the top for pMOS."""
    pmos = role.stack == "pmos"
    step = UNIT_PITCH if pmos else -UNIT_PITCH
    first = top + UNIT_PITCH if pmos else top + stack.series * UNIT_PITCH
    drawing.text(f"{role.name}, {stack.device}, {stack.label}", left + GATE_BUS - 60, top - 40, 0.3)

    for column in range(stack.columns):
        x = left + column * COLUMN_PITCH
        pin = x + 20
        gate = x + GATE_BUS
        bulk = x + BULK_BUS
        nets = [role.source] + [series_node(role, column, index) for index in range(1, stack.series)] + [role.drain]
        centres = [first + index * step for index in range(stack.series)]

        for index, y in enumerate(centres):
            attributes = (f"name={unit_name(role, column, index)} W={stack.width:g} L={stack.length:g} nf=1 mult=1 "
                          f"model={stack.device} spiceprefix=X")
            drawing.instance(f"sky130_fd_pr/{stack.device}.sym", x, y, attributes)
            drawing.wire(gate, y, x - 20, y, role.gate)
            drawing.wire(pin, y, bulk, y, role.bulk)

        # Source and drain ends, and the series nodes between units
        start, end = centres[0] - step // 2, centres[-1] + step // 2
        drawing.wire(pin, centres[0] - 3 * step // 10, pin, start, nets[0])
        drawing.label(pin, start, nets[0], flip=1)
        for index, y in enumerate(centres[:-1]):
            middle = y + step // 2
            drawing.wire(pin, y + 3 * step // 10, pin, middle, nets[index + 1])
            drawing.wire(pin, middle, pin, y + 7 * step // 10, nets[index + 1])
            drawing.label(pin, middle, nets[index + 1], flip=1)
        drawing.wire(pin, centres[-1] + 3 * step // 10, pin, end, nets[-1])
        drawing.label(pin, end, nets[-1], flip=1)

        # Gate and bulk buses, one segment per unit pitch
        for y, following in zip(centres, centres[1:] + [end]):
            drawing.wire(gate, y, gate, following, role.gate)
        drawing.label(gate, end, role.gate)
        for y, previous in zip(centres, [start] + centres[:-1]):
            drawing.wire(bulk, previous, bulk, y, role.bulk)
        drawing.label(bulk, start, role.bulk, flip=1)


def schematic(sizing):
    devices = sizing.devices
    stacks = {role.name: getattr(devices, role.stack) for role in ROLES}
    series = max(stack.series for stack in stacks.values())
    row_pitch = (series + 2) * UNIT_PITCH
    left_width = max(stacks[role.name].columns for role in ROLES if role.group == 0) * COLUMN_PITCH

    drawing = Drawing()
    drawing.text(NOTICE, -400, -200)
    drawing.text("Squarer core (Outrig architecture, section Squarer core). R_L sits outside the core, "
                 "on OUT of the balanced pair.", -400, -160, 0.3)

    # Ports, in the order of the .subckt line
    for index, port in enumerate(PORTS):
        drawing.instance(PIN_SYMBOLS[port], -400, index * 40, f"name=p{index + 1} lab={port}")

    for role in ROLES:
        left = role.group * (left_width + GROUP_GAP)
        draw_role(drawing, role, stacks[role.name], left, role.row * row_pitch)

    head = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + drawing.lines) + "\n"


# NETLIST

def write_netlist(schematic, out_dir, xschem="xschem", rcfile=RCFILE, ports=PORTS, timeout=TIMEOUT, frame=None):
    """Netlist a schematic with xschem in batch; return the path of the .spice file it wrote.

    frame gives the problems of the netlist's subcircuit lines, by default those of a netlist that holds
    the one subcircuit of the schematic with the given ports."""
    schematic, out_dir = Path(schematic).resolve(), Path(out_dir).resolve()
    if not schematic.is_file():
        raise SchematicError(f"no schematic at {schematic}")
    if not Path(rcfile).is_file():
        raise SchematicError(f"no xschemrc at {rcfile}")
    executable = shutil.which(xschem)
    if executable is None:
        raise SchematicError(f"xschem ({xschem}) is not on PATH")

    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{schematic.stem}.spice"
    netlist.unlink(missing_ok=True)
    command = [executable, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(Path(rcfile).resolve()),
               "-o", str(out_dir), "-N", netlist.name, str(schematic)]

    # A scratch HOME keeps a user's ~/.xschem out of the netlist and xschem's start-up files out of HOME.
    with tempfile.TemporaryDirectory(prefix="outrig_xschem_") as home:
        returncode, log = run_process("xschem", command, home, timeout, SchematicError, {**os.environ, "HOME": home})

    if returncode != 0:
        raise SchematicError(f"xschem exited with code {returncode} on {schematic.name}\n{tail(log)}")
    errors = [line.strip() for line in log.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise SchematicError(f"xschem reported {errors[0]!r} on {schematic.name}\n{tail(log)}")
    if not netlist.is_file():
        raise SchematicError(f"xschem wrote no {netlist.name}\n{tail(log)}")
    text = netlist.read_text()
    problems = frame_problems(text, schematic.stem, ports) if frame is None else frame(text)
    if problems:
        raise SchematicError(f"{netlist} is not a netlist of {schematic.stem}: " + "; ".join(problems)
                             + f"\n{tail(log)}")
    return netlist


# NETLIST CHECK

@dataclass(frozen=True)
class Unit:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict


TOKEN = re.compile(r"\S+?='[^']*'|\S+")
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S.*)$")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def frame_problems(text, cell=CELL, ports=PORTS):
    """Problems with the .subckt line of the cell, its .ends, and anything outside the two."""
    lines = [line for line in logical_lines(text) if line and not line.startswith("*")]
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().split()[0] == ".ends"]
    expected = f".subckt {cell} {' '.join(ports)}"
    problems = []
    if len(heads) != 1 or lines[heads[0]].split() != expected.split():
        problems.append(f"the netlist needs exactly one line {expected!r}, it has "
                        + (", ".join(repr(lines[index]) for index in heads) or "none"))
    if len(ends) != 1 or (heads and ends[0] < heads[0]):
        problems.append(f"the netlist needs exactly one .ends after the .subckt line, it has {len(ends)}")
    elif ends[0] != len(lines) - 1 or (heads and heads[0] != 0):
        problems.append("the netlist holds lines outside its .subckt ... .ends")
    return problems


def blocks(text):
    """The subcircuits of a netlist as (.subckt line, body lines), the lines outside every one, and the
    subcircuits, in the same form, that no .ends closes."""
    found, outside, unclosed = [], [], []
    current = None
    for line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                unclosed.append(current)
            current = (line, [])
        elif keyword == ".ends":
            if current is None:
                outside.append(line)
            else:
                found.append(current)
                current = None
        elif current is None:
            outside.append(line)
        else:
            current[1].append(line)
    if current is not None:
        unclosed.append(current)
    return found, outside, unclosed


def parse_units(text):
    """Instance lines of the one subcircuit, with the problems of every line that is not one."""
    problems = []
    units = []
    found, _, unclosed = blocks(text)
    for line in [line for _, body in found + unclosed for line in body]:
        keyword = line.split()[0].lower()
        tokens = TOKEN.findall(line)
        if not keyword.startswith("x") or len(tokens) < 6:
            problems.append(f"line {line!r} is not a subcircuit instance with four terminals and a model")
            continue
        name, drain, gate, source, bulk, model = tokens[:6]
        parameters = read_parameters(name, tokens[6:], problems)
        units.append(Unit(name, drain.lower(), gate.lower(), source.lower(), bulk.lower(), model.lower(), parameters))
    return units, problems


def read_parameters(name, tokens, problems):
    """key=value tokens of an instance as a dict, lower-case keys; a bad or repeated one adds a problem."""
    parameters = {}
    for token in tokens:
        match = PARAMETER.match(token)
        if not match:
            problems.append(f"{name}: cannot read {token!r} as a parameter")
            continue
        key = match.group(1).lower()
        if key in parameters:
            problems.append(f"{name}: parameter {key} is given twice")
        parameters[key] = match.group(2)
    return parameters


def repeated_names(names):
    names = [name.lower() for name in names]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    return [f"instance names used twice: {', '.join(duplicates)}"] if duplicates else []


def node_uses(node_lists):
    """How many instance terminals each node reaches."""
    uses = {}
    for nodes in node_lists:
        for node in nodes:
            uses[node] = uses.get(node, 0) + 1
    return uses


def number(unit, key, default=None):
    text = unit.parameters.get(key, default)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value


def unit_problems(unit, role, stack):
    problems = []
    if unit.model != MODELS[stack.device]:
        problems.append(f"{unit.name}: model {unit.model}, expected {MODELS[stack.device]}")
    for terminal in ("gate", "bulk"):
        actual, expected = getattr(unit, terminal), getattr(role, terminal).lower()
        if actual != expected:
            problems.append(f"{unit.name}: {terminal} on {actual}, expected {expected}")
    for key, label, expected in (("w", "W", stack.width), ("l", "L", stack.length), ("nf", "nf", 1)):
        value = number(unit, key)
        if value is None:
            problems.append(f"{unit.name}: {label} is missing")
        elif not math.isclose(value, expected, rel_tol=1e-9):
            problems.append(f"{unit.name}: {label}={unit.parameters.get(key)}, expected {expected:g}")
    for key in ("mult", "m"):
        value = number(unit, key, "1")
        if value != 1:
            problems.append(f"{unit.name}: {key}={unit.parameters[key]}, every unit must be a single device")
    return problems


def path_problems(role, stack, units, uses):
    """The units of a role must form `columns` disjoint chains of `series` units from source to drain."""
    problems = []
    named = {net.lower() for net in PORTS + INTERNAL}
    source, drain = role.source.lower(), role.drain.lower()
    by_source = {}
    for unit in units:
        by_source.setdefault(unit.source, []).append(unit)

    starts = by_source.get(source, [])
    if len(starts) != stack.columns:
        problems.append(f"{role.name}: {len(starts)} units have their source on {role.source}, "
                        f"expected {stack.columns} columns")
    visited = set()
    for start in starts:
        unit, length = start, 1
        visited.add(unit.name)
        while unit.drain != drain:
            node = unit.drain
            if node in named:
                problems.append(f"{role.name}: {unit.name} has its drain on {node}, expected {role.drain} "
                                f"or a series node")
                break
            following = [other for other in by_source.get(node, []) if other.name not in visited]
            if uses[node] != 2 or len(following) != 1:
                problems.append(f"{role.name}: series node {node} after {unit.name} must join it to exactly one "
                                f"unit of the same column and nothing else")
                break
            unit = following[0]
            visited.add(unit.name)
            length += 1
        else:
            if length != stack.series:
                problems.append(f"{role.name}: the column from {start.name} has {length} units in series, "
                                f"expected {stack.series}")
    stray = sorted(unit.name for unit in units if unit.name not in visited)
    if stray:
        problems.append(f"{role.name}: {', '.join(stray)} lie on no column from {role.source} to {role.drain}")
    return problems


def check_netlist(text, sizing, cell=CELL):
    """Every problem of an xschem netlist of the core against the hand sizing; an empty list if none."""
    problems = frame_problems(text, cell)
    units, parse_problems = parse_units(text)
    problems += parse_problems
    devices = sizing.devices

    problems += repeated_names(unit.name for unit in units)
    uses = node_uses((unit.drain, unit.gate, unit.source, unit.bulk) for unit in units)

    roles = {role.name: role for role in ROLES}
    grouped = {name: [] for name in roles}
    for unit in units:
        role = unit.name[1:].split("_")[0].upper()
        if role not in roles:
            problems.append(f"{unit.name} belongs to no device of the core")
            continue
        grouped[role].append(unit)

    expected_total = sum(getattr(devices, role.stack).columns * getattr(devices, role.stack).series for role in ROLES)
    if len(units) != expected_total:
        problems.append(f"the core holds {len(units)} units, expected {expected_total}")
    for name, role in roles.items():
        stack = getattr(devices, role.stack)
        members = grouped[name]
        if len(members) != stack.columns * stack.series:
            problems.append(f"{name}: {len(members)} units, expected {stack.columns} x {stack.series}")
        for unit in members:
            problems += unit_problems(unit, role, stack)
        problems += path_problems(role, stack, members, uses)
    return problems


# COMMAND LINE

def main(argv=None):
    # The pair module builds on this one, so it is imported here and not at the top.
    from outrig.hand import pair

    parser = argparse.ArgumentParser(description="Schematics of the squarer core and the balanced pair from the "
                                                 "hand sizing")
    parser.add_argument("--write", action="store_true",
                        help=f"rewrite {SCHEMATIC.relative_to(ROOT)}, {pair.SCHEMATIC.relative_to(ROOT)} and "
                             f"{pair.SYMBOL.relative_to(ROOT)}")
    parser.add_argument("--netlist", type=Path, metavar="DIR",
                        help=f"netlist both schematics with xschem into DIR/{CELL}.spice and DIR/{pair.CELL}.spice "
                             f"and check them")
    args = parser.parse_args(argv)
    sizing = committed_sizing("schematic")
    if sizing is None:
        return 1

    texts = {SCHEMATIC: schematic(sizing), pair.SCHEMATIC: pair.schematic(sizing), pair.SYMBOL: pair.symbol()}
    if args.write:
        for path, text in texts.items():
            path.write_text(text)
    elif not args.netlist:
        print(texts[SCHEMATIC], end="")
    if not args.netlist:
        return 0

    status = 0
    cells = ((CELL, SCHEMATIC, None, check_netlist),
             (pair.CELL, pair.SCHEMATIC, pair.frame_problems, pair.check_netlist))
    for cell, path, frame, check in cells:
        try:
            netlist = write_netlist(path, args.netlist, frame=frame)
        except SchematicError as error:
            print(f"schematic: {error}", file=sys.stderr)
            status = 1
            continue
        problems = check(netlist.read_text(), sizing)
        for problem in problems:
            print(f"schematic: {cell}: {problem}", file=sys.stderr)
        if problems:
            status = 1
        else:
            print(f"{cell}: {netlist}")
    return status


if __name__ == "__main__":
    sys.exit(main())
