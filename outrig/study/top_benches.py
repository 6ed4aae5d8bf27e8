import argparse
import os
import sys

from outrig.hand import reference as hand
from outrig.measure import ref_bench, startup_bench
from outrig.measure.ngspice import report_figures
from outrig.measure.startup import StartupError
from outrig.study.reference import CASES, WINDOW, start_case

REFERENCE = "xdut.xbias.xref"  # the reference's instance path in the top
HAND_VALUE = hand.OUTPUT_UA * 1e-6  # A, every output


def unit_probes(parts=None):
    """The drain current probe of every unit of the reference's outputs on the top, as (pin, unit, probe).

    A column of units in series carries one current, so its first unit stands for it.
    """
    found = []
    for part in hand.output_parts() if parts is None else parts:
        for column in range(part.count):
            unit = f"x{part.name.lower()}_c{column}u0"
            found.append((part.nets[0], unit, f"@m.{REFERENCE}.{unit}.m{part.model}[id]"))
    return found


def case_starts():
    """t0 of every start-up case of the reference study, by case."""
    return {case: start_case(case)[1] for case in CASES}


def measure_startup(folder):
    return startup_bench.measure(folder, case_starts(), WINDOW, unit_probes(), HAND_VALUE)


def measure_ref(folder):
    return ref_bench.measure(folder, unit_probes(), HAND_VALUE)


BENCHES = {"startup": measure_startup, "ref": measure_ref}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m outrig.study.top_benches",
                                     description="Figures of the reference on the top from the records of the "
                                                 "startup or the ref bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder that holds the bench's records (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return report_figures(args.bench, args.dir, BENCHES[args.bench], StartupError)


if __name__ == "__main__":
    sys.exit(main())
