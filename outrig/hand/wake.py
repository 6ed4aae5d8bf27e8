import math
from dataclasses import dataclass

LIMIT = 5e-6  # s, the wakeup row
MARGIN = 1e-6  # s, kept at ss -40 C and at ss 125 C
BAND = 0.01  # of full scale
FULL_SCALE_INPUT = 0.3  # V, vi on each input
VCM_LOAD = 5e-12  # F
VCM_LOAD_CURRENT = 100e-9  # A, sourced or sunk

# Lines of the wake-up budget and the time each is given (Outrig architecture, section Wake-up budget)
ALLOTTED = {"reference": 0.8e-6, "bias": 1.5e-6, "vcm": 0.8e-6, "vm": 0.4e-6, "out": 0.5e-6}

# Figures the bias block is held to. The start-up hands over to the reference loop at 10% of I_ref,
# the servo's output stage leaves slewing 50 mV from the final VCM and its loop closes at 2 MHz,
# and the follower keeps VM within 20 mV while its load steps as VCM lands.
HANDOVER = 0.1
SLEW_END = 0.05  # V
SERVO_TAU = 1 / (2 * math.pi * 2e6)  # s
VM_STEP = 0.02  # V


class WakeError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    gain: float  # k, V/V^2
    drop: float  # V, across R_L at vi = 0
    per_vcm: float  # V00 per V of VCM, common to both cores
    per_vm: float  # V00 per V of VM
    vm: float  # V
    vcm: float  # V
    tau_out: float  # s, R_L with the load on OUT
    vdd: float = 3.3

    def __post_init__(self):
        for name in ("gain", "drop", "vm", "vcm", "tau_out", "vdd"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise WakeError(f"{self.name}: {name} must be a positive finite number, got {value!r}")
        for name in ("per_vcm", "per_vm"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value != 0):
                raise WakeError(f"{self.name}: {name} must be a finite number other than 0, got {value!r}")
        if self.vcm >= self.vdd or self.vm >= self.vcm:
            raise WakeError(f"{self.name}: VM {self.vm:g} V and VCM {self.vcm:g} V do not lie in order below "
                            f"VDD {self.vdd:g} V")

    @property
    def out_band(self):
        """V, 1% of full scale, k times the square of the full-scale input."""
        return BAND * self.gain * FULL_SCALE_INPUT**2

    @property
    def current_band(self):
        """Share of every bias current that moves V00 by out_band, R_L carrying the whole quiescent current."""
        return self.out_band / self.drop

    @property
    def vm_band(self):
        return self.out_band / abs(self.per_vm)

    @property
    def vcm_band(self):
        return self.out_band / abs(self.per_vcm)


@dataclass(frozen=True)
class Line:
    name: str
    quantity: str
    unit: str  # of band and start
    band: float
    start: float
    tau: float  # s
    allotted: float  # s
    slew: float = 0.0  # s
    given: bool = False  # tau is a figure of the drawn circuit, not a requirement

    @property
    def count(self):
        """Time constants from the start error down to the band."""
        return max(math.log(self.start / self.band), 0.0)

    @property
    def time(self):
        # a line that starts inside its band takes no time, even with an unbounded time constant
        if self.count == 0:
            return self.slew
        return self.slew + self.count * self.tau


def required(name, quantity, unit, band, start):
    """A line whose time constant is the largest that settles from start to band in the time allotted."""
    allotted = ALLOTTED[name]
    count = math.log(start / band)
    if count <= 0:
        return Line(name, quantity, unit, band, start, math.inf, allotted)
    return Line(name, quantity, unit, band, start, allotted / count, allotted)


def lines(condition):
    """Every line of the budget at one condition, in the order of wake-up."""
    reference = required("reference", "I_ref from zero to the start-up's handover", "of I_ref", HANDOVER, 1.0)
    current = required("bias", "I_ref", "of I_ref", condition.current_band, HANDOVER)
    vm = required("bias", "VM from the rail it is held at in PD", "V", condition.vm_band, condition.vm)

    # VCM slews from the farther rail, then the servo loop settles the rest
    start = max(condition.vcm, condition.vdd - condition.vcm)
    settle = math.log(SLEW_END / condition.vcm_band) * SERVO_TAU
    vcm = Line("vcm", "VCM from the farther rail", "V", condition.vcm_band, SLEW_END, SERVO_TAU,
               ALLOTTED["vcm"], slew=ALLOTTED["vcm"] - settle, given=True)
    if vcm.slew <= 0:
        raise WakeError(f"{condition.name}: the servo loop alone takes {settle * 1e6:.2f} us of the "
                        f"{ALLOTTED['vcm'] * 1e6:g} us given to VCM")

    recovery = required("vm", "VM after VCM lands", "V", condition.vm_band, VM_STEP)
    out = Line("out", "OUT after VM's last step", "V", condition.out_band, VM_STEP * abs(condition.per_vm),
               condition.tau_out, ALLOTTED["out"], given=True)
    return [reference, current, vm, vcm, recovery, out]


def slew_current(condition):
    """A, the largest current of the servo's output stage, slewing the VCM load from the farther rail."""
    vcm = next(line for line in lines(condition) if line.name == "vcm")
    start = max(condition.vcm, condition.vdd - condition.vcm)
    return VCM_LOAD * (start - SLEW_END) / vcm.slew + VCM_LOAD_CURRENT


def total(condition):
    """s, the sum of the lines; lines given the same allotment run together and count once."""
    times = {}
    for line in lines(condition):
        times[line.name] = max(times.get(line.name, 0.0), line.time)
    return sum(times.values())


def problems(condition):
    """Lines that overrun their allotment, and a total that leaves less than MARGIN to LIMIT."""
    found = [f"{condition.name}: {line.quantity} takes {line.time * 1e6:.3f} us of its {line.allotted * 1e6:g} us"
             for line in lines(condition) if line.time > line.allotted * (1 + 1e-9)]
    whole = total(condition)
    if whole > LIMIT - MARGIN + 1e-15:
        found.append(f"{condition.name}: the budget adds up to {whole * 1e6:.3f} us, leaving less than "
                     f"{MARGIN * 1e6:g} us to the {LIMIT * 1e6:g} us limit")
    return found
