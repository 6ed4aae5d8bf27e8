import os
import re
from pathlib import Path

import pytest

from outrig import kit


@pytest.fixture(scope="module")
def tech():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / kit.KIT / "libs.tech"


@pytest.fixture(scope="module")
def generators(tech):
    text = (tech / f"magic/{kit.KIT}.tcl").read_text()
    return set(re.findall(rf"^proc {kit.MAGIC_GENERATORS}::(\S+)_draw ", text, re.MULTILINE))


def test_kit_files_exist(tech):
    assert (tech / kit.MODEL_LIBRARY).is_file()
    assert (tech / kit.MAGIC_STARTUP).is_file()


def test_every_device_has_a_symbol(tech):
    names = list(kit.MODELS) + [kit.resistor_model(width).removeprefix(kit.PREFIX) for width in kit.RESISTOR_WIDTHS]
    missing = [name for name in names if not (tech / "xschem" / kit.LIBRARY / f"{name}.sym").is_file()]
    assert missing == []


def test_every_drawn_device_has_a_generator(generators):
    names = list(kit.MOS) + [kit.resistor_model(width) for width in kit.RESISTOR_WIDTHS] + [kit.CAPACITOR]
    names += [device for device, _ in kit.PNP.values()]
    assert [name for name in names if name not in generators] == []


def test_pnp_cells_exist(tech):
    cells = tech.parent / "libs.ref" / kit.LIBRARY / "mag"
    assert [cell for _, cell in kit.PNP.values() if not (cells / f"{cell}.mag").is_file()] == []


def test_short_names_map_to_models():
    assert kit.MODELS["nfet_g5v0d10v5"] == kit.NFET
    assert kit.resistor_model(1.41) == "sky130_fd_pr__res_high_po_1p41"
