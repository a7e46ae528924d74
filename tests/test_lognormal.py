"""Equations 1 to 3 against values worked out by hand."""

import math

import numpy as np
import pytest

from palsub import lognormal

# Hand values for P_o = 10 and sigma = 5, where 1 + sigma^2 / P_o^2 = 1.25
MEAN = 10.0
SIGMA = 5.0
SIGMA_LN = math.sqrt(math.log(1.25))
MU_LN = math.log(10.0 / math.sqrt(1.25))
MU_G = 10.0 / math.sqrt(1.25)
SIGMA_G = math.exp(math.sqrt(math.log(1.25)))

# Mean 10 and standard deviation 5 at ddof=1 (4.08 at ddof=0)
HAND_SAMPLES = [5.0, 10.0, 15.0]


def moment_standard_error(sigma_ln, count):
    """Delta-method standard error of sigma_ln from equation 1 on count log-normal draws."""
    # Equation 1 works through the sample variance, which carries the fourth moment of a heavy
    # tail. At sigma_ln 0.7 and 200 draws this gives 0.071, twice the maximum-likelihood 0.035.
    raw = [math.exp(k * k * sigma_ln**2 / 2) for k in range(5)]
    mean = raw[1]
    variance = raw[2] - mean**2
    third = raw[3] - 3 * mean * raw[2] + 2 * mean**3
    fourth = raw[4] - 4 * mean * raw[3] + 6 * mean**2 * raw[2] - 3 * mean**4
    spread = 1 + variance / mean**2
    by_mean = -variance / (mean**3 * sigma_ln * spread)
    by_variance = 1 / (2 * mean**2 * sigma_ln * spread)
    variance_of_estimate = (by_mean**2 * variance + 2 * by_mean * by_variance * third
                            + by_variance**2 * (fourth - variance**2)) / count
    return math.sqrt(variance_of_estimate)


def test_hand_values():
    assert SIGMA_LN == pytest.approx(0.472381, rel=1e-6)
    assert MU_LN == pytest.approx(2.191013, rel=1e-6)
    assert MU_G == pytest.approx(math.exp(MU_LN), rel=1e-12)


def test_equation_1():
    mu_ln, sigma_ln = lognormal.lognormal_parameters(MEAN, SIGMA)
    assert sigma_ln == pytest.approx(SIGMA_LN, rel=1e-12), f"sigma_ln {sigma_ln} against sqrt(ln(1.25)) = {SIGMA_LN}"
    assert mu_ln == pytest.approx(MU_LN, rel=1e-12), f"mu_ln {mu_ln} against ln(10/sqrt(1.25)) = {MU_LN}"


def test_equation_2():
    mu_g, sigma_g = lognormal.geometric_parameters(MU_LN, SIGMA_LN)
    assert mu_g == pytest.approx(MU_G, rel=1e-12), f"mu_g {mu_g} against 10/sqrt(1.25) = {MU_G}"
    assert sigma_g == pytest.approx(SIGMA_G, rel=1e-12), f"sigma_g {sigma_g} against exp(sigma_ln) = {SIGMA_G}"


@pytest.mark.parametrize("n, upper, early", [(3, 36.897932, 2.168143), (1, 14.344894, 5.576897)])
def test_upper_quantile_and_equation_3(n, upper, early):
    hand_upper = MU_G * math.exp(n * SIGMA_LN)
    hand_early = MU_G * math.exp(-n * SIGMA_LN)
    assert hand_upper == pytest.approx(upper, rel=1e-6)
    assert hand_early == pytest.approx(early, rel=1e-6)

    value = lognormal.upper_quantile(MU_G, SIGMA_G, n)
    assert value == pytest.approx(hand_upper, rel=1e-12), f"upper quantile at n = {n} is {value}, by hand {hand_upper}"
    value = lognormal.early_value(MU_G, SIGMA_G, n)
    assert value == pytest.approx(hand_early, rel=1e-12), f"early value at n = {n} is {value}, by hand {hand_early}"


def test_fit_of_hand_samples():
    fitted = lognormal.fit(HAND_SAMPLES, 3)
    expected = {"samples": 3, "mean": MEAN, "sigma": SIGMA, "mu_ln": MU_LN, "sigma_ln": SIGMA_LN,
                "mu_g": MU_G, "sigma_g": SIGMA_G,
                "upper": MU_G * math.exp(3 * SIGMA_LN), "early": MU_G * math.exp(-3 * SIGMA_LN)}
    for key, value in expected.items():
        assert fitted[key] == pytest.approx(value, rel=1e-12), f"{key} is {fitted[key]}, by hand {value}"


def test_sigma_in_equation_2_is_rejected():
    wrong = math.exp(SIGMA)
    assert wrong != pytest.approx(SIGMA_G, rel=1e-3), "the hand value cannot tell exp(sigma) from exp(sigma_ln)"

    fitted = lognormal.fit(HAND_SAMPLES, 3)
    assert fitted["sigma_g"] == pytest.approx(SIGMA_G, rel=1e-12), (
        f"sigma_g {fitted['sigma_g']} against exp(sigma_ln) = {SIGMA_G}, while exp(sigma) = {wrong}")


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("n", [3, 1])
def test_upper_mean_early_order(order, n):
    values = [0.8, 1.1, 1.7, 2.6, 4.0]
    if order == "descending":
        values = values[::-1]
    fitted = lognormal.fit(values, n)
    assert fitted["upper"] > fitted["mean"] > fitted["early"], (
        f"n = {n}: upper {fitted['upper']}, mean {fitted['mean']}, early {fitted['early']}")


def test_yield_and_level():
    assert lognormal.level_from_yield(0.99865) == pytest.approx(3.0, abs=1e-3)
    assert lognormal.yield_from_level(3) == pytest.approx(0.99865, abs=1e-5)
    assert lognormal.level_from_yield(lognormal.yield_from_level(1.5)) == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(ValueError, match="between 0 and 1"):
        lognormal.level_from_yield(1.0)


@pytest.mark.parametrize("sigma_ln", [0.1, 0.7])
def test_fit_recovers_sigma_ln(sigma_ln):
    rng = np.random.default_rng(1001)
    draws = rng.lognormal(mean=math.log(2.0), sigma=sigma_ln, size=200)
    fitted = lognormal.fit(draws, 3)
    error = moment_standard_error(sigma_ln, 200)
    assert fitted["samples"] == 200
    assert abs(fitted["sigma_ln"] - sigma_ln) < 3 * error, (
        f"sigma_ln {fitted['sigma_ln']} against {sigma_ln}, standard error {error}")


def test_slow_sample_is_kept():
    values = [1.0, 1.2, 0.9, 1.1, 50.0]
    fitted = lognormal.fit(values, 3)
    assert fitted["samples"] == 5
    assert fitted["mean"] == pytest.approx(np.mean(values), rel=1e-12)


@pytest.mark.parametrize("samples, problem", [
    ([], "empty"),
    ([1.0], "at least two"),
    ([1.0, float("nan"), 2.0], "not finite"),
    ([1.0, float("inf")], "not finite"),
    ([1.0, -2.0], "not positive"),
    ([1.0, 0.0], "not positive"),
    ([[1.0, 2.0], [3.0, 4.0]], "1-D"),
    (["fast", "slow"], "not numbers"),
])
def test_bad_samples_fail(samples, problem):
    with pytest.raises(ValueError, match=problem):
        lognormal.fit(samples, 3)


def test_equation_1_needs_positive_mean():
    with pytest.raises(ValueError, match="mean"):
        lognormal.lognormal_parameters(0.0, 1.0)
