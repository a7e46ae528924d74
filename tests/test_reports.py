"""Figures that the report writers compute: per-cell kit medians and the largest deck per kind."""

import json

import budgets
import check_report
import compare_tables
import kit_median_report
import margins_report
import pytest

from palsub import kit


def row(cell, table, own, kit):
    return {"cell": cell, "table": table, "own_ps": str(own), "kit_ps": str(kit)}


def test_kit_medians_by_hand():
    # Errors by hand: 10%, 30%, 50% for cell a (delay, delay, slew) and 20% for cell b (slew)
    rows = [row("a", "cell_rise", 110, 100), row("a", "cell_fall", 70, 100), row("a", "rise_transition", 150, 100),
            row("b", "fall_transition", 80, 100)]
    found = kit_median_report.medians(rows)
    assert found[("a", "all")] == (pytest.approx(30.0), 3)
    assert found[("a", "delay")] == (pytest.approx(20.0), 2)
    assert found[("all", "slew")] == (pytest.approx(35.0), 2)
    assert found[("all", "all")] == (pytest.approx(25.0), 4)
    assert kit_median_report.faster(rows) == 2


def test_kit_median_garbled_row_fails():
    with pytest.raises(ValueError):
        kit_median_report.medians([row("a", "cell_rise", "nan?", 100)])


@pytest.mark.parametrize("order", [1, -1])
def test_deck_usage_largest(tmp_path, order):
    # The largest peak and the longest time per kind, whichever run comes first
    runs = [{"name": "grid_a", "seconds": 3.0, "peak_mb": 500.0}, {"name": "grid_b", "seconds": 9.0, "peak_mb": 200.0},
            {"name": "mid_a", "seconds": 1.0, "peak_mb": 90.0}][::order]
    (tmp_path / "usage.jsonl").write_text("".join(json.dumps(run) + "\n" for run in runs))
    found = budgets.deck_usage(tmp_path)
    assert found["grid"] == {"decks": 2, "seconds": 9.0, "total": 12.0, "peak_mb": 500.0, "largest": "grid_a",
                             "longest": "grid_b"}
    assert found["mid"]["decks"] == 1


def test_deck_usage_missing_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        budgets.deck_usage(tmp_path)


def timed(name, seconds, peak_mb, start):
    """A usage record that starts start seconds into the build."""
    return {"name": name, "seconds": seconds, "peak_mb": peak_mb, "start": 1766370000.0 + start,
            "end": 1766370000.0 + start + seconds}


def timing_build(tmp_path, revision):
    """The files of a CI build that the timing report reads, of two workers and a unit of 4.25 s."""
    (tmp_path / "reports").mkdir(parents=True)
    (tmp_path / "runs").mkdir()
    (tmp_path / "signoff" / "ci").mkdir(parents=True)
    (tmp_path / "reports" / "step_seconds.json").write_text(json.dumps({"nominal": 90.5}))
    usage = [timed("threshold_tt_025_nfet_01v8", 4.0, 78.0, 0.0), timed("threshold_tt_025_pfet_01v8", 4.5, 78.0, 0.0),
             timed("grid_a", 3.0, 500.0, 10.0), timed("sample0_tt_x_1001_0", 12.0, 150.0, 20.0),
             timed("sample1_tt_x_1011_0", 6.0, 140.0, 32.0)]
    (tmp_path / "runs" / "usage.jsonl").write_text("".join(json.dumps(run) + "\n" for run in usage))
    decks = [{"name": "sample0_tt_x_1001_0", "corner": "tt_x", "cell": "x", "devices": 6, "instances": 50,
              "transients": 4},
             {"name": "sample1_tt_x_1011_0", "corner": "tt_x", "cell": "x", "devices": 6, "instances": 50,
              "transients": 2}]
    (tmp_path / "runs" / "sample-decks.jsonl").write_text("".join(json.dumps(deck) + "\n" for deck in decks))
    (tmp_path / "signoff" / "ci" / "report.json").write_text(json.dumps({"verdict": "open"}))
    (tmp_path / "provenance.json").write_text(json.dumps({"configuration": "ci", "seeds": [1001],
                                                          "steps": {"nominal": revision}, "workers": 2}))
    steps = tmp_path / "steps.txt"
    steps.write_text("pytest 43\nci-build 110\n")
    return tmp_path, steps


