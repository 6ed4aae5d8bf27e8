import os
import threading
import time
from functools import partial

import pytest

from outrig.measure.ngspice import (NgspiceError, parse_figures, read_columns, read_wrdata, result_of, run_bench, run_deck,
                                    run_together)

DIVIDER = """\
vsupply top 0 {vdd}
rupper top mid 1k
rlower mid 0 3k
"""

LOG = """\

Note: Compatibility modes selected: hs a


Circuit: * pair_offset at tt

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
vos_uv = -5.43343E-07
vos_uv = 997.841
vgs_n_v = 0.97931
Note: Simulation executed from .control section
"""


def deck(folder, text):
    path = folder / "bench.sp"
    path.write_text("* runner check\n" + text)
    return path


def control(*lines):
    return DIVIDER + ".control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n"


# PARSING

def test_parse_good_lines():
    assert parse_figures(LOG) == {"vos_uv": [-5.43343e-07, 997.841], "vgs_n_v": [0.97931]}


@pytest.mark.parametrize("line", ["gain = 12abc", "gain = ", "gain = 1.5 2.5", "gain = nan"])
def test_parse_garbled_value(line):
    with pytest.raises(NgspiceError, match="gain"):
        parse_figures(LOG + line + "\n")


def test_parse_error_line():
    with pytest.raises(NgspiceError, match="section definition zz not found"):
        parse_figures(LOG + "ERROR, library file sky130.lib.spice, section definition zz not found\n")


def test_parse_no_figure():
    with pytest.raises(NgspiceError, match="no figure"):
        parse_figures("Circuit: * empty\nNo. of Data Rows : 1\n")


# RUNS WITHOUT MODELS

def test_run_figures(tmp_path):
    bench = deck(tmp_path, control("let mid_v = v(mid)", 'echo "mid_v = $&mid_v"',
                                   'echo "step = 1"', 'echo "step = 2"', 'echo "mid_v = $&mid_v"'))
    assert run_bench(bench, section=None) == {"mid_v": [2.475, 2.475], "step": [1.0, 2.0]}


def test_run_given_parameter(tmp_path):
    bench = deck(tmp_path, control("let mid_v = v(mid)", 'echo "mid_v = $&mid_v"'))
    assert run_bench(bench, section=None, params={"vdd": 2}) == {"mid_v": [1.5]}


def test_run_garbled_value(tmp_path):
    bench = deck(tmp_path, control('echo "gain = 12abc"'))
    with pytest.raises(NgspiceError, match="gain"):
        run_bench(bench, section=None)


def test_run_no_figure(tmp_path):
    bench = deck(tmp_path, control('echo "done"'))
    with pytest.raises(NgspiceError, match="no figure"):
        run_bench(bench, section=None)


# NGSPICE ERRORS

def test_unknown_subcircuit(tmp_path):
    bench = deck(tmp_path, "xcell mid 0 no_such_cell\n" + control('echo "step = 1"'))
    with pytest.raises(NgspiceError, match="unknown subckt"):
        run_bench(bench, section=None)


def test_unknown_vector(tmp_path):
    bench = deck(tmp_path, control('echo "gain = $&no_such_vector"'))
    with pytest.raises(NgspiceError, match="no such"):
        run_bench(bench, section=None)


def test_failed_measure(tmp_path):
    bench = deck(tmp_path, DIVIDER + ".control\ntran 1n 10n\n"
                 "meas tran cross when v(mid)=10\n"
                 'echo "step = 1"\n.endc\n.end\n')
    with pytest.raises(NgspiceError, match="measure"):
        run_bench(bench, section=None)


def test_missing_include(tmp_path):
    bench = deck(tmp_path, control('echo "step = 1"'))
    with pytest.raises(NgspiceError, match="Could not find"):
        run_bench(bench, cells=[tmp_path / "no_such_cell.spice"], section=None)


# MISSING TOOL OR KIT

def test_missing_ngspice(tmp_path):
    bench = deck(tmp_path, control('echo "step = 1"'))
    with pytest.raises(NgspiceError, match="cannot start ngspice"):
        run_bench(bench, section=None, ngspice=str(tmp_path / "no_such_ngspice"))


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    bench = deck(tmp_path, control('echo "step = 1"'))
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        run_bench(bench, section=None)


# TIME-OUT

def test_timeout(tmp_path):
    bench = deck(tmp_path, DIVIDER + ".control\nshell sleep 3\nop\n"
                 'echo "step = 1"\n.endc\n.end\n')
    start = time.monotonic()
    with pytest.raises(NgspiceError, match="timed out after 1 s"):
        run_bench(bench, section=None, timeout=1)
    assert time.monotonic() - start < 2.5


# WRDATA COLUMNS

COLUMNS = """\
 0.00000000e+00  2.87000000e+00

 1.50000000e-01 -2.85e+00
 3.00000000e-01  2.78e+00
"""


