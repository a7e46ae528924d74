"""A sample deck at the new step against the old step on a fixed seed, held to the largest change the report gives."""

import json
import math

import numpy as np
import pytest

import sample_step

CELL = "lpflow_inputiso1p_1"
INSTANCES = 10
FINER = sample_step.FINER


@pytest.fixture(scope="module")
def limits():
    return sample_step.read_limits()


@pytest.fixture(scope="module")
def pairs(ci_kit, slow, typical, kit_conventions, limits, tmp_path_factory):
    """Both steps of inputiso1p_1 at the report's point of each CI corner, as a fake nominal of one point."""
    cell = ci_kit.cell(CELL)
    found = {}
    for corner in (slow("ss_mm"), typical("tt_mm")):
        point = limits["points"][corner.name][CELL]
        nominal = {"index": {"slew": [point["slew"]], "load": [point["load"]]},
                   "arcs": [{"related_pin": pin, "settle": [[settle]]} for pin, settle in point["settle"].items()]}
        plan = sample_step.plan_at(cell, nominal, list(point["settle"]), (0, 0))
        found[corner.name] = sample_step.pair(f"{corner.name}_{CELL}", cell, corner, plan, INSTANCES,
                                              kit_conventions)
    sample_step.run_pairs(list(found.values()), kit_conventions, tmp_path_factory.mktemp("sample_step"), 2)
    return found


@pytest.mark.parametrize("corner", ["ss_n40C_1v28", "tt_025C_0v60"])
def test_step_within_report(pairs, limits, corner):
    entry = pairs[corner]
    assert entry["kind"] == "plain"
    steps = sample_step.montecarlo.SAMPLE_STEPS
    assert entry["steps"] == {1: steps, FINER: FINER * steps}
    found = sample_step.compare(entry["values"][1], entry["values"][FINER])
    # Two arcs of four tables each, every instance measured at both steps
    assert (found["values"], found["unmeasured"]) == (2 * 4 * INSTANCES, 0)
    assert sample_step.held(found["change"], limits["largest"]["plain"][corner]), found


def tables(changes, reference=2.0):
    """Values of two transients whose product step differs from the finer one by the given shares."""
    finer = {tag: {table: np.full(3, reference) for table in ("cell_rise", "rise_transition")} for tag in ("A", "B")}
    product = {tag: {table: values.copy() for table, values in by_table.items()} for tag, by_table in finer.items()}
    for (tag, table, number), change in changes.items():
        product[tag][table][number] = reference * (1 + change)
    return product, finer


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_largest(order):
    # The larger change in magnitude wins, whichever transient, table and sign comes first
    changes = dict([(("A", "cell_rise", 1), 0.004), (("B", "rise_transition", 2), -0.009)][::order])
    product, finer = tables(changes)
    found = sample_step.compare(product, finer)
    assert (found["tag"], found["table"], found["instance"]) == ("B", "rise_transition", 2)
    assert found["change"] == pytest.approx(-0.009)
    assert (found["values"], found["unmeasured"]) == (12, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_largest(order):
    records = [{"change": 0.0065}, {"change": -0.0066}][::order]
    assert sample_step.worst(records)["change"] == -0.0066


@pytest.mark.parametrize("side", ["product", "finer"])
def test_value_turning_nan_fails(side):
    product, finer = tables({})
    (product if side == "product" else finer)["A"]["cell_rise"][1] = math.nan
    with pytest.raises(sample_step.StepError, match="A cell_rise instance 1"):
        sample_step.compare(product, finer)


def test_nan_at_both_steps_is_unmeasured():
    product, finer = tables({})
    product["A"]["cell_rise"][1] = finer["A"]["cell_rise"][1] = math.nan
    assert sample_step.compare(product, finer)["unmeasured"] == 1
    for side in (product, finer):
        for by_table in side.values():
            for values in by_table.values():
                values[:] = math.nan
    with pytest.raises(sample_step.StepError, match="no instance has a value"):
        sample_step.compare(product, finer)


def test_missing_transient_table_or_instance_fails():
    product, finer = tables({})
    del product["B"]
    with pytest.raises(sample_step.StepError, match="transients differ"):
        sample_step.compare(product, finer)
    product, finer = tables({})
    del finer["A"]["rise_transition"]
    with pytest.raises(sample_step.StepError, match="A: tables differ"):
        sample_step.compare(product, finer)
    product, finer = tables({})
    product["B"]["cell_rise"] = product["B"]["cell_rise"][:2]
    with pytest.raises(sample_step.StepError, match="B cell_rise: 2 instances against 3"):
        sample_step.compare(product, finer)


@pytest.mark.parametrize("change, within", [(0.0065, True), (-0.0065, True), (0.0065 * (1 + 1e-6), False),
                                            (-0.0065 * (1 + 1e-6), False)])
def test_held_just_past(change, within):
    assert sample_step.held(change, 0.0065) is within


def test_print_steps():
    deck = "* deck\nalter x\ntran 1.000000e-09 2.000000e-06\nmeas tran a\ntran 2.500000e-09 5.000000e-06\n"
    assert sample_step.print_steps(deck) == 2000
    with pytest.raises(sample_step.StepError, match="not one count"):
        sample_step.print_steps(deck + "tran 1.000000e-09 8.000000e-06\n")
    with pytest.raises(sample_step.StepError, match="no tran line"):
        sample_step.print_steps("* deck\nop\n")
    with pytest.raises(sample_step.StepError, match="unparsed tran line"):
        sample_step.print_steps("tran 1e-9x 2e-6\n")


def test_read_limits_refuses(tmp_path):
    path = tmp_path / "limits.json"
    with pytest.raises(sample_step.StepError, match="missing"):
        sample_step.read_limits(path)
    path.write_text("{\"largest\": ")
    with pytest.raises(sample_step.StepError, match="garbled"):
        sample_step.read_limits(path)
    path.write_text(json.dumps({"largest": {"plain": {"tt_025C_0v60": 0.001}}, "points": {}}))
    with pytest.raises(sample_step.StepError, match="no largest change of the enable transients"):
        sample_step.read_limits(path)
    path.write_text(json.dumps({"largest": {"plain": {"tt_025C_0v60": None}, "enable": {"tt_025C_0v60": 0.001}},
                                "points": {}}))
    with pytest.raises(sample_step.StepError, match="is not a number"):
        sample_step.read_limits(path)
