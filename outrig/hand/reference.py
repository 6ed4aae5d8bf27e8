import math
from dataclasses import dataclass

from outrig.kit import CAPACITOR, NFET, PFET, PNP, resistor_model

CELL = "outrig_ref"
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
RATIO = 8  # pnp units of the dV_BE branch to the single one
PNP_UNIT = PNP[3.4][0]
RESISTOR_WIDTH = 0.35  # um, of R2

# Levels at 1 uA, ss and -40 C, that set the loop (Design review of the plan, fourth round)
STACK_LEVELS = {"pnp_05v5 V_EB": 0.80, "nMOS 10/15 V_GS": 1.04, "pMOS 16/9 V_SG": 1.32}
VDD = 3.3


class ReferenceDesignError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    kind: str    # nmos, pmos, pnp, res, cap
    nets: tuple  # d g s b for a MOS unit chain, c b e for a pnp, ends and body for a resistor, plates for a cap
    width: float = 0.0
    length: float = 0.0
    count: int = 1     # columns in parallel
    series: int = 1    # units in series in each column
    role: str = ""

    @property
    def model(self):
        if self.kind == "res":
            return resistor_model(self.width)
        return {"nmos": NFET, "pmos": PFET, "pnp": PNP_UNIT, "cap": CAPACITOR}[self.kind]

    @property
    def units(self):
        return self.count * self.series


@dataclass(frozen=True)
class Output:
    pin: str
    polarity: str  # source: out of the pin from VDD, sink: into the pin to VSS
    feeds: str


# MIRROR UNITS
PU = (1.0, 8.0)   # pMOS unit W, L
NU = (1.0, 8.0)   # nMOS unit W, L
SWITCH = (0.42, 0.5)
SENSE = (0.42, 8.0)
WEAK = (0.42, 20.0)
SOURCE_UNITS = 2  # PU of each gate line in a source output
SINK_UNITS = 4    # NU on NREF in a sink output
OUTPUT_UA = 1.0   # design value of every output at tt and 27 C

OUTPUTS = (
    Output("IVM_P", "source", "main VM follower, drain of the follower device"),
    Output("IVM_N", "sink", "main VM follower, replica of n1"),
    Output("IVMS_P", "source", "servo replica's VM follower, drain of the follower device"),
    Output("IVMS_N", "sink", "servo replica's VM follower, replica of n1"),
    Output("IVMO_P", "source", "OUTREF replica's VM follower, drain of the follower device"),
    Output("IVMO_N", "sink", "OUTREF replica's VM follower, replica of n1"),
    Output("ISRV_P", "source", "servo amplifier, input stage"),
    Output("ISRV_N", "sink", "servo amplifier, class-AB output stage"),
)
PORTS = ("VDD", "VSS", "PD") + tuple(output.pin for output in OUTPUTS)


def mos(name, kind, nets, size, count=1, series=1, role=""):
    return Part(name, kind, tuple(nets.split()), size[0], size[1], count, series, role)


PARTS = (
    # PTAT core
    mos("MP1", "pmos", "g1a pgp VDD VDD", PU, 4, role="PTAT source, single pnp"),
    mos("MP2", "pmos", "g1b pgp VDD VDD", PU, 4, role="PTAT source, eight pnp units"),
    mos("MN1A", "nmos", "g1a g1a e1 VSS", (4.0, 4.0), role="level shift, gate of the V_BE/R follower"),
    mos("MN1B", "nmos", "g1b g1b eb VSS", (4.0, 4.0), role="level shift, balances MP2 with MP1"),
    Part("R1", "res", ("eb", "en", "VSS"), 1.41, 59.0, 1, 4, "dV_BE resistor"),
    Part("Q1", "pnp", ("VSS", "VSS", "e1"), 3.4, 3.4, 1, 1, "single pnp unit, centre of the array"),
    Part("Q8", "pnp", ("VSS", "VSS", "en"), 3.4, 3.4, RATIO, 1, "eight pnp units round it"),
    # Amplifier and second stage
    mos("MT1", "pmos", "t1 pgp VDD VDD", PU, role="amplifier tail"),
    mos("MA1", "pmos", "d1 e1 t1 t1", (10.0, 2.0), role="amplifier input, single pnp side"),
    mos("MA2", "pmos", "g6 eb t1 t1", (10.0, 2.0), role="amplifier input, eight-unit side"),
    mos("ML1", "nmos", "d1 d1 VSS VSS", NU, role="amplifier load, diode"),
    mos("ML2", "nmos", "g6 d1 VSS VSS", NU, role="amplifier load"),
    mos("M6", "nmos", "pgp g6 VSS VSS", NU, 4, role="second stage"),
    mos("MD", "pmos", "pgp pgp VDD VDD", PU, 4, role="diode of the PTAT gate line"),
    Part("CC", "cap", ("g6", "VSS"), 8.0, 8.0, role="compensation"),
    # V_BE/R
    mos("MN2", "nmos", "pgc g1a r2t VSS", (4.0, 4.0), role="V_BE/R follower"),
    Part("R2", "res", ("r2t", "VSS", "VSS"), RESISTOR_WIDTH, 86.5, 1, 8, "V_BE/R resistor"),
    mos("MDC", "pmos", "pgc pgc VDD VDD", PU, 4, role="diode of the V_BE/R gate line"),
    Part("CPC", "cap", ("pgc", "VDD"), 10.0, 10.0, role="decoupling of the V_BE/R gate line"),
    # Sum for the sink outputs
    mos("MSP", "pmos", "nref pgp VDD VDD", PU, role="PTAT share of the sum"),
    mos("MSC", "pmos", "nref pgc VDD VDD", PU, role="V_BE/R share of the sum"),
    mos("MNR", "nmos", "nref nref VSS VSS", NU, 2, role="diode of the sink gate line"),
    # Start-up
    mos("MSS", "pmos", "ns pgp VDD VDD", SENSE, role="PTAT sense"),
    mos("MSN", "nmos", "ns ns VSS VSS", SENSE, role="PTAT sense, diode"),
    mos("MSD", "nmos", "x ns VSS VSS", SENSE, 4, role="detector pull-down"),
    mos("MW", "pmos", "x ns pgp VDD", (0.42, 8.0), role="detector pull-up from the PTAT line"),
    mos("MWY", "pmos", "x r2t VDD VDD", WEAK, 1, 5, role="detector pull-up from VDD, weak"),
    mos("MSW", "pmos", "s0 PD VDD VDD", SWITCH, role="start-up supply switch"),
    mos("MSU", "nmos", "s0 x g6 VSS", WEAK, role="start-up device, lifts g6"),
    # Power-down
    mos("MIP", "pmos", "pdb PD VDD VDD", (1.0, 0.5), role="PD inverter"),
    mos("MIN", "nmos", "pdb PD VSS VSS", SWITCH, role="PD inverter"),
    mos("SPP", "pmos", "pgp pdb VDD VDD", SWITCH, role="holds the PTAT gate line at VDD"),
    mos("SPC", "pmos", "pgc pdb VDD VDD", SWITCH, role="holds the V_BE/R gate line at VDD"),
    mos("SG6", "nmos", "g6 PD VSS VSS", SWITCH, role="holds g6 at VSS"),
    mos("SGA", "nmos", "g1a PD VSS VSS", SWITCH, role="holds the V_BE/R follower's gate at VSS"),
    mos("SGB", "nmos", "g1b PD VSS VSS", SWITCH, role="holds g1b at VSS, as g1a"),
    mos("ST1", "nmos", "t1 PD VSS VSS", SWITCH, role="holds the amplifier tail at VSS"),
    mos("SNR", "nmos", "nref PD VSS VSS", SWITCH, role="holds the sink gate line at VSS"),
    mos("SNS", "nmos", "ns PD VSS VSS", SWITCH, role="holds the sense line at VSS"),
)


