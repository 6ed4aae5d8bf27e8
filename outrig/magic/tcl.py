from dataclasses import dataclass

from outrig.kit import MAGIC_GENERATORS

UNIT_NM = 5
PER_UM = 1000 // UNIT_NM


def to_units(um, name="value"):
    """Convert microns to internal units, refusing values off the 5 nm grid."""
    units = round(um * PER_UM)
    if abs(units - um * PER_UM) > 1e-6:
        raise ValueError(f"{name} = {um} um is off the 5 nm manufacturing grid")
    return units


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle {self} has negative size")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other):
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)

    def shift(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def centred(x, y, width, height):
    """A rectangle of even width and height centred on (x, y)."""
    return Rect(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def bounding(rects):
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


class TclWriter:
    """Collects Magic commands for one batch run."""

    def __init__(self):
        self.lines = ["snap internal"]

    def text(self):
        return "\n".join(self.lines) + "\n"

    def comment(self, words):
        self.lines.append("")
        self.lines.append(f"# {words}")

    def box(self, rect):
        self.lines.append(f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}")

    def paint(self, layer, rect):
        self.box(rect)
        self.lines.append(f"paint {layer}")

    def label(self, text, layer, rect, port=None):
        self.box(rect)
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")

    def new_cell(self, name):
        self.lines.append(f"load {name}")
        self.lines.append("box values 0 0 0 0")

    def device_cell(self, variable, scratch, generator, params):
        """Draw one device with the kit's generator and keep its cell name."""
        args = " ".join(f"{key} {value}" for key, value in params)
        self.new_cell(scratch)
        self.lines.append(f"magic::gencell {MAGIC_GENERATORS}::{generator} scratch_device {args}")
        self.lines.append(f"set {variable} [lindex [cellname list children {scratch}] 0]")

    def place(self, variable, instance, x, y):
        self.lines.append(f"getcell ${variable} child 0 0 parent {x} {y}")
        self.lines.append(f"identify {instance}")

    def save(self, name=None):
        self.lines.append("select clear")
        self.lines.append(f"save {name}" if name else "save")

    def save_cell_of(self, variable):
        self.lines.append(f"load ${variable}")
        self.lines.append(f"save ${variable}")
