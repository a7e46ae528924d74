"""Libraries at an unseen supply from a small build of two simulated supplies."""

import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from palsub import characterise, cli, supply

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SUPPLIES = {"tt_025C_0v50": (0.5, 1.5), "tt_025C_0v70": (0.7, 0.8)}


def fitted(centre=(3400, 3400), other=(50, 50)):
    """Fit of A->X: its centre's count, 200 fit samples and 16 separate lists of 200 by default, and a corner
    point of its lattice."""
    return {"cell": CELL, "centre": [3, 3], "arcs": [{"related_pin": "A", "pin": "X", "points": [
        {"slew_index": 3, "load_index": 3, "role": "lattice", "samples": 200, "switched": 200,
         "functional_yield": 1.0, "pooled_samples": centre[0], "pooled_switched": centre[1]},
        {"slew_index": 0, "load_index": 0, "role": "lattice", "samples": other[0], "switched": other[1],
         "functional_yield": other[1] / other[0]}]}]}


def scaled_tables(arc, factor):
    return {name: [[value * factor for value in row] for row in rows] for name, rows in arc["tables"].items()}


@pytest.fixture
def build(tmp_path, kit_conventions):
    """Nominal data of inputiso1p_1 at two tt supplies, its delays 1.5 and 0.8 times the case's, and fits
    whose every point switched, with the release's count at the centre."""
    data = json.loads((CASES / "nominal" / f"{CELL}.json").read_text())
    points = []
    for name, (vdd, factor) in SUPPLIES.items():
        corner = {**data["corner"], "name": name, "vdd": vdd}
        found = {**data, "corner": corner,
                 "arcs": [{**arc, "tables": scaled_tables(arc, factor)} for arc in data["arcs"]]}
        (tmp_path / "nominal" / name).mkdir(parents=True)
        (tmp_path / "nominal" / name / f"{CELL}.json").write_text(json.dumps(found))
        (tmp_path / "fit" / name).mkdir(parents=True)
        (tmp_path / "fit" / name / f"{CELL}.json").write_text(json.dumps(fitted()))
        points.append({"corner": name, "process": "tt", "temp": 25, "k": None, "vdd": vdd, "vt_ref": 0.75})
    (tmp_path / "thresholds.json").write_text(json.dumps({"supplies": points, "unseen": []}))
    (tmp_path / "conventions.json").write_text(json.dumps(kit_conventions))
    return tmp_path


@pytest.fixture
def setup(ci_kit):
    return {"cells": [ci_kit.cell("lpflow_inputiso1p_1")], "leave_out": {}, "unsampled": {}, "levels": [],
            "kit": ci_kit}


def test_nominal_library_at_unseen_supply(build, setup):
    point = {"process": "tt", "temp": 25, "vdd": 0.6}
    stems, left = cli.interpolated(setup, build, point, "test run")
    assert stems == ["palsub_lpflow__tt_025C_0v60__nominal"] and left == []
    path = build / "lib" / "tt_025C_0v60" / "palsub_lpflow__tt_025C_0v60__nominal.lib"
    library = parse_liberty(path.read_text())
    assert library.args[0].value == "palsub_lpflow__tt_025C_0v60__nominal"
    # Halfway in the supply, the same index at both: sqrt(1.5 x 0.8) times the case's entry
    data = json.loads((CASES / "nominal" / f"{CELL}.json").read_text())
    pin = library.get_group("cell", CELL).get_group("pin", "X")
    arc = data["arcs"][0]
    timing = next(group for group in pin.get_groups("timing") if group["related_pin"] == arc["related_pin"])
    values = timing.get_group("cell_rise").get_array("values")
    assert values[6][6] == pytest.approx(arc["tables"]["cell_rise"][6][6] * (1.5 * 0.8) ** 0.5, rel=1e-5)
    assert values[2][4] == pytest.approx(arc["tables"]["cell_rise"][2][4] * (1.5 * 0.8) ** 0.5, rel=1e-5)


def test_supply_just_outside_refused(build, setup):
    with pytest.raises(supply.SupplyError, match="0.701 V lies outside the simulated range"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.701}, "test run")
    assert not (build / "lib").exists()


def test_supply_below_functional_limit_refused(build, setup):
    # The CI sample's count at the centre, 200 fit samples and 4 separate lists of 200, shows 99.70%
    (build / "fit" / "tt_025C_0v50" / f"{CELL}.json").write_text(json.dumps(fitted((1000, 1000))))
    with pytest.raises(supply.SupplyError, match=r"0.55 V lies below the lowest supply .* 0.7 V\)\. At 0.5 V the "
                                                 r"least lower bound is 99.70087% at .*A->X centre \[3\]\[3\], "
                                                 r"where 1,000 of 1,000 samples .* 2,995 samples"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.55}, "test run")
    assert not (build / "lib").exists()


def test_centre_at_the_zero_failure_count(build, setup):
    # 2,995 samples at the centre with no failure reach 99.9%, 2,994 do not
    path = build / "fit" / "tt_025C_0v50" / f"{CELL}.json"
    path.write_text(json.dumps(fitted((2995, 2995))))
    assert cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.55}, "test run")[0]
    path.write_text(json.dumps(fitted((2994, 2994))))
    with pytest.raises(supply.SupplyError, match="99.89999% .* 2,994 of 2,994 samples"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.55}, "test run")


def test_lost_sample_away_from_centre_refused(build, setup):
    (build / "fit" / "tt_025C_0v50" / f"{CELL}.json").write_text(json.dumps(fitted(other=(50, 49))))
    with pytest.raises(supply.SupplyError, match=r"At 0.5 V 1 of 50 samples did not switch at .*A->X \[0\]\[0\], "
                                                 r"which already leaves that cell out of the yield-level libraries"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.55}, "test run")


@pytest.mark.parametrize("field", ["pooled_samples", "pooled_switched"])
def test_missing_count_fails(build, setup, field):
    found = fitted()
    del found["arcs"][0]["points"][0][field]
    (build / "fit" / "tt_025C_0v70" / f"{CELL}.json").write_text(json.dumps(found))
    with pytest.raises(supply.SupplyError, match=f"0.7 V {CELL} A->X \\[3\\]\\[3\\]: no {field} in the fit"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.6}, "test run")


def test_garbled_count_fails(build, setup):
    found = fitted()
    found["arcs"][0]["points"][1]["switched"] = "all"
    (build / "fit" / "tt_025C_0v70" / f"{CELL}.json").write_text(json.dumps(found))
    with pytest.raises(supply.SupplyError, match="samples and switched, 'all' of 50 samples switched is not a count"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.6}, "test run")


def test_garbled_neighbour_fails_with_its_name(build, setup):
    path = build / "nominal" / "tt_025C_0v70" / f"{CELL}.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError, match=f"{path}: not JSON"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.6}, "test run")


def test_corners_of_build(build, setup):
    # The two simulated supplies, nominal and mismatch sections
    found = cli.corners_of(setup, build)
    assert [(nominal.name, mismatch.section) for nominal, mismatch in found] == [
        ("tt_025C_0v50", "tt_mm"), ("tt_025C_0v70", "tt_mm")]
    assert isinstance(found[0][0], characterise.Corner)
