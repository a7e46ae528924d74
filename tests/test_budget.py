"""The threshold-deck unit, the limits in units and the workers' busy share per Monte Carlo round."""

import json

import pytest

from palsub import budget

# Wall-clock start of the made-up logs, in epoch seconds
EPOCH = 1766370000.0


def write_log(runs, records):
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "usage.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))
    return runs


def deck(name, start, end, seconds=None):
    return {"name": name, "seconds": end - start if seconds is None else seconds, "peak_mb": 78.0,
            "start": EPOCH + start, "end": EPOCH + end}


THRESHOLDS = [{"name": "threshold_ss_n40_nfet_01v8", "seconds": 4.0, "peak_mb": 78.0},
              {"name": "threshold_ss_n40_pfet_01v8", "seconds": 5.0, "peak_mb": 78.0},
              {"name": "threshold_tt_025_nfet_01v8", "seconds": 3.5, "peak_mb": 78.0},
              {"name": "sample0_tt_x_1001_0", "seconds": 40.0, "peak_mb": 150.0},
              {"name": "threshold_tt_025_pfet_01v8", "seconds": 4.5, "peak_mb": 78.0}]


def test_unit_by_hand(tmp_path):
    # (4.0 + 5.0 + 3.5 + 4.5) / 4 is 4.25 s, and the sample deck is no threshold deck
    assert budget.unit(write_log(tmp_path, THRESHOLDS)) == (4.25, 4)


def test_same_decks_in_another_order_give_the_same_unit(tmp_path):
    # Eight decks whose plain float sum over 8 is 6.51375 in this order and 6.513750000000001 reversed
    seconds = [4.24, 8.16, 7.7, 4.9, 6.22, 5.97, 7.08, 7.84]
    records = [{"name": f"threshold_tt_025_device{number}", "seconds": value, "peak_mb": 78.0}
               for number, value in enumerate(seconds)]
    first = budget.unit(write_log(tmp_path / "first", records))
    second = budget.unit(write_log(tmp_path / "second", records[::-1]))
    assert first == second == (pytest.approx(6.51375), 8)


def test_deck_log_with_one_missing_duration_fails_with_its_name(tmp_path):
    records = [dict(record) for record in THRESHOLDS]
    del records[2]["seconds"]
    with pytest.raises(ValueError, match="threshold deck threshold_tt_025_nfet_01v8 has no seconds"):
        budget.unit(write_log(tmp_path, records))


@pytest.mark.parametrize("seconds", ["4.2", None, True, -1.0, 0.0])
def test_garbled_duration_fails_with_the_deck_name(tmp_path, seconds):
    records = [dict(record) for record in THRESHOLDS]
    records[1]["seconds"] = seconds
    with pytest.raises(ValueError, match="threshold deck threshold_ss_n40_pfet_01v8 has garbled seconds"):
        budget.unit(write_log(tmp_path, records))


def test_infinite_duration_fails(tmp_path):
    # json writes an infinite float as Infinity, which json also reads back
    records = [dict(record) for record in THRESHOLDS]
    records[0]["seconds"] = float("inf")
    with pytest.raises(ValueError, match="threshold_ss_n40_nfet_01v8 has garbled seconds"):
        budget.unit(write_log(tmp_path, records))


def test_garbled_line_fails_with_its_number(tmp_path):
    write_log(tmp_path, THRESHOLDS[:2])
    with open(tmp_path / "usage.jsonl", "a") as handle:
        handle.write('{"name": "threshold_tt_025_nfet_01v8", "seconds": 4.\n')
    with pytest.raises(ValueError, match="usage.jsonl line 3 is not a JSON record"):
        budget.unit(tmp_path)


def test_record_without_a_name_fails_with_its_line(tmp_path):
    write_log(tmp_path, THRESHOLDS[:1] + [{"seconds": 4.0, "peak_mb": 78.0}])
    with pytest.raises(ValueError, match="line 2 is not a deck record with a name"):
        budget.unit(tmp_path)


def test_no_threshold_deck_fails(tmp_path):
    write_log(tmp_path, [THRESHOLDS[3]])
    with pytest.raises(ValueError, match="no threshold deck"):
        budget.unit(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="usage.jsonl: missing"):
        budget.unit(tmp_path)


