from .capacitor import CapacitorArray
from .pair import CommonCentroidPair

PRIMITIVES = [
    CommonCentroidPair("outrig_pair_n_w10l8_u2", "sky130_fd_pr__nfet_g5v0d10v5",
                       w=10, l=8, units=2, pattern="ABBA"),
    CommonCentroidPair("outrig_pair_p_w12l4_u4", "sky130_fd_pr__pfet_g5v0d10v5",
                       w=12, l=4, units=4, pattern="ABBA/BAAB"),
    CapacitorArray("outrig_cap_u10_1to1", unit_w=10, unit_l=10, units_a=2, units_b=2),
    CapacitorArray("outrig_cap_u10_1to4", unit_w=10, unit_l=10, units_a=1, units_b=4),
    CapacitorArray("outrig_cap_u10_decap", unit_w=10, unit_l=10, units_a=4,
                   decoupling=True, dummies=False),
]


def by_name():
    return {cell.name: cell for cell in PRIMITIVES}