def test_timing_report_names_the_build(tmp_path):
    text = budgets.report(*timing_build(tmp_path, "abc1234"), clean=True)
    assert "from the CI build of configuration ci at revision abc1234, seeds 1001" in text
    assert "| ci-build | 110 | 25.9 |" in text and "| grid | 1 | 3 | 3.0 | 500 | grid_a |" in text
    # Both rounds are one kind, and by hand 18 s over 6 x 50 x 6 points is 10 ms
    assert "| sample | 2 | 18 | 12.0 | 150 | sample0_tt_x_1001_0 |" in text
    assert "| tt_x | x | 6 | 2 | 6 | 18 | 10.00 | 150 |" in text


@pytest.mark.parametrize(("steps", "sentence"), [
    ("pytest 275\nci-build 1000\n", "`make test` took 1,275 s, which is 300.0 units, within the limit of 300 units "
                                     "on 8 cores."),
    ("pytest 276\nci-build 1000\n", "`make test` took 1,276 s, which is 300.2 units, over the limit of 300 units on "
                                     "8 cores by 0.2 units.")])
def test_timing_report_judges_make_test_in_units(tmp_path, steps, sentence):
    # 1,275 s is 300 units of 4.25 s, and one second more is past the limit
    build, steps_file = timing_build(tmp_path, "abc1234")
    steps_file.write_text(steps)
    text = budgets.report(build, steps_file)
    assert "In this build the unit is 4.25 s over 2 threshold decks." in text and sentence in text


def test_timing_report_rounds_by_hand(tmp_path):
    # sample0 runs alone for 12 s on two workers, 50%, and sample1 starts as it ends
    text = budgets.report(*timing_build(tmp_path, "abc1234"))
    assert "| sample0 | 1 | 0.0 | 12.0 | 2.8 | 50% |\n| sample1 | 1 | 12.0 | 6.0 | 1.4 | 50% |" in text


def test_timing_report_needs_worker_count(tmp_path):
    build, steps = timing_build(tmp_path, "abc1234")
    (build / "provenance.json").write_text(json.dumps({"configuration": "ci", "seeds": [1001],
                                                       "steps": {"nominal": "abc1234"}}))
    with pytest.raises(ValueError, match="records no worker count"):
        budgets.report(build, steps)


def test_nominal_figures_by_hand(tmp_path):
    # Deck seconds of the nominal kinds only: 3 s of grid and 5 s of constraint over 2 workers and 10 s is 40%
    build, _ = timing_build(tmp_path, "abc1234")
    (build / "reports" / "step_seconds.json").write_text(json.dumps({"nominal": 10.0}))
    usage = [{"name": "grid_a", "seconds": 3.0, "peak_mb": 500.0}, {"name": "constraint_b", "seconds": 5.0,
                                                                      "peak_mb": 100.0},
             {"name": "sample0_tt_x_1001_0", "seconds": 12.0, "peak_mb": 150.0}]
    (build / "runs" / "usage.jsonl").write_text("".join(json.dumps(run) + "\n" for run in usage))
    found = budgets.nominal_figures(build, 2)
    assert found["seconds"] == 8.0 and found["busy"] == pytest.approx(0.4)
    assert (found["longest_deck"], found["peak_deck"]) == ("constraint_b", "grid_a")
    assert "busy 40% of the time" in "\n".join(budgets.nominal_table(found, 2))


def test_nominal_figures_need_nominal_decks(tmp_path):
    build, _ = timing_build(tmp_path, "abc1234")
    (build / "runs" / "usage.jsonl").write_text(json.dumps({"name": "sample0_tt_x_1001_0", "seconds": 12.0,
                                                            "peak_mb": 150.0}) + "\n")
    with pytest.raises(ValueError, match="no deck of the nominal step"):
        budgets.nominal_figures(build, 2)


def test_montecarlo_cost_needs_usage(tmp_path):
    build, _ = timing_build(tmp_path, "abc1234")
    (build / "runs" / "usage.jsonl").write_text(json.dumps({"name": "grid_a", "seconds": 3.0, "peak_mb": 500.0}))
    with pytest.raises(ValueError, match="sample0_tt_x_1001_0 has no usage record"):
        budgets.montecarlo_cost(build / "runs")


