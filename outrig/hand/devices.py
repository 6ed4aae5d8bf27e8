from dataclasses import dataclass

from outrig.kit import MODELS, MOS, RESISTOR_WIDTHS, resistor_model


@dataclass(frozen=True)
class Stack:
    """A device built as parallel columns of equal units in series."""

    device: str
    width: float  # um, one unit
    length: float  # um, one unit
    series: int
    columns: int

    def __post_init__(self):
        if self.device not in MODELS:
            raise ValueError(f"device: unknown device {self.device!r}; known: {', '.join(MODELS)}")
        kind = MOS[MODELS[self.device]]
        if not (self.width >= kind.w_min and self.length >= kind.l_min):
            raise ValueError(f"width, length: a unit of {self.width}/{self.length} um is below the kit's minimum "
                             f"of {kind.w_min}/{kind.l_min} um")
        if self.series < 1 or self.columns < 1:
            raise ValueError("series, columns: each must be 1 or more")

    @property
    def area(self):
        return self.width * self.length * self.series * self.columns

    @property
    def aspect(self):
        return self.columns * self.width / (self.series * self.length)

    @property
    def label(self):
        return f"{self.columns} x {self.series} of {self.width:g}/{self.length:g}"

    def netlist(self, name, drain, gate, source, bulk):
        """Instance lines, source end first in every column."""
        lines = []
        for column in range(self.columns):
            nodes = [source] + [f"{name}_c{column}s{step}" for step in range(1, self.series)] + [drain]
            for step in range(self.series):
                lines.append(f"x{name}_c{column}u{step} {nodes[step + 1]} {gate} {nodes[step]} {bulk} "
                             f"{MODELS[self.device]} w={self.width:g} l={self.length:g}")
        return lines


@dataclass(frozen=True)
class Resistor:
    """res_high_po units of one width in series."""

    width: float  # um
    length: float  # um, one unit
    units: int

    def __post_init__(self):
        if self.width not in RESISTOR_WIDTHS:
            raise ValueError(f"width: res_high_po comes in {sorted(RESISTOR_WIDTHS)} um, not {self.width}")
        if not self.length > 0 or self.units < 1:
            raise ValueError("length, units: a unit needs a length above 0 and a count of 1 or more")

    @property
    def model(self):
        return resistor_model(self.width)

    def netlist(self, name, top, bottom, body):
        nodes = [top] + [f"{name}_s{step}" for step in range(1, self.units)] + [bottom]
        return [f"x{name}_u{step} {nodes[step]} {nodes[step + 1]} {body} {self.model} l={self.length:g}"
                for step in range(self.units)]
