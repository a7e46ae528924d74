"""Check-point report of one or more builds, from their check-points.csv; writes markdown to stdout."""

import argparse
import csv
import json
import sys
from collections import Counter
from pathlib import Path

from palsub import provenance

VERDICTS = ("pass", "undecided", "miss", "functional")


def read_rows(build):
    path = Path(build) / "reports" / "check-points.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing; run the fit step first")
    rows = list(csv.DictReader(path.open()))
    if not rows:
        raise ValueError(f"{path}: no check-point row")
    for number, row in enumerate(rows, 2):
        if row["verdict"] not in VERDICTS:
            raise ValueError(f"{path} line {number}: verdict {row['verdict']!r}")
        if row["verdict"] != "functional":
            try:
                float(row["difference"]), float(row["low"]), float(row["high"])
            except ValueError:
                raise ValueError(f"{path} line {number}: difference or interval is not a number") from None
    return rows


def point_yields(build):
    """Per corner: the number of lattice and check points and their lowest functional yield."""
    path = Path(build) / "reports" / "points.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing; run the fit step first")
    found = {}
    for number, row in enumerate(csv.DictReader(path.open()), 2):
        try:
            value = float(row["functional_yield"])
        except ValueError:
            raise ValueError(f"{path} line {number}: functional yield {row['functional_yield']!r}") from None
        points, lowest = found.get(row["corner"], (0, 1.0))
        found[row["corner"]] = (points + 1, min(lowest, value))
    return found


def instances(build):
    """Instances per deck of the build's fits."""
    found = set()
    for path in sorted(Path(build).glob("fit/*/*.json")):
        found.add(json.loads(path.read_text())["instances"])
    if not found:
        raise FileNotFoundError(f"{build}/fit: no fit file")
    return sorted(found)


def worst_pass(rows):
    """The passing row whose interval reaches furthest from zero, or None."""
    passing = [row for row in rows if row["verdict"] == "pass"]
    if not passing:
        return None
    return max(passing, key=lambda row: (max(abs(float(row["low"])), abs(float(row["high"]))), row["cell"],
                                         row["arc"], row["table"], row["kind"]))


def summary(rows):
    """Per corner: verdict counts, the paired sample counts and the worst passing row."""
    found = {}
    for corner in sorted({row["corner"] for row in rows}):
        own = [row for row in rows if row["corner"] == corner]
        found[corner] = {"verdicts": Counter(row["verdict"] for row in own),
                         "samples": sorted({int(row["samples"]) for row in own}),
                         "worst": worst_pass(own)}
    return found


def percent(value):
    return f"{100 * float(value):+.1f}%"


def report(builds, clean=False):
    lines = ["# Check points", "",
             "Written by `tools/check_report.py` from the check points of the builds below. A check point compares "
             "the written yield-level entry with the fitted quantile at that point, by the 95% interval of their "
             "paired bootstrap difference against 5% or 2 ps. The points column counts every lattice and check "
             "point of every arc, and the lowest functional yield is the least share of samples that switched "
             "within the largest window at any of them.", ""]
    for build in builds:
        record = provenance.read(build)
        revision = provenance.clean_revision(build, ["montecarlo", "fit"]) if clean else \
            ", ".join(sorted({record["steps"][step] for step in ("montecarlo", "fit") if step in record["steps"]}))
        lines += [f"## Build folder {Path(build).name}", "",
                  f"Configuration {record['configuration']} at revision {revision}, seeds "
                  f"{','.join(str(seed) for seed in record['seeds'])}, "
                  f"{' and '.join(str(count) for count in instances(build))} instances a deck.", "",
                  "| corner | pass | undecided | miss | functional | paired samples | points | lowest functional yield "
                  "| widest passing interval |",
                  "|---|---|---|---|---|---|---|---|---|"]
        yields = point_yields(build)
        for corner, entry in summary(read_rows(build)).items():
            counts = entry["verdicts"]
            worst = entry["worst"]
            text = "none" if worst is None else (
                f"{worst['cell'].removeprefix('sky130_fd_sc_hd__')} {worst['arc']} {worst['table']} {worst['kind']} "
                f"{worst['point']}: {percent(worst['difference'])} ({percent(worst['low'])} to "
                f"{percent(worst['high'])})")
            lines.append(f"| {corner} | {counts['pass']} | {counts['undecided']} | {counts['miss']} | "
                         f"{counts['functional']} | {', '.join(str(count) for count in entry['samples'])} | "
                         f"{yields[corner][0]} | {yields[corner][1]:.4f} | {text} |")
        lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="check-point report of builds")
    parser.add_argument("builds", nargs="+")
    parser.add_argument("--clean", action="store_true", help="refuse a build from uncommitted changes")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(report(arguments.builds, arguments.clean))
    except (provenance.ProvenanceError, FileNotFoundError, ValueError) as error:
        sys.exit(f"check_report: {error}")
