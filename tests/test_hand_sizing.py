import copy
import dataclasses
import math
from types import SimpleNamespace

import pytest

from outrig.hand import fit, sizing
from outrig.hand.devices import Resistor, Stack
from outrig.hand.sizing import CoreState, Design, SizingError
from outrig.kit import MODELS, MOS


@pytest.fixture(scope="module")
def devices():
    return sizing.Devices(fit.load())


@pytest.fixture(scope="module")
def result(devices):
    return sizing.size(devices)


# BALANCE POINT

def test_m4_carries_m5_current(result):
    for state in result.quiescent:
        assert state.m4 == pytest.approx(state.m5, rel=1e-9)


def test_stage_one_equations(devices, result):
    design = result.design
    state, other = result.quiescent
    assert other == state
    assert state.vin == result.vcm
    assert state.overdrive5 == pytest.approx(design.overdrive, abs=1e-12)
    assert state.n2 == pytest.approx(devices.threshold_zero + design.overdrive, abs=1e-12)

    # M2, M1 and M3 carry one current
    current = devices.nmos_constant(0.0) * design.overdrive**2
    assert state.stage == pytest.approx(current, rel=1e-9)
    m1_overdrive = result.vcm - state.n2 - devices.nmos_threshold(state.n2)
    assert devices.nmos_constant(state.n2) * m1_overdrive**2 == pytest.approx(current, rel=1e-9)
    m3_overdrive = design.vdd - state.n1 - devices.pmos_threshold
    assert devices.pmos_constant * m3_overdrive**2 == pytest.approx(current, rel=1e-9)

    # M4 on VM against M5
    m4_overdrive = state.n1 - result.vm - devices.nmos_threshold(result.vm)
    assert devices.nmos_constant(result.vm) * m4_overdrive**2 == pytest.approx(current, rel=1e-9)


def test_gain_near_design(result):
    assert result.gain_small == pytest.approx(result.design.gain, rel=5e-3)
    assert result.gain_fit == pytest.approx(result.design.gain, rel=5e-3)


def test_margins_positive(result):
    worst = sizing.margins(result)
    assert worst.keys() == {"M1", "M4", "M5"}
    assert all(value > 0 for value in worst.values())


# GENERATED FILES

def test_doc_block_is_generated(result):
    text = sizing.DOC.read_text()
    assert sizing.replace_block(text, sizing.tables(result)) == text


def test_netlist_is_generated(result):
    assert sizing.NETLIST.read_text() == sizing.netlist(result)


# BAD DESIGN

@pytest.mark.parametrize("name, value", [
    ("overdrive", 0.0), ("overdrive", -0.1), ("overdrive", math.nan), ("gain", 0.0), ("gain", math.inf),
    ("vdd", -3.3), ("full_scale_input", 0.0), ("length_step", math.nan),
])
def test_bad_design(devices, name, value):
    with pytest.raises(SizingError, match=rf"^{name}:"):
        sizing.size(devices, Design(**{name: value}))


@pytest.mark.parametrize("units", [0, -1])
def test_bad_resistor_units(devices, units):
    with pytest.raises(SizingError, match="^resistor_units:"):
        sizing.size(devices, Design(resistor_units=units))


def test_gain_below_resistor(devices):
    with pytest.raises(SizingError, match="gain"):
        sizing.size(devices, Design(gain=0.001))


def overdrive_limit(devices, vdd=3.3):
    """Overdrive at which n1 meets n2, from M2 = M3 in current."""
    ratio = math.sqrt(devices.nmos_constant(0.0) / devices.pmos_constant)
    return (vdd - devices.pmos_threshold - devices.threshold_zero) / (1 + ratio)


def test_overdrive_just_past_stage_one(devices):
    with pytest.raises(SizingError, match="^overdrive: stage 1 does not fit"):
        sizing.size(devices, Design(overdrive=overdrive_limit(devices) * (1 + 1e-6)))


def test_overdrive_just_inside_stage_one(devices):
    result = sizing.solve(devices, Design(overdrive=overdrive_limit(devices) * (1 - 1e-6)))
    assert 0 < result.vm < 1e-3

    # stage 1 fits, but M1 has no room left at full scale
    with pytest.raises(SizingError, match="^overdrive: M1 leaves saturation"):
        sizing.check(result)


def worst_margin(devices, overdrive):
    return min(sizing.margins(sizing.solve(devices, Design(overdrive=overdrive))).values())


