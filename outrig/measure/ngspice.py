import math
import numbers
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from outrig.kit import KIT, MODEL_LIBRARY

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
ERROR = re.compile(r"^\s*error\b|error:|could not find", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def kit_file(relative):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / relative
    if not path.is_file():
        raise NgspiceError(f"no kit file at {path}")
    return path


def tail(log, lines=25):
    return "\n".join(log.splitlines()[-lines:])


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        if ERROR.search(line):
            raise NgspiceError(f"ngspice reported an error: {line.strip()}\n{tail(log)}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"figure {name} has no usable value: {line.strip()!r}\n{tail(log)}")
        figures.setdefault(name, []).append(value)
    if not figures:
        raise NgspiceError(f"ngspice printed no figure\n{tail(log)}")
    return figures


def write_deck(bench, section, cells, params):
    bench = Path(bench)
    body = bench.read_text().partition("\n")[2]
    lines = [f"* {bench.stem} at {section or 'no models'}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    if section:
        lines.append(f".lib {kit_file(MODEL_LIBRARY)} {section}")
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    return "\n".join(lines) + "\n" + body


def run_deck(deck, outputs=(), ngspice="ngspice", timeout=120, keep=None):
    """Run a deck in a scratch folder, or in the folder keep, which is left with the deck, the log and
    what the deck wrote; return the log and the text of each file the deck was to write."""
    if keep is None:
        with tempfile.TemporaryDirectory(prefix="outrig_ngspice_") as folder:
            return run_in(Path(folder), deck, outputs, ngspice, timeout)
    keep = Path(keep)
    keep.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "run.log", *outputs):
        (keep / name).unlink(missing_ok=True)
    return run_in(keep, deck, outputs, ngspice, timeout)


def run_in(folder, deck, outputs, ngspice, timeout):
    spinit = kit_file("ngspice/spinit")
    shutil.copy(spinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        # noacct drops the batch resource report, whose "Stack = 0 bytes." reads as a figure
        handle.write("\nset num_threads=1\nset noacct\n")
    (folder / "run.sp").write_text(deck)

    returncode, log = run_process("ngspice", [ngspice, "-b", "run.sp"], folder, timeout)
    (folder / "run.log").write_text(log)

    if returncode != 0:
        raise NgspiceError(f"ngspice exited with code {returncode}\n{tail(log)}")
    for line in log.splitlines():
        if ERROR.search(line):
            raise NgspiceError(f"ngspice reported an error: {line.strip()}\n{tail(log)}")

    written = {}
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise NgspiceError(f"ngspice wrote no {name}\n{tail(log)}")
        written[name] = path.read_text()
    return log, written


def run_process(name, command, cwd, timeout, error=NgspiceError, env=None):
    """Run a tool in a session of its own; return its exit code and its log."""
    try:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    except OSError as exc:
        raise error(f"cannot start {name} ({command[0]}): {exc}") from None

    # Kill the whole session on a time-out, because a child of the tool (a shell) keeps the pipe open.
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        log, _ = process.communicate()
        raise error(f"{name} timed out after {timeout} s\n{tail(log)}") from None
    return process.returncode, log


def report_figures(name, folder, compute, errors):
    """Print the figures that compute finds in a run folder as 'name = value'; return the exit code.

    A failure prints one line on stderr, starting with the post's name, and no figure."""
    if not folder:
        print(f"{name}: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures = compute(Path(folder))
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def run_bench(bench, cells=(), section="tt", params=None, ngspice="ngspice", timeout=120):
    deck = write_deck(bench, section, cells, {"vdd": 3.3, **(params or {})})
    log, _ = run_deck(deck, ngspice=ngspice, timeout=timeout)
    return parse_figures(log)


def run_together(calls):
    """Call every function on a thread pool of one worker per usable core.

    Return each call's result, or the exception it raised, in the order of the calls.
    """
    pool = ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0)))
    # Queued calls are dropped on an interrupt, so Ctrl-C waits only for the runs under way.
    try:
        futures = [pool.submit(call) for call in calls]
        wait(futures)
    finally:
        pool.shutdown(cancel_futures=True)

    outcomes = []
    for future in futures:
        error = future.exception()
        outcomes.append(future.result() if error is None else error)
    return outcomes


def result_of(outcome):
    """A result kept by run_together, or the exception it kept, raised again."""
    if isinstance(outcome, BaseException):
        raise outcome
    return outcome


def read_columns(text, columns, name="data"):
    """Rows of a wrdata file as lists of floats; every row must hold exactly the given column count."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NgspiceError(f"{name} line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != columns:
            raise NgspiceError(f"{name} line {number} has {len(values)} columns, expected {columns}")
        if not all(math.isfinite(value) for value in values):
            raise NgspiceError(f"{name} line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise NgspiceError(f"{name} holds no data")
    return rows


def read_wrdata(path, columns, error=NgspiceError):
    """Rows of the wrdata file at path, as read_columns gives them; a missing or garbled file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no record at {path}")
    text = path.read_text(errors="replace")

    # ngspice ends every line it writes, so a last line without its newline was cut off mid-number
    if text.strip() and not text.endswith("\n"):
        raise error(f"{path.name}: the last line is cut short")
    try:
        return read_columns(text, columns, path.name)
    except NgspiceError as failure:
        raise error(str(failure)) from None


def finite_number(name, value, error):
    """value as a float for a real finite number; a bool, a string or a NaN raises error."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise error(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{name} is {value!r}, not a finite number")
    return value


def rising_curve(x, y, minimum, error, names=("x", "y"), what="record"):
    """x and y as float arrays of one length, finite, with x strictly rising; anything else raises error."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as failure:
        raise error(f"the {what} is not numeric: {failure}") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise error(f"{names[0]} and {names[1]} differ in length")
    if len(x) < minimum:
        raise error(f"the {what} holds {len(x)} points, it needs {minimum} or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise error(f"the {what} holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise error(f"{names[0]} does not rise monotonically")
    return x, y
