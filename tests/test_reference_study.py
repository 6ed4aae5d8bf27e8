import dataclasses
import math
import re
import subprocess

import numpy as np
import pytest

from outrig.hand import reference as hand
from outrig.hand.reference import ReferenceDesignError
from outrig.study import reference as study
from outrig.study.decks import StudyError
from outrig.xschem import reference as schematic
from outrig.xschem.netlist import write_netlist

OP_DECK_TEXT = study.OP_DECK.read_text()
R2 = next(part for part in hand.PARTS if part.name == "R2")
R1 = next(part for part in hand.PARTS if part.name == "R1")

# Bench figures at tt and 27 C, near those of the drawn reference
OP = {"iref_src_ua": 1.005, "iref_snk_ua": 1.014, "own_ua": 4.987, "ptat_ua": 0.986, "vbe_ua": 0.992,
      "r1_kohm": 54.6586, "r2_kohm": 684.267, "e1_v": 0.679204, "idd_na": 9.0} | \
     {f"margin_{name.lower()}_v": 1.0 for name in study.SATURATED} | {"margin_ma2_v": 0.586} | \
     {f"id_{part.name.lower()}_ua": 0.25 for part in hand.all_parts() if part.kind in ("nmos", "pmos")} | \
     {"id_msu_ua": 0.002} | \
     {f"out_{output.pin.lower()}_ua": 1.005 if output.polarity == "source" else 1.014 for output in hand.OUTPUTS} | \
     {"cgg_line_unit_ff": 17.4, "gm_diode_unit_us": 2.08, "cov_kicked_unit_ff": 0.29, "gm_kicked_unit_us": 2.1}
HAND_UA = study.hand_values(OP, 27)[2]
SINKS = [pin for pin in study.PINS if study.POLARITY[pin] == "sink"]

CELL_TEXT = (".subckt outrig_ref VDD VSS PD\n"
             "XCC_c0u0 g6 VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1\n"
             "XCPC_c0u0 pgc VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n"
             ".ends\n")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist(schematic.SCHEMATIC, tmp_path_factory.mktemp("xschem"), frame=schematic.frame_problems)


def run(share=1.0, t0=1e-6, points=4001, changes=(), pins=study.PINS, window=study.WINDOW, op=OP):
    """A start-up record with every output flat at share of its operating value, and (time, share)
    changes of single samples in the outputs pins."""
    time = np.linspace(0.0, t0 + window, points)
    outputs = {}
    for pin in study.PINS:
        level = op[f"out_{pin.lower()}_ua"] * 1e-6
        outputs[pin] = np.full(points, share * level)
        if pin in pins:
            for at, changed in changes:
                outputs[pin][np.argmin(np.abs(time - at))] = changed * level
    return {"time": time, "outputs": outputs, "vdd": np.full(points, study.VDD), "t0": t0}


def kick(changes=(), pins=SINKS):
    return run(t0=study.KICK[0], window=study.KICK[3], changes=changes, pins=pins)


def sweep(ptat_ends=(0.788, 1.231), vbe_ends=(1.173, 0.732)):
    temperature = np.arange(-40.0, 126.0)
    ptat = np.interp(temperature, [-40, 125], ptat_ends) * 1e-6
    vbe = np.interp(temperature, [-40, 125], vbe_ends) * 1e-6
    return {"temperature": temperature, "source": hand.output_current(ptat, vbe),
            "sink": hand.sink_current(ptat, vbe), "ptat": ptat, "vbe": vbe}


def found_of():
    """Every result the tables read, at its own key."""
    found = {("op", point): dict(OP) for point in study.points() + study.crossing_points()}
    found |= {("pd", point): dict(OP) for point in study.PD_POINTS}
    found |= {("temp", corner): sweep() for corner in study.CORNERS}
    for point in study.CONDITIONS:
        found |= {("start", case, point): run() for case in study.CASES}
        found |= {("kick", name, point): kick() for name in study.KICK_VARIANTS}
        found[("fault", point)] = run(0.002)
    for point in study.DECOUPLING_POINTS:
        found |= {("decoupling", variant[0], point): run() for variant in study.DECOUPLING[1:]}
    for point in study.OTHER_CONDITIONS:
        found |= {("start", case, point): run() for case in study.OTHER_CASES}
    for point in study.CONDITIONS:
        found |= {("mc_op", point, seed): dict(OP) for seed in study.SEEDS}
        found |= {("mc_start", point, seed): run() for seed in study.SEEDS}
    return found


# START-UP CASES

@pytest.mark.parametrize("case", study.CASES)
def test_every_case_runs_a_window_from_t0(case):
    lines, t0, stop = study.start_case(case)
    assert lines.splitlines()[0].startswith("vdd vdd 0 ")
    assert lines.splitlines()[1].startswith("vpd pd 0 ")
    assert stop == pytest.approx(t0 + study.WINDOW)


