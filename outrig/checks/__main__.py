import argparse
import sys
from pathlib import Path

from ..magic.cells import by_name
from .declared import declaration
from .extract import Extraction, LayoutError, read_cell
from .guard_ring import check_ring
from .placement import check_placement

CHECKS = ("guard-ring", "placement")


def run_cell(cell, gds_dir):
    """(check, passed, words) of each check on one cell."""
    try:
        declared = declaration(cell)
        extraction = Extraction(*read_cell(Path(gds_dir) / f"{cell.name}.gds", cell.name))
    except (LayoutError, ValueError) as error:
        return [(check, False, str(error)) for check in CHECKS]
    results = []
    for check, run in (("guard-ring", lambda: check_ring(extraction, declared.tap)),
                       ("placement", lambda: check_placement(extraction, declared))):
        try:
            passed, words = run()
        except (LayoutError, ValueError) as error:
            passed, words = False, str(error)
        results.append((check, passed, words))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Guard-ring and placement checks on the GDS of every primitive cell.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    library = by_name()
    names = args.cells or list(library)
    failed = total = 0
    for name in names:
        if name in library:
            results = run_cell(library[name], args.gds)
        else:
            results = [(check, False, "not a primitive cell of the library") for check in CHECKS]
        for check, passed, words in results:
            total += 1
            failed += not passed
            print(f"{check} {'pass' if passed else 'FAIL'} {name}: {words}")
    print(f"check-layout: {total - failed} of {total} checks passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
