from dataclasses import dataclass
from typing import NamedTuple

from .devices import MosUnit
from .guard import CONTACT, check_width
from .placement import half_row, symmetric_row
from .rows import (FIRST_TRACK, LATCHUP_REACH, TRACK, TRACK_PITCH, UNIT_GAP, VIA_PAD,
                   TrackedRows)
from .tcl import PER_UM, Rect, TclWriter, to_units

PLACEMENTS = ("interdigitated", "common-centroid")
PORTS = ("IN", "OUT", "S", "B")
KINDS = {"A": "input", "B": "output", "D": "dummy"}

BOTTOM_NETS = ("S",)
TOP_NETS = ("IN", "OUT")    # IN is also the gate track
GATE_GAP = 120              # poly to poly where two gate pads face each other, 0.6 um
STACK_GAP = 100             # poly to poly between diffusion ends of a column, 0.5 um
JOG_IN = 30                 # series jog from the gate edge, clear of the gate pad
JOG = 46


class PlacedUnit(NamedTuple):
    instance: str
    kind: str               # input, output or dummy
    row: int
    column: int
    level: int              # place in the column's series stack, 0 at the source
    x: int                  # channel centre, internal units
    y: int
    rotated: bool           # turned 180 degrees, gate pad below the channel


def rotate(rect):
    return Rect(-rect.x1, -rect.y1, -rect.x0, -rect.y0)


