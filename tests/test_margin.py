"""The functional-yield margin of a constraint from per-sample pass boundaries."""

import math

import numpy as np
import pytest
from scipy.stats import norm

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
def test_margin_takes_the_largest_rule(order):
    # A lone slow sample far out makes the counted boundary the largest
    values = np.concatenate([np.linspace(1.0, 1.2, 49), [9.0]])[::order]
    found = margin.margin(values)
    assert found["rule"] == "counted" and found["margin"] == 9.0
    # A smooth list puts a fitted bound above the largest sample
    smooth = np.linspace(1.0, 1.2, 50)[::order]
    found = margin.margin(smooth)
    assert found["rule"] in ("normal", "lognormal") and found["margin"] > 1.2
    assert found["margin"] == max(found["counted"], found["normal"], found["lognormal"])


def test_normal_bound_by_hand():
    values = np.array([1.0, 2.0, 3.0, 4.0])
    k = margin.tolerance_factor(4)
    assert margin.normal_bound(values) == pytest.approx(2.5 + k * np.std(values, ddof=1))


def test_shifted_lognormal_for_negative_boundaries():
    # Setup boundaries around zero: shifted one standard deviation below the least
    values = np.array([-0.3, -0.1, 0.0, 0.2, 0.4])
    shift = -0.3 - np.std(values, ddof=1)
    logs = np.log(values - shift)
    expected = math.exp(logs.mean() + margin.tolerance_factor(5) * logs.std(ddof=1)) + shift
    assert margin.shifted_lognormal_bound(values) == pytest.approx(expected)


@pytest.mark.parametrize("count, shown", [(200, 0.985), (3000, 0.999)])
def test_counting_limit(count, shown):
    # 200 samples with no failure show 98.5% at 95% confidence, and 99.9% takes about 3,000
    assert margin.counting_limit(count) == pytest.approx(shown, abs=0.0005)
    assert margin.counting_limit(2990) < 0.999 < margin.counting_limit(3000)


@pytest.mark.parametrize("values, message", [
    ([], "0 boundaries"), ([1.0, 2.0], "2 boundaries"), ([1.0, float("nan"), 2.0], "1 of 3 boundaries are not finite"),
    (["a", 1.0, 2.0], "not numbers"), ([-1.0, -1.0, -1.0], "all equal")])
def test_refused(values, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.margin(values, "setup of sample list 1")
