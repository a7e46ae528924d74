"""The latch's constraint tables between index points: reads, verdicts, left-out tables and the gate's decks."""

import json
import math
from pathlib import Path

import pytest

from palsub import between, characterise, cli, constraint, latch, spice, supply
import pending

CASES = Path(__file__).parent / "cases" / "between"
COMMITTED = CASES / "palsub_lpflow__tt_025C_0v60__nominal.lib"
CELL = "lpflow_inputisolatch_1"
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}

# Window and load of the constraint decks of the CI build whose library is the committed case
WINDOW = 15.763443856e-6
LOAD = 0.0005


def table(values, index_1=(10.0, 20.0, 40.0), index_2=(1.0, 3.0, 7.0), timing_type="setup_falling", edge="rise"):
    return between.Table(timing_type, edge, list(index_1), None if index_2 is None else list(index_2), values)


# Points and reads

def test_middles():
    assert between.geometric_middles([4.0, 16.0, 64.0]) == [8.0, 32.0]
    assert between.arithmetic_middles([4.0, 16.0, 64.0]) == [10.0, 40.0]


def test_read_off_the_grid_in_both_axes():
    # Every corner differs; SLEEP_B 15 is half way along [10, 20] and D 2 half way along [1, 3]
    found = table([[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 19.0]])
    assert between.read(found, 15.0, 2.0) == pytest.approx((1.0 + 2.0 + 3.0 + 7.0) / 4)


def test_read_in_the_last_interval():
    # SLEEP_B 30 is half way along [20, 40] and D 6 three quarters along [3, 7]
    found = table([[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 19.0]])
    low = 7.0 + 0.75 * (11.0 - 7.0)
    high = 17.0 + 0.75 * (19.0 - 17.0)
    assert between.read(found, 30.0, 6.0) == pytest.approx((low + high) / 2)


def test_read_of_a_pulse_table():
    found = table([100.0, 140.0, 260.0], index_2=None, timing_type="min_pulse_width")
    assert between.read(found, 15.0) == pytest.approx(120.0)
    assert between.read(found, 35.0) == pytest.approx(140.0 + 0.75 * 120.0)


def test_points_of_each_table():
    tables = between.planned_tables([3.6, 1640.7, 3277.8])
    found, searches = between.points(tables, between.geometric_middles)
    # Two middles in each axis for four setup and hold tables, and two pulse points with both pulses
    assert len(found) == 4 * 4 + 2
    assert len(searches) == 4 * 4 + 2 * 2
    pulse = [point for point in found if point.constrained is None]
    assert [point.tags for point in pulse] == [["pulse_rise_0", "pulse_fall_0"], ["pulse_rise_1", "pulse_fall_1"]]
    assert searches["hold_fall_1_0"] == constraint.Search("hold", "fall", math.sqrt(1640.7 * 3277.8),
                                                          math.sqrt(3.6 * 1640.7), "hold_fall_1_0")


def test_a_deck_per_search(latch_cell, latch_conventions, typical):
    _, searches = between.points(between.planned_tables([3.6, 1640.7, 3277.8]), between.arithmetic_middles)
    planned = between.jobs(latch_cell, typical("tt"), searches, WINDOW, LOAD, latch_conventions, "middle")
    assert [job.name for job, _ in planned] == [f"middle_tt_025C_0v60_{CELL}_{tag}" for tag in searches]
    assert [group for _, group in planned] == [[search] for search in searches.values()]
    # Fifteen halvings of two windows reach 1 ns, and the step is held to 1.5 ns
    assert between.bisection_steps(WINDOW) == 15
    assert 2 * WINDOW * 1e9 / 2 ** between.bisection_steps(WINDOW) <= between.BISECTION_NS
    text = planned[0][0].deck
    assert "repeat 15" in text and "tran 1.500000e-09" in text


def test_boundaries_take_the_step_of_their_deck(latch_cell, latch_conventions, typical):
    # A deck whose 7,000th of the run lies below the bound keeps it, and the allowance takes that step
    search = constraint.Search("setup", "rise", 10.0, 10.0, "setup_rise_0_0")
    planned = between.jobs(latch_cell, typical("tt"), {search.tag: search}, 1e-9, LOAD, latch_conventions, "middle")
    values = {"result_low_setup_rise_0_0_0": 0.2e-9, "result_high_setup_rise_0_0_0": 0.25e-9,
              "result_undisturbed_setup_rise_0_0_0": 1e-10, "result_passing_setup_rise_0_0_0": 1.0,
              "result_failing_setup_rise_0_0_0": 1.0}
    found = between.boundaries([spice.Result(planned[0][0].name, values)], planned)["setup_rise_0_0"]
    assert found["step"] < between.STEP_NS
    assert found["step"] == pytest.approx(float(between.TRAN.search(planned[0][0].deck).group(1)) * 1e9)
    assert found["width"] == pytest.approx(0.05)


