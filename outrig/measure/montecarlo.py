import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from outrig.measure.harm import MC_LIMIT_DBC
from outrig.measure.ngspice import finite_number

SAMPLES = 40
SEEDS = tuple(range(1, SAMPLES + 1))
SHARE = 0.9  # least share of samples at or below MC_LIMIT_DBC
LOG = "post.log"

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|nan|inf)$", re.IGNORECASE)


class MonteCarloError(ValueError):
    pass


@dataclass(frozen=True)
class Summary:
    samples: int
    passing: int  # samples with lin_dbc at or below MC_LIMIT_DBC
    share: float
    passes: bool
    worst_dbc: float
    worst_seed: int
    sigma_deff_mv: float | None  # ddof=1, None unless every sample squares
    mean_deff_mv: float | None
    squaring: int  # samples that carry deff_mv


# CHECKS

def real(seed, name, value):
    """value as a float, for a real finite number; bools and strings are garbled."""
    return finite_number(f"seed {seed}: {name}", value, MonteCarloError)


def cross_check(seed, figures, lin_dbc):
    """Raise where lin20_pass is given and is not the count that lin_dbc makes.

    A lin_dbc within round-off of the limit, read back from a log printed to six digits, can
    disagree with the bench's own lin20_pass. Such a sample raises rather than being counted
    either way.
    """
    if "lin20_pass" not in figures:
        return
    flag = real(seed, "lin20_pass", figures["lin20_pass"])
    if flag not in (0.0, 1.0):
        raise MonteCarloError(f"seed {seed}: lin20_pass is {flag:g}, not 0 or 1")
    if bool(flag) != (lin_dbc <= MC_LIMIT_DBC):
        raise MonteCarloError(
            f"seed {seed}: lin20_pass is {flag:g} but lin_dbc is {lin_dbc:.6g} dBc against a limit of {MC_LIMIT_DBC:g}")


def gathered(samples, seeds):
    """The samples by seed, with every seed of seeds given once and no other."""
    expected = set(seeds)
    if not expected:
        raise MonteCarloError("no seed is expected")
    by_seed = {}
    for seed, figures in samples:
        if seed in by_seed:
            raise MonteCarloError(f"seed {seed} is given twice")
        if seed not in expected:
            raise MonteCarloError(f"seed {seed} is not one of the {len(expected)} expected seeds")
        by_seed[seed] = figures
    missing = sorted(expected - set(by_seed))
    if missing:
        raise MonteCarloError(f"no sample for seeds {', '.join(str(seed) for seed in missing)}")
    return by_seed


# REDUCTION

def reduce(samples, seeds=SEEDS):
    by_seed = gathered(samples, seeds)

    lin_dbc = {}
    deff_mv = {}
    for seed in sorted(by_seed):
        figures = by_seed[seed]
        if "lin_dbc" not in figures:
            raise MonteCarloError(f"seed {seed}: the sample has no lin_dbc")
        lin_dbc[seed] = real(seed, "lin_dbc", figures["lin_dbc"])
        cross_check(seed, figures, lin_dbc[seed])
        if "deff_mv" in figures:
            deff_mv[seed] = real(seed, "deff_mv", figures["deff_mv"])

    # pass count
    count = len(lin_dbc)
    passing = sum(1 for value in lin_dbc.values() if value <= MC_LIMIT_DBC)
    least = Fraction(str(SHARE))
    passes = passing * least.denominator >= least.numerator * count

    # worst sample, lowest seed on a tie
    worst_seed = max(lin_dbc, key=lambda seed: (lin_dbc[seed], -seed))

    # offset spread
    sigma = mean = None
    if len(deff_mv) == count:
        values = np.array(list(deff_mv.values()))
        mean = float(np.mean(values))
        if count > 1:
            sigma = float(np.std(values, ddof=1))

    return Summary(
        samples=count,
        passing=passing,
        share=passing / count,
        passes=passes,
        worst_dbc=lin_dbc[worst_seed],
        worst_seed=worst_seed,
        sigma_deff_mv=sigma,
        mean_deff_mv=mean,
        squaring=len(deff_mv),
    )


# POST LOGS

def figures_from_log(text):
    """The figures of one post log, 'name = value' a line, as floats."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise MonteCarloError(f"line {number} is not 'name = number': {line.strip()!r}")
        name = match.group(1)
        if name in figures:
            raise MonteCarloError(f"line {number}: figure {name} is printed twice")
        figures[name] = float(match.group(2))
    if not figures:
        raise MonteCarloError("the log holds no figure")
    return figures


def read_folders(folders):
    """(seed, figures) of the post log in each run folder, in the order of folders."""
    pairs = []
    for seed, folder in folders.items():
        path = Path(folder) / LOG
        if not path.is_file():
            raise MonteCarloError(f"seed {seed}: no {LOG} at {path}")
        try:
            figures = figures_from_log(path.read_text())
        except MonteCarloError as error:
            raise MonteCarloError(f"seed {seed}: {path}: {error}") from None
        pairs.append((seed, figures))
    return pairs