def test_steady_case():
    lines, t0, _ = study.start_case("steady")
    assert lines.splitlines() == ["vdd vdd 0 3.3", "vpd pd 0 0",
                                  ".nodeset v(xref.pgp)=2.0 v(xref.pgc)=2.0 v(xref.g6)=0.9 v(xref.nref)=0.9"]
    assert t0 == 0.0


def test_pd_case_starts_at_the_falling_edge():
    lines, t0, _ = study.start_case("pd")
    assert "vpd pd 0 pwl(0 3.3 1e-06 3.3 1.01e-06 0)" in lines.splitlines()
    assert t0 == study.PD_EDGE[0]


def test_zero_cases_follow_vdd():
    lines, _, _ = study.start_case("zero", vdd=3.0)
    assert lines.splitlines() == ["vdd vdd 0 3.0", "vpd pd 0 0", ".ic v(xref.pgp)=3.0 v(xref.g6)=0"]
    lines, _, _ = study.start_case("zero_detector_low")
    assert lines.splitlines()[-1] == ".ic v(xref.pgp)=3.3 v(xref.g6)=0 v(xref.x)=0"


def test_vbe_off_case():
    lines, _, _ = study.start_case("vbe_off")
    assert lines.splitlines()[-1] == ".ic v(xref.pgc)=3.3 v(xref.r2t)=0"


@pytest.mark.parametrize("case", study.RAMPS)
def test_ramp_cases(case):
    lines, t0, _ = study.start_case(case)
    rise = study.RAMPS[case]
    assert lines.splitlines()[0] == f"vdd vdd 0 pwl(0 0 {rise:g} 3.3)"
    assert t0 == pytest.approx(0.99 * rise)


def test_unknown_case_fails():
    with pytest.raises(StudyError, match="brownout"):
        study.start_case("brownout")


# DECK LINES

def test_fill_takes_the_bare_marker_line_alone():
    text = study.fill(OP_DECK_TEXT, "* PROBES", "vpr1 pr1 0 0.1")
    assert "\nvpr1 pr1 0 0.1\n" in text
    assert "* RESISTOR PROBES" in text
    assert "\n* PROBES\n" not in text


def test_fill_keeps_backslashes():
    assert study.fill("a\n* CASE\nb\n", "* CASE", r"echo \1 \g<0>") == "a\necho \\1 \\g<0>\nb\n"


@pytest.mark.parametrize("text", ["a\nb\n", "* CASE\n* CASE\n", "** CASE\n"])
def test_fill_without_one_marker_fails(text):
    with pytest.raises(StudyError, match="expected one"):
        study.fill(text, "* CASE", "x")


def test_probe_lines_of_r2():
    lines = study.probe_lines(R2, "pr2")
    assert lines[0] == "vpr2 pr2 0 0.1"
    assert lines[1] == f"xpr2_u0 pr2 pr2_s1 0 {R2.model} L={R2.length:g}"
    assert lines[-1] == f"xpr2_u7 pr2_s7 0 0 {R2.model} L={R2.length:g}"
    assert len(lines) == 1 + R2.series


def test_probe_lines_of_r1():
    assert study.probe_lines(R1, "pr1")[1:] == [f"xpr1_u0 pr1 pr1_s1 0 {R1.model} L={R1.length:g}",
                                                f"xpr1_u1 pr1_s1 pr1_s2 0 {R1.model} L={R1.length:g}",
                                                f"xpr1_u2 pr1_s2 pr1_s3 0 {R1.model} L={R1.length:g}",
                                                f"xpr1_u3 pr1_s3 0 0 {R1.model} L={R1.length:g}"]


def test_level_lines():
    lines = study.level_lines().splitlines()
    margins = [line for line in lines if line.startswith('echo "margin_')]
    assert margins == [f'echo "margin_{name.lower()}_v = $&margin_{name.lower()}"' for name in study.SATURATED]
    assert "let vds_mp1 = abs(@m.xref.xmp1_c0u0.msky130_fd_pr__pfet_g5v0d10v5[vds])" in lines
    assert 'echo "margin_mo_isrv_n_v = $&margin_mo_isrv_n"' in lines
    assert "let ptat_ua = 4 * ptat_unit * 1e6" in lines


def test_level_lines_of_a_list_without_a_biased_device_fail():
    with pytest.raises(KeyError, match="MA2"):
        study.level_lines(tuple(part for part in hand.all_parts() if part.name != "MA2"))


def test_figure_printed_twice_fails():
    assert study.single({"a": [1.0], "b": [2.0]}, "op") == {"a": 1.0, "b": 2.0}
    with pytest.raises(StudyError, match="twice"):
        study.single({"a": [1.0], "b": [2.0, 2.0]}, "op")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="make netlists"):
        study.netlist(tmp_path / "outrig_ref.spice")


# DECOUPLING VARIANTS

