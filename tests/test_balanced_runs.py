import re

import pytest

from outrig.hand import sizing
from outrig.measure import harm, square
from outrig.study import pair
from outrig.xschem import core as core_schematic
from outrig.xschem import pair as pair_schematic
from outrig.xschem.netlist import write_netlist

POINT = pair.CHECK_POINT
DEFF_TOLERANCE = 0.05  # of the 1 mV that a 2 mV source in one core gives


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("balanced")
    core = write_netlist(core_schematic.SCHEMATIC, folder / "xschem", frame=core_schematic.frame_problems)
    netlist = write_netlist(pair_schematic.SCHEMATIC, folder / "xschem", frame=pair_schematic.frame_problems)
    found = pair.study(folder / "runs", [POINT], core, netlist)
    deff = pair.deff_check(found, folder / "runs", netlist)
    rails = pair.rail_runs(found, folder / "runs", netlist)
    return found, deff, rails


# A 2 mV source in series with one core's input gives D = 2 mV in that core, so D_eff = (D_A - D_B) / 2
@pytest.mark.parametrize("case, expected", [("core A", 1.0), ("core B", -1.0)])
def test_deff_of_a_source_in_one_core(runs, case, expected):
    _, deff, _ = runs
    assert deff[case]["squares"] == 1
    assert deff[case]["deff_mv"] == pytest.approx(expected, rel=DEFF_TOLERANCE)


def test_deff_without_a_source(runs):
    _, deff, _ = runs
    assert abs(deff["none"]["deff_mv"]) < 0.01


# With VCM held at a rail the pair no longer squares, and both figures fail their rows
@pytest.mark.parametrize("level", pair.RAILS)
def test_sense_rule_at_the_rails(runs, level):
    _, _, rails = runs
    assert rails[(level, "harm")]["lin_dbc"] == harm.NOT_SQUARING_DBC
    assert rails[(level, "harm")]["lin20_pass"] == 0 and rails[(level, "harm")]["squares"] == 0
    assert rails[(level, "square")]["err_pct"] == square.WRONG_SENSE_PCT


def test_study_rows_are_current(runs):
    found, _, _ = runs
    document = pair.DOC.read_text()
    for line in pair.bias_table(found)[2:] + pair.corner_table(found)[2:]:
        assert line in document
    for line in pair.hand_table(sizing.committed_sizing("test"), found)[2:]:
        assert line in document


def test_floor_of_the_harm_post_is_the_study_figure():
    stated = re.search(r"so a tenth of it is ([0-9.]+) mV", pair.DOC.read_text())
    assert stated, "the study note states no floor"
    assert harm.SQUARE_FLOOR == pytest.approx(float(stated.group(1)) * 1e-3, abs=0.5e-6)
