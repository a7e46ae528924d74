"""The independent seed and quantile checks on synthetic draws, each decided by its bootstrap interval."""

import math

import numpy as np
import pytest
from scipy.stats import norm, t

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
    """Items of a class: fit samples and separate lists, with the lists shifted in ln by shift(number) or
    given a heavier tail by tail(rng, size)."""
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


def seed_items(sigmas, count=LIST, lists=LISTS, seed=2, wider=0.0):
    """Seed-check items: fit samples and separate lists of count, the lists wider by wider in sigma_ln."""
    rng = np.random.default_rng(seed)
    return {f"arc {number} cell_rise": (np.exp(sigma * rng.standard_normal(count)),
                                        [np.exp((sigma + wider) * rng.standard_normal(count)) for _ in range(lists)])
            for number, sigma in enumerate(sigmas)}


def mixed_class(rng, sigma, share, items=6, fit=100, lists=4, size=200):
    """A class of the issue's synthetic builds: ln x = sigma z + 0.6 with probability share, else sigma z."""
    def draw(count):
        return np.exp(sigma * rng.standard_normal(count) + 0.6 * (rng.random(count) < share))
    return {f"arc {number} cell_rise": (draw(fit), [draw(size) for _ in range(lists)]) for number in range(items)}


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


def test_interval_of_the_lists_is_students_t():
    # One item, four lists with per-list figures 0.1, -0.3, 0.05 and 0.15 and no fit error: the 95%
    # interval is the mean plus and minus t(0.975, 3) s / sqrt(4)
    figures = np.array([0.1, -0.3, 0.05, 0.15])
    found = checks.class_figures(["a"], np.array([figures.mean()]), (figures - figures.mean())[None, :],
                                 np.zeros((1, 40000)), BOUND, {"a": {}}, np.random.default_rng(3))
    half = t.ppf(0.975, 3) * figures.std(ddof=1) / 2
    low, high = found["items"]["a"]["interval"]
    assert low == pytest.approx(figures.mean() - half, rel=0.03)
    assert high == pytest.approx(figures.mean() + half, rel=0.03)
    assert found["items"]["a"]["noise"] == pytest.approx(figures.var(ddof=1) / 4)


def test_interval_of_the_fit_is_its_resampled_spread():
    # Equal lists and a fit effect of spread 0.02: the interval is the difference plus and minus 1.96 x 0.02
    rng = np.random.default_rng(4)
    effects = 0.02 * rng.standard_normal((1, 40000))
    found = checks.class_figures(["a"], np.array([0.02]), np.zeros((1, 3)), effects, BOUND, {"a": {}},
                                 np.random.default_rng(5))
    low, high = found["items"]["a"]["interval"]
    assert (low, high) == pytest.approx((0.02 - 1.96 * 0.02, 0.02 + 1.96 * 0.02), abs=0.002)
    assert found["items"]["a"]["verdict"] == "undecided"


def test_class_figures_by_hand():
    # Differences 0.1 and -0.2 with list noise 0.01 and 0.04 and no fit error: mean -0.05, mean square
    # ((0.01 - 0.01) + (0.04 - 0.04)) / 2 = 0
    residuals = np.array([[0.2, -0.2, 0.0], [0.4, -0.4, 0.0]]) * math.sqrt(3 / 4)
    found = checks.class_figures(["a", "b"], np.array([0.1, -0.2]), residuals, np.zeros((2, 1000)), BOUND,
                                 {"a": {}, "b": {}}, np.random.default_rng(6))
    assert found["mean"] == pytest.approx(-0.05)
    assert found["items"]["b"]["noise"] == pytest.approx(0.04)
    assert found["square"] == pytest.approx(0.0, abs=1e-12)


def test_fewer_than_three_lists_are_refused():
    with pytest.raises(checks.CheckError, match="2 separate lists; the spread between whole lists needs at least 3"):
        checks.seed_check(seed_items([0.1, 0.1], lists=2), BOUND, DRAWS, 5)
    with pytest.raises(checks.CheckError, match="2 separate lists"):
        checks.quantile_check(lognormal_items(0.1, lists=2), LEVEL, 200, BOUND, DRAWS, 5)


# Synthetic classes at the CI counts: six items, 100 fit samples, four lists of 200

BUILDS = 100


def passes(sigma, share, seed):
    """Builds of 100 in which the quantile check passes both class figures, and the mean class difference."""
    rng = np.random.default_rng(seed)
    count, means = 0, []
    for build in range(BUILDS):
        found = checks.quantile_check(mixed_class(rng, sigma, share), LEVEL, 200, BOUND, DRAWS, 100 + build)
        count += (found["mean_verdict"], found["square_verdict"]) == ("pass", "pass")
        means.append(found["mean"])
    return count, float(np.mean(means))


