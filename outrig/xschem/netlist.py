import math
import os
import re
import shutil
import tempfile
from pathlib import Path

from outrig.measure.ngspice import run_process, tail
from outrig.xschem.drawing import FOLDER

RCFILE = FOLDER / "xschemrc"
TIMEOUT = 60  # s, a guard against a hung xschem; a netlist takes well under a second
LOG_ERROR = re.compile(r"^\s*error\b|symbol not found|malformed|unable to open", re.IGNORECASE)
TOKEN = re.compile(r"\S+?='[^']*'|\S+")
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S.*)$")


class SchematicError(RuntimeError):
    pass


# NETLIST

def write_netlist(schematic, out_dir, *, frame, xschem="xschem", rcfile=RCFILE, timeout=TIMEOUT):
    """Netlist a schematic with xschem in batch; return the path of the .spice file it wrote.

    frame gives the problems of the netlist's subcircuit lines; any problem refuses the netlist."""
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
    problems = frame(netlist.read_text())
    if problems:
        raise SchematicError(f"{netlist} is not a netlist of {schematic.stem}: " + "; ".join(problems)
                             + f"\n{tail(log)}")
    return netlist


# READER

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def frame_problems(text, cell, ports):
    """Problems with the .subckt line of a netlist of one cell, its .ends, and anything outside the two."""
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


def follow_chain(label, start, last, far_end, following, uses, stop=frozenset(), expected=None):
    """Walk a chain of series units from start until a unit ends on the net last.

    far_end(unit, near) gives the unit's end away from its end near, and following(node) the units with an
    end on node. Every series node must join exactly two units and nothing else, and a node in stop may not
    be one. Return the problems and the walked unit names in order."""
    problems, walked = [], [start.name]
    unit, near = start, None
    while True:
        node = far_end(unit, near)
        if node == last:
            break
        if node in stop:
            problems.append(f"{label}: {unit.name} ends on {node}, expected {expected or last} or a series node")
            break
        further = [other for other in following(node) if other.name not in walked]
        if uses.get(node) != 2 or len(further) != 1:
            problems.append(f"{label}: series node {node} after {unit.name} must join it to exactly one further "
                            f"unit and nothing else")
            break
        unit, near = further[0], node
        walked.append(unit.name)
    return problems, walked


def number(unit, key, default=None):
    text = unit.parameters.get(key, default)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value
