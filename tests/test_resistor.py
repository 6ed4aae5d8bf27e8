import re

import pytest

from outrig.magic import ResistorArray
from outrig.magic.build import build
from outrig.magic.cells import PRIMITIVES


def array(**changes):
    params = dict(name="test_res", width=1.41, length=10, units_a=1, units_b=8)
    params.update(changes)
    return ResistorArray(**params)


# PARAMETERS

@pytest.mark.parametrize("width", [1.4, 1.42, 0.5, 6])
def test_width_not_in_the_kit(width):
    with pytest.raises(ValueError, match="^width:"):
        array(width=width)


def test_every_kit_width_is_accepted():
    for width in (0.35, 0.69, 1.41, 2.85, 5.73):
        assert array(width=width).device.endswith(f"_{width:.2f}".replace(".", "p"))


def test_length_under_minimum():
    array(length=0.5)
    with pytest.raises(ValueError, match="^length:"):
        array(length=0.49)


def test_length_off_grid():
    array(length=10.01)
    with pytest.raises(ValueError, match="^length:"):
        array(length=10.005)


@pytest.mark.parametrize("name", ["units_a", "units_b"])
@pytest.mark.parametrize("count", [0, -2, 2.0, True])
def test_unit_count_not_whole(name, count):
    with pytest.raises(ValueError, match=f"^{name}:"):
        array(**{name: count})


@pytest.mark.parametrize("units_a, units_b", [(1, 1), (3, 3), (1, 3), (3, 5)])
def test_no_symmetric_order(units_a, units_b):
    with pytest.raises(ValueError, match="^units_a:"):
        array(units_a=units_a, units_b=units_b)


def test_connection():
    with pytest.raises(ValueError, match="^connection:"):
        array(connection="star")


def test_dummies_flag():
    with pytest.raises(ValueError, match="^dummies:"):
        array(dummies=1)


def test_ring_width():
    array(ring_width=0.41)
    with pytest.raises(ValueError, match="^ring_width:"):
        array(ring_width=0.405)
    with pytest.raises(ValueError, match="^ring_width:"):
        array(ring_width=0.4125)


# PLACEMENT

@pytest.mark.parametrize("units_a, units_b, order", [
    (1, 8, "DBBBBABBBBD"), (2, 2, "DABBAD"), (4, 4, "DABABBABAD"), (2, 4, "DBABBABD"),
    (8, 1, "DAAAABAAAAD"), (3, 2, "DABABAD"),
])
def test_order(units_a, units_b, order):
    assert array(units_a=units_a, units_b=units_b).order == order


@pytest.mark.parametrize("units_a", range(1, 9))
@pytest.mark.parametrize("units_b", range(1, 13))
def test_section_centroids_coincide(units_a, units_b):
    if units_a % 2 and units_b % 2:
        return
    placed = array(units_a=units_a, units_b=units_b).units_placed()
    centres = {}
    for _, section, column, x in placed:
        centres.setdefault(section, []).append(x)
    assert len(centres["A"]) == units_a and len(centres["B"]) == units_b
    assert sum(centres["A"]) * units_b == sum(centres["B"]) * units_a


def test_dummies_at_both_ends():
    placed = array().units_placed()
    assert [section for _, section, _, _ in placed].count("D") == 2
    assert placed[0][1] == placed[-1][1] == "D"
    assert [section for _, section, _, _ in array(dummies=False).units_placed()] == list("BBBBABBBB")


def test_units_placed_in_column_order():
    cell = array(units_a=2, units_b=4)
    placed = cell.units_placed()
    assert [column for _, _, column, _ in placed] == list(range(len(placed)))
    assert [x for *_, x in placed] == sorted(x for *_, x in placed)
    assert [instance for instance, *_ in placed] == ["xd1", "xb1", "xa1", "xb2", "xb3", "xa2", "xb4", "xd2"]


def test_drawn_ratio():
    assert array().drawn_ratio == 8
    assert array(connection="parallel", units_a=2, units_b=4).drawn_ratio == 0.5


# WIRING

