import pytest

from outrig.study import rails
from outrig.study.decks import StudyError

WRAPPER = (rails.PAIR_WRAPPER).read_text()
PAIR_TEXT = ".subckt outrig_squarer_pair VDD VSS PD VM VIP VIN OUT\n.ends\n.end\n"


def harm_output(skip=None, twice=False, rows=("linear_term", "linear_term_mc")):
    lines = []
    for corner in ("tt", "ss", "ff"):
        for temperature in (-40, 27, 125):
            for mismatch in ("", " mismatch"):
                if (corner, temperature, mismatch) == skip:
                    continue
                lines.append(f"harm {corner} temp={temperature}{mismatch}: lin_dbc=100, lin20_pass=0")
    if twice:
        lines.append(lines[0])
    lines += [f"row {row}, missed on the schematic: 100 dBc (at most -30) at tt temp=-40" for row in rows]
    lines.append("Not a sign-off.")
    return "\n".join(lines) + "\n"


def test_cell_netlist_holds_the_rail():
    text = rails.cell_netlist(3.3, 0.706093, PAIR_TEXT, WRAPPER)
    assert ".subckt outrig_squarer vdd vss pd vip vin vcm out outref" in text
    assert "vvcm vcm vss 3.3" in text and "vvm vm vss 0.706093" in text
    assert "{" not in text.split(".subckt outrig_squarer ")[1]
    assert "\n.end\n" not in text


@pytest.mark.parametrize("wrapper, message", [
    (WRAPPER.replace("{vcm_study}", "2.6"), "vcm_study"),
    (WRAPPER + "* {vm_study}\n", "vm_study"),
    (WRAPPER.replace("study_pair_wrapper", "other"), "does not define"),
])
def test_garbled_wrapper_fails(wrapper, message):
    with pytest.raises(StudyError, match=message):
        rails.cell_netlist(0.0, 0.7, PAIR_TEXT, wrapper)


def test_output_of_every_run_is_read():
    figures, rows = rails.read_output(harm_output(), "harm")
    rails.check_output(figures, rows, "harm")
    assert len(figures) == 18
    assert rows["linear_term_mc"].startswith("missed")


@pytest.mark.parametrize("text, message", [
    (harm_output(skip=("ss", 125, " mismatch")), "17 runs, expected 18"),
    (harm_output(rows=("linear_term",)), "no verdict for linear_term_mc"),
    ("", "0 runs"),
])
def test_incomplete_output_fails(text, message):
    figures, rows = rails.read_output(text, "harm")
    with pytest.raises(StudyError, match=message):
        rails.check_output(figures, rows, "harm")


def test_a_run_printed_twice_fails():
    with pytest.raises(StudyError, match="twice"):
        rails.read_output(harm_output(twice=True), "harm")
