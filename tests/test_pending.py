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
