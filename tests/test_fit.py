"""Per-arc and per-state fits of one cell from a samples dict and nominal data."""

import json
import math

import numpy as np
import pytest

from palsub import fit, lognormal

CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
SETTINGS = {"bootstrap_draws": 500, "bootstrap_seed": 4001}
LINES = {"slew": [0, 2, 4], "load": [0, 2, 4]}
CHECKS = [[1, 3], [3, 1]]
POINTS = [(i, j) for i in LINES["slew"] for j in LINES["load"]] + [(1, 3), (3, 1)]


def grid(first):
    """A 5 x 5 table whose entries all differ."""
    return [[first * (1 + 0.3 * i) * (1 + 0.1 * j + 0.01 * i * j) for j in range(5)] for i in range(5)]


def nominal_cell():
    """Nominal data of a KAPWR buffer on a 5 x 5 grid, every table entry different."""
    rise, fall = grid(1.0), grid(0.8)
    return {
        "cell": CELL,
        "corner": {"name": "tt_025C_0v50", "process": "tt", "temp": 25.0, "vdd": 0.50},
        "supply_pin": "KAPWR",
        "pg_pins": {"VPWR": "primary_power", "KAPWR": "backup_power", "VGND": "primary_ground",
                    "VPB": "nwell", "VNB": "pwell"},
        "index": {"slew": [0.1, 0.3, 0.9, 2.7, 8.1], "load": [0.001, 0.003, 0.009, 0.027, 0.081]},
        "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
                  "timing_type": "combinational", "when": None, "side": {},
                  "tables": {"cell_rise": rise, "cell_fall": fall,
                             "rise_transition": [[2 * value for value in row] for row in rise],
                             "fall_transition": [[2 * value for value in row] for row in fall]}}],
        "leakage": [{"when": "!A", "state": {"A": 0},
                     "current": {"VPWR": 0.0, "KAPWR": 2.0e-12, "VGND": -2.0e-12},
                     "power": {"VPWR": 0.0, "KAPWR": 1.0e-3}}],
        "misses": [],
    }


def samples_dict():
    """Log-normal draws around the nominal values at every lattice and check point, the same instances at
    each point, and one cell_fall sample at [4][0] that did not switch."""
    rng = np.random.default_rng(1001)
    common = rng.standard_normal(50)
    nominal = nominal_cell()["arcs"][0]["tables"]
    spread = {"cell_rise": 0.4, "cell_fall": 0.3, "rise_transition": 0.4, "fall_transition": 0.3}
    points = {}
    for point in POINTS:
        tables = {}
        for table, sigma in spread.items():
            z = common + 0.01 * rng.standard_normal(50)
            tables[table] = nominal[table][point[0]][point[1]] * np.exp(sigma * z)
        points[point] = {"seeds": [1001], "tables": tables}
    points[(4, 0)]["tables"]["cell_fall"][7] = np.nan
    return {
        "seeds": [1001], "instances": 50, "centre": [2, 2],
        "arcs": {"A->X": {"lattice": LINES, "checks": CHECKS, "paired": [1001], "points": points}},
        "leakage": {"!A": {"VPWR": np.zeros(50),
                           "KAPWR": rng.lognormal(math.log(2.0e-12), 0.8, 50),
                           "VGND": -rng.lognormal(math.log(2.0e-12), 0.8, 50)}},
        "failed": {},
    }


def fit_of(samples=None, nominal=None, levels=(3,)):
    return fit.fit_cell(samples or samples_dict(), nominal or nominal_cell(), levels, LIMITS, SETTINGS)


def point_of(fitted, point):
    return next(entry for entry in fitted["arcs"][0]["points"]
                if (entry["slew_index"], entry["load_index"]) == point)