def test_decoupled_adds_a_mim_on_the_ptat_line():
    text = study.decoupled(CELL_TEXT, 5, 15)
    assert "XCPC_c0u0 pgc VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1\n" in text
    assert text.endswith("XCP_c0u0 pgp VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n.ends\n")
    assert "XCC_c0u0 g6 VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 " in text


def test_decoupled_without_a_ptat_mim():
    text = study.decoupled(CELL_TEXT, 0, 20)
    assert "XCP_" not in text
    assert "XCPC_c0u0 pgc VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 " in text


@pytest.mark.parametrize("text, message", [
    (CELL_TEXT.replace("XCPC_c0u0", "XCN_c0u0"), "XCPC_c0u0"),
    (CELL_TEXT.replace("XCC_c0u0 g6 VSS", "XCPC_c0u0 g6 VSS"), "XCPC_c0u0"),
    (CELL_TEXT.replace(".ends\n", ""), ".ends"),
    (CELL_TEXT + ".ends\n", ".ends"),
])
def test_decoupled_of_a_garbled_netlist_fails(text, message):
    with pytest.raises(StudyError, match=message):
        study.decoupled(text, 5, 10)


def test_decoupled_adds_a_mim_on_the_sink_line():
    text = study.decoupled(CELL_TEXT, 0, 10, 5)
    assert text.endswith("XCN_c0u0 nref VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n.ends\n")
    assert "XCP_" not in text


SUM_TEXT = CELL_TEXT.replace(".ends\n", "XMSP_c0u0 nref pgp VDD VDD pf L=8 W=1\nXMSC_c0u0 nref pgc VDD VDD pf L=8 W=1\n"
                                        "XMNR_c0u0 nref nref VSS VSS nf L=8 W=1\nXMNR_c1u0 nref nref VSS VSS nf L=8 W=1\n"
                                        ".ends\n")


def test_decoupled_doubles_the_sum_branch():
    text = study.decoupled(SUM_TEXT, 0, 10, 0, 2)
    assert text.endswith("XMSP_c1u0 nref pgp VDD VDD pf L=8 W=1\nXMSC_c1u0 nref pgc VDD VDD pf L=8 W=1\n"
                         "XMNR_c2u0 nref nref VSS VSS nf L=8 W=1\nXMNR_c3u0 nref nref VSS VSS nf L=8 W=1\n.ends\n")


@pytest.mark.parametrize("text, message", [
    (SUM_TEXT.replace("XMSC_c0u0", "XMSC_c1u0"), "columns c0, c1 ... of MSC"),
    (SUM_TEXT.replace("XMNR_c1u0", "XMNR_c2u0"), "columns c0, c1 ... of MNR"),
    (CELL_TEXT, "columns c0, c1 ... of MSP"),
])
def test_sum_branch_of_a_garbled_netlist_fails(text, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        study.decoupled(text, 0, 10, 0, 2)


def test_more_units_refuses_fewer_columns():
    with pytest.raises(StudyError, match="MNR has 2 columns, more than 1"):
        study.more_units(SUM_TEXT, "MNR", 1)


def test_decoupled_drawn_netlist(netlist):
    problems = schematic.check_netlist(study.decoupled(netlist.read_text(), 10, 20))
    assert problems == ["XCP_c0u0 belongs to no part of the reference", "XCPC_c0u0: W=20, expected 10",
                        "XCPC_c0u0: L=20, expected 10"]


# START-UP DEVICE REMOVED

def fields(parts):
    return [dataclasses.astuple(part) for part in parts]


def test_patched_list_lacks_msu_alone():
    expected = [part for part in hand.all_parts() if part.name != "MSU"]
    assert fields(study.patched_parts()) == fields(expected)


def patch_file(path, hunk):
    path.write_text("\n".join(["--- a/outrig/hand/reference.py", "+++ b/outrig/hand/reference.py", *hunk]) + "\n")
    return path


def test_patch_that_does_not_apply_fails(tmp_path):
    hunk = ["@@ -1,7 +1,6 @@", " nokit a", " nokit b", " nokit c", "-nokit x", " nokit d", " nokit e", " nokit f"]
    with pytest.raises(StudyError, match="wrong.patch does not apply"):
        study.patched_parts(patch_file(tmp_path / "wrong.patch", hunk))


def test_patch_that_only_applies_in_reverse_fails(tmp_path):
    lines = study.HAND_SOURCE.read_text().splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith('    mos("MSW"'))
    removed = '    mos("MNK", "nmos", "s0 x g6 VSS", WEAK, role="nokit"),'
    hunk = [f"@@ -{at - 1},7 +{at - 1},6 @@", *(f" {line}" for line in lines[at - 2:at + 1]), f"-{removed}",
            *(f" {line}" for line in lines[at + 1:at + 4])]
    with pytest.raises(StudyError, match="does not apply"):
        study.patched_parts(patch_file(tmp_path / "reversed.patch", hunk))


