import argparse
import os
import sys

import numpy as np

from outrig.measure.ngspice import read_wrdata, report_figures, rising_curve

FULL_SCALE_INPUT = 0.3  # V, vi at full scale
MINIMUM_POINTS = 61
WRONG_SENSE_PCT = 1000.0  # printed for a fit with k <= 0, so that no limit passes it
RECORD = "square.txt"


class SquareFitError(ValueError):
    pass


def square_fit(vi, vout, full_scale_input=FULL_SCALE_INPUT, minimum_points=MINIMUM_POINTS):
    """Gain k of vo = -k vi^2 by least squares, and the largest misfit in percent of k * full_scale_input^2.

    vo is vout less its value at vi = 0. A k of zero or less is returned as it is, because the caller
    must fail a wrong sense on the figure rather than on the run. Its error is then infinite.
    """
    vi, vout = rising_curve(vi, vout, minimum_points, SquareFitError, ("vi", "vout"), "sweep")
    ends = np.array([-full_scale_input, full_scale_input])
    if not np.allclose([vi[0], vi[-1]], ends, rtol=1e-9, atol=1e-12):
        raise SquareFitError(f"the sweep covers {vi[0]:g} to {vi[-1]:g} V, not +-{full_scale_input:g} V")
    zero = np.flatnonzero(np.abs(vi) < 1e-9)
    if len(zero) != 1:
        raise SquareFitError("the sweep has no point at vi = 0")

    vo = vout - vout[zero[0]]
    square = vi * vi
    gain = -float(np.dot(square, vo) / np.dot(square, square))
    if gain <= 0:
        return gain, float("inf")
    misfit = np.max(np.abs(vo + gain * square))
    return gain, float(misfit / (gain * full_scale_input**2) * 100)


# RECORD FROM THE BENCH

def read_record(path):
    """vi and V(OUT) from the wrdata file of square.sp (columns: vi out)."""
    rows = np.asarray(read_wrdata(path, 2, SquareFitError))

    # The sweep's scale reads about 1e-16 V where it passes zero
    vi = np.where(np.abs(rows[:, 0]) < 1e-12, 0.0, rows[:, 0])
    return vi, rows[:, 1]


def measure(path):
    vi, vout = read_record(path)
    gain, error = square_fit(vi, vout)
    zero = int(np.flatnonzero(vi == 0)[0])
    return {
        "err_pct": error if gain > 0 else WRONG_SENSE_PCT,
        "k": gain,
        "v00_v": vout[zero],
        "full_scale_mv": gain * FULL_SCALE_INPUT**2 * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Squaring error of the square bench, from its wrdata record")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder that holds square.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return report_figures("square", args.dir, lambda folder: measure(folder / RECORD), SquareFitError)


if __name__ == "__main__":
    sys.exit(main())
