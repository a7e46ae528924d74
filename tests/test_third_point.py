"""The third check point: the worst first-round midpoint of the nominal refinement and the point placed there."""

import math

import pytest

from palsub import characterise, lattice, spice

# A geometric 7-point index as the conventions give it, lattice lines at 0, 3 and 6
SLEWS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
LOADS = [0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729]
INDEX = {"slew": SLEWS, "load": LOADS}
FIXED = [(1, 4), (4, 1)]
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}


def arc_with(slew, load, table="cell_rise"):
    """A nominal arc whose first-round worst midpoint lies in the given intervals, as index values."""
    record = {"round": 0, "failed": [], "slew": list(slew), "load": list(load), "table": table,
              "error_pct": 7.5, "share": 1.5}
    # The last round's worst lies elsewhere, in the middle interval of both axes
    last = {**record, "round": 2, "slew": SLEWS[3:5], "load": LOADS[3:5], "error_pct": 2.0, "share": 0.4}
    return {"related_pin": "A", "pin": "X", "worst_midpoint": {"first": record, "last": last}}


def refined(index, slew, load):
    """The index after refinement added the arithmetic middle of the given intervals, as characterise does."""
    return {"slew": sorted(index["slew"] + [sum(slew) / 2]), "load": sorted(index["load"] + [sum(load) / 2])}


# Worst midpoint of one refinement round, from midpoints measured by hand

# Every grid entry of a table is equal, so the bilinear estimate at each midpoint is that entry
GRID = {"delay1": 0.10, "slew1": 0.20, "delay2": 0.012, "slew2": 0.030}
TABLE_OF = {"delay1": "cell_rise", "slew1": "rise_transition", "delay2": "cell_fall", "slew2": "fall_transition"}


def units(ci_kit, typical, misses):
    """Grid and midpoint units of the A arc on the 7-point index. misses maps (a, b) to the simulated values
    that differ from the grid's, or to the reason the midpoint failed."""
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    arc = next(arc for arc in characterise.prepare_arcs(cell) if arc["related_pin"] == "A")
    grid = characterise.Unit(cell, typical("tt"), arc, SLEWS, LOADS, 1e-6, "grid")
    mid = characterise.Unit(cell, typical("tt"), arc, characterise.midpoints(SLEWS), characterise.midpoints(LOADS),
                            1e-6, "mid")
    grid.measured = {tag: {**GRID, "settle1": 1.0, "settle2": 1.0} for tag, _, _ in grid.points}
    mid.measured = {}
    for tag, _, _ in mid.points:
        _, a, b, _ = tag.split("_")
        found = misses.get((int(a), int(b)), {})
        mid.measured[tag] = found if isinstance(found, str) else {**GRID, **found, "settle1": 1.0, "settle2": 1.0}
    return grid, mid


def worst(ci_kit, typical, misses):
    grid, mid = units(ci_kit, typical, misses)
    return characterise.worst_midpoints([grid], [mid], LIMITS, 0)["A"], (grid, mid)


def share(key, value):
    """|estimate - value| over the arc bound without the guard, 5% of the value or 2 ps."""
    return abs(GRID[key] - value) / max(0.05 * value, 0.002)


# The first and the last interval of both axes, with errors of 1.8 and 1.2 bounds in rise_transition
FIRST, LAST = (0, 0), (5, 5)
LARGER, SMALLER = 0.20 / (1 + 1.8 * 0.05), 0.20 / (1 + 1.2 * 0.05)