def test_saturation_limit(devices):
    low, high = 0.30, overdrive_limit(devices) * 0.999
    assert worst_margin(devices, low) > 0 > worst_margin(devices, high)
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if worst_margin(devices, middle) > 0 else (low, middle)

    sizing.check(sizing.solve(devices, Design(overdrive=low)))
    with pytest.raises(SizingError, match="leaves saturation"):
        sizing.check(sizing.solve(devices, Design(overdrive=high)))


def lowest_overdrive(devices, overdrive):
    _, first, second = sizing.solve(devices, Design(overdrive=overdrive)).full
    return min(first.overdrive4, first.overdrive5, second.overdrive4, second.overdrive5)


def test_cut_off_limit(devices):
    # M5 of core B cuts off with stage 1, whose hand overdrive stops at zero, so the edge is <= 0
    low, high = 0.05, 0.35
    assert lowest_overdrive(devices, low) <= 0 < lowest_overdrive(devices, high)
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if lowest_overdrive(devices, middle) <= 0 else (low, middle)

    sizing.check(sizing.solve(devices, Design(overdrive=high)))
    with pytest.raises(SizingError, match="cuts off at vi"):
        sizing.check(sizing.solve(devices, Design(overdrive=low)))


@pytest.mark.parametrize("above, passes", [(-1e-6, False), (1e-6, True)])
def test_balance_vm_headroom(devices, above, passes):
    current = 2.5e-6
    n1 = devices.threshold_zero + math.sqrt(current / devices.nmos_constant(0.0)) + above
    if passes:
        assert 0 < sizing.balance_vm(devices, n1, current) < 1e-5
    else:
        with pytest.raises(SizingError, match="^overdrive: M4 cannot carry"):
            sizing.balance_vm(devices, n1, current)


# GATE AREA

AREAS = {
    99.5: dict(width=1, length=99.5, series=1, columns=1),
    100.0: dict(width=5, length=5, series=2, columns=2),
    300.0: dict(width=5, length=5, series=4, columns=3),
    300.5: dict(width=1, length=300.5, series=1, columns=1),
}


@pytest.mark.parametrize("area, passes", [(99.5, False), (100.0, True), (300.0, True), (300.5, False)])
@pytest.mark.parametrize("role", ["nmos", "pmos"])
def test_area_limits(devices, role, area, passes):
    changed = copy.copy(devices)
    stack = dataclasses.replace(getattr(devices, role), **AREAS[area])
    assert stack.area == area
    setattr(changed, role, stack)
    if passes:
        sizing.check_areas(changed)
    else:
        name = "nMOS" if role == "nmos" else "pMOS"
        with pytest.raises(SizingError, match=rf"^area: {name} .* at {area:g} um2"):
            sizing.check_areas(changed)


def test_area_checked_by_size(devices):
    changed = copy.copy(devices)
    changed.pmos = dataclasses.replace(devices.pmos, **AREAS[300.5])
    with pytest.raises(SizingError, match="^area: pMOS"):
        sizing.size(changed)


# WORST CORE

def state(n1, n2, overdrive1, overdrive4, overdrive5):
    return CoreState(vin=2.5, stage=2.5e-6, n1=n1, n2=n2, m4=3e-6, m5=3e-6,
                     overdrive1=overdrive1, overdrive4=overdrive4, overdrive5=overdrive5)


# One core is worse for M1 and the other for M4 and M5, and both orders are given
WORSE_M1 = state(n1=2.0, n2=1.1, overdrive1=0.7, overdrive4=0.15, overdrive5=0.45)
WORSE_OUTPUT = state(n1=2.0, n2=1.0, overdrive1=0.2, overdrive4=0.40, overdrive5=0.60)


@pytest.mark.parametrize("first, second", [(WORSE_M1, WORSE_OUTPUT), (WORSE_OUTPUT, WORSE_M1)])
def test_margins_worst_core(first, second):
    fake = SimpleNamespace(full=(2.8, first, second), vm=0.7)
    worst = sizing.margins(fake)
    assert worst["M1"] == pytest.approx(0.9 - 0.7)
    assert worst["M4"] == pytest.approx(2.8 - 0.7 - 0.40)
    assert worst["M5"] == pytest.approx(2.8 - 0.60)


# DOCUMENT BLOCK

BEGIN, END = sizing.BEGIN, sizing.END