def test_deck_with_two_steps_fails():
    job = spice.Job("middle_two", "tran 1e-9 1e-6\ntran 2e-9 1e-6\n")
    with pytest.raises(between.BetweenError, match="not one"):
        between.boundaries([spice.Result("middle_two", {})], [(job, [])])


# Verdicts

def measured(boundary, width=0.5):
    return {"boundary": boundary, "width": width, "step": between.STEP_NS}


def one_point(read_value, boundary):
    found = table([[read_value] * 3] * 3)
    point = between.Point(found, 15.0, 2.0, ["setup_rise_0_0"])
    return between.judge([point], {"setup_rise_0_0": measured(boundary)}, LIMITS)[0]


@pytest.mark.parametrize("read_value, verdict", [
    # 5% of 100 ns, the last interval of 0.5 ns and the step of 1.5 ns allow 7 ns either way
    (106.99, "pass"), (107.01, "long"), (93.01, "pass"), (92.99, "short")])
def test_verdict_just_past_the_bound(read_value, verdict):
    record = one_point(read_value, 100.0)
    assert record["verdict"] == verdict
    assert record["allowed"] == pytest.approx(7.0)


def test_verdict_near_a_boundary_of_zero():
    # At a boundary of 0.01 ns the floor of 2 ps holds, and the share is still given
    assert one_point(0.01 + 2.0 + 0.002 - 1e-6, 0.01)["verdict"] == "pass"
    record = one_point(0.01 + 2.0 + 0.002 + 1e-6, 0.01)
    assert record["verdict"] == "long"
    assert between.share(record) > 200


@pytest.mark.parametrize("rise, fall", [(300.0, 250.0), (250.0, 300.0)])
def test_pulse_point_takes_the_longer_pulse(rise, fall):
    found = table([300.0, 300.0, 300.0], index_2=None, timing_type="min_pulse_width")
    point = between.Point(found, 15.0, None, ["pulse_rise_0", "pulse_fall_0"])
    record = between.judge([point], {"pulse_rise_0": measured(rise), "pulse_fall_0": measured(fall)}, LIMITS)[0]
    assert record["boundary"] == 300.0 and record["verdict"] == "pass"


def test_point_without_a_boundary_fails():
    found = table([[1.0] * 3] * 3)
    points = [between.Point(found, 15.0, 2.0, ["setup_rise_0_0"]), between.Point(found, 30.0, 2.0, ["setup_rise_1_0"])]
    records = between.judge(points, {"setup_rise_0_0": {"reason": "instance 0: fails even at 200 ns"}}, LIMITS)
    assert [record["verdict"] for record in records] == ["undecided", "undecided"]
    assert between.missing(records) == records
    assert "fails even at 200 ns" in between.describe(records[0])
    assert "not run" in records[1]["reason"]


# Tables from Liberty

def test_tables_of_the_committed_library():
    found = between.tables_of_library(COMMITTED)
    tables = {between.name_of(item): item for item in found["sky130_fd_sc_hd__" + CELL]}
    assert sorted(tables) == ["hold_falling fall_constraint", "hold_falling rise_constraint",
                              "min_pulse_width rise_constraint", "setup_falling fall_constraint",
                              "setup_falling rise_constraint"]
    setup = tables["setup_falling fall_constraint"]
    assert setup.index_1 == [3.600191, 1640.703096, 3277.806]
    assert setup.values[2][0] == 9.621242589
    assert tables["min_pulse_width rise_constraint"].values == [321.5830148, 2737.239371, 5468.472424]


@pytest.mark.parametrize("path, says", [(CASES / "garbled.lib", "does not fit its index"),
                                        (CASES / "absent.lib", "missing")])
def test_unreadable_library_fails(path, says):
    with pytest.raises(between.BetweenError, match=says):
        between.tables_of_library(path)


def test_library_that_is_not_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(COMMITTED.read_text()[:5000])
    with pytest.raises(between.BetweenError, match="not Liberty"):
        between.tables_of_library(path)


# Tables left out by the build's own middle points

