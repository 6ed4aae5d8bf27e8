import argparse
import subprocess
import sys
from pathlib import Path

from .build import magic_command
from .cells import selected


def write_gds(names, mag_dir, out):
    """Write the GDS of each cell from its .mag, one Magic run a cell."""
    mag_dir, out = mag_dir.resolve(), out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.gds"):
        old.unlink()
    for name in names:
        mag = mag_dir / f"{name}.mag"
        if not mag.is_file():
            raise SystemExit(f"no layout {mag}; run make layout first")
        gds = out / f"{name}.gds"
        script = out / f"{name}.tcl"
        script.write_text(f"path search [concat {{{mag_dir}}} [path search]]\n"
                          f"load {{{mag_dir / name}}}\n"
                          f"gds write {{{gds}}}\n"
                          "quit -noprompt\n")
        log = out / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(magic_command() + [str(script)], cwd=out, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=300)
        if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
            raise SystemExit(f"magic wrote no GDS for {name}, see {log}")
        print(f"{name}: {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of every primitive cell with Magic.")
    parser.add_argument("--mag", type=Path, default=Path("build/mag"))
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    write_gds([cell.name for cell in selected(args.cells)], args.mag, args.out)


if __name__ == "__main__":
    sys.exit(main())
