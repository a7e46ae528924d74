"""Per-arc and per-state fits of one cell from a samples dict and nominal data."""

import json
import math

import numpy as np
import pytest

from palsub import fit, lognormal

CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
POINT = {"slew_index": 1, "load_index": 2}


def nominal_cell():
    """Nominal data of a KAPWR buffer on a 3 x 3 grid, every table entry different."""
    rise = [[1.0, 1.2, 1.5], [1.1, 1.3, 1.6], [1.4, 1.7, 2.1]]
    fall = [[0.8, 1.0, 1.3], [0.9, 1.1, 1.4], [1.2, 1.5, 1.9]]
    return {
        "cell": CELL,
        "corner": {"name": "tt_025C_0v50", "process": "tt", "temp": 25.0, "vdd": 0.50},
        "supply_pin": "KAPWR",
        "pg_pins": {"VPWR": "primary_power", "KAPWR": "backup_power", "VGND": "primary_ground",
                    "VPB": "nwell", "VNB": "pwell"},
        "index": {"slew": [0.1, 0.5, 2.5], "load": [0.001, 0.01, 0.1]},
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
    """Log-normal draws around the nominal values at POINT, with one failed cell_fall sample."""
    rng = np.random.default_rng(1001)
    return {
        "point": dict(POINT),
        "seeds": [1001],
        "arcs": {"A->X": {"cell_rise": rng.lognormal(math.log(1.6), 0.4, 50),
                          "cell_fall": rng.lognormal(math.log(1.4), 0.3, 49),
                          "rise_transition": rng.lognormal(math.log(3.2), 0.4, 50),
                          "fall_transition": rng.lognormal(math.log(2.8), 0.3, 50)}},
        "leakage": {"!A": {"VPWR": np.zeros(50),
                           "KAPWR": rng.lognormal(math.log(2.0e-12), 0.8, 50),
                           "VGND": -rng.lognormal(math.log(2.0e-12), 0.8, 50)}},
        "failed": {"A->X": {"cell_fall": 1}},
    }


def test_arc_table_fields():
    fitted = fit.fit_cell(samples_dict(), nominal_cell(), [3, 1])
    assert fitted["cell"] == CELL
    assert fitted["point"] == POINT
    assert fitted["samples"] == 50
    assert fitted["seeds"] == [1001]

    [arc] = fitted["arcs"]
    assert (arc["related_pin"], arc["pin"]) == ("A", "X")
    assert set(arc["tables"]) == set(fit.TABLES)

    entry = arc["tables"]["cell_rise"]
    assert entry["nominal"] == 1.6
    values = samples_dict()["arcs"]["A->X"]["cell_rise"]
    direct = lognormal.fit(values, 3)
    for key in ("samples", "mean", "sigma", "mu_ln", "sigma_ln", "mu_g", "sigma_g"):
        assert entry[key] == pytest.approx(direct[key], rel=1e-12), f"{key} is {entry[key]}, direct fit {direct[key]}"
    assert entry["upper"]["3"] == pytest.approx(direct["upper"], rel=1e-12)
    assert entry["early"]["3"] == pytest.approx(direct["early"], rel=1e-12)
    for key in ("3", "1"):
        assert entry["ratio"][key] == pytest.approx(entry["upper"][key] / 1.6, rel=1e-12)
        assert entry["early_ratio"][key] == pytest.approx(entry["early"][key] / 1.6, rel=1e-12)
    assert entry["upper"]["3"] > entry["upper"]["1"] > entry["early"]["1"] > entry["early"]["3"]
    assert entry["functional_yield"] == 1.0


def test_failed_samples_set_functional_yield_and_miss():
    fitted = fit.fit_cell(samples_dict(), nominal_cell(), [3])
    entry = fitted["arcs"][0]["tables"]["cell_fall"]
    assert entry["samples"] == 49
    assert entry["functional_yield"] == pytest.approx(49 / 50)
    assert entry["nominal"] == 1.4
    assert fitted["misses"] == [{"what": "A->X cell_fall [1][2]", "value": "1 of 50 samples",
                                 "reason": "the output did not reach its rail"}]


def test_leakage_pins():
    fitted = fit.fit_cell(samples_dict(), nominal_cell(), [3])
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
    samples["arcs"]["A->X"]["rise_transition"][7] = np.nan
    samples["leakage"]["!A"]["KAPWR"] = np.array([2.0e-12])
    fitted = fit.fit_cell(samples, nominal_cell(), [3])

    assert "rise_transition" not in fitted["arcs"][0]["tables"]
    assert "KAPWR" not in fitted["leakage"][0]["pins"]
    misses = {miss["what"]: miss for miss in fitted["misses"]}
    assert "not finite" in misses["A->X rise_transition [1][2]"]["value"]
    assert "at least two" in misses["!A KAPWR"]["value"]


def test_zero_samples_with_nonzero_nominal_miss():
    nominal = nominal_cell()
    nominal["leakage"][0]["current"]["VPWR"] = 1.0e-15
    fitted = fit.fit_cell(samples_dict(), nominal, [3])
    assert "VPWR" not in fitted["leakage"][0]["pins"]
    assert any(miss["what"] == "!A VPWR" for miss in fitted["misses"])


def test_unknown_arc_is_a_miss():
    samples = samples_dict()
    samples["arcs"]["SLEEP->X"] = {"cell_rise": np.full(50, 1.0)}
    fitted = fit.fit_cell(samples, nominal_cell(), [3])
    assert [arc["related_pin"] for arc in fitted["arcs"]] == ["A"]
    assert any(miss["what"] == "SLEEP->X" for miss in fitted["misses"])


def test_point_outside_grid_fails():
    samples = samples_dict()
    samples["point"]["load_index"] = 3
    with pytest.raises(ValueError, match="outside the nominal grid"):
        fit.fit_cell(samples, nominal_cell(), [3])


def test_npz_and_json_paths(tmp_path):
    samples = samples_dict()
    fit.save_samples(tmp_path / "cell.npz", samples)
    loaded = fit.load_samples(tmp_path / "cell.npz")
    assert loaded["point"] == POINT
    assert loaded["failed"] == {"A->X": {"cell_fall": 1}}
    np.testing.assert_array_equal(loaded["leakage"]["!A"]["KAPWR"], samples["leakage"]["!A"]["KAPWR"])

    (tmp_path / "nominal.json").write_text(json.dumps(nominal_cell()))
    from_files = fit.fit_cell(tmp_path / "cell.npz", tmp_path / "nominal.json", [3])
    from_dicts = fit.fit_cell(samples, nominal_cell(), [3])
    assert from_files == from_dicts

    path = fit.write_fit(from_files, tmp_path / "build")
    assert path == tmp_path / "build" / "fit" / "tt_025C_0v50" / f"{CELL}.json"
    assert json.loads(path.read_text()) == from_files


def test_level_keys():
    assert fit.level_key(3) == "3"
    assert fit.level_key(3.0) == "3"
    assert fit.level_key(2.5) == "2.5"
