import re

from outrig.xschem.drawing import NOTICE, XSCHEM_VERSION
from outrig.xschem.netlist import SchematicError, blocks, repeated_names

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)\}$")
PIN_SYMBOLS = {"inout": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}
STUB = 20


def symbol_pins(text, name="symbol"):
    """Pin name to (x, y, way out) of a symbol, from its pin boxes; the way out is a unit step."""
    pins = {}
    for line in text.splitlines():
        match = PIN_BOX.match(line.strip())
        if not match:
            continue
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SchematicError(f"{name} has no pin boxes")
    left, right = min(x for x, _ in pins.values()), max(x for x, _ in pins.values())
    top, bottom = min(y for _, y in pins.values()), max(y for _, y in pins.values())
    placed = {}
    for pin, (x, y) in pins.items():
        if x == left and x < 0:
            way = (-1, 0)
        elif x == right and x > 0:
            way = (1, 0)
        elif y == top:
            way = (0, -1)
        elif y == bottom:
            way = (0, 1)
        else:
            raise SchematicError(f"{name}: pin {pin} at ({x:g}, {y:g}) lies on no side of the symbol")
        placed[pin] = (x, y, way)
    return placed


def place(drawing, symbol, text, x, y, attributes, nets):
    """An instance of a subcircuit symbol with a labelled stub on every pin."""
    pins = symbol_pins(text, symbol)
    unknown = sorted(set(nets) - set(pins))
    missing = sorted(set(pins) - set(nets))
    if unknown or missing:
        raise SchematicError(f"{symbol}: nets for pins it lacks ({', '.join(unknown) or 'none'}) or no net for "
                             f"its pins ({', '.join(missing) or 'none'})")
    drawing.instance(symbol, x, y, attributes)
    for pin, (pin_x, pin_y, (way_x, way_y)) in pins.items():
        start_x, start_y = x + pin_x, y + pin_y
        end_x, end_y = start_x + way_x * STUB, start_y + way_y * STUB
        drawing.wire(start_x, start_y, end_x, end_y, nets[pin])
        drawing.label(end_x, end_y, nets[pin], flip=1 if way_x < 0 or way_y != 0 else 0)


def box_symbol(sides, directions, title_width=60):
    """A box symbol with pins on its sides: sides maps top, bottom, left and right to pin names."""
    longest = max(len(sides.get("left", ())), len(sides.get("right", ())), 1)
    half_height = 40 * (longest + 1) // 2 + 20
    half_width = 120
    lines = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2", f"* {NOTICE}", "}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    lines += [f"L 4 {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in (
        (-half_width, -half_height, half_width, -half_height), (half_width, -half_height, half_width, half_height),
        (half_width, half_height, -half_width, half_height), (-half_width, half_height, -half_width, -half_height))]
    places = []
    for index, pin in enumerate(sides.get("top", ())):
        x = 40 * index
        places.append((pin, x, -half_height - 20, x, -half_height, x + 5, -half_height + 2.5, 0))
    for index, pin in enumerate(sides.get("bottom", ())):
        x = 40 * index
        places.append((pin, x, half_height + 20, x, half_height, x + 5, half_height - 17.5, 0))
    for side, sign in (("left", -1), ("right", 1)):
        names = sides.get(side, ())
        for index, pin in enumerate(names):
            y = 40 * index - 20 * (len(names) - 1)
            text_x = sign * (half_width - 5)
            places.append((pin, sign * (half_width + 20), y, sign * half_width, y, text_x, y - 7.5,
                           1 if sign > 0 else 0))
    for pin, x, y, inner_x, inner_y, _, _, _ in places:
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")
    for pin, x, y, *_ in places:
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={directions[pin]}}}")
    for pin, *_, text_x, text_y, flip in places:
        lines.append(f"T {{{pin}}} {text_x} {text_y} 0 {flip} 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} {-title_width} -25 0 0 0.25 0.25 {{}}",
              f"T {{@name}} {half_width + 5} {-half_height - 22.5} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


def port_pins(drawing, ports, directions, x=-400):
    """Port symbols in the order of the .subckt line."""
    for index, port in enumerate(ports):
        drawing.instance(PIN_SYMBOLS[directions[port]], x, index * 40, f"name=p{index + 1} lab={port}")


def hierarchy_problems(text, cell, ports, children):
    """Problems with a netlist that must open with the cell's own subcircuit and then hold each child's
    subcircuit exactly once, and nothing else."""
    found, outside, unclosed = blocks(text)
    heads = [head for head, _ in found]
    expected = f".subckt {cell} {' '.join(ports)}"
    problems = []
    if not heads or heads[0].split() != expected.split():
        problems.append(f"the netlist must open with {expected!r}, it opens with {heads[0] if heads else 'nothing'!r}")
    cells = [head.split()[1].lower() for head in heads if len(head.split()) > 1]
    known = [cell, *children]
    for name in known:
        if cells.count(name) != 1:
            problems.append(f"the netlist needs exactly one subcircuit {name}, it has {cells.count(name)}")
    for name in cells:
        if name not in known:
            problems.append(f"the netlist holds a subcircuit that is no part of {cell}: {name}")
    for head, _ in unclosed:
        problems.append(f"no .ends closes {head!r}")
    for line in outside:
        problems.append(f"line {line!r} lies outside every .subckt ... .ends")
    return problems


def own_instances(text, cell, parse):
    """The subcircuits of a netlist, the instances of the cell's own subcircuit read with parse, and the
    problems of its lines and names. The caller checks the frame."""
    found, _, _ = blocks(text)
    own = next((lines for head, lines in found if head.split()[1:2] == [cell]), [])
    instances, problems = parse(own)
    return found, instances, problems + repeated_names(instance.name for instance in instances)
