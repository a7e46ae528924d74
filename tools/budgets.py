"""CI budget report: wall time per step and peak memory per deck kind, as markdown."""

import argparse
import json
import os
import sys
from pathlib import Path

from palsub import provenance

KINDS = ("threshold", "pilot", "grid", "mid", "capacitance", "leakage", "junction", "spread", "sample", "lists", "bench")


def deck_usage(runs):
    """Per deck kind: runs, their longest time and the largest peak memory, reruns included."""
    found = {}
    for line in (Path(runs) / "usage.jsonl").read_text().splitlines():
        usage = json.loads(line)
        # The sample decks of every round of the lattice run are one kind
        kind = usage["name"].split("_")[0].rstrip("0123456789")
        entry = found.setdefault(kind, {"decks": 0, "seconds": 0.0, "peak_mb": 0.0, "largest": ""})
        entry["decks"] += 1
        entry["seconds"] = max(entry["seconds"], usage["seconds"])
        if usage["peak_mb"] > entry["peak_mb"]:
            entry["peak_mb"], entry["largest"] = usage["peak_mb"], usage["name"]
    return found


def montecarlo_cost(runs):
    """Per corner and cell of the sample decks: decks, transients, their seconds and the cost per
    transistor and point, which is deck seconds over transistors times instances times transients.

    The seconds include loading the models once per deck."""
    runs = Path(runs)
    usage = {}
    for line in (runs / "usage.jsonl").read_text().splitlines():
        record = json.loads(line)
        usage[record["name"]] = record
    found = {}
    for line in (runs / "sample-decks.jsonl").read_text().splitlines():
        deck = json.loads(line)
        if deck["name"] not in usage:
            raise ValueError(f"sample deck {deck['name']} has no usage record")
        key = (deck["corner"], deck["cell"])
        entry = found.setdefault(key, {"devices": deck["devices"], "decks": 0, "transients": 0, "points": 0,
                                       "seconds": 0.0, "peak_mb": 0.0})
        entry["decks"] += 1
        entry["transients"] += deck["transients"]
        entry["points"] += deck["devices"] * deck["instances"] * deck["transients"]
        entry["seconds"] += usage[deck["name"]]["seconds"]
        entry["peak_mb"] = max(entry["peak_mb"], usage[deck["name"]]["peak_mb"])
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
    lines += ["", "## Monte Carlo cost", "",
              "Cost per transistor and point is the sample decks' seconds over transistors times instances times "
              "transients, model loading included.", "",
              "| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | "
              "peak MB |", "|---|---|---|---|---|---|---|---|"]
    for (corner, cell), entry in sorted(montecarlo_cost(build / "runs").items()):
        cost = 1000 * entry["seconds"] / entry["points"] if entry["points"] else float("nan")
        lines.append(f"| {corner} | {cell} | {entry['devices']} | {entry['decks']} | {entry['transients']} | "
                     f"{entry['seconds']:.0f} | {cost:.2f} | {entry['peak_mb']:.0f} |")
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