def test_deck_seconds_per_step_by_hand(tmp_path):
    # 3 s of grid and 18 s of sample decks over 8 workers and 90.5 s of the nominal step, 21.3 units of 4.25 s
    build, steps = timing_build(tmp_path, "abc1234")
    found = budgets.summary(build, steps)
    found["workers"] = 8
    assert found["by_step"] == {"thresholds": {"decks": 2, "total": 8.5}, "nominal": {"decks": 1, "total": 3.0},
                                "montecarlo": {"decks": 2, "total": 18.0}}
    assert budgets.step_table(found)[2] == "| nominal | 90.5 | 21.3 | 1 | 3 | 0% |"
    found["palsub"] = {"nominal": 0.5, "montecarlo": 4.5}
    assert budgets.step_table(found)[2:] == ["| nominal | 0.5 | 0.1 | 1 | 3 | 75% |",
                                             "| montecarlo | 4.5 | 1.1 | 2 | 18 | 50% |"]


def test_deck_of_no_step_fails(tmp_path):
    build, steps = timing_build(tmp_path, "abc1234")
    (build / "runs" / "usage.jsonl").write_text(json.dumps({"name": "probe_x", "seconds": 1.0, "peak_mb": 9.0}))
    with pytest.raises(ValueError, match="deck kind probe .* belongs to no palsub step"):
        budgets.summary(build, steps)


@pytest.mark.parametrize("line", ["pytest\n", "pytest 4.5\n", "pytest 43 more\n"])
def test_garbled_steps_file_fails(tmp_path, line):
    build, steps = timing_build(tmp_path, "abc1234")
    steps.write_text(line)
    with pytest.raises(ValueError, match="line 1 is not a step and its seconds"):
        budgets.summary(build, steps)


def test_two_runs_beside(tmp_path):
    # The second run took longer, ran no grid deck and counts in its own unit of 8 s; each figure stays in
    # its own column
    first, first_steps = timing_build(tmp_path / "eight", "abc1234")
    second, second_steps = timing_build(tmp_path / "two", "abc1234")
    first_steps.write_text("pytest 60\nci-build 120\n")
    second_steps.write_text("pytest 130\nci-build 490\n")
    usage = [timed("threshold_tt_025_nfet_01v8", 8.0, 78.0, 0.0), timed("sample0_tt_x_1001_0", 40.0, 150.0, 10.0)]
    (second / "runs" / "usage.jsonl").write_text("".join(json.dumps(run) + "\n" for run in usage))
    lines = budgets.beside_table(budgets.summary(first, first_steps), budgets.summary(second, second_steps),
                                 ("8 workers", "2 workers"))
    assert "| threshold-deck unit | 4.25 s over 2 threshold decks | 8.00 s over 1 threshold decks |" in lines
    assert "| pytest wall seconds | 60 | 130 |" in lines and "| pytest units | 14.1 | 16.2 |" in lines
    assert "| make test wall minutes | 3.0 | 10.3 |" in lines and "| make test units | 42.4 | 77.5 |" in lines
    assert "| palsub nominal wall time | 90.5 s, 21.3 units | 90.5 s, 11.3 units |" in lines
    assert "| sample1 workers busy | 50% | none |" in lines
    assert "| grid deck seconds | 1 decks, 3 s | none |" in lines
    assert "| sample deck seconds | 2 decks, 18 s | 1 decks, 40 s |" in lines
    text = budgets.report(first, first_steps, beside=(second, second_steps, "on two cores"))
    assert "## Beside a run on two cores" in text and "| make test | 180 | 42.4 |" in text
    assert "`make test` took 620 s, which is 77.5 units, within the limit of 1,600 units on two cores." in text


def test_timing_report_refuses_dirty_build(tmp_path):
    build, steps = timing_build(tmp_path, "abc1234-dirty")
    assert "revision abc1234-dirty" in budgets.report(build, steps)
    with pytest.raises(budgets.provenance.ProvenanceError, match="uncommitted changes"):
        budgets.report(build, steps, clean=True)


# Check-point report

def check_row(corner, verdict, difference, low, high, table="cell_rise", samples=150, arc="A->X", point="[1][4]",
              check="1"):
    return {"corner": corner, "cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1", "arc": arc, "table": table,
            "kind": "upper", "level": "3.0", "point": point, "check": check, "verdict": verdict,
            "difference": str(difference), "low": str(low), "high": str(high), "samples": str(samples)}


@pytest.mark.parametrize("order", [1, -1])
def test_check_report_widest_passing_interval(order):
    # The widest interval counts, not the largest difference, and a miss never counts
    rows = [check_row("tt", "pass", 0.03, 0.01, 0.04, "cell_rise"), check_row("tt", "pass", -0.01, -0.045, 0.02,
                                                                              "cell_fall"),
            check_row("tt", "miss", 0.2, 0.1, 0.3, "rise_transition")][::order]
    assert check_report.worst_pass(rows)["table"] == "cell_fall"
    found = check_report.summary(rows + [check_row("ss", "undecided", 0.05, 0.04, 0.06, samples=75)])
    assert found["tt"]["verdicts"] == {"pass": 2, "miss": 1}
    assert found["ss"]["worst"] is None and found["ss"]["samples"] == [75]


