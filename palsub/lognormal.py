"""Log-normal fit of one measured quantity, equations 1 to 3 of the power-yield paper."""

import math

import numpy as np
from scipy.stats import norm


def lognormal_parameters(mean, sigma):
    """Equation 1: (mu_ln, sigma_ln) of ln(x) from the mean P_o and standard deviation sigma of x."""
    if not (math.isfinite(mean) and mean > 0):
        raise ValueError(f"mean must be finite and positive, got {mean}")
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"sigma must be finite and not negative, got {sigma}")
    mu_ln, sigma_ln = equation_one(mean, sigma)
    return float(mu_ln), float(sigma_ln)


def equation_one(mean, sigma):
    """Equation 1 on numbers or arrays that were checked already."""
    spread = 1.0 + sigma**2 / mean**2
    return np.log(mean / np.sqrt(spread)), np.sqrt(np.log(spread))


def geometric_parameters(mu_ln, sigma_ln):
    """Equation 2: geometric mean mu_g and geometric standard deviation sigma_g, of numbers or arrays."""
    return np.exp(mu_ln), np.exp(sigma_ln)


def early_value(mu_g, sigma_g, n):
    """Equation 3: P'_o = mu_g / sigma_g**n, the value that the yield of level n stays above."""
    return mu_g / sigma_g**n


def upper_quantile(mu_g, sigma_g, n):
    """Upper quantile mu_g * sigma_g**n, the value that the yield of level n stays below."""
    return mu_g * sigma_g**n


def yield_from_level(n):
    """Yield of level n, the standard normal CDF at n (n = 3 gives 0.99865)."""
    return float(norm.cdf(n))


def level_from_yield(y):
    """Level n of a yield y in (0, 1), the inverse standard normal CDF."""
    if not 0.0 < y < 1.0:
        raise ValueError(f"yield must lie strictly between 0 and 1, got {y}")
    return float(norm.ppf(y))


def check_samples(samples):
    """Measured values as a 1-D float array, or ValueError naming what is wrong with them."""
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"samples are not numbers: {error}") from error

    if values.ndim != 1:
        raise ValueError(f"samples must be a 1-D list, got shape {values.shape}")
    if values.size == 0:
        raise ValueError("samples are empty")
    if values.size == 1:
        raise ValueError("one sample has no standard deviation, at least two are needed")

    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise ValueError(f"{bad.size} of {values.size} samples are not finite, "
                         f"the first is {values[bad[0]]} at index {bad[0]}")
    bad = np.flatnonzero(values <= 0)
    if bad.size:
        raise ValueError(f"{bad.size} of {values.size} samples are not positive, "
                         f"the first is {values[bad[0]]} at index {bad[0]}")
    return values


def fit(samples, n):
    """Log-normal fit of 1-D measured values at level n, with sigma taken at ddof=1."""
    values = check_samples(samples)

    # Sample statistics
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))

    # Equations 1 and 2
    mu_ln, sigma_ln = lognormal_parameters(mean, sigma)
    mu_g, sigma_g = geometric_parameters(mu_ln, sigma_ln)

    return {
        "samples": int(values.size),
        "mean": mean,
        "sigma": sigma,
        "mu_ln": mu_ln,
        "sigma_ln": sigma_ln,
        "mu_g": float(mu_g),
        "sigma_g": float(sigma_g),
        "upper": float(upper_quantile(mu_g, sigma_g, n)),
        "early": float(early_value(mu_g, sigma_g, n)),
    }


def quantiles(values, n, kind):
    """Upper or early level-n value of each row of a 2-D array of samples, by equations 1 to 3.

    The bootstrap of the check-point gate refits thousands of sample lists at once through this."""
    values = np.atleast_2d(values)
    mu_ln, sigma_ln = equation_one(values.mean(axis=1), values.std(axis=1, ddof=1))
    mu_g, sigma_g = geometric_parameters(mu_ln, sigma_ln)
    if kind == "upper":
        return upper_quantile(mu_g, sigma_g, n)
    if kind == "early":
        return early_value(mu_g, sigma_g, n)
    raise ValueError(f"kind must be upper or early, got {kind!r}")
