import pytest

from outrig.magic import MatchedMirror
from outrig.magic.cells import PRIMITIVES

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def mirror(**changes):
    params = dict(name="test_mirror", device=NFET, w=5, l=5, input_units=1, ratio=4)
    params.update(changes)
    return MatchedMirror(**params)


def mirrors():
    return [cell for cell in PRIMITIVES if isinstance(cell, MatchedMirror)]


# PARAMETER ERRORS

def test_unknown_kit_device():
    with pytest.raises(ValueError, match="^device:"):
        mirror(device="nokit_nfet")


@pytest.mark.parametrize("device", [NFET, PFET])
def test_width_and_length_minimum(device):
    mirror(device=device, w=0.42, l=0.5)
    with pytest.raises(ValueError, match="^w:"):
        mirror(device=device, w=0.41)
    with pytest.raises(ValueError, match="^l:"):
        mirror(device=device, l=0.49)


def test_width_off_the_centring_grid():
    with pytest.raises(ValueError, match="^w:"):
        mirror(w=5.005)


@pytest.mark.parametrize("name", ["series", "input_units", "ratio"])
@pytest.mark.parametrize("value", [0, -1, 1.5, True, "2"])
def test_counts_must_be_whole_and_positive(name, value):
    with pytest.raises(ValueError, match=f"^{name}:"):
        mirror(**{name: value})


def test_counts_of_one_are_accepted():
    mirror(series=1, input_units=1, ratio=2)
    mirror(input_units=2, ratio=1)


def test_unknown_placement():
    with pytest.raises(ValueError, match="^placement:"):
        mirror(placement="nokit_spiral")


def test_ring_width_minimum():
    mirror(ring_width=0.41)
    with pytest.raises(ValueError, match="^ring_width:"):
        mirror(ring_width=0.40)


# SYMMETRY

@pytest.mark.parametrize("input_units, ratio", [(1, 1), (1, 3), (3, 1), (3, 5)])
def test_interdigitated_row_with_odd_counts_on_both_sides_is_refused(input_units, ratio):
    with pytest.raises(ValueError, match="^input_units:"):
        mirror(input_units=input_units, ratio=ratio)


@pytest.mark.parametrize("input_units, ratio", [(1, 1), (1, 4), (3, 2)])
def test_common_centroid_with_odd_input_count_is_refused(input_units, ratio):
    with pytest.raises(ValueError, match="^input_units:"):
        mirror(input_units=input_units, ratio=ratio, placement="common-centroid")


def test_named_rows():
    assert mirror(input_units=1, ratio=4).rows == ["DBBABBD"]
    assert mirror(input_units=2, ratio=2).rows == ["DBABBABD"]
    assert mirror(input_units=1, ratio=2).rows == ["DBABD"]
    assert mirror(input_units=2, ratio=1).rows == ["DABBAD"]
    assert mirror(input_units=2, ratio=1, placement="common-centroid").rows == ["DABD", "DBAD"]


ALLOWED = [("interdigitated", units, ratio, series)
           for units in (1, 2, 3, 4) for ratio in (1, 2, 3, 4, 5) for series in (1, 2, 3)
           if not (units % 2 and ratio % 2)]
ALLOWED += [("common-centroid", units, ratio, series)
            for units in (2, 4) for ratio in (1, 2, 3, 4) for series in (1, 2, 3)]


@pytest.mark.parametrize("placement, units, ratio, series", ALLOWED)
def test_every_allowed_placement_shares_a_centroid(placement, units, ratio, series):
    cell = mirror(placement=placement, input_units=units, ratio=ratio, series=series)
    placed = cell.units_placed()
    kinds = [unit.kind for unit in placed]
    assert kinds.count("input") == units * series
    assert kinds.count("output") == units * ratio * series
    centres = cell.centroids()
    assert centres["input"] == centres["output"]


@pytest.mark.parametrize("placement, units, ratio, series", ALLOWED)
def test_row_reads_the_same_from_either_end_or_its_partner(placement, units, ratio, series):
    rows = mirror(placement=placement, input_units=units, ratio=ratio, series=series).rows
    if placement == "interdigitated":
        assert rows == [rows[0][::-1]]
    else:
        assert rows[1] == rows[0][::-1]


def test_every_row_ends_in_dummy_columns():
    for cell in [mirror(), mirror(input_units=2, ratio=1, series=3, placement="common-centroid")]:
        for row in cell.rows:
            assert row[0] == row[-1] == "D"
            assert "D" not in row[1:-1]
        last = cell.columns - 1
        for unit in cell.units_placed():
            assert (unit.kind == "dummy") == (unit.column in (0, last))


def test_no_dummies_when_asked():
    assert mirror(dummies=False).rows == ["BBABB"]


def test_series_units_stack_in_one_column():
    cell = mirror(input_units=2, ratio=1, series=3)
    for column in range(cell.columns):
        stack = [unit for unit in cell.units_placed() if unit.column == column]
        assert [unit.level for unit in stack] == [0, 1, 2]
        assert len({unit.x for unit in stack}) == 1
        assert len({unit.kind for unit in stack}) == 1
        assert [unit.rotated for unit in stack] == [False, True, False]
        ys = [unit.y for unit in stack]
        assert ys == sorted(ys)


# LATCH-UP AND RING

def test_pmos_array_past_the_tap_reach_is_refused():
    cell = mirror(device=PFET, w=8, l=3, input_units=2, ratio=2, series=2,
                  placement="common-centroid")
    assert cell.latchup_reach(cell.ring) <= 2800
    with pytest.raises(ValueError, match="^input_units:"):
        mirror(device=PFET, w=8, l=3, input_units=2, ratio=3, series=2,
               placement="common-centroid")


def test_nmos_array_has_no_tap_reach_limit():
    mirror(input_units=2, ratio=3, series=2, placement="common-centroid")


def test_ring_and_well_follow_the_polarity():
    nmos, pmos = mirror(), mirror(device=PFET, w=8, l=3, ratio=2)
    assert nmos.tap == "ptap" and "mvpsd" in nmos.tcl() and "nwell" not in nmos.tcl()
    assert pmos.tap == "ntap" and "mvnsd" in pmos.tcl() and "nwell" in pmos.tcl()


def test_without_guard_no_tap_is_drawn():
    text = mirror(guard=False).tcl()
    assert "mvpsd" not in text and "mvpsc" not in text
    assert "label B c metal1" in text


# CELLS

def test_library_cells_label_every_port():
    for cell in mirrors():
        text = cell.tcl()
        for net in ("IN", "OUT", "S"):
            assert f"label {net} c metal2" in text, (cell.name, net)
        assert "label B c metal1" in text


def test_library_cells_match_their_names():
    for cell in mirrors():
        polarity = "n" if cell.device == NFET else "p"
        series = f"_s{cell.series}" if cell.series > 1 else ""
        assert cell.name == f"outrig_mirror_{polarity}_w{cell.w:g}l{cell.l:g}{series}_1to{cell.ratio}"


def test_turned_units_are_placed_turned():
    cell = mirror(input_units=2, ratio=1, series=2)
    lines = [line for line in cell.tcl().splitlines() if line.startswith("getcell")]
    assert len(lines) == len(cell.units_placed())
    assert sum(line.endswith(" 180") for line in lines) == sum(u.rotated for u in cell.units_placed())
