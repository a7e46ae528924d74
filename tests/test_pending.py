"""Rows of the pending list and the accuracy gates that must never stand on it."""

from pathlib import Path

import pytest

import pending

ROOT = Path(__file__).parents[1]


# Rows

def test_rows():
    text = ("# Open items\n"
            "\n"
            "ci:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/*/present   not characterised yet here\n"
            "   # an indented comment\n"
            "release-run    the release run is not made yet   # a trailing comment\n")
    assert pending.rows(text) == [
        ("ci:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/*/present", "not characterised yet here"),
        ("release-run", "the release run is not made yet"),
    ]


@pytest.mark.parametrize("line", [
    "release-run   not made",
    "release-run   not-made-yet",
    "release-run",
    "ci:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/*/present",
])
def test_rows_refused(line):
    # The line number counts the comment above it
    with pytest.raises(pending.PendingError, match="line 2"):
        pending.rows(f"# Open items\n{line}\n")


# Accuracy gates

@pytest.mark.parametrize("key", [
    "ci:reference:ss_n40C_1v28/plain",
    "palsub:reference:tt_025C_0v60/extracted",
    "ci:timing:kit_median/tt_025C_0v60",
    "ci:timing:kit-median",
    "palsub:sigma:unseen/tt_025C_0v67",
    "ci:timing:timed_paths/tt_025C_0v60",
    "palsub:timing:timed-path/ss_n40C_1v28",
])
def test_accuracy_row_flagged(key):
    assert pending.accuracy_rows(f"{key} a b c\n") == [f"{key} a b c"]


@pytest.mark.parametrize("key", [
    "ci:liberty:CELL/*/present",
    "ci:liberty:sky130_fd_sc_hd__lpflow_inputisolatch_1/*/present",
    "quantile-check",
])
def test_other_row_passes(key):
    assert pending.accuracy_rows(f"{key} not built yet here\n") == []


# Command

def test_main_missing_file(tmp_path):
    assert pending.main(tmp_path / "pending") == 1


def test_main_accuracy_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("release-run   the release run is not made yet\n"
                    "ci:reference:ss_n40C_1v28/plain   the plain reference misses by a little\n")
    assert pending.main(path) == 1


def test_main_garbled_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("release-run\n")
    assert pending.main(path) == 1


def test_main_committed_list():
    assert pending.main(ROOT / "signoff" / "pending") == 0


# Cells left out of a library

LEFT = ("palsub_lpflow__tt_025C_0v60__n3: sky130_fd_sc_hd__lpflow_inputiso1p_1 left out, arc A->X cell_rise "
        "check point [1, 10] miss: written 1713.4 ns against fitted 1603.1 ns, +6.9%\n"
        "palsub_lpflow__tt_025C_0v60__n3_early: not written, sky130_fd_sc_hd__lpflow_clkbufkapwr_2 left out, arc "
        "A->X rise_transition check point [5, 4] undecided\n")
ROWS = ("palsub_lpflow__tt_025C_0v60__n3/sky130_fd_sc_hd__lpflow_inputiso1p_1   cell_rise misses by 6.9% there\n"
        "palsub_lpflow__tt_025C_0v60__n3_early/sky130_fd_sc_hd__lpflow_clkbufkapwr_2   undecided at one point\n")


def test_left_out_rows_match():
    assert pending.left_out_rows(ROWS, LEFT) == []


def test_left_out_cell_without_row():
    problems = pending.left_out_rows(ROWS.splitlines(True)[0], LEFT)
    assert problems == ["no pending row palsub_lpflow__tt_025C_0v60__n3_early/sky130_fd_sc_hd__lpflow_clkbufkapwr_2 "
                        "for: " + LEFT.splitlines()[1]]


def test_row_of_a_written_cell():
    problems = pending.left_out_rows(ROWS, LEFT.splitlines(True)[0])
    assert problems == ["pending row palsub_lpflow__tt_025C_0v60__n3_early/sky130_fd_sc_hd__lpflow_clkbufkapwr_2 "
                        "names a cell that the build wrote"]


# A latch written with nominal constraints, because the configuration leaves it unsampled at the corner
NOTED = ("palsub_lpflow__tt_025C_0v60__nominal: sky130_fd_sc_hd__lpflow_inputisolatch_1 written with nominal "
         "constraints and no functional-yield margin, because the configuration leaves it unsampled at "
         "tt_025C_0v60: the release samples it\n")
NOTED_ROW = "palsub_lpflow__tt_025C_0v60__nominal/sky130_fd_sc_hd__lpflow_inputisolatch_1   no margin in CI\n"


def test_latch_without_margin_needs_a_row():
    assert pending.left_out_rows(ROWS + NOTED_ROW, LEFT + NOTED) == []
    assert pending.left_out_rows(ROWS, LEFT + NOTED) == [
        "no pending row palsub_lpflow__tt_025C_0v60__nominal/sky130_fd_sc_hd__lpflow_inputisolatch_1 for: "
        + NOTED.strip()]
    assert pending.left_out_rows(ROWS + NOTED_ROW, LEFT) == [
        "pending row palsub_lpflow__tt_025C_0v60__nominal/sky130_fd_sc_hd__lpflow_inputisolatch_1 names a cell "
        "that the build wrote"]


def test_garbled_left_out_line():
    with pytest.raises(pending.PendingError, match="left-out line 1"):
        pending.left_out_rows(ROWS, "sky130_fd_sc_hd__lpflow_inputiso1p_1 was left out\n")


def test_main_left_out(tmp_path):
    path, left = tmp_path / "pending", tmp_path / "left_out.txt"
    path.write_text(ROWS)
    left.write_text(LEFT)
    assert pending.main(path, left) == 0
    assert pending.main(path, tmp_path / "absent.txt") == 1
    left.write_text(LEFT + "palsub_lpflow__ss_n40C_1v28__n3: sky130_fd_sc_hd__lpflow_inputiso1p_1 left out, x y\n")
    assert pending.main(path, left) == 1


# Statistical checks that did not pass

OPENED = ("quantile-check/tt_025C_0v60/n3/square: quantile check square 0.0031 over 4 items, 95% interval 0.0012 "
          "to 0.0064, undecided\n")
CHECK_ROW = "quantile-check/tt_025C_0v60/n3/square   0.0031 with interval 0.0012 to 0.0064, undecided\n"


def test_open_check_rows():
    assert pending.open_check_rows(CHECK_ROW, OPENED) == []
    assert pending.open_check_rows("release-run   not made yet here\n", OPENED) == [
        "no pending row quantile-check/tt_025C_0v60/n3/square for: " + OPENED.strip()]
    assert pending.open_check_rows(CHECK_ROW, "") == [
        "pending row quantile-check/tt_025C_0v60/n3/square names a check figure that passed"]
    with pytest.raises(pending.PendingError, match="open check line 1"):
        pending.open_check_rows(CHECK_ROW, "quantile check is open\n")

    # A row in the older form without its library is stale too
    assert pending.open_check_rows(CHECK_ROW + "quantile-check/tt_025C_0v60/mean   0.24 and more\n", OPENED) == [
        "pending row quantile-check/tt_025C_0v60/mean names a check figure that passed"]


def test_main_open_checks(tmp_path):
    path, left, opened = tmp_path / "pending", tmp_path / "left_out.txt", tmp_path / "checks-open.txt"
    path.write_text(ROWS + CHECK_ROW)
    left.write_text(LEFT)
    opened.write_text(OPENED)
    assert pending.main(path, left, opened) == 0
    assert pending.main(path, left, tmp_path / "absent.txt") == 1
    opened.write_text("")
    assert pending.main(path, left, opened) == 1
