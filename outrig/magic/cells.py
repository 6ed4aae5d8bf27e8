from .pair import CommonCentroidPair

PRIMITIVES = [
    CommonCentroidPair("outrig_pair_n_w10l8_u2", "sky130_fd_pr__nfet_g5v0d10v5",
                       w=10, l=8, units=2, pattern="ABBA"),
    CommonCentroidPair("outrig_pair_p_w12l4_u4", "sky130_fd_pr__pfet_g5v0d10v5",
                       w=12, l=4, units=4, pattern="ABBA/BAAB"),
]


def by_name():
    return {cell.name: cell for cell in PRIMITIVES}
