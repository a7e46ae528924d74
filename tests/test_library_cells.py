"""Which cells each library of a corner takes, as the configuration's leave_out and unsampled tables say."""

import json

import pytest

from palsub import cli, constraint

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
BUFFER = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SETUP = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]


def constraints():
    """Constraint groups whose entries all differ, in the shape that the nominal step writes."""
    tables = []
    for number, timing_type in enumerate(("setup_falling", "hold_falling")):
        tables.append({"timing_type": timing_type, "related_pin": "SLEEP_B", "pin": "D",
                       "index_1": [0.1, 1.0, 2.0], "index_2": [0.1, 1.0, 2.0],
                       "rise_constraint": [[value + 10 * number for value in row] for row in SETUP],
                       "fall_constraint": [[value + 10 * number + 0.5 for value in row] for row in SETUP]})
    tables.append({"timing_type": "min_pulse_width", "related_pin": "SLEEP_B", "pin": "SLEEP_B",
                   "related_output_pin": "Q", "index_1": [0.1, 1.0, 2.0], "rise_constraint": [3.0, 4.0, 5.0]})
    return tables


@pytest.fixture
def build(tmp_path):
    """Nominal data of the latch and a buffer at two corners, and the latch's margins at the slow one."""
    for corner in ("ss_n40C_1v28", "tt_025C_0v60"):
        folder = tmp_path / "nominal" / corner
        folder.mkdir(parents=True)
        (folder / f"{LATCH}.json").write_text(json.dumps({"index": {"slew": [0.1, 1.0, 2.0], "load": [1.0]},
                                                          "constraints": constraints(),
                                                          "constraint_deck": {"window_ns": 30.0, "load": 0.0005}}))
        (folder / f"{BUFFER}.json").write_text(json.dumps({"index": {"slew": [1.0], "load": [1.0]}}))
    records = {tag: {"margin": 1.0, "nominal": 0.5, "shift": 0.5, "check_yield": 1.0, "check_samples": 20}
               for tag in constraint.CENTRE}
    folder = tmp_path / "samples" / "ss_n40C_1v28"
    folder.mkdir(parents=True)
    (folder / f"{LATCH}.margins.json").write_text(json.dumps({"records": records}))
    points = [{"corner": "ss_n40C_1v28", "process": "ss", "temp": -40, "k": None, "vdd": 1.28, "vt_ref": None},
              {"corner": "tt_025C_0v60", "process": "tt", "temp": 25, "k": 0.8, "vdd": 0.6, "vt_ref": 0.75}]
    (tmp_path / "thresholds.json").write_text(json.dumps({"supplies": points, "unseen": []}))

    # Verdicts of the statistical checks at both corners, where the buffer is sampled
    (tmp_path / "checks").mkdir()
    passed = {"left_out": {}, "written": True, "reason": None}
    (tmp_path / "checks" / "checks.json").write_text(json.dumps(
        {corner: {"libraries": {"n3": passed, "n3_early": passed}} for corner in ("ss_n40C_1v28", "tt_025C_0v60")}))
    return tmp_path


def verdicts(build, library, verdict):
    path = build / "checks" / "checks.json"
    found = json.loads(path.read_text())
    found["tt_025C_0v60"]["libraries"][library] = verdict
    path.write_text(json.dumps(found))


@pytest.fixture
def setup(ci_kit):
    return {"kit": ci_kit, "margin": {"instances": 3, "seed": 3001, "check_seed": 3002, "steps": 2,
                                      "bracket_share": 0.1},
            "cells": [ci_kit.cell("lpflow_inputiso1p_1"), ci_kit.cell("lpflow_inputisolatch_1")],
            "leave_out": {("lpflow_inputisolatch_1", "ss_n40C_1v28"): {"reason": "kit median",
                                                                       "libraries": {"nominal"}}},
            "unsampled": {("lpflow_inputisolatch_1", "tt_025C_0v60"): "release only"}, "levels": [3.0]}


def test_unsampled_latch_keeps_nominal_constraints(build, setup):
    nominal, without = cli.library_cells(setup, build, "tt_025C_0v60", "nominal")
    assert sorted(nominal) == [BUFFER, LATCH] and without == {}
    assert nominal[LATCH]["constraints"] == constraints()
    assert nominal[LATCH]["constraint_note"] == (
        "written with nominal constraints and no functional-yield margin, because the configuration leaves it "
        "unsampled at tt_025C_0v60: release only")
    assert "constraint_note" not in nominal[BUFFER]
    assert cli.noted("lib", nominal) == [f"lib: {LATCH} {nominal[LATCH]['constraint_note']}"]


@pytest.mark.parametrize("library", ["n3", "n3_early"])
def test_unsampled_latch_left_out_of_yield_levels(build, setup, library):
    nominal, without = cli.library_cells(setup, build, "tt_025C_0v60", library)
    assert sorted(nominal) == [BUFFER]
    assert without == {LATCH: "not sampled at tt_025C_0v60 by the configuration: release only"}


def test_left_out_of_nominal_library_only(build, setup):
    nominal, without = cli.library_cells(setup, build, "ss_n40C_1v28", "nominal")
    assert sorted(nominal) == [BUFFER]
    assert without == {LATCH: "left out by the configuration: kit median"}

    # The yield-level library takes the latch with the margin added to every entry
    nominal, without = cli.library_cells(setup, build, "ss_n40C_1v28", "n3")
    assert sorted(nominal) == [BUFFER, LATCH] and without == {}
    assert nominal[LATCH]["constraints"][0]["rise_constraint"][2] == [7.5, 8.5, 9.5]
    assert "constraint_note" not in nominal[LATCH]


