from dataclasses import dataclass

from outrig.hand import reference
from outrig.hand.reference import Part
from outrig.hand.sizing import PULL_DOWN as CORE_PULL_DOWN
from outrig.hand.sizing import SWITCH as CORE_SWITCH

CELL = "outrig_bias"
PORTS = ("VDD", "VSS", "PD", "VCM", "VM", "OUTREF")

# SIZES
SWITCH = (CORE_SWITCH.width, CORE_SWITCH.length)  # one unit of the main cores' switch, for half their current
PULL_DOWN = (CORE_PULL_DOWN.width, CORE_PULL_DOWN.length)
VCM_HOLD = (0.42, 8.0)     # um, weak hold of VCM at VSS in PD
SERVO_OUTPUT_UNITS = 4     # mirror units on VCM for each unit of the replica's drain mirrors
SHUNT_COLUMNS = {"main": 2, "replica": 1}  # columns of M4 units in a follower's shunt
SHUNT_EXTRA_UNITS = {"main": 0, "replica": 1}  # M4 units a shunt column holds beyond M4's own series count
MIM = {"VM": 32.0, "VMS": 17.0, "VMO": 17.0, "VCM": 38.0, "follower drain": 8.0}  # um, side of a square MiM


class BiasDesignError(ValueError):
    pass


@dataclass(frozen=True)
class Follower:
    prefix: str
    output: str       # net of the VM it makes
    source_pin: str   # reference output that feeds the follower's drain
    sink_pin: str     # reference output that biases the n1 replica
    shunt: str        # key of SHUNT_COLUMNS
    feeds: str


FOLLOWERS = (
    Follower("FM", "VM", "IVM_P", "IVM_N", "main", "main pair"),
    Follower("FS", "VMS", "IVMS_P", "IVMS_N", "replica", "servo replica"),
    Follower("FO", "VMO", "IVMO_P", "IVMO_N", "replica", "OUTREF replica"),
)
CASCODE_BIAS = {"ISRV_P": "sa_vbn", "ISRV_N": "sa_vbp"}  # reference outputs that bias the servo's cascodes


def mos(name, kind, nets, size, count=1, series=1, role=""):
    return Part(name, kind, tuple(nets.split()), size[0], size[1], count, series, role)


def stack(name, kind, nets, unit, count, role):
    return Part(name, kind, tuple(nets.split()), unit.width, unit.length, count, unit.series, role)


def mim(name, nets, side, role):
    return Part(name, "cap", tuple(nets.split()), side, side, 1, 1, role)


def replica_columns(columns):
    """Columns of a half core: half of one main core's, and at least one."""
    if columns < 2 or columns % 2:
        raise BiasDesignError(f"a half core needs an even column count of two or more, not {columns}")
    return columns // 2


# PARTS

def follower_parts(follower, sizing):
    nmos, pmos = sizing.devices.nmos, sizing.devices.pmos
    p = follower.prefix
    n1, drain, source = f"{p.lower()}_n1", f"{p.lower()}_d", f"{p.lower()}_s3"
    what = f"{follower.feeds} VM follower"
    return (
        mos(f"{p}_SW", "pmos", f"{source} PD VDD VDD", SWITCH, role=f"{what}, series switch of the n1 replica"),
        stack(f"{p}_R", "pmos", f"{n1} {n1} {source} VDD", pmos, 1, f"{what}, n1 replica, a column of M3"),
        stack(f"{p}_F", "nmos", f"{drain} {n1} {follower.output} VSS", nmos, 1, f"{what}, follower, a column of M4"),
        Part(f"{p}_SH", "nmos", (follower.output, drain, "VSS", "VSS"), nmos.width, nmos.length,
             SHUNT_COLUMNS[follower.shunt], nmos.series + SHUNT_EXTRA_UNITS[follower.shunt],
             f"{what}, shunt"),
        mos(f"{p}_PN", "nmos", f"{n1} PD VSS VSS", PULL_DOWN, role=f"{what}, holds the n1 replica at VSS"),
        mos(f"{p}_PD", "nmos", f"{drain} PD VSS VSS", PULL_DOWN, role=f"{what}, holds the follower's drain at VSS"),
        mos(f"{p}_PV", "nmos", f"{follower.output} PD VSS VSS", PULL_DOWN, role=f"{what}, holds its VM at VSS"),
        mim(f"{p}_CV", f"{follower.output} VSS", MIM[follower.output], f"{what}, decoupling of its VM"),
        mim(f"{p}_CD", f"{drain} VSS", MIM["follower drain"], f"{what}, dominant pole of its loop"),
    )


