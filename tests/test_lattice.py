"""The Monte Carlo lattice, its ln(ratio) surface and the paired gate at the check points."""

import math

import numpy as np
import pytest

from palsub import lattice, lognormal

# A geometric 7-point index as the conventions give it, and one with a point added by refinement
SLEWS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
LOADS = [0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729]
INDEX = {"slew": SLEWS, "load": LOADS}
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
SETTINGS = {"bootstrap_draws": 2000, "bootstrap_seed": 4001}
CHECKS = [(1, 4), (4, 1)]
LINES = {"slew": [0, 3, 6], "load": [0, 3, 6]}


def test_lattice_and_check_points():
    assert lattice.lattice_of(INDEX) == LINES
    # A quarter of the span lies half way between points 1 and 2, and the tie goes to the lower one
    assert lattice.check_points(INDEX) == CHECKS
    # A point added by refinement moves the centre only where it is nearer in ln
    refined = {"slew": SLEWS[:4] + [12.0] + SLEWS[4:], "load": LOADS}
    assert lattice.lattice_of(refined) == {"slew": [0, 3, 7], "load": [0, 3, 6]}


def test_short_index_fails():
    with pytest.raises(lattice.LatticeError, match="too short"):
        lattice.lattice_of({"slew": [1.0, 2.0], "load": LOADS})
    with pytest.raises(lattice.LatticeError, match="not positive"):
        lattice.lattice_of({"slew": [0.0, 1.0, 2.0], "load": LOADS})


# A surface whose nine lattice values all differ, and the bilinear value worked by hand

def ratios_of(surface):
    return {(i, j): surface[a][b] for a, i in enumerate(LINES["slew"]) for b, j in enumerate(LINES["load"])}


SURFACE = [[0.10, 0.25, 0.40], [0.30, 0.50, 0.90], [0.35, 0.60, 1.30]]


def by_hand(i, j):
    """ln(ratio) at [i][j]: the shares in ln are i/3 and j/3 within a lattice cell of three steps."""
    a, b = (0, i) if i <= 3 else (1, i - 3)
    c, d = (0, j) if j <= 3 else (1, j - 3)
    u, v = b / 3, d / 3
    low = SURFACE[a][c] * (1 - v) + SURFACE[a][c + 1] * v
    high = SURFACE[a + 1][c] * (1 - v) + SURFACE[a + 1][c + 1] * v
    return low * (1 - u) + high * u


@pytest.mark.parametrize("point", [(1, 4), (4, 1), (5, 5), (6, 5), (5, 6), (2, 0), (0, 2), (3, 3)])
def test_surface_off_lattice(point):
    # Off the lattice in both axes, in the last interval of each and on the lattice
    assert lattice.surface_at(INDEX, LINES, ratios_of(SURFACE), point) == pytest.approx(by_hand(*point), abs=1e-12)


def test_level_table():
    nominal = [[1.0 + i + 0.1 * j for j in range(7)] for i in range(7)]
    table = lattice.level_table(nominal, INDEX, LINES, ratios_of(SURFACE))
    assert table[6][6] == pytest.approx(nominal[6][6] * math.exp(1.30))
    assert table[0][3] == pytest.approx(nominal[0][3] * math.exp(0.25))
    assert table[5][2] == pytest.approx(nominal[5][2] * math.exp(by_hand(5, 2)))


def test_quantiles_by_equation_one():
    # mean 2 and sigma 1: sigma_ln^2 = ln(1.25) and mu_ln = ln(2 / sqrt(1.25))
    values = np.array([1.0, 3.0, 1.0, 3.0])
    sigma = float(np.std(values, ddof=1))
    spread = 1 + sigma**2 / 4
    upper = 2 / math.sqrt(spread) * math.exp(3 * math.sqrt(math.log(spread)))
    assert lognormal.quantiles(values, 3.0, "upper")[0] == pytest.approx(upper, rel=1e-12)
    assert lognormal.quantiles(values, 3.0, "early")[0] == pytest.approx(2 / math.sqrt(spread) / math.exp(
        3 * math.sqrt(math.log(spread))), rel=1e-12)
    assert lognormal.quantiles(values, 3.0, "upper")[0] == pytest.approx(lognormal.fit(values, 3.0)["upper"])
    with pytest.raises(ValueError, match="kind"):
        lognormal.quantiles(values, 3.0, "median")


@pytest.mark.parametrize("interval, expected", [
    ((-0.0499, 0.0499), "pass"), ((-0.0501, 0.01), "undecided"), ((0.01, 0.0501), "undecided"),
    ((0.0501, 0.09), "miss"), ((-0.09, -0.0501), "miss"), ((-0.06, 0.06), "undecided")])
