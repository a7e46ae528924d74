"""The independent seed and quantile checks on synthetic draws, each decided by its bootstrap interval."""

import math

import numpy as np
import pytest
from scipy.stats import norm

from palsub import checks

BOUND = 0.05
DRAWS = 1000
LEVEL = 3.0
PROBABILITY = float(norm.cdf(LEVEL))
# The CI configuration: two seed lists of 50 at the centre, a fit of 200 samples there once an arc has
# taken its extra lists, and four separate lists of 200
LIST = 50
FIT = 200
LISTS = 4


def lognormal_items(sigma, count=6, seed=1, fit=FIT, lists=LISTS, shift=None, tail=None):
    """Quantile-check items of a class: fit samples and separate lists, with the lists shifted in ln by
    shift(number) or given a heavier tail by tail(rng, size)."""
    rng = np.random.default_rng(seed)
    items = {}
    for number in range(count):
        mu = 0.1 * number
        fitted = np.exp(mu + sigma * rng.standard_normal(fit))
        separate = []
        for _ in range(lists):
            logs = mu + sigma * rng.standard_normal(200)
            if tail is not None:
                logs = logs + tail(rng, 200)
            separate.append(np.exp(logs + (shift(number) if shift else 0.0)))
        items[f"arc {number} cell_rise"] = (fitted, separate)
    return items


def seed_items(sigmas, count=LIST, seed=2):
    rng = np.random.default_rng(seed)
    return {f"arc {number} cell_rise": (np.exp(sigma * rng.standard_normal(count)),
                                        np.exp(sigma * rng.standard_normal(count)))
            for number, sigma in enumerate(sigmas)}


# Harrell-Davis and its expected value under a log-normal

def test_harrell_davis_by_hand():
    weights = checks.harrell_davis_weights(200, PROBABILITY)
    assert weights.sum() == pytest.approx(1.0)
    # Most of the weight lies on the largest samples at this probability
    assert weights[-1] > 0.5 and weights[:150].sum() < 1e-6
    assert checks.harrell_davis([3.0, 1.0, 2.0], 0.5)[0] == pytest.approx(2.0)
    assert checks.harrell_davis(np.full(200, 4.0), PROBABILITY)[0] == pytest.approx(4.0)


def test_expected_estimate_against_own_draws():
    # A second simulation of E[ln HD] with its own draws, apart from the table's
    rng = np.random.default_rng(77)
    own = np.mean(np.log(checks.harrell_davis(np.exp(0.3 * rng.standard_normal((3000, 200))), PROBABILITY)))
    assert float(checks.expected_log_estimate(0.0, 0.3, 200, PROBABILITY)) == pytest.approx(own, abs=0.005)
    assert float(checks.expected_log_estimate(1.5, 0.0, 200, PROBABILITY)) == pytest.approx(1.5)
    # Near 2.7 sigma at this probability and count, not 3
    assert 2.5 < float(checks.expected_log_estimate(0.0, 0.3, 200, PROBABILITY)) / 0.3 < 2.9


def test_expected_estimate_outside_its_table():
    with pytest.raises(checks.CheckError, match="outside the table"):
        checks.expected_log_estimate(0.0, 2.5, 200, PROBABILITY)


# Verdicts just inside and just past the bounds

@pytest.mark.parametrize("interval, expected", [
    ((-0.0499, 0.0499), "pass"), ((-0.02, 0.0501), "undecided"), ((0.0501, 0.08), "fail"),
    ((-0.08, -0.0501), "fail"), ((-0.0501, 0.0), "undecided")])
def test_two_sided(interval, expected):
    assert checks.two_sided(interval, BOUND) == expected


@pytest.mark.parametrize("interval, expected", [
    ((-0.001, 0.0024), "pass"), ((0.001, 0.0026), "undecided"), ((0.0026, 0.004), "fail"),
    ((-0.004, -0.003), "pass")])
def test_one_sided(interval, expected):
    assert checks.one_sided(interval, BOUND**2) == expected


def test_class_figures_by_hand():
    # Differences 0.1 and -0.2 with bootstrap variances 0.01 and 0.04: mean -0.05, mean square
    # ((0.01 - 0.01) + (0.04 - 0.04)) / 2 = 0
    simulated = np.array([[0.1, -0.1] * 50, [0.2, -0.2] * 50])
    found = checks.class_figures(["a", "b"], np.array([0.1, -0.2]), simulated, BOUND, {"a": {}, "b": {}})
    assert found["mean"] == pytest.approx(-0.05)
    assert found["square"] == pytest.approx(0.0, abs=1e-12)
    assert found["items"]["b"]["variance"] == pytest.approx(0.04)


# Independent seed check

def test_seed_check_passes_a_lognormal_at_configured_counts():
    found = checks.seed_check(seed_items([0.1, 0.12, 0.08, 0.15, 0.1, 0.11]), BOUND, DRAWS, 5)
    assert (found["mean_verdict"], found["square_verdict"]) == ("pass", "pass")


