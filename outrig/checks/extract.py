from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .layers import DRAWN, GRID_NM, LABELS

KINDS = ("mos", "res", "mim", "pnp")
SLIVER = 2              # dbu beside a device edge where its terminals are probed


class LayoutError(Exception):
    """The GDS cannot be read as the named cell, or a device in it cannot be parsed."""


@dataclass(frozen=True)
class Terminal:
    net: int            # cluster id of the net in the flattened cell
    names: frozenset    # labels on the net, empty for an inner net


@dataclass(frozen=True)
class Unit:
    kind: str
    x2: int             # twice the centre of the gate, body, MIM top plate or emitter, dbu
    y2: int
    terminals: tuple    # source and drain, both resistor ends, the bottom plate or the emitter


def read_cell(path, name):
    """The layout of a GDS file and its cell of the given name, flattened."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: the file is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise LayoutError(f"{path}: not a readable GDS ({reason})") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: the file holds no cell")
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells())
        raise LayoutError(f"{path}: no cell {name} (top cells: {tops or 'none'})")
    grid = GRID_NM / (layout.dbu * 1000)
    if abs(grid - round(grid)) > 1e-9 or round(grid) < 1:
        raise LayoutError(f"{path}: database unit {layout.dbu} um is not a whole part of "
                          f"the {GRID_NM} nm grid")
    cell.flatten(-1, True)
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {name} is empty")
    return layout, cell


class Extraction:
    """Flat geometry and connectivity of one cell, with its matched units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.grid = round(GRID_NM / (layout.dbu * 1000))
        self._flat = {}
        self._connect()

    def layer(self, name):
        """Flat merged region of a drawn layer."""
        if name not in self._flat:
            index = self.layout.find_layer(*DRAWN[name])
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(self.cell.begin_shapes_rec(index))
            self._flat[name] = region.merged()
        return self._flat[name]

    def _connect(self):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.cell, []))
        l2n.threads = 1
        drawn = {name: l2n.make_layer(self._index(name), name) for name in DRAWN}
        conductors = dict(drawn)
        conductors["sd"] = drawn["diff"] - drawn["poly"]
        conductors["poly"] = drawn["poly"] - drawn["poly_res"]
        # a via 3 on a MIM top plate lands on the plate, not on the metal 3 plate under it
        conductors["via3"] = drawn["via3"] - drawn["capm"]
        conductors["via3_cap"] = drawn["via3"] & drawn["capm"]
        for name in ("sd", "via3_cap"):
            l2n.register(conductors[name], name)
        l2n.register(conductors["poly"], "poly_wire")
        l2n.register(conductors["via3"], "via3_wire")

        stack = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
                 ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
                 ("capm", "via3_cap"), ("via3_cap", "met4"), ("met4", "via4"), ("via4", "met5")]
        for name in {name for pair in stack for name in pair}:
            l2n.connect(conductors[name])
        for lower, upper in stack:
            l2n.connect(conductors[lower], conductors[upper])
        for name, (layer, datatype) in LABELS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            texts = l2n.make_text_layer(index, f"{name}_label")
            l2n.connect(conductors[name], texts)
        l2n.extract_netlist()
        self.l2n = l2n
        self.conductors = conductors

    def _index(self, name):
        index = self.layout.find_layer(*DRAWN[name])
        return index if index is not None else self.layout.layer(*DRAWN[name])

    def terminal(self, layer, point):
        net = self.l2n.probe_net(self.conductors[layer], point)
        if net is None:
            raise LayoutError(f"nothing on {layer} at ({point.x}, {point.y}) dbu")
        names = frozenset(part for part in net.name.split(",") if part) if net.name else frozenset()
        return Terminal(net.cluster_id, names)

    def _beside(self, body, conductor_flat, conductor, kind):
        """The nets of the conductor pieces that touch a device body on its sides."""
        slivers = (conductor_flat & kdb.Region(body).sized(SLIVER)).merged()
        terminals = tuple(self.terminal(conductor, piece.bbox().center())
                          for piece in sorted(slivers.each(), key=lambda p: (p.bbox().left,
                                                                              p.bbox().bottom)))
        if len(terminals) != 2:
            centre = body.bbox().center()
            raise LayoutError(f"{kind} device at ({centre.x}, {centre.y}) dbu has "
                              f"{len(terminals)} terminals beside its body, not 2")
        return terminals

    def units(self, kind):
        if kind not in KINDS:
            raise ValueError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
        found = []
        if kind == "mos":
            diff = self.layer("diff") - self.layer("pnp")
            sd = diff - self.layer("poly")
            for gate in (diff & self.layer("poly")).each():
                found.append((gate, self._beside(gate, sd, "sd", "mos")))
        elif kind == "res":
            wire = self.layer("poly") - self.layer("poly_res")
            for body in (self.layer("poly") & self.layer("poly_res")).each():
                found.append((body, self._beside(body, wire, "poly", "res")))
        elif kind == "mim":
            for plate in self.layer("capm").each():
                centre = plate.bbox().center()
                found.append((plate, (self.terminal("met3", centre),)))
        else:
            for emitter in (self.layer("diff") & self.layer("pnp")).each():
                centre = emitter.bbox().center()
                found.append((emitter, (self.terminal("sd", centre),)))
        units = []
        for body, terminals in found:
            box = body.bbox()
            units.append(Unit(kind, box.left + box.right, box.bottom + box.top, terminals))
        return sorted(units, key=lambda unit: (unit.y2, unit.x2))
