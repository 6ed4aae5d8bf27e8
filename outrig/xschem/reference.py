import math

from outrig.hand import reference
from outrig.kit import LIBRARY, PREFIX
from outrig.xschem import netlist
from outrig.xschem.drawing import FOLDER, NOTICE, XSCHEM_VERSION, Drawing
from outrig.xschem.netlist import blocks, follow_chain, node_uses, number, repeated_names
from outrig.xschem.pair import parse_instances

CELL = reference.CELL
SCHEMATIC = FOLDER / f"{CELL}.sch"
SYMBOL = FOLDER / f"{CELL}.sym"
PORTS = reference.PORTS
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "PD": "in"} | {output.pin: "out" for output in reference.OUTPUTS}
PIN_SYMBOLS = {"inout": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}

# Drawing grid, in xschem units
UNIT_PITCH = 140
COLUMN_PITCH = 200
PART_GAP = 160
ROW_WIDTH = 4000
ROW_GAP = 300
STUB = 20

# Pin ends of each kit symbol from its origin, in the order xschem netlists its terminals (Part.nets)
PINS = {
    "nmos": ((20, -30), (-20, 0), (20, 30), (20, 0)),
    "pmos": ((20, 30), (-20, 0), (20, -30), (20, 0)),
    "pnp": ((20, 30), (-20, 0), (20, -30)),
    "res": ((0, 30), (0, -30), (-20, 0)),
    "cap": ((0, -30), (0, 30)),
}
SYMBOLS = {"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5", "pnp": "pnp_05v5", "cap": "cap_mim_m3_1"}


def unit_name(part, column, step):
    return f"{part.name}_c{column}u{step}"


def series_node(part, column, step):
    return f"{part.name.lower()}_c{column}s{step}"


def chain_ends(part):
    """The two nets a chain of units runs between, from the first unit's end to the last's."""
    if part.kind in ("nmos", "pmos"):
        return part.nets[2], part.nets[0]
    return part.nets[0], part.nets[1]


def unit_nets(part, column, step):
    """The nets of one unit: a chain's inner ends go on series nodes."""
    nets = list(part.nets)
    if part.series == 1:
        return nets
    first, last = chain_ends(part)
    lower = first if step == 0 else series_node(part, column, step)
    upper = last if step == part.series - 1 else series_node(part, column, step + 1)
    if part.kind in ("nmos", "pmos"):
        nets[2], nets[0] = lower, upper
    else:
        nets[0], nets[1] = lower, upper
    return nets


def attributes(part, name):
    if part.kind in ("nmos", "pmos"):
        return (f"name={name} W={part.width:g} L={part.length:g} nf=1 mult=1 "
                f"model={SYMBOLS[part.kind]} spiceprefix=X")
    if part.kind == "pnp":
        return f"name={name} model={part.model.removeprefix(PREFIX)} m=1 spiceprefix=X"
    if part.kind == "res":
        return f"name={name} L={part.length:g} model={part.model.removeprefix(PREFIX)} spiceprefix=X mult=1"
    return f"name={name} model=cap_mim_m3_1 W={part.width:g} L={part.length:g} MF=1 spiceprefix=X"


def symbol_of(part):
    if part.kind == "res":
        return f"{LIBRARY}/{part.model.removeprefix(PREFIX)}.sym"
    return f"{LIBRARY}/{SYMBOLS[part.kind]}.sym"


# SCHEMATIC

def draw_unit(drawing, part, name, nets, x, y):
    drawing.instance(symbol_of(part), x, y, attributes(part, name))
    for (dx, dy), net in zip(PINS[part.kind], nets):
        out_x = -1 if dx < 0 else (1 if dy == 0 else 0)
        out_y = 0 if dy == 0 else (1 if dy > 0 else -1)
        end_x, end_y = x + dx + out_x * STUB, y + dy + out_y * STUB
        drawing.wire(x + dx, y + dy, end_x, end_y, net)
        drawing.label(end_x, end_y, net, flip=1 if out_x < 0 or out_y != 0 else 0)


