from outrig.kit import NFET, PFET

from .capacitor import CapacitorArray
from .mirror import MatchedMirror
from .pair import CommonCentroidPair
from .pnp import PnpArray
from .resistor import ResistorArray

PRIMITIVES = [
    CommonCentroidPair("outrig_pair_n_w10l8_u2", NFET,
                       w=10, l=8, units=2, pattern="ABBA"),
    CommonCentroidPair("outrig_pair_p_w12l4_u4", PFET,
                       w=12, l=4, units=4, pattern="ABBA/BAAB"),
    MatchedMirror("outrig_mirror_n_w5l5_s3_1to1", NFET,
                  w=5, l=5, series=3, input_units=2, ratio=1, placement="common-centroid"),
    MatchedMirror("outrig_mirror_n_w5l5_1to4", NFET,
                  w=5, l=5, input_units=1, ratio=4),
    MatchedMirror("outrig_mirror_p_w8l3_1to2", PFET,
                  w=8, l=3, input_units=1, ratio=2),
    ResistorArray("outrig_res_w1p41_l10_1to1", width=1.41, length=10, units_a=4, units_b=4),
    ResistorArray("outrig_res_w1p41_l10_1to8", width=1.41, length=10, units_a=1, units_b=8),
    ResistorArray("outrig_res_w0p69_l8_par2to4", width=0.69, length=8, units_a=2, units_b=4,
                  connection="parallel"),
    CapacitorArray("outrig_cap_u10_1to1", unit_w=10, unit_l=10, units_a=2, units_b=2),
    CapacitorArray("outrig_cap_u10_1to4", unit_w=10, unit_l=10, units_a=1, units_b=4),
    CapacitorArray("outrig_cap_u10_decap", unit_w=10, unit_l=10, units_a=4,
                   decoupling=True, dummies=False),
    PnpArray("outrig_pnp_e3p40_1to8", emitter=3.4, ratio=8),
    PnpArray("outrig_pnp_e3p40_1to8_5x5", emitter=3.4, ratio=8, dummies=True),
]


def by_name():
    return {cell.name: cell for cell in PRIMITIVES}


def selected(names):
    """The named primitive cells, or all of them for no names."""
    library = by_name()
    unknown = [name for name in names if name not in library]
    if unknown:
        raise SystemExit(f"unknown cell: {', '.join(unknown)}")
    return [library[name] for name in names or library]
