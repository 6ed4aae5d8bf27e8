import numpy as np
import pytest

from outrig.measure import square
from outrig.measure.square import SquareFitError, measure


def write_sweep(path, vi, vout):
    path.write_text("".join(f" {a:.12e}  {b:.12e}\n" for a, b in zip(vi, vout)))
    return path


def sweep(gain=0.9, points=121):
    # ngspice's sweep passes zero as a rounding residue
    vi = np.linspace(-0.3, 0.3, points)
    vi[points // 2] = 1.5e-16
    return vi, 3.0 - gain * vi * vi


def test_figures_of_a_parabola(tmp_path):
    vi, vout = sweep()
    figures = measure(write_sweep(tmp_path / "square.txt", vi, vout))
    assert figures["k"] == pytest.approx(0.9, rel=1e-9)
    assert figures["err_pct"] < 1e-6
    assert figures["v00_v"] == pytest.approx(3.0)
    assert figures["full_scale_mv"] == pytest.approx(81.0)


# Each side of k = 0
@pytest.mark.parametrize("gain, right_sense", [(1e-4, True), (-1e-4, False)])
def test_wrong_sense_prints_a_failing_error(tmp_path, gain, right_sense):
    vi, vout = sweep(gain)
    figures = measure(write_sweep(tmp_path / "square.txt", vi, vout))
    assert (figures["k"] > 0) == right_sense
    if right_sense:
        assert figures["err_pct"] < 1e-6
    else:
        assert figures["err_pct"] == square.WRONG_SENSE_PCT


GARBLED = {
    "empty": "",
    "one column": " 0.1\n",
    "text": " -0.3 3.0\n -0.29 volts\n",
    "60 points": None,
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_sweep_fails(tmp_path, name):
    path = tmp_path / "square.txt"
    if GARBLED[name] is None:
        vi, vout = sweep(points=61)
        write_sweep(path, np.delete(vi, 3), np.delete(vout, 3))
    else:
        path.write_text(GARBLED[name])
    with pytest.raises(SquareFitError):
        measure(path)


def test_command_prints_figures(tmp_path, capsys):
    write_sweep(tmp_path / "square.txt", *sweep())
    assert square.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["k"]) == pytest.approx(0.9)


@pytest.mark.parametrize("content", [None, "", " 0.0 nan\n"], ids=["missing", "empty", "garbled"])
def test_command_fails_without_figures(tmp_path, capsys, content):
    if content is not None:
        (tmp_path / "square.txt").write_text(content)
    assert square.main(["--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("square: ")


def test_command_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert square.main([]) != 0
    assert capsys.readouterr().out == ""
