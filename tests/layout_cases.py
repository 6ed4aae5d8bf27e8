import tomllib
from pathlib import Path

import klayout.db as kdb

from outrig.checks.__main__ import run_cell
from outrig.checks.declared import Declaration
from outrig.checks.layers import DRAWN, LABELS
from outrig.magic.gds import write_gds

CASES = Path(__file__).resolve().parent / "cases" / "layout_checks.toml"
DBU = 0.001
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}


def load_cases():
    return tomllib.loads(CASES.read_text())


def box(x0, y0, x1, y1):
    return kdb.Box(*(round(v / DBU) for v in (x0, y0, x1, y1)))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def shape(self, layer, shape):
        self.cell.shapes(self.layout.layer(*DRAWN[layer])).insert(shape)

    def label(self, layer, text, x, y):
        if text:
            self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(
                kdb.Text(text, kdb.Trans(round(x / DBU), round(y / DBU))))

    def contact(self, x, y, net):
        """licon and li over (x, y), labelled with the net."""
        self.shape("licon", centred(x, y, 0.17, 0.17))
        self.shape("li", centred(x, y, 0.4, 0.4))
        self.label("li", net, x, y)

    def ring(self, tap="ptap", inner=(0, 0, 10, 10), width=0.5, gap=None):
        x0, y0, x1, y1 = inner
        outer = box(x0 - width, y0 - width, x1 + width, y1 + width)
        region = kdb.Region(outer) - kdb.Region(box(*inner))
        if gap:
            region -= kdb.Region(box(*gap))
        for polygon in region.each():
            self.shape("tap", polygon)
        self.shape(IMPLANT[tap], outer.enlarged(round(0.125 / DBU)))

    def mim(self, at, net, plate=1.0):
        x, y = at
        self.shape("met3", centred(x, y, 2, 2))
        self.shape("capm", box(x - 0.5, y - 0.5, x - 0.5 + plate, y + 0.5))
        self.label("met3", net, x, y + 0.8)

    def mos(self, at, left, right, gates=1, pitch=1.5):
        """Gates in series along x, the first at `at`, on one diffusion."""
        x, y = at
        x0, x1 = x - 0.75, x + (gates - 1) * pitch + 0.75
        self.shape("diff", box(x0, y - 1, x1, y + 1))
        for index in range(gates):
            self.shape("poly", centred(x + index * pitch, y, 0.5, 2.6))
        self.contact(x0 + 0.25, y, left)
        self.contact(x1 - 0.25, y, right)

    def res(self, at, top, bottom):
        x, y = at
        self.shape("poly", centred(x, y, 1, 6))
        self.shape("poly_res", centred(x, y, 1, 4))
        self.contact(x, y + 2.5, top)
        self.contact(x, y - 2.5, bottom)

    def pnp(self, at, net):
        x, y = at
        self.shape("diff", centred(x, y, 0.7, 0.7))
        self.shape("pnp", centred(x, y, 3, 3))
        self.contact(x, y, net)

    def rect(self, layer, bounds):
        self.shape(layer, box(*bounds))

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw(case, path, name="case"):
    """Write one case's cell to path; returns the cell name."""
    drawing = Drawing(name)
    for element in case.get("draw", []):
        element = dict(element)
        what = element.pop("element")
        getattr(drawing, what)(**element)
    drawing.write(path)
    return name


def declared(case):
    spec = case["declared"]
    return Declaration(spec["kind"], tuple(spec["rows"]), spec.get("levels", 1),
                       dict(spec["sections"]), spec.get("tap"))


def check_failures(cells, mag_dir, gds_dir):
    """(cell, check, words) of every layout check that fails on the GDS of built cells."""
    write_gds([cell.name for cell in cells], mag_dir, gds_dir)
    return [(cell.name, check, words) for cell in cells
            for check, passed, words in run_cell(cell, gds_dir) if not passed]
