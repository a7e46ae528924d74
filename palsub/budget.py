"""The CI budget in threshold-deck units, and the workers' busy share over stretches of a step."""

import json
import math
import re
from pathlib import Path

# Plan, section Budgets, row CI wall time
LIMIT_ON_EIGHT_CORES = 300
LIMIT_ON_TWO_CORES = 1600

# Labels of the Monte Carlo rounds and the other stretches of that step
ROUND = re.compile(r"sample\d+|lists|spread|margin|margincheck")


def label(name):
    """First field of a deck name, such as sample1 or threshold."""
    return name.split("_")[0]


def kind(name):
    """Deck kind, the first field of the name without its round number."""
    return label(name).rstrip("0123456789")


def usage_records(runs):
    """Records of a runs folder's usage.jsonl, one per ngspice run, reruns included."""
    path = Path(runs) / "usage.jsonl"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing, so the decks' seconds are unknown")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} line {number} is not a JSON record: {error}") from None
        if not isinstance(record, dict) or not isinstance(record.get("name"), str) or not record["name"]:
            raise ValueError(f"{path} line {number} is not a deck record with a name: {line!r}")
        found.append(record)
    return found


def number(value):
    """Whether value is a finite JSON number, which excludes true and false."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def unit(runs):
    """Mean seconds of one threshold deck of a runs folder, and the number of threshold decks.

    A rerun threshold deck counts once per run."""
    seconds = []
    for record in usage_records(runs):
        if kind(record["name"]) != "threshold":
            continue
        if "seconds" not in record:
            raise ValueError(f"threshold deck {record['name']} has no seconds")
        if not number(record["seconds"]) or record["seconds"] <= 0:
            raise ValueError(f"threshold deck {record['name']} has garbled seconds {record['seconds']!r}")
        seconds.append(record["seconds"])
    if not seconds:
        raise ValueError(f"{Path(runs) / 'usage.jsonl'}: no threshold deck, so the unit is unknown")

    # fsum rounds once, so the unit does not depend on the order of the log
    return math.fsum(seconds) / len(seconds), len(seconds)


def units(seconds, unit_seconds):
    return seconds / unit_seconds


def verdict(count, limit):
    """within or over, for a wall time of count units against a limit in units."""
    return "within" if count <= limit else "over"


def busy_shares(records, workers):
    """Per Monte Carlo round label: decks, the wall span from the first start to the last end, and the workers'
    busy share over that span, in order of start.

    Every deck of the records counts towards each span it overlaps, not only the round's own, because a cell's
    next round starts while other cells' decks, the separate lists and the margins still run."""
    if not number(workers) or workers != int(workers) or workers < 1:
        raise ValueError(f"worker count {workers!r} is not a positive whole number")
    times = []
    for record in records:
        start, end = record.get("start"), record.get("end")
        if start is None or end is None:
            raise ValueError(f"deck {record['name']} has no start or end, so the busy share is unknown")
        if not number(start) or not number(end) or end < start:
            raise ValueError(f"deck {record['name']} has garbled start {start!r} and end {end!r}")
        times.append((label(record["name"]), start, end))

    found = {}
    for name, start, end in times:
        if ROUND.fullmatch(name):
            entry = found.setdefault(name, {"decks": 0, "start": start, "end": end})
            entry["decks"] += 1
            entry["start"], entry["end"] = min(entry["start"], start), max(entry["end"], end)
    if not found:
        raise ValueError("no deck of a Monte Carlo round in the log")

    for name, entry in found.items():
        span = entry["end"] - entry["start"]
        if span <= 0:
            raise ValueError(f"round {name} spans no time")
        busy = math.fsum(max(0.0, min(end, entry["end"]) - max(start, entry["start"])) for _, start, end in times)
        entry.update(span=span, busy=busy / (workers * span))
    return dict(sorted(found.items(), key=lambda item: (item[1]["start"], item[0])))
