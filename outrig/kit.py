from dataclasses import dataclass

# KIT FILES
KIT = "sky130A"                                 # folder under PDK_ROOT
MODEL_LIBRARY = "combined/sky130.lib.spice"     # under libs.tech
MAGIC_STARTUP = f"magic/{KIT}.magicrc"
MAGIC_GENERATORS = "sky130"                     # Tcl namespace of Magic's device generators

# DEVICES
LIBRARY = "sky130_fd_pr"
PREFIX = f"{LIBRARY}__"


@dataclass(frozen=True)
class MosDevice:
    name: str
    polarity: str
    w_min: float        # um
    l_min: float        # um


NFET = f"{PREFIX}nfet_g5v0d10v5"
PFET = f"{PREFIX}pfet_g5v0d10v5"
MOS = {
    NFET: MosDevice(NFET, "n", 0.42, 0.50),
    PFET: MosDevice(PFET, "p", 0.42, 0.50),
}
MODELS = {name.removeprefix(PREFIX): name for name in MOS}  # short name, as the sizing gives it

RESISTOR = f"{PREFIX}res_high_po"
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

CAPACITOR = f"{PREFIX}cap_mim_m3_1"

# pnp_05v5 by emitter width (um): the device and the fixed layout cell Magic places for it
PNP = {
    0.68: (f"{PREFIX}pnp_05v5_W0p68L0p68", f"{PREFIX}rf_pnp_05v5_W0p68L0p68"),
    3.4: (f"{PREFIX}pnp_05v5_W3p40L3p40", f"{PREFIX}rf_pnp_05v5_W3p40L3p40"),
}


def resistor_model(width):
    """The res_high_po model of one of the kit's widths, in um."""
    return f"{RESISTOR}_{RESISTOR_WIDTHS[width]}"
