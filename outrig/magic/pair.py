from dataclasses import dataclass

from .devices import MosUnit
from .guard import CONTACT, TAPS, check_width
from .rows import (FIRST_TRACK, LATCHUP_REACH, TRACK, TRACK_PITCH, UNIT_GAP, VIA2_PAD, VIA_PAD,
                   TrackedRows)
from .tcl import Rect, TclWriter

PATTERNS = ("ABBA", "ABBA/BAAB")
PORTS = ("DA", "DB", "GA", "GB", "S", "B")

TAP_WIDTH = 100         # tap column between the middle units, 0.5 um
TAP_SPACE = 110
BOTTOM_NETS = ("S", "DA", "DB")
TOP_NETS = ("GA", "GB")


def swapped(row):
    return row.translate(str.maketrans("AB", "BA"))


@dataclass(frozen=True)
class CommonCentroidPair(TrackedRows):
    """Two matched devices A and B in common centroid, in a guard ring."""

    name: str
    device: str
    w: float
    l: float
    units: int
    pattern: str = "ABBA"
    dummies: bool = True
    ring_width: float = 0.5

    ports = PORTS
    bottom_nets = BOTTOM_NETS
    top_nets = TOP_NETS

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

    def unit_parts(self):
        return [self.unit.extent.shift(x, y) for *_, x, y in self.units_placed()]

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

        self.draw_straps(tcl)
        ring.draw(tcl)
        if self.centre_tap:
            diffusion, contact, _ = TAPS[self.tap]
            column = self.tap_column()
            tcl.comment("tap column")
            tcl.paint(diffusion, column)
            tcl.paint("locali", column)
            tcl.paint(contact, column.grow(-(TAP_WIDTH - CONTACT) // 2, -40))

        return self.draw_ports(tcl, ring)
