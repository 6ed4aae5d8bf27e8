import os
import re
from pathlib import Path

import pytest
from layout_cases import check_failures
from mag_layers import covered, read_mag

from outrig.magic import PnpArray
from outrig.magic.build import build
from outrig.magic.cells import PRIMITIVES
from outrig.magic.pnp import BASE_FAR, BASE_NEAR, TAP_BAND, UNITS
from outrig.magic.tcl import Rect

PNP_CELLS = [cell for cell in PRIMITIVES if isinstance(cell, PnpArray)]


def array(**changes):
    params = dict(name="test_pnp", emitter=0.68, ratio=8)
    params.update(changes)
    return PnpArray(**params)


def kit_layers(unit):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return read_mag(Path(root) / f"sky130A/libs.ref/sky130_fd_pr/mag/{unit.kit_cell}.mag")


def shifted(rects, dx, dy):
    return [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in rects]


# PARAMETER ERRORS

@pytest.mark.parametrize("emitter", [0.5, 0.69, 1.0, 3.41, 6.8, 0, -0.68, "0.68", None, True])
def test_emitter_the_kit_lacks(emitter):
    with pytest.raises(ValueError, match="^emitter:"):
        array(emitter=emitter)


@pytest.mark.parametrize("emitter", [0.68, 3.4, 3.40])
def test_kit_emitters_are_accepted(emitter):
    assert array(emitter=emitter).device.startswith("sky130_fd_pr__pnp_05v5_W")


@pytest.mark.parametrize("ratio", [1, 3, 7, 9, 25])
def test_odd_ratio_has_no_centred_layout(ratio):
    with pytest.raises(ValueError, match="^ratio:"):
        array(ratio=ratio)


@pytest.mark.parametrize("ratio", [0, -2, -8])
def test_ratio_under_two(ratio):
    with pytest.raises(ValueError, match="^ratio:"):
        array(ratio=ratio)


@pytest.mark.parametrize("ratio", [8.0, "8", None, True])
def test_ratio_not_a_whole_number(ratio):
    with pytest.raises(ValueError, match="^ratio:"):
        array(ratio=ratio)


@pytest.mark.parametrize("dummies", [1, 0, "yes", None])
def test_dummies_flag(dummies):
    with pytest.raises(ValueError, match="^dummies:"):
        array(dummies=dummies)


# PLACEMENT

@pytest.mark.parametrize("ratio, dummies, rows", [
    (8, False, ["BBB", "BAB", "BBB"]),
    (8, True, ["DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD"]),
    (2, False, ["DDD", "BAB", "DDD"]),
    (4, False, ["DBD", "BAB", "DBD"]),
    (10, False, ["DDDDD", "DBBBD", "BBABB", "DBBBD", "DDDDD"]),
    (24, False, ["BBBBB"] * 2 + ["BBABB"] + ["BBBBB"] * 2),
])
def test_rows(ratio, dummies, rows):
    assert array(ratio=ratio, dummies=dummies).rows == rows


def test_declared_cells():
    cells = {cell.name: cell for cell in PNP_CELLS}
    assert cells["outrig_pnp_e3p40_1to8"].rows == ["BBB", "BAB", "BBB"]
    assert cells["outrig_pnp_e3p40_1to8_5x5"].rows == ["DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD"]


