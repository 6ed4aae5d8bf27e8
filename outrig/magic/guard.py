from dataclasses import dataclass
from typing import Optional

from .tcl import Rect, to_units

TAPS = {
    # tap: (diffusion, contact, well painted under the ring and its inside)
    "ptap": ("mvpsd", "mvpsc", None),
    "ntap": ("mvnsd", "mvnsc", "nwell"),
}

CONTACT = 34            # licon and mcon strip, 0.17 um
MIN_WIDTH_UM = 0.41     # licon with 0.12 um of tap on each side
WELL_SURROUND = 100     # nwell beyond the n-tap, 0.5 um
CONTENT_SPACE = 60      # ring to anything inside it, 0.3 um


def check_width(width, name="width"):
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise ValueError(f"{name}: {width!r} is not a number of um")
    try:
        to_units(width)
    except ValueError:
        raise ValueError(f"{name}: {width} um is off the 5 nm manufacturing grid") from None
    if width < MIN_WIDTH_UM:
        raise ValueError(f"{name}: {width} um is under {MIN_WIDTH_UM} um")


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring of the given width around an inner box (um)."""

    tap: str
    inner: tuple
    width: float = 0.5
    content: Optional[tuple] = None

    def __post_init__(self):
        if self.tap not in TAPS:
            raise ValueError(f"tap: {self.tap!r} is not one of {', '.join(TAPS)}")
        check_width(self.width)
        inner = self.inner_rect
        if inner.width <= 0 or inner.height <= 0:
            raise ValueError(f"inner: box {self.inner} is empty")
        if self.content is not None:
            content = Rect(*(to_units(v, "content") for v in self.content))
            if not inner.contains(content.grow(CONTENT_SPACE)):
                raise ValueError(f"inner: box {self.inner} does not hold the content "
                                 f"{self.content} with {CONTENT_SPACE * 5} nm to spare")

    @property
    def inner_rect(self):
        return Rect(*(to_units(v, "inner") for v in self.inner))

    @property
    def outer_rect(self):
        return self.inner_rect.grow(to_units(self.width))

    @property
    def well_rect(self):
        well = TAPS[self.tap][2]
        return self.outer_rect.grow(WELL_SURROUND) if well else None

    def sides(self):
        """Bottom, top, left and right; the horizontal sides hold the corners."""
        inner, outer = self.inner_rect, self.outer_rect
        return [
            Rect(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect(inner.x1, inner.y0, outer.x1, inner.y1),
        ]

    def draw(self, tcl):
        diffusion, contact, well = TAPS[self.tap]
        tcl.comment(f"{self.tap} guard ring")
        if well:
            tcl.paint(well, self.well_rect)
        width = to_units(self.width)
        inset = (width - CONTACT) // 2
        for side in self.sides():
            tcl.paint(diffusion, side)
            tcl.paint("locali", side)
            tcl.paint("metal1", side)
        inner, outer = self.inner_rect, self.outer_rect
        middle = Rect(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, outer.y1 - inset)
        strips = [
            Rect(middle.x0, middle.y0, middle.x1, middle.y0 + CONTACT),
            Rect(middle.x0, middle.y1 - CONTACT, middle.x1, middle.y1),
            Rect(middle.x0, middle.y0 + CONTACT, middle.x0 + CONTACT, middle.y1 - CONTACT),
            Rect(middle.x1 - CONTACT, middle.y0 + CONTACT, middle.x1, middle.y1 - CONTACT),
        ]
        for strip in strips:
            tcl.paint(contact, strip)
        for strip in strips:
            tcl.paint("viali", strip)

    def metal(self, side):
        """Metal 1 of one side: 'bottom', 'top', 'left' or 'right'."""
        return dict(zip(("bottom", "top", "left", "right"), self.sides()))[side]
