from dataclasses import dataclass

from ..magic import CapacitorArray, CommonCentroidPair, MatchedMirror, PnpArray, ResistorArray


@dataclass(frozen=True)
class Declaration:
    kind: str           # unit kind, as Extraction.units takes it
    rows: tuple         # section letter of each column, bottom row first; D for a dummy
    levels: int         # units stacked in each column
    sections: dict      # letter: the port that a section's units reach
    tap: object         # "ptap", "ntap" or None for no ring

    @property
    def unit_rows(self):
        return [row for row in self.rows for _ in range(self.levels)]


def declaration(cell):
    """What the checks hold a primitive cell to, from its parameters."""
    if isinstance(cell, CommonCentroidPair):
        return Declaration("mos", tuple(cell.rows), 1, {"A": "DA", "B": "DB"}, cell.tap)
    if isinstance(cell, MatchedMirror):
        return Declaration("mos", tuple(cell.rows), cell.series, {"A": "IN", "B": "OUT"},
                           cell.tap if cell.guard else None)
    if isinstance(cell, ResistorArray):
        return Declaration("res", (cell.order,), 1, {"A": "P", "B": "N"}, cell.ring.tap)
    if isinstance(cell, CapacitorArray):
        sections = {"A": "BOT"} if cell.decoupling else {"A": "CA", "B": "CB"}
        return Declaration("mim", tuple(cell.rows), 1, sections, cell.ring.tap)
    if isinstance(cell, PnpArray):
        return Declaration("pnp", tuple(cell.rows), 1, {"A": "E1", "B": "EN"}, cell.tap)
    raise ValueError(f"cell: {getattr(cell, 'name', cell)!r} is of a kind the layout checks "
                     f"have no declaration for")
