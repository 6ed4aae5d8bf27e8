from outrig.hand import bias
from outrig.hand import reference as hand_reference
from outrig.xschem import reference
from outrig.xschem.blocks import box_symbol, place, port_pins
from outrig.xschem.drawing import FOLDER, NOTICE, Drawing
from outrig.xschem.netlist import blocks, node_uses, repeated_names
from outrig.xschem.pair import parse_instances

CELL = bias.CELL
SCHEMATIC = FOLDER / f"{CELL}.sch"
SYMBOL = FOLDER / f"{CELL}.sym"
PORTS = bias.PORTS
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "PD": "in", "VCM": "out", "VM": "out", "OUTREF": "out"}
REFERENCE = "xref"

# Drawing grid, in xschem units
ROW_WIDTH = 4400
ROW_GAP = 300
PART_GAP = 160


def schematic(sizing, parts=None):
    parts = bias.parts(sizing) if parts is None else parts
    drawing = Drawing()
    drawing.text(NOTICE, -400, -300)
    drawing.text("Bias of the squarer: the reference, three VM followers, the servo that sets VCM and the OUTREF "
                 "replica (Outrig architecture, section Bias block). Units are joined by net labels.", -400, -260, 0.3)
    port_pins(drawing, PORTS, DIRECTIONS)

    drawing.text("outrig_ref: ISRV_P and ISRV_N bias the servo's cascodes", -1400, 300, 0.25)
    place(drawing, f"{reference.CELL}.sym", reference.SYMBOL.read_text(), -1000, 600, f"name={REFERENCE}",
          bias.reference_nets())

    x, y, tallest = 0, 0, 0
    for part in parts:
        width = part.count * reference.COLUMN_PITCH
        if x and x + width > ROW_WIDTH:
            x, y, tallest = 0, y + tallest + ROW_GAP, 0
        tallest = max(tallest, part.series * reference.UNIT_PITCH)
        size = f"{part.width:g}/{part.length:g}" if part.kind in ("nmos", "pmos") else f"{part.width:g} x {part.length:g}"
        drawing.text(f"{part.name}: {part.role}, {part.count} x {part.series} of {size}", x - 40, y - 80, 0.25)
        for column in range(part.count):
            for step in range(part.series):
                reference.draw_unit(drawing, part, reference.unit_name(part, column, step),
                                    reference.unit_nets(part, column, step),
                                    x + column * reference.COLUMN_PITCH, y + step * reference.UNIT_PITCH)
        x += width + PART_GAP
    return drawing.schematic()


def symbol():
    return box_symbol({"top": ("VDD",), "bottom": ("VSS",), "left": ("PD",), "right": ("VCM", "VM", "OUTREF")},
                      DIRECTIONS)


# NETLIST CHECK

def frame_problems(text):
    """The bias block's own subcircuit first, then the reference's, and nothing else."""
    found, outside, unclosed = blocks(text)
    heads = [head for head, _ in found]
    expected = f".subckt {CELL} {' '.join(PORTS)}"
    problems = []
    if not heads or heads[0].split() != expected.split():
        problems.append(f"the netlist must open with {expected!r}, it opens with {heads[0] if heads else 'nothing'!r}")
    cells = [head.split()[1].lower() for head in heads if len(head.split()) > 1]
    for cell in (CELL, reference.CELL):
        if cells.count(cell) != 1:
            problems.append(f"the netlist needs exactly one subcircuit {cell}, it has {cells.count(cell)}")
    for cell in cells:
        if cell not in (CELL, reference.CELL):
            problems.append(f"the netlist holds a subcircuit that is no part of the bias block: {cell}")
    for head, _ in unclosed:
        problems.append(f"no .ends closes {head!r}")
    for line in outside:
        problems.append(f"line {line!r} lies outside every .subckt ... .ends")
    return problems


def reference_problems(instances):
    wanted = bias.reference_nets()
    found = [instance for instance in instances if instance.name.lower() == REFERENCE]
    if len(found) != 1:
        return [f"the bias block needs one instance {REFERENCE} of {reference.CELL}, it has {len(found)}"]
    instance = found[0]
    problems = []
    if instance.cell != reference.CELL:
        problems.append(f"{instance.name}: cell {instance.cell}, expected {reference.CELL}")
    if len(instance.nodes) != len(hand_reference.PORTS):
        return problems + [f"{instance.name}: {len(instance.nodes)} nodes, {reference.CELL} has "
                           f"{len(hand_reference.PORTS)} pins"]
    for pin, node in zip(hand_reference.PORTS, instance.nodes):
        if node != wanted[pin].lower():
            problems.append(f"{instance.name}: {pin} on {node}, expected {wanted[pin].lower()}")
    for key, text in instance.parameters.items():
        problems.append(f"{instance.name}: {key}={text} on {reference.CELL}, which takes no parameter")
    return problems


def check_netlist(text, sizing, parts=None):
    """Every problem of an xschem netlist of the bias block against its part list; an empty list if none."""
    parts = bias.parts(sizing) if parts is None else parts
    problems = frame_problems(text)
    found, _, _ = blocks(text)
    own = next((lines for head, lines in found if head.split()[1:2] == [CELL]), [])
    instances, parse_problems = parse_instances(own)
    problems += parse_problems
    problems += repeated_names(instance.name for instance in instances)
    problems += reference_problems(instances)

    devices = [instance for instance in instances if instance.name.lower() != REFERENCE]
    uses = node_uses(instance.nodes for instance in instances)
    named = {part.name.lower(): part for part in parts}
    grouped = {name: [] for name in named}
    for instance in devices:
        owner = instance.name[1:].rsplit("_c", 1)[0].lower()
        if owner not in named:
            problems.append(f"{instance.name} belongs to no part of the bias block")
            continue
        grouped[owner].append(instance)
    for name, part in named.items():
        problems += reference.part_problems(part, grouped[name], uses)

    inner = [(head, lines) for head, lines in found if head.split()[1:2] == [reference.CELL]]
    for head, lines in inner:
        text_of_reference = "\n".join([head, *lines, ".ends"]) + "\n"
        problems += [f"{reference.CELL}: {problem}" for problem in reference.check_netlist(text_of_reference)]
    return problems
