import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from outrig.kit import KIT, MAGIC_STARTUP

from .cells import selected


def magic_command():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / KIT / "libs.tech" / MAGIC_STARTUP
    if not rcfile.is_file():
        raise SystemExit(f"no Magic start-up file at {rcfile}")
    if shutil.which("magic") is None:
        raise SystemExit("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def build(cells, out):
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.mag"):
        old.unlink()
    tcl_dir = out.parent / "tcl"
    tcl_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        script = tcl_dir / f"{cell.name}.tcl"
        script.write_text(cell.tcl() + "quit -noprompt\n")
        log = tcl_dir / f"{cell.name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(magic_command() + [str(script.resolve())], cwd=out,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=300)
        if result.returncode != 0:
            raise SystemExit(f"magic failed on {cell.name}, see {log}")
        if not (out / f"{cell.name}.mag").is_file():
            raise SystemExit(f"magic wrote no {cell.name}.mag, see {log}")
        for scratch in out.glob("*_scratch.mag"):
            scratch.unlink()
        print(f"{cell.name}: {out / (cell.name + '.mag')}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Magic layout of every primitive cell.")
    parser.add_argument("--out", type=Path, default=Path("build/mag"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    build(selected(args.cells), args.out)


if __name__ == "__main__":
    sys.exit(main())
