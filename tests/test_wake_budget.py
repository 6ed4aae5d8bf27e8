import math
from dataclasses import replace

import pytest

from outrig.hand import wake
from outrig.hand.wake import Condition, WakeError

# ss at 125 C, figures of the mismatch study rounded
HOT = Condition(name="ss, 125 C", gain=0.782, drop=0.993, per_vcm=-0.385, per_vm=2.96, vm=0.784, vcm=2.600,
                tau_out=103e-9)


def line(condition, quantity):
    return next(item for item in wake.lines(condition) if item.quantity.startswith(quantity))


def test_bands_by_hand():
    assert HOT.out_band == pytest.approx(0.01 * 0.782 * 0.09)
    assert HOT.current_band == pytest.approx(0.704e-3 / 0.993, rel=1e-3)
    assert HOT.vcm_band == pytest.approx(1.83e-3, rel=1e-2)
    assert HOT.vm_band == pytest.approx(0.704e-3 / 2.96, rel=1e-3)


def test_required_time_constant_fills_the_allotment():
    current = next(item for item in wake.lines(HOT) if item.quantity == "I_ref")
    assert current.name == "bias"
    assert current.count == pytest.approx(math.log(0.1 / HOT.current_band))
    assert current.tau == pytest.approx(1.5e-6 / current.count)
    assert current.time == pytest.approx(1.5e-6)


def test_start_at_its_band_needs_no_time_constant():
    line = wake.required("reference", "I_ref", "of I_ref", 0.1, 0.1)
    assert line.tau == math.inf
    assert line.count == 0.0 and line.time == 0.0


def test_output_line_by_hand():
    out = line(HOT, "OUT")
    assert out.start == pytest.approx(0.02 * 2.96)
    assert out.time == pytest.approx(103e-9 * math.log(0.02 * 2.96 / HOT.out_band))


def test_slew_current_by_hand():
    vcm = line(HOT, "VCM")
    settle = math.log(0.05 / HOT.vcm_band) / (2 * math.pi * 2e6)
    assert vcm.slew == pytest.approx(0.8e-6 - settle)
    assert wake.slew_current(HOT) == pytest.approx(5e-12 * (2.600 - 0.05) / vcm.slew + 100e-9)


# The farther rail sets the slew, whichever it is
@pytest.mark.parametrize("vcm, start", [(2.600, 2.600), (0.900, 2.400)])
def test_slew_from_the_farther_rail(vcm, start):
    condition = replace(HOT, vcm=vcm, vm=0.5)
    slew = line(condition, "VCM").slew
    assert wake.slew_current(condition) == pytest.approx(5e-12 * (start - 0.05) / slew + 100e-9)


def test_budget_holds_with_margin():
    assert wake.problems(HOT) == []
    assert wake.total(HOT) == pytest.approx(3.5e-6 + line(HOT, "OUT").time)


# OUT's line just inside and just past its 0.5 us
def test_output_line_just_past_its_allotment():
    count = line(HOT, "OUT").count
    inside = replace(HOT, tau_out=0.5e-6 / count * 0.999)
    past = replace(HOT, tau_out=0.5e-6 / count * 1.001)
    assert wake.problems(inside) == []
    found = wake.problems(past)
    assert len(found) == 2
    assert "OUT after VM's last step takes" in found[0] and "adds up to 4.000 us" in found[1]


def test_servo_that_cannot_settle_in_its_line_fails():
    narrow = replace(HOT, per_vcm=-1e6)
    with pytest.raises(WakeError, match="servo loop alone"):
        wake.lines(narrow)


@pytest.mark.parametrize("field, value", [("gain", 0.0), ("drop", -0.9), ("tau_out", math.nan),
                                          ("per_vm", 0.0), ("per_vcm", math.inf), ("vm", "0.7")])
def test_garbled_condition_fails(field, value):
    with pytest.raises(WakeError, match=field):
        replace(HOT, **{field: value})


def test_levels_out_of_order_fail():
    with pytest.raises(WakeError, match="do not lie in order"):
        replace(HOT, vcm=3.4)
