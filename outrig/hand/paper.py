"""Hand equations from "Direct-Coupled MOS Squaring Circuit" by Seriki and Newcomb, sections II and III."""

import math


class HandInputError(ValueError):
    pass


# CHECKS

def _require_finite(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise HandInputError(f"{name} must be finite, got {value!r}")


def _require_positive(name, value, meaning):
    if value <= 0:
        raise HandInputError(f"{name}: {meaning} must be positive, got {value:g}")


def _require_load(device_constant, load_resistance):
    _require_positive("device_constant", device_constant, "K")
    _require_positive("load_resistance", load_resistance, "R_L")


def _on_overdrives(vdd, vss, input_level, vt):
    first, second = output_overdrives(vdd, vss, input_level, vt)
    _require_positive("a1", first, "overdrive of M4 at the bias point (VDD - VSS/2 - Vi/2 - VT)")
    _require_positive("a2", second, "overdrive of M5 at the bias point (VSS/2 + Vi/2 - VT)")
    return first, second


def _balanced_overdrive_of(vdd, vt):
    overdrive = vdd / 2 - vt
    _require_positive("vdd", overdrive, "overdrive a = VDD/2 - VT")
    return overdrive


def _headroom_of(vdd, vt):
    headroom = vdd - vt
    _require_positive("vdd", headroom, "headroom a3 = VDD - VT")
    return headroom


# FIRST STAGE

def stage_one_outputs(vdd, vss, input_level, vi):
    """(2a) and (2b)."""
    _require_finite(vdd=vdd, vss=vss, input_level=input_level, vi=vi)
    v1 = vdd - (input_level + vss) / 2 - vi / 2
    v2 = (input_level - vss) / 2 + vi / 2
    return v1, v2


def output_overdrives(vdd, vss, input_level, vt):
    """(4a) and (4b)."""
    _require_finite(vdd=vdd, vss=vss, input_level=input_level, vt=vt)
    first = vdd - vss / 2 - input_level / 2 - vt
    second = vss / 2 + input_level / 2 - vt
    return first, second


# RESISTOR LOAD

def resistor_load_bias(vdd, vss, input_level, vt, device_constant, load_resistance):
    """(4c)."""
    _require_finite(device_constant=device_constant, load_resistance=load_resistance)
    _require_load(device_constant, load_resistance)
    first, second = _on_overdrives(vdd, vss, input_level, vt)
    return vdd - device_constant * load_resistance * (first**2 + second**2)


def resistor_load_output(vdd, vss, input_level, vt, device_constant, load_resistance, vi):
    """(3)."""
    _require_finite(vi=vi)
    bias = resistor_load_bias(vdd, vss, input_level, vt, device_constant, load_resistance)
    first, second = output_overdrives(vdd, vss, input_level, vt)
    gain = device_constant * load_resistance
    return bias - gain * (second - first) * vi - gain * vi * vi / 2


def balance_error(vdd, vss, input_level, vt):
    """(5a), zero when balanced."""
    first, second = output_overdrives(vdd, vss, input_level, vt)
    return second - first


def balanced_input_level(vdd, vss):
    """(5b) solved for Vi."""
    _require_finite(vdd=vdd, vss=vss)
    return vdd - vss


def balanced_overdrive(vdd, vt):
    """(5c)."""
    _require_finite(vdd=vdd, vt=vt)
    return _balanced_overdrive_of(vdd, vt)


def balanced_signal(device_constant, load_resistance, vi):
    """(6a)."""
    _require_finite(device_constant=device_constant, load_resistance=load_resistance, vi=vi)
    _require_load(device_constant, load_resistance)
    return -device_constant * load_resistance * vi * vi / 2


def balanced_bias(vdd, vt, device_constant, load_resistance):
    """(6b)."""
    _require_finite(vdd=vdd, vt=vt, device_constant=device_constant, load_resistance=load_resistance)
    _require_load(device_constant, load_resistance)
    overdrive = _balanced_overdrive_of(vdd, vt)
    return vdd - 2 * device_constant * load_resistance * overdrive**2


def resistor_load_input_margin(overdrive, vi):
    """(6c), positive inside the limit."""
    _require_finite(overdrive=overdrive, vi=vi)
    _require_positive("overdrive", overdrive, "a")
    return 2 * overdrive - abs(vi)


# MOS LOAD

def mos_load_headroom(vdd, vt):
    """(7b)."""
    _require_finite(vdd=vdd, vt=vt)
    return _headroom_of(vdd, vt)


def mos_load_output(vdd, vss, input_level, vt, vi):
    """(7a), root below VDD - VT."""
    _require_finite(vi=vi)
    first, second = _on_overdrives(vdd, vss, input_level, vt)
    headroom = _headroom_of(vdd, vt)

    # The sum a1^2 + a2^2 + (a2 - a1) vi + vi^2/2 is taken as two squares to keep it from rounding below zero
    current = (first - vi / 2) ** 2 + (second + vi / 2) ** 2
    return headroom - math.sqrt(current)


def mos_load_signal(headroom, overdrive, bias, vi):
    """(7c), root that is zero at vi = 0 when the bracket is zero."""
    _require_finite(headroom=headroom, overdrive=overdrive, bias=bias, vi=vi)
    _require_positive("headroom", headroom, "a3")
    _require_positive("overdrive", overdrive, "a")

    # The discriminant is 2 a^2 + vi^2/2 on paper, but the bracket as written cancels badly for large a3.
    # A negative result is reported instead of being passed to sqrt.
    offset = headroom - bias
    bracket = bias**2 - 2 * headroom * bias + headroom**2 - 2 * overdrive**2
    discriminant = offset**2 - bracket + vi * vi / 2
    if discriminant < 0:
        raise HandInputError(
            f"no real solution of (7c) for headroom={headroom:g}, overdrive={overdrive:g}, "
            f"bias={bias:g}, vi={vi:g}"
        )
    return offset - math.sqrt(discriminant)


def mos_load_bias(vdd, vt):
    """(8a)."""
    _require_finite(vdd=vdd, vt=vt)
    overdrive = _balanced_overdrive_of(vdd, vt)
    return _headroom_of(vdd, vt) - math.sqrt(2) * overdrive


def mos_load_approximate_signal(overdrive, vi):
    """(8d)."""
    _require_finite(overdrive=overdrive, vi=vi)
    _require_positive("overdrive", overdrive, "a")
    return -vi * vi / (4 * math.sqrt(2) * overdrive)


def mos_load_input_margin(overdrive, vi):
    """4a/10 from (8e), positive inside the limit."""
    _require_finite(overdrive=overdrive, vi=vi)
    _require_positive("overdrive", overdrive, "a")
    return 4 * overdrive / 10 - abs(vi)


# COMPARISON

def gain_ratio(device_constant, load_resistance, vdd, vt):
    """Section III, gain coefficient of (6a) over that of (8d)."""
    _require_finite(device_constant=device_constant, load_resistance=load_resistance, vdd=vdd, vt=vt)
    _require_load(device_constant, load_resistance)
    _balanced_overdrive_of(vdd, vt)
    return device_constant * load_resistance * math.sqrt(2) * (vdd - 2 * vt)
