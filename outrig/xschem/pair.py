import math
from dataclasses import dataclass

from outrig.kit import LIBRARY, RESISTOR, RESISTOR_WIDTHS
from outrig.xschem import core
from outrig.xschem.drawing import FOLDER, NOTICE, XSCHEM_VERSION, Drawing
from outrig.xschem.netlist import (PARAMETER, TOKEN, blocks, follow_chain, node_uses, number, read_parameters,
                                   repeated_names)

CELL = "outrig_squarer_pair"
SCHEMATIC = FOLDER / f"{CELL}.sch"
SYMBOL = FOLDER / f"{CELL}.sym"
PORTS = ("VDD", "VSS", "PD", "VM", "VIP", "VIN", "OUT")
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "PD": "in", "VM": "inout", "VIP": "in", "VIN": "in", "OUT": "out"}
PIN_SYMBOLS = {"inout": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}
LOAD = "RL"  # R_L units are RL_u0, RL_u1, ..., netlisted with the X prefix

# Drawing grid, in xschem units
CORE_PITCH = 300
LOAD_COLUMN = 400
LOAD_PITCH = 100
STUB = 20


@dataclass(frozen=True)
class Core:
    name: str
    label: str
    nets: dict  # core pin to pair net


CORES = (
    Core("xa", "core A", {"VDD": "VDD", "VSS": "VSS", "PD": "PD", "VM": "VM", "VIN": "VIP", "OUT": "OUT"}),
    Core("xb", "core B", {"VDD": "VDD", "VSS": "VSS", "PD": "PD", "VM": "VM", "VIN": "VIN", "OUT": "OUT"}),
)

# Pin ends of the core symbol, from its origin, and the way out of each
CORE_PINS = {"VDD": (0, -100, 0, -1), "VSS": (0, 100, 0, 1), "PD": (-100, -40, -1, 0), "VM": (-100, 0, -1, 0),
             "VIN": (-100, 40, -1, 0), "OUT": (100, 0, 1, 0)}


def load_node(step):
    return f"rl_s{step}"


def load_unit(step):
    return f"{LOAD}_u{step}"


# SCHEMATIC

def stub(drawing, x, y, dx, dy, net):
    end_x, end_y = x + dx * STUB, y + dy * STUB
    drawing.wire(x, y, end_x, end_y, net)
    drawing.label(end_x, end_y, net, flip=1 if dx < 0 or dy != 0 else 0)


def schematic(sizing):
    resistor = sizing.resistor
    drawing = Drawing()
    drawing.text(NOTICE, -400, -260)
    drawing.text("Balanced pair of two squarer cores with one R_L (Outrig architecture, section Squarer core).",
                 -400, -220, 0.3)

    # Ports, in the order of the .subckt line
    for index, port in enumerate(PORTS):
        drawing.instance(PIN_SYMBOLS[DIRECTIONS[port]], -400, index * 40, f"name=p{index + 1} lab={port}")

    for index, instance in enumerate(CORES):
        y = index * CORE_PITCH
        drawing.text(instance.label, -160, y - 130, 0.3)
        drawing.instance(f"{core.CELL}.sym", 0, y, f"name={instance.name}")
        for pin, (dx, dy, out_x, out_y) in CORE_PINS.items():
            stub(drawing, dx, y + dy, out_x, out_y, instance.nets[pin])

    # R_L, units in series from VDD at the top to OUT at the bottom, every body on VSS
    drawing.text(f"R_L, {resistor.units} x res_high_po {resistor.width:g} x {resistor.length:g} in series",
                 LOAD_COLUMN - 60, -170, 0.3)
    nodes = ["VDD"] + [load_node(step) for step in range(1, resistor.units)] + ["OUT"]
    unit_symbol = f"{LIBRARY}/res_high_po_{RESISTOR_WIDTHS[resistor.width]}.sym"
    for step in range(resistor.units):
        y = -80 + step * LOAD_PITCH
        drawing.instance(unit_symbol, LOAD_COLUMN, y,
                         f"name={load_unit(step)} L={resistor.length:g} model=res_high_po_"
                         f"{RESISTOR_WIDTHS[resistor.width]} spiceprefix=X mult=1")
        stub(drawing, LOAD_COLUMN - 20, y, -1, 0, "VSS")
        if step == 0:
            stub(drawing, LOAD_COLUMN, y - 30, 0, -1, nodes[0])
        if step == resistor.units - 1:
            stub(drawing, LOAD_COLUMN, y + 30, 0, 1, nodes[-1])
        else:
            # Two segments meet at the label, because xschem joins a label only at the end of a wire.
            middle = y + LOAD_PITCH // 2
            drawing.wire(LOAD_COLUMN, y + 30, LOAD_COLUMN, middle, nodes[step + 1])
            drawing.wire(LOAD_COLUMN, middle, LOAD_COLUMN, y + LOAD_PITCH - 30, nodes[step + 1])
            drawing.label(LOAD_COLUMN, middle, nodes[step + 1])

    return drawing.schematic()