def test_seed_check_fails_different_spreads():
    # The second list of every arc spreads 0.1 wider in sigma_ln
    rng = np.random.default_rng(4)
    items = {f"arc {number}": (np.exp(0.1 * rng.standard_normal(400)), np.exp(0.2 * rng.standard_normal(400)))
             for number in range(6)}
    found = checks.seed_check(items, BOUND, DRAWS, 5)
    assert found["mean_verdict"] == "fail" and found["mean"] < -0.05


def test_seed_check_undecided_with_few_samples():
    found = checks.seed_check(seed_items([0.3] * 6, count=10), BOUND, DRAWS, 5)
    assert "undecided" in (found["mean_verdict"], found["square_verdict"])
    assert "pass" != found["square_verdict"] or "pass" != found["mean_verdict"]


@pytest.mark.parametrize("order", [1, -1])
def test_seed_check_order_of_arcs(order):
    items = seed_items([0.1, 0.3])
    reordered = dict(list(items.items())[::order])
    assert checks.seed_check(reordered, BOUND, DRAWS, 5) == checks.seed_check(items, BOUND, DRAWS, 5)


@pytest.mark.parametrize("damage, message", [
    (np.array([1.0, np.nan, 2.0]), "arc 1 cell_rise list 2: 1 of 3 samples are not finite"),
    (np.array([]), "arc 1 cell_rise list 2: samples are empty"),
    (np.array([1.0, -1.0]), "arc 1 cell_rise list 2: 1 of 2 samples are not positive")])
def test_seed_check_refuses_a_garbled_list(damage, message):
    items = seed_items([0.1, 0.1])
    items["arc 1 cell_rise"] = (items["arc 1 cell_rise"][0], damage)
    with pytest.raises(checks.CheckError, match=message):
        checks.seed_check(items, BOUND, DRAWS, 5)


# Quantile check

@pytest.mark.parametrize("sigma, fit, lists", [
    (0.1, FIT, LISTS),
    # At 0.7 the configured counts cannot decide, and no count within the bound of the CI configuration
    # does either; the case stands as a listed miss in signoff/pending (quantile-check-wide-spread)
    pytest.param(0.7, FIT, LISTS, marks=pytest.mark.xfail(reason="the counts of the CI configuration cannot "
                                                                 "decide at sigma_ln 0.7", strict=True))])
def test_quantile_check_passes_a_lognormal(sigma, fit, lists):
    found = checks.quantile_check(lognormal_items(sigma, fit=fit, lists=lists), LEVEL, 200, BOUND, DRAWS, 5)
    assert (found["mean_verdict"], found["square_verdict"]) == ("pass", "pass")


def test_quantile_check_fails_a_heavier_tail():
    # One sample in fifty runs 0.6 slower in ln, as a weak pair of devices in series would
    def tail(rng, size):
        return 0.6 * (rng.random(size) < 0.02)
    found = checks.quantile_check(lognormal_items(0.1, fit=800, lists=8, tail=tail), LEVEL, 200, BOUND, DRAWS, 5)
    assert found["mean_verdict"] == "fail" and found["mean"] > BOUND


def test_quantile_check_fails_opposite_misfits_on_the_mean_square():
    # Three arcs 0.30 above and three 0.30 below in ln: the class mean is near zero, the mean square not
    found = checks.quantile_check(lognormal_items(0.1, shift=lambda number: 0.3 if number % 2 else -0.3),
                                  LEVEL, 200, BOUND, DRAWS, 5)
    assert abs(found["mean"]) < 0.03
    assert found["square_verdict"] == "fail" and found["square"] > 0.08


def test_quantile_check_undecided_with_few_samples():
    found = checks.quantile_check(lognormal_items(0.3, fit=20, lists=1), LEVEL, 200, BOUND, DRAWS, 5)
    assert "undecided" in (found["mean_verdict"], found["square_verdict"])


def test_quantile_plain_difference_and_its_bias():
    found = checks.quantile_check(lognormal_items(0.1), LEVEL, 200, BOUND, DRAWS, 5)
    item = found["items"]["arc 2 cell_rise"]
    assert item["plain"] == pytest.approx(item["mu_ln"] + 3 * item["sigma_ln"] - np.mean(item["estimates"]))
    assert item["plain_bias"] == pytest.approx(item["mu_ln"] + 3 * item["sigma_ln"] - item["expected"])
    # The estimator sits below 3 sigma, so a correct fit has a positive plain difference
    assert item["plain_bias"] > 0


@pytest.mark.parametrize("order", [1, -1])
def test_quantile_check_order_of_arcs(order):
    items = lognormal_items(0.1, count=2)
    reordered = dict(list(items.items())[::order])
    assert checks.quantile_check(reordered, LEVEL, 200, BOUND, 200, 5) == \
        checks.quantile_check(items, LEVEL, 200, BOUND, 200, 5)


