from dataclasses import dataclass

from outrig.kit import RESISTOR_WIDTHS, resistor_model

from .guard import GuardRing, check_width
from .placement import symmetric_row
from .tcl import PER_UM, Rect, TclWriter, bounding, centred, to_units

CONNECTIONS = ("series", "parallel")
PORTS = ("P", "T", "N", "B")
LENGTH_MIN_UM = 0.5     # lmin of the kit generator

# Unit geometry as the kit generator draws it with guard 0, about the cell origin. The body is
# 0.16 um shorter than l (Magic extracts l + 0.16), and each end contact is 2.16 um long.
BODY_TRIM = 16
END_CONTACT = 432
PAD_INSET = 10          # end pad metal 1 inside the poly edge
PAD_START = 5           # pad metal 1 from the body end
PAD_END = 426

UNIT_SPACE = 96         # poly to poly, 0.48 um, as the generator spaces an nx array
STUB_MIN = 80           # metal 1 from a pad to its track, 0.4 um at least
TRACK = 160             # metal 2 track, 0.8 um
TRACK_SPACE = 60
FIRST_TRACK = 60        # pad end to the first track
VIA_INSET = 12
RING_SPACE = 200        # content to the ring's inner edge, 1.0 um
LABEL = 40


def other(side):
    return "top" if side == "bottom" else "bottom"


def arrangement(units_a, units_b):
    try:
        return symmetric_row(units_a, units_b)
    except ValueError as error:
        raise ValueError(f"units_a: {error}") from None


@dataclass(frozen=True)
class Net:
    name: str
    side: str           # "top" or "bottom" end of the units
    columns: tuple