def test_read_columns():
    assert read_columns(COLUMNS, 2, "sweep.txt") == [[0.0, 2.87], [0.15, -2.85], [0.3, 2.78]]


@pytest.mark.parametrize("text, message", [
    (COLUMNS + " 4.5e-01 2.7e+00 1.0\n", "sweep.txt line 5 has 3 columns, expected 2"),
    (COLUMNS + " 4.5e-01\n", "sweep.txt line 5 has 1 columns"),
    (COLUMNS + " 4.5e-01 2.7e+0x\n", "sweep.txt line 5 is not numeric"),
    (COLUMNS + " 4.5e-01 nan\n", "sweep.txt line 5 holds a value that is not finite"),
    (COLUMNS + " -inf 2.7\n", "sweep.txt line 5 holds a value that is not finite"),
    ("", "sweep.txt holds no data"),
    ("\n  \n", "sweep.txt holds no data"),
], ids=["extra column", "missing column", "not numeric", "nan", "inf", "empty", "blank lines"])
def test_read_columns_garbled(text, message):
    with pytest.raises(NgspiceError, match=message):
        read_columns(text, 2, "sweep.txt")


def test_read_wrdata_whole_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(COLUMNS)
    assert read_wrdata(path, 2) == [[0.0, 2.87], [0.15, -2.85], [0.3, 2.78]]


def test_read_wrdata_cut_last_line(tmp_path):
    # the last value reads as a number and the column count is right, so only the newline tells
    path = tmp_path / "sweep.txt"
    path.write_text(COLUMNS + " 4.5e-01  2.")
    with pytest.raises(NgspiceError, match="sweep.txt: the last line is cut short"):
        read_wrdata(path, 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(NgspiceError, match="no record at"):
        read_wrdata(tmp_path / "sweep.txt", 2)


# DECK OUTPUT FILES

SWEEP = DIVIDER.replace("{vdd}", "1") + ".control\ndc vsupply 0 2 0.5\nwrdata divider.txt v(mid)\n.endc\n.end\n"


def test_run_deck_returns_output():
    log, written = run_deck("* divider sweep\n" + SWEEP, outputs=("divider.txt",))
    assert "No. of Data Rows : 5" in log
    rows = read_columns(written["divider.txt"], 2, "divider.txt")
    assert [row[0] for row in rows] == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0])
    assert [row[1] for row in rows] == pytest.approx([0.0, 0.375, 0.75, 1.125, 1.5])


def test_run_deck_missing_output():
    with pytest.raises(NgspiceError, match="ngspice wrote no divider.data"):
        run_deck("* divider sweep\n" + SWEEP, outputs=("divider.txt", "divider.data"))


# RUNS TOGETHER

WORKERS = len(os.sched_getaffinity(0))


def test_together_keeps_the_order_of_the_calls():
    # the first call ends last
    finished = threading.Event()

    def slow():
        assert finished.wait(timeout=10)
        return "slow"

    def fast():
        finished.set()
        return "fast"

    if WORKERS == 1:
        assert run_together([fast, slow]) == ["fast", "slow"]
    else:
        assert run_together([slow, fast]) == ["slow", "fast"]
    assert run_together([]) == []


def test_together_uses_every_core_and_no_more():
    # each group of one call per core must meet at the barrier, which breaks after 10 s
    barrier = threading.Barrier(WORKERS, timeout=10)
    lock = threading.Lock()
    running, most = 0, 0

    def call(number):
        nonlocal running, most
        with lock:
            running += 1
            most = max(most, running)
        barrier.wait()
        with lock:
            running -= 1
        return number

    numbers = list(range(3 * WORKERS))
    assert run_together([partial(call, number) for number in numbers]) == numbers
    assert most == WORKERS


def test_together_keeps_each_error_in_its_place(tmp_path):
    good = deck(tmp_path, control("let mid_v = v(mid)", 'echo "mid_v = $&mid_v"'))
    bad = tmp_path / "bad.sp"
    bad.write_text("* runner check\nxcell mid 0 no_such_cell\n" + control('echo "step = 1"'))

    good, bad = partial(run_bench, good, section=None), partial(run_bench, bad, section=None)

    figures, error = run_together([good, bad])
    assert figures == {"mid_v": [2.475]}
    assert isinstance(error, NgspiceError) and "unknown subckt" in str(error)

    error, figures = run_together([bad, good])
    assert figures == {"mid_v": [2.475]}
    assert isinstance(error, NgspiceError) and "unknown subckt" in str(error)


def test_result_of():
    error = NgspiceError("ngspice exited with code 1")
    assert result_of({"mid_v": [2.475]}) == {"mid_v": [2.475]}
    with pytest.raises(NgspiceError, match="exited with code 1"):
        result_of(error)
