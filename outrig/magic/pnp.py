from dataclasses import dataclass

from outrig.kit import PNP

from .tcl import Rect, TclWriter, centred

PORTS = ("E1", "EN", "B", "C")


@dataclass(frozen=True)
class PnpUnit:
    """One kit pnp_05v5 cell, measured about its emitter centre in internal units."""

    device: str
    kit_cell: str
    half_pitch: int     # emitter centre to the outer edge of the collector tap
    cell_centre: int    # emitter centre from the kit cell's origin
    pad_half: int       # half width of the emitter's metal 1 pad

    @property
    def pitch(self):
        return 2 * self.half_pitch

    @property
    def tap_inner(self):
        return self.half_pitch - TAP_BAND

    @property
    def base_ring(self):
        """Distance from the emitter centre to the middle of the base ring."""
        return self.half_pitch - (BASE_NEAR + BASE_FAR) // 2


# The kit's fixed cells, as placed by Magic's generator at its own xstep of 3.72 and 6.44 um, so
# that neighbours share their collector tap. tests/test_pnp.py holds this model to the kit cells.
UNITS = {
    0.68: PnpUnit(*PNP[0.68], half_pitch=372, cell_centre=398, pad_half=83),
    3.4: PnpUnit(*PNP[3.4], half_pitch=644, cell_centre=670, pad_half=305),
}

# Both kit cells, measured inwards from the outer edge of the collector tap
TAP_BAND = 99           # collector tap on local interconnect
BASE_NEAR = 163         # base ring on local interconnect, 0.36 um wide
BASE_FAR = 235

MCON = 34
VIA1 = 52
VIA2 = 56
TRACK = 60              # metal 2 track, 0.3 um
STUB = 60               # metal 1 from the emitter pad to its track
BASE_PAD = 64
FIRST_TRACK = 67        # emitter pad edge to the middle of the EN track
TRACK_STEP = 110
STRAP = 60              # metal 1 strap of a dummy
SPINE = 80              # metal 3 spine, 0.4 um
SPINE_STEP = 160
SPINE_GAP = 100         # collector tap edge to the first spine
LABEL = 40


def pair_offsets(half):
    """Offsets from the centre in point-symmetric pairs, nearest first, one of each pair listed."""
    offsets = [(dx, dy) for dy in range(0, half + 1) for dx in range(-half, half + 1)
               if dy > 0 or dx > 0]
    return sorted(offsets, key=lambda o: (o[0] ** 2 + o[1] ** 2, abs(o[1]), -o[0], o[1]))


