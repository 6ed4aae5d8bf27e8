import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stands in for a Python whose venv module works but which carries no klayout.
NO_KLAYOUT = """\
#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    mkdir -p "$4/bin" && cp "$0" "$4/bin/python" && exit 0
fi
exit 1
"""

# Stands in for a Python that carries klayout but no numpy.
NO_NUMPY = """\
#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    mkdir -p "$4/bin" && cp "$0" "$4/bin/python" && exit 0
fi
[ "$1" = "-c" ] && [ "$2" = "import klayout.db" ] && exit 0
exit 1
"""

# Stands in for a Python whose venv module fails, as one without ensurepip does.
NO_VENV = """\
#!/bin/sh
echo "Error: Command '[python, -m, ensurepip]' returned non-zero exit status 1." >&2
exit 1
"""

# Stands in for a Python that carries klayout and numpy but whose pip cannot reach PyPI.
NO_PIP = """\
#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    mkdir -p "$4/bin" && cp "$0" "$4/bin/python" && exit 0
fi
[ "$1" = "-c" ] && exit 0
echo "ERROR: Could not find a version that satisfies the requirement pytest" >&2
exit 1
"""


@pytest.fixture
def project(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def make_venv(folder, python_exe):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHON_EXE"}
    if python_exe is not None:
        environment["PYTHON_EXE"] = python_exe
    return subprocess.run(["make", "-s", "venv"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def stand_in(folder, text):
    path = folder / "python"
    path.write_text(text)
    path.chmod(0o755)
    return str(path)


def assert_stopped(result, *words):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in result.stderr, result.stderr


def test_missing_python_exe_is_named(project):
    result = make_venv(project, "/nonexistent")
    assert_stopped(result, "PYTHON_EXE=/nonexistent", "not an executable")
    assert not (project / ".venv").exists()


def test_unset_python_exe_is_named(project):
    assert_stopped(make_venv(project, None), "PYTHON_EXE is not set")


def test_folder_as_python_exe_is_refused(project):
    assert_stopped(make_venv(project, str(project)), "not an executable")


@pytest.mark.parametrize("text, cause", [
    (NO_VENV, "could not make a virtual environment"),
    (NO_KLAYOUT, "cannot import klayout.db"),
    (NO_NUMPY, "cannot import numpy"),
    (NO_PIP, "pip could not install pytest"),
], ids=["no_venv", "no_klayout", "no_numpy", "no_pip"])
def test_failed_step_is_named_and_venv_removed(project, tmp_path_factory, text, cause):
    python = stand_in(tmp_path_factory.mktemp("bin"), text)
    result = make_venv(project, python)
    assert_stopped(result, cause)
    assert result.stderr.count("cannot import") <= 1
    assert not (project / ".venv").exists()