def test_verdict(interval, expected):
    assert lattice.verdict(interval, 0.05) == expected


@pytest.mark.parametrize("interval", [(0.02, 0.01), (math.nan, 0.01), (0.0, math.inf)])
def test_verdict_refuses_a_garbled_interval(interval):
    with pytest.raises(lattice.LatticeError):
        lattice.verdict(interval, 0.05)


# Synthetic samples on the lattice: per point mu and sigma_ln, instances shared between points

def sampled_arc(sigma, count, correlation, seed=11, nominal_scale=None, centre_lists=0):
    """Samples with ln(value) = mu + sigma (rho z_instance + sqrt(1 - rho^2) e), and nominal = exp(mu)."""
    rng = np.random.default_rng(seed)
    mu = {(i, j): 0.2 * i + 0.1 * j for i in range(7) for j in range(7)}
    common = rng.standard_normal(count)
    points = {}
    wanted = lattice.lattice_points(LINES) + CHECKS
    for point in wanted:
        own = rng.standard_normal(count)
        z = correlation * common + math.sqrt(1 - correlation**2) * own
        values = np.exp(mu[point] + sigma(point) * z)
        seeds = [1]
        if point == (3, 3) and centre_lists:
            values = np.concatenate([values, np.exp(mu[point] + sigma(point) *
                                                    rng.standard_normal(count * centre_lists))])
            seeds += list(range(2, 2 + centre_lists))
        points[point] = {"seeds": seeds, "tables": {"cell_rise": values}}
    nominal = [[math.exp(mu[(i, j)]) * (nominal_scale or {}).get((i, j), 1.0) for j in range(7)] for i in range(7)]
    arc = {"lattice": LINES, "checks": [list(point) for point in CHECKS], "paired": [1], "points": points}
    return arc, {"tables": {"cell_rise": nominal}}


def bilinear_sigma(point):
    """sigma_ln linear in the index position, which is bilinear in ln(slew) and ln(load)."""
    return 0.25 + 0.02 * point[0] + 0.01 * point[1]


def verdicts(arc, nominal, kind="upper"):
    records = lattice.judge(arc, nominal, INDEX, [3.0], LIMITS, SETTINGS)
    return [record["verdict"] for record in records if record["kind"] == kind], records


def test_gate_passes_a_bilinear_surface_with_noise():
    # ln(q / nominal) = 3 sigma_ln exactly bilinear, 200 paired samples at correlation 0.99, which is what
    # the CI build measured between neighbouring points. At 0.97 the interval is about 0.08 wide and a
    # correct surface is mostly undecided, so the gate asks for more samples.
    arc, nominal = sampled_arc(bilinear_sigma, 200, 0.99)
    found, _ = verdicts(arc, nominal)
    assert found == ["pass", "pass"]


def test_gate_widens_with_unpaired_centre_lists():
    # The centre's other seed lists have no partner at the other points, so they widen the interval
    paired, nominal = sampled_arc(bilinear_sigma, 200, 1.0)
    widened, _ = sampled_arc(bilinear_sigma, 200, 1.0, centre_lists=2)
    width = [max(record["interval"][1] - record["interval"][0] for record in
                 lattice.judge(arc, nominal, INDEX, [3.0], LIMITS, SETTINGS)) for arc in (paired, widened)]
    assert width[0] < 0.005 < width[1]


def test_gate_misses_a_bent_surface():
    # The quantile at the check points lies 10% above the bilinear surface
    def bent(point):
        return bilinear_sigma(point) + (math.log(1.10) / 3 if point in CHECKS else 0.0)
    arc, nominal = sampled_arc(bent, 200, 0.99)
    found, records = verdicts(arc, nominal)
    assert found == ["miss", "miss"], records
    assert all(record["difference"] < -0.05 for record in records if record["kind"] == "upper")


@pytest.mark.parametrize("scale, expected", [(1.051, "miss"), (1.049, "pass"), (0.949, "miss"),
                                             (0.951, "pass")])
def test_gate_just_past_and_inside_the_bound(scale, expected):
    # Every point draws the same instances with the same sigma_ln, so the paired difference is exactly
    # the nominal entry's offset at the check point, in every bootstrap draw
    arc, nominal = sampled_arc(lambda point: 0.3, 100, 1.0, nominal_scale={(1, 4): scale, (4, 1): scale})
    found, records = verdicts(arc, nominal)
    assert found == [expected, expected]
    for record in records:
        if record["kind"] == "upper":
            assert record["difference"] == pytest.approx(scale - 1, rel=1e-9)
            assert record["interval"] == pytest.approx([scale - 1, scale - 1], rel=1e-9)