@pytest.mark.parametrize("larger, smaller", [(FIRST, LAST), (LAST, FIRST)])
@pytest.mark.parametrize("refine", [False, True])
def test_third_point_in_the_worst_first_round_interval(ci_kit, typical, larger, smaller, refine):
    record, _ = worst(ci_kit, typical, {larger: {"slew1": LARGER}, smaller: {"slew1": SMALLER}})
    a, b = larger
    assert (record["slew"], record["load"]) == (SLEWS[a:a + 2], LOADS[b:b + 2])
    assert record["table"] == "rise_transition" and record["share"] == pytest.approx(1.8, rel=1e-9)
    assert record["error_pct"] == pytest.approx(100 * (0.20 - LARGER) / LARGER, rel=1e-12)
    assert record["failed"] == [] and record["round"] == 0

    # On the unrefined index the point is the interval's end off the lattice lines, on the refined one
    # the added middle, strictly inside the interval
    arc = {"related_pin": "A", "pin": "X", "worst_midpoint": {"first": record, "last": record}}
    index = refined(INDEX, record["slew"], record["load"]) if refine else INDEX
    point = lattice.third_point(index, arc)
    lines = lattice.lattice_of(index)
    for axis, position in zip(("slew", "load"), point):
        low, high = record[axis]
        value = index[axis][position]
        assert position not in lines[axis]
        if refine:
            assert low < value < high and value == pytest.approx((low + high) / 2, rel=1e-12)
        else:
            assert low <= value <= high
    assert point == {(FIRST, False): (1, 1), (FIRST, True): (1, 1), (LAST, False): (5, 5), (LAST, True): (6, 6)}[
        (larger, refine)]


@pytest.mark.parametrize("larger, smaller", [(("delay2", 0.0165), ("slew2", 0.0323)),
                                             (("slew2", 0.0340), ("delay2", 0.0148))])
@pytest.mark.parametrize("places", [((2, 3), (4, 1)), ((4, 1), (2, 3))])
def test_worst_midpoint_across_tables(ci_kit, typical, larger, smaller, places):
    # Two tables at two midpoints, the larger share read first and last. cell_fall at 0.012 ns takes the
    # 2 ps floor, so its shares are 2.25 and 1.4, and fall_transition's 1.15 and 2.0.
    (big_key, big), (small_key, small) = larger, smaller
    assert share(big_key, big) > share(small_key, small)
    (a, b), other = places
    record, _ = worst(ci_kit, typical, {(a, b): {big_key: big}, other: {small_key: small}})
    assert record["table"] == TABLE_OF[big_key]
    assert (record["slew"], record["load"]) == (SLEWS[a:a + 2], LOADS[b:b + 2])
    assert record["share"] == pytest.approx(share(big_key, big), rel=1e-12)


@pytest.mark.parametrize("values, table", [({"delay1": 0.10 * 1.09, "slew1": 0.20 * 1.06}, "cell_rise"),
                                           ({"delay1": 0.10 * 1.06, "slew1": 0.20 * 1.09}, "rise_transition")])
def test_worst_midpoint_within_one_midpoint(ci_kit, typical, values, table):
    # One midpoint, the delay and the transition of the same edge off by 1.65 and 1.13 bounds, either way
    record, _ = worst(ci_kit, typical, {(3, 2): values})
    key = next(key for key, name in TABLE_OF.items() if name == table)
    assert record["table"] == table and record["error_pct"] < 0
    assert record["share"] == pytest.approx(share(key, values[key]), rel=1e-12)
    assert record["share"] == pytest.approx(1.651, abs=1e-3)


def test_worst_midpoint_ignores_a_failed_midpoint_and_keeps_its_miss(ci_kit, typical, ci_limits):
    reason = "functional: output at 0.3 V, not within 10% of 0 V"
    record, (grid, mid) = worst(ci_kit, typical, {(5, 5): reason, (1, 2): {"slew1": SMALLER}})
    assert (record["slew"], record["load"]) == (SLEWS[1:3], LOADS[2:4])
    assert record["failed"] == [{"slew": SLEWS[5:7], "load": LOADS[5:7], "reason": reason}]
    found = characterise.midpoint_errors([grid], [mid], ci_limits)
    assert (grid, 5, 5, None, reason) in found
    assert [(a, b, name) for _, a, b, name, _ in found if name] == [(1, 2, "rise_transition")]


def test_worst_midpoint_of_failed_midpoints_only(ci_kit, typical):
    # With no measured midpoint there is nothing to rank, and the arc has no third check point
    reason = "functional: output at 0.3 V, not within 10% of 0 V"
    misses = {(a, b): reason for a in range(6) for b in range(6)}
    record, _ = worst(ci_kit, typical, misses)
    assert "table" not in record and len(record["failed"]) == 36
    with pytest.raises(lattice.LatticeError, match="arc A->X"):
        lattice.third_point(INDEX, {"related_pin": "A", "pin": "X", "worst_midpoint": {"first": record}})