def test_misfit_class_rarely_passes():
    # At share 0.0015 the true class mean lies at 0.071 against the bound of 0.05
    count, _ = passes(0.1, 0.0015, 21)
    assert count <= 10


@pytest.mark.parametrize("sigma", [
    # Six items at these counts cannot show 0.05: the class mean's own standard error is near 0.048 at
    # sigma_ln 0.38, so no 95% interval built from the data fits inside the bound. Listed misses in
    # signoff/pending (quantile-check-wide-spread), with the pass counts these tests measured.
    pytest.param(0.38, marks=pytest.mark.xfail(reason="0 of 100 builds pass at sigma_ln 0.38", strict=True)),
    pytest.param(0.7, marks=pytest.mark.xfail(reason="0 of 100 builds pass at sigma_ln 0.7", strict=True))])
def test_lognormal_class_passes(sigma):
    count, _ = passes(sigma, 0.0, 22)
    assert count >= 90


@pytest.mark.parametrize("sigma", [0.38, 0.7])
def test_lognormal_class_is_not_biased(sigma):
    # Whole lists are never resampled inside, so a correct class shows no bias in its mean difference
    rng = np.random.default_rng(23)
    means = [checks.quantile_check(mixed_class(rng, sigma, 0.0), LEVEL, 200, BOUND, 200, 100 + build)["mean"]
             for build in range(40)]
    assert abs(np.mean(means)) < 0.02


# Independent seed check

def test_seed_check_passes_a_lognormal_at_large_counts():
    found = checks.seed_check(seed_items([0.1, 0.12, 0.08, 0.15, 0.1, 0.11], count=800, lists=8), BOUND, DRAWS, 5)
    assert (found["mean_verdict"], found["square_verdict"]) == ("pass", "pass")


def test_seed_check_fails_different_spreads():
    # The separate lists of every arc spread 0.1 wider in sigma_ln
    found = checks.seed_check(seed_items([0.1] * 6, count=400, wider=0.1), BOUND, DRAWS, 5)
    assert found["mean_verdict"] == "fail" and found["mean"] < -0.05
    assert {item["verdict"] for item in found["items"].values()} == {"fail"}


def test_seed_check_undecided_with_few_samples():
    found = checks.seed_check(seed_items([0.3] * 6, count=10), BOUND, DRAWS, 5)
    assert "undecided" in (found["mean_verdict"], found["square_verdict"])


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
    fitted, separate = items["arc 1 cell_rise"]
    items["arc 1 cell_rise"] = (fitted, [separate[0], damage, *separate[2:]])
    with pytest.raises(checks.CheckError, match=message):
        checks.seed_check(items, BOUND, DRAWS, 5)


def test_seed_check_refuses_unequal_list_counts():
    items = seed_items([0.1, 0.1])
    fitted, separate = items["arc 1 cell_rise"]
    items["arc 1 cell_rise"] = (fitted, separate[:3])
    with pytest.raises(checks.CheckError, match=r"unequal numbers of separate lists \[3, 4\]"):
        checks.seed_check(items, BOUND, DRAWS, 5)


# Quantile check

def test_quantile_check_passes_a_narrow_lognormal():
    found = checks.quantile_check(lognormal_items(0.05, fit=800, lists=8), LEVEL, 200, BOUND, DRAWS, 5)
    assert (found["mean_verdict"], found["square_verdict"]) == ("pass", "pass")


def test_quantile_check_fails_a_heavier_tail():
    # One sample in fifty runs 0.6 slower in ln, as a weak pair of devices in series would
    def tail(rng, size):
        return 0.6 * (rng.random(size) < 0.02)
    found = checks.quantile_check(lognormal_items(0.1, fit=800, lists=8, tail=tail), LEVEL, 200, BOUND, DRAWS, 5)
    assert found["mean_verdict"] == "fail" and found["mean"] > BOUND


def test_early_check_fails_a_lighter_lower_tail():
    # The lists' lowest samples are pulled up towards the median, so the early value under the fit lies
    # below what the lists show
    items = lognormal_items(0.1, fit=800, lists=8)
    lifted = {name: (fitted, [np.maximum(values, np.exp(0.1 * number - 0.15)) for values in separate])
              for number, (name, (fitted, separate)) in enumerate(sorted(items.items()))}
    found = checks.quantile_check(lifted, -LEVEL, 200, BOUND, DRAWS, 5)
    assert found["mean_verdict"] == "fail" and found["mean"] > BOUND
    assert checks.quantile_check(lifted, LEVEL, 200, BOUND, DRAWS, 5)["mean_verdict"] == "pass"