def test_arc_table_fields():
    fitted = fit_of(levels=[3, 1])
    assert fitted["cell"] == CELL
    assert fitted["centre"] == [2, 2]
    assert fitted["samples"] == 50
    assert fitted["seeds"] == [1001]

    [arc] = fitted["arcs"]
    assert (arc["related_pin"], arc["pin"]) == ("A", "X")
    assert arc["lattice"] == LINES
    assert sorted((entry["slew_index"], entry["load_index"]) for entry in arc["points"]) == sorted(POINTS)
    assert {entry["role"] for entry in arc["points"] if [entry["slew_index"], entry["load_index"]] in CHECKS} \
        == {"check"}

    entry = point_of(fitted, (1, 3))["tables"]["cell_rise"]
    nominal = nominal_cell()["arcs"][0]["tables"]["cell_rise"][1][3]
    assert entry["nominal"] == nominal
    values = samples_dict()["arcs"]["A->X"]["points"][(1, 3)]["tables"]["cell_rise"]
    direct = lognormal.fit(values, 3)
    for key in ("samples", "mean", "sigma", "mu_ln", "sigma_ln", "mu_g", "sigma_g"):
        assert entry[key] == pytest.approx(direct[key], rel=1e-12), f"{key} is {entry[key]}, direct fit {direct[key]}"
    assert entry["upper"]["3"] == pytest.approx(direct["upper"], rel=1e-12)
    assert entry["early"]["3"] == pytest.approx(direct["early"], rel=1e-12)
    for key in ("3", "1"):
        assert entry["ratio"][key] == pytest.approx(entry["upper"][key] / nominal, rel=1e-12)
        assert entry["early_ratio"][key] == pytest.approx(entry["early"][key] / nominal, rel=1e-12)
    assert entry["upper"]["3"] > entry["upper"]["1"] > entry["early"]["1"] > entry["early"]["3"]
    assert entry["functional_yield"] == 1.0


def test_check_records():
    # Two check points, four tables, two levels and two kinds
    fitted = fit_of(levels=[3, 1])
    checks = fitted["arcs"][0]["checks"]
    assert len(checks) == 2 * 4 * 2 * 2
    record = next(record for record in checks if record["point"] == [1, 3] and record["table"] == "cell_rise"
                  and record["kind"] == "upper" and record["level"] == 3)
    assert record["fitted"] == pytest.approx(point_of(fitted, (1, 3))["tables"]["cell_rise"]["upper"]["3"])
    assert record["written"] / record["fitted"] - 1 == pytest.approx(record["difference"])
    assert record["verdict"] == "pass", fit.check_text(record)


def test_failed_samples_set_functional_yield_and_miss():
    fitted = fit_of()
    entry = point_of(fitted, (4, 0))["tables"]["cell_fall"]
    assert entry["samples"] == 49
    assert entry["functional_yield"] == pytest.approx(49 / 50)
    misses = [miss for miss in fitted["misses"] if miss["what"] == "A->X cell_fall [4][0]"]
    assert misses == [{"what": "A->X cell_fall [4][0]", "value": "1 of 50 samples",
                       "reason": "the output did not reach its rail"}]
    functional = [record for record in fitted["arcs"][0]["checks"] if record["table"] == "cell_fall"]
    assert {record["verdict"] for record in functional} == {"functional"}

    # The point reports its functional yield and is a miss with its count
    point = point_of(fitted, (4, 0))
    assert (point["samples"], point["switched"], point["functional_yield"]) == (50, 49, 0.98)
    assert {"what": "A->X [4][0]", "value": "1 of 50 samples",
            "reason": "did not switch within the largest window"} in fitted["misses"]
    assert point_of(fitted, (0, 0))["functional_yield"] == 1.0
    rows = fit.points_text([fitted]).splitlines()
    assert rows[0] == ("corner,cell,arc,point,role,seeds,samples,switched,functional_yield,pooled_samples,"
                       "pooled_switched,yield_bound")
    assert f"tt_025C_0v50,{CELL},A->X,[4][0],lattice,1001,50,49,0.9800,,,0.9086018" in rows
    assert f"tt_025C_0v50,{CELL},A->X,[1][3],check,1001,50,50,1.0000,,,0.9418449" in rows
    assert f"tt_025C_0v50,{CELL},A->X,[2][2],lattice,1001,50,50,1.0000,50,50,0.9418449" in rows


def test_yield_bound_at_the_zero_failure_count():
    # Zero failures show 99.9% from 2,995 samples on: 0.05^(1/n) >= 0.999
    assert fit.yield_bound(2994, 2994) < 0.999 <= fit.yield_bound(2995, 2995)
    assert fit.yield_bound(2994, 2994) == pytest.approx(0.05 ** (1 / 2994), rel=1e-12)
    assert fit.yield_bound(200, 200) == pytest.approx(0.98513, abs=1e-5)


def test_yield_bound_with_failures():
    # One failure in 3,200 falls short of 99.9%
    assert fit.yield_bound(3200, 3199) == pytest.approx(0.998518, abs=1e-6)
    assert fit.yield_bound(3200, 3199) < 0.999

    # One failure in 50: at the bound, 49 or more of 50 switch with probability 0.05, by hand from the binomial
    # terms. The two-sided 95% interval, which puts 0.025 in that tail, has its bound at 0.8935, and twice the
    # failure share would put it at 0.8172, both far outside these tolerances.
    bound = fit.yield_bound(50, 49)
    assert bound == pytest.approx(0.908602, abs=1e-6)
    assert bound**50 + 50 * bound**49 * (1 - bound) == pytest.approx(0.05, abs=1e-9)
    assert fit.yield_bound(50, 0) == 0.0