@pytest.mark.parametrize(("seconds", "expected"), [(1275.0, "within"), (1275.425, "over")])
def test_make_test_against_the_limit(seconds, expected):
    # 1,275 s is 300 units of 4.25 s, and 1,275.425 s is 300.1 units
    count = budget.units(seconds, 4.25)
    assert budget.verdict(count, budget.LIMIT_ON_EIGHT_CORES) == expected
    assert budget.verdict(count * 16 / 3, budget.LIMIT_ON_TWO_CORES) == expected


def test_limits_of_the_plan():
    assert (budget.LIMIT_ON_EIGHT_CORES, budget.LIMIT_ON_TWO_CORES) == (300, 1600)


@pytest.mark.parametrize("order", [1, -1])
def test_busy_share_by_hand(order):
    # Three decks on two workers: sample0 from 0 to 10 s, lists from 8 to 13 s and sample1 from 10 to 16 s.
    # sample0 spans 10 s with 10 + 2 deck seconds inside, so 12 / (2 x 10) is 60%. lists spans 5 s with
    # 2 + 5 + 3 inside, 100%. sample1 spans 6 s with 3 + 6 inside, 75%. The threshold deck ran before all.
    records = [deck("threshold_tt_025_nfet_01v8", -20.0, -16.0), deck("sample0_tt_x_1001_0", 0.0, 10.0),
               deck("lists_tt_x_1115_0", 8.0, 13.0), deck("sample1_tt_x_1011_0", 10.0, 16.0)][::order]
    found = budget.busy_shares(records, 2)
    assert list(found) == ["sample0", "lists", "sample1"]
    assert {name: (entry["decks"], entry["span"]) for name, entry in found.items()} == {
        "sample0": (1, 10.0), "lists": (1, 5.0), "sample1": (1, 6.0)}
    assert found["sample0"]["busy"] == pytest.approx(0.6)
    assert found["lists"]["busy"] == pytest.approx(1.0)
    assert found["sample1"]["busy"] == pytest.approx(0.75)
    assert found["sample0"]["start"] == EPOCH


@pytest.mark.parametrize("order", [1, -1])
def test_busy_share_of_a_round_of_two_decks(order):
    # Round sample0 from 0 to 9 s with decks of 9 and 3 s and a margin deck of 4 s on two workers:
    # 9 + 3 + 4 over 18 is 89%, whichever deck comes first
    records = [deck("sample0_tt_x_1001_0", 0.0, 9.0), deck("sample0_tt_y_1001_0", 6.0, 9.0),
               deck("margin_tt_x_setup_rise_1_1", 2.0, 6.0)][::order]
    found = budget.busy_shares(records, 2)
    assert (found["sample0"]["decks"], found["sample0"]["span"]) == (2, 9.0)
    assert found["sample0"]["busy"] == pytest.approx(16 / 18)
    assert found["margin"]["busy"] == pytest.approx(8 / 8)


@pytest.mark.parametrize("missing", ["start", "end"])
def test_record_without_start_or_end_fails_with_its_name(missing):
    records = [deck("sample0_tt_x_1001_0", 0.0, 10.0), deck("grid_tt_x_A_0", 0.0, 3.0)]
    del records[1][missing]
    with pytest.raises(ValueError, match="deck grid_tt_x_A_0 has no start or end"):
        budget.busy_shares(records, 2)


def test_end_before_start_fails_with_its_name():
    with pytest.raises(ValueError, match="deck lists_tt_x_1115_0 has garbled start"):
        budget.busy_shares([deck("lists_tt_x_1115_0", 5.0, 4.0, seconds=1.0)], 2)


def test_no_monte_carlo_round_fails():
    with pytest.raises(ValueError, match="no deck of a Monte Carlo round"):
        budget.busy_shares([deck("threshold_tt_025_nfet_01v8", 0.0, 4.0)], 2)


@pytest.mark.parametrize("workers", [0, None, 2.5])
def test_garbled_worker_count_fails(workers):
    with pytest.raises(ValueError, match="worker count"):
        budget.busy_shares([deck("sample0_tt_x_1001_0", 0.0, 10.0)], workers)