def test_quantile_check_fails_opposite_misfits_on_the_mean_square():
    # Three arcs 0.30 above and three 0.30 below in ln: the class mean is near zero, the mean square not
    found = checks.quantile_check(lognormal_items(0.1, shift=lambda number: 0.3 if number % 2 else -0.3),
                                  LEVEL, 200, BOUND, DRAWS, 5)
    assert abs(found["mean"]) < 0.03
    assert found["square_verdict"] == "fail" and found["square"] > 0.08


def test_quantile_check_undecided_with_few_samples():
    found = checks.quantile_check(lognormal_items(0.3, fit=20, lists=3), LEVEL, 200, BOUND, DRAWS, 5)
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
    items["arc 1 cell_rise"] = (fitted, [separate[0][:150], *separate[1:]])
    with pytest.raises(checks.CheckError, match=r"arc 1 cell_rise: lists \[1\] hold fewer than 200 samples"):
        checks.quantile_check(items, LEVEL, 200, BOUND, DRAWS, 5)
    items["arc 1 cell_rise"] = (fitted, [])
    with pytest.raises(checks.CheckError, match="arc 1 cell_rise: no separate list"):
        checks.quantile_check(items, LEVEL, 200, BOUND, DRAWS, 5)


# Per-arc verdicts and the library of a corner

SETTINGS = {"bootstrap_draws": 400, "bootstrap_seed": 31, "list_samples": 200, "most_fit_samples": 800,
            "most_lists": 8}


def cells_of(shifts, sigma=0.05, fit=800, lists=8):
    """Items of cells cell_a, cell_b and so on, each one arc with both delay tables, the lists of each
    shifted in ln by its shift."""
    rng = np.random.default_rng(8)
    items, owner = {}, {}
    for number, shift in enumerate(shifts):
        cell = f"cell_{chr(ord('a') + number)}"
        for table in ("cell_fall", "cell_rise"):
            name = f"{cell} A->X {table}"
            items[name] = (np.exp(sigma * rng.standard_normal(fit)),
                           [np.exp(sigma * rng.standard_normal(200) + shift) for _ in range(lists)])
            owner[name] = cell
    return items, owner


def two_cells(first, second):
    return cells_of((first, second))


@pytest.mark.parametrize("shifts, out, stays", [((0.4, 0.01), "cell_a", "cell_b"),
                                                ((0.01, 0.4), "cell_b", "cell_a")])
def test_arc_outside_the_bound_leaves_its_cell_out(shifts, out, stays):
    items, owner = two_cells(*shifts)
    found_seed = checks.seed_check(items, BOUND, 400, 5, owner)
    upper = checks.quantile_check(items, LEVEL, 200, BOUND, 400, 6, owner)
    verdict = checks.library_verdict(items, owner, owner, found_seed, upper, LEVEL, SETTINGS, 7)
    assert list(verdict["left_out"]) == [out]
    assert "quantile check" in verdict["left_out"][out] and "+0.4" in verdict["left_out"][out]

    # The class figures are taken again over the cell that stays
    assert verdict["items"] == [f"{stays} A->X cell_fall", f"{stays} A->X cell_rise"]
    alone = checks.quantile_check(checks.subset(items, verdict["items"]), LEVEL, 200, BOUND, 400, 8, owner)
    assert verdict["quantile"]["mean"] == pytest.approx(alone["mean"])
    assert verdict["written"] and verdict["quantile"]["mean_verdict"] == "pass"


def test_library_not_written_when_every_cell_is_out():
    items, owner = two_cells(0.4, 0.5)
    found_seed = checks.seed_check(items, BOUND, 400, 5, owner)
    upper = checks.quantile_check(items, LEVEL, 200, BOUND, 400, 6, owner)
    verdict = checks.library_verdict(items, owner, owner, found_seed, upper, LEVEL, SETTINGS, 7)
    assert not verdict["written"] and verdict["reason"] == "every sampled cell is left out by its own arcs"


def test_library_not_written_when_the_class_fails():
    # Each arc 0.10 above in ln, with its three lists moved by -0.06, 0 and +0.06 in an order of its own, so
    # that each arc's own interval is wide and holds the bound while the class's lists agree
    rng = np.random.default_rng(9)
    patterns = [(-0.06, 0.0, 0.06), (0.0, 0.06, -0.06), (0.06, -0.06, 0.0)]
    items, owner = {}, {}
    for number in range(6):
        cell = f"cell_{chr(ord('a') + number // 2)}"
        name = f"{cell} A->X {('cell_fall', 'cell_rise')[number % 2]}"
        items[name] = (np.exp(0.05 * rng.standard_normal(1600)),
                       [np.exp(0.05 * rng.standard_normal(200) + 0.10 + move) for move in patterns[number % 3]])
        owner[name] = cell
    found_seed = checks.seed_check(items, BOUND, 400, 5, owner)
    upper = checks.quantile_check(items, LEVEL, 200, BOUND, 400, 6, owner)
    verdict = checks.library_verdict(items, owner, owner, found_seed, upper, LEVEL, SETTINGS, 7)
    assert verdict["left_out"] == {}
    assert verdict["quantile"]["mean_verdict"] == "fail"
    assert not verdict["written"] and "the quantile check's class mean over the remaining arcs fails" in verdict["reason"]


