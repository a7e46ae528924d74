"""The KAPWR cells switch and leak from KAPWR: the functional checks of their decks."""

from pathlib import Path

import numpy as np
import pytest

from palsub import characterise, config, kit, montecarlo, spice

CONFIG = Path(__file__).parent.parent / "configs" / "ci.toml"
CELL = "lpflow_clkbufkapwr_2"
LOADS = [0.0005, 0.005, 0.05]


@pytest.fixture(scope="module")
def setup():
    return config.load(CONFIG)


@pytest.fixture(scope="module")
def cell(setup):
    return next(cell for cell in setup["cells"] if cell.name == CELL)


def corner_of(setup, section="ss"):
    return characterise.Corner("ss_n40C_1v28", "ss", -40, 1.28, str(setup["kit"].models),
                               str(setup["kit"].netlist), section)


@pytest.fixture(scope="module")
def ramp():
    """Conventions with the kit's thresholds and a straight ramp, enough for the arc decks."""
    found = {"thresholds": {}, "driver_waveform": {"time_per_transition": [0, 0.8333333, 1.6666667]}}
    for edge in ("rise", "fall"):
        found["thresholds"].update({f"input_threshold_pct_{edge}": 50.0, f"output_threshold_pct_{edge}": 50.0,
                                    f"slew_lower_threshold_pct_{edge}": 20.0,
                                    f"slew_upper_threshold_pct_{edge}": 80.0})
    return found


def test_clkbufkapwr_switches(setup, cell, ramp, tmp_path):
    units = [characterise.Unit(cell, corner_of(setup), arc, [0.1], [0.0005, 0.1], 20e-9, "kapwr")
             for arc in characterise.prepare_arcs(cell)]
    characterise.run_units(units, ramp, tmp_path, 2, doublings=2)
    for unit in units:
        for tag, _, load in unit.points:
            edges = unit.measured[tag]
            assert isinstance(edges, dict), f"{cell.full} at {load} pF: {edges}"
            assert 0 < edges["delay1"] < 5 and 0 < edges["delay2"] < 5, f"delays {edges} ns"


def test_clkbufkapwr_leaks_from_kapwr(setup, cell, tmp_path):
    corner = corner_of(setup)
    result = spice.run(spice.Job("leakage", characterise.leakage_deck(cell, corner)), tmp_path)
    assert not result.errors, result.errors
    states, misses = characterise.read_leakage(result, cell, corner.vdd)
    assert not misses, misses
    for state in states:
        assert state["current"]["KAPWR"] > 0, f"{state['when']}: KAPWR draws {state['current']['KAPWR']} A"


def test_clkbufkapwr_sample_deck(setup, cell, ramp, tmp_path):
    # Three mismatch instances switch through arc A and leak from KAPWR in both states
    corner = corner_of(setup, "ss_mm")
    arc = characterise.prepare_arcs(cell)[0]
    plan = [("arc_A", arc, 0.1, 20e-9)]
    deck = montecarlo.sample_deck(cell, corner, 7, LOADS, plan, ramp)
    result = spice.run(spice.Job("sample", deck), tmp_path)
    assert not result.errors, result.errors
    found, short, reasons = montecarlo.read_sample(result, cell, corner, plan, len(LOADS), ramp)
    assert not reasons, f"sample deck: {reasons}"
    assert short == set()
    for when, pins in found["leakage"].items():
        assert len(pins["KAPWR"]) == len(LOADS) and np.all(pins["KAPWR"] > 0), f"sample deck: {when} {pins}"


def rails_in_decks(cell, setup, ramp):
    """The node or level that each deck of the cell gives KAPWR."""
    corner = corner_of(setup)
    arc = characterise.prepare_arcs(cell)[0]
    port = cell.ports.index("KAPWR")

    def node(deck, name):
        line = next(line for line in deck.splitlines() if line.startswith(f"x{name} "))
        return line.split()[1 + port]

    arc_deck, _ = characterise.arc_deck(cell, corner, arc, [("grid_0_0_0", 0.1, 0.001)], 20e-9, ramp)
    capacitance = characterise.capacitance_deck(cell, corner, 0.1, 0.001, 20e-9, ramp)
    leakage = characterise.leakage_deck(cell, corner)
    sample = montecarlo.sample_deck(cell, corner, 7, [0.001], [("arc_A", arc, 0.1, 20e-9)], ramp)
    level = {line.split()[1]: float(line.split()[3]) for deck in (leakage, sample)
             for line in deck.splitlines() if line.startswith("vKAPWR")}
    return {"arc": node(arc_deck, "grid_0_0_0"), "capacitance": node(capacitance, "A"),
            "leakage": level[node(leakage, "cell")], "sample": level[node(sample, "0")]}


def test_one_supply_map(setup, cell, ramp, monkeypatch):
    # Every deck takes KAPWR's rail from the cell's supply map, so moving it there moves it in all
    assert rails_in_decks(cell, setup, ramp) == {"arc": "supply", "capacitance": "supply", "leakage": 1.28,
                                                 "sample": 1.28}
    monkeypatch.setitem(kit.RAILS, "KAPWR", "ground")
    assert rails_in_decks(cell, setup, ramp) == {"arc": "ground", "capacitance": "ground", "leakage": 0.0,
                                                 "sample": 0.0}
