import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from outrig.measure.ngspice import read_wrdata, report_figures, rising_curve

FIN = 100e3  # Hz
CYCLES = 1  # whole cycles analysed, the last of the record
POINTS_PER_CYCLE = 1024
WHOLE_CYCLES = 1e-6  # largest distance of the record's cycle count from a whole number
NOT_SQUARING_DBC = 100.0  # printed when the 2fin term fails the squaring rule, so that no limit passes it
MC_LIMIT_DBC = -20.0  # lin20_pass is 1 at or below this figure
ROUNDOFF_DBC = -300.0  # a fin term 1e-15 of the 2fin term or less is round-off of double precision
RECORD = "harm.txt"
LIMIT_DBC = -30.0  # the linear_term row
DRIFT_SHARE = 0.1  # of the fin term that reaches LIMIT_DBC, the most a drift of OUT may put there

# A tenth of the smallest k A^2 / 2 of the balanced pair over the corner table of the balanced-pair
# study (*Balanced-pair study*, section Corner table; make balanced-study on commit 87773d7). A pair
# that no longer squares still cancels its fin term, so below this floor the ratio would read small.
SQUARE_FLOOR = 1.156e-3  # V


class HarmError(ValueError):
    pass


# RESAMPLING

def resample(time, values, start, stop, points):
    """values at points uniform instants from start on, the last one interval short of stop."""
    time, values = rising_curve(time, values, 2, HarmError, ("time", "values"))
    if not stop > start:
        raise HarmError(f"the window {start:g} to {stop:g} s is empty")
    span = stop - start
    if time[0] > start + 1e-9 * span or time[-1] < stop - 1e-9 * span:
        raise HarmError(f"the record covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    instants = start + span * np.arange(points) / points
    return np.interp(instants, time, values)


# COHERENT TERMS

def term(samples, interval, frequency, harmonic):
    """Complex amplitude of one harmonic in a record of whole cycles: c cos(wt) + ... reads c."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 4 * harmonic:
        raise HarmError(f"{count} samples cannot hold harmonic {harmonic}")
    cycles = count * interval * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_CYCLES:
        raise HarmError(f"the record holds {cycles:.6f} cycles of {frequency:g} Hz, not a whole number")
    phase = 2 * np.pi * harmonic * round(cycles) * np.arange(count) / count
    return 2 * np.dot(samples, np.exp(-1j * phase)) / count


def input_phase(vi, interval, frequency):
    """exp(j phi0) for vi = A sin(w t + phi0)."""
    first_in = term(vi, interval, frequency, 1)
    if abs(first_in) == 0:
        raise HarmError("the input record has no term at fin")
    return 1j * first_in / abs(first_in)


def fin_parts(vi, vout, interval, frequency):
    """The fin term of the output in phase with the input's sine and in quadrature to it (its cosine)."""
    part = term(vout, interval, frequency, 1) * np.conj(input_phase(vi, interval, frequency))
    return float(-np.imag(part)), float(np.real(part))


def effective_offset(amplitude, in_phase, second):
    """D_eff = -A X_sin(fin) / (4 X(2fin)), in volts, for a 2fin term that passes squares().

    One core, vo = -k (vi + D)^2 with vi = A sin(wt), reads D. The pair,
    vo = -k_A (vi + D_A)^2 - k_B (-vi + D_B)^2 with k_A = k_B, reads (D_A - D_B) / 2.
    """
    if not squares(second):
        raise HarmError(f"a 2fin term of {second:g} V does not square, so D_eff has no value")
    return -amplitude * in_phase / (4 * second)


def squares(second):
    """True for a 2fin term, in volts and in the sense of the specified output, of a block that squares.

    A term of the wrong sense (zero or less) or below SQUARE_FLOOR fails.
    """
    return second > 0 and second >= SQUARE_FLOOR


def linear_term(vi, vout, interval, frequency):
    """(lin_dbc, X(fin), X(2fin) in the sense of the specified output) of one record.

    The phase of the input's fundamental fixes the sense. For vi = A sin(phi) a squarer whose output
    falls as the input's power rises gives -k vi^2, whose 2fin term is +k A^2 / 2 cos(2 phi). A 2fin
    term that fails squares() reads NOT_SQUARING_DBC rather than a ratio.
    """
    rotation = input_phase(vi, interval, frequency)
    first = abs(term(vout, interval, frequency, 1))
    second = float(np.real(term(vout, interval, frequency, 2) * np.conj(rotation) ** 2))
    if not squares(second):
        return NOT_SQUARING_DBC, first, second
    return ratio_dbc(first, second), first, second


def ratio_dbc(first, second):
    """20 log10(first / second), read as ROUNDOFF_DBC where first lies below the round-off of second.

    An exactly symmetric pair can leave no fin term at all, and its figure is then the arithmetic's.
    """
    return 20 * math.log10(max(first / second, 10 ** (ROUNDOFF_DBC / 20)))


# DRIFT

def drift_term(drift, cycles):
    """Fin term that a steady drift of OUT puts into a record of whole cycles.

    A ramp by drift over n cycles reads drift / (pi n) at the n-th harmonic of the record, in the
    amplitude of term().
    """
    if cycles < 1:
        raise HarmError(f"a record of {cycles} cycles holds no fin term")
    return abs(drift) / (math.pi * cycles)


def drift_problem(drift, cycles, second):
    """Why a run whose OUT drifts is refused, or None; a 2fin term that does not square is judged elsewhere."""
    if not squares(second):
        return None
    allowed = DRIFT_SHARE * 10 ** (LIMIT_DBC / 20) * second
    found = drift_term(drift, cycles)
    if found > allowed:
        return (f"OUT drifts by {drift * 1e3:.4g} mV over the analysed cycles, which puts {found * 1e3:.4g} mV "
                f"into the fin term, above a tenth of what reaches {LIMIT_DBC:g} dBc ({allowed * 1e3:.4g} mV), "
                "so the run did not start from a settled operating point")
    return None


# RECORD FROM THE BENCH

def read_record(path):
    """time, vi and V(OUT) from the wrdata file of harm.sp (columns: time vi time out)."""
    rows = np.asarray(read_wrdata(path, 4, HarmError))
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise HarmError(f"{Path(path).name}: the time columns of its vectors differ")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def measure(path, frequency=FIN, cycles=CYCLES, points_per_cycle=POINTS_PER_CYCLE):
    time, vi, vout = read_record(path)
    stop = time[-1]
    ends = stop * frequency
    if abs(ends - round(ends)) > WHOLE_CYCLES * max(1.0, ends):
        raise HarmError(f"the record ends at {stop:g} s, {ends:.6f} cycles of {frequency:g} Hz")
    start = stop - cycles / frequency
    points = cycles * points_per_cycle
    interval = (stop - start) / points
    vi_uniform = resample(time, vi, start, stop, points)
    vout_uniform = resample(time, vout, start, stop, points)
    lin_dbc, first, second = linear_term(vi_uniform, vout_uniform, interval, frequency)
    drift = float(np.interp(stop, time, vout) - np.interp(start, time, vout))
    problem = drift_problem(drift, cycles, second)
    if problem:
        raise HarmError(problem)
    in_phase, quadrature = fin_parts(vi_uniform, vout_uniform, interval, frequency)
    amplitude = abs(term(vi_uniform, interval, frequency, 1))
    figures = {
        "lin_dbc": lin_dbc,
        "lin20_pass": 1 if lin_dbc <= MC_LIMIT_DBC else 0,
        "x1_mv": first * 1e3,
        "x2_mv": second * 1e3,
        "x1_sin_mv": in_phase * 1e3,
        "x1_cos_mv": quadrature * 1e3,
        "vi_peak_v": amplitude,
        "squares": 1 if squares(second) else 0,
        "drift_mv": drift * 1e3,
    }

    # D_eff is left out, never zeroed, when the block does not square
    if figures["squares"]:
        figures["deff_mv"] = effective_offset(amplitude, in_phase, second) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Linear term of the harm bench, from its wrdata record")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder that holds harm.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--fin", type=float, default=FIN)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)
    return report_figures("harm", args.dir, lambda folder: measure(folder / RECORD, args.fin, args.cycles), HarmError)


if __name__ == "__main__":
    sys.exit(main())
