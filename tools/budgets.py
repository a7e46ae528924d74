"""CI budget report: wall time per step and peak memory per deck kind, as markdown."""

import argparse
import json
import os
import sys
from pathlib import Path

from palsub import provenance

KINDS = ("threshold", "pilot", "grid", "mid", "capacitance", "leakage", "junction", "spread", "sample")


def deck_usage(runs):
    """Per deck kind: runs, their longest time and the largest peak memory, reruns included."""
    found = {}
    for line in (Path(runs) / "usage.jsonl").read_text().splitlines():
        usage = json.loads(line)
        kind = usage["name"].split("_")[0]
        entry = found.setdefault(kind, {"decks": 0, "seconds": 0.0, "peak_mb": 0.0, "largest": ""})
        entry["decks"] += 1
        entry["seconds"] = max(entry["seconds"], usage["seconds"])
        if usage["peak_mb"] > entry["peak_mb"]:
            entry["peak_mb"], entry["largest"] = usage["peak_mb"], usage["name"]
    return found


def report(build, steps_file, clean=False):
    """The report of one CI build; with clean, a build from a tree with uncommitted changes is refused."""
    build = Path(build)
    steps = []
    for line in Path(steps_file).read_text().splitlines():
        name, seconds = line.split()
        steps.append((name, int(seconds)))
    palsub_steps = json.loads((build / "reports" / "step_seconds.json").read_text())
    usage = deck_usage(build / "runs")
    record = provenance.read(build)
    revision = provenance.clean_revision(build) if clean else ", ".join(sorted(set(record["steps"].values())))
    seeds = ",".join(str(seed) for seed in record["seeds"])

    lines = ["# CI timing and memory", "",
             f"Written by `tools/budgets.py` from the CI build of configuration {record['configuration']} at "
             f"revision {revision}, seeds {seeds}, on a machine with {os.cpu_count()} cores.", "",
             "## Wall time per CI step", "", "| step | seconds |", "|---|---|"]
    lines += [f"| {name} | {seconds} |" for name, seconds in steps]
    verdict = json.loads((build / "signoff" / "ci" / "report.json").read_text())["verdict"]
    lines += ["", f"signoff's verdict in that run was SIGNOFF {verdict.upper()}."]
    lines += ["", "The CI build splits into the palsub steps below.", "", "| palsub step | seconds |", "|---|---|"]
    lines += [f"| {name} | {seconds} |" for name, seconds in palsub_steps.items()]
    lines += ["", "## ngspice decks", "",
              "Peak memory is the resident set of each ngspice process, read by wait4.", "",
              "| deck kind | runs | longest seconds | peak MB | largest deck |", "|---|---|---|---|---|"]
    for kind in KINDS:
        if kind in usage:
            entry = usage[kind]
            lines.append(f"| {kind} | {entry['decks']} | {entry['seconds']:.1f} | {entry['peak_mb']:.0f} | "
                         f"{entry['largest']} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="CI timing and memory report of a build")
    parser.add_argument("build")
    parser.add_argument("steps", help="the file of wall times per CI step that make test writes")
    parser.add_argument("--clean", action="store_true", help="refuse a build from uncommitted changes")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(report(arguments.build, arguments.steps, arguments.clean))
    except provenance.ProvenanceError as error:
        sys.exit(f"budgets: {error}")
