import pytest

from outrig.study import decks
from outrig.study.decks import StudyError

LIMITS_TEXT = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "{res}"
cap = "high"
"""


def includes(lines):
    return [line.split("libs.tech/combined/")[1] for line in lines if line.startswith(".include")]


def test_corners_of_the_specification():
    assert decks.corners() == {"tt": ("tt", None, None), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
    assert decks.points()[:4] == [("tt", -40), ("tt", 27), ("tt", 125), ("ss", -40)]
    assert len(decks.points()) == 9


@pytest.mark.parametrize("corner, parameters, rescap", [
    ("tt", ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom"), "res_typical__cap_typical"),
    ("ss", ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high"), "res_high__cap_high"),
    ("ff", ("parameters_fet_ff", "parameters_res_low", "parameters_cap_low"), "res_low__cap_low"),
])
def test_header_loads_the_corner(corner, parameters, rescap):
    lines = decks.header(corner, 125)
    files = includes(lines)
    assert files[:3] == [f"continuous/{name}.spice" for name in parameters]
    assert f"corners/{corner}.spice" in files
    assert files[-2:] == [f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    assert ".param MC_MM_SWITCH=0" in lines
    assert lines[-1] == ".temp 125"


def test_header_draws_a_mismatch_sample():
    lines = decks.header("tt", 27, seed=7)
    assert ".param MC_MM_SWITCH=1" in lines
    assert lines[-2:] == [".option seed=7", ".temp 27"]


@pytest.mark.parametrize("seed", [0, -1, 2.0, True, "7"])
def test_bad_seed_fails(seed):
    with pytest.raises(StudyError, match="sample seed"):
        decks.header("tt", 27, seed=seed)


def test_unknown_corner_fails():
    with pytest.raises(StudyError, match="no corner 'nokit'"):
        decks.header("nokit", 27)


@pytest.mark.parametrize("text, message", [
    (LIMITS_TEXT.format(res="nokit"), "not kit corners"),
    ("[[corner]]\nname = 'tt'\n", "cannot read"),
    ("corner = [", "cannot read"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        decks.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        decks.corners(tmp_path / "none.toml")


def test_study_deck_substitutes_the_cell(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\nxdut a b c outrig_squarer\nxother a b outrig_squarer_core\n.end\n")
    text = decks.study_deck(bench, "ss", -40, [bench], {"vm_study": 0.7},
                            {"outrig_squarer": "study_core_wrapper"})
    lines = text.splitlines()
    assert lines[0] == "* bench title (ss, -40 C, study)"
    assert "xdut a b c study_core_wrapper" in lines
    assert "xother a b outrig_squarer_core" in lines
    assert ".param vdd=3.3" in lines and ".param vm_study=0.7" in lines
    assert f".include {bench.resolve()}" in lines


def test_study_deck_without_the_cell_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\nxdut a b c outrig_squarer_core\n.end\n")
    with pytest.raises(StudyError, match="instantiates no outrig_squarer"):
        decks.study_deck(bench, "tt", 27, substitute={"outrig_squarer": "study_core_wrapper"})


@pytest.mark.parametrize("crossing, process, rescap", [("ss_rlow", "ss", "res_low__cap_low"),
                                                       ("ff_rhigh", "ff", "res_high__cap_high")])
def test_crossing_takes_the_opposite_res_and_cap(crossing, process, rescap):
    files = includes(decks.header(crossing, -40))
    assert f"continuous/parameters_fet_{process}.spice" in files
    assert f"rescap/{rescap}.spice" in files


def test_crossing_points():
    assert decks.crossing_points() == [("ss_rlow", -40), ("ss_rlow", 27), ("ss_rlow", 125),
                                       ("ff_rhigh", -40), ("ff_rhigh", 27), ("ff_rhigh", 125)]