@dataclass(frozen=True)
class PnpArray:
    """A single pnp_05v5 unit in the centre of N units placed point-symmetric about it."""

    name: str
    emitter: float
    ratio: int
    dummies: bool = False

    tap = "ptap"
    ports = PORTS

    def __post_init__(self):
        if isinstance(self.emitter, bool) or self.emitter not in UNITS:
            raise ValueError(f"emitter: {self.emitter!r} um is not a pnp_05v5 emitter of the kit; "
                             f"it has {' and '.join(str(size) for size in UNITS)} um")
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, int):
            raise ValueError(f"ratio: {self.ratio!r} must be a whole number of units")
        if self.ratio < 2 or self.ratio % 2:
            raise ValueError(f"ratio: 1:{self.ratio} has no layout with the single unit in the "
                             f"centre and the others in point-symmetric pairs; it must be even "
                             f"and 2 or more")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} must be True or False")

    @property
    def unit(self):
        return UNITS[self.emitter]

    @property
    def device(self):
        return self.unit.device

    # PLACEMENT

    @property
    def core(self):
        """Side of the smallest odd square that holds the single unit and its N partners."""
        side = 3
        while side * side - 1 < self.ratio:
            side += 2
        return side

    @property
    def rows(self):
        """Unit order of each row, bottom row first, left to right, dummies as D."""
        half = self.core // 2
        grid = [["D"] * self.core for _ in range(self.core)]
        grid[half][half] = "A"
        for dx, dy in pair_offsets(half)[:self.ratio // 2]:
            grid[half + dy][half + dx] = "B"
            grid[half - dy][half - dx] = "B"
        rows = ["".join(row) for row in grid]
        if self.dummies:
            edge = "D" * (self.core + 2)
            rows = [edge] + ["D" + row + "D" for row in rows] + [edge]
        return rows

    @property
    def side(self):
        return len(self.rows)

    def units_placed(self):
        """(instance, section, row, column, x, y) of every unit, x and y at the emitter centre."""
        placed, count = [], {"A": 0, "B": 0, "D": 0}
        pitch = self.unit.pitch
        for row_index, row in enumerate(self.rows):
            for column, kind in enumerate(row):
                count[kind] += 1
                placed.append((f"x{kind.lower()}{count[kind]}", kind, row_index, column,
                               column * pitch, row_index * pitch))
        return placed

    def centroids(self):
        points = {}
        for _, kind, _, _, x, y in self.units_placed():
            points.setdefault(kind, []).append((x, y))
        return {kind: (sum(x for x, _ in group) / len(group), sum(y for _, y in group) / len(group))
                for kind, group in points.items()}

    @property
    def outline(self):
        """Outer edge of the collector tap that runs round the array."""
        half, far = self.unit.half_pitch, (self.side - 1) * self.unit.pitch
        return Rect(-half, -half, far + half, far + half)

    # ROUTING

    def track_y(self, row, net):
        unit = self.unit
        centre = row * unit.pitch
        if net == "B":
            return centre - unit.base_ring
        offset = unit.pad_half + FIRST_TRACK + (TRACK_STEP if net == "E1" else 0)
        return centre + offset

    def tracks(self):
        """(net, row, first column) of every metal 2 track."""
        nets = {"A": ("E1", "B"), "B": ("EN", "B")}
        found = {}
        for _, kind, row, column, _, _ in self.units_placed():
            for net in nets.get(kind, ()):
                key = (net, row)
                found[key] = min(found.get(key, column), column)
        return sorted((net, row, column) for (net, row), column in found.items())

    def spine_x(self, net):
        index = ("E1", "EN", "B").index(net)
        return self.outline.x1 + SPINE_GAP + SPINE // 2 + index * SPINE_STEP

    def spine(self, net):
        ys = [self.track_y(row, track) for track, row, _ in self.tracks()]
        x = self.spine_x(net)
        return Rect(x - SPINE // 2, min(ys) - VIA2 // 2 - 10, x + SPINE // 2, max(ys) + VIA2 // 2 + 10)

    def collector_strip(self):
        """Metal 1 over the bottom collector tap, which carries C."""
        outline = self.outline
        return Rect(outline.x0 + 10, outline.y0 + 10, outline.x1 - 10, outline.y0 + TAP_BAND - 9)

    # DRAWING

    def tcl(self):
        unit = self.unit
        tcl = TclWriter()
        tcl.comment("unit pnp")
        tcl.device_cell("unit", f"{self.name}_scratch", unit.device, [("nx", 1), ("ny", 1)])
        tcl.new_cell(self.name)

        tcl.comment("units")
        for instance, _, _, _, x, y in self.units_placed():
            tcl.place("unit", instance, x - unit.cell_centre, y - unit.cell_centre)

        tcl.comment("emitter stubs and base contacts")
        for _, kind, row, _, x, y in self.units_placed():
            if kind == "D":
                continue
            track = self.track_y(row, "E1" if kind == "A" else "EN")
            tcl.paint("metal1", Rect(x - STUB // 2, y, x + STUB // 2, track + VIA1 // 2 + 6))
            tcl.paint("via1", centred(x, track, VIA1, VIA1))
            base = self.track_y(row, "B")
            tcl.paint("viali", centred(x, base, MCON, MCON))
            tcl.paint("metal1", centred(x, base, BASE_PAD, BASE_PAD))
            tcl.paint("via1", centred(x, base, VIA1, VIA1))

        tcl.comment("dummies tied to the collector")
        half = unit.half_pitch
        for _, kind, _, _, x, y in self.units_placed():
            if kind != "D":
                continue
            tcl.paint("metal1", Rect(x - half + 20, y - STRAP // 2, x, y + STRAP // 2))
            tcl.paint("viali", centred(x - unit.base_ring, y, MCON, MCON))
            tcl.paint("viali", centred(x - half + TAP_BAND // 2, y, MCON, MCON))

        tcl.comment("tracks")
        for net, row, column in self.tracks():
            y = self.track_y(row, net)
            x0 = column * unit.pitch - BASE_PAD // 2
            tcl.paint("metal2", Rect(x0, y - TRACK // 2, self.spine(net).x1, y + TRACK // 2))

        tcl.comment("spines")
        for net in ("E1", "EN", "B"):
            spine = self.spine(net)
            tcl.paint("metal3", spine)
            for track, row, _ in self.tracks():
                if track == net:
                    tcl.paint("via2", centred(self.spine_x(net), self.track_y(row, net), VIA2, VIA2))

        tcl.comment("collector strip")
        strip = self.collector_strip()
        tcl.paint("metal1", strip)
        tcl.paint("viali", Rect(strip.x0 + 20, strip.y0 + 23, strip.x1 - 20, strip.y0 + 23 + MCON))

        tcl.comment("ports")
        for index, net in enumerate(PORTS, start=1):
            if net == "C":
                rect = centred(strip.x0 + LABEL, (strip.y0 + strip.y1) // 2, LABEL, LABEL)
                tcl.label(net, "metal1", rect, index)
            else:
                spine = self.spine(net)
                rect = centred(self.spine_x(net), spine.y0 + LABEL, LABEL, LABEL)
                tcl.label(net, "metal3", rect, index)
        tcl.save(self.name)
        return tcl.text()