def symbol():
    """Box with the supplies top and bottom, PD, VM and the inputs on the left and OUT on the right."""
    # port: pin end, inner end of its stub, and place of its name
    places = {"VDD": ((0, -100), (0, -80), (5, -77.5, 0)), "VSS": ((0, 100), (0, 80), (5, 62.5, 0)),
              "PD": ((-100, -60), (-80, -60), (-75, -67.5, 0)), "VM": ((-100, -20), (-80, -20), (-75, -27.5, 0)),
              "VIP": ((-100, 20), (-80, 20), (-75, 12.5, 0)), "VIN": ((-100, 60), (-80, 60), (-75, 52.5, 0)),
              "OUT": ((100, 0), (80, 0), (75, -7.5, 1))}
    lines = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2", f"* {NOTICE}", "}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    lines += [f"L 4 {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in
              ((-80, -80, 80, -80), (80, -80, 80, 80), (80, 80, -80, 80), (-80, 80, -80, -80))]
    for port in PORTS:
        (x, y), (inner_x, inner_y), _ = places[port]
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")
    for port in PORTS:
        (x, y), _, _ = places[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={DIRECTIONS[port]}}}")
    for port in PORTS:
        _, _, (x, y, flip) = places[port]
        lines.append(f"T {{{port}}} {x} {y} 0 {flip} 0.2 0.2 {{}}")
    lines += ["T {@symname} -60 -45 0 0 0.25 0.25 {}", "T {@name} 85 -102.5 0 0 0.25 0.25 {}"]
    return "\n".join(lines) + "\n"


# NETLIST CHECK

@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    parameters: dict


def parse_instances(lines):
    """Subcircuit instances as name, nodes, cell and parameters, with the problems of every other line."""
    instances, problems = [], []
    for line in lines:
        tokens = TOKEN.findall(line)
        positional = []
        for token in tokens:
            if PARAMETER.match(token):
                break
            positional.append(token)
        if not tokens[0].lower().startswith("x") or len(positional) < 3:
            problems.append(f"line {line!r} is not a subcircuit instance with nodes and a cell")
            continue
        parameters = read_parameters(tokens[0], tokens[len(positional):], problems)
        nodes = tuple(node.lower() for node in positional[1:-1])
        instances.append(Instance(positional[0], nodes, positional[-1].lower(), parameters))
    return instances, problems


def frame_problems(text):
    """Problems with the subcircuits of the pair netlist: the pair's own, then the core's, nothing else."""
    found, outside, unclosed = blocks(text)
    expected = f".subckt {CELL} {' '.join(PORTS)}"
    problems = []
    heads = [head for head, _ in found]
    pairs = [head for head in heads if head.split()[1:2] == [CELL]]
    cores = [head for head in heads if head.split()[1:2] == [core.CELL]]
    if len(pairs) != 1 or pairs[0].split() != expected.split() or heads[0] != pairs[0]:
        problems.append(f"the netlist needs exactly one line {expected!r}, ahead of every other subcircuit, it has "
                        + (", ".join(repr(head) for head in pairs) or "none"))
    if len(cores) != 1:
        problems.append(f"the netlist needs exactly one subcircuit {core.CELL}, it has {len(cores)}")
    for head in heads:
        if head.split()[1:2] not in ([CELL], [core.CELL]):
            problems.append(f"the netlist holds a subcircuit that is no part of the pair: {head!r}")
    for head, _ in unclosed:
        problems.append(f"no .ends closes {head!r}")
    for line in outside:
        problems.append(f"line {line!r} lies outside every .subckt ... .ends")
    return problems


def core_problems(instances):
    problems = []
    if len(instances) != len(CORES):
        problems.append(f"the pair holds {len(instances)} instances of {core.CELL}, expected {len(CORES)}")
    expected = {entry.name: entry for entry in CORES}
    names = [instance.name.lower() for instance in instances]
    for name, entry in expected.items():
        if name not in names:
            problems.append(f"{entry.label} ({name}) is missing")
    for instance in instances:
        wanted = expected.get(instance.name.lower())
        if wanted is None:
            problems.append(f"{instance.name} is neither " + " nor ".join(f"{entry.label} ({entry.name})"
                                                                          for entry in CORES))
            continue
        if len(instance.nodes) != len(core.PORTS):
            problems.append(f"{instance.name}: {len(instance.nodes)} nodes, {core.CELL} has {len(core.PORTS)} pins")
            continue
        for pin, node in zip(core.PORTS, instance.nodes):
            if node != wanted.nets[pin].lower():
                problems.append(f"{instance.name}: {pin} on {node}, expected {wanted.nets[pin].lower()}")
        for key, text in instance.parameters.items():
            problems.append(f"{instance.name}: {key}={text} on {core.CELL}, which takes no parameter")
    return problems