def half_core_parts(prefix, vin, drain4, drain5, vm, sizing, what):
    nmos, pmos = sizing.devices.nmos, sizing.devices.pmos
    n_columns, p_columns = replica_columns(nmos.columns), replica_columns(pmos.columns)
    p = prefix.lower()
    n1, n2, source = f"{p}_n1", f"{p}_n2", f"{p}_s3"
    return (
        mos(f"{prefix}_SW", "pmos", f"{source} PD VDD VDD", SWITCH, role=f"{what}, series switch of M3"),
        stack(f"{prefix}_M3", "pmos", f"{n1} {n1} {source} VDD", pmos, p_columns, f"{what}, M3"),
        stack(f"{prefix}_M1", "nmos", f"{n1} {vin} {n2} VSS", nmos, n_columns, f"{what}, M1"),
        stack(f"{prefix}_M2", "nmos", f"{n2} {n2} VSS VSS", nmos, n_columns, f"{what}, M2"),
        stack(f"{prefix}_M4", "nmos", f"{drain4} {n1} {vm} VSS", nmos, n_columns, f"{what}, M4"),
        stack(f"{prefix}_M5", "nmos", f"{drain5} {n2} VSS VSS", nmos, n_columns, f"{what}, M5"),
        mos(f"{prefix}_P1", "nmos", f"{n1} PD VSS VSS", PULL_DOWN, role=f"{what}, holds n1 at VSS"),
        mos(f"{prefix}_P2", "nmos", f"{n2} PD VSS VSS", PULL_DOWN, role=f"{what}, holds n2 at VSS"),
    )


def servo_parts(sizing):
    """The replica's M4 and M5 currents, each mirrored onto VCM, push VCM toward their crossing.

    The M5 share is turned twice, and both of its mirrors are cascoded, so that each copy sees its
    diode's drain voltage. The M4 share's output sits at VCM, too close to VDD for a cascode, so its
    diode alone is cascoded down to the output's typical drop.
    """
    nmos, pmos = sizing.devices.nmos, sizing.devices.pmos
    p_unit, n_unit = (pmos.width, pmos.length), (nmos.width, nmos.length)
    units = SERVO_OUTPUT_UNITS
    what = "servo amplifier"
    return half_core_parts("SR", "VCM", "sr_d4", "sr_d5", "VMS", sizing, "servo replica") + (
        mos("SA_P4", "pmos", "sa_x4 sr_d4 VDD VDD", p_unit, role=f"{what}, diode on the replica's M4"),
        mos("SA_P4C", "pmos", "sr_d4 sa_vbp sa_x4 VDD", p_unit, role=f"{what}, cascode of the M4 diode"),
        mos("SA_P4O", "pmos", "VCM sr_d4 VDD VDD", p_unit, units, role=f"{what}, sources the M4 share into VCM"),
        mos("SA_P5", "pmos", "sa_x5 sr_d5 VDD VDD", p_unit, role=f"{what}, diode on the replica's M5"),
        mos("SA_P5C", "pmos", "sr_d5 sa_vbp sa_x5 VDD", p_unit, role=f"{what}, cascode of the M5 diode"),
        mos("SA_P5M", "pmos", "sa_y5 sr_d5 VDD VDD", p_unit, role=f"{what}, turns the M5 share down to VSS"),
        mos("SA_P5MC", "pmos", "sa_g5 sa_vbp sa_y5 VDD", p_unit, role=f"{what}, cascode of the turn"),
        mos("SA_N5", "nmos", "sa_x6 sa_g5 VSS VSS", n_unit, role=f"{what}, diode of the M5 share"),
        mos("SA_N5C", "nmos", "sa_g5 sa_vbn sa_x6 VSS", n_unit, role=f"{what}, cascode of the M5 share's diode"),
        mos("SA_N5O", "nmos", "sa_y6 sa_g5 VSS VSS", n_unit, units, role=f"{what}, sinks the M5 share from VCM"),
        mos("SA_N5OC", "nmos", "VCM sa_vbn sa_y6 VSS", n_unit, units, role=f"{what}, cascode of the sink"),
        mos("SA_PB", "pmos", "sa_vbp sa_vbp VDD VDD", reference.PU, role=f"{what}, bias of the pMOS cascodes"),
        mos("SA_NB", "nmos", "sa_vbn sa_vbn VSS VSS", reference.NU, role=f"{what}, bias of the nMOS cascodes"),
        mos("SA_HV", "nmos", "VCM PD VSS VSS", VCM_HOLD, role=f"{what}, holds VCM at VSS"),
        mim("SA_CV", "VCM VSS", MIM["VCM"], f"{what}, decoupling of VCM"),
    )


def outref_parts(sizing):
    resistor = sizing.resistor
    units = resistor.units * 4
    load = Part("OR_RL", "res", ("VDD", "OUTREF", "VSS"), resistor.width, resistor.length, 1, units,
                f"OUTREF replica, R_L for a quarter of the pair's output columns, {units} units")
    return half_core_parts("OR", "VCM", "OUTREF", "OUTREF", "VMO", sizing, "OUTREF replica") + (load,)


def parts(sizing):
    found = []
    for follower in FOLLOWERS:
        found += follower_parts(follower, sizing)
    found += servo_parts(sizing)
    found += outref_parts(sizing)
    return tuple(found)


def reference_nets():
    """Net of the bias block on each pin of outrig_ref."""
    nets = {"VDD": "VDD", "VSS": "VSS", "PD": "PD"}
    for follower in FOLLOWERS:
        nets[follower.source_pin] = f"{follower.prefix.lower()}_d"
        nets[follower.sink_pin] = f"{follower.prefix.lower()}_n1"
    nets.update(CASCODE_BIAS)
    missing = [pin for pin in reference.PORTS if pin not in nets]
    if missing:
        raise BiasDesignError(f"no net of the bias block on the reference's {', '.join(missing)}")
    return nets