@dataclass(frozen=True)
class MatchedMirror(TrackedRows):
    """A diode-connected input device and a 1:N output device of one unit, in a guard ring."""

    name: str
    device: str
    w: float
    l: float
    input_units: int = 1
    ratio: int = 1
    series: int = 1
    placement: str = "interdigitated"
    dummies: bool = True
    guard: bool = True
    ring_width: float = 0.5

    ports = PORTS
    bottom_nets = BOTTOM_NETS
    top_nets = TOP_NETS

    def __post_init__(self):
        MosUnit(self.device, self.w, self.l)  # checks device, w and l
        for name in ("series", "input_units", "ratio"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{name}: {value!r} must be a whole number of 1 or more")
        if self.placement not in PLACEMENTS:
            raise ValueError(f"placement: {self.placement!r} is not one of {', '.join(PLACEMENTS)}")
        outputs = self.input_units * self.ratio
        if self.placement == "interdigitated" and self.input_units % 2 and outputs % 2:
            raise ValueError(f"input_units: {self.input_units} input and {outputs} output columns "
                             f"are both odd, so no row of them is symmetric about its centre")
        if self.placement == "common-centroid" and self.input_units % 2:
            raise ValueError(f"input_units: common-centroid needs an even number of input "
                             f"columns to split between two rows, not {self.input_units}")
        check_width(self.ring_width, "ring_width")
        if self.guard and self.unit.kind.polarity == "p":
            reach = self.latchup_reach(self.ring)
            if reach > LATCHUP_REACH:
                raise ValueError(f"input_units: {self.input_units} input and {outputs} output "
                                 f"columns of {self.series} units put p-diffusion "
                                 f"{reach / PER_UM:.2f} um from the n-tap ring, over the "
                                 f"{LATCHUP_REACH / PER_UM:.0f} um kept for LU.3")

    # UNIT AND STACK

    @property
    def pitch(self):
        return self.unit.diffusion.width + UNIT_GAP

    def level_offset(self, level):
        extent = self.unit.extent
        gate_step = 2 * extent.y1 + GATE_GAP
        diffusion_step = -2 * extent.y0 + STACK_GAP
        return (level + 1) // 2 * gate_step + level // 2 * diffusion_step

    def placed(self, rect, level, x, y):
        """A rectangle of the unit at the given stack level of a column at (x, y)."""
        rotated = level % 2 == 1
        return (rotate(rect) if rotated else rect).shift(x, y + self.level_offset(level))

    @property
    def top_level(self):
        return self.series - 1

    def top_edge(self):
        """Gate pad top of an upright top unit, diffusion top of a turned one."""
        unit = self.unit
        top = unit.gate_pad.y1 if self.top_level % 2 == 0 else -unit.diffusion.y0
        return self.level_offset(self.top_level) + top

    # ROWS AND TRACKS

    @property
    def rows(self):
        """Column order of each row, bottom row first: A input, B output, D dummy."""
        outputs = self.input_units * self.ratio
        if self.placement == "interdigitated":
            rows = [symmetric_row(self.input_units, outputs)]
        else:
            first = half_row(self.input_units // 2, outputs // 2)
            rows = [first, first[::-1]]
        if self.dummies:
            rows = ["D" + row + "D" for row in rows]
        return rows

    @property
    def columns(self):
        return len(self.rows[0])

    def _row_offsets(self):
        below = -self.unit.diffusion.y0 + FIRST_TRACK + TRACK // 2
        above = self.top_edge() + FIRST_TRACK + TRACK_PITCH * (len(TOP_NETS) - 1) + TRACK // 2
        return below, above

    def track_y(self, row, net):
        origin = self.row_origin(row)
        if net in BOTTOM_NETS:
            return origin + self.unit.diffusion.y0 - FIRST_TRACK
        return origin + self.top_edge() + FIRST_TRACK + TRACK_PITCH * TOP_NETS.index(net)

    def unit_x(self, column):
        return column * self.pitch

    def units_placed(self):
        """Every unit, dummies included, with its kind, row, column, stack level and channel centre."""
        placed = []
        count = {"A": 0, "B": 0, "D": 0}
        drop = self.unit.kind.diff_drop
        for row_index, row in enumerate(self.rows):
            for column, letter in enumerate(row):
                count[letter] += 1
                x, y = self.unit_x(column), self.row_origin(row_index)
                for level in range(self.series):
                    rotated = level % 2 == 1
                    centre = y + self.level_offset(level) + (drop if rotated else -drop)
                    placed.append(PlacedUnit(f"x{letter.lower()}{count[letter]}_{level + 1}",
                                             KINDS[letter], row_index, column, level,
                                             x, centre, rotated))
        return placed

    def centroids(self):
        """Mean channel centre of the input and of the output units."""
        points = {}
        for unit in self.units_placed():
            points.setdefault(unit.kind, []).append((unit.x, unit.y))
        return {kind: (sum(p[0] for p in spots) / len(spots), sum(p[1] for p in spots) / len(spots))
                for kind, spots in points.items() if kind != "dummy"}

    def track_span(self):
        # via pads of the drain jogs reach past the diffusion end
        half = self.unit.diffusion.x1 + VIA_PAD // 2
        return -half, self.unit_x(self.columns - 1) + half

    # RING AND LATCH-UP

    def unit_parts(self):
        unit = self.unit
        parts = []
        for row in range(len(self.rows)):
            for column in range(self.columns):
                x, y = self.unit_x(column), self.row_origin(row)
                parts += [self.placed(unit.extent, level, x, y) for level in range(self.series)]
        return parts

    def latchup_reach(self, ring):
        """Largest distance from any diffusion point to the nearest contact strip of the ring."""
        inner = ring.inner_rect
        inset = (to_units(ring.width) - CONTACT) // 2
        middle_x, middle_y = (inner.x0 + inner.x1) / 2, (inner.y0 + inner.y1) / 2
        reach = 0
        for unit in self.units_placed():
            column_x = self.unit_x(unit.column)
            diffusion = self.placed(self.unit.diffusion, unit.level, column_x,
                                    self.row_origin(unit.row))
            x = min(max(middle_x, diffusion.x0), diffusion.x1)
            y = min(max(middle_y, diffusion.y0), diffusion.y1)
            reach = max(reach, min(x - inner.x0, inner.x1 - x, y - inner.y0, inner.y1 - y))
        return reach + inset

    # DRAWING

    def _column(self, tcl, letter, row, x, y):
        unit = self.unit
        half_l = unit.half_l
        top = self.top_level

        # source stub to the S track
        source = self.placed(unit.stripe(-1), 0, x, y)
        track = self.track_y(row, "S")
        tcl.paint("metal1", Rect(source.x0, track, source.x1, source.y0 + 10))
        self._via1(tcl, (source.x0 + source.x1) // 2, track)

        # series joints: across the gate gap on the right, across the diffusion gap on the left
        for level in range(top):
            lower = self.placed(unit.stripe(+1), level, x, y)
            upper = self.placed(unit.stripe(-1), level + 1, x, y)
            if level % 2 == 0:
                tcl.paint("metal1", Rect(x + half_l + JOG_IN, lower.y1 - 60,
                                         x + half_l + JOG_IN + JOG, upper.y0 + 60))
            else:
                tcl.paint("metal1", Rect(lower.x0, lower.y1 - 10, lower.x1, upper.y0 + 10))

        # drain stub to the IN or OUT track
        drain = self.placed(unit.stripe(+1), top, x, y)
        track = self.track_y(row, "IN" if letter == "A" else "OUT")
        if top % 2 == 0:
            jog_x = x + half_l + JOG_IN
            tcl.paint("metal1", Rect(jog_x, drain.y1 - 60, jog_x + JOG, track))
            self._via1(tcl, jog_x + JOG // 2, track)
        else:
            tcl.paint("metal1", Rect(drain.x0, drain.y1 - 10, drain.x1, track))
            self._via1(tcl, (drain.x0 + drain.x1) // 2, track)

        # gates: facing pads joined on metal 1, a metal 2 line up the column
        gate_track = self.track_y(row, "IN")
        lowest = None
        for level in range(0, top, 2):
            below = self.placed(unit.gate_pad, level, x, y)
            above = self.placed(unit.gate_pad, level + 1, x, y)
            tcl.paint("metal1", Rect(below.x0, below.y0, below.x1, above.y1))
            middle = (below.y0 + above.y1) // 2
            self._via1(tcl, x, middle)
            lowest = middle if lowest is None else lowest
        if lowest is not None:
            tcl.paint("metal2", Rect(x - TRACK // 2, lowest - VIA_PAD // 2,
                                     x + TRACK // 2, gate_track))
        if top % 2 == 0:
            pad = self.placed(unit.gate_pad, top, x, y)
            tcl.paint("metal1", Rect(x - VIA_PAD // 2, pad.y0, x + VIA_PAD // 2, gate_track))
            self._via1(tcl, x, gate_track)

    def _dummy_column(self, tcl, column, x, y, ring):
        unit = self.unit
        for level in range(self.series):
            left, right = sorted((self.placed(unit.stripe(side), level, x, y) for side in (-1, 1)),
                                 key=lambda rect: rect.x0)
            pad = self.placed(unit.gate_pad, level, x, y)
            if level % 2 == 0:
                tcl.paint("metal1", Rect(left.x0, left.y1 - 40, right.x1, pad.y1))
            else:
                tcl.paint("metal1", Rect(left.x0, pad.y0, right.x1, left.y0 + 40))
            outer = left if column == 0 else right
            middle = (outer.y0 + outer.y1) // 2
            if column == 0:
                strap = Rect(ring.inner_rect.x0 - 10, middle - 40, outer.x1, middle + 40)
            else:
                strap = Rect(outer.x0, middle - 40, ring.inner_rect.x1 + 10, middle + 40)
            tcl.paint("metal1", strap)

    def _frame(self, tcl, ring):
        """Metal 1 of the ring alone, for a cell whose body is tapped by the level above."""
        tcl.comment("body frame without taps")
        well = ring.well_rect
        if well is not None:
            tcl.paint("nwell", well)
        for side in ring.sides():
            tcl.paint("metal1", side)

    def tcl(self):
        unit = self.unit
        ring = self.ring
        tcl = TclWriter()
        tcl.comment("unit device")
        tcl.device_cell("unit", f"{self.name}_scratch", unit.generator, unit.generator_params())
        tcl.new_cell(self.name)

        tcl.comment("units")
        for placed in self.units_placed():
            x, y = self.unit_x(placed.column), self.row_origin(placed.row)
            turn = " 180" if placed.rotated else ""
            tcl.lines.append(f"getcell $unit child 0 0 parent {x} "
                             f"{y + self.level_offset(placed.level)}{turn}")
            tcl.lines.append(f"identify {placed.instance}")

        tcl.comment("tracks")
        x0, end = self.track_span()[0], self.track_end()
        for row in range(len(self.rows)):
            for net in BOTTOM_NETS + TOP_NETS:
                y = self.track_y(row, net)
                tcl.paint("metal2", Rect(x0, y - TRACK // 2, end, y + TRACK // 2))

        tcl.comment("columns")
        for row_index, row in enumerate(self.rows):
            for column, letter in enumerate(row):
                x, y = self.unit_x(column), self.row_origin(row_index)
                if letter == "D":
                    self._dummy_column(tcl, column, x, y, ring)
                else:
                    self._column(tcl, letter, row_index, x, y)

        self.draw_straps(tcl)

        if self.guard:
            ring.draw(tcl)
        else:
            self._frame(tcl, ring)

        return self.draw_ports(tcl, ring)
