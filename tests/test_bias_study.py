import math
import re

import numpy as np
import pytest

from outrig.hand import bias as hand
from outrig.hand import reference as reference_hand
from outrig.study import bias as study
from outrig.study.decks import StudyError
from outrig.xschem import top
from outrig.xschem.netlist import write_netlist

TINY = """.subckt outrig_bias VDD VSS PD VCM VM OUTREF
XSR_M1_c0u0 sr_m1_c0s1 VCM sr_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5
XSR_M1_c0u1 sr_n1 VCM sr_m1_c0s1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5
XOR_M1_c0u0 or_n1 VCM or_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5
.ends
"""


@pytest.fixture(scope="module")
def top_text(tmp_path_factory):
    return write_netlist(top.SCHEMATIC, tmp_path_factory.mktemp("xschem"), frame=top.frame_problems).read_text()


@pytest.fixture(scope="module")
def sizing():
    return study.committed_sizing()


# NETLIST

def test_open_netlist_moves_the_replica_gates_alone():
    text = study.open_netlist(TINY)
    assert "XSR_M1_c0u0 sr_m1_c0s1 sr_in sr_n2" in text and "XSR_M1_c0u1 sr_n1 sr_in sr_m1_c0s1" in text
    assert "XOR_M1_c0u0 or_n1 VCM or_n2" in text
    assert re.search(r"^vreplica sr_in VSS \{vcm_hold\}\n\.ends$", text, re.MULTILINE)


def test_a_unit_off_the_net_fails():
    with pytest.raises(StudyError, match="XSR_M1_c0u1 has no gate on VCM"):
        study.open_netlist(TINY.replace("sr_n1 VCM", "sr_n1 VIP"))