def test_fault_patch_applies_without_fuzz(tmp_path):
    copy = tmp_path / "outrig/hand/reference.py"
    copy.parent.mkdir(parents=True)
    copy.write_text(study.HAND_SOURCE.read_text())
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-d", str(tmp_path), "-i",
                             str(study.FAULT_PATCH)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout


def test_patch_with_stale_context_fails(tmp_path):
    lines = study.HAND_SOURCE.read_text().splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith('    mos("MSU"'))
    before, after = lines[at - 3:at], lines[at + 1:at + 4]
    before[:2] = ["    nokit one", "    nokit two"]
    hunk = [f"@@ -{at - 2},7 +{at - 2},6 @@", *(f" {line}" for line in before), f"-{lines[at]}",
            *(f" {line}" for line in after)]
    with pytest.raises(StudyError):
        study.patched_parts(patch_file(tmp_path / "stale.patch", hunk))


def test_fault_netlist(tmp_path):
    path = study.fault_netlist(tmp_path / "startup_removed")
    text = path.read_text()
    assert "XMSU_" not in text
    assert schematic.check_netlist(text) == ["MSU: 0 units, expected 1 x 1"]


# HAND VALUES AND START-UP FIGURES

def test_hand_values():
    ptat, vbe, output = study.hand_values(OP, 27)
    assert ptat == pytest.approx(hand.thermal_voltage(27) * math.log(8) / 54.6586e3 * 1e6)
    assert vbe == pytest.approx(0.679204 / 684.267e3 * 1e6)
    assert output == pytest.approx(hand.output_current(ptat, vbe))


@pytest.mark.parametrize("change", [{"r1_kohm": 0.0}, {"e1_v": -0.1}, {"r2_kohm": math.nan}])
def test_hand_values_of_bad_figures_fail(change):
    with pytest.raises(ReferenceDesignError):
        study.hand_values(OP | change, 27)


def test_hand_values_without_a_figure_fail():
    with pytest.raises(KeyError):
        study.hand_values({key: value for key, value in OP.items() if key != "e1_v"}, 27)


def test_hand_outputs():
    ptat, vbe, source = study.hand_values(OP, 27)
    found = study.hand_outputs(OP, 27)
    assert found["IVM_P"] == source and found["ISRV_P"] == source
    assert found["IVM_N"] == pytest.approx(hand.sink_current(ptat, vbe))
    assert set(found) == set(study.PINS)


def test_flat_run():
    figures = study.start_figures(run(), OP, 27)
    assert figures == {"ratio": 1.0, "least": "ISRV_N", "top_ratio": 1.0, "up": 0.0, "settle": 0.0,
                       "bias_settle": 0.0, "slowest": "ISRV_N", "peak": 1.0, "moved": 0.0}


def test_every_output_against_its_own_value():
    found = study.output_figures(run(), OP | {"out_ivmo_n_ua": 1.03 * OP["out_ivmo_n_ua"]}, 27)
    assert found["IVMO_N"]["ratio"] == pytest.approx(1 / 1.03)
    assert found["IVMO_N"]["bias_settle"] == study.WINDOW
    assert all(found[pin]["ratio"] == 1.0 for pin in study.PINS if pin != "IVMO_N")


def test_zero_current_state_is_no_ratio_of_one():
    assert HAND_UA == pytest.approx(1.0, rel=0.05)
    level = 2e-6 / OP["iref_src_ua"]
    with pytest.raises(StudyError, match="below half"):
        study.start_figures(run(level), OP | {"out_ivm_p_ua": 2e-6}, 27)


@pytest.mark.parametrize("pin", ["IVM_P", "ISRV_N"])
@pytest.mark.parametrize("share, held", [(0.501, True), (0.499, False)])
def test_operating_value_at_half_the_hand_value(pin, share, held):
    level = share * study.hand_outputs(OP, 27)[pin]
    op = OP | {f"out_{pin.lower()}_ua": level}
    record = run(op=op)
    if held:
        assert study.start_figures(record, op, 27)["ratio"] == 1.0
    else:
        with pytest.raises(StudyError, match=f"{pin}: .*below half"):
            study.start_figures(record, op, 27)


def test_settling_of_an_exponential():
    record = run(points=20001)
    tau = 1e-6
    after = np.clip(record["time"] - record["t0"], 0.0, None)
    record["outputs"] = {pin: wave * (1 - np.exp(-after / tau)) for pin, wave in record["outputs"].items()}
    figures = study.start_figures(record, OP, 27)
    assert figures["up"] == pytest.approx(tau * math.log(1 / study.UP_BAND), rel=1e-2)
    assert figures["settle"] == pytest.approx(tau * math.log(1 / study.BAND), rel=1e-2)
    assert figures["bias_settle"] == pytest.approx(tau * math.log(1 / study.BIAS_BAND), rel=1e-2)
    assert figures["moved"] == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("pin", [study.PINS[0], study.PINS[-1]])
