import re

import pytest
from layout_cases import check_failures
from mag_layers import bounds, covered, read_mag

from outrig.magic import CapacitorArray
from outrig.magic.build import build
from outrig.magic.capacitor import RING_SPACE, MimUnit
from outrig.magic.cells import by_name
from outrig.magic.tcl import Rect

TAP_LAYERS = ("mvpsubdiff", "mvpsubdiffcont")
RING_LAYERS = TAP_LAYERS + ("locali", "viali", "metal1")


def array(**changes):
    params = dict(name="test_cap", unit_w=10, unit_l=10, units_a=1, units_b=4)
    params.update(changes)
    return CapacitorArray(**params)


def centroids(cell):
    points = {}
    for _, kind, _, _, x, y in cell.units_placed():
        points.setdefault(kind, []).append((x, y))
    return {kind: (sum(p[0] for p in group) / len(group), sum(p[1] for p in group) / len(group))
            for kind, group in points.items()}


# PARAMETER ERRORS

@pytest.mark.parametrize("name", ["unit_w", "unit_l"])
@pytest.mark.parametrize("value", [1.99, 30.01, 10.005, 10.003, "10", None])
def test_bad_unit_size(name, value):
    with pytest.raises(ValueError, match=f"^{name}:"):
        array(**{name: value})


@pytest.mark.parametrize("name", ["unit_w", "unit_l"])
@pytest.mark.parametrize("value", [2, 2.01, 29.99, 30])
def test_unit_size_limits_are_accepted(name, value):
    array(**{name: value})


@pytest.mark.parametrize("value", [0, -1, 1.0, True, "2"])
def test_bad_section_a(value):
    with pytest.raises(ValueError, match="^units_a:"):
        array(units_a=value, units_b=2)


@pytest.mark.parametrize("value", [0, -2, 2.0, None])
def test_bad_section_b(value):
    with pytest.raises(ValueError, match="^units_b:"):
        array(units_a=2, units_b=value)


@pytest.mark.parametrize("units_a, units_b", [(1, 1), (1, 3), (3, 5), (5, 1)])
def test_two_odd_sections_have_no_common_centroid(units_a, units_b):
    with pytest.raises(ValueError, match="^units_b:"):
        array(units_a=units_a, units_b=units_b)


def test_decoupling_refuses_a_b_section():
    with pytest.raises(ValueError, match="^units_b:"):
        array(units_a=4, units_b=1, decoupling=True, dummies=False)


def test_decoupling_refuses_dummies():
    with pytest.raises(ValueError, match="^dummies:"):
        array(units_a=4, units_b=0, decoupling=True)


def test_ring_width_at_minimum():
    array(ring_width=0.41)


@pytest.mark.parametrize("value", [0.405, 0.4, 0, -0.5, 0.4125, 0.5025, "0.5", None, True])
def test_bad_ring_width(value):
    with pytest.raises(ValueError, match="^ring_width:"):
        array(ring_width=value)


# PLACEMENT

@pytest.mark.parametrize("units_a, units_b", [(1, 2), (1, 4), (2, 1), (2, 2), (2, 8), (3, 2),
                                              (4, 4), (4, 6), (6, 3), (1, 16)])
@pytest.mark.parametrize("dummies", [True, False])
def test_sections_share_a_centroid(units_a, units_b, dummies):
    cell = array(units_a=units_a, units_b=units_b, dummies=dummies)
    kinds = [kind for _, kind, *_ in cell.units_placed()]
    assert kinds.count("A") == units_a and kinds.count("B") == units_b
    centres = centroids(cell)
    assert centres["A"] == centres["B"]


def test_declared_orders():
    cells = by_name()
    assert cells["outrig_cap_u10_1to1"].order == "DABBAD"
    assert cells["outrig_cap_u10_1to4"].order == "DBBABBD"
    assert cells["outrig_cap_u10_decap"].order == "AAAA"


def test_dummies_sit_at_the_row_ends():
    cell = array(units_a=2, units_b=8)
    placed = cell.units_placed()
    assert [kind for _, kind, *_ in placed].count("D") == 2
    assert placed[0][1] == placed[-1][1] == "D"
    assert "D" not in array(units_a=2, units_b=8, dummies=False).order


def test_units_placed_lists_instances_and_pitch():
    placed = array(units_a=1, units_b=4).units_placed()
    assert [instance for instance, *_ in placed] == ["xd1", "xb1", "xb2", "xa1", "xb3", "xb4", "xd2"]
    steps = {b[4] - a[4] for a, b in zip(placed, placed[1:])}
    assert len(steps) == 1


def test_ports():
    assert array().ports == ("CA", "CB", "C", "B")
    assert array(units_b=0, decoupling=True, dummies=False).ports == ("TOP", "BOT", "B")