def test_quantile_check_refuses_short_and_missing_lists():
    items = lognormal_items(0.1, count=2)
    fitted, separate = items["arc 1 cell_rise"]
    items["arc 1 cell_rise"] = (fitted, [separate[0][:150]])
    with pytest.raises(checks.CheckError, match=r"arc 1 cell_rise: lists \[1\] hold fewer than 200 samples"):
        checks.quantile_check(items, LEVEL, 200, BOUND, DRAWS, 5)
    items["arc 1 cell_rise"] = (fitted, [])
    with pytest.raises(checks.CheckError, match="arc 1 cell_rise: no separate list"):
        checks.quantile_check(items, LEVEL, 200, BOUND, DRAWS, 5)


# Counts

@pytest.mark.parametrize("order", [1, -1])
def test_counts_that_decide(order):
    # The cheapest candidate that decides, whatever the order of the options
    found = checks.decided_counts([0.1] * 4, LEVEL, 200, BOUND, 400, 7, [400, 100, 200][::order], [4, 1][::order])
    assert (found["fit_samples"], found["lists"]) == (100, 4)
    cheaper = [(fit, lists) for fit in (100, 200, 400) for lists in (1, 4) if fit + 200 * lists < 900]
    for fit, lists in cheaper:
        assert checks.decided_counts([0.1] * 4, LEVEL, 200, BOUND, 400, 7, [fit], [lists]) is None
    assert checks.decided_counts([0.7] * 4, LEVEL, 200, BOUND, 200, 7, [100], [1]) is None


def test_count_options():
    assert checks.count_options(50, 400) == [50, 100, 200, 400]
    assert checks.count_options(50, 399) == [50, 100, 200]


# Tail score

@pytest.mark.parametrize("order", [1, -1])
def test_tail_score_by_hand(order):
    rng = np.random.default_rng(9)
    logs = 0.2 * rng.standard_normal(50)
    found = checks.tail_score(np.exp(logs)[::order], LEVEL, 2.0)
    ordered = np.sort(logs)
    centred = ordered - ordered.mean()
    assert found["skewness"] == pytest.approx(np.mean(centred**3) / np.mean(centred**2) ** 1.5)
    # The top ten of fifty against their normal scores, a line read at 3
    scores = norm.ppf((np.arange(41, 51) - 0.5) / 50)
    top = ordered[-10:]
    slope = np.sum((scores - scores.mean()) * (top - top.mean())) / np.sum((scores - scores.mean()) ** 2)
    tail = math.exp(top.mean() + slope * (3 - scores.mean()))
    assert found["top"] == 10
    assert found["tail"] == pytest.approx(tail)
    assert found["ratio"] == pytest.approx(tail / 2.0)


def test_tail_score_sees_a_heavy_tail():
    rng = np.random.default_rng(10)
    logs = 0.1 * rng.standard_normal(200)
    logs[:6] += 0.8
    assert checks.tail_score(np.exp(logs), LEVEL, math.exp(0.3))["skewness"] > 1.0


# Items of a corner from samples

def corner_samples():
    rng = np.random.default_rng(12)
    values = np.exp(0.1 * rng.standard_normal(100))
    lists = np.exp(0.1 * rng.standard_normal(400))
    return {"centre": [3, 3], "instances": 50, "seeds": [1001, 1002],
            "arcs": {"A->X": {"points": {(3, 3): {"seeds": [1001, 1002],
                                                  "tables": {"cell_rise": values, "cell_fall": values}}}}},
            "lists": {"A->X": {"seeds": [1101, 1102], "tables": {"cell_rise": lists, "cell_fall": lists}}}}


def test_lists_of_samples():
    # The seed check sets the fit's samples against the separate lists
    samples = corner_samples()
    seeds, quantiles = checks.lists_of(samples, 200)
    values = samples["arcs"]["A->X"]["points"][(3, 3)]["tables"]["cell_rise"]
    np.testing.assert_array_equal(seeds["A->X cell_rise"][0], values)
    np.testing.assert_array_equal(seeds["A->X cell_rise"][1], samples["lists"]["A->X"]["tables"]["cell_rise"])
    assert len(quantiles["A->X cell_fall"][1]) == 2


@pytest.mark.parametrize("damage, message", [
    (lambda samples: samples["lists"].clear(), "A->X: no separate lists"),
    (lambda samples: samples["arcs"]["A->X"]["points"].clear(), r"A->X: no samples at the centre \[3, 3\]"),
    (lambda samples: samples["lists"]["A->X"].update(seeds=[1002, 1101]),
     r"A->X: the separate lists share the seeds \[1002\] with the fit"),
    (lambda samples: samples["lists"]["A->X"]["tables"].update(cell_rise=np.ones(300)),
     "A->X cell_rise: 300 separate samples are not whole lists of 200")])
def test_lists_of_refuses(damage, message):
    samples = corner_samples()
    damage(samples)
    with pytest.raises(checks.CheckError, match=message):
        checks.lists_of(samples, 200)
