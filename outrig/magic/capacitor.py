from dataclasses import dataclass

from outrig.kit import CAPACITOR

from .guard import GuardRing, check_width
from .placement import symmetric_row
from .tcl import PER_UM, Rect, TclWriter, bounding, centred, to_units

UNIT_MIN_UM = 2.0       # wmin and lmin of the kit's generator
UNIT_MAX_UM = 30.0      # wmax and lmax

# Unit geometry, measured on Magic's generator with nx 1, ny 1 and ccov 100;
# tests/test_capacitor.py holds the model to what the generator draws.
PLATE_SURROUND = 40     # metal 3 beyond the MIM body, 0.2 um
CONTACT_RUN = 332       # metal 3 beyond the body's right edge to the end of the contact strip
BODY_SHIFT = -146       # body centre from the cell origin, the cell being centred on its metal 3
TOP_INSET = 39          # metal 4 top plate inside the body
PAD_NEAR = 232          # body edge to the near side of the via 3 strip's metal 4
PAD_WIDTH = 96
PAD_OVER = 28           # strip metal 4 beyond half the body length

# Magic's capm.11 wants 1.34 um from a MIM body to metal 3 of another plate, and the body sits
# 0.2 um inside its own plate, so the plates are spaced 1.5 um.
PLATE_GAP = 300
BUS = 400               # bus width, 2 um
BUS_GAP = 300           # plate to bus and bus to bus, 1.5 um
STUB = 200              # stub from a plate to its bus, 1 um
VIA_MARGIN = 40         # metal beyond a via 2 field, 0.2 um
RING_SPACE = 200        # content to the ring's inner edge, 1.0 um
LABEL = 40