def test_library_reasons():
    found = {"libraries": {"n3": {"left_out": {"cell_a": "quantile check x"}, "written": True, "reason": None}}}
    assert checks.library_reasons(found, "n3") == ({"cell_a": "the statistical checks miss at its own arcs, "
                                                             "quantile check x"}, None)
    with pytest.raises(checks.CheckError, match="no verdict of the statistical checks for the library n3_early"):
        checks.library_reasons(found, "n3_early")


# Counts

@pytest.mark.parametrize("order", [1, -1])
def test_counts_that_decide(order):
    # The cheapest candidate that decides, whatever the order of the options; fewer than three lists are
    # never a candidate
    found = checks.decided_counts([0.05] * 4, LEVEL, 200, BOUND, 400, 7, [800, 100, 400][::order],
                                  [1, 8, 4][::order])
    assert found is not None and found["lists"] >= 3
    cost = found["fit_samples"] + 200 * found["lists"]
    for fit in (100, 400, 800):
        for lists in (4, 8):
            if fit + 200 * lists < cost:
                assert checks.decided_counts([0.05] * 4, LEVEL, 200, BOUND, 400, 7, [fit], [lists]) is None
    assert checks.decided_counts([0.05] * 4, LEVEL, 200, BOUND, 400, 7, [800], [1, 2]) is None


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
    found = checks.lists_of(samples, 200)
    values = samples["arcs"]["A->X"]["points"][(3, 3)]["tables"]["cell_rise"]
    np.testing.assert_array_equal(found["A->X cell_rise"][0], values)
    np.testing.assert_array_equal(np.concatenate(found["A->X cell_rise"][1]),
                                  samples["lists"]["A->X"]["tables"]["cell_rise"])
    assert len(found["A->X cell_fall"][1]) == 2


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


# One corner from the samples of its cells

def cell_samples(shift, seed):
    """Samples and fit of one cell with one arc, the lists shifted in ln by shift."""
    rng = np.random.default_rng(seed)
    values = {table: np.exp(0.05 * rng.standard_normal(400)) for table in ("cell_rise", "cell_fall")}
    lists = {table: np.exp(0.05 * rng.standard_normal(800) + shift) for table in ("cell_rise", "cell_fall")}
    samples = {"centre": [3, 3], "instances": 400,
               "arcs": {"A->X": {"points": {(3, 3): {"seeds": [1001, 1002], "tables": values}}}},
               "lists": {"A->X": {"seeds": [1101, 1102, 1103, 1104], "tables": lists}}}
    tables = {table: {"sigma_ln": 0.05, "upper": {"3": float(np.exp(0.15))}} for table in values}
    fitted = {"arcs": [{"related_pin": "A", "pin": "X",
                        "points": [{"slew_index": 3, "load_index": 3, "tables": tables}]}]}
    return samples, fitted


def test_corner_checks_leave_the_missing_cell_out():
    cells = {"sky130_fd_sc_hd__cell_a": cell_samples(0.0, 41), "sky130_fd_sc_hd__cell_b": cell_samples(0.5, 42)}
    found = checks.corner_checks(cells, LEVEL, SETTINGS)
    upper = found["libraries"]["n3"]
    assert list(upper["left_out"]) == ["sky130_fd_sc_hd__cell_b"]
    assert upper["items"] == ["cell_a A->X cell_fall", "cell_a A->X cell_rise"]

    # The early check sees the same shift, the lists' lowest samples lying above the fit's early value
    assert list(found["libraries"]["n3_early"]["left_out"]) == ["sky130_fd_sc_hd__cell_b"]
    reasons, unwritten = checks.library_reasons(found, "n3")
    assert list(reasons) == ["sky130_fd_sc_hd__cell_b"] and "cell_b A->X cell_rise +0.5" in reasons[
        "sky130_fd_sc_hd__cell_b"]
    text = checks.corner_text("tt_025C_0v60", found, LEVEL)
    for heading in ("### Per arc", "### Library n3", "### Library n3_early", "### Tail scores"):
        assert heading in text
    for line in checks.open_items("tt_025C_0v60", found):
        assert line.split(":")[0].split("/")[:3] in (["seed-check", "tt_025C_0v60", "n3"],
                                                     ["quantile-check", "tt_025C_0v60", "n3"],
                                                     ["seed-check", "tt_025C_0v60", "n3_early"],
                                                     ["quantile-check", "tt_025C_0v60", "n3_early"])