def schematic(parts=None):
    parts = reference.all_parts() if parts is None else parts
    drawing = Drawing()
    drawing.text(NOTICE, -400, -300)
    drawing.text("PTAT reference with its V_BE/R branch, start-up and power-down (Outrig architecture, "
                 "section Bias block). Every unit is a single kit device, joined by net labels.", -400, -260, 0.3)

    for index, port in enumerate(PORTS):
        drawing.instance(PIN_SYMBOLS[DIRECTIONS[port]], -400, index * 40, f"name=p{index + 1} lab={port}")
    for index, output in enumerate(reference.OUTPUTS):
        verb = "sources" if output.polarity == "source" else "sinks"
        drawing.text(f"{output.pin} {verb} I_ref, {reference.OUTPUT_UA:g} uA at tt and 27 C, for the {output.feeds}",
                     -1400, (index + 3) * 40 - 10, 0.25)

    x, y, tallest = 0, 0, 0
    for part in parts:
        width = part.count * COLUMN_PITCH
        if x and x + width > ROW_WIDTH:
            x, y, tallest = 0, y + tallest + ROW_GAP, 0
        tallest = max(tallest, part.series * UNIT_PITCH)
        size = f"{part.width:g}/{part.length:g}" if part.kind in ("nmos", "pmos") else \
            (f"{part.width:g} x {part.length:g}" if part.kind != "pnp" else "3.40 um emitter")
        drawing.text(f"{part.name}: {part.role}, {part.count} x {part.series} of {size}", x - 40, y - 80, 0.25)
        for column in range(part.count):
            for step in range(part.series):
                draw_unit(drawing, part, unit_name(part, column, step), unit_nets(part, column, step),
                          x + column * COLUMN_PITCH, y + step * UNIT_PITCH)
        x += width + PART_GAP
    return drawing.schematic()


