import re
import tomllib
from pathlib import Path

from outrig.hand.sizing import replace_block
from outrig.measure.ngspice import NgspiceError, kit_file

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/squarer.limits.toml"
TEMPERATURES = (-40, 27, 125)
LEVELS = {"res": {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")},
          "cap": {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}}
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class StudyError(RuntimeError):
    pass


def corners(limits=LIMITS):
    """The specification's corners by name: process and the res and cap corner names."""
    try:
        table = tomllib.loads(Path(limits).read_text())
        found = {corner["name"]: (corner["process"], corner.get("res"), corner.get("cap"))
                 for corner in table["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"cannot read the corners of {limits}: {error}") from None
    for name, (_, res, cap) in found.items():
        if res not in LEVELS["res"] or cap not in LEVELS["cap"]:
            raise StudyError(f"corner {name}: res {res!r} and cap {cap!r} are not kit corners")
    return found


# Each process with the opposite res and cap corner (Outrig architecture, section Specification)
CROSSINGS = {"ss_rlow": ("ss", "low", "low"), "ff_rhigh": ("ff", "high", "high")}


def points(limits=LIMITS):
    """Every corner at every temperature of the binding rows, corner first."""
    return [(name, temperature) for name in corners(limits) for temperature in TEMPERATURES]


def crossing_points():
    """Every crossing at every temperature of the binding rows."""
    return [(name, temperature) for name in CROSSINGS for temperature in TEMPERATURES]


def header(corner, temperature, limits=LIMITS, seed=None):
    """The model lines that signoff writes for a corner of the specification, or for a crossing, without
    mismatch, or with the mismatch of signoff's sample seed."""
    table = {**corners(limits), **CROSSINGS}
    if corner not in table:
        raise StudyError(f"no corner {corner!r} in {limits} and no crossing of that name")
    process, res, cap = table[corner]
    res_parameters, res_rescap = LEVELS["res"][res]
    cap_parameters, cap_rescap = LEVELS["cap"][cap]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res_parameters}.spice",
             f"continuous/parameters_cap_{cap_parameters}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in MODELS]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res_rescap}__cap_{cap_rescap}.spice",
              f"rescap/res_{res_rescap}__cap_{cap_rescap}__lin.spice"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise StudyError(f"a sample seed is a whole number of 1 or more, not {seed!r}")
    switches = (("MC_MM_SWITCH", 0 if seed is None else 1), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                ("process_mc_factor", 1), ("mismatch_factor", 1))
    lines = [f".param {name}={value}" for name, value in switches]
    try:
        lines += [f".include {kit_file('combined/' + name)}" for name in files]
    except NgspiceError as error:
        raise StudyError(str(error)) from None
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {temperature}")
    return lines


def study_deck(bench, corner, temperature, cells=(), params=None, substitute=None, seed=None):
    """A bench with the corner's models, the study cells and parameters; substitute maps a cell that
    the bench instantiates to the study cell that stands in for it, and seed draws signoff's mismatch
    sample of that number."""
    bench = Path(bench)
    title, _, body = bench.read_text().partition("\n")
    for cell, stand_in in (substitute or {}).items():
        pattern = re.compile(rf"^(x\S*\s.*\s){re.escape(cell)}(\s*)$", re.IGNORECASE | re.MULTILINE)
        body, count = pattern.subn(rf"\g<1>{stand_in}\g<2>", body)
        if count == 0:
            raise StudyError(f"{bench.name} instantiates no {cell}")
    lines = [f"{title} ({corner}, {temperature} C, study)"]
    lines += header(corner, temperature, seed=seed)
    lines += [f".param {name}={value}" for name, value in {"vdd": 3.3, **(params or {})}.items()]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    return "\n".join(lines) + "\n" + body


def publish(block, doc, begin, end, write):
    """Print a study's block and, with write, put it between its markers in the study note."""
    if write:
        doc.write_text(replace_block(doc.read_text(), block, begin, end))
    print(block, end="")
