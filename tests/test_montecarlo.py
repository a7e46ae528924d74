"""The Monte Carlo sample deck: one silicon draw per instance, kept across alter, and no sample dropped."""

import numpy as np
import pytest

from palsub import characterise, montecarlo, spice

CELL = "lpflow_inputiso1p_1"
SEED = 7
SLEW = 27.0            # ns, a fast input edge at 0.6 V
LOAD = 0.003           # pF, near the centre of the kit's load index for this cell
SETTLE = 500.0         # ns, above the settling time of an instance with LOAD
SLOW = 2               # the instance with ten times the load
LOADS = [LOAD, LOAD, 10 * LOAD, LOAD]
EDGES = ("delay1", "slew1", "delay2", "slew2")


@pytest.fixture(scope="module")
def cell(ci_kit):
    return ci_kit.cell(CELL)


@pytest.fixture(scope="module")
def corner(typical):
    return typical("tt_mm")


@pytest.fixture(scope="module")
def plan(cell):
    """Arc A, then SLEEP, then A again, each in the window that the pilot deck would use."""
    nominal = {"index": {"slew": [SLEW], "load": [LOAD]},
               "arcs": [{"related_pin": pin, "settle": [[SETTLE]]} for pin in ("A", "SLEEP")]}
    pilot = montecarlo.plan_of(cell, nominal, (0, 0), {})
    arcs = {arc["related_pin"]: (arc, slew, window) for _, arc, slew, window in pilot}
    return [("first_A", *arcs["A"]), ("sleep", *arcs["SLEEP"]), ("again_A", *arcs["A"])]


@pytest.fixture(scope="module")
def result(cell, corner, plan, kit_conventions, tmp_path_factory):
    deck = montecarlo.sample_deck(cell, corner, SEED, LOADS, plan, kit_conventions)
    assert f"seed={SEED}" in deck and "tt_mm" in deck
    done = spice.run(spice.Job("sample", deck), tmp_path_factory.mktemp("sample"))
    assert done.errors == []
    return done


def test_window(plan):
    # The pilot's window is the settling time times exp(4.5 x 0.7)
    assert [tag for tag, *_ in plan] == ["first_A", "sleep", "again_A"]
    for _, _, slew, window in plan:
        assert slew == SLEW
        assert window == pytest.approx(SETTLE * 1e-9 * 23.336, rel=1e-4)


def test_same_after_alter(result):
    # The mismatch of an instance is drawn once, so a transient repeated after alter gives the same edges
    for number in range(len(LOADS)):
        for edge in EDGES:
            first = result.get(f"{edge}_first_A_{number}")
            assert first is not None and first > 0
            assert result.get(f"{edge}_again_A_{number}") == pytest.approx(first, rel=1e-6), (edge, number)


def test_instances_differ(result):
    # Instances with equal loads differ only by their mismatch draws
    for edge in EDGES:
        values = [result.get(f"{edge}_first_A_{number}") for number in range(len(LOADS)) if number != SLOW]
        assert max(values) / min(values) > 1.05, edge
        assert len(set(values)) == len(values), edge


def test_slow_instance_measured(result, cell, corner, plan, kit_conventions):
    found, short, reasons = montecarlo.read_sample(result, cell, corner, plan, len(LOADS), kit_conventions)
    assert short == set()
    assert reasons == []
    for key in ("A->X", "SLEEP->X"):
        assert set(found["failed"][key].values()) == {0}
        for name, values in found["arcs"][key].items():
            assert len(values) == len(LOADS), (key, name)
            others = np.delete(values, SLOW)
            assert values[SLOW] > others.max(), (key, name, values)


def test_leakage_of_every_instance(result, cell, corner, plan, kit_conventions):
    found, _, _ = montecarlo.read_sample(result, cell, corner, plan, len(LOADS), kit_conventions)
    assert list(found["leakage"]) == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    for when, pins in found["leakage"].items():
        assert set(pins) == {"VPWR", "VPB", "VGND"}
        for pin, values in pins.items():
            assert len(values) == len(LOADS) and np.isfinite(values).all(), (when, pin)


def test_short_window_flagged(result, cell, corner, plan, kit_conventions):
    # An instance that has not settled when the window ends marks its transient short, so the
    # deck runs again with a doubled window, and the instance is named in the reasons
    values = dict(result.values)
    values[f"mid_again_a_{SLOW}"] = 0.58
    found, short, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan,
                                                   len(LOADS), kit_conventions)
    assert short == {"again_A"}
    assert [text for text in reasons if "window" in text] == [
        f"A->X instance {SLOW}: window: output at 0.58 V, not settled within 1% of 0.6 V"]
    assert set(found["failed"]["A->X"].values()) == {1}


@pytest.mark.parametrize("order", [1, -1])
def test_window_spread_takes_widest_table(order):
    # The window follows the widest of an arc's tables, whichever comes first
    rng = np.random.default_rng(5)
    narrow, wide = np.exp(0.1 * rng.standard_normal(40)), np.exp(0.6 * rng.standard_normal(40))
    tables = dict([("cell_rise", narrow), ("cell_fall", wide)][::order])
    spread = montecarlo.window_spread({"A->X": tables})
    assert spread["A"] == pytest.approx(np.std(np.log(wide), ddof=1))


def test_leakage_off_rail(result, cell, corner, plan, kit_conventions):
    # An instance whose output is off its rail at every gmin is a failure of that state alone
    values = dict(result.values)
    for step in range(len(characterise.GMIN_LADDER)):
        values[f"level1_{step}_1"] = 0.3
    found, _, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan, len(LOADS),
                                               kit_conventions)
    assert reasons == ["leakage !A&SLEEP instance 1: output at 0.3 V"]
    assert found["failed"]["!A&SLEEP"] == {"VPB": 1, "VPWR": 1, "VGND": 1}
    assert len(found["leakage"]["!A&SLEEP"]["VPWR"]) == len(LOADS) - 1
    assert len(found["leakage"]["A&SLEEP"]["VPWR"]) == len(LOADS)


def test_leakage_off_rail_at_one_gmin(result, cell, corner, plan, kit_conventions):
    # An instance off its rail at one gmin only keeps its sample, read at a gmin where all hold the state
    values = dict(result.values)
    values["level1_2_1"] = 0.3
    found, _, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan, len(LOADS),
                                               kit_conventions)
    assert reasons == []
    assert len(found["leakage"]["!A&SLEEP"]["VPWR"]) == len(LOADS)


def test_leakage_that_never_settles(result, cell, corner, plan, kit_conventions):
    # One instance whose n-well current moves by 2% at every gmin step leaves no value for the state
    values = dict(result.values)
    for step in range(len(characterise.GMIN_LADDER)):
        values[f"leak0_{step}_vpb_2"] = 3e-14 * (1.02 if step % 2 else 1.0)
    found, _, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan, len(LOADS),
                                               kit_conventions)
    assert reasons == ["leakage !A&!SLEEP: currents never settle with gmin down to 1e-21"]
    assert found["failed"]["!A&!SLEEP"]["VPB"] == len(LOADS)
    assert len(found["leakage"]["!A&!SLEEP"]["VPB"]) == 0
