import numpy as np

FULL_SCALE_INPUT = 0.3  # V, vi at full scale
MINIMUM_POINTS = 61


class SquareFitError(ValueError):
    pass


def square_fit(vi, vout, full_scale_input=FULL_SCALE_INPUT, minimum_points=MINIMUM_POINTS):
    """Gain k of vo = -k vi^2 by least squares, and the largest misfit in percent of k * full_scale_input^2.

    vo is vout less its value at vi = 0. A k of zero or less is returned as it is, because the caller
    must fail a wrong sense on the figure rather than on the run. Its error is then infinite.
    """
    try:
        vi = np.asarray(vi, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError) as error:
        raise SquareFitError(f"the sweep is not numeric: {error}") from None
    if vi.ndim != 1 or vi.shape != vout.shape:
        raise SquareFitError("vi and vout differ in length")
    if len(vi) < minimum_points:
        raise SquareFitError(f"{len(vi)} points, the sweep needs {minimum_points} or more")
    if not (np.all(np.isfinite(vi)) and np.all(np.isfinite(vout))):
        raise SquareFitError("the sweep holds a value that is not finite")
    if np.any(np.diff(vi) <= 0):
        raise SquareFitError("vi does not rise monotonically")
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