def groups():
    index = [3.6, 1640.7, 3277.8]
    grid = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    return [{"timing_type": "setup_falling", "related_pin": "SLEEP_B", "pin": "D", "index_1": index,
             "index_2": index, "rise_constraint": grid, "fall_constraint": grid},
            {"timing_type": "hold_falling", "related_pin": "SLEEP_B", "pin": "D", "index_1": index,
             "index_2": index, "rise_constraint": grid, "fall_constraint": grid},
            {"timing_type": "min_pulse_width", "related_pin": "SLEEP_B", "pin": "SLEEP_B", "related_output_pin": "Q",
             "index_1": index, "rise_constraint": [10.0, 20.0, 30.0]}]


def test_a_table_that_misses_is_left_out_alone():
    tables = groups()
    found, searches = between.points(between.tables_of_groups(tables), between.arithmetic_middles)
    values = {tag: between.read(point.table, point.related, point.constrained) for point in found for tag in point.tags}
    assert sorted(values) == sorted(searches)
    boundaries = {tag: measured(value) for tag, value in values.items()}
    boundaries["setup_fall_1_0"] = measured(values["setup_fall_1_0"] + 100.0)
    records = between.judge(found, boundaries, LIMITS)
    kept, left = latch.between_kept(tables, records)
    assert [entry["table"] for entry in left] == ["setup_falling fall_constraint"]
    assert "1 of the table's middle points miss" in left[0]["reason"] and "short" in left[0]["reason"]
    assert "fall_constraint" not in kept[0] and kept[0]["rise_constraint"] == tables[0]["rise_constraint"]
    assert kept[1:] == tables[1:]


def test_a_group_without_tables_goes():
    names = {"setup_falling rise_constraint", "setup_falling fall_constraint", "min_pulse_width rise_constraint"}
    kept = constraint.without_tables(groups(), names)
    assert [group["timing_type"] for group in kept] == ["hold_falling"]
    assert constraint.centre_tags(kept) == ("hold_rise_1_1", "hold_fall_1_1")
    assert constraint.centre_tags(groups()) == constraint.CENTRE


def test_left_out_table_needs_its_pending_row():
    data = {"constraint_left_out": [{"table": "hold_falling rise_constraint", "reason": "1 of the table's middle "
                                     "points miss, at SLEEP_B 822 ns"}]}
    lines = cli.noted("palsub_lpflow__tt_025C_0v60__nominal", {"sky130_fd_sc_hd__" + CELL: data})
    key = f"palsub_lpflow__tt_025C_0v60__nominal/sky130_fd_sc_hd__{CELL}/hold_falling/rise_constraint"
    assert lines == [f"palsub_lpflow__tt_025C_0v60__nominal: sky130_fd_sc_hd__{CELL}/hold_falling/rise_constraint "
                     "left out, 1 of the table's middle points miss, at SLEEP_B 822 ns"]
    report = "\n".join(lines)
    assert pending.left_out_rows("", report) == [f"no pending row {key} for: {lines[0]}"]
    assert pending.left_out_rows(f"{key} left out between index points", report) == []


# The pulse index, round by round

def pulse_result(job, boundaries):
    """A deck's printed results, each search at its boundary in ns with a last interval of 0.5 ns."""
    values = {}
    for search in job[1]:
        boundary = boundaries[search.related]
        values.update({f"result_low_{search.tag}_0": (boundary - 0.5) * 1e-9,
                       f"result_high_{search.tag}_0": boundary * 1e-9, f"result_undisturbed_{search.tag}_0": 1e-7,
                       f"result_passing_{search.tag}_0": 1.0, f"result_failing_{search.tag}_0": 1.0})
    return spice.Result(job[0].name, values)


def truth(transition):
    """A pulse boundary with a bend at 300 ns, as the triangle takes over at slow transitions."""
    return max(300.0, transition / 0.6 - 200.0)


def first_pulse(cell, corner):
    tables = groups()
    index = tables[2]["index_1"]
    tables[2]["rise_constraint"] = [truth(value) for value in index]
    measured = {f"pulse_{edge}_{a}": measured_at(truth(middle))
                for a, middle in enumerate(between.arithmetic_middles(index)) for edge in ("rise", "fall")}
    return latch.Pulse(cell, corner, LOAD, WINDOW, tables, measured)


def measured_at(boundary):
    return {"boundary": boundary, "width": 0.5, "step": between.STEP_NS}