def output_parts(outputs=OUTPUTS):
    parts = []
    for output in outputs:
        name = f"MO_{output.pin}"
        if output.polarity == "source":
            parts.append(mos(f"{name}_P", "pmos", f"{output.pin} pgp VDD VDD", PU, SOURCE_UNITS,
                             role=f"{output.feeds}, PTAT share"))
            parts.append(mos(f"{name}_C", "pmos", f"{output.pin} pgc VDD VDD", PU, SOURCE_UNITS,
                             role=f"{output.feeds}, V_BE/R share"))
        elif output.polarity == "sink":
            parts.append(mos(name, "nmos", f"{output.pin} nref VSS VSS", NU, SINK_UNITS, role=output.feeds))
        else:
            raise ReferenceDesignError(f"{output.pin}: polarity {output.polarity!r} is neither source nor sink")
    return tuple(parts)


def all_parts():
    return PARTS + output_parts()


# HAND FIGURES

def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + KELVIN)


def ptat_current(temperature, r1):
    """V_T ln 8 / R1, in A."""
    if not r1 > 0:
        raise ReferenceDesignError(f"R1 must be above zero, not {r1!r}")
    return thermal_voltage(temperature) * math.log(RATIO) / r1


def vbe_current(vbe, r2):
    """V_BE / R2, in A."""
    if not r2 > 0 or not vbe > 0:
        raise ReferenceDesignError(f"V_BE and R2 must be above zero, not {vbe!r} and {r2!r}")
    return vbe / r2


def plain_stack_left(levels=STACK_LEVELS, vdd=VDD):
    """Supply left over by a plain stack of a pMOS mirror, an nMOS pair and the pnp units."""
    return vdd - sum(levels.values())


def output_current(ptat, vbe):
    """A source output's current from the PTAT and V_BE/R branch currents (MP1 and MDC carry four units)."""
    return SOURCE_UNITS * (ptat / 4 + vbe / 4)


def sink_current(ptat, vbe):
    """A sink output's current: the sum branch (one unit of each line) into MNR, mirrored 2:4."""
    return SINK_UNITS / 2 * (ptat / 4 + vbe / 4)


def sink_line_units(parts):
    """Units whose gates sit on the sink line nref: its diode and every sink output."""
    return sum(part.units for part in parts if part.kind == "nmos" and part.nets[1] == "nref")


def line_step(drop, overlap, line_capacitance, gm_over_id):
    """Share by which a drain's drop moves the current of every output on a shared gate line.

    The drop couples through the drain's overlap capacitance onto the line, and each output's current
    moves by its gm / I_D times the line's step.
    """
    for name, value in (("drop", drop), ("overlap", overlap), ("line_capacitance", line_capacitance),
                        ("gm_over_id", gm_over_id)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ReferenceDesignError(f"{name} must be a positive finite number, not {value!r}")
    return overlap * drop / line_capacitance * gm_over_id


def recovery_time(step, band, tau):
    """Time for a share step that decays with tau to fall inside band; 0 for a step inside it."""
    if not (step > 0 and band > 0 and tau > 0) or not all(map(math.isfinite, (step, band, tau))):
        raise ReferenceDesignError(f"step, band and tau must be positive finite numbers, not {step!r}, {band!r} "
                                   f"and {tau!r}")
    return tau * max(math.log(step / band), 0.0)