# Placement on the index

@pytest.mark.parametrize("a", range(6))
@pytest.mark.parametrize("b", range(6))
def test_third_point_never_on_a_lattice_line(a, b):
    # The geometric middle is as near to both ends of an interval, and the tie goes to the lower end
    # unless that is a lattice line
    point = lattice.third_point(INDEX, arc_with(SLEWS[a:a + 2], LOADS[b:b + 2]))
    assert point == (a + 1 if a in (0, 3) else a, b + 1 if b in (0, 3) else b)


def test_third_point_refuses_the_centre_line():
    # Middle of [8, 16] on an index where 11.3 lies nearest the centre line 8: the next free point is taken
    index = {"slew": [1.0, 2.0, 4.0, 8.0, 13.0, 16.0, 64.0], "load": LOADS}
    assert lattice.lattice_of(index)["slew"] == [0, 3, 6]
    assert lattice.third_point(index, arc_with([8.0, 16.0], LOADS[1:3]))[0] == 4


@pytest.mark.parametrize("slew, load, expected", [
    (SLEWS[1:3], LOADS[4:6], [(1, 4), (4, 1)]),
    (SLEWS[4:6], LOADS[1:3], [(1, 4), (4, 1)]),
    (SLEWS[1:3], LOADS[1:3], [(1, 4), (4, 1), (1, 1)]),
    (SLEWS[4:6], LOADS[4:6], [(1, 4), (4, 1), (4, 4)])])
def test_third_point_equal_to_a_fixed_point_not_doubled(slew, load, expected):
    assert lattice.arc_checks(INDEX, arc_with(slew, load)) == expected


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("worst_midpoint"), "no measured worst midpoint"),
    (lambda arc: arc["worst_midpoint"].pop("first"), "no measured worst midpoint"),
    (lambda arc: arc["worst_midpoint"]["first"].pop("table"), "no measured worst midpoint"),
    (lambda arc: arc["worst_midpoint"]["first"].pop("slew"), "slew interval None is not two numbers"),
    (lambda arc: arc["worst_midpoint"]["first"].update(load=["a", 0.003]), "not two numbers"),
    (lambda arc: arc["worst_midpoint"]["first"].update(slew=[4.0, 2.0]), "not an interval of the index"),
    (lambda arc: arc["worst_midpoint"]["first"].update(slew=[2.0, 3.0]), "not an interval of the index"),
    (lambda arc: arc["worst_midpoint"]["first"].update(load=[0.0001, 0.001]), "not an interval of the index")])
def test_third_point_without_a_usable_record_fails(change, message):
    arc = arc_with(SLEWS[1:3], LOADS[1:3])
    change(arc)
    with pytest.raises(lattice.LatticeError, match=f"arc A->X: .*{message}"):
        lattice.third_point(INDEX, arc)


# Lattice lines never swallow a check point

def test_refine_never_puts_a_check_point_on_the_lattice():
    # [1][4] missed: its load line would be 5, which with a slew line at 5 makes the third point [5][5] a
    # lattice point, so the slew line of [4][1] is not drawn
    checks = FIXED + [(5, 5)]
    lines = {"slew": [0, 3, 6], "load": [0, 3, 6]}
    assert lattice.refine(lines, FIXED, INDEX, checks) == {"slew": [0, 2, 3, 6], "load": [0, 2, 3, 5, 6]}
    assert lattice.refine(lines, FIXED, INDEX) == {"slew": [0, 2, 3, 5, 6], "load": [0, 2, 3, 5, 6]}


