"""Functional-yield margin of a latch constraint from each sample's own pass boundary."""

import math

import numpy as np
from scipy.stats import nct, norm

# 99.9% functional yield, each fitted point taken at its upper 95% confidence bound
YIELD = 0.999
CONFIDENCE = 0.95


class MarginError(ValueError):
    pass


def boundaries_of(values, what):
    """Pass boundaries as a float array; an empty, short or garbled list fails with its name."""
    try:
        found = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MarginError(f"{what}: boundaries are not numbers: {error}") from None
    if found.ndim != 1 or found.size < 3:
        raise MarginError(f"{what}: {found.size} boundaries, at least three are needed")
    bad = np.flatnonzero(~np.isfinite(found))
    if bad.size:
        raise MarginError(f"{what}: {bad.size} of {found.size} boundaries are not finite, the first at index {bad[0]}")
    return found


def tolerance_factor(count, level=YIELD, confidence=CONFIDENCE):
    """k of the one-sided normal tolerance bound mean + k sigma, which covers the level's share of the
    population with the given confidence, from the non-central t distribution."""
    z = norm.ppf(level)
    return float(nct.ppf(confidence, count - 1, z * math.sqrt(count)) / math.sqrt(count))


def normal_bound(values):
    """The 99.9% point of a normal fit at its upper 95% confidence bound."""
    return float(values.mean() + tolerance_factor(values.size) * values.std(ddof=1))


def shifted_lognormal_bound(values):
    """The same bound for a log-normal fit to the boundaries less a shift.

    A boundary can be negative (a setup time where data may arrive after the edge), so where the least
    boundary is not positive the boundaries are shifted to start one sample standard deviation above zero."""
    shift = 0.0
    if values.min() <= 0:
        shift = values.min() - values.std(ddof=1)
        if shift == values.min():
            raise MarginError("boundaries are all equal and not positive, so no log-normal fits them")
    logs = np.log(values - shift)
    return float(math.exp(logs.mean() + tolerance_factor(values.size) * logs.std(ddof=1)) + shift)


def margin(values, what="boundaries"):
    """The written constraint: the largest of the counted boundary and the normal and shifted log-normal
    99.9% points at their upper 95% confidence bounds, with the three figures."""
    values = boundaries_of(values, what)
    counted = float(values.max())
    normal = normal_bound(values)
    lognormal = shifted_lognormal_bound(values)
    figures = {"counted": counted, "normal": normal, "lognormal": lognormal}
    rule = max(figures, key=lambda name: (figures[name], name))
    return {"margin": figures[rule], "rule": rule, **figures, "samples": int(values.size),
            "counting_limit": counting_limit(values.size)}


def counting_limit(count, confidence=CONFIDENCE):
    """The functional yield that zero failures in count samples show at the confidence, (1 - c)^(1/n).
    200 samples show 98.5%, so counting alone cannot show 99.9%."""
    return float((1 - confidence) ** (1 / count))
