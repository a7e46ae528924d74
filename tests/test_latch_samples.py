"""The latch in sample decks: its enable stimulus against the nominal deck, and its stored values."""

import numpy as np
import pytest

from palsub import characterise, latch, montecarlo, spice

SLEW = 0.1             # ns, the measured edge
QUICK = 0.05           # ns, the other edges
LOAD = 0.005           # pF
WINDOW = 20e-9         # s, several times the settling time at 1.28 V
COUNT = 4              # instances of the mismatch decks
EDGES = ("delay1", "slew1", "delay2", "slew2")


@pytest.fixture(scope="module")
def cell(ci_kit):
    return ci_kit.cell("lpflow_inputisolatch_1")


def nominal_of(cell):
    return {"index": {"slew": [QUICK, SLEW], "load": [LOAD]},
            "arcs": [{"related_pin": pin, "settle": [[1.0], [1.0]]} for pin in ("D", "SLEEP_B")]}


def plan_of(cell):
    arcs = {arc["related_pin"]: arc for arc in montecarlo.arcs_of(cell, nominal_of(cell))}
    return [montecarlo.Transient(f"arc_{pin}", arcs[pin], SLEW, WINDOW) for pin in ("D", "SLEEP_B")]


@pytest.fixture(scope="module")
def second_simulation(cell, slow, kit_conventions, tmp_path_factory):
    """The sample deck with the nominal section, and the nominal decks of both arcs at the same point."""
    corner = slow("ss")
    root = tmp_path_factory.mktemp("latch_second")
    sample = spice.run(spice.Job("sample", montecarlo.sample_deck(cell, corner, 7, [LOAD], plan_of(cell),
                                                                  kit_conventions, None)), root)
    assert sample.errors == []
    found, short, reasons = montecarlo.read_sample(sample, cell, corner, plan_of(cell), 1, kit_conventions, None)
    assert not short and not reasons, reasons
    units = latch.units_of(cell, corner, [SLEW], [LOAD], WINDOW, "nominal", QUICK)
    characterise.run_units(units, kit_conventions, root, 2, 0)
    return found, {unit.arc["related_pin"]: unit.measured[unit.points[0][0]] for unit in units}


@pytest.mark.parametrize("pin", ["D", "SLEEP_B"])
def test_sample_deck_agrees_with_nominal_deck(second_simulation, pin):
    # Pulses that alter can change stand in for the nominal deck's PWL, with the same state before each edge
    found, nominal = second_simulation
    tables = found["edges"][f"arc_{pin}"]
    for table, edge in zip(("cell_rise", "rise_transition", "cell_fall", "fall_transition"), EDGES):
        assert tables[table][0] == pytest.approx(nominal[pin][edge], rel=0.005), (pin, table)


def test_enable_pulses_repeat_the_stimulus(kit_conventions):
    # SLEEP_B's second fall and rise land where the timing puts them
    times = latch.sample_timing(WINDOW, 1e-9, 5e-11)
    enable, data = latch.sample_alters(1.28, times)
    high, low, delay, fall, rise, width, period = [float(value) for value in enable.split("[ ")[1].split()[:7]]
    assert (high, low) == (1.28, 0.0)
    assert delay + period == pytest.approx(times["close2"])
    assert delay + period + fall + width == pytest.approx(times["second"])
    assert delay + 2 * period == pytest.approx(times["stop"])
    low, high, delay, _, _, width, _ = [float(value) for value in data.split("[ ")[1].split()[:7]]
    assert delay == pytest.approx(times["data1"]) and delay + 5e-11 + width == pytest.approx(times["data2"])


@pytest.fixture(scope="module")
def stored(cell, slow, kit_conventions, tmp_path_factory):
    """The leakage decks of both stored values, COUNT mismatch instances each, of one seed."""
    corner = slow("ss_mm")
    root = tmp_path_factory.mktemp("latch_stored")
    results = []
    for number in (0, 1):
        deck = montecarlo.sample_deck(cell, corner, 7, [LOAD] * COUNT, [], kit_conventions, number)
        results.append(spice.run(spice.Job(f"stored{number}", deck), root))
        assert results[-1].errors == []
    return corner, results


def test_stored_one_read_back(cell, stored, kit_conventions):
    # A stored 1 holds Q at the rail on every instance before its current is taken
    corner, results = stored
    for number, (states, value) in enumerate(montecarlo.leakage_sets(cell)):
        for state_number, state in enumerate(states):
            assert state["Q"] == value
            for instance in range(COUNT):
                level = results[number].get(f"level{state_number}_0_{instance}")
                assert level == pytest.approx(value * corner.vdd, abs=0.01 * corner.vdd), (state, instance)
        found, _, reasons = montecarlo.read_sample(results[number], cell, corner, [], COUNT, kit_conventions, number)
        assert reasons == []
        for when, pins in found["leakage"].items():
            assert when.endswith("&Q" if value else "&!Q")
            assert all(len(values) == COUNT and np.all(values > 0) for pin, values in pins.items()
                       if pin in cell.power_pins), when


def test_lost_value_is_a_miss(cell, stored, kit_conventions):
    # An instance that lost its stored 1 fails that state and is not counted in the state of a stored 0
    corner, results = stored
    values = dict(results[1].values)
    for step in range(len(characterise.GMIN_LADDER)):
        values[f"level2_{step}_3"] = 0.0
    found, _, reasons = montecarlo.read_sample(spice.Result("stored1", values), cell, corner, [], COUNT,
                                               kit_conventions, 1)
    assert reasons == ["leakage !D&!SLEEP_B&Q instance 3: output at 0.0 V"]
    assert found["failed"]["!D&!SLEEP_B&Q"]["VPWR"] == 1
    assert len(found["leakage"]["!D&!SLEEP_B&Q"]["VPWR"]) == COUNT - 1
    assert "!D&!SLEEP_B&!Q" not in found["leakage"]


def test_missing_level_fails(cell, stored, kit_conventions):
    # A stored-value state whose output level was never printed has no sample
    corner, results = stored
    values = {name: value for name, value in results[0].values.items() if not name.startswith("level1_")}
    found, _, reasons = montecarlo.read_sample(spice.Result("stored0", values), cell, corner, [], COUNT,
                                               kit_conventions, 0)
    assert len(reasons) == COUNT and all(text.startswith("leakage !D&!SLEEP_B&!Q instance") for text in reasons)
    assert len(found["leakage"]["!D&!SLEEP_B&!Q"]["VPWR"]) == 0


def test_latch_sets_take_their_own_decks(cell, slow, kit_conventions, monkeypatch, tmp_path):
    # A main seed list of the latch runs its transients and one deck per stored value, each with its nodesets
    written = []

    def run_all(jobs, root, workers):
        written.extend(jobs)
        return [spice.Result(job.name, {}) for job in jobs]

    monkeypatch.setattr(spice, "run_all", run_all)
    request = montecarlo.Request(cell, slow("ss_mm"), 7, 2, LOAD, plan_of(cell), True)
    montecarlo.run_requests({"key": request}, 0, kit_conventions, tmp_path, 1, "test", 4)
    names = [job.name.rsplit("_", 1)[1] for job in written]
    assert names == ["0", "leakage0", "leakage1"]
    assert ".nodeset" not in written[0].deck and "op" not in written[0].deck.split()
    for job, value in zip(written[1:], (0, 1)):
        assert "tran " not in job.deck
        assert f"v(x1.{latch.LOOP_TRUE})={1.28 * value}" in job.deck