def test_pulse_index_gains_the_middle_that_misses(latch_cell, latch_conventions, typical):
    pulse = first_pulse(latch_cell, typical("tt"))
    # The middle of [3.6, 1640.7] lies on the slope, the middle of the last interval too, but only the first bends
    records = pulse.records(LIMITS)
    assert [record["verdict"] for record in records] == ["long", "pass"]
    planned = pulse.next_jobs(1, LIMITS, latch_conventions)
    middle = (3.6 + 1640.7) / 2
    assert [(group[0].kind, group[0].related) for _, group in planned] == \
        [("pulse", middle)] * 2 + [("pulse", (3.6 + middle) / 2)] * 2 + [("pulse", (middle + 1640.7) / 2)] * 2
    assert [job.name.split("_")[0] for job, _ in planned] == ["constraint"] * 2 + ["middle"] * 4

    # Writing a 1 and a 0 differ, and the longer is written
    results = []
    for job in planned:
        boundaries = {search.related: truth(search.related) + (5.0 if search.edge == "fall" else 0.0)
                      for search in job[1]}
        results.append(pulse_result(job, boundaries))
    pulse.take(results, planned)
    assert pulse.index == [3.6, middle, 1640.7, 3277.8]
    assert pulse.values[middle] == pytest.approx(truth(middle) + 5.0)
    assert pulse.added == [middle] and pulse.rounds == 1


def test_pulse_index_stops_at_its_count(latch_cell, latch_conventions, typical, monkeypatch):
    monkeypatch.setattr(latch, "PULSE_POINTS", 0)
    pulse = first_pulse(latch_cell, typical("tt"))
    assert pulse.next_jobs(1, LIMITS, latch_conventions) == []
    kept, left = latch.between_kept(pulse.tables(), pulse.records(LIMITS), pulse.failed)
    assert [entry["table"] for entry in left] == ["min_pulse_width rise_constraint"]
    assert [group["timing_type"] for group in kept] == ["setup_falling", "hold_falling"]


def test_pulse_without_a_boundary_leaves_the_table_out(latch_cell, latch_conventions, typical):
    pulse = first_pulse(latch_cell, typical("tt"))
    planned = pulse.next_jobs(1, LIMITS, latch_conventions)
    results = [pulse_result(job, {search.related: truth(search.related) for search in job[1]}) for job in planned]
    results[0].values[f"result_passing_{planned[0][1][0].tag}_0"] = 0.0
    pulse.take(results, planned)
    assert "has no boundary" in pulse.failed and pulse.added == []
    assert pulse.next_jobs(2, LIMITS, latch_conventions) == []
    _, left = latch.between_kept(pulse.tables(), pulse.records(LIMITS), pulse.failed)
    assert left[-1]["table"] == "min_pulse_width rise_constraint" and "has no boundary" in left[-1]["reason"]


def test_supply_interpolation_of_a_grown_pulse_index():
    # The supply at 0.6 V lies half way between 0.5 and 0.7 V, so each entry is the mean of the two reads
    low = {"timing_type": "min_pulse_width", "index_1": [10.0, 100.0, 1000.0], "rise_constraint": [50.0, 80.0, 1000.0]}
    high = {"timing_type": "min_pulse_width", "index_1": [20.0, 60.0, 200.0, 2000.0],
            "rise_constraint": [40.0, 70.0, 150.0, 3000.0]}
    found = supply.constraints_at([[low], [high]], [0.5, 0.7], 0.6, [3.6, 3277.8], CELL)[0]
    # Both indices put a point half way in ln, so the union holds four positions
    assert len(found["index_1"]) == 4
    # 60 ns is at 0.2386 of the high index in ln, where the low one reads 30 ns, off its grid
    position = math.log(3.0) / math.log(100.0)
    at = 10.0 * 100.0 ** position
    assert found["index_1"][1] == pytest.approx(math.sqrt(at * 60.0))
    assert found["rise_constraint"][1] == pytest.approx((50.0 + (at - 10.0) / 90.0 * 30.0 + 70.0) / 2)
    # The last entry is read at the end of each last interval
    assert found["index_1"][-1] == pytest.approx(math.sqrt(1000.0 * 2000.0))
    assert found["rise_constraint"][-1] == pytest.approx((1000.0 + 3000.0) / 2)


def test_supply_interpolation_leaves_out_a_table_of_either_neighbour():
    low, high = groups(), groups()
    left = {"setup_falling rise_constraint": {"table": "setup_falling rise_constraint", "reason": "misses"}}
    found = supply.constraints_at([constraint.without_tables(low, left), constraint.without_tables(high, left)],
                                  [0.5, 0.7], 0.6, [3.6, 3277.8], CELL)
    setup = next(group for group in found if group["timing_type"] == "setup_falling")
    assert "rise_constraint" not in setup and setup["fall_constraint"][1][1] == pytest.approx(5.0)
    assert len(found) == 3