@pytest.mark.parametrize("text, message", [
    (TINY.replace("XSR_M1", "XSQ_M1"), "holds no unit of SR_M1"),
    (TINY.replace("outrig_bias", "outrig_other"), "no subcircuit outrig_bias"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(StudyError, match=message):
        study.open_netlist(text)


def test_break_netlist(top_text):
    text = study.break_netlist(top_text)
    bias = re.search(r"^\.subckt outrig_bias .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    assert "lservo VCM sr_in 1e+09" in bias and "cservo sr_in servo_ac 1" in bias
    assert "vfollower fm_g fm_d dc 0 ac {follower_v}" in bias and "ifollower VSS fm_g dc 0 ac {follower_i}" in bias
    assert re.search(r"^XFM_SH_c1u2 \S+ fm_g ", bias, re.MULTILINE)
    assert re.search(r"^XFS_SH_c0u0 \S+ fs_d ", bias, re.MULTILINE)
    assert not re.search(r"^XSR_M1\S* \S+ VCM ", bias, re.MULTILINE)


def test_line_probes_of_the_top(top_text):
    probes = study.line_probes(top_text)
    assert [name for name, _ in study.LINES] == list(probes)
    assert len(probes["pair_stage"]) == 8 and len(probes["pair_load"]) == 8
    assert len(probes["servo_amplifier"]) == hand.SERVO_OUTPUT_UNITS + 2
    assert len(probes["servo_replica"]) == 4 and len(probes["outref_replica"]) == 4
    last = hand.SERVO_OUTPUT_UNITS - 1
    assert f"@m.xdut.xbias.xsa_p4o_c{last}u0.msky130_fd_pr__pfet_g5v0d10v5[id]" in probes["servo_amplifier"]
    assert "@m.xdut.xbias.xsa_pb_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id]" in probes["servo_amplifier"]
    assert "@m.xdut.xpair.xb.xm3_c3u0.msky130_fd_pr__pfet_g5v0d10v5[id]" in probes["pair_stage"]
    for follower in hand.FOLLOWERS:
        found = probes[f"follower_{follower.prefix.lower()}"]
        assert len(found) == 5
        assert f"@m.xdut.xbias.xref.xmo_{follower.source_pin.lower()}_c_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id]" in found
    assert not any("xmo_ivm" in item for item in probes["reference"])
    assert "@m.xdut.xbias.xref.xmo_isrv_p_p_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id]" in probes["reference"]
    assert "@m.xdut.xbias.xref.xmwy_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id]" in probes["reference"]


def test_op_lines_print_what_the_tables_read(top_text):
    printed = set(re.findall(r'^echo "(\w+) = ', study.op_lines(top_text, "full"), re.MULTILINE))
    needed = {f"full_{name}_ua" for name, _ in study.LINES}
    needed |= {f"full_unit_{name}_ua" for name in study.HAND_UNITS}
    needed |= {f"full_{name}" for name in ("vcm_v", "vm_v", "vms_v", "vmo_v", "out_v", "offset_mv", "idd_ua",
                                          "idd_na", "shunt_fm_v", "shunt_fs_v", "shunt_fo_v", "ov4_a_v", "ov5_a_v",
                                          "m1_margin_a_v", "m1_margin_b_v")}
    assert needed <= printed


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="make netlists"):
        study.netlist(tmp_path / "outrig_squarer.spice")


def test_doc_holds_the_markers_once():
    text = study.DOC.read_text()
    assert text.count(study.BEGIN) == 1 and text.count(study.END) == 1
    assert text.index(study.BEGIN) < text.index(study.END)


# WORST, LEAST AND GREATEST

@pytest.mark.parametrize("values, expected", [
    ({"FM": 0.66, "FS": 0.57, "FO": 0.58}, ("FS", 0.57)),
    ({"FM": 0.56, "FS": 0.57, "FO": 0.58}, ("FM", 0.56)),
    ({"FM": 0.66, "FS": 0.59, "FO": 0.58}, ("FO", 0.58)),
])
def test_least_shunt_in_any_order(values, expected):
    op = {f"zero_shunt_{name.lower()}_v": value for name, value in values.items()}
    assert study.least_shunt(op) == expected


@pytest.mark.parametrize("zero, full, expected", [(0.57, 0.58, ("FS at vi = 0", 0.57)),
                                                   (0.58, 0.57, ("FS at vi = +0.3 V", 0.57))])
def test_least_shunt_of_both_inputs(zero, full, expected):
    op = {f"{tag}_shunt_{name}_v": 0.66 for tag in ("zero", "full") for name in ("fm", "fo")}
    op |= {"zero_shunt_fs_v": zero, "full_shunt_fs_v": full}
    assert study.least_shunt_of_both(op) == expected


@pytest.mark.parametrize("a, b, expected", [(0.076, 0.9, ("A", 0.076)), (0.9, 0.076, ("B", 0.076))])
def test_worse_m1_in_either_order(a, b, expected):
    assert study.worse_m1({"full_m1_margin_a_v": a, "full_m1_margin_b_v": b}) == expected


@pytest.mark.parametrize("values, expected", [({"x": 1.0, "y": 2.0}, ("y", 2.0)), ({"x": 2.0, "y": 1.0}, ("x", 2.0))])
def test_greatest_in_either_order(values, expected):
    assert study.greatest(values) == expected


@pytest.mark.parametrize("values", [{}, {"x": math.nan}, {"x": "1"}])
def test_least_and_greatest_of_bad_values_fail(values):
    with pytest.raises(StudyError):
        study.least(values)
    with pytest.raises(StudyError):
        study.greatest(values)


def test_missing_shunt_figure_fails():
    with pytest.raises(StudyError, match="zero_shunt_fo_v"):
        study.least_shunt({"zero_shunt_fm_v": 0.6, "zero_shunt_fs_v": 0.6})


# BAND

@pytest.mark.parametrize("difference, band, below", [
    (0.0299, True, True), (0.0301, False, True), (-0.0301, False, False), (-0.0159, True, True),
    (-0.0161, True, False),
])
def test_band_just_past_each_edge(difference, band, below):
    assert study.in_band(difference) == {"band": band, "below": below}


def test_band_of_no_number_fails():
    with pytest.raises(StudyError):
        study.in_band(math.nan)


# SERVO

LEVEL = np.arange(2.56, 2.72 + 0.5e-3, 1e-3)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_crossing_in_either_order(slope):
    first = 1.3e-6 + slope * 5.6e-6 * (LEVEL - 2.6592)
    second = np.full(len(LEVEL), 1.3e-6)
    assert study.crossing(LEVEL, first, second) == pytest.approx(2.6592, abs=1e-6)
    assert study.crossing(LEVEL, second, first) == pytest.approx(2.6592, abs=1e-6)


def test_crossing_on_a_grid_point():
    assert study.crossing(LEVEL, LEVEL - 2.6, np.zeros(len(LEVEL))) == pytest.approx(2.6, abs=1e-9)


@pytest.mark.parametrize("first, message", [
    (np.full(len(LEVEL), 2e-6), "do not cross"),
    (1e-6 + 1e-4 * (LEVEL - 2.6) * (LEVEL - 2.7), "cross 2 times"),
])
def test_no_single_crossing_fails(first, message):
    with pytest.raises(StudyError, match=message):
        study.crossing(LEVEL, first, np.full(len(LEVEL), 1e-6))


@pytest.mark.parametrize("level, first, message", [
    (LEVEL[::-1], LEVEL - 2.6, "does not rise"),
    (LEVEL, np.where(LEVEL > 2.65, math.nan, LEVEL - 2.6), "not finite"),
    (LEVEL[:4], LEVEL[:4] - 2.6, "4 points"),
    (LEVEL, (LEVEL - 2.6)[:-1], "differ in length"),
])
def test_garbled_sweep_fails(level, first, message):
    with pytest.raises(StudyError, match=message):
        study.crossing(level, first, np.zeros(len(level)))


@pytest.mark.parametrize("closed, within", [(2.6592 + 0.0049, True), (2.6592 + 0.0051, False),
                                            (2.6592 - 0.0049, True), (2.6592 - 0.0051, False)])
def test_servo_offset_just_past_the_limit(closed, within):
    offset, found = study.servo_offset(closed, 2.6592)
    assert found is within and offset == pytest.approx(closed - 2.6592)


@pytest.mark.parametrize("current, sense", [(1.715, 1), (-1.748, -1)])
def test_sense(current, sense):
    assert study.sense_of(current) == sense


@pytest.mark.parametrize("current", [0.0, math.nan, None])
def test_sense_without_a_current_fails(current):
    with pytest.raises(StudyError):
        study.sense_of(current)


def write_record(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))
    return path


def test_read_replica(tmp_path):
    currents = [LEVEL * 0 + 1e-6, LEVEL * 1e-6, LEVEL * 2e-6]
    path = write_record(tmp_path / "replica.txt", [value for current in currents for value in (LEVEL, current)])
    level, m4, m5, servo = study.read_replica(path)
    assert np.allclose(level, LEVEL) and np.allclose(servo, LEVEL * 2e-6)


@pytest.mark.parametrize("change, message", [
    (lambda columns: columns[:5], "5 columns, expected 6"),
    (lambda columns: [columns[0], columns[1], columns[2] + 1e-3, *columns[3:]], "sweep columns"),
])
def test_garbled_replica_record_fails(tmp_path, change, message):
    columns = [LEVEL, LEVEL * 0 + 1e-6, LEVEL, LEVEL * 1e-6, LEVEL, LEVEL * 2e-6]
    with pytest.raises(StudyError, match=message):
        study.read_replica(write_record(tmp_path / "replica.txt", change(columns)))


def test_missing_replica_record_fails(tmp_path):
    with pytest.raises(StudyError, match="no record"):
        study.read_replica(tmp_path / "replica.txt")


# LOOPS

FREQUENCY = np.logspace(1, 9, 161)


def two_poles(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact(gain, first, second):
    """Unity-gain frequency and phase margin of two_poles, solved on a fine grid."""
    fine = np.logspace(1, 9, 400001)
    loop = two_poles(gain, first, second, fine)
    index = np.flatnonzero(np.abs(loop) < 1)[0]
    return fine[index], 180 + np.degrees(np.angle(loop[index]))


@pytest.mark.parametrize("second", [2e6, 6e6])
def test_loop_figures_of_two_poles(second):
    figures = study.loop_figures(FREQUENCY, two_poles(81.4, 1.5e4, second))
    unity, margin = exact(81.4, 1.5e4, second)
    assert figures["dc_gain"] == pytest.approx(81.4, rel=1e-3)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["margin_deg"] == pytest.approx(margin, abs=0.5)


def test_phase_unwraps_past_180_degrees():
    loop = two_poles(1e3, 1e3, 1e4) / (1 + 1j * FREQUENCY / 3e4) ** 2
    assert study.loop_figures(FREQUENCY, loop)["margin_deg"] < 0


@pytest.mark.parametrize("margin, passes", [(44.9, False), (45.0, True), (45.1, True)])
def test_phase_margin_just_past_the_limit(margin, passes):
    assert study.stable(margin) is passes


@pytest.mark.parametrize("frequency, loop, message", [
    (FREQUENCY, -two_poles(81.4, 1.5e4, 2e6), "not a negative feedback"),
    (FREQUENCY, two_poles(0.9, 1.5e4, 2e6), "not a negative feedback"),
    (FREQUENCY, two_poles(1e9, 1e8, 1e9), "stays above 1"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, two_poles(81.4, 1.5e4, 2e6)), "not finite"),
    (FREQUENCY[::-1], two_poles(81.4, 1.5e4, 2e6), "does not rise"),
    (FREQUENCY[:3], two_poles(81.4, 1.5e4, 2e6, FREQUENCY[:3]), "3 points"),
])
def test_garbled_loop_fails(frequency, loop, message):
    with pytest.raises(StudyError, match=message):
        study.loop_figures(frequency, loop)


def test_double_injection_keeps_the_loading():
    forward = two_poles(183.0, 1.5e4, 5e6)
    inner = 1 / (2j * np.pi * FREQUENCY * 1e-12)  # gate side
    outer = 1 / (1 / 1e9 + 2j * np.pi * FREQUENCY * 0.2e-12)  # drain side
    voltage = forward + outer / inner
    current = (forward + 1) * inner / outer
    loop = study.double_injection(voltage, current)
    assert np.allclose(loop, forward * inner / (inner + outer))


def test_double_injection_of_unequal_records_fails():
    with pytest.raises(StudyError, match="different frequency counts"):
        study.double_injection(np.ones(4), np.ones(5))


def test_read_ratio(tmp_path):
    loop = two_poles(81.4, 1.5e4, 2e6)
    path = write_record(tmp_path / "loop.txt", [FREQUENCY, loop.real, FREQUENCY, loop.imag])
    frequency, found = study.read_ratio(path)
    assert np.allclose(frequency, FREQUENCY) and np.allclose(found, loop, rtol=1e-7)


def test_garbled_ratio_record_fails(tmp_path):
    path = write_record(tmp_path / "loop.txt", [FREQUENCY, FREQUENCY * 0, FREQUENCY])
    with pytest.raises(StudyError, match="3 columns, expected 4"):
        study.read_ratio(path)
    path.write_text(path.read_text()[:-5])
    with pytest.raises(StudyError):
        study.read_ratio(path)


# WAKE

FINAL = {"out": 2.24477, "vcm": 2.72135, "vm": 0.572063}
TIME = np.linspace(0.0, study.T0 + study.WINDOW, 11001)


def wake_run(vcm_tau=0.3e-6, vm_bump=5e-3, vm_tau=0.05e-6, landing=2.5e-6, out_tau=0.2e-6, vm_left=0.0):
    """A wake record: VCM approaches its final value from VSS, VM steps at t0 and again as VCM lands, and
    OUT follows VCM."""
    after = np.clip(TIME - study.T0, 0, None)
    vcm = FINAL["vcm"] * (1 - np.exp(-after / vcm_tau))
    vcm[TIME < study.T0] = 0.0
    since = np.clip(TIME - study.T0 - landing, 0, None)
    vm = FINAL["vm"] + vm_left + vm_bump * np.exp(-since / vm_tau) * (TIME >= study.T0)
    vm[TIME < study.T0] = 0.2
    out = FINAL["out"] - 1.9 * np.exp(-after / out_tau)
    return {"record": {"time": TIME, "out": out, "vcm": vcm, "vm": vm}, "final": dict(FINAL)}


def test_wake_figures_of_exponentials():
    figures = study.wake_figures(wake_run(), ("ss", 125))
    assert figures["vcm"] == pytest.approx(0.3e-6 * math.log(FINAL["vcm"] / study.VCM_BAND), rel=1e-3)
    assert figures["vm_loose"] == pytest.approx(2.5e-6 + 0.05e-6 * math.log(5e-3 / 0.5e-3), rel=1e-3)
    assert figures["vm"] == pytest.approx(2.5e-6 + 0.05e-6 * math.log(5e-3 / 0.24e-3), rel=1e-3)
    assert figures["vm_after_vcm"] == pytest.approx(figures["vm"] - figures["vcm"])
    assert figures["out"] == pytest.approx(0.2e-6 * math.log(1.9 / study.out_band(("ss", 125))), rel=1e-3)
    assert figures["excursion"] == pytest.approx(5e-3, rel=1e-6)
    assert figures["excursion_landed"] == pytest.approx(5e-3, rel=1e-6)


@pytest.mark.parametrize("landing", [1.5e-6, 2.5e-6])
def test_vm_after_the_later_of_vcm_and_the_bias_line(landing):
    figures = study.wake_figures(wake_run(vcm_tau=landing / math.log(FINAL["vcm"] / study.VCM_BAND), landing=landing),
                                 ("ss", 125))
    start = max(figures["vcm"], study.BIAS_LINE_END)
    assert figures["vm_after_lines"] == pytest.approx(figures["vm"] - start)
    assert (figures["vm_after_lines"] < figures["vm_after_vcm"]) == (figures["vcm"] < study.BIAS_LINE_END)


def test_vm_just_outside_its_band_never_settles():
    figures = study.wake_figures(wake_run(vm_left=0.241e-3), ("ss", -40))
    assert figures["vm"] == study.WINDOW and figures["vm_loose"] < study.WINDOW


def test_vm_just_inside_its_band():
    figures = study.wake_figures(wake_run(vm_bump=0.0, vm_left=0.239e-3), ("ss", -40))
    assert figures["vm"] == 0.0


def test_out_band():
    assert study.out_band(("ss", -40)) == pytest.approx(1.776e-3, rel=1e-3)
    assert study.out_band(("ss", 125)) == pytest.approx(0.7038e-3, rel=1e-3)
    with pytest.raises(StudyError, match="no k"):
        study.out_band(("tt", 27))


def test_wake_without_a_wave_fails():
    run = wake_run()
    del run["record"]["vm"]
    with pytest.raises(StudyError, match="no vm"):
        study.wake_figures(run, ("ss", -40))


def test_wake_record_short_of_the_window_fails():
    run = wake_run()
    short = TIME < study.T0 + 0.5 * study.WINDOW
    run["record"] = {name: wave[short] for name, wave in run["record"].items()}
    with pytest.raises(StudyError, match="not the window"):
        study.wake_figures(run, ("ss", -40))


def test_wake_with_a_garbled_final_value_fails():
    run = wake_run()
    run["final"]["vcm"] = math.nan
    with pytest.raises(StudyError, match="vcm"):
        study.wake_figures(run, ("ss", -40))


# CURRENT BY LINE

def operating_point(sizing, unit=1.0, stage=(2.5, 0.5), replica=1.25, tag="full"):
    """Figures of an operating point whose lines equal their hand figures."""
    parts, columns = study.counts_of(sizing)
    op = {f"{tag}_unit_m1_a_ua": stage[0], f"{tag}_unit_m1_b_ua": stage[1], f"{tag}_unit_sr_m1_ua": replica,
          f"{tag}_unit_sr_m4_ua": 1.1 * replica, f"{tag}_unit_sr_m5_ua": replica, f"{tag}_unit_or_m1_ua": replica,
          f"{tag}_unit_mp1_ua": unit / 4, f"{tag}_unit_mdc_ua": unit / 4}
    by_hand = study.hand_lines(op, parts, columns, tag)
    op |= {f"{tag}_{name}_ua": value for name, value in by_hand.items()}
    op[f"{tag}_idd_ua"] = sum(by_hand.values()) + 0.004
    return op, parts, columns


def test_hand_lines_from_unit_counts(sizing):
    op, parts, columns = operating_point(sizing)
    lines = study.hand_lines(op, parts, columns)
    assert lines["pair_stage"] == pytest.approx(2 * (2.5 + 0.5))
    assert lines["pair_load"] == pytest.approx(4 * (2.5 + 0.5))
    assert lines["servo_replica"] == pytest.approx(3 * 1.25) and lines["outref_replica"] == pytest.approx(3 * 1.25)
    cascode_bias = reference_hand.sink_current(1, 1)
    assert lines["servo_amplifier"] == pytest.approx(hand.SERVO_OUTPUT_UNITS * 1.1 * 1.25 + 1.25 + cascode_bias)
    follower = reference_hand.output_current(1, 1) + reference_hand.sink_current(1, 1)
    assert lines["follower_fm"] == pytest.approx(follower)


def test_reference_by_hand(sizing):
    parts, _ = study.counts_of(sizing)
    # PTAT line: MP1, MP2 and MD of 4 units, MT1, MSP, MSS of 0.42 um and ISRV_P's 2; V_BE/R line: MDC of 4,
    # MSC and ISRV_P's 2
    assert study.reference_own(4.0, 4.0, parts) == pytest.approx(16.42 + 7)


def test_lines_that_match_their_hand_figures_agree(sizing):
    op, parts, columns = operating_point(sizing)
    rows, totals = study.current_lines(op, parts, columns)
    assert all(row["agrees"] for row in rows.values())
    assert totals["rest"] == pytest.approx(0.004) and totals["total"] == pytest.approx(totals["hand"] + 0.004)


@pytest.mark.parametrize("line, factor, agrees", [
    ("servo_amplifier", 2.0, False), ("pair_load", 0.5, False), ("reference", 1.101, False),
    ("reference", 1.099, True), ("follower_fo", 0.899, False), ("follower_fo", 0.901, True),
    ("servo_amplifier", (hand.SERVO_OUTPUT_UNITS + 2) / (hand.SERVO_OUTPUT_UNITS + 1), False),
    ("servo_amplifier", hand.SERVO_OUTPUT_UNITS / (hand.SERVO_OUTPUT_UNITS + 1), False),
    ("servo_replica", 0.5, False), ("pair_stage", 2.0, False),
])
def test_hand_catches_a_factor_or_a_unit(sizing, line, factor, agrees):
    op, parts, columns = operating_point(sizing)
    op[f"full_{line}_ua"] *= factor
    rows, _ = study.current_lines(op, parts, columns)
    assert rows[line]["agrees"] is agrees
    assert all(row["agrees"] for name, row in rows.items() if name != line)


def test_replica_with_a_wrong_m5_count_differs(sizing):
    op, parts, columns = operating_point(sizing)
    wrong = dict(parts)
    wrong["SR_M5"] = type(parts["SR_M5"])(*[2 if field == "count" else getattr(parts["SR_M5"], field)
                                            for field in parts["SR_M5"].__dataclass_fields__])
    rows, _ = study.current_lines(op, wrong, columns)
    assert not rows["servo_replica"]["agrees"] and rows["outref_replica"]["agrees"]


@pytest.mark.parametrize("name", ["full_servo_amplifier_ua", "full_unit_sr_m1_ua", "full_idd_ua"])
def test_missing_current_fails(sizing, name):
    op, parts, columns = operating_point(sizing)
    del op[name]
    with pytest.raises(StudyError):
        study.current_lines(op, parts, columns)


def test_garbled_current_fails(sizing):
    op, parts, columns = operating_point(sizing)
    op["full_pair_load_ua"] = math.inf
    with pytest.raises(StudyError, match="pair_load"):
        study.current_lines(op, parts, columns)


@pytest.mark.parametrize("total, plan, limit", [(53.99, True, True), (54.01, False, True), (60.01, False, False)])
def test_budget_just_past_each_limit(total, plan, limit):
    assert study.within_budget(total) == {"plan": plan, "limit": limit}


# A SHORT REAL RUN

def test_operating_point_at_tt(top_text, sizing, tmp_path):
    cell = tmp_path / "outrig_squarer.spice"
    cell.write_text(top_text)
    op = study.run_op("tt", 27, tmp_path / "op", cell)
    parts, columns = study.counts_of(sizing)
    rows, totals = study.current_lines(op, parts, columns)
    assert all(row["agrees"] for row in rows.values())
    assert abs(totals["rest"]) < 0.05
    assert 2.5 < op["zero_vcm_v"] < 2.8 and study.least_shunt(op)[1] > study.SHUNT_MIN


# SERVO BY HAND

def test_slope_at_the_crossing_of_two_lines():
    level = np.linspace(2.5, 2.8, 31)
    first, second = 1e-6 - 3e-6 * (level - 2.64), 1e-6 + 2e-6 * (level - 2.64)
    assert study.slope_at_crossing(level, first, second) == pytest.approx(-5e-6)


def test_unity_gain_by_hand():
    capacitance = study.MIM_AREA_CAPACITANCE * hand.MIM["VCM"] ** 2 + 5e-12
    assert study.servo_unity_by_hand(-20e-6, 5e-12) == pytest.approx(20e-6 / (2 * math.pi * capacitance))


@pytest.mark.parametrize("transconductance", [0.0, 20e-6])
def test_unity_gain_of_the_wrong_sense_is_refused(transconductance):
    with pytest.raises(StudyError, match="no servo"):
        study.servo_unity_by_hand(transconductance, 5e-12)
