"""Functional-yield margin of a latch constraint from each sample's own pass boundary."""

import math

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.stats import chi2, nct, norm

# 99.9% functional yield, each fitted point taken at its upper 95% confidence bound
YIELD = 0.999
CONFIDENCE = 0.95

# The three-parameter log-normal is taken where twice its log-likelihood gain over the normal passes the
# 95% point of chi-square with one degree of freedom, the one parameter it adds
LIKELIHOOD_RATIO = float(chi2.ppf(CONFIDENCE, 1))

# Shift search: distance of the shift below the least boundary in sample standard deviations, 20 points a
# decade. The log-likelihood rises without bound as the shift reaches the least boundary, so only a maximum
# inside the range counts.
SHIFT_DISTANCES = np.geomspace(1e-4, 1e4, 161)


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


def normal_likelihood(values):
    """Log-likelihood of the maximum-likelihood normal."""
    return float(-values.size * (math.log(values.std()) + 0.5 * (1 + math.log(2 * math.pi))))


def shifted_likelihood(values, shift):
    """Profile log-likelihood of a log-normal of the boundaries less shift, at its best mu and sigma."""
    logs = np.log(values - shift)
    return float(-logs.sum() - values.size * (math.log(logs.std()) + 0.5 * (1 + math.log(2 * math.pi))))


def shifted_fit(values):
    """Maximum-likelihood three-parameter log-normal: shift, mu and sigma of ln(boundary - shift) and its
    log-likelihood, or None where the profile has no maximum inside the search range.

    The shift is measured from the least boundary in sample standard deviations, so the fit moves with
    the boundaries and does not depend on where zero lies."""
    if np.ptp(values) == 0:
        return None
    spread = values.std(ddof=1)
    least = values.min()
    logs = np.log(values[None, :] - (least - SHIFT_DISTANCES[:, None] * spread))
    profile = -logs.sum(axis=1) - values.size * (np.log(logs.std(axis=1)) + 0.5 * (1 + math.log(2 * math.pi)))
    inside = [index for index in range(1, len(profile) - 1)
              if profile[index] >= profile[index - 1] and profile[index] > profile[index + 1]]
    if not inside:
        return None
    best = None
    for index in inside:
        found = minimize_scalar(lambda log_distance: -shifted_likelihood(values, least - math.exp(log_distance) * spread),
                                bounds=(math.log(SHIFT_DISTANCES[index - 1]), math.log(SHIFT_DISTANCES[index + 1])),
                                method="bounded", options={"xatol": 1e-9})
        if best is None or -found.fun > best[1]:
            best = (least - math.exp(found.x) * spread, float(-found.fun))
    shift, likelihood = best
    logs = np.log(values - shift)
    return {"shift": float(shift), "mu": float(logs.mean()), "sigma": float(logs.std(ddof=1)),
            "likelihood": likelihood}


def shifted_bound(values, fit):
    """The 99.9% point of a three-parameter log-normal fit at the upper 95% confidence bound of its log
    mean and spread. The bound holds the fitted shift fixed."""
    return float(fit["shift"] + math.exp(fit["mu"] + tolerance_factor(values.size) * fit["sigma"]))


def margin(values, what="boundaries"):
    """The written constraint: the larger of the counted boundary and the 99.9% point of the fitted
    boundary distribution at its upper 95% confidence bound, with the figures behind it."""
    values = boundaries_of(values, what)
    counted = float(values.max())
    normal = normal_bound(values)
    fit = shifted_fit(values)
    ratio = 2 * (fit["likelihood"] - normal_likelihood(values)) if fit else None
    shifted = shifted_bound(values, fit) if fit else None
    fitted, distribution = (shifted, "lognormal") if ratio is not None and ratio > LIKELIHOOD_RATIO \
        else (normal, "normal")
    rule = "counted" if counted > fitted else distribution
    return {"margin": max(counted, fitted), "rule": rule, "distribution": distribution, "counted": counted,
            "normal": normal, "lognormal": shifted, "likelihood_ratio": ratio,
            "lognormal_shift": fit["shift"] if fit else None, "samples": int(values.size),
            "counting_limit": counting_limit(values.size)}


def counting_limit(count, confidence=CONFIDENCE):
    """The functional yield that zero failures in count samples show at the confidence, (1 - c)^(1/n).
    200 samples show 98.5%, so counting alone cannot show 99.9%."""
    return float((1 - confidence) ** (1 / count))
