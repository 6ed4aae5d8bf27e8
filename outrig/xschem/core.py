import math
from dataclasses import dataclass

from outrig.hand.sizing import PULL_DOWN, SWITCH
from outrig.kit import LIBRARY, MODELS, MOS
from outrig.xschem import netlist
from outrig.xschem.drawing import FOLDER, NOTICE, Drawing
from outrig.xschem.netlist import TOKEN, blocks, follow_chain, node_uses, number, read_parameters, repeated_names

CELL = "outrig_squarer_core"
SCHEMATIC = FOLDER / f"{CELL}.sch"
PORTS = ("VDD", "VSS", "PD", "VM", "VIN", "OUT")
PIN_SYMBOLS = {"VDD": "iopin.sym", "VSS": "iopin.sym", "PD": "ipin.sym", "VM": "iopin.sym", "VIN": "ipin.sym",
               "OUT": "opin.sym"}
INTERNAL = ("n1", "n2", "s3")

# Drawing grid, in xschem units
UNIT_PITCH = 100
COLUMN_PITCH = 260
GROUP_GAP = 200
GATE_BUS = -40  # from the symbol origin
BULK_BUS = 150


@dataclass(frozen=True)
class Role:
    name: str
    stack: str  # key of stacks()
    drain: str
    gate: str
    source: str
    bulk: str
    group: int  # 0 left, 1 middle, 2 right
    row: int
    duty: str = ""  # named in the message when every unit of a power-down device is missing


ROLES = (
    Role("M3", "pmos", drain="n1", gate="n1", source="s3", bulk="VDD", group=0, row=0),
    Role("M1", "nmos", drain="n1", gate="VIN", source="n2", bulk="VSS", group=0, row=1),
    Role("M2", "nmos", drain="n2", gate="n2", source="VSS", bulk="VSS", group=0, row=2),
    Role("MSW", "switch", drain="s3", gate="PD", source="VDD", bulk="VDD", group=1, row=0,
         duty="power-down switch from VDD to s3"),
    Role("M4", "nmos", drain="OUT", gate="n1", source="VM", bulk="VSS", group=1, row=1),
    Role("M5", "nmos", drain="OUT", gate="n2", source="VSS", bulk="VSS", group=1, row=2),
    Role("MPD1", "pull_down", drain="n1", gate="PD", source="VSS", bulk="VSS", group=2, row=1,
         duty="pull-down of n1"),
    Role("MPD2", "pull_down", drain="n2", gate="PD", source="VSS", bulk="VSS", group=2, row=2,
         duty="pull-down of n2"),
)


def stacks(devices):
    """The stack of every role: the fitted units for the main devices, the sizing's constants for power-down."""
    kinds = {"nmos": devices.nmos, "pmos": devices.pmos, "switch": SWITCH, "pull_down": PULL_DOWN}
    return {role.name: kinds[role.stack] for role in ROLES}


def series_node(role, column, step):
    return f"{role.name.lower()}_c{column}s{step}"


def unit_name(role, column, step):
    return f"{role.name}_c{column}u{step}"


# SCHEMATIC

def draw_role(drawing, role, stack, left, top):
    """Columns of units in series, source end at the bottom for nMOS and at the top for pMOS."""
    pmos = MOS[MODELS[stack.device]].polarity == "p"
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
            drawing.instance(f"{LIBRARY}/{stack.device}.sym", x, y, attributes)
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
    sized = stacks(sizing.devices)
    series = max(stack.series for stack in sized.values())
    row_pitch = (series + 2) * UNIT_PITCH
    groups = sorted({role.group for role in ROLES})
    widths = [max(sized[role.name].columns for role in ROLES if role.group == group) * COLUMN_PITCH
              for group in groups]
    lefts = [sum(widths[:index]) + index * GROUP_GAP for index in range(len(groups))]

    drawing = Drawing()
    drawing.text(NOTICE, -400, -200)
    drawing.text("Squarer core (Outrig architecture, section Squarer core). R_L sits outside the core, "
                 "on OUT of the balanced pair. PD high opens MSW and pulls n1 and n2 to VSS.", -400, -160, 0.3)

    # Ports, in the order of the .subckt line
    for index, port in enumerate(PORTS):
        drawing.instance(PIN_SYMBOLS[port], -400, index * 40, f"name=p{index + 1} lab={port}")

    for role in ROLES:
        draw_role(drawing, role, sized[role.name], lefts[role.group], role.row * row_pitch)

    return drawing.schematic()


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


def frame_problems(text):
    return netlist.frame_problems(text, CELL, PORTS)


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
        found, walked = follow_chain(role.name, start, drain, lambda unit, near: unit.drain,
                                     lambda node: by_source.get(node, []), uses, named, role.drain)
        problems += found
        visited.update(walked)
        if not found and len(walked) != stack.series:
            problems.append(f"{role.name}: the column from {start.name} has {len(walked)} units in series, "
                            f"expected {stack.series}")
    stray = sorted(unit.name for unit in units if unit.name not in visited)
    if stray:
        problems.append(f"{role.name}: {', '.join(stray)} lie on no column from {role.source} to {role.drain}")
    return problems


def check_netlist(text, sizing):
    """Every problem of an xschem netlist of the core against the hand sizing; an empty list if none."""
    problems = frame_problems(text)
    units, parse_problems = parse_units(text)
    problems += parse_problems
    sized = stacks(sizing.devices)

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

    expected_total = sum(stack.columns * stack.series for stack in sized.values())
    if len(units) != expected_total:
        problems.append(f"the core holds {len(units)} units, expected {expected_total}")
    for name, role in roles.items():
        stack = sized[name]
        members = grouped[name]
        if not members and role.duty:
            problems.append(f"{name}, the {role.duty}, is missing")
            continue
        if len(members) != stack.columns * stack.series:
            problems.append(f"{name}: {len(members)} units, expected {stack.columns} x {stack.series}")
        for unit in members:
            problems += unit_problems(unit, role, stack)
        problems += path_problems(role, stack, members, uses)
    return problems
