"""The sample deck benchmark on two samples: both layouts switch, and the ratio is their seconds."""

import json
from pathlib import Path

import pytest

from palsub import bench

NOMINAL = Path(__file__).parent / "cases" / "liberty" / "nominal" / "sky130_fd_sc_hd__lpflow_inputiso1p_1.json"


@pytest.fixture(scope="module")
def found(ci_kit, typical, kit_conventions, tmp_path_factory):
    nominal = json.loads(NOMINAL.read_text())
    for arc in nominal["arcs"]:
        arc["settle"] = [[2000.0] * len(nominal["index"]["load"]) for _ in nominal["index"]["slew"]]
    return bench.montecarlo_bench(ci_kit.cell("lpflow_inputiso1p_1"), typical("tt_mm"), nominal, 2,
                                  kit_conventions, tmp_path_factory.mktemp("bench"), 3, {"A": 0.3, "SLEEP": 0.3})


def test_bench_ratio(found):
    assert (found["samples"], found["transients"], found["point"]) == (2, 2, [3, 3])
    assert found["ratio"] == pytest.approx(found["alone_seconds"] / found["together_seconds"])
    assert found["together_rate"] == pytest.approx(2 / found["together_seconds"])
    # Two decks that each load the models cost more than one deck of two instances
    assert found["ratio"] > 1


def test_bench_text(found):
    text = bench.montecarlo_text(found, "configuration test at revision abc1234")
    assert "from configuration test at revision abc1234" in text
    assert f"| one instance a deck | 2 | {found['alone_seconds']:.1f} |" in text
    assert f"gives {found['ratio']:.1f} times the samples" in text


# The nominal grid benchmark on a small grid at ss

@pytest.fixture(scope="module")
def nominal_found(ci_kit, slow, kit_conventions, tmp_path_factory):
    from palsub import characterise
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    unit = characterise.units_of(cell, slow("ss"), [0.01, 10.0], [0.0005, 0.05], 20e-9, "bench")[0]
    return bench.nominal_bench(unit, kit_conventions, tmp_path_factory.mktemp("nominal"), 4, 16)


def test_nominal_bench(nominal_found):
    assert (nominal_found["points"], nominal_found["decks"]) == (4, 2)
    assert nominal_found["ratio"] == pytest.approx(nominal_found["points_seconds"] / nominal_found["decks_seconds"])
    # Four runs that each load the models cost more than two decks of two points
    assert nominal_found["ratio"] > 1
    assert nominal_found["largest_difference"] < 0.005


def test_nominal_bench_text(nominal_found):
    text = bench.nominal_text(nominal_found, "configuration test at revision abc1234")
    assert "from configuration test at revision abc1234" in text
    assert f"| one run per point | 4 | {nominal_found['points_seconds']:.1f} |" in text
    assert f"a ratio of {nominal_found['ratio']:.1f}" in text
