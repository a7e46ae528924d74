"""Libraries at an unseen supply from a small build of two simulated supplies."""

import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from palsub import characterise, cli, supply

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SUPPLIES = {"tt_025C_0v50": (0.5, 1.5), "tt_025C_0v70": (0.7, 0.8)}


def scaled_tables(arc, factor):
    return {name: [[value * factor for value in row] for row in rows] for name, rows in arc["tables"].items()}


@pytest.fixture
def build(tmp_path, kit_conventions):
    """Nominal data of inputiso1p_1 at two tt supplies, its delays 1.5 and 0.8 times the case's, and fits
    whose every point switched."""
    data = json.loads((CASES / "nominal" / f"{CELL}.json").read_text())
    points = []
    for name, (vdd, factor) in SUPPLIES.items():
        corner = {**data["corner"], "name": name, "vdd": vdd}
        found = {**data, "corner": corner,
                 "arcs": [{**arc, "tables": scaled_tables(arc, factor)} for arc in data["arcs"]]}
        (tmp_path / "nominal" / name).mkdir(parents=True)
        (tmp_path / "nominal" / name / f"{CELL}.json").write_text(json.dumps(found))
        (tmp_path / "fit" / name).mkdir(parents=True)
        (tmp_path / "fit" / name / f"{CELL}.json").write_text(json.dumps(
            {"arcs": [{"points": [{"functional_yield": 1.0}]}]}))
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
    (build / "fit" / "tt_025C_0v50" / f"{CELL}.json").write_text(json.dumps(
        {"arcs": [{"points": [{"functional_yield": 0.99}]}]}))
    with pytest.raises(supply.SupplyError, match="0.55 V lies below the lowest supply .* 0.7 V"):
        cli.interpolated(setup, build, {"process": "tt", "temp": 25, "vdd": 0.55}, "test run")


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
