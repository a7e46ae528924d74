"""Figures that the report writers compute: per-cell kit medians and the largest deck per kind."""

import json
import sys
from pathlib import Path

import pytest

from palsub import budgets

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import kit_median_report  # noqa: E402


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
    assert found["grid"] == {"decks": 2, "seconds": 9.0, "peak_mb": 500.0, "largest": "grid_a"}
    assert found["mid"]["decks"] == 1


def test_deck_usage_missing_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        budgets.deck_usage(tmp_path)