def unit_problems(unit, resistor):
    problems = []
    if unit.cell != resistor.model:
        problems.append(f"{unit.name}: model {unit.cell}, expected {resistor.model}")
    if len(unit.nodes) != 3:
        problems.append(f"{unit.name}: {len(unit.nodes)} nodes, a res_high_po unit has 3")
        return problems
    if unit.nodes[2] != "vss":
        problems.append(f"{unit.name}: body on {unit.nodes[2]}, expected vss")
    length = number(unit, "l")
    if length is None:
        problems.append(f"{unit.name}: L is missing")
    elif not math.isclose(length, resistor.length, rel_tol=1e-9):
        problems.append(f"{unit.name}: L={unit.parameters['l']}, expected {resistor.length:g}")
    width = number(unit, "w")
    if width is not None and not math.isclose(width, resistor.width, rel_tol=1e-9):
        problems.append(f"{unit.name}: W={unit.parameters['w']}, expected {resistor.width:g}")
    for key in ("mult", "m"):
        if number(unit, key, "1") != 1:
            problems.append(f"{unit.name}: {key}={unit.parameters[key]}, every unit must be a single device")
    return problems


def other_end(unit, near):
    return unit.nodes[1] if unit.nodes[0] == near else unit.nodes[0]


def chain_problems(units, resistor, uses):
    """The units must form one chain of exactly `units` from VDD to OUT, with no node of it used elsewhere."""
    problems = []
    ends = [unit for unit in units if len(unit.nodes) == 3]
    touching = {}
    for unit in ends:
        for node in set(unit.nodes[:2]):
            touching.setdefault(node, []).append(unit)

    starts = touching.get("vdd", [])
    if len(starts) != 1:
        problems.append(f"R_L: {len(starts)} units end on VDD, expected 1")
    finishes = touching.get("out", [])
    if len(finishes) != 1:
        problems.append(f"R_L: {len(finishes)} units end on OUT, expected 1")

    visited = set()
    ports = {port.lower() for port in PORTS}
    for start in starts[:1]:
        found, walked = follow_chain("R_L", start, "out", lambda unit, near: other_end(unit, near or "vdd"),
                                     lambda node: touching.get(node, []), uses, ports, "OUT")
        problems += found
        visited.update(walked)
        if not found and len(walked) != resistor.units:
            problems.append(f"R_L: the chain from VDD to OUT has {len(walked)} units in series, "
                            f"expected {resistor.units}")
    stray = sorted(unit.name for unit in units if unit.name not in visited)
    if stray:
        problems.append(f"R_L: {', '.join(stray)} lie on no chain from VDD to OUT")
    return problems


def check_netlist(text, sizing):
    """Every problem of an xschem netlist of the pair against the hand sizing; an empty list if none."""
    problems = frame_problems(text)
    found, _, _ = blocks(text)
    resistor = sizing.resistor

    body = next((lines for head, lines in found if head.split()[1:2] == [CELL]), [])
    instances, parse_problems = parse_instances(body)
    problems += parse_problems

    problems += repeated_names(instance.name for instance in instances)
    uses = node_uses(instance.nodes for instance in instances)

    cores, units = [], []
    for instance in instances:
        if instance.cell == core.CELL:
            cores.append(instance)
        elif instance.cell.startswith(RESISTOR):
            units.append(instance)
        else:
            problems.append(f"{instance.name} ({instance.cell}) is neither a core nor an R_L unit")

    problems += core_problems(cores)
    if len(units) != resistor.units:
        problems.append(f"R_L: {len(units)} res_high_po units, expected {resistor.units}")
    for unit in units:
        problems += unit_problems(unit, resistor)
    problems += chain_problems(units, resistor, uses)

    # The core inside the netlist, on its own
    for head, lines in found:
        if head.split()[1:2] == [core.CELL]:
            own = "\n".join([head, *lines, ".ends"]) + "\n"
            problems += [f"{core.CELL}: {problem}" for problem in core.check_netlist(own, sizing)]
    return problems