def test_slowest_output_first_or_last(pin):
    changes = ((1e-6 + 1.5e-6, 1.1),)
    record = run(changes=changes)
    record["outputs"][pin][np.argmin(np.abs(record["time"] - 3.5e-6))] *= 1.1
    figures = study.start_figures(record, OP, 27)
    assert figures["slowest"] == pin
    assert figures["bias_settle"] == pytest.approx(2.5e-6, abs=0.02e-6)


@pytest.mark.parametrize("pin", [study.PINS[0], study.PINS[-1]])
def test_least_ratio_over_the_outputs_first_or_last(pin):
    record = run()
    record["outputs"][pin] = record["outputs"][pin] * 0.97
    figures = study.start_figures(record, OP, 27)
    assert (figures["least"], figures["ratio"]) == (pin, pytest.approx(0.97))
    assert figures["top_ratio"] == 1.0


@pytest.mark.parametrize("changes", [((5e-6, 1.05), (10e-6, 1.02)), ((5e-6, 1.02), (10e-6, 1.05))])
def test_peak_in_either_order(changes):
    figures = study.start_figures(run(changes=changes, pins=["IVMS_N"]), OP, 27)
    assert figures["peak"] == pytest.approx(1.05)
    assert figures["moved"] == pytest.approx(0.05)


@pytest.mark.parametrize("changes", [((5e-6, 0.94), (10e-6, 1.03)), ((5e-6, 1.03), (10e-6, 0.94))])
def test_moved_in_either_order(changes):
    figures = study.start_figures(run(changes=changes, pins=["IVMO_P"]), OP, 27)
    assert figures["moved"] == pytest.approx(0.06)
    assert figures["peak"] == pytest.approx(1.03)


def test_samples_before_t0_are_ignored():
    figures = study.start_figures(run(changes=((0.5e-6, 1.5),)), OP, 27)
    assert figures["peak"] == 1.0 and figures["moved"] == 0.0


def test_record_short_of_the_window_fails():
    record = run()
    keep = record["time"] <= record["t0"] + 0.5 * study.WINDOW
    cut = {"time": record["time"][keep], "outputs": {pin: wave[keep] for pin, wave in record["outputs"].items()},
           "t0": record["t0"]}
    with pytest.raises(StudyError, match="not the window"):
        study.start_figures(cut, OP, 27)


@pytest.mark.parametrize("pin", [study.PINS[0], study.PINS[-1]])
def test_record_without_an_output_fails(pin):
    record = run()
    del record["outputs"][pin]
    with pytest.raises(StudyError, match=f"no current of {pin}"):
        study.start_figures(record, OP, 27)


def test_operating_point_without_an_output_fails():
    with pytest.raises(KeyError, match="out_ivms_n_ua"):
        study.start_figures(run(), {key: value for key, value in OP.items() if key != "out_ivms_n_ua"}, 27)


# START-UP RECORD

def test_start_deck_records_every_output_in_order_and_sense():
    lines = study.START_DECK.read_text().splitlines()
    written = next(line for line in lines if line.startswith("wrdata "))
    assert written.split()[2:] == [pin.lower() for pin in study.PINS] + ["supply"]
    for pin in study.PINS:
        sign = "" if study.POLARITY[pin] == "source" else "-"
        assert f"let {pin.lower()} = {sign}i(v{pin.lower()})" in lines


def write_record(path, columns, points=5):
    rows = [[value for _ in range(columns) for value in (step * 1e-7, 1e-6)] for step in range(points)]
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + " \n" for row in rows))


