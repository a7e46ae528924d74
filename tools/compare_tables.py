"""Largest difference between the nominal delay and slew tables of two builds, at the points both hold."""

import argparse
import json
import math
import sys
from pathlib import Path

from palsub.kit import TABLES


def entries(data):
    """Every table entry of one nominal JSON, keyed by arc, table, slew and load."""
    found = {}
    for arc in data["arcs"]:
        for table in TABLES:
            rows = arc["tables"][table]
            for slew, row in zip(data["index"]["slew"], rows):
                for load, value in zip(data["index"]["load"], row):
                    found[(f"{arc['related_pin']}->{arc['pin']}", table, round(slew, 9), round(load, 12))] = value
    return found


def compare(before, after):
    """Per cell the entries both builds hold and the largest relative difference, with where it lies.

    Refinement may add points to one build only, so only the points of both are compared. A cell of one
    build that the other lacks is an error."""
    before, after = Path(before), Path(after)
    names = sorted(path.name for path in before.glob("*/*.json"))
    if not names or names != sorted(path.name for path in after.glob("*/*.json")):
        raise ValueError(f"{before} and {after} hold different nominal cells")
    rows = []
    for path in sorted(before.glob("*/*.json")):
        other = after / path.parent.name / path.name
        old, new = entries(json.loads(path.read_text())), entries(json.loads(other.read_text()))
        shared = sorted(set(old) & set(new))
        if not shared:
            raise ValueError(f"{path.name}: no table entry at a point of both builds")
        worst = max(shared, key=lambda key: (abs(new[key] / old[key] - 1), key))
        difference = new[worst] / old[worst] - 1
        if not math.isfinite(difference):
            raise ValueError(f"{path.name} {worst}: {old[worst]} and {new[worst]} give no difference")
        rows.append({"corner": path.parent.name, "cell": path.stem, "entries": len(shared),
                     "only_before": len(set(old) - set(new)), "only_after": len(set(new) - set(old)),
                     "largest": difference, "where": worst})
    return rows


def text(rows):
    lines = ["| corner | cell | entries compared | only before | only after | largest difference | at |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        arc, table, slew, load = row["where"]
        lines.append(f"| {row['corner']} | {row['cell']} | {row['entries']} | {row['only_before']} | "
                     f"{row['only_after']} | {100 * row['largest']:+.3f}% | {arc} {table} {slew:g} ns {load:g} pF |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="nominal tables of two builds compared entry by entry")
    parser.add_argument("before", help="the nominal folder of the first build")
    parser.add_argument("after", help="the nominal folder of the second build")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(text(compare(arguments.before, arguments.after)))
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"compare_tables: {error}")