def test_judge_refuses_a_check_point_on_the_lattice():
    arc = {"lattice": {"slew": [0, 3, 5, 6], "load": [0, 3, 5, 6]}, "checks": [[1, 4], [4, 1], [5, 5]],
           "paired": [1], "points": {}}
    with pytest.raises(lattice.LatticeError, match="lie on the lattice"):
        lattice.judge(arc, {"tables": {}}, INDEX, [3.0], LIMITS, {"bootstrap_draws": 10, "bootstrap_seed": 1})
    arc = {**arc, "lattice": {"slew": [0, 3, 6], "load": [0, 3, 6]}, "checks": [[1, 4], [4, 1], [1, 4]]}
    with pytest.raises(lattice.LatticeError, match="repeat a point"):
        lattice.judge(arc, {"tables": {}}, INDEX, [3.0], LIMITS, {"bootstrap_draws": 10, "bootstrap_seed": 1})


# The nominal step end to end, with the decks replaced by a made-up cell whose transition bends

BEND_LOAD = 0.729


def bent_edges(pin, slew, load):
    """Delays linear in slew and load, which a bilinear read holds exactly, and a transition with a kink:
    A's at 40 ns, largest at the largest load, SLEEP's at 1.5 ns, largest at the smallest load."""
    if pin == "A":
        bend = 0.05 * max(0.0, slew - 40.0) * load / BEND_LOAD
    else:
        bend = 0.5 * max(0.0, 1.5 - slew) * (1.0 - load / BEND_LOAD)
    delay = 1.0 + 0.01 * slew + 10.0 * load
    transition = 0.5 + 0.002 * slew + bend
    return {"delay1": delay, "slew1": transition, "delay2": delay, "slew2": transition,
            "settle1": 2.0, "settle2": 2.0}


def test_nominal_step_records_the_first_and_last_worst_midpoint(ci_kit, typical, kit_conventions, ci_limits,
                                                                monkeypatch, tmp_path):
    def run_units(units, conventions, root, workers, doublings, extra=(), **options):
        for unit in units:
            if unit.label == "pilot":
                # Output slews of 1 and 64 ns set the slew index
                unit.measured = {tag: {**bent_edges("A", 1.0, load), "slew1": 1.0 if load == unit.loads[0] else 64.0,
                                       "slew2": 1.0 if load == unit.loads[0] else 64.0}
                                 for tag, _, load in unit.points}
            else:
                unit.measured = {tag: bent_edges(unit.arc["related_pin"], slew, load)
                                 for tag, slew, load in unit.points}
        return [spice.Result(job.name, {}) for job in extra]

    monkeypatch.setattr(characterise, "run_units", run_units)
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    conventions = {**kit_conventions, "kit_load_index": {cell.full: LOADS}, "index_shape": {"points": 7}}
    found = characterise.characterise([cell], [typical("tt")], conventions, ci_limits, tmp_path, 1, 0,
                                      lambda name: 13.7632)[("tt_025C_0v60", cell.full)]
    index = found["index"]
    arcs = {arc["related_pin"]: arc for arc in found["arcs"]}
    assert set(arcs) == {"A", "SLEEP"}
    first_slews = [value for value in index["slew"] if value not in found["refinement"]["added_slews"]]
    assert first_slews == pytest.approx(SLEWS, rel=1e-12)

    # A bends in the last interval of both axes and SLEEP in the first, so each third point lies strictly
    # inside its own first-round interval, on the middle that refinement added
    for pin, slew, load in (("A", first_slews[5:7], LOADS[5:7]), ("SLEEP", first_slews[0:2], LOADS[0:2])):
        record = arcs[pin]["worst_midpoint"]
        assert (record["first"]["slew"], record["first"]["load"]) == (slew, load), pin
        assert record["first"]["table"] == "rise_transition" and record["first"]["round"] == 0
        assert record["first"]["share"] > 1 / characterise.MIDPOINT_GUARD
        assert record["last"]["round"] == found["refinement"]["rounds"]
        assert record["last"]["share"] < 1e-6
        i, j = lattice.third_point(index, arcs[pin])
        assert index["slew"][i] == pytest.approx(sum(slew) / 2) and index["load"][j] == pytest.approx(sum(load) / 2)

    # A's kink at 40 ns lies on the middle of [32, 48], which misses in the second round too
    assert found["refinement"]["rounds"] == 2
    assert any(math.isclose(value, 40.0, rel_tol=1e-9) for value in found["refinement"]["added_slews"])
