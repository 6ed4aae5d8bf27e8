from outrig.hand import bias
from outrig.hand import reference as hand_reference
from outrig.xschem import reference
from outrig.xschem.blocks import box_symbol, hierarchy_problems, own_instances, place, port_pins
from outrig.xschem.drawing import FOLDER, NOTICE, Drawing
from outrig.xschem.netlist import node_uses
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
    return hierarchy_problems(text, CELL, PORTS, (reference.CELL,))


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
    found, instances, problems = own_instances(text, CELL, parse_instances)
    problems = frame_problems(text) + problems
    problems += reference_problems(instances)

    devices = [instance for instance in instances if instance.name.lower() != REFERENCE]
    uses = node_uses(instance.nodes for instance in instances)
    problems += reference.parts_problems(devices, parts, uses, "the bias block")

    inner = [(head, lines) for head, lines in found if head.split()[1:2] == [reference.CELL]]
    for head, lines in inner:
        text_of_reference = "\n".join([head, *lines, ".ends"]) + "\n"
        problems += [f"{reference.CELL}: {problem}" for problem in reference.check_netlist(text_of_reference)]
    return problems
