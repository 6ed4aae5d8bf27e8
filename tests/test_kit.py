import re

from outrig import kit
from outrig.measure.ngspice import NgspiceError, kit_file


def absent(relatives):
    """The kit files, relative to libs.tech, that kit_file cannot find."""
    missing = []
    for relative in relatives:
        try:
            kit_file(relative)
        except NgspiceError:
            missing.append(relative)
    return missing


def test_kit_files_exist():
    assert absent([kit.MODEL_LIBRARY, kit.MAGIC_STARTUP]) == []


def test_every_device_has_a_symbol():
    names = list(kit.MODELS) + [kit.resistor_model(width).removeprefix(kit.PREFIX) for width in kit.RESISTOR_WIDTHS]
    assert absent(f"xschem/{kit.LIBRARY}/{name}.sym" for name in names) == []


def test_every_drawn_device_has_a_generator():
    text = kit_file(f"magic/{kit.KIT}.tcl").read_text()
    generators = set(re.findall(rf"^proc {kit.MAGIC_GENERATORS}::(\S+)_draw ", text, re.MULTILINE))
    names = list(kit.MOS) + [kit.resistor_model(width) for width in kit.RESISTOR_WIDTHS] + [kit.CAPACITOR]
    names += [device for device, _ in kit.PNP.values()]
    assert [name for name in names if name not in generators] == []


def test_short_names_map_to_models():
    assert kit.MODELS["nfet_g5v0d10v5"] == kit.NFET
    assert kit.resistor_model(1.41) == "sky130_fd_pr__res_high_po_1p41"