# Decks

@pytest.fixture(scope="module")
def latch_cell(ci_kit):
    return ci_kit.cell(CELL)


@pytest.fixture(scope="module")
def latch_conventions(ci_kit):
    from palsub.conventions import read_conventions
    return read_conventions(str(ci_kit.shipped), ["sky130_fd_sc_hd__" + CELL])


@pytest.fixture(scope="module")
def committed_setup(latch_cell, latch_conventions, typical, ci_limits, tmp_path_factory):
    """The committed library's setup table of D falling at the geometric middles, where it is known to miss.
    The tests that read it are not marked long, so that they share one run in the file's group."""
    tables = [item for item in between.tables_of_library(COMMITTED)["sky130_fd_sc_hd__" + CELL]
              if between.name_of(item) == "setup_falling fall_constraint"]
    return between.verdicts(latch_cell, typical("tt"), tables, WINDOW, LOAD, latch_conventions, ci_limits,
                            tmp_path_factory.mktemp("between"), 2)


def test_gate_fails_on_the_committed_library(committed_setup):
    assert len(committed_setup) == 4
    assert between.missing(committed_setup), [between.describe(record) for record in committed_setup]
    # At the fast D and slow SLEEP_B the table reads about 13 ns where the boundary lies below zero
    worst = next(record for record in committed_setup if record["related"] > 2000 and record["constrained"] < 100)
    assert worst["verdict"] == "long" and worst["boundary"] < 0 < worst["read"]


@pytest.mark.xfail(strict=True, reason="listed miss under the row palsub_lpflow__tt_025C_0v60__nominal/"
                   "sky130_fd_sc_hd__lpflow_inputisolatch_1/setup_falling/fall_constraint of signoff/pending: the "
                   "three-point setup table at tt_025C_0v60 misses between its index points")
def test_committed_setup_table_holds_between_points(committed_setup):
    assert between.missing(committed_setup) == []


@pytest.mark.long
def test_second_simulation_at_an_index_point(latch_cell, latch_conventions, typical, tmp_path):
    """The gate's deck at the centre index point against the entry that the nominal step wrote there: D
    falling, 806 ns for setup and -677 ns for hold, so a swapped edge or sense cannot agree."""
    centre = 1640.703096
    searches = {"setup_fall_0_0": constraint.Search("setup", "fall", centre, centre, "setup_fall_0_0"),
                "hold_fall_0_0": constraint.Search("hold", "fall", centre, centre, "hold_fall_0_0")}
    planned = between.jobs(latch_cell, typical("tt"), searches, WINDOW, LOAD, latch_conventions, "second")
    found = between.boundaries(spice.run_all([job for job, _ in planned], tmp_path, 2), planned)
    # The nominal decks bisect to 5.8 ns with a step of 11 ns, and the gate's to 1 ns with 1.5 ns
    assert found["setup_fall_0_0"]["boundary"] == pytest.approx(806.2601289, abs=5.8 + 11 + 2.5)
    assert found["hold_fall_0_0"]["boundary"] == pytest.approx(-677.3354782, abs=5.8 + 11 + 2.5)


def test_gate_without_a_build_fails(tmp_path, capsys):
    assert cli.main(["between", "configs/ci.toml", "--build", str(tmp_path)]) == 1
    assert "between failed" in capsys.readouterr().err


def test_gate_fails_on_tables_of_a_supply_it_cannot_judge(tmp_path, capsys):
    # A library of an interpolated supply holds constraint tables but no deck of the build gives its window
    supplies = [{"corner": "tt_025C_0v60", "process": "tt", "temp": 25, "k": 0.8, "vdd": 0.6, "vt_ref": 0.7446}]
    (tmp_path / "thresholds.json").write_text(json.dumps({"supplies": supplies}))
    (tmp_path / "conventions.json").write_text("{}")
    folder = tmp_path / "lib" / "tt_025C_0v55"
    folder.mkdir(parents=True)
    (folder / "palsub_lpflow__tt_025C_0v55__nominal.lib").write_text(COMMITTED.read_text())
    assert cli.main(["between", "configs/ci.toml", "--build", str(tmp_path)]) == 1
    assert "tt_025C_0v55 is no simulated supply of the build" in capsys.readouterr().err