def test_check_report_refuses_garbled_rows(tmp_path):
    (tmp_path / "reports").mkdir()
    with pytest.raises(FileNotFoundError):
        check_report.read_rows(tmp_path)
    path = tmp_path / "reports" / "check-points.csv"
    fields = list(check_row("tt", "pass", 0, 0, 0))
    for row, message in ((check_row("tt", "maybe", 0.0, 0.0, 0.0), "verdict 'maybe'"),
                         (check_row("tt", "pass", "n/a", 0.0, 0.0), "not a number")):
        path.write_text(",".join(fields) + "\n" + ",".join(row[field] for field in fields) + "\n")
        with pytest.raises(ValueError, match=message):
            check_report.read_rows(tmp_path)
    path.write_text(",".join(fields) + "\n")
    with pytest.raises(ValueError, match="no check-point row"):
        check_report.read_rows(tmp_path)


def test_check_report_refuses_rows_without_a_check_number(tmp_path):
    # Rows of a fit older than the third check point cannot tell it from the fixed ones
    (tmp_path / "reports").mkdir()
    path = tmp_path / "reports" / "check-points.csv"
    for check in ("", "4"):
        row = check_row("tt", "pass", 0.0, 0.0, 0.0, check=check)
        path.write_text(",".join(row) + "\n" + ",".join(row.values()) + "\n")
        with pytest.raises(ValueError, match=f"line 2: check number {check!r}"):
            check_report.read_rows(tmp_path)


# A's first-round worst midpoint lies in the last interval of both axes, so its third point is [5][5].
# SLEEP's lies in [2, 4] ns and [0.081, 0.243] pF, whose lower ends make the fixed point [1][4].
THIRD_SLEWS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
THIRD_LOADS = [0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729]


def nominal_arc(pin, a, b):
    record = {"round": 0, "failed": [], "slew": THIRD_SLEWS[a:a + 2], "load": THIRD_LOADS[b:b + 2],
              "table": "fall_transition", "error_pct": -7.34, "share": 1.468}
    return {"related_pin": pin, "pin": "X", "worst_midpoint": {"first": record, "last": {**record, "round": 1}}}


def third_build(tmp_path, arcs=None):
    """A build folder with the nominal data of one cell and check rows of its two arcs."""
    cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    (tmp_path / "nominal" / "tt").mkdir(parents=True)
    arcs = arcs if arcs is not None else [nominal_arc("A", 5, 5), nominal_arc("SLEEP", 1, 4)]
    (tmp_path / "nominal" / "tt" / f"{cell}.json").write_text(json.dumps(
        {"cell": cell, "index": {"slew": THIRD_SLEWS, "load": THIRD_LOADS}, "arcs": arcs}))
    return [check_row("tt", "pass", 0.01, -0.01, 0.03, point="[1][4]", check="1"),
            check_row("tt", "pass", 0.01, -0.01, 0.03, point="[4][1]", check="2"),
            check_row("tt", "pass", 0.02, 0.00, 0.04, point="[5][5]", check="3"),
            check_row("tt", "miss", 0.09, 0.06, 0.12, point="[5][5]", check="3", table="fall_transition"),
            check_row("tt", "pass", 0.01, -0.01, 0.03, point="[1][4]", check="1", arc="SLEEP->X"),
            check_row("tt", "undecided", 0.04, 0.01, 0.07, point="[4][1]", check="2", arc="SLEEP->X")]


def test_check_report_third_points(tmp_path):
    rows = third_build(tmp_path)
    found = {third["arc"]: third for third in check_report.third_points(tmp_path, rows)}
    assert (found["A->X"]["point"], found["A->X"]["check"], found["A->X"]["verdict"]) == ("[5][5]", "3", "miss")
    assert (found["A->X"]["slew"], found["A->X"]["load"]) == (32.0, 0.243)
    assert (found["SLEEP->X"]["point"], found["SLEEP->X"]["check"], found["SLEEP->X"]["verdict"]) == \
        ("[1][4]", "1", "pass")
    lines = check_report.third_lines(tmp_path, rows)
    assert "| tt | lpflow_inputiso1p_1 | A->X | [5][5] | 32 | 0.243 | slew 32 to 64 ns, load 0.243 to 0.729 pF | " \
           "fall_transition -7.3%, 1.47 of the bound | miss in 1 of 2 rows |" in lines
    assert "| tt | lpflow_inputiso1p_1 | SLEEP->X | [1][4], fixed point 1 | 2 | 0.081 | slew 2 to 4 ns, " \
           "load 0.081 to 0.243 pF | fall_transition -7.3%, 1.47 of the bound | pass |" in lines