@pytest.mark.parametrize("count", [(50, 51), (50, -1), (0, 0), (50.0, 50), ("50", 50), (True, True), (None, 50)])
def test_yield_bound_refuses_garbled_count(count):
    with pytest.raises(ValueError, match="is not a count"):
        fit.yield_bound(*count)


def with_lists(samples, seeds=tuple(range(1101, 1117)), failed=0):
    """The separate lists of the quantile check at the centre, 16 seeds of 50 instances, the first failed
    samples without a cell_rise value."""
    rng = np.random.default_rng(1101)
    nominal = nominal_cell()["arcs"][0]["tables"]
    count = 50 * len(seeds)
    tables = {table: nominal[table][2][2] * np.exp(0.3 * rng.standard_normal(count)) for table in nominal}
    tables["cell_rise"][:failed] = np.nan
    samples["lists"] = {"A->X": {"seeds": list(seeds), "tables": tables}}
    return samples


def test_centre_counts_the_separate_lists():
    # The centre's 50 fit samples and 800 list samples, 2 of which did not switch, count together; every
    # other point reports the bound of its own count
    fitted = fit_of(with_lists(samples_dict(), failed=2))
    centre = point_of(fitted, (2, 2))
    assert (centre["samples"], centre["switched"], centre["pooled_samples"], centre["pooled_switched"]) == \
        (50, 50, 850, 848)
    assert centre["yield_bound"] == pytest.approx(fit.yield_bound(850, 848), rel=1e-12)
    assert point_of(fitted, (0, 0))["yield_bound"] == pytest.approx(0.05 ** (1 / 50), rel=1e-12)
    assert point_of(fitted, (4, 0))["yield_bound"] == pytest.approx(fit.yield_bound(50, 49), rel=1e-12)
    assert all("pooled_samples" not in point for point in fitted["arcs"][0]["points"] if point is not centre)
    assert {"what": "A->X [2][2] separate lists", "value": "2 of 800 samples",
            "reason": "did not switch within the largest window"} in fitted["misses"]
    rows = fit.points_text([fitted]).splitlines()
    bound = math.floor(fit.yield_bound(850, 848) * 1e7) / 1e7
    assert f"tt_025C_0v50,{CELL},A->X,[2][2],lattice,1001,50,50,1.0000,850,848,{bound:.7f}" in rows


def test_lists_through_the_samples_file(tmp_path):
    samples = with_lists(samples_dict())
    fit.save_samples(tmp_path / "cell.npz", samples)
    (tmp_path / "nominal.json").write_text(json.dumps(nominal_cell()))
    from_files = fit.fit_cell(tmp_path / "cell.npz", tmp_path / "nominal.json", [3], LIMITS, SETTINGS)
    assert from_files == fit_of(samples)
    assert point_of(from_files, (2, 2))["pooled_samples"] == 850


@pytest.mark.parametrize("damage, message", [
    (lambda samples: with_lists(samples, seeds=(1001, 1101)), r"A->X \[2\]\[2\]: the separate lists share the "
                                                              r"seeds \[1001\] with the fit"),
    (lambda samples: with_lists(samples)["lists"]["A->X"]["seeds"].pop(),
     r"separate lists of 15 seeds of 50 instances hold 800 samples"),
    (lambda samples: with_lists(samples)["lists"]["A->X"]["tables"].update(cell_rise=np.ones(799)),
     r"A->X \[2\]\[2\] separate lists: tables of \[799, 800\] samples"),
    (lambda samples: samples["arcs"]["A->X"]["points"][(0, 0)]["tables"].update(cell_rise=np.ones(49)),
     r"A->X \[0\]\[0\]: tables of \[49, 50\] samples"),
])
def test_garbled_count_fails(damage, message):
    samples = samples_dict()
    damage(samples)
    with pytest.raises(ValueError, match=message):
        fit_of(samples)


