import argparse
import os
import re
import sys
from pathlib import Path

from outrig.hand import sizing
from outrig.measure.ngspice import NgspiceError, run_process
from outrig.study.decks import ROOT, StudyError, publish
from outrig.study.pair import DOC, PAIR, PAIR_WRAPPER, commit, netlist

CONFIG = ROOT / "tests/cases/sense_rule/squarer.toml"
FOLDER = ROOT / "build/study/rails"
RAILS = {"0": 0.0, "3v3": 3.3}  # [vars] rail of the configuration, and VCM in V
CONTROL = "hand"  # [vars] rail of the control run, with VCM at the hand sizing's a1 = a2 level
BENCHES = {"square": ("squaring_error",), "harm": ("linear_term", "linear_term_mc")}
CORNERS = 3
TEMPERATURES = 3
TIMEOUT = 3600  # s, for the whole signoff sim of one rail
BEGIN = "<!-- begin rails: written by python -m outrig.study.rails --write -->"
END = "<!-- end rails -->"

FIGURES = re.compile(r"^(square|harm) (\w+) temp=(-?\d+)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def cell_netlist(level, vm, pair_text, wrapper_text):
    """The pair and its study wrapper as one cell outrig_squarer, with VCM held at level."""
    values = {"offset_a": "0", "offset_b": "0", "vm_study": f"{vm:.6f}", "vcm_study": f"{level:g}"}
    text = wrapper_text
    for name, value in values.items():
        text, count = re.subn(rf"\{{{name}\}}", value, text)
        if count != 1:
            raise StudyError(f"the study wrapper holds {{{name}}} {count} times, expected once")
    text, count = re.subn(r"\bstudy_pair_wrapper\b", "outrig_squarer", text)
    if count != 2:
        raise StudyError("the study wrapper does not define study_pair_wrapper")
    body = [line for line in pair_text.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(body) + "\n" + text


def read_output(text, bench):
    """Figure lines by (corner, temperature, mismatch) and row lines by row, from signoff sim's output."""
    figures, rows = {}, {}
    for line in text.splitlines():
        match = FIGURES.match(line.strip())
        if match and match.group(1) == bench:
            key = (match.group(2), int(match.group(3)), bool(match.group(4)))
            if key in figures:
                raise StudyError(f"signoff sim printed {bench} at {key} twice")
            figures[key] = match.group(5)
            continue
        match = ROW.match(line.strip())
        if match:
            rows[match.group(1)] = match.group(2)
    return figures, rows


def check_output(figures, rows, bench):
    """Every run of the bench printed its figures, and every row of the bench has a verdict."""
    expected = CORNERS * TEMPERATURES * (2 if bench == "harm" else 1)
    if len(figures) != expected:
        raise StudyError(f"signoff sim printed {bench} figures for {len(figures)} runs, expected {expected}")
    missing = [row for row in BENCHES[bench] if row not in rows]
    if missing:
        raise StudyError(f"signoff sim printed no verdict for {', '.join(missing)}")


def run_rail(rail, level, bench, vm):
    FOLDER.mkdir(parents=True, exist_ok=True)
    cell = FOLDER / f"outrig_squarer_vcm_{rail}.spice"
    cell.write_text(cell_netlist(level, vm, netlist(PAIR).read_text(), PAIR_WRAPPER.read_text()))
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--schematic", "-D", f"rail={rail}",
               "-j", str(len(os.sched_getaffinity(0))), "--out", str(FOLDER / f"signoff_{rail}_{bench}")]
    returncode, log = run_process("signoff", command, ROOT, TIMEOUT, StudyError)
    (FOLDER / f"signoff_{rail}_{bench}.log").write_text(log)

    # signoff sim exits 1 when a row is missed, which is the case under study
    if returncode not in (0, 1):
        raise StudyError(f"signoff sim exited with code {returncode} on VCM = {level:g} V, {bench}")
    figures, rows = read_output(log, bench)
    check_output(figures, rows, bench)
    return figures, rows


def table(found):
    lines = [f"Written by `make rails-study` on commit {commit()}.", "",
             "| VCM held at, V | row | signoff sim's verdict on the schematic |", "|---|---|---|"]
    for (level, bench), (_, rows) in found.items():
        for row in BENCHES[bench]:
            lines.append(f"| {level:g} | {row} | {rows[row]} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="signoff sim on the pair with VCM held at each rail")
    parser.add_argument("--write", action="store_true", help=f"rewrite the rail table in {DOC.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    hand = sizing.committed_sizing("rails")
    if hand is None:
        return 1
    found = {}
    try:
        for rail, level in {**RAILS, CONTROL: round(hand.vcm, 4)}.items():
            for bench in BENCHES:
                found[(level, bench)] = run_rail(rail, level, bench, hand.vm)
    except (StudyError, NgspiceError) as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    block = table(found)
    publish(block, DOC, BEGIN, END, args.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