def test_check_report_names_the_third_points_in_the_report(tmp_path):
    rows = third_build(tmp_path)
    fields = list(rows[0])
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "check-points.csv").write_text(
        "\n".join(",".join(row[field] for field in fields) for row in [dict(zip(fields, fields))] + rows) + "\n")
    (tmp_path / "reports" / "points.csv").write_text("corner,functional_yield\ntt,1.0000\n")
    (tmp_path / "fit" / "tt").mkdir(parents=True)
    (tmp_path / "fit" / "tt" / "cell.json").write_text(json.dumps({"instances": 50}))
    (tmp_path / "provenance.json").write_text(json.dumps({"configuration": "ci", "seeds": [1001, 1002],
                                                          "steps": {"montecarlo": "abc1234", "fit": "abc1234"}}))
    text = check_report.report([tmp_path])
    assert "| tt | 4 | 1 | 1 | 0 | 150 | 1 | 1.0000 |" in text
    assert "### Third check points" in text and "| SLEEP->X | [1][4], fixed point 1 |" in text


def test_check_report_third_point_faults(tmp_path):
    rows = third_build(tmp_path / "whole")

    # No nominal data, or nominal data of a build older than the third point
    with pytest.raises(FileNotFoundError, match="third check point of A->X"):
        check_report.third_points(tmp_path, rows)
    older = nominal_arc("SLEEP", 1, 4)
    del older["worst_midpoint"]
    third_build(tmp_path / "older", [nominal_arc("A", 5, 5), older])
    with pytest.raises(ValueError, match="arc SLEEP->X: the nominal data has no measured worst midpoint"):
        check_report.third_points(tmp_path / "older", rows)
    third_build(tmp_path / "short", [nominal_arc("A", 5, 5)])
    with pytest.raises(ValueError, match="no arc SLEEP->X"):
        check_report.third_points(tmp_path / "short", rows)

    # Check 3 at another point than the nominal data gives, and no row at the third point
    moved = [dict(row, point="[5][4]") if row["check"] == "3" else row for row in rows]
    with pytest.raises(ValueError, match=r"check 3 lies at \['\[5\]\[4\]'\]"):
        check_report.third_points(tmp_path / "whole", moved)
    lost = [row for row in rows if row["check"] != "3"]
    with pytest.raises(ValueError, match=r"A->X: no check row at the third check point \[5\]\[5\]"):
        check_report.third_points(tmp_path / "whole", lost)


def test_check_report_point_yields(tmp_path):
    (tmp_path / "reports").mkdir()
    path = tmp_path / "reports" / "points.csv"
    path.write_text("corner,functional_yield\ntt,1.0000\ntt,0.9800\nss,1.0000\n")
    assert check_report.point_yields(tmp_path) == {"tt": (2, 0.98), "ss": (1, 1.0)}
    path.write_text("corner,functional_yield\ntt,n/a\n")
    with pytest.raises(ValueError, match="line 2"):
        check_report.point_yields(tmp_path)


def test_check_report_instances(tmp_path):
    with pytest.raises(FileNotFoundError, match="no fit file"):
        check_report.instances(tmp_path)
    for corner, count in (("ss", 50), ("tt", 25)):
        (tmp_path / "fit" / corner).mkdir(parents=True)
        (tmp_path / "fit" / corner / "cell.json").write_text(json.dumps({"instances": count}))
    assert check_report.instances(tmp_path) == [25, 50]


# Nominal tables of two builds

def nominal_build(folder, table, slews=(1.0, 2.0), loads=(0.1, 0.2)):
    data = {"index": {"slew": list(slews), "load": list(loads)},
            "arcs": [{"related_pin": "A", "pin": "X",
                      "tables": {name: table for name in kit.TABLES}}]}
    (folder / "ss").mkdir(parents=True)
    (folder / "ss" / "cell.json").write_text(json.dumps(data))
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_compare_tables_largest(tmp_path, order):
    # By hand: 10.1 against 10 is +1%, 19.8 against 20 is -1%, 40.5 against 40 is +1.25%, the largest,
    # whichever build comes first
    before = nominal_build(tmp_path / "before", [[10.0, 20.0], [30.0, 40.0]])
    after = nominal_build(tmp_path / "after", [[10.1, 19.8], [30.0, 40.5]])
    first, second = (before, after)[::order]
    [row] = compare_tables.compare(first, second)
    expected = 40.5 / 40.0 - 1 if order == 1 else 40.0 / 40.5 - 1
    assert row["largest"] == pytest.approx(expected)
    assert row["where"][2:] == (2.0, 0.2) and row["entries"] == 16


