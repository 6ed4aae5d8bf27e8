from dataclasses import astuple, dataclass

from outrig.kit import MOS, NFET, PFET, MosDevice

from .tcl import Rect, to_units


@dataclass(frozen=True)
class MosType(MosDevice):
    diff_drop: int      # diffusion centre below the cell origin, internal units
    pad_gap: int        # diffusion top to gate-contact metal, internal units
    pad_height: int


# Offsets measured on Magic's sky130 generator with nf 1, topc 1, botc 0;
# test_unit_model_matches_the_generator in tests/test_layout_build.py holds them to
# what the generator draws.
MOS_TYPES = {
    NFET: MosType(*astuple(MOS[NFET]), 31, 32, 46),
    PFET: MosType(*astuple(MOS[PFET]), 36, 41, 46),
}

DIFF_END = 58           # diffusion beyond the gate on each side
STRIPE_IN = 6           # source/drain metal from the gate edge
STRIPE_OUT = 52


def mos_type(device):
    if device not in MOS_TYPES:
        raise ValueError(f"device: unknown device {device!r}; "
                         f"known are {', '.join(sorted(MOS_TYPES))}")
    return MOS_TYPES[device]


@dataclass(frozen=True)
class MosUnit:
    """Geometry of one generated unit device about its cell origin."""

    device: str
    w: float
    l: float

    def __post_init__(self):
        kind = mos_type(self.device)
        if self.w < kind.w_min:
            raise ValueError(f"w: {self.w} um is under the minimum {kind.w_min} um "
                             f"of {self.device}")
        if self.l < kind.l_min:
            raise ValueError(f"l: {self.l} um is under the minimum {kind.l_min} um "
                             f"of {self.device}")
        for name, value in (("w", self.w), ("l", self.l)):
            if to_units(value, name) % 2:
                raise ValueError(f"{name}: {value} um must be a multiple of 0.01 um "
                                 f"so that the device centres on the grid")

    @property
    def kind(self):
        return MOS_TYPES[self.device]

    @property
    def half_w(self):
        return to_units(self.w) // 2

    @property
    def half_l(self):
        return to_units(self.l) // 2

    @property
    def diffusion(self):
        drop = self.kind.diff_drop
        return Rect(-self.half_l - DIFF_END, -self.half_w - drop,
                    self.half_l + DIFF_END, self.half_w - drop)

    def stripe(self, side):
        """Source/drain metal on the left (-1) or right (+1) of the gate."""
        diff = self.diffusion
        if side < 0:
            return Rect(-self.half_l - STRIPE_OUT, diff.y0, -self.half_l - STRIPE_IN, diff.y1)
        return Rect(self.half_l + STRIPE_IN, diff.y0, self.half_l + STRIPE_OUT, diff.y1)

    @property
    def gate_pad(self):
        top = self.diffusion.y1 + self.kind.pad_gap
        return Rect(-self.half_l + 4, top, self.half_l - 4, top + self.kind.pad_height)

    @property
    def extent(self):
        """Everything the generator draws, poly and wells included."""
        diff = self.diffusion
        return Rect(diff.x0, diff.y0 - 26, diff.x1, self.gate_pad.y1 + 10)

    def generator_params(self):
        return [("w", self.w), ("l", self.l), ("nf", 1), ("guard", 0),
                ("topc", 1), ("botc", 0), ("full_metal", 1)]

    @property
    def generator(self):
        return self.device