def walk(cell):
    """Sections met from P to N along the wiring of a series array, with T's place."""
    nets = cell.nets
    where = {}
    for net in nets:
        for column in net.columns:
            key = (net.side, column)
            assert key not in where, key
            where[key] = net.name
    section = dict((column, kind) for _, kind, column, _ in cell.units_placed())
    start = next(net for net in nets if net.name == "P")
    assert len(start.columns) == 1
    side, column, path, seen = start.side, start.columns[0], [], set()
    while True:
        assert column not in seen
        seen.add(column)
        path.append(section[column])
        side = "top" if side == "bottom" else "bottom"
        net = where[(side, column)]
        if net == "N":
            return path, seen
        if net == "T":
            path.append("T")
        following = [c for c in next(n for n in nets if n.name == net).columns if c != column]
        assert len(following) == 1
        column = following[0]


@pytest.mark.parametrize("units_a, units_b", [(1, 8), (4, 4), (2, 2), (2, 3), (8, 1), (6, 10)])
def test_series_chain_runs_p_t_n(units_a, units_b):
    cell = array(units_a=units_a, units_b=units_b)
    path, seen = walk(cell)
    assert path == ["A"] * units_a + ["T"] + ["B"] * units_b
    assert seen == {column for _, kind, column, _ in cell.units_placed() if kind != "D"}


def test_parallel_nets():
    cell = array(units_a=2, units_b=4, connection="parallel")
    nets = {net.name: net for net in cell.nets}
    assert set(nets) == {"P", "T", "N"}
    assert set(nets["P"].columns) == set(cell.columns_of("A"))
    assert set(nets["N"].columns) == set(cell.columns_of("B"))
    assert set(nets["T"].columns) == set(cell.columns_of("A") + cell.columns_of("B"))
    assert nets["P"].side == nets["N"].side != nets["T"].side


RESISTOR_CELLS = [cell for cell in PRIMITIVES if isinstance(cell, ResistorArray)]


@pytest.mark.parametrize("cell", RESISTOR_CELLS + [array(units_a=6, units_b=10)], ids=lambda c: c.name)
def test_tracks_do_not_overlap(cell):
    tracks = cell.tracks()
    spans = [(net.side, tracks[net.name], min(net.columns), max(net.columns))
             for net in cell.nets if net.name in tracks]
    assert {net.name for net in cell.nets if len(net.columns) > 1} == set(tracks)
    for index, (side, track, low, high) in enumerate(spans):
        for other in spans[index + 1:]:
            if other[:2] == (side, track):
                assert high < other[2] or low > other[3]


def test_every_port_labelled():
    for cell in (array(), array(units_a=2, units_b=4, connection="parallel"),
                 array(units_a=1, units_b=2, connection="parallel")):
        text = cell.tcl()
        labels = re.findall(r"^label (\S+) c (\S+)\nport make (\d)", text, re.MULTILINE)
        assert [(name, int(index)) for name, _, index in labels] == [("P", 1), ("T", 2), ("N", 3), ("B", 4)]
        assert all(layer.startswith("metal") for _, layer, _ in labels)


# GENERATOR

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cells = [cell for cell in PRIMITIVES if isinstance(cell, ResistorArray)]
    out = tmp_path_factory.mktemp("layout") / "mag"
    build(cells, out)
    return out, cells


def rects(text, layer):
    block = re.search(rf"<< {layer} >>\n((?:rect .*\n)+)", text)
    return [tuple(int(v) for v in line.split()[1:5]) for line in block.group(1).splitlines()]


def test_unit_model_matches_the_generator(built):
    out, cells = built
    assert cells
    for cell in cells:
        top = (out / f"{cell.name}.mag").read_text()
        used = set(re.findall(r"^use (\S+)", top, re.MULTILINE))
        assert len(used) == 1
        name = used.pop()
        assert name.startswith(cell.device)
        unit = (out / f"{name}.mag").read_text()
        body = rects(unit, "ppolyres")
        extent = cell.unit_extent()
        assert body == [(extent.x0, -cell.half_body, extent.x1, cell.half_body)]
        contacts = rects(unit, "xpolycontact")
        assert (min(r[1] for r in contacts), max(r[3] for r in contacts)) == (extent.y0, extent.y1)
        metal = rects(unit, "metal1")
        for side in ("top", "bottom"):
            pad = cell.pad(side)
            pieces = [r for r in metal if (r[1] > 0) == (side == "top")]
            assert (min(r[0] for r in pieces), min(r[1] for r in pieces),
                    max(r[2] for r in pieces), max(r[3] for r in pieces)) == (pad.x0, pad.y0, pad.x1, pad.y1)
