from .devices import MosUnit
from .guard import GuardRing
from .tcl import PER_UM, Rect, bounding, centred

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
LATCHUP_REACH = 2800    # diffusion to tap, 14 um against the 15 um of LU.3
LABEL = 40


class TrackedRows:
    """Rows of one MOS unit on metal 2 tracks, joined by metal 3 straps, inside a tap ring."""

    @property
    def unit(self):
        return MosUnit(self.device, self.w, self.l)

    @property
    def tap(self):
        return "ptap" if self.unit.kind.polarity == "n" else "ntap"

    @property
    def nets(self):
        return self.bottom_nets + self.top_nets

    def row_origin(self, index):
        below, above = self._row_offsets()
        return below + index * (below + above + ROW_SPACE)

    def strap_x(self, net):
        return self.track_span()[1] + FIRST_TRACK + STRAP_PITCH * self.nets.index(net)

    def track_end(self):
        if len(self.rows) > 1:
            return self.strap_x(self.top_nets[-1]) + VIA2_PAD // 2
        return self.track_span()[1]

    def track_parts(self):
        """The via pad band of every track, for the ring's inner box."""
        x0, x1 = self.track_span()[0], self.track_end()
        return [Rect(x0, y - VIA_PAD // 2, x1, y + VIA_PAD // 2)
                for row in range(len(self.rows)) for y in (self.track_y(row, net) for net in self.nets)]

    def content(self):
        return bounding(self.unit_parts() + self.track_parts())

    @property
    def ring(self):
        inner = self.content().grow(RING_SPACE)
        return GuardRing(self.tap, tuple(v / PER_UM for v in (inner.x0, inner.y0, inner.x1, inner.y1)),
                         self.ring_width)

    def _via1(self, tcl, x, y):
        tcl.paint("metal1", centred(x, y, VIA_PAD, VIA_PAD))
        tcl.paint("via1", centred(x, y, VIA1, VIA1))

    def draw_straps(self, tcl):
        if len(self.rows) < 2:
            return
        tcl.comment("straps between rows")
        for net in self.nets:
            x = self.strap_x(net)
            ys = [self.track_y(row, net) for row in range(len(self.rows))]
            tcl.paint("metal3", Rect(x - STRAP // 2, min(ys) - VIA2_PAD // 2,
                                     x + STRAP // 2, max(ys) + VIA2_PAD // 2))
            for y in ys:
                tcl.paint("metal2", centred(x, y, VIA2_PAD, VIA2_PAD))
                tcl.paint("via2", centred(x, y, VIA2, VIA2))

    def draw_ports(self, tcl, ring):
        tcl.comment("ports")
        x0 = self.track_span()[0]
        for index, net in enumerate(self.ports, start=1):
            if net == "B":
                side = ring.metal("bottom")
                rect = centred((side.x0 + side.x1) // 2, (side.y0 + side.y1) // 2, LABEL, LABEL)
                tcl.label(net, "metal1", rect, index)
            else:
                y = self.track_y(0, net)
                tcl.label(net, "metal2", centred(x0 + VIA_PAD, y, LABEL, LABEL), index)
        tcl.save(self.name)
        tcl.save_cell_of("unit")
        return tcl.text()
