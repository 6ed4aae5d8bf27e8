from dataclasses import dataclass

from outrig.xschem import bias, core, pair, reference
from outrig.xschem.blocks import box_symbol, hierarchy_problems, own_instances, place, port_pins, symbol_pins
from outrig.xschem.drawing import FOLDER, NOTICE, Drawing
from outrig.xschem.pair import parse_instances

CELL = "outrig_squarer"
SCHEMATIC = FOLDER / f"{CELL}.sch"
SYMBOL = FOLDER / f"{CELL}.sym"
PORTS = ("VDD", "VSS", "PD", "VIP", "VIN", "VCM", "OUT", "OUTREF")
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "PD": "in", "VIP": "in", "VIN": "in", "VCM": "out", "OUT": "out",
              "OUTREF": "out"}


@dataclass(frozen=True)
class Block:
    name: str
    cell: str
    module: object
    x: int
    y: int


BLOCKS = (Block("xpair", pair.CELL, pair, 0, 0), Block("xbias", bias.CELL, bias, 0, 400))
CHILDREN = {pair.CELL: (pair.CELL, core.CELL), bias.CELL: (bias.CELL, reference.CELL)}


def pin_names(block):
    return list(symbol_pins(block.module.SYMBOL.read_text(), block.module.SYMBOL.name))


def nets(block):
    """Every pin of a block is on the top net of its own name."""
    return {pin: pin for pin in pin_names(block)}


def schematic():
    drawing = Drawing()
    drawing.text(NOTICE, -400, -300)
    drawing.text("outrig_squarer: the balanced pair and its bias (Outrig architecture, sections Squarer core and "
                 "Bias block). VM joins the two.", -400, -260, 0.3)
    port_pins(drawing, PORTS, DIRECTIONS)
    for block in BLOCKS:
        place(drawing, f"{block.cell}.sym", block.module.SYMBOL.read_text(), block.x, block.y,
              f"name={block.name}", nets(block))
    return drawing.schematic()


def symbol():
    return box_symbol({"top": ("VDD",), "bottom": ("VSS",), "left": ("PD", "VIP", "VIN"),
                       "right": ("VCM", "OUT", "OUTREF")}, DIRECTIONS)


# NETLIST CHECK

def frame_problems(text):
    return hierarchy_problems(text, CELL, PORTS, [cell for group in CHILDREN.values() for cell in group])


def instance_problems(instances):
    problems = []
    expected = {block.name: block for block in BLOCKS}
    for instance in instances:
        block = expected.get(instance.name.lower())
        if block is None:
            problems.append(f"{instance.name} is neither " + " nor ".join(block.name for block in BLOCKS))
            continue
        if instance.cell != block.cell:
            problems.append(f"{instance.name}: cell {instance.cell}, expected {block.cell}")
        pins = pin_names(block)
        if len(instance.nodes) != len(pins):
            problems.append(f"{instance.name}: {len(instance.nodes)} nodes, {block.cell} has {len(pins)} pins")
            continue
        wanted = nets(block)
        for pin, node in zip(block.module.PORTS, instance.nodes):
            if node != wanted[pin].lower():
                problems.append(f"{instance.name}: {pin} on {node}, expected {wanted[pin].lower()}")
        for key, text in instance.parameters.items():
            problems.append(f"{instance.name}: {key}={text} on {block.cell}, which takes no parameter")
    names = [instance.name.lower() for instance in instances]
    for block in BLOCKS:
        if block.name not in names:
            problems.append(f"{block.name} ({block.cell}) is missing")
    return problems


def child_text(found, cells):
    chosen = [(head, lines) for cell in cells for head, lines in found if head.split()[1:2] == [cell]]
    return "".join("\n".join([head, *lines, ".ends"]) + "\n" for head, lines in chosen)


def check_netlist(text, sizing):
    """Every problem of an xschem netlist of the top against the sizing and the part lists."""
    found, instances, problems = own_instances(text, CELL, parse_instances)
    problems = frame_problems(text) + problems
    problems += instance_problems(instances)
    problems += [f"{pair.CELL}: {problem}" for problem in
                 pair.check_netlist(child_text(found, CHILDREN[pair.CELL]), sizing)]
    problems += [f"{bias.CELL}: {problem}" for problem in
                 bias.check_netlist(child_text(found, CHILDREN[bias.CELL]), sizing)]
    return problems
