"""The KAPWR cells switch and leak from KAPWR: the functional checks of their decks."""

from pathlib import Path

import pytest

from palsub import characterise, config, spice

CONFIG = Path(__file__).parent.parent / "configs" / "ci.toml"


@pytest.fixture(scope="module")
def setup():
    return config.load(CONFIG)


def corner_of(setup):
    return characterise.Corner("ss_n40C_1v28", "ss", -40, 1.28, str(setup["kit"].models),
                               str(setup["kit"].netlist), "ss")


def test_clkbufkapwr_switches(setup, tmp_path):
    cell = next(cell for cell in setup["cells"] if cell.name == "lpflow_clkbufkapwr_2")
    conventions = {"thresholds": {}, "driver_waveform": {"time_per_transition": [0, 0.8333333, 1.6666667]}}
    for edge in ("rise", "fall"):
        conventions["thresholds"].update({f"input_threshold_pct_{edge}": 50.0, f"output_threshold_pct_{edge}": 50.0,
                                          f"slew_lower_threshold_pct_{edge}": 20.0,
                                          f"slew_upper_threshold_pct_{edge}": 80.0})
    units = [characterise.Unit(cell, corner_of(setup), arc, [0.1], [0.0005, 0.1], 20e-9, "kapwr")
             for arc in characterise.prepare_arcs(cell)]
    characterise.run_units(units, conventions, tmp_path, 2, doublings=2)
    for unit in units:
        for tag, _, load in unit.points:
            edges = unit.measured[tag]
            assert isinstance(edges, dict), f"{cell.full} at {load} pF: {edges}"
            assert 0 < edges["delay1"] < 5 and 0 < edges["delay2"] < 5, f"delays {edges} ns"


def test_clkbufkapwr_leaks_from_kapwr(setup, tmp_path):
    cell = next(cell for cell in setup["cells"] if cell.name == "lpflow_clkbufkapwr_2")
    corner = corner_of(setup)
    result = spice.run(spice.Job("leakage", characterise.leakage_deck(cell, corner)), tmp_path)
    assert not result.errors, result.errors
    states, misses = characterise.read_leakage(result, cell, corner.vdd)
    assert not misses, misses
    for state in states:
        assert state["current"]["KAPWR"] > 0, f"{state['when']}: KAPWR draws {state['current']['KAPWR']} A"
