from pathlib import Path

import pytest

from outrig.magic.tcl import Rect, TclWriter, centred, to_units
from tests.cases.regenerate import HEADER, SMALL_PAIR

CASES = Path(__file__).parent / "cases"


def test_small_pair_matches_fixture():
    expected = (CASES / "fixture_pair_n.tcl").read_text()
    assert expected.startswith(HEADER)
    assert SMALL_PAIR.tcl() == expected[len(HEADER):]


def test_units_are_five_nanometres():
    assert to_units(1.0) == 200
    assert to_units(0.005) == 1
    assert to_units(-2.5) == -500


def test_off_grid_value_is_refused():
    with pytest.raises(ValueError, match="width"):
        to_units(0.4125, "width")


def test_paint_and_label_commands():
    tcl = TclWriter()
    tcl.paint("metal1", Rect(0, 0, 10, 20))
    tcl.label("S", "metal2", centred(100, 100, 40, 40), 5)
    assert tcl.text().splitlines() == [
        "snap internal",
        "box values 0 0 10 20",
        "paint metal1",
        "box values 80 80 120 120",
        "label S c metal2",
        "port make 5",
    ]


def test_inverted_rectangle_is_refused():
    with pytest.raises(ValueError):
        Rect(10, 0, 0, 10)
