from dataclasses import dataclass

from .devices import MosUnit
from .guard import CONTACT, TAPS, GuardRing, check_width
from .tcl import PER_UM, Rect, TclWriter, bounding, centred

PATTERNS = ("ABBA", "ABBA/BAAB")
PORTS = ("DA", "DB", "GA", "GB", "S", "B")

UNIT_GAP = 200          # diffusion to diffusion between units, 1.0 um
TRACK = 80              # metal 2 track width, 0.4 um
TRACK_PITCH = 160
FIRST_TRACK = 200       # diffusion edge or gate contact to the first track
VIA_PAD = 80
VIA1 = 52
VIA2 = 60
VIA2_PAD = 100
STRAP = 80              # metal 3 strap between rows
STRAP_PITCH = 200
ROW_SPACE = 160
RING_SPACE = 120        # content to the ring's inner edge, 0.6 um
TAP_WIDTH = 100         # tap column between the middle units, 0.5 um
TAP_SPACE = 110
LATCHUP_REACH = 2800    # diffusion to tap, 14 um against the 15 um of LU.3
BOTTOM_NETS = ("S", "DA", "DB")
TOP_NETS = ("GA", "GB")


def swapped(row):
    return row.translate(str.maketrans("AB", "BA"))


@dataclass(frozen=True)
class CommonCentroidPair:
    """Two matched devices A and B in common centroid, in a guard ring."""

    name: str
    device: str
    w: float
    l: float
    units: int
    pattern: str = "ABBA"
    dummies: bool = True
    ring_width: float = 0.5

    def __post_init__(self):
        MosUnit(self.device, self.w, self.l)  # checks device, w and l
        if self.pattern not in PATTERNS:
            raise ValueError(f"pattern: {self.pattern!r} is not one of {', '.join(PATTERNS)}")
        if not isinstance(self.units, int) or self.units < 1:
            raise ValueError(f"units: {self.units!r} must be a whole number of 1 or more")
        if self.units % 2:
            raise ValueError(f"units: pattern {self.pattern} needs an even number of "
                             f"units a side, not {self.units}")
        check_width(self.ring_width, "ring_width")
        if self.centre_tap and self.columns * self.pitch // 4 > LATCHUP_REACH:
            raise ValueError(f"units: a row of {self.units} units a side is too long for "
                             f"one tap column between its middle units")

    @property
    def unit(self):
        return MosUnit(self.device, self.w, self.l)

    @property
    def tap(self):
        return "ptap" if self.unit.kind.polarity == "n" else "ntap"

    @property
    def rows(self):
        """Unit order of each row, bottom row first, dummies as D."""
        if self.pattern == "ABBA":
            rows = ["ABBA" * (self.units // 2)]
        else:
            first = ("ABBA" * self.units)[:self.units]
            rows = [first, swapped(first)]
        if self.dummies:
            rows = ["D" + row + "D" for row in rows]
        return rows

    @property
    def pitch(self):
        return self.unit.diffusion.width + UNIT_GAP

    def _row_offsets(self):
        unit = self.unit
        below = unit.half_w + unit.kind.diff_drop + FIRST_TRACK \
            + TRACK_PITCH * (len(BOTTOM_NETS) - 1) + TRACK // 2
        above = unit.gate_pad.y1 + FIRST_TRACK + TRACK_PITCH * (len(TOP_NETS) - 1) + TRACK // 2
        return below, above

    def row_origin(self, index):
        below, above = self._row_offsets()
        return below + index * (below + above + ROW_SPACE)

    def track_y(self, row, net):
        unit = self.unit
        origin = self.row_origin(row)
        if net in BOTTOM_NETS:
            return origin + unit.diffusion.y0 - FIRST_TRACK - TRACK_PITCH * BOTTOM_NETS.index(net)
        return origin + unit.gate_pad.y1 + FIRST_TRACK + TRACK_PITCH * TOP_NETS.index(net)

    @property
    def centre_tap(self):
        """A tap column splits each row when a row end is out of the ring's reach."""
        half_row = (self.columns * self.pitch - UNIT_GAP) // 2
        return self.unit.kind.polarity == "p" and half_row > LATCHUP_REACH

    @property
    def tap_extra(self):
        return TAP_WIDTH + 2 * TAP_SPACE - UNIT_GAP if self.centre_tap else 0

    def unit_x(self, column):
        extra = self.tap_extra if column >= self.columns // 2 else 0
        return column * self.pitch + extra

    def tap_column(self):
        middle = (self.unit_x(self.columns // 2 - 1) + self.unit_x(self.columns // 2)) // 2
        inner = self.ring.inner_rect
        return Rect(middle - TAP_WIDTH // 2, inner.y0 - 10, middle + TAP_WIDTH // 2, inner.y1 + 10)

    def units_placed(self):
        """(instance, kind, row, column, x, y) for every unit, dummies included."""
        placed = []
        count = {"A": 0, "B": 0, "D": 0}
        for row_index, row in enumerate(self.rows):
            for column, kind in enumerate(row):
                count[kind] += 1
                placed.append((f"x{kind.lower()}{count[kind]}", kind, row_index, column,
                               self.unit_x(column), self.row_origin(row_index)))
        return placed

    @property
    def columns(self):
        return len(self.rows[0])

    def track_span(self):
        half = self.unit.diffusion.x1
        return -half, self.unit_x(self.columns - 1) + half

    def strap_x(self, net):
        nets = BOTTOM_NETS + TOP_NETS
        return self.track_span()[1] + FIRST_TRACK + STRAP_PITCH * nets.index(net)

    def content(self):
        unit = self.unit
        parts = [unit.extent.shift(x, y) for *_, x, y in self.units_placed()]
        x0, x1 = self.track_span()
        if len(self.rows) > 1:
            x1 = self.strap_x(TOP_NETS[-1]) + VIA2_PAD // 2
        for row in range(len(self.rows)):
            for net in BOTTOM_NETS + TOP_NETS:
                y = self.track_y(row, net)
                parts.append(Rect(x0, y - VIA_PAD // 2, x1, y + VIA_PAD // 2))
        return bounding(parts)

    @property
    def ring(self):
        inner = self.content().grow(RING_SPACE)
        return GuardRing(self.tap, tuple(v / PER_UM for v in
                                         (inner.x0, inner.y0, inner.x1, inner.y1)),
                         self.ring_width)

    def _via1(self, tcl, x, y):
        tcl.paint("metal1", centred(x, y, VIA_PAD, VIA_PAD))
        tcl.paint("via1", centred(x, y, VIA1, VIA1))

    def tcl(self):
        unit = self.unit
        ring = self.ring
        tcl = TclWriter()
        tcl.comment("unit device")
        tcl.device_cell("unit", f"{self.name}_scratch", unit.generator, unit.generator_params())
        tcl.new_cell(self.name)

        tcl.comment("units")
        for instance, *_, x, y in self.units_placed():
            tcl.place("unit", instance, x, y)

        tcl.comment("tracks")
        x0, x1 = self.track_span()
        for row in range(len(self.rows)):
            for net in BOTTOM_NETS + TOP_NETS:
                y = self.track_y(row, net)
                end = self.strap_x(net) + VIA2_PAD // 2 if len(self.rows) > 1 else x1
                tcl.paint("metal2", Rect(x0, y - TRACK // 2, end, y + TRACK // 2))

        tcl.comment("source, drain and gate stubs")
        for _, kind, row, _, x, y in self.units_placed():
            if kind == "D":
                continue
            source, drain = unit.stripe(-1).shift(x, y), unit.stripe(+1).shift(x, y)
            for stripe, net in ((source, "S"), (drain, "D" + kind)):
                track = self.track_y(row, net)
                tcl.paint("metal1", Rect(stripe.x0, track, stripe.x1, stripe.y0 + 10))
                self._via1(tcl, (stripe.x0 + stripe.x1) // 2, track)
            pad = unit.gate_pad.shift(x, y)
            track = self.track_y(row, "G" + kind)
            tcl.paint("metal1", Rect(x - VIA_PAD // 2, pad.y0, x + VIA_PAD // 2, track))
            self._via1(tcl, x, track)

        if self.dummies:
            tcl.comment("dummies tied to the ring")
            for _, kind, _, column, x, y in self.units_placed():
                if kind != "D":
                    continue
                left, right = unit.stripe(-1).shift(x, y), unit.stripe(+1).shift(x, y)
                pad = unit.gate_pad.shift(x, y)
                tcl.paint("metal1", Rect(left.x0, left.y1 - 40, right.x1, pad.y1))
                outer = left if column == 0 else right
                mid = (outer.y0 + outer.y1) // 2
                if column == 0:
                    strap = Rect(ring.inner_rect.x0 - 10, mid - 40, outer.x1, mid + 40)
                else:
                    strap = Rect(outer.x0, mid - 40, ring.inner_rect.x1 + 10, mid + 40)
                tcl.paint("metal1", strap)

        if len(self.rows) > 1:
            tcl.comment("straps between rows")
            for net in BOTTOM_NETS + TOP_NETS:
                x = self.strap_x(net)
                ys = [self.track_y(row, net) for row in range(len(self.rows))]
                tcl.paint("metal3", Rect(x - STRAP // 2, min(ys) - VIA2_PAD // 2,
                                         x + STRAP // 2, max(ys) + VIA2_PAD // 2))
                for y in ys:
                    tcl.paint("metal2", centred(x, y, VIA2_PAD, VIA2_PAD))
                    tcl.paint("via2", centred(x, y, VIA2, VIA2))

        ring.draw(tcl)
        if self.centre_tap:
            diffusion, contact, _ = TAPS[self.tap]
            column = self.tap_column()
            tcl.comment("tap column")
            tcl.paint(diffusion, column)
            tcl.paint("locali", column)
            tcl.paint(contact, column.grow(-(TAP_WIDTH - CONTACT) // 2, -40))

        tcl.comment("ports")
        for index, net in enumerate(PORTS, start=1):
            if net == "B":
                side = ring.metal("bottom")
                rect = centred((side.x0 + side.x1) // 2, (side.y0 + side.y1) // 2, 40, 40)
                tcl.label(net, "metal1", rect, index)
            else:
                y = self.track_y(0, net)
                tcl.label(net, "metal2", centred(x0 + VIA_PAD, y, 40, 40), index)
        tcl.save(self.name)
        tcl.save_cell_of("unit")
        return tcl.text()