def test_record_reads_every_output_and_vdd(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_deck", lambda *args, **kwargs: None)
    write_record(tmp_path / "ref_start.txt", len(study.PINS) + 1)
    found = study.record("deck", tmp_path, 1e-7)
    assert list(found["outputs"]) == list(study.PINS)
    assert found["t0"] == 1e-7 and len(found["vdd"]) == 5


@pytest.mark.parametrize("columns", [2, len(study.PINS)])
def test_record_of_too_few_vectors_fails(tmp_path, monkeypatch, columns):
    monkeypatch.setattr(study, "run_deck", lambda *args, **kwargs: None)
    write_record(tmp_path / "ref_start.txt", columns)
    with pytest.raises(StudyError, match="ref_start.txt"):
        study.record("deck", tmp_path, 1e-7)


# A STEP ON A SINK OUTPUT

def test_kick_deck_steps_one_sink_output(tmp_path):
    cell = tmp_path / "outrig_ref.spice"
    cell.write_text(CELL_TEXT)
    text = study.kick_deck("tt", 27, cell)
    assert "\nvisrv_n isrv_n 0 pwl(0 2 1e-06 2 1.02e-06 1)\n" in text
    assert "\nvivm_n ivm_n 0 {sink_load}\n" in text
    assert "\ntran 5e-09 6e-06 0 5e-09\n" in text
    assert ".nodeset v(xref.pgp)=2.0" in text


def test_kick_of_a_flat_record():
    assert study.kick_figures(kick(), OP, 27) == {"moved": 0.0, "settle": 0.0, "slowest": "IVMO_N"}


@pytest.mark.parametrize("pin", ["IVM_N", "IVMO_N"])
def test_kick_picks_the_slowest_sink_output_first_or_last(pin):
    record = kick(changes=((2e-6, 1.01),), pins=SINKS)
    record["outputs"][pin][np.argmin(np.abs(record["time"] - 3e-6))] *= 1.03
    figures = study.kick_figures(record, OP, 27)
    assert figures["slowest"] == pin
    assert figures["settle"] == pytest.approx(2e-6, abs=0.01e-6)
    assert figures["moved"] == pytest.approx(0.03)


def test_kick_ignores_the_kicked_output_and_the_sources():
    record = kick(changes=((3e-6, 1.5),), pins=["ISRV_N", "IVM_P"])
    assert study.kick_figures(record, OP, 27)["moved"] == 0.0


def test_kick_by_hand():
    step, tau, recovery = study.kick_by_hand(OP)
    capacitance = 18 * 17.4e-15
    assert tau == pytest.approx(capacitance / (2 * 2.08e-6))
    assert step == pytest.approx(4 * 0.29e-15 * 1.0 / capacitance * 2.1 / 0.25)
    assert recovery == pytest.approx(tau * math.log(step / study.BIAS_BAND))


LIMIT = study.QUIET_SHARE * study.BIAS_BAND


@pytest.mark.parametrize("moved, quiet", [(0.0, True), (0.999 * LIMIT, True), (LIMIT, True),
                                          (1.001 * LIMIT, False)])
def test_quiet_limit(moved, quiet):
    problem = study.quiet_problem({"moved": moved})
    assert (problem is None) == quiet


@pytest.mark.parametrize("least", [study.SATURATED[0], study.SATURATED[-1]])
def test_least_margin_first_or_last(least):
    op = OP | {"margin_ma2_v": 1.0, f"margin_{least.lower()}_v": 0.2}
    assert study.least_margin(op) == (least, 0.2)


def test_least_margin_tie_goes_by_name():
    op = OP | {"margin_ma2_v": 0.3, "margin_ma1_v": 0.3}
    assert study.least_margin(op) == ("MA1", 0.3)


def test_least_margin_of_a_missing_device_fails():
    with pytest.raises(KeyError):
        study.least_margin({key: value for key, value in OP.items() if key != "margin_msn_v"})


# TABLES

def test_hand_table():
    rows = study.hand_table(found_of())
    ptat, vbe, output = study.hand_values(OP, 27)
    assert rows[2] == f"| PTAT branch, V_T ln 8 / R1, uA | {ptat:.3f} | 0.986 | +0.2% |"
    assert rows[3].startswith(f"| V_BE/R branch, V_EB / R2, uA | {vbe:.3f} | 0.992 | ")
    assert rows[4].startswith(f"| source output, uA | {output:.3f} | 1.005 | ")
    step, _, recovery = study.kick_by_hand(OP)
    assert rows[5] == (f"| excursion of the other sink outputs for a 1 V step on ISRV_N, % | {100 * step:.3f} | "
                       "0.000 | -100.0% |")
    assert rows[6].startswith(f"| its recovery within 0.071%, us | {recovery * 1e6:.3f} | 0.000 | ")
    assert rows[-3:] == [f"| {corner} | 0.788 to 1.231 | 1.173 to 0.732 |" for corner in study.CORNERS]


def test_device_table():
    rows = study.device_table(found_of())
    assert len(rows) == 2 + len(hand.all_parts())
    assert "| MWY | pmos | detector pull-up from VDD, weak | 0.42/20 | 1 x 5 in series | 0.250 |" in rows
    assert "| Q8 | pnp | eight pnp units round it | 3.40 um emitter | 8 |  |" in rows


def test_output_table():
    rows = study.output_table(found_of())
    assert rows[2] == "| IVM_P | source | main VM follower, drain of the follower device | 1.005 | 1.005 | 1.005 |"
    assert rows[3] == "| IVM_N | sink | main VM follower, replica of n1 | 1.014 | 1.014 | 1.014 |"
    assert len(rows) == 2 + len(hand.OUTPUTS)


def test_point_table():
    found = found_of()
    found[("op", ("ff", 125))]["margin_mn1a_v"] = 0.1
    rows = study.point_table(found)
    assert len(rows) == 2 + len(study.points() + study.crossing_points())
    assert rows[2].endswith("| 2.0e-03 | 0.586 (MA2) |")
    assert "| ff, 125 C | 1.005 | 1.014 | 4.987 | 0.986 | 0.992 | 2.0e-03 | 0.100 (MN1A) |" in rows


def test_headroom_table():
    rows = study.headroom_table(found_of())
    assert "leaves 0.14 V of the 3.3 V supply" in rows[0]
    assert rows[4] == "| MP1 | PTAT source, single pnp | 1.000 | 1.000 |"
    assert len(rows) == 4 + len(study.SATURATED)


def test_drift_table():
    found = found_of()
    found[("temp", "ss")] = sweep(ptat_ends=(1.0, 1.0), vbe_ends=(1.0, 1.0))
    rows = study.drift_table(found)
    assert rows[3] == "| ss | 1.000 | 0.00% | 1.000 | 0.00% |"
    temperature, source = found[("temp", "tt")]["temperature"], found[("temp", "tt")]["source"]
    spread = 100 * (source.max() - source.min()) / source[temperature == 27][0]
    assert rows[2].split(" | ")[2] == f"{spread:.2f}%"


def test_drift_table_without_27_c_fails():
    found = found_of()
    found[("temp", "ff")] = {name: values[68:] for name, values in sweep().items()}
    with pytest.raises(StudyError, match="temperature sweep at ff"):
        study.drift_table(found)


def test_start_table():
    rows = study.start_table(found_of())
    assert len(rows) == 4 + len(study.CASES) * len(study.CONDITIONS)
    assert rows[2] == "| steady | tt, 27 C | 1.005 | 1.014 | 1.0000 | 0.00 | 0.00 | 0.00 | none | 1.00 |"
    assert rows[-1].startswith("The least ratio is 1.0000, case ")
    assert "against the startup row's 0.95 (met)." in rows[-1]
    assert rows[-1].endswith("in 0.00 us, against the 2.3 us of the budget's first two lines (met).")


@pytest.mark.parametrize("pin", [study.PINS[0], study.PINS[-1]])
@pytest.mark.parametrize("late, met", [(2.29e-6, "met"), (2.31e-6, "missed")])
def test_start_table_names_the_slowest_output_against_the_line(pin, late, met):
    found = found_of()
    record = run(points=21001)
    record["outputs"][pin][np.argmin(np.abs(record["time"] - 1e-6 - late))] *= 1.01
    found[("start", "zero", ("ss", 125))] = record
    rows = study.start_table(found)
    row = next(row for row in rows if row.startswith("| zero | ss, 125 C |"))
    assert f"| {pin} |" in row
    assert rows[-1].endswith(f"is {pin}, case zero at ss, 125 C, in {late * 1e6:.2f} us, against the 2.3 us of the "
                             f"budget's first two lines ({met}).")


@pytest.mark.parametrize("key", ["out_ivm_p_ua", "out_isrv_n_ua"])
def test_start_table_of_a_failed_operating_point_fails(key):
    found = found_of()
    found[("op", ("ss", 125))][key] = 2e-6
    with pytest.raises(StudyError, match="below half"):
        study.start_table(found)


def test_decoupling_table():
    rows = study.decoupling_table(found_of())
    assert len(rows) == 2 + len(study.DECOUPLING)
    assert rows[2] == "| drawn | none | 10 x 10 | none | 1 | 0.00 | 0.00 (none) | 0.00 | 0.00 (none) | 0.00 | 0.00 (none) |"
    assert rows[3].startswith("| PTAT line 5 x 5 | 5 x 5 | 10 x 10 | none | 1 | ")
    assert rows[-1].startswith("| sum branch doubled | none | 10 x 10 | none | 2 | ")


def test_decoupling_table_reads_the_drawn_row_from_the_start_up_runs():
    found = found_of()
    found[("start", "pd", ("ff_rhigh", -40))] = run(changes=((1e-6 + 2.4e-6, 1.01),), pins=["IVMS_N"], points=21001)
    assert study.decoupling_table(found)[2].endswith("| 2.40 | 2.40 (IVMS_N) |")


def test_kick_table():
    found = found_of()
    found[("kick", "sink line 20 x 20", ("ss", 125))] = kick(changes=((2e-6, 1.02),), pins=["IVMS_N"])
    rows = study.kick_table(found)
    assert len(rows) == 2 + len(study.KICK_VARIANTS)
    assert rows[2] == "| drawn | none | 0.00% | 0.00 | 0.00% | 0.00 | 0.00% | 0.00 |"
    assert rows[4].endswith("| 2.00% | 1.00 |")


def test_pd_table():
    assert study.pd_table(found_of())[2:] == ["| tt, 27 C | 9.000 |", "| ff, 125 C | 9.000 |"]


@pytest.mark.parametrize("pin", [study.PINS[0], study.PINS[-1]])
def test_fault_table_gives_the_least_and_greatest_output(pin):
    found = found_of()
    found[("fault", ("tt", 27))]["outputs"][pin] = found[("fault", ("tt", 27))]["outputs"][pin] / 2
    rows = study.fault_table(found)
    assert rows[2] == f"| tt, 27 C | 1.005 | 0.001 ({pin}) | 0.002 |"


def test_tables(monkeypatch):
    monkeypatch.setattr(study, "commit", lambda doc: "nokit00")
    text = study.tables(found_of())
    assert text.startswith("Written by `make reference-study` on commit nokit00.")
    headings = [line for line in text.splitlines() if line.startswith("### ")]
    assert {"### Hand check", "### Operating points", "### Headroom", "### Temperature drift",
            "### Start-up and wake", "### Decoupling", "### Power-down current",
            "### Start-up device removed"} <= set(headings)


@pytest.mark.parametrize("point", study.CONDITIONS)
def test_tables_refuse_a_steady_run_that_moves(point):
    found = found_of()
    found[("start", "steady", point)] = run(changes=((15e-6, 1 + 1.01 * LIMIT),))
    with pytest.raises(StudyError, match="no event moved"):
        study.tables(found)


# SCHEMATIC IN NGSPICE

def test_hand_figures_on_the_schematic(tmp_path):
    cell = write_netlist(schematic.SCHEMATIC, tmp_path / "xschem", frame=schematic.frame_problems)
    assert schematic.check_netlist(cell.read_text()) == []

    op = study.run_op("tt", 27, tmp_path / "op", cell)
    ptat, vbe, _ = study.hand_values(op, 27)
    assert op["ptat_ua"] == pytest.approx(ptat, rel=0.1)
    assert op["vbe_ua"] == pytest.approx(vbe, rel=0.1)

    found = study.run_temp("tt", tmp_path / "temp", cell)
    assert (found["temperature"][0], found["temperature"][-1]) == (-40, 125)
    assert found["ptat"][-1] > found["ptat"][0]
    assert found["vbe"][-1] < found["vbe"][0]

    # a step on one sink output against the sink line's capacitance and transconductance by hand
    step, _, recovery = study.kick_by_hand(op)
    kicked = study.kick_figures(study.run_kick("tt", 27, tmp_path / "kick", cell), op, 27)
    assert kicked["moved"] == pytest.approx(step, rel=0.25)
    assert kicked["settle"] == pytest.approx(recovery, rel=0.25)


# MISMATCH

@pytest.mark.parametrize("seed", [1, 40])
@pytest.mark.parametrize("pin", [study.PINS[0], study.PINS[-1]])
def test_mismatch_table_picks_the_least_ratio(seed, pin):
    found = found_of()
    record = run()
    record["outputs"][pin] = 0.99 * record["outputs"][pin]
    found[("mc_start", ("ss", -40), seed)] = record
    row = study.mismatch_table(found)[3]
    assert row.startswith("| ss, -40 C |")
    assert f"| 0.9900 ({seed}) |" in row


@pytest.mark.parametrize("seed", [1, 40])
@pytest.mark.parametrize("pin", [study.PINS[0], study.PINS[-1]])
def test_mismatch_table_picks_the_slowest_seed_and_output(seed, pin):
    found = found_of()
    found[("mc_start", ("tt", 27), seed)] = run(changes=[(1e-6 + 2.5e-6, 1.1)], pins=[pin], points=21001)
    cells = study.mismatch_table(found)[2].split(" | ")
    assert cells[-2] == f"2.50 ({seed})"
    assert cells[-1] == f"2.50 ({seed}, {pin}) |"


def test_mismatch_table_of_unequal_seeds_in_both_bands():
    found = found_of()
    found[("mc_start", ("tt", 27), 3)] = run(changes=[(1e-6 + 2.0e-6, 1.001)], pins=["IVM_N"], points=21001)
    found[("mc_start", ("tt", 27), 9)] = run(changes=[(1e-6 + 1.5e-6, 1.1)], pins=["ISRV_P"], points=21001)
    cells = study.mismatch_table(found)[2].split(" | ")
    assert cells[-2] == "1.50 (9)"
    assert cells[-1] == "2.00 (3, IVM_N) |"


def test_mismatch_table_gives_the_sink_spread():
    found = found_of()
    for seed in study.SEEDS:
        found[("mc_op", ("ss", 125), seed)]["iref_snk_ua"] = 1.0 + (0.02 if seed % 2 else -0.02)
    cells = study.mismatch_table(found)[4].split(" | ")
    assert cells[3] == "1.000"
    assert cells[4] == f"{100 * np.std([1.02, 0.98] * 20, ddof=1):.2f}%"


@pytest.mark.parametrize("key", ["out_ivm_p_ua", "out_isrv_n_ua"])
def test_mismatch_table_of_a_failed_operating_point_fails(key):
    found = found_of()
    found[("mc_op", ("ss", 125), 7)][key] = 2e-6
    with pytest.raises(StudyError, match="below half"):
        study.mismatch_table(found)
