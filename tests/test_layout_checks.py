import klayout.db as kdb
import pytest
from layout_cases import Drawing, declared, draw, load_cases

from outrig.checks import __main__ as cli
from outrig.checks.declared import Declaration, declaration
from outrig.checks.extract import Extraction, LayoutError, read_cell
from outrig.checks.guard_ring import check_ring
from outrig.checks.placement import check_placement
from outrig.magic import gds
from outrig.magic.cells import PRIMITIVES

CASES = load_cases()


def extraction_of(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    draw(CASES[name], path)
    return Extraction(*read_cell(path, "case"))


def ring(name, tmp_path):
    return check_ring(extraction_of(name, tmp_path), declared(CASES[name]).tap)


def placement(name, tmp_path):
    return check_placement(extraction_of(name, tmp_path), declared(CASES[name]))


# GUARD RING

@pytest.mark.parametrize("name", ["ring_closed", "ring_ntap_closed"])
def test_closed_ring_passes(name, tmp_path):
    passed, words = ring(name, tmp_path)
    assert passed, words


@pytest.mark.parametrize("name, words", [
    ("ring_gap_one_grid", "does not close"),
    ("ring_wrong_type", "is ntap, not the declared ptap"),
    ("ring_misses_a_unit", "no closed ptap ring holds every device"),
    ("ring_absent", "no ptap in the cell"),
    ("ring_not_declared", "declares no guard ring"),
])
def test_broken_ring_fails(name, words, tmp_path):
    passed, said = ring(name, tmp_path)
    assert not passed
    assert words in said


def test_unknown_tap_type_is_refused(tmp_path):
    with pytest.raises(ValueError, match="^tap:"):
        check_ring(extraction_of("ring_closed", tmp_path), "nokit_tap")


# PLACEMENT

@pytest.mark.parametrize("name", ["row_coincident", "row_inside_grid_x", "row_a5_b5",
                                  "row_half_dbu_centres",
                                  "column_coincident", "column_inside_grid_y", "mos_series",
                                  "res_row", "pnp_grid"])
def test_declared_placement_passes(name, tmp_path):
    passed, words = placement(name, tmp_path)
    assert passed, words


@pytest.mark.parametrize("name, words", [
    ("row_one_grid_x", "5.00 nm in x"),
    ("column_one_grid_y", "5.00 nm in y"),
    ("row_a10_b5", "5.00 nm in x"),
    ("row_a5_b10", "5.00 nm in x"),
    ("pnp_centre_off", "5.00 nm in x"),
    ("row_missing_dummy", "reads DABBA, declared DABBAD"),
    ("row_swapped", "reads DBAABD, declared DABBAD"),
    ("row_dummy_wired", "reads AABBAD, declared DABBAD"),
])
def test_misplaced_units_fail(name, words, tmp_path):
    passed, said = placement(name, tmp_path)
    assert not passed
    assert words in said


def test_inner_nets_join_a_series_stack(tmp_path):
    _, words = placement("mos_series", tmp_path)
    assert words.startswith("AABBBBAA as declared")


@pytest.mark.parametrize("name, words", [
    ("mos_short", "reaches DA, DB at once"),
    ("mos_one_side", "1 terminals beside its body"),
    ("no_units", "no mos unit in the cell"),
])
def test_unparsed_cell_is_an_error(name, words, tmp_path):
    with pytest.raises(LayoutError, match=words):
        placement(name, tmp_path)


# INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        read_cell(tmp_path / "absent.gds", "case")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(LayoutError, match="empty"):
        read_cell(path, "case")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(LayoutError, match="not a readable GDS"):
        read_cell(path, "case")


def test_truncated_gds_fails(tmp_path):
    path = tmp_path / "whole.gds"
    draw(CASES["ring_closed"], path)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    with pytest.raises(LayoutError):
        read_cell(cut, "case")


def one_box_gds(path, dbu):
    drawing = Drawing("case")
    drawing.layout.dbu = dbu
    drawing.shape("met1", kdb.Box(0, 0, 1000, 1000))  # in database units, whatever their size
    drawing.write(path)
    return path


# 3 nm and 10 nm do not divide the 5 nm grid; 2.5 nm does, twice over
@pytest.mark.parametrize("dbu", [0.003, 0.01])
def test_database_unit_off_the_grid_is_refused(tmp_path, dbu):
    path = one_box_gds(tmp_path / "coarse.gds", dbu)
    with pytest.raises(LayoutError, match=f"database unit {dbu} um is not a whole part of the 5 nm grid"):
        read_cell(path, "case")


@pytest.mark.parametrize("dbu, grid", [(0.005, 1), (0.0025, 2), (0.001, 5)])
def test_database_unit_on_the_grid_is_read(tmp_path, dbu, grid):
    layout, cell = read_cell(one_box_gds(tmp_path / "fine.gds", dbu), "case")
    assert layout.dbu == pytest.approx(dbu)
    assert Extraction(layout, cell).grid == grid


def test_other_cell_name_fails(tmp_path):
    path = tmp_path / "case.gds"
    draw(CASES["ring_closed"], path)
    with pytest.raises(LayoutError, match="no cell outrig_other"):
        read_cell(path, "outrig_other")


# DECLARATIONS AND THE COMMAND

def test_every_primitive_has_a_declaration():
    for cell in PRIMITIVES:
        declared_cell = declaration(cell)
        assert declared_cell.unit_rows


def test_unknown_primitive_kind_is_refused():
    with pytest.raises(ValueError, match="^cell:"):
        declaration(object())


def test_series_stacks_repeat_each_row():
    stacked = Declaration("mos", ("DABD", "DBAD"), 3, {"A": "IN", "B": "OUT"}, "ptap")
    assert stacked.unit_rows == ["DABD"] * 3 + ["DBAD"] * 3


def test_command_fails_on_an_unknown_cell(tmp_path, capsys):
    assert cli.main(["--gds", str(tmp_path), "nokit_cell"]) == 1
    out = capsys.readouterr().out
    assert "guard-ring FAIL nokit_cell" in out
    assert "placement FAIL nokit_cell" in out


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    name = PRIMITIVES[0].name
    assert cli.main(["--gds", str(tmp_path), name]) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" ", 2)[:2] for line in out[:2]] == [["guard-ring", "FAIL"],
                                                              ["placement", "FAIL"]]
    assert out[-1] == "check-layout: 0 of 2 checks passed"


# GDS WRITER

def test_gds_writer_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit, match="unknown cell: nokit_cell"):
        gds.main(["--mag", str(tmp_path), "--out", str(tmp_path / "gds"), "nokit_cell"])


def test_gds_writer_needs_the_layout(tmp_path):
    with pytest.raises(SystemExit, match="run make layout first"):
        gds.write_gds([PRIMITIVES[0].name], tmp_path, tmp_path / "gds")