@dataclass(frozen=True)
class MimUnit:
    """Geometry of one generated MIM unit about its cell origin, in internal units."""

    w: float
    l: float

    def __post_init__(self):
        for name, value in (("unit_w", self.w), ("unit_l", self.l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{name}: {value!r} is not a number of um")
            if value < UNIT_MIN_UM:
                raise ValueError(f"{name}: {value} um is under the kit's minimum MIM size "
                                 f"of {UNIT_MIN_UM} um")
            if value > UNIT_MAX_UM:
                raise ValueError(f"{name}: {value} um is over the kit's maximum MIM size "
                                 f"of {UNIT_MAX_UM} um")
            units = value * PER_UM
            if abs(units - round(units)) > 1e-6 or round(units) % 2:
                raise ValueError(f"{name}: {value} um must be a multiple of 0.01 um so that "
                                 f"the unit centres on the 5 nm grid")

    @property
    def body(self):
        half_w, half_l = to_units(self.w) // 2, to_units(self.l) // 2
        return Rect(BODY_SHIFT - half_w, -half_l, BODY_SHIFT + half_w, half_l)

    @property
    def plate(self):
        body = self.body
        return Rect(body.x0 - PLATE_SURROUND, body.y0 - PLATE_SURROUND,
                    body.x1 + CONTACT_RUN, body.y1 + PLATE_SURROUND)

    @property
    def top_plate(self):
        return self.body.grow(-TOP_INSET)

    @property
    def pad(self):
        """Metal 4 over the via 3 strip that brings the bottom plate up."""
        body = self.body
        return Rect(body.x1 + PAD_NEAR, body.y0 - PAD_OVER,
                    body.x1 + PAD_NEAR + PAD_WIDTH, body.y1 + PAD_OVER)

    @property
    def centre_x(self):
        return BODY_SHIFT

    def generator_params(self):
        return [("w", self.w), ("l", self.l), ("nx", 1), ("ny", 1)]


@dataclass(frozen=True)
class CapacitorArray:
    """MIM units in one row: sections A and B in common centroid on their own bottom plates with
    one common top plate, or a single section for decoupling, in a p-tap ring."""

    name: str
    unit_w: float
    unit_l: float
    units_a: int
    units_b: int = 0
    decoupling: bool = False
    dummies: bool = True
    ring_width: float = 0.5

    def __post_init__(self):
        MimUnit(self.unit_w, self.unit_l)  # checks unit_w and unit_l
        check_width(self.ring_width, "ring_width")
        for name, value in (("units_a", self.units_a), ("units_b", self.units_b)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ValueError(f"{name}: {value!r} must be a whole number of units")
        if self.units_a < 1:
            raise ValueError(f"units_a: {self.units_a} leaves section A empty")
        if self.decoupling:
            if self.units_b:
                raise ValueError(f"units_b: a decoupling array has one section, "
                                 f"so units_b must be 0, not {self.units_b}")
            if self.dummies:
                raise ValueError("dummies: a decoupling array has no dummy units, "
                                 "so dummies must be False")
        else:
            if self.units_b < 1:
                raise ValueError(f"units_b: {self.units_b} leaves section B empty; "
                                 f"a one-section array is a decoupling array")
            if self.units_a % 2 and self.units_b % 2:
                raise ValueError(f"units_b: {self.units_a} A and {self.units_b} B units are both "
                                 f"odd, and no row puts their centroids together")

    @property
    def unit(self):
        return MimUnit(self.unit_w, self.unit_l)

    @property
    def ports(self):
        return ("TOP", "BOT", "B") if self.decoupling else ("CA", "CB", "C", "B")

    @property
    def top_net(self):
        return "TOP" if self.decoupling else "C"

    @property
    def bottom_nets(self):
        return {"A": self.ports[1], "B": self.ports[1]} if self.decoupling \
            else {"A": "CA", "B": "CB"}

    @property
    def order(self):
        """Unit order along the row, left to right, dummies as D."""
        if self.decoupling:
            row = "A" * self.units_a
        else:
            row = symmetric_row(self.units_a, self.units_b)
        return "D" + row + "D" if self.dummies else row

    @property
    def rows(self):
        return [self.order]

    @property
    def pitch(self):
        return self.unit.plate.width + PLATE_GAP

    def units_placed(self):
        """(instance, section, row, column, x, y) of every unit, x and y at the MIM body centre."""
        placed = []
        count = {"A": 0, "B": 0, "D": 0}
        for column, kind in enumerate(self.order):
            count[kind] += 1
            placed.append((f"x{kind.lower()}{count[kind]}", kind, 0, column,
                           self.origin_x(column) + self.unit.centre_x, 0))
        return placed

    def origin_x(self, column):
        return column * self.pitch

    @property
    def span(self):
        plate = self.unit.plate
        return plate.x0, self.origin_x(len(self.order) - 1) + plate.x1

    def top_bus(self):
        x0, x1 = self.span
        y0 = self.unit.plate.y1 + BUS_GAP
        return Rect(x0, y0, x1, y0 + BUS)

    @property
    def bus_order(self):
        """Bottom-plate nets from the row outwards.

        The top plates' fringe field reaches the nearest bus all along the row, so that bus
        belongs to the larger section, where the fixed extra is the smaller part.
        """
        if self.decoupling:
            return (self.ports[1],)
        return ("CB", "CA") if self.units_b >= self.units_a else ("CA", "CB")

    def bottom_bus(self, net):
        x0, x1 = self.span
        y1 = self.unit.plate.y0 - BUS_GAP - self.bus_order.index(net) * (BUS + BUS_GAP)
        return Rect(x0, y1 - BUS, x1, y1)

    def wiring(self):
        """(group, layer, rect) of every shape drawn in the top cell, apart from the ring."""
        unit = self.unit
        top = self.top_bus()
        shapes = [("buses", "metal4", top)]
        shapes += [("buses", "metal2", self.bottom_bus(net)) for net in self.bus_order]

        for *_, x, _ in self.units_placed():
            plate = unit.top_plate
            shapes.append(("top plates to the top bus", "metal4",
                           Rect(x - STUB // 2, plate.y1 - STUB, x + STUB // 2, top.y1)))

        for _, kind, *_, x, _ in self.units_placed():
            if kind == "D":
                continue
            bus = self.bottom_bus(self.bottom_nets[kind])
            stub = Rect(x - STUB // 2, bus.y0, x + STUB // 2, unit.plate.y0 + STUB)
            shapes.append(("bottom plates to their buses", "metal3", stub))
            shapes.append(("bottom plates to their buses", "via2",
                           Rect(stub.x0 + VIA_MARGIN, bus.y0 + VIA_MARGIN,
                                stub.x1 - VIA_MARGIN, bus.y1 - VIA_MARGIN)))

        for _, kind, _, column, _, _ in self.units_placed():
            if kind == "D":
                pad = unit.pad.shift(self.origin_x(column), 0)
                shapes.append(("dummy bottom plates to the top bus", "metal4",
                               Rect(pad.x0, pad.y1 - STUB, pad.x1, top.y1)))
        return shapes

    def content(self):
        """Bounding box of the units, buses and stubs."""
        plate = self.unit.plate
        parts = [plate.shift(self.origin_x(column), 0) for column in range(len(self.order))]
        parts += [rect for _, _, rect in self.wiring()]
        return bounding(parts)

    @property
    def ring(self):
        content = self.content()
        inner = content.grow(RING_SPACE)
        return GuardRing("ptap", tuple(v / PER_UM for v in (inner.x0, inner.y0, inner.x1, inner.y1)),
                         self.ring_width,
                         tuple(v / PER_UM for v in (content.x0, content.y0, content.x1, content.y1)))

    def tcl(self):
        ring = self.ring
        tcl = TclWriter()
        tcl.comment("unit capacitor")
        tcl.device_cell("unit", f"{self.name}_scratch", CAPACITOR, self.unit.generator_params())
        tcl.new_cell(self.name)

        tcl.comment("units")
        for instance, _, _, column, _, _ in self.units_placed():
            tcl.place("unit", instance, self.origin_x(column), 0)

        group = None
        for name, layer, rect in self.wiring():
            if name != group:
                tcl.comment(name)
                group = name
            tcl.paint(layer, rect)

        ring.draw(tcl)

        tcl.comment("ports")
        for index, net in enumerate(self.ports, start=1):
            if net == "B":
                side = ring.metal("bottom")
                rect = centred((side.x0 + side.x1) // 2, (side.y0 + side.y1) // 2, LABEL, LABEL)
                tcl.label(net, "metal1", rect, index)
                continue
            if net == self.top_net:
                bus, layer = self.top_bus(), "metal4"
            else:
                bus, layer = self.bottom_bus(net), "metal2"
            rect = centred(bus.x0 + BUS // 2, (bus.y0 + bus.y1) // 2, LABEL, LABEL)
            tcl.label(net, layer, rect, index)
        tcl.save(self.name)
        tcl.save_cell_of("unit")
        return tcl.text()