def test_leakage_pins():
    fitted = fit_of()
    [state] = fitted["leakage"]
    assert state["when"] == "!A"
    assert set(state["pins"]) == {"VPWR", "KAPWR"}

    kapwr = state["pins"]["KAPWR"]
    assert kapwr["nominal"] == 2.0e-12
    assert kapwr["ratio"]["3"] == pytest.approx(kapwr["upper"]["3"] / 2.0e-12, rel=1e-12)
    assert kapwr["upper"]["3"] > kapwr["mean"] > kapwr["early"]["3"]

    vpwr = state["pins"]["VPWR"]
    assert vpwr["nominal"] == 0.0
    assert vpwr["upper"] == {"3": 0.0}
    assert vpwr["early"] == {"3": 0.0}
    assert vpwr["ratio"] == {"3": 1.0}
    assert vpwr["early_ratio"] == {"3": 1.0}
    assert vpwr["samples"] == 50


def test_bad_samples_become_misses():
    samples = samples_dict()
    samples["arcs"]["A->X"]["points"][(2, 2)]["tables"]["rise_transition"][7] = -1.0
    samples["leakage"]["!A"]["KAPWR"] = np.array([2.0e-12])
    fitted = fit_of(samples)

    assert "rise_transition" not in point_of(fitted, (2, 2))["tables"]
    assert "KAPWR" not in fitted["leakage"][0]["pins"]
    misses = {miss["what"]: miss for miss in fitted["misses"]}
    assert "not positive" in misses["A->X rise_transition [2][2]"]["value"]
    assert "at least two" in misses["!A KAPWR"]["value"]


def test_zero_samples_with_nonzero_nominal_miss():
    nominal = nominal_cell()
    nominal["leakage"][0]["current"]["VPWR"] = 1.0e-15
    fitted = fit_of(nominal=nominal)
    assert "VPWR" not in fitted["leakage"][0]["pins"]
    assert any(miss["what"] == "!A VPWR" for miss in fitted["misses"])


def test_unknown_arc_is_a_miss():
    samples = samples_dict()
    samples["arcs"]["SLEEP->X"] = samples["arcs"]["A->X"]
    fitted = fit_of(samples)
    assert [arc["related_pin"] for arc in fitted["arcs"]] == ["A"]
    assert any(miss["what"] == "SLEEP->X" for miss in fitted["misses"])


def test_point_outside_grid_fails():
    samples = samples_dict()
    points = samples["arcs"]["A->X"]["points"]
    points[(2, 5)] = points.pop((2, 4))
    with pytest.raises(ValueError, match="outside the nominal grid"):
        fit_of(samples)


def test_missing_lattice_point_fails():
    samples = samples_dict()
    del samples["arcs"]["A->X"]["points"][(0, 2)]
    with pytest.raises(ValueError, match=r"arc A->X: points \[\(0, 2\)\] have no samples"):
        fit_of(samples)


def test_npz_and_json_paths(tmp_path):
    samples = samples_dict()
    fit.save_samples(tmp_path / "cell.npz", samples)
    loaded = fit.load_samples(tmp_path / "cell.npz")
    assert loaded["centre"] == [2, 2]
    arc = loaded["arcs"]["A->X"]
    assert (arc["lattice"], arc["checks"], arc["paired"]) == (LINES, CHECKS, [1001])
    np.testing.assert_array_equal(arc["points"][(4, 0)]["tables"]["cell_fall"],
                                  samples["arcs"]["A->X"]["points"][(4, 0)]["tables"]["cell_fall"])
    np.testing.assert_array_equal(loaded["leakage"]["!A"]["KAPWR"], samples["leakage"]["!A"]["KAPWR"])

    (tmp_path / "nominal.json").write_text(json.dumps(nominal_cell()))
    from_files = fit.fit_cell(tmp_path / "cell.npz", tmp_path / "nominal.json", [3], LIMITS, SETTINGS)
    from_dicts = fit_of(samples)
    assert from_files == from_dicts

    path = fit.write_fit(from_files, tmp_path / "build")
    assert path == tmp_path / "build" / "fit" / "tt_025C_0v50" / f"{CELL}.json"
    assert json.loads(path.read_text()) == from_files


def test_level_keys():
    assert fit.level_key(3) == "3"
    assert fit.level_key(3.0) == "3"
    assert fit.level_key(2.5) == "2.5"


@pytest.mark.parametrize("damage", ["missing", "garbled", "no centre", "no seeds of a point"])
def test_bad_samples_file_fails_with_its_name(tmp_path, damage):
    path = tmp_path / "cell.npz"
    if damage == "garbled":
        path.write_bytes(b"not an npz file")
    elif damage != "missing":
        fit.save_samples(path, samples_dict())
        with np.load(path) as data:
            arrays = dict(data)
        if damage == "no centre":
            del arrays["centre"]
        else:
            del arrays["arcs/A->X/point_1_3/seeds"]
        np.savez(path, **arrays)
    with pytest.raises(ValueError, match=str(path)):
        fit.load_samples(path)
