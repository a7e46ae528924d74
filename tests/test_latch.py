"""The latch's delay decks and its stored-value leakage states at one point."""

import pytest

from palsub import characterise, latch, spice

VDD = 1.28


@pytest.fixture(scope="module")
def slow(ci_kit):
    return characterise.Corner("ss_n40C_1v28", "ss", -40, VDD, str(ci_kit.models), str(ci_kit.netlist), "ss")


@pytest.fixture(scope="module")
def cell(ci_kit):
    return ci_kit.cell("lpflow_inputisolatch_1")


def test_delay_arcs(cell, slow, kit_conventions, tmp_path):
    # D to Q while transparent and SLEEP_B to Q on its rising edge, both Q edges each
    units = latch.units_of(cell, slow, [0.1], [0.0005, 0.05], 20e-9, "latch", 0.1)
    characterise.run_units(units, kit_conventions, tmp_path, 4, 2)
    for unit in units:
        for tag, _, load in unit.points:
            edges = unit.measured[tag]
            assert isinstance(edges, dict), f"{unit.arc['related_pin']} at {load} pF: {edges}"
            assert 0 < edges["delay1"] < 10 and 0 < edges["delay2"] < 10, edges
            assert edges["slew1"] > 0 and edges["slew2"] > 0, edges


def test_stored_value_states(cell, slow, tmp_path):
    # Each stored value holds Q at its rail in every state that keeps it
    results = [spice.run(spice.Job(f"leakage_{stored}", latch.leakage_deck(cell, slow, stored)), tmp_path)
               for stored in (0, 1)]
    assert not any(result.errors for result in results)
    states, misses = latch.read_leakage(results, cell, VDD)
    assert not misses, misses
    assert len(states) == len(latch.leakage_states(0)) + len(latch.leakage_states(1))
    assert all(sum(state["power"].values()) > 0 for state in states)


def test_pilot_that_never_settles(cell, slow, kit_conventions, ci_limits, ci_kit, monkeypatch, tmp_path):
    # A latch whose pilot edges never settle is left out with its misses, and nothing raises, so the
    # other cells of the nominal step go on
    def run_units(units, conventions, root, workers, doublings, extra=(), **options):
        for unit in units:
            if unit.cell.latch:
                unit.measured = {tag: "functional: never reached its rail within the largest window, output at 0.6 V"
                                 for tag, _, _ in unit.points}
            else:
                unit.measured = {tag: {"delay1": 1.0, "delay2": 1.0, "slew1": 1.0 + 10 * load, "slew2": 1.0,
                                       "settle1": 2.0, "settle2": 2.0} for tag, _, load in unit.points}
        return [spice.Result(job.name, {}) for job in extra]

    monkeypatch.setattr(characterise, "run_units", run_units)
    plain = ci_kit.cell("lpflow_inputiso1p_1")
    conventions = {**kit_conventions, "kit_load_index": {name: [0.0005, 0.005, 0.05] for name in (cell.full, plain.full)},
                   "index_shape": {"points": 3}}
    found = characterise.characterise([plain, cell], [slow], conventions, ci_limits, tmp_path, 1, 0,
                                      lambda name: 13.7632)
    latch_found = found[(slow.name, cell.full)]
    assert "index" not in latch_found and latch_found["arcs"] == []
    assert latch_found["misses"][-1] == {"what": f"{cell.full} pilot", "reason": "no pilot edge settled"}
    assert len(latch_found["misses"]) == 1 + 2 * 2
    assert len(found[(slow.name, plain.full)]["arcs"]) == 2