def test_gate_undecided_with_few_noisy_samples():
    arc, nominal = sampled_arc(lambda point: 0.6, 15, 0.5)
    found, _ = verdicts(arc, nominal)
    assert "undecided" in found and "pass" not in found


def test_gate_bound_of_two_ps():
    # A quantile of 10 ps has a bound of 2 ps, 20%, so a 10% offset passes
    arc, nominal = sampled_arc(lambda point: 0.3, 100, 1.0, nominal_scale={(1, 4): 1.1, (4, 1): 1.1})
    for point in arc["points"].values():
        point["tables"]["cell_rise"] = point["tables"]["cell_rise"] * 0.001
    nominal["tables"]["cell_rise"] = [[value * 0.001 for value in row] for row in nominal["tables"]["cell_rise"]]
    found, records = verdicts(arc, nominal)
    assert found == ["pass", "pass"]
    assert all(record["bound"] > 0.05 for record in records)


def test_gate_failed_sample_is_functional():
    arc, nominal = sampled_arc(bilinear_sigma, 50, 0.97)
    arc["points"][(6, 0)]["tables"]["cell_rise"][7] = np.nan
    found, records = verdicts(arc, nominal)
    assert found == ["functional", "functional"]
    assert records[0]["reason"] == "1 of 50 samples at [6][0] did not switch within the largest window"


def test_gate_refuses_a_missing_point():
    arc, nominal = sampled_arc(bilinear_sigma, 50, 0.97)
    del arc["points"][(3, 6)]
    with pytest.raises(lattice.LatticeError, match=r"points \[\(3, 6\)\] have no samples"):
        lattice.judge(arc, nominal, INDEX, [3.0], LIMITS, SETTINGS)


def test_gate_refuses_unpaired_lists():
    arc, nominal = sampled_arc(bilinear_sigma, 50, 0.97)
    arc["points"][(1, 4)]["seeds"] = [2]
    with pytest.raises(lattice.LatticeError, match="paired lists"):
        lattice.judge(arc, nominal, INDEX, [3.0], LIMITS, SETTINGS)


def test_gate_is_repeatable():
    arc, nominal = sampled_arc(bilinear_sigma, 50, 0.9)
    first = lattice.judge(arc, nominal, INDEX, [3.0], LIMITS, SETTINGS)
    assert lattice.judge(arc, nominal, INDEX, [3.0], LIMITS, SETTINGS) == first


@pytest.mark.parametrize("missed", [[(1, 4)], [(1, 4), (1, 4)]])
def test_refine_adds_one_line_per_axis_next_to_the_point(missed):
    assert lattice.refine(LINES, missed, INDEX) == {"slew": [0, 2, 3, 6], "load": [0, 3, 5, 6]}


@pytest.mark.parametrize("order", [1, -1])
def test_refine_two_points_in_both_orders(order):
    found = lattice.refine(LINES, [(1, 4), (4, 1)][::order], INDEX)
    assert found == {"slew": [0, 2, 3, 5, 6], "load": [0, 2, 3, 5, 6]}


def test_refine_without_room():
    full = {"slew": [0, 2, 3, 5, 6], "load": [0, 2, 3, 5, 6]}
    assert lattice.refine(full, [(1, 4)], INDEX) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_record(order):
    records = [{"verdict": "miss", "difference": 0.08, "bound": 0.05},
               {"verdict": "miss", "difference": -0.12, "bound": 0.05},
               {"verdict": "undecided", "difference": 0.3, "bound": 0.05}][::order]
    assert lattice.worst(records)["difference"] == -0.12
    assert lattice.worst([{"verdict": "pass", "difference": 0.01, "bound": 0.05},
                          {"verdict": "functional"}][::order])["verdict"] == "functional"
    with pytest.raises(lattice.LatticeError):
        lattice.worst([])


@pytest.mark.parametrize("shift, expected", [(0.0, 1), (0.0009, 1), (0.0011, 2), (-0.0011, 1)])
def test_snap_tie(shift, expected):
    # A quarter of the six-step span lies half way between points 1 and 2, and moving point 2 toward it by
    # more than a thousandth of the span makes it the nearer one
    span = math.log(SLEWS[-1] / SLEWS[0])
    values = list(SLEWS)
    values[2] = SLEWS[2] * math.exp(-shift * span)
    assert lattice.snap(values, 0.25) == expected