@dataclass(frozen=True)
class ResistorArray:
    """Two sections A and B of equal res_high_po units, interleaved about the centre, in a p-tap ring."""

    name: str
    width: float
    length: float
    units_a: int
    units_b: int
    connection: str = "series"
    dummies: bool = True
    ring_width: float = 0.5

    def __post_init__(self):
        if self.width not in RESISTOR_WIDTHS:
            raise ValueError(f"width: {self.width} um is not a res_high_po width; the kit has "
                             f"{', '.join(str(w) for w in RESISTOR_WIDTHS)} um")
        if not isinstance(self.length, (int, float)) or self.length < LENGTH_MIN_UM:
            raise ValueError(f"length: {self.length!r} um is under the generator's minimum "
                             f"of {LENGTH_MIN_UM} um")
        if abs(self.length * 100 - round(self.length * 100)) > 1e-6:
            raise ValueError(f"length: {self.length} um must be a multiple of 0.01 um so that "
                             f"the unit centres on the grid")
        for name in ("units_a", "units_b"):
            count = getattr(self, name)
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise ValueError(f"{name}: {count!r} must be a whole number of 1 or more")
        if self.connection not in CONNECTIONS:
            raise ValueError(f"connection: {self.connection!r} is not one of "
                             f"{', '.join(CONNECTIONS)}")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} must be True or False")
        check_width(self.ring_width, "ring_width")
        arrangement(self.units_a, self.units_b)

    # UNIT

    @property
    def device(self):
        return resistor_model(self.width)

    @property
    def half_width(self):
        return to_units(self.width) // 2

    @property
    def half_body(self):
        return to_units(self.length) // 2 - BODY_TRIM

    def pad(self, side, x=0):
        """End pad metal 1 that the generator draws, for the unit at x."""
        inset = self.half_width - PAD_INSET
        start, end = self.half_body + PAD_START, self.half_body + PAD_END
        if side == "top":
            return Rect(x - inset, start, x + inset, end)
        return Rect(x - inset, -end, x + inset, -start)

    def unit_extent(self, x=0):
        reach = self.half_body + END_CONTACT
        return Rect(x - self.half_width, -reach, x + self.half_width, reach)

    def generator_params(self):
        return [("w", self.width), ("l", self.length), ("m", 1), ("nx", 1),
                ("guard", 0), ("full_metal", 1)]

    # PLACEMENT

    @property
    def order(self):
        """Sections in column order, dummies as D."""
        order = arrangement(self.units_a, self.units_b)
        return "D" + order + "D" if self.dummies else order

    @property
    def pitch(self):
        return 2 * self.half_width + UNIT_SPACE

    def column_x(self, column):
        return column * self.pitch

    @property
    def centre_x(self):
        return self.column_x(len(self.order) - 1) // 2

    def units_placed(self):
        """(instance, section, column, x) of every unit in column order; section is A, B or D."""
        placed, count = [], {"A": 0, "B": 0, "D": 0}
        for column, section in enumerate(self.order):
            count[section] += 1
            placed.append((f"x{section.lower()}{count[section]}", section, column,
                           self.column_x(column)))
        return placed

    def columns_of(self, section):
        return [column for _, kind, column, _ in self.units_placed() if kind == section]

    @property
    def drawn_ratio(self):
        """R_B / R_A as drawn: units_b / units_a in series, units_a / units_b in parallel."""
        if self.connection == "series":
            return self.units_b / self.units_a
        return self.units_a / self.units_b

    # NETS

    def ends(self):
        """Nets of the unit ends, and the unit end that carries each port label of a series array."""
        a, b = self.columns_of("A"), self.columns_of("B")
        if self.connection == "parallel":
            return ([Net("P", "bottom", tuple(a)), Net("T", "top", tuple(sorted(a + b))),
                     Net("N", "bottom", tuple(b))], {})

        # A runs left to right from its bottom end; B starts on the side where A ends, at its
        # unit nearest to A's last
        if abs(b[-1] - a[-1]) < abs(b[0] - a[-1]):
            b = b[::-1]
        a_end = "top" if len(a) % 2 else "bottom"
        b_end = other(a_end) if len(b) % 2 else a_end
        nets = self._chain("a", a, "bottom") + self._chain("b", b, a_end)
        nets += [Net("P", "bottom", (a[0],)), Net("T", a_end, tuple(sorted({a[-1], b[0]}))),
                 Net("N", b_end, (b[-1],))]
        labels = {"P": ("bottom", a[0]), "T": (a_end, a[-1]), "N": (b_end, b[-1])}
        return nets, labels

    def _chain(self, prefix, columns, start):
        links, side = [], other(start)
        for index in range(len(columns) - 1):
            links.append(Net(f"{prefix}{index + 1}", side, (columns[index], columns[index + 1])))
            side = other(side)
        return links

    @property
    def nets(self):
        return self.ends()[0]

    def tracks(self):
        """Track index of every net that spans more than one column, per side."""
        assigned = {}
        for side in ("top", "bottom"):
            used = []
            spans = sorted((net for net in self.nets if net.side == side and len(net.columns) > 1),
                           key=lambda net: (min(net.columns) - max(net.columns), min(net.columns)))
            for net in spans:
                low, high = min(net.columns), max(net.columns)
                track = 0
                while any(t == track and not (high < l or low > h) for t, l, h in used):
                    track += 1
                used.append((track, low, high))
                assigned[net.name] = track
        return assigned

    def track_count(self, side):
        tracks = self.tracks()
        return 1 + max((tracks[net.name] for net in self.nets
                        if net.side == side and net.name in tracks), default=-1)

    def track_y(self, side, track):
        offset = self.half_body + PAD_END + FIRST_TRACK + TRACK // 2 + track * (TRACK + TRACK_SPACE)
        return offset if side == "top" else -offset

    @property
    def stub_half(self):
        return max(self.half_width - PAD_INSET, STUB_MIN // 2)

    def track_rect(self, net, track):
        y = self.track_y(net.side, track)
        x0 = self.column_x(min(net.columns)) - self.stub_half
        x1 = self.column_x(max(net.columns)) + self.stub_half
        return Rect(x0, y - TRACK // 2, x1, y + TRACK // 2)

    def content(self):
        parts = [self.unit_extent(x) for *_, x in self.units_placed()]
        tracks = self.tracks()
        parts += [self.track_rect(net, tracks[net.name]) for net in self.nets if net.name in tracks]
        return bounding(parts)

    @property
    def ring(self):
        inner = self.content().grow(RING_SPACE)
        return GuardRing("ptap", tuple(v / PER_UM for v in (inner.x0, inner.y0, inner.x1, inner.y1)),
                         self.ring_width)

    # DRAWING

    def tcl(self):
        ring = self.ring
        tracks = self.tracks()
        nets, labels = self.ends()
        tcl = TclWriter()
        tcl.comment("unit resistor")
        tcl.device_cell("unit", f"{self.name}_scratch", self.device, self.generator_params())
        tcl.new_cell(self.name)

        tcl.comment("units")
        for instance, _, _, x in self.units_placed():
            tcl.place("unit", instance, x, 0)

        tcl.comment("end pads")
        for *_, x in self.units_placed():
            for side in ("top", "bottom"):
                tcl.paint("metal1", self.pad(side, x))

        tcl.comment("tracks and stubs")
        for net in nets:
            if net.name not in tracks:
                continue
            track = self.track_rect(net, tracks[net.name])
            tcl.paint("metal2", track)
            for column in net.columns:
                x = self.column_x(column)
                pad = self.pad(net.side, x)
                if net.side == "top":
                    stub = Rect(x - self.stub_half, pad.y0, x + self.stub_half, track.y1)
                else:
                    stub = Rect(x - self.stub_half, track.y0, x + self.stub_half, pad.y1)
                tcl.paint("metal1", stub)
                tcl.paint("via1", Rect(stub.x0 + VIA_INSET, track.y0 + VIA_INSET,
                                       stub.x1 - VIA_INSET, track.y1 - VIA_INSET))

        if self.dummies:
            tcl.comment("dummies tied to the ring")
            inner = ring.inner_rect
            for _, section, column, x in self.units_placed():
                if section != "D":
                    continue
                for side in ("top", "bottom"):
                    pad = self.pad(side, x)
                    if column == 0:
                        strap = Rect(inner.x0 - 10, pad.y0, pad.x1, pad.y1)
                    else:
                        strap = Rect(pad.x0, pad.y0, inner.x1 + 10, pad.y1)
                    tcl.paint("metal1", strap)

        ring.draw(tcl)

        tcl.comment("ports")
        by_name = {net.name: net for net in nets}
        for index, port in enumerate(PORTS, start=1):
            if port == "B":
                side = ring.metal("bottom")
                rect = centred((side.x0 + side.x1) // 2, (side.y0 + side.y1) // 2, LABEL, LABEL)
                tcl.label(port, "metal1", rect, index)
            elif port in labels or len(by_name[port].columns) == 1:
                side, column = labels.get(port, (by_name[port].side, by_name[port].columns[0]))
                pad = self.pad(side, self.column_x(column))
                rect = centred((pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2, LABEL, LABEL)
                tcl.label(port, "metal1", rect, index)
            else:
                track = self.track_rect(by_name[port], tracks[port])
                rect = centred(self.centre_x, (track.y0 + track.y1) // 2, LABEL, LABEL)
                tcl.label(port, "metal2", rect, index)
        tcl.save(self.name)
        tcl.save_cell_of("unit")
        return tcl.text()