@pytest.mark.parametrize("ratio", range(2, 50, 2))
@pytest.mark.parametrize("dummies", [False, True])
def test_single_unit_in_the_centre_and_the_rest_point_symmetric(ratio, dummies):
    cell = array(ratio=ratio, dummies=dummies)
    rows = cell.rows
    side = len(rows)
    assert side % 2 and all(len(row) == side for row in rows)
    assert rows[side // 2][side // 2] == "A"
    text = "".join(rows)
    assert text.count("A") == 1 and text.count("B") == ratio
    assert set(text) <= set("ABD")
    assert [row[::-1] for row in rows[::-1]] == rows
    centres = cell.centroids()
    assert centres["A"] == centres["B"]
    # the smallest square that holds them, plus the dummy ring
    core = side - 2 if dummies else side
    assert core * core - 1 >= ratio > (core - 2) ** 2 - 1
    if dummies:
        assert rows[0] == rows[-1] == "D" * side
        assert all(row[0] == row[-1] == "D" for row in rows)


def test_b_units_fill_from_the_centre_out():
    rows = array(ratio=10).rows
    assert rows[1:4] == ["DBBBD", "BBABB", "DBBBD"]


def test_units_placed_follow_the_rows():
    cell = array(ratio=10, dummies=True)
    placed = cell.units_placed()
    assert len(placed) == len(cell.rows) ** 2
    pitch = UNITS[0.68].pitch
    for instance, kind, row, column, x, y in placed:
        assert cell.rows[row][column] == kind
        assert (x, y) == (column * pitch, row * pitch)
        assert instance.startswith("x" + kind.lower())
    assert [p[2:4] for p in placed] == sorted(p[2:4] for p in placed)
    for kind in "ABD":
        names = [p[0] for p in placed if p[1] == kind]
        assert names == [f"x{kind.lower()}{index}" for index in range(1, len(names) + 1)]


def test_interface():
    cell = array()
    assert cell.ports == ("E1", "EN", "B", "C")
    assert cell.tap == "ptap"


# WIRING

def painted(text):
    """Rectangles painted in the top cell, by layer."""
    layers = {}
    for box, layer in re.findall(r"^box values (-?\d+ -?\d+ -?\d+ -?\d+)\npaint (\S+)$", text,
                                 re.MULTILINE):
        layers.setdefault(layer, []).append(tuple(int(v) for v in box.split()))
    return layers


def inside(rect, rects):
    return any(r[0] <= rect[0] and r[1] <= rect[1] and r[2] >= rect[2] and r[3] >= rect[3]
               for r in rects)


@pytest.mark.parametrize("cell", PNP_CELLS + [array(ratio=2), array(ratio=10, emitter=3.4)],
                         ids=lambda cell: f"{cell.name}_{cell.ratio}")
def test_every_unit_reaches_its_own_track_and_spine(cell):
    layers = painted(cell.tcl())
    tracks = {(net, row): column for net, row, column in cell.tracks()}
    pitch = cell.unit.pitch
    for _, kind, row, column, x, y in cell.units_placed():
        if kind == "D":
            continue
        for net in ("E1" if kind == "A" else "EN", "B"):
            y_track = cell.track_y(row, net)
            via = (x - 26, y_track - 26, x + 26, y_track + 26)
            assert via in layers["via1"], (kind, row, column, net)
            assert tracks[(net, row)] <= column
            assert inside(via, layers["metal2"])
            assert inside(via, layers["metal1"])
        # the emitter stub runs from the pad to its via
        top = cell.track_y(row, "E1" if kind == "A" else "EN") + 32
        assert (x - 30, y, x + 30, top) in layers["metal1"]
    for net, row, column in cell.tracks():
        y_track = cell.track_y(row, net)
        spine = cell.spine(net)
        track = (column * pitch - 32, y_track - 30, spine.x1, y_track + 30)
        assert track in layers["metal2"]
        via = (cell.spine_x(net) - 28, y_track - 28, cell.spine_x(net) + 28, y_track + 28)
        assert via in layers["via2"]
        # the other spines cross the track without a via
        for other in ("E1", "EN", "B"):
            if other != net:
                assert (cell.spine_x(other) - 28, y_track - 28,
                        cell.spine_x(other) + 28, y_track + 28) not in layers["via2"]


def test_tracks_of_a_row_do_not_touch():
    for cell in PNP_CELLS + [array(ratio=2), array(ratio=10, emitter=3.4)]:
        ys = sorted(cell.track_y(row, net) for net, row, _ in cell.tracks())
        assert all(b - a >= 60 + 28 for a, b in zip(ys, ys[1:])), cell.name


def test_dummies_tie_emitter_and_base_to_the_collector():
    cell = array(ratio=2)
    unit = cell.unit
    layers = painted(cell.tcl())
    for _, kind, _, _, x, y in cell.units_placed():
        if kind != "D":
            continue
        strap = (x - unit.half_pitch + 20, y - 30, x, y + 30)
        assert strap in layers["metal1"]
        base = (x - unit.base_ring - 17, y - 17, x - unit.base_ring + 17, y + 17)
        tap = (x - unit.half_pitch + TAP_BAND // 2 - 17, y - 17,
               x - unit.half_pitch + TAP_BAND // 2 + 17, y + 17)
        assert base in layers["viali"] and tap in layers["viali"]


def test_every_port_labelled_on_metal_in_order():
    for cell in PNP_CELLS:
        labels = re.findall(r"^label (\S+) c (\S+)\nport make (\d)", cell.tcl(), re.MULTILINE)
        assert [(name, int(index)) for name, _, index in labels] == [
            ("E1", 1), ("EN", 2), ("B", 3), ("C", 4)]
        assert all(layer.startswith("metal") for _, layer, _ in labels)


def test_tcl_places_the_kit_cell_through_the_generator():
    for cell in PNP_CELLS:
        text = cell.tcl()
        calls = re.findall(r"^magic::gencell sky130::(\S+) scratch_device nx 1 ny 1$", text,
                           re.MULTILINE)
        assert calls == [cell.device]
        assert len(re.findall(r"^getcell \$unit", text, re.MULTILINE)) == len(cell.rows) ** 2


# UNIT MODEL AGAINST THE KIT CELL

@pytest.mark.parametrize("emitter", [0.68, 3.4])
def test_unit_model_matches_the_kit_cell(emitter):
    unit = UNITS[emitter]
    layers = kit_layers(unit)
    centre, half = unit.cell_centre, unit.half_pitch

    def local(rect):
        return Rect(rect[0] + centre, rect[1] + centre, rect[2] + centre, rect[3] + centre)

    emitter_diffusion = layers["pdiff"] + layers["pdiffc"]
    x0 = min(r[0] for r in emitter_diffusion)
    x1 = max(r[2] for r in emitter_diffusion)
    assert (x0 + x1) // 2 == centre
    assert round((x1 - x0) * 0.005, 2) == emitter
    pad = layers["metal1"] + layers["viali"]
    assert (min(r[0] for r in pad), max(r[2] for r in pad)) == (centre - unit.pad_half,
                                                               centre + unit.pad_half)
    taps = layers["psubdiff"] + layers["psubdiffcont"]
    assert (min(r[0] for r in taps), max(r[2] for r in taps)) == (centre - half, centre + half)

    # contacts count as local interconnect too
    local_interconnect = layers["locali"] + layers["psubdiffcont"] + layers["nsubdiffcont"] \
        + layers["viali"]
    band = (-half, -half, half, -half + TAP_BAND)
    assert covered(local_interconnect, local(band))
    assert covered(local_interconnect, local((-half, -half, -half + TAP_BAND, half)))
    ring = half - (BASE_NEAR + BASE_FAR) // 2
    assert ring == unit.base_ring
    for rect in ((-17, -ring - 17, 17, -ring + 17), (-ring - 17, -17, -ring + 17, 17)):
        assert covered(local_interconnect, local(rect))
    base_diffusion = layers["nsubdiff"] + layers["nsubdiffcont"]
    assert covered(base_diffusion, local((-half + BASE_NEAR, -30, -half + BASE_FAR, 30)))
    assert covered(base_diffusion, local((-30, -half + BASE_NEAR, 30, -half + BASE_FAR)))
    assert not covered(base_diffusion, local((-half + BASE_NEAR - 2, -30, -half + BASE_NEAR, 30)))
    assert not covered(base_diffusion, local((-half + BASE_FAR, -30, -half + BASE_FAR + 2, 30)))


@pytest.mark.parametrize("cell", PNP_CELLS, ids=lambda cell: cell.name)
def test_collector_taps_close_a_ring_round_every_unit(cell):
    unit = cell.unit
    taps = kit_layers(unit)
    taps = taps["psubdiff"] + taps["psubdiffcont"]
    placed = []
    for *_, x, y in cell.units_placed():
        placed += shifted(taps, x - unit.cell_centre, y - unit.cell_centre)
    outline = cell.outline
    width = TAP_BAND
    sides = [Rect(outline.x0, outline.y0, outline.x1, outline.y0 + width),
             Rect(outline.x0, outline.y1 - width, outline.x1, outline.y1),
             Rect(outline.x0, outline.y0, outline.x0 + width, outline.y1),
             Rect(outline.x1 - width, outline.y0, outline.x1, outline.y1)]
    assert all(covered(placed, side) for side in sides)
    half = unit.half_pitch
    for *_, x, y in cell.units_placed():
        box = Rect(x - half, y - half, x + half, y + half)
        assert covered(placed, Rect(box.x0, box.y0, box.x1, box.y0 + width))
        assert covered(placed, Rect(box.x0, box.y1 - width, box.x1, box.y1))
        assert covered(placed, Rect(box.x0, box.y0, box.x0 + width, box.y1))
        assert covered(placed, Rect(box.x1 - width, box.y0, box.x1, box.y1))


def test_ring_check_sees_a_missing_unit():
    # the same coverage with the corner unit left out must find the gap
    cell = array()
    unit = cell.unit
    taps = kit_layers(unit)
    taps = taps["psubdiff"] + taps["psubdiffcont"]
    placed = []
    for *_, x, y in cell.units_placed()[1:]:
        placed += shifted(taps, x - unit.cell_centre, y - unit.cell_centre)
    outline = cell.outline
    assert not covered(placed, Rect(outline.x0, outline.y0, outline.x1, outline.y0 + TAP_BAND))


# BUILT LAYOUT

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("pnp") / "mag"
    cells = PNP_CELLS + [array(name="test_pnp_1to2", ratio=2)]
    build(cells, out)
    return out, cells


def test_layout_checks_pass_on_the_built_cells(built, tmp_path):
    out, cells = built
    assert check_failures(cells, out, tmp_path) == []


def test_built_cell_uses_the_kit_cell_where_placed(built):
    out, cells = built
    for cell in cells:
        text = (out / f"{cell.name}.mag").read_text()
        uses = re.findall(r"^use (\S+) +(\S+).*\n(?:timestamp.*\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)$",
                          text, re.MULTILINE)
        centre = cell.unit.cell_centre
        expected = {(instance, x - centre, y - centre) for instance, *_, x, y in cell.units_placed()}
        assert {(instance, int(x), int(y)) for _, instance, x, y in uses} == expected, cell.name
        assert {name for name, *_ in uses} == {cell.unit.kit_cell}
        for port in cell.ports:
            assert re.search(rf"^rlabel metal\d .* {port}\nport \d", text, re.MULTILINE), port