def test_compare_tables_shared_points_only(tmp_path):
    # A slew that refinement added to one build is not compared, and is counted
    before = nominal_build(tmp_path / "before", [[10.0, 20.0], [30.0, 40.0]])
    after = nominal_build(tmp_path / "after", [[10.0, 20.0], [99.0, 99.0], [30.0, 40.0]], slews=(1.0, 1.5, 2.0))
    [row] = compare_tables.compare(before, after)
    assert row["largest"] == 0.0 and row["only_after"] == 8 and row["only_before"] == 0


def test_compare_tables_missing_cell(tmp_path):
    before = nominal_build(tmp_path / "before", [[10.0, 20.0], [30.0, 40.0]])
    (tmp_path / "after").mkdir()
    with pytest.raises(ValueError, match="different nominal cells"):
        compare_tables.compare(before, tmp_path / "after")


def margin_build(folder, corner, records, misses=()):
    """A build with the latch's margin records at one corner."""
    path = folder / "samples" / corner / f"{margins_report.LATCH}.margins.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"records": records, "misses": list(misses), "settings": {}}))
    (folder / "provenance.json").write_text(json.dumps({"configuration": "ci", "seeds": [1001, 1002],
                                                        "steps": {"margins": "abc1234"}}))
    return folder


def margin_record(value):
    return {"margin": value, "rule": "normal", "counted": value - 1.0, "normal": value, "lognormal": None,
            "likelihood_ratio": None, "nominal": value - 2.0, "check_yield": 1.0, "check_samples": 20,
            "counting_limit": 0.861}


def test_margin_report_rows(tmp_path):
    records = {tag: margin_record(10.0 + number) for number, tag in enumerate(margins_report.constraint.CENTRE)}
    del records["hold_fall_1_1"]
    build = margin_build(tmp_path / "slow", "ss_n40C_1v28", records, ["hold_fall_1_1: 2 of 20 samples have no "
                                                                      "boundary inside the bracket"])
    text = margins_report.report([build])
    assert "From the palsub run of configuration ci, revision abc1234, seeds 1001,1002, with the steps margins at " \
        "abc1234." in text
    # setup_fall is the second search: written 11, before 2.757 at ss
    assert "| setup_fall_1_1 | 9 | 10 | 11 | no fit | n/a | 11 | normal | 2.757 | 1.000 of 20 | 86.1% |" in text
    assert "| hold_fall_1_1 | no margin, see the misses | | | | | | | 0.4951 | | |" in text
    assert "Misses: hold_fall_1_1: 2 of 20 samples have no boundary inside the bracket." in text


def test_margin_report_steps_of_two_revisions(tmp_path):
    build = margin_build(tmp_path, "ss_n40C_1v28", {})
    (build / "provenance.json").write_text(json.dumps({"configuration": "ci", "seeds": [1], "steps": {
        "nominal": "aaa1111", "montecarlo": "aaa1111", "margins": "bbb2222", "liberty": "ccc3333"}}))
    assert margins_report.steps_text(build) == "nominal, montecarlo at aaa1111; margins at bbb2222; liberty at ccc3333"


def test_margin_report_without_records_fails(tmp_path, capsys):
    (tmp_path / "provenance.json").write_text(json.dumps({"configuration": "ci", "seeds": [1], "steps": {}}))
    assert margins_report.main([str(tmp_path)]) == 1
    assert "no margin records" in capsys.readouterr().err


def test_margin_report_garbled_record_fails(tmp_path):
    record = margin_record(10.0)
    del record["counted"]
    build = margin_build(tmp_path, "ss_n40C_1v28", {"setup_rise_1_1": record})
    assert margins_report.main([str(build)]) == 1


def test_margin_report_corner_of_two_builds_fails(tmp_path):
    first = margin_build(tmp_path / "a", "tt_025C_0v60", {})
    second = margin_build(tmp_path / "b", "tt_025C_0v60", {})
    assert margins_report.main([str(first), str(second)]) == 1
