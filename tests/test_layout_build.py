import re
import tomllib
from pathlib import Path

import pytest
from mag_layers import covered, read_mag

from outrig.magic import CommonCentroidPair, MatchedMirror
from outrig.magic.build import build
from outrig.magic.cells import PRIMITIVES
from outrig.magic.devices import MosUnit

ROOT = Path(__file__).resolve().parents[1]


def listed_cells():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    names = list(config.get("library", {}).get("cells", []))
    names += [cell["name"] for cell in config.get("cell", [])]
    return names


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "mag"
    build(PRIMITIVES, out)
    return out


def test_every_listed_cell_has_a_layout(built):
    names = listed_cells()
    assert names
    for name in names:
        assert (built / f"{name}.mag").is_file(), name


def test_every_primitive_is_listed():
    assert {cell.name for cell in PRIMITIVES} <= set(listed_cells())


def test_unit_model_matches_the_generator(built):
    # the resistor and capacitor arrays hold their own unit checks
    mos_cells = [cell for cell in PRIMITIVES if isinstance(cell, (CommonCentroidPair, MatchedMirror))]
    assert {type(cell) for cell in mos_cells} == {CommonCentroidPair, MatchedMirror}
    for cell in mos_cells:
        top = (built / f"{cell.name}.mag").read_text()
        used = set(re.findall(r"^use (\S+)", top, re.MULTILINE))
        assert len(used) == 1, used
        layers = read_mag(built / f"{used.pop()}.mag")
        unit = MosUnit(cell.device, cell.w, cell.l)
        diffusion = "mvndiff" if unit.kind.polarity == "n" else "mvpdiff"
        rects = layers[diffusion] + layers["mvnmos" if unit.kind.polarity == "n" else "mvpmos"]
        box = unit.diffusion
        assert (min(r[0] for r in rects), min(r[1] for r in rects),
                max(r[2] for r in rects), max(r[3] for r in rects)) == (box.x0, box.y0, box.x1, box.y1)
        # viali is the li-to-metal1 contact, so it counts as metal 1 too
        for rect in (unit.stripe(-1), unit.stripe(+1), unit.gate_pad):
            assert covered(layers["metal1"] + layers["viali"], rect), (cell.name, rect)


def test_missing_magic_start_up_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="start-up file"):
        build(PRIMITIVES[:1], tmp_path / "mag")