def symbol():
    """Box with the supplies top and bottom, PD on the left and the current outputs on the right."""
    outputs = [output.pin for output in reference.OUTPUTS]
    height = 40 * (len(outputs) + 1)
    lines = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2", f"* {NOTICE}", "}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    box = ((-120, -height, 120, -height), (120, -height, 120, height), (120, height, -120, height),
           (-120, height, -120, -height))
    lines += [f"L 4 {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in box]
    places = {"VDD": (0, -height - 20, 0, -height, 5, -height + 2.5, 0),
              "VSS": (0, height + 20, 0, height, 5, height - 17.5, 0),
              "PD": (-140, 0, -120, 0, -115, -7.5, 0)}
    for index, pin in enumerate(outputs):
        y = -height + 40 * (index + 1)
        places[pin] = (140, y, 120, y, 115, y - 7.5, 1)
    for port in PORTS:
        x, y, inner_x, inner_y, _, _, _ = places[port]
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")
    for port in PORTS:
        x, y = places[port][:2]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={DIRECTIONS[port]}}}")
    for port in PORTS:
        text_x, text_y, flip = places[port][4:]
        lines.append(f"T {{{port}}} {text_x} {text_y} 0 {flip} 0.2 0.2 {{}}")
    lines += ["T {@symname} -80 -25 0 0 0.25 0.25 {}", f"T {{@name}} 125 {-height - 22.5} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


# NETLIST CHECK

def frame_problems(text):
    return netlist.frame_problems(text, CELL, PORTS)


def size_problems(unit, part):
    problems = []
    if unit.cell != part.model.lower():
        problems.append(f"{unit.name}: model {unit.cell}, expected {part.model}")
    wanted = {"nmos": (("w", part.width), ("l", part.length), ("nf", 1)),
              "pmos": (("w", part.width), ("l", part.length), ("nf", 1)),
              "res": (("l", part.length),),
              "cap": (("w", part.width), ("l", part.length)),
              "pnp": ()}[part.kind]
    for key, expected in wanted:
        value = number(unit, key)
        if value is None:
            problems.append(f"{unit.name}: {key.upper()} is missing")
        elif not math.isclose(value, expected, rel_tol=1e-9):
            problems.append(f"{unit.name}: {key.upper()}={unit.parameters.get(key)}, expected {expected:g}")
    for key in ("mult", "m", "mf"):
        if number(unit, key, "1") != 1:
            problems.append(f"{unit.name}: {key}={unit.parameters[key]}, every unit must be a single device")
    return problems


def part_problems(part, units, uses):
    """Every unit of a part on its nets, and its chains from end to end, one a column."""
    problems = []
    if len(units) != part.units:
        problems.append(f"{part.name}: {len(units)} units, expected {part.count} x {part.series}")
    terminals = len(PINS[part.kind])
    fixed = [index for index in range(terminals)
             if not (part.series > 1 and index in ((0, 2) if part.kind in ("nmos", "pmos") else (0, 1)))]
    good = []
    for unit in units:
        problems += size_problems(unit, part)
        if len(unit.nodes) != terminals:
            problems.append(f"{unit.name}: {len(unit.nodes)} nodes, expected {terminals}")
            continue
        wrong = [(index, unit.nodes[index]) for index in fixed if unit.nodes[index] != part.nets[index].lower()]
        for index, node in wrong:
            problems.append(f"{unit.name}: terminal {index + 1} on {node}, expected {part.nets[index].lower()}")
        if not wrong:
            good.append(unit)
    if part.series == 1 or len(good) != len(units):
        return problems

    # Chains of series units, from the first end to the last
    first, last = (net.lower() for net in chain_ends(part))
    lower, upper = (2, 0) if part.kind in ("nmos", "pmos") else (0, 1)
    by_lower = {}
    for unit in good:
        by_lower.setdefault(unit.nodes[lower], []).append(unit)
    starts = by_lower.get(first, [])
    if len(starts) != part.count:
        problems.append(f"{part.name}: {len(starts)} chains start on {first}, expected {part.count}")
    visited = set()
    for start in starts:
        found, walked = follow_chain(part.name, start, last, lambda unit, near: unit.nodes[upper],
                                     lambda node: by_lower.get(node, []), uses)
        problems += found
        visited.update(walked)
        if not found and len(walked) != part.series:
            problems.append(f"{part.name}: the chain from {start.name} has {len(walked)} units, "
                            f"expected {part.series}")
    stray = sorted(unit.name for unit in good if unit.name not in visited)
    if stray:
        problems.append(f"{part.name}: {', '.join(stray)} lie on no chain from {first} to {last}")
    return problems


def check_netlist(text, parts=None):
    """Every problem of an xschem netlist of the reference against its part list; an empty list if none."""
    parts = reference.all_parts() if parts is None else parts
    problems = frame_problems(text)
    found, _, unclosed = blocks(text)
    body = [line for _, lines in found + unclosed for line in lines]
    instances, parse_problems = parse_instances(body)
    problems += parse_problems
    problems += repeated_names(instance.name for instance in instances)
    uses = node_uses(instance.nodes for instance in instances)

    return problems + parts_problems(instances, parts, uses, "the reference")


def parts_problems(instances, parts, uses, owner):
    """Every unit instance under its part, by the part's name before _cCOLUMNuSTEP, and each part checked."""
    problems = []
    named = {part.name.lower(): part for part in parts}
    grouped = {name: [] for name in named}
    for instance in instances:
        name = instance.name[1:].rsplit("_c", 1)[0].lower()
        if name not in named:
            problems.append(f"{instance.name} belongs to no part of {owner}")
            continue
        grouped[name].append(instance)
    for name, part in named.items():
        problems += part_problems(part, grouped[name], uses)
    return problems