def test_ring_holds_the_content_with_room_to_spare():
    for cell in (array(), array(units_a=2, units_b=2, ring_width=0.41),
                 array(units_a=4, units_b=0, decoupling=True, dummies=False, ring_width=1)):
        ring, content = cell.ring, cell.content()
        assert ring.tap == "ptap"
        assert ring.inner_rect == content.grow(RING_SPACE)
        assert ring.outer_rect == content.grow(RING_SPACE + round(cell.ring_width * 200))
        for _, _, rect in cell.wiring():
            assert content.contains(rect)


def test_tcl_draws_one_unit_cell_and_labels_every_port():
    for cell in (array(), array(units_a=4, units_b=0, decoupling=True, dummies=False)):
        text = cell.tcl()
        assert len(re.findall(r"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 .* nx 1 ny 1", text)) == 1
        assert len(re.findall(r"^getcell \$unit", text, re.MULTILINE)) == len(cell.order)
        for index, port in enumerate(cell.ports, start=1):
            assert re.search(rf"label {port} c metal\d\nport make {index}\n", text), port
        assert re.search(rf"label B c metal1\nport make {len(cell.ports)}\n", text)


# UNIT MODEL AGAINST THE GENERATOR

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cap") / "mag"
    cells = [array(name=f"test_cap_{index}", unit_w=w, unit_l=l)
             for index, (w, l) in enumerate([(10, 10), (2, 2), (7.26, 30)])]
    cells += [array(name="test_cap_tie", units_a=2, units_b=2, ring_width=0.41),
              array(name="test_cap_decap", units_a=4, units_b=0, decoupling=True, dummies=False,
                    ring_width=1)]
    build(cells, out)
    return out, cells


def test_unit_model_matches_the_generator(built):
    out, cells = built
    for cell in cells:
        top = (out / f"{cell.name}.mag").read_text()
        used = set(re.findall(r"^use (\S+)", top, re.MULTILINE))
        assert len(used) == 1, used
        layers = read_mag(out / f"{used.pop()}.mag")
        unit = MimUnit(cell.unit_w, cell.unit_l)
        body, plate = unit.body, unit.plate
        mim = layers["mimcap"] + layers["mimcapcontact"]
        assert bounds(mim) == (body.x0, body.y0, body.x1, body.y1), cell.name
        metal3 = layers["metal3"] + layers["via3"]
        assert bounds(metal3) == (plate.x0, plate.y0, plate.x1, plate.y1), cell.name
        # mimcapcontact and via3 are contacts, so they count as metal 4 too
        metal4 = layers["metal4"] + layers["mimcapcontact"] + layers["via3"]
        assert covered(metal4, unit.top_plate), cell.name
        assert covered(metal4, unit.pad), cell.name
        assert bounds(layers["metal4"]) == (unit.top_plate.x0, unit.pad.y0,
                                            unit.pad.x1, unit.pad.y1), cell.name


# GUARD RING

def placed_boxes(text):
    """Bounding boxes of the subcell instances of a .mag file, in the parent's units."""
    boxes, transform = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["transform"]:
            transform = [int(v) for v in words[1:7]]
        elif words[:1] == ["box"] and transform:
            a, b, c, d, e, f = transform
            x0, y0, x1, y1 = (int(v) for v in words[1:5])
            xs = [a * x + b * y + c for x in (x0, x1) for y in (y0, y1)]
            ys = [d * x + e * y + f for x in (x0, x1) for y in (y0, y1)]
            boxes.append((min(xs), min(ys), max(xs), max(ys)))
            transform = None
    return boxes


def test_layout_checks_pass_on_the_built_cells(built, tmp_path):
    out, cells = built
    assert check_failures(cells, out, tmp_path) == []


def test_ring_lies_clear_of_the_content(built):
    out, cells = built
    for cell in cells:
        text = (out / f"{cell.name}.mag").read_text()
        layers = read_mag(out / f"{cell.name}.mag")
        tap = [rect for layer in TAP_LAYERS for rect in layers.get(layer, [])]
        content = placed_boxes(text)
        content += [rect for layer, rects in layers.items()
                    if layer not in RING_LAYERS + ("checkpaint",) for rect in rects]
        assert tap and len(content) > len(cell.order), cell.name

        # the ring's metal and local interconnect lie on its tap, and B is labelled on it
        for layer in ("locali", "metal1"):
            for rect in layers[layer]:
                assert covered(tap, Rect(*rect)), (cell.name, layer, rect)
        label = re.search(r"^rlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) 0 B$", text, re.MULTILINE)
        assert label and covered(tap, Rect(*(int(v) for v in label.groups()))), cell.name

        # room between the content and the ring
        box = Rect(*bounds(content)).grow(RING_SPACE)
        for x0, y0, x1, y1 in tap:
            assert x1 <= box.x0 or x0 >= box.x1 or y1 <= box.y0 or y0 >= box.y1, cell.name
