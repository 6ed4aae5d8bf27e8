import math
import re

import numpy as np
import pytest

from outrig.measure import harm
from outrig.measure.montecarlo import Summary
from outrig.study import mismatch
from outrig.study.decks import StudyError
from outrig.xschem import pair as pair_schematic
from outrig.xschem.netlist import logical_lines, write_netlist


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    return write_netlist(pair_schematic.SCHEMATIC, folder, frame=pair_schematic.frame_problems).read_text()


def widths(text, role, block="outrig_squarer_core"):
    body = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends\b", text).group(0)
    return {float(match) for line in logical_lines(body) if line.upper().startswith(f"X{role}_")
            for match in re.findall(r"\bW=([0-9.]+)", line)}


# DERIVED NETLISTS

SWITCH_AREA = 2 * 2.5 * 0.5  # um2, MSW of one core
PULL_DOWN_AREA = 2 * 0.42 * 0.5  # um2, MPD1 and MPD2 of one core


def test_drawn_pair_counts(drawn):
    assert mismatch.count_columns(drawn, "M1") == 2
    assert mismatch.count_columns(drawn, "M3") == 4
    assert mismatch.count_columns(drawn, "MSW") == 2
    assert mismatch.count_load_units(drawn) == 4
    assert mismatch.core_area_of_text(drawn) == pytest.approx(4 * 2 * 4 * 25 + 4 * 3 * 24 + SWITCH_AREA
                                                              + PULL_DOWN_AREA)


def test_one_column_pair_keeps_the_ratio_and_k(drawn):
    narrow = mismatch.narrowed_pair(drawn, 1, 2)
    roles = ("M1", "M2", "M3", "M4", "M5", "MSW", "MPD1", "MPD2")
    assert [mismatch.count_columns(narrow, role) for role in roles] == [1, 1, 2, 1, 1, 1, 1, 1]
    assert mismatch.count_load_units(narrow) == 8
    assert mismatch.core_area_of_text(narrow) == pytest.approx((mismatch.core_area_of_text(drawn) - PULL_DOWN_AREA) / 2
                                                               + PULL_DOWN_AREA)
    chain = [line.split()[1:3] for line in logical_lines(narrow) if line.startswith("XRL_u")]
    assert chain[0][1] == "VDD" and chain[-1][0] == "OUT"
    assert all(upper[0] == lower[1] for upper, lower in zip(chain, chain[1:]))


def test_more_columns_than_drawn_fail(drawn):
    with pytest.raises(StudyError, match="cannot be kept"):
        mismatch.drop_columns(drawn, {"M1": 3})
    with pytest.raises(StudyError, match="do not divide"):
        mismatch.narrowed_pair(drawn, 3, 2)


def test_no_load_fails():
    with pytest.raises(StudyError, match="no single run of R_L units"):
        mismatch.lengthened_load("XM1_c0u0 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5\n", 8)


def test_m4_widened_in_core_a_alone(drawn):
    text = mismatch.widened_m4(drawn, 1.2, True)
    assert widths(text, "M4", "outrig_squarer_core_a") == {6.0}
    assert widths(text, "M4") == {5.0}
    assert widths(text, "M5", "outrig_squarer_core_a") == {5.0}
    instances = {line.split()[0]: line.split()[-1] for line in logical_lines(text) if line.startswith(("xa ", "xb "))}
    assert instances == {"xa": "outrig_squarer_core_a", "xb": "outrig_squarer_core"}


def test_m4_widened_in_core_a_stays_before_an_end_line(drawn):
    text = mismatch.widened_m4(drawn + ".end\n", 1.2, True)
    assert text.rstrip().endswith(".end")
    assert text.index(".ends outrig_squarer_core_a") < text.rindex(".end")


def test_m4_widened_in_both_cores(drawn):
    text = mismatch.widened_m4(drawn, 1.2, False)
    assert widths(text, "M4") == {6.0}
    assert "outrig_squarer_core_a" not in text


def test_unreadable_size_fails():
    with pytest.raises(StudyError, match="cannot read the size of XM1_c0u0"):
        mismatch.gate_area("XM1_c0u0 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=5\n")


# POST OF THE STUDY RUNS

def test_corner_frequency_of_an_rc():
    frequency = np.logspace(3, 9, 301)
    resistance, corner = 90e3, 1.7e6
    impedance = resistance / np.sqrt(1 + (frequency / corner) ** 2)
    assert mismatch.corner_frequency(frequency, impedance) == pytest.approx(corner, rel=1e-3)


def test_flat_impedance_fails():
    frequency = np.logspace(3, 9, 31)
    with pytest.raises(StudyError, match="never falls by 3 dB"):
        mismatch.corner_frequency(frequency, np.full(31, 1e3))


def test_vm_terms_of_opposite_currents(tmp_path):
    time = np.linspace(0, 2 / harm.FIN, 4001)
    phase = 2 * math.pi * harm.FIN * time
    vi = 0.2 * np.sin(phase)
    ima = 2.5e-6 + 0.9e-6 * np.sin(phase) + 0.05e-6 * np.cos(2 * phase)
    imb = 2.5e-6 - 0.8e-6 * np.sin(phase) + 0.05e-6 * np.cos(2 * phase)
    vma = 0.7 + 1e-3 * np.sin(phase)
    columns = [time, vi, time, vma, time, vma, time, ima, time, imb]
    path = tmp_path / "vm.txt"
    path.write_text("".join(" ".join(f"{column[index]:.12e}" for column in columns) + "\n" for index in range(len(time))))
    terms = mismatch.vm_terms(path)
    assert terms["ima_1"] == pytest.approx(0.9e-6, rel=1e-3)
    assert terms["isum_1"] == pytest.approx(0.1e-6, rel=1e-2)
    assert terms["isum_2"] == pytest.approx(0.1e-6, rel=1e-2)
    assert terms["vma_1"] == pytest.approx(1e-3, rel=1e-3)


def test_short_vm_record_fails(tmp_path):
    path = tmp_path / "vm.txt"
    path.write_text("0 0 0 0.7 0 0.7 0 1e-6 0 1e-6\n")
    with pytest.raises(StudyError):
        mismatch.vm_terms(path)


# WORST AND LEAST POINTS

def summary(sigma, worst, passing):
    return Summary(samples=40, passing=passing, share=passing / 40, passes=passing >= 36, worst_dbc=worst,
                   worst_seed=1, sigma_deff_mv=sigma, mean_deff_mv=0.0, squaring=40)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_and_least_in_either_order(order):
    points = [("tt", 27), ("ss", -40)][::1 if order == 0 else -1]
    found = {("pair_2", ("tt", 27)): summary(1.1, -25.0, 40), ("pair_2", ("ss", -40)): summary(1.4, -22.0, 37)}
    assert mismatch.worst_point(found, "pair_2", points, "sigma_deff_mv") == ("ss", -40)
    assert mismatch.worst_point(found, "pair_2", points, "worst_dbc") == ("ss", -40)
    assert mismatch.least_point(found, "pair_2", points) == ("ss", -40)


# KEYED RUNS

def test_nested_groups_by_all_but_the_last_key():
    results = {("pair_2", ("tt", 27), None): 1, ("pair_2", ("tt", 27), 1): 2, (("ss", 125), "ac"): 3}
    assert mismatch.nested(results) == {("pair_2", ("tt", 27)): {None: 1, 1: 2}, ("ss", 125): {"ac": 3}}


def test_failed_run_raises():
    def fails():
        raise StudyError("no run")
    with pytest.raises(StudyError, match="no run"):
        mismatch.run_keyed([("good", lambda: 1), ("bad", fails)])