def test_left_out_of_every_library(build, setup):
    setup["leave_out"][("lpflow_inputisolatch_1", "ss_n40C_1v28")]["libraries"] = {"nominal", "n3", "n3_early"}
    for library in ("nominal", "n3", "n3_early"):
        nominal, without = cli.library_cells(setup, build, "ss_n40C_1v28", library)
        assert sorted(nominal) == [BUFFER] and list(without) == [LATCH]


def test_missing_margin_leaves_a_sampled_latch_out(build, setup):
    (build / "samples" / "ss_n40C_1v28" / f"{LATCH}.margins.json").unlink()
    nominal, without = cli.library_cells(setup, build, "ss_n40C_1v28", "n3")
    assert without == {LATCH: "latch: no functional-yield margin of its constraints"}


@pytest.mark.parametrize("corner, libraries, sampled, margined", [
    ("tt_025C_0v60", None, False, False),
    ("ss_n40C_1v28", {"nominal"}, True, True),
    ("ss_n40C_1v28", {"nominal", "n3"}, True, True),
    ("ss_n40C_1v28", {"n3", "n3_early"}, False, True),
    ("ss_n40C_1v28", {"nominal", "n3", "n3_early"}, False, False),
])
def test_sampled_and_margined_at(setup, corner, libraries, sampled, margined):
    latch = setup["cells"][1]
    if libraries is not None:
        setup["leave_out"][("lpflow_inputisolatch_1", "ss_n40C_1v28")]["libraries"] = libraries
    assert cli.sampled_at(setup, latch, corner) is sampled
    assert cli.margined_at(setup, latch, corner) is margined
    assert cli.sampled_at(setup, setup["cells"][0], corner) is True


def test_margins_only_where_sampled(build, setup, kit_conventions):
    # The unsampled latch at tt gets no margin decks, and the one left out of the ss nominal library does
    steps = cli.latch_margins(setup, build, kit_conventions)
    assert list(steps) == [("ss_n40C_1v28", LATCH)]
    jobs = next(steps[("ss_n40C_1v28", LATCH)])
    assert [job.name for job in jobs] == [f"margin_ss_n40C_1v28_lpflow_inputisolatch_1_{tag}"
                                          for tag in constraint.CENTRE]


def test_margins_step_runs_the_margin_decks_alone(build, setup, kit_conventions, monkeypatch):
    (build / "conventions.json").write_text(json.dumps(kit_conventions))
    started = []
    monkeypatch.setattr(cli.montecarlo.Side, "finish",
                        lambda side, root, workers: started.extend(job.name for flow in side.flows().values()
                                                                   for job in next(flow)))
    cli.step_margins(setup, build, 1)
    assert started == [f"margin_ss_n40C_1v28_lpflow_inputisolatch_1_{tag}" for tag in constraint.CENTRE]
    assert (build / "reports" / "misses-margins.txt").read_text() == ""


def test_margins_step_without_a_latch_fails(build, setup, kit_conventions):
    (build / "conventions.json").write_text(json.dumps(kit_conventions))
    setup["cells"] = setup["cells"][:1]
    setup["name"] = "buffer"
    with pytest.raises(ValueError, match="no latch has constraint tables"):
        cli.step_margins(setup, build, 1)


def test_margins_step_without_conventions_fails(build, setup):
    with pytest.raises(FileNotFoundError):
        cli.step_margins(setup, build, 1)


def test_cell_left_out_by_its_own_arcs(build, setup):
    verdicts(build, "n3", {"left_out": {BUFFER: "quantile check A->X cell_rise +0.67"}, "written": True,
                           "reason": None})
    nominal, without = cli.library_cells(setup, build, "tt_025C_0v60", "n3")
    assert nominal == {}
    assert without[BUFFER] == "the statistical checks miss at its own arcs, quantile check A->X cell_rise +0.67"

    # The other library of the corner keeps it
    nominal, _ = cli.library_cells(setup, build, "tt_025C_0v60", "n3_early")
    assert sorted(nominal) == [BUFFER]


def test_library_not_written_by_its_class(build, setup):
    verdicts(build, "n3_early", {"left_out": {}, "written": False, "reason": "the class mean fails"})
    nominal, without = cli.library_cells(setup, build, "tt_025C_0v60", "n3_early")
    assert nominal == {}
    assert without[BUFFER] == "the library is not written, because the class mean fails"
    assert sorted(cli.library_cells(setup, build, "tt_025C_0v60", "nominal")[0]) == [BUFFER, LATCH]


def test_yield_level_without_checks_fails(build, setup):
    found = json.loads((build / "checks" / "checks.json").read_text())
    (build / "checks" / "checks.json").write_text(json.dumps({"ss_n40C_1v28": found["ss_n40C_1v28"]}))
    with pytest.raises(ValueError, match="no statistical checks of tt_025C_0v60, which has sampled cells"):
        cli.library_cells(setup, build, "tt_025C_0v60", "n3")
    (build / "checks" / "checks.json").unlink()
    with pytest.raises(FileNotFoundError):
        cli.library_cells(setup, build, "tt_025C_0v60", "n3")