@pytest.mark.parametrize("text", [
    f"head\nold\n{END}\ntail\n",
    f"head\n{BEGIN}\nold\ntail\n",
    f"head\n{BEGIN}\n{BEGIN}\nold\n{END}\ntail\n",
    f"head\n{BEGIN}\nold\n{END}\n{END}\ntail\n",
    f"head\n{END}\nold\n{BEGIN}\ntail\n",
], ids=["no begin", "no end", "two begins", "two ends", "end first"])
def test_replace_block_markers(text):
    with pytest.raises(SizingError, match="exactly one"):
        sizing.replace_block(text, "new\n")


def test_replace_block():
    text = f"# Note\n\nhead\n{BEGIN}\nold\nlines\n{END}\ntail\n"
    assert sizing.replace_block(text, "new\n") == f"# Note\n\nhead\n{BEGIN}\nnew\n{END}\ntail\n"


def test_replace_block_other_markers():
    text = f"{BEGIN}\nsizing\n{END}\n<!-- a -->\nold\n<!-- b -->\n"
    replaced = sizing.replace_block(text, "new\n", "<!-- a -->", "<!-- b -->")
    assert replaced == f"{BEGIN}\nsizing\n{END}\n<!-- a -->\nnew\n<!-- b -->\n"


# DEVICES

MINIMUM = MOS[MODELS["nfet_g5v0d10v5"]]

@pytest.mark.parametrize("changes, message", [
    (dict(device="nokit_nfet"), "^device: unknown device 'nokit_nfet'"),
    (dict(length=MINIMUM.l_min - 0.01), "^width, length:"),
    (dict(width=MINIMUM.w_min - 0.01), "^width, length:"),
    (dict(width=0), "^width, length:"),
    (dict(series=0), "^series, columns:"),
    (dict(columns=0), "^series, columns:"),
], ids=["unknown device", "short unit", "narrow unit", "no width", "no series", "no columns"])
def test_stack_bad(changes, message):
    unit = dict(device="nfet_g5v0d10v5", width=5, length=5, series=3, columns=2)
    with pytest.raises(ValueError, match=message):
        Stack(**{**unit, **changes})


def test_stack_minimum_unit():
    assert Stack("nfet_g5v0d10v5", MINIMUM.w_min, MINIMUM.l_min, 1, 1).area == MINIMUM.w_min * MINIMUM.l_min


def test_stack_netlist():
    lines = Stack("nfet_g5v0d10v5", 5, 5, 2, 2).netlist("m5", "out", "n2", "vss", "vss")
    assert lines == [
        "xm5_c0u0 m5_c0s1 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5",
        "xm5_c0u1 out n2 m5_c0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5",
        "xm5_c1u0 m5_c1s1 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5",
        "xm5_c1u1 out n2 m5_c1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5",
    ]


@pytest.mark.parametrize("changes, message", [
    (dict(width=1.0), "^width: res_high_po comes in"),
    (dict(length=0), "^length, units:"),
    (dict(units=0), "^length, units:"),
], ids=["width not in kit", "no length", "no units"])
def test_resistor_bad(changes, message):
    with pytest.raises(ValueError, match=message):
        Resistor(**{**dict(width=1.41, length=45.72, units=4), **changes})


def test_resistor_netlist():
    resistor = Resistor(0.35, 10, 2)
    assert resistor.model == "sky130_fd_pr__res_high_po_0p35"
    assert resistor.netlist("rl", "top", "out", "vss") == [
        "xrl_u0 top rl_s1 vss sky130_fd_pr__res_high_po_0p35 l=10",
        "xrl_u1 rl_s1 out vss sky130_fd_pr__res_high_po_0p35 l=10",
    ]


# BAD ENTRIES OF THE FIT

def spoiled(change):
    data = copy.deepcopy(fit.load())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data["nmos"]["k"].__setitem__(0, "27.4u"),
    lambda data: data["nmos"]["body"].__setitem__("gamma", math.nan),
    lambda data: data["nmos"]["k"].__setitem__(0, 0.0),
    lambda data: data["pmos"].__setitem__("k", []),
    lambda data: data["res_high_po"].__setitem__("per_um", -230.0),
    lambda data: data["nmos"].__setitem__("device", "nokit_nfet"),
], ids=["text", "nan", "zero K", "no pMOS K", "negative resistance", "unknown device"])
def test_bad_fit_entry(change):
    with pytest.raises(fit.FitError, match="bad entry"):
        sizing.Devices(spoiled(change))
