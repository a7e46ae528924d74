"""The functional-yield margin of a constraint from per-sample pass boundaries."""

import math

import numpy as np
import pytest
from scipy.stats import lognorm, norm

from palsub import margin


def test_tolerance_factor_covers_its_share():
    # A second simulation: the bound of 200 normal samples lies above the population's 99.9% point in
    # about 95% of lists
    rng = np.random.default_rng(5)
    lists = rng.standard_normal((4000, 200))
    bounds = lists.mean(axis=1) + margin.tolerance_factor(200) * lists.std(axis=1, ddof=1)
    covered = np.mean(bounds > norm.ppf(0.999))
    assert 0.94 < covered < 0.96
    # Above z = 3.09 for a finite list, and nearer it for a longer one
    assert margin.tolerance_factor(200) > margin.tolerance_factor(2000) > norm.ppf(0.999)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_larger(order):
    # A lone slow sample far out makes the counted boundary the larger
    values = np.concatenate([np.linspace(1.0, 1.2, 49), [9.0]])[::order]
    found = margin.margin(values)
    assert found["rule"] == "counted" and found["margin"] == 9.0
    # A smooth list puts the fitted bound above the largest sample
    smooth = np.linspace(1.0, 1.2, 50)[::order]
    found = margin.margin(smooth)
    assert found["rule"] == found["distribution"] == "normal"
    assert found["margin"] == found["normal"] > 1.2


def test_normal_bound_by_hand():
    values = np.array([1.0, 2.0, 3.0, 4.0])
    k = margin.tolerance_factor(4)
    assert margin.normal_bound(values) == pytest.approx(2.5 + k * np.std(values, ddof=1))


def test_height_above_the_mean_does_not_depend_on_the_offset():
    # Normal boundaries at offsets of 0, 2, 4 and 10 standard deviations. The rule that took its shift from
    # the least boundary wrote a median 12.0 standard deviations above the mean at offset 0 and 5.3 at 10.
    rng = np.random.default_rng(11)
    lists = rng.standard_normal((400, 20))
    heights = {offset: np.array([margin.margin(values + offset)["margin"] - values.mean() - offset
                                 for values in lists]) for offset in (0, 2, 4, 10)}
    for offset in (2, 4, 10):
        assert np.max(np.abs(heights[offset] - heights[0])) < 1e-4
    # Near the normal bound at its upper 95% confidence bound, k = 4.32 for 20 samples
    assert margin.tolerance_factor(20) == pytest.approx(4.32, abs=0.005)
    assert 4.0 < np.median(heights[0]) < 4.6


def test_normal_boundaries_seldom_take_the_lognormal():
    rng = np.random.default_rng(12)
    taken = [margin.margin(values)["distribution"] for values in rng.standard_normal((400, 20))]
    assert taken.count("lognormal") / len(taken) < 0.08


@pytest.mark.parametrize("count, sigma, least_share", [(20, 0.8, 0.8), (200, 0.5, 1.0)])
def test_shifted_lognormal_boundaries_take_the_lognormal(count, sigma, least_share):
    rng = np.random.default_rng(13)
    found = [margin.margin(-3.0 + np.exp(rng.normal(0.0, sigma, count))) for _ in range(40)]
    assert sum(record["distribution"] == "lognormal" for record in found) >= least_share * len(found)
    taken = [record for record in found if record["distribution"] == "lognormal"]
    # The fitted shift lies below the least boundary and near the true shift of -3 for the long lists
    if count == 200:
        assert all(-4.0 < record["lognormal_shift"] < -2.0 for record in taken)


def test_left_skewed_boundaries_take_the_normal():
    rng = np.random.default_rng(14)
    values = 3.0 - np.exp(rng.normal(0.0, 0.8, 200))
    found = margin.margin(values)
    assert found["distribution"] == "normal" and found["margin"] == found["normal"]


def test_shifted_likelihood_by_second_calculation():
    values = np.array([0.3, 0.5, 0.6, 0.9, 1.7, 2.8])
    shift = -0.4
    logs = np.log(values - shift)
    expected = lognorm.logpdf(values, logs.std(), loc=shift, scale=math.exp(logs.mean())).sum()
    assert margin.shifted_likelihood(values, shift) == pytest.approx(expected, rel=1e-12)
    # The normal's likewise
    assert margin.normal_likelihood(values) == pytest.approx(
        norm.logpdf(values, values.mean(), values.std()).sum(), rel=1e-12)


def test_shifted_fit_is_the_profile_maximum():
    rng = np.random.default_rng(15)
    values = 1.0 + np.exp(rng.normal(0.0, 0.7, 50))
    fit = margin.shifted_fit(values)
    spread = values.std(ddof=1)
    distances = np.geomspace(1e-3, 1e3, 20001)
    dense = max(margin.shifted_likelihood(values, values.min() - distance * spread) for distance in distances
                if distance > 1e-2)
    assert fit["likelihood"] >= dense - 1e-9
    assert fit["shift"] < values.min()


@pytest.mark.parametrize("step, expected", [(-1e-9, "lognormal"), (1e-9, "normal")])
def test_likelihood_ratio_just_past_its_limit(monkeypatch, step, expected):
    values = -3.0 + np.exp(np.random.default_rng(16).normal(0.0, 0.8, 20))
    ratio = margin.margin(values)["likelihood_ratio"]
    monkeypatch.setattr(margin, "LIKELIHOOD_RATIO", ratio + step)
    assert margin.margin(values)["distribution"] == expected


def test_equal_boundaries_write_their_value():
    # A pulse that writes at one ramp on every sample has that width as every boundary
    found = margin.margin([5.4042] * 20)
    assert found["margin"] == pytest.approx(5.4042, rel=1e-12) and found["lognormal"] is None


@pytest.mark.parametrize("count, shown", [(200, 0.985), (3000, 0.999)])
def test_counting_limit(count, shown):
    # 200 samples with no failure show 98.5% at 95% confidence, and 99.9% takes about 3,000
    assert margin.counting_limit(count) == pytest.approx(shown, abs=0.0005)
    assert margin.counting_limit(2990) < 0.999 < margin.counting_limit(3000)


@pytest.mark.parametrize("values, message", [
    ([], "0 boundaries"), ([1.0, 2.0], "2 boundaries"), ([1.0, float("nan"), 2.0], "1 of 3 boundaries are not finite"),
    (["a", 1.0, 2.0], "not numbers")])
def test_refused(values, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.margin(values, "setup of sample list 1")
