"""CI budget report: wall time per step in seconds and threshold-deck units, and memory per deck kind."""

import argparse
import json
import os
import sys
from pathlib import Path

from palsub import budget, provenance

KINDS = ("threshold", "pilot", "grid", "mid", "capacitance", "leakage", "constraint", "middle", "junction", "spread",
         "sample", "lists", "margin", "margincheck", "between", "bench")

# Deck kinds of the nominal step
NOMINAL = ("pilot", "grid", "mid", "capacitance", "leakage", "constraint", "middle")

# The palsub step that runs each deck kind
STEP_OF = {"threshold": "thresholds", **dict.fromkeys(NOMINAL, "nominal"), "junction": "junction",
           **dict.fromkeys(("spread", "sample", "lists", "margin", "margincheck"), "montecarlo"), "between": "between",
           "bench": "bench"}


def deck_usage(runs):
    """Per deck kind: runs, their longest time and the largest peak memory, reruns included."""
    found = {}
    for usage in budget.usage_records(runs):
        # The sample decks of every round of the lattice run are one kind
        kind = budget.kind(usage["name"])
        entry = found.setdefault(kind, {"decks": 0, "seconds": 0.0, "total": 0.0, "peak_mb": 0.0, "largest": "",
                                        "longest": ""})
        entry["decks"] += 1
        entry["total"] += usage["seconds"]
        if usage["seconds"] > entry["seconds"]:
            entry["seconds"], entry["longest"] = usage["seconds"], usage["name"]
        if usage["peak_mb"] > entry["peak_mb"]:
            entry["peak_mb"], entry["largest"] = usage["peak_mb"], usage["name"]
    return found


def step_decks(usage):
    """Per palsub step: decks and deck seconds of every kind it runs. A kind of no known step is an error,
    because its seconds would otherwise go uncounted."""
    found = {}
    for kind, entry in usage.items():
        if kind not in STEP_OF:
            raise ValueError(f"deck kind {kind} ({entry['longest']}) belongs to no palsub step")
        step = found.setdefault(STEP_OF[kind], {"decks": 0, "total": 0.0})
        step["decks"] += entry["decks"]
        step["total"] += entry["total"]
    return found


def summary(build, steps_file):
    """Wall time per CI step and palsub step, decks and deck seconds per palsub step and kind, the threshold-deck
    unit and the workers' busy share per Monte Carlo round, of a build."""
    build = Path(build)
    steps = {}
    for number, line in enumerate(Path(steps_file).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit():
            raise ValueError(f"{steps_file} line {number} is not a step and its seconds: {line!r}")
        steps[fields[0]] = int(fields[1])
    usage = deck_usage(build / "runs")
    by_step = step_decks(usage)
    record = provenance.read(build)
    if record.get("workers") is None:
        raise ValueError(f"{build}: provenance.json records no worker count, so the busy shares are unknown")
    return {"steps": steps, "palsub": json.loads((build / "reports" / "step_seconds.json").read_text()),
            "usage": usage, "by_step": by_step, "workers": record["workers"], "unit": budget.unit(build / "runs"),
            "rounds": budget.busy_shares(budget.usage_records(build / "runs"), record["workers"])}


def in_units(seconds, found):
    return f"{budget.units(seconds, found['unit'][0]):,.1f}"


def unit_text(found):
    return f"{found['unit'][0]:.2f} s over {found['unit'][1]} threshold decks"


def judged(found, limit, cores):
    """make test of a build against a limit in units, as a sentence."""
    seconds = sum(found["steps"].values())
    count = budget.units(seconds, found["unit"][0])
    text = f"`make test` took {seconds:,} s, which is {count:,.1f} units"
    if budget.verdict(count, limit) == "within":
        return f"{text}, within the limit of {limit:,} units {cores}."
    return f"{text}, over the limit of {limit:,} units {cores} by {count - limit:,.1f} units."


def step_table(found):
    """Wall time, decks, deck seconds and worker use of each palsub step."""
    lines = ["| palsub step | wall seconds | units | decks | deck seconds | workers busy |",
             "|---|---|---|---|---|---|"]
    for step, wall in found["palsub"].items():
        decks = found["by_step"].get(step, {"decks": 0, "total": 0.0})
        busy = f"{100 * decks['total'] / (found['workers'] * wall):.0f}%" \
            if decks["decks"] and found["workers"] and wall > 0 else "n/a"
        lines.append(f"| {step} | {wall:,.1f} | {in_units(wall, found)} | {decks['decks']} | {decks['total']:,.0f} "
                     f"| {busy} |")
    return lines


def round_table(found):
    """Span and worker use of each Monte Carlo round, its start counted from the first round's."""
    first = min(entry["start"] for entry in found["rounds"].values())
    lines = ["| round | decks | starts after seconds | span seconds | span units | workers busy |",
             "|---|---|---|---|---|---|"]
    for name, entry in found["rounds"].items():
        lines.append(f"| {name} | {entry['decks']} | {entry['start'] - first:,.1f} | {entry['span']:,.1f} | "
                     f"{in_units(entry['span'], found)} | {100 * entry['busy']:.0f}% |")
    return lines


def beside_table(first, second, labels):
    """Two runs of make test side by side: the unit, wall time per CI step and palsub step in seconds and units,
    busy share per Monte Carlo round, and decks and deck seconds per kind. Each run counts in its own unit."""
    runs = (first, second)
    lines = [f"| figure | {labels[0]} | {labels[1]} |", "|---|---|---|",
             f"| threshold-deck unit | {unit_text(first)} | {unit_text(second)} |"]
    for name in dict.fromkeys(list(first["steps"]) + list(second["steps"])):
        lines.append(f"| {name} wall seconds | {first['steps'].get(name, 'n/a')} | "
                     f"{second['steps'].get(name, 'n/a')} |")
        cells = [in_units(run["steps"][name], run) if name in run["steps"] else "n/a" for run in runs]
        lines.append(f"| {name} units | {cells[0]} | {cells[1]} |")
    lines.append(f"| make test wall minutes | {sum(first['steps'].values()) / 60:.1f} | "
                 f"{sum(second['steps'].values()) / 60:.1f} |")
    cells = [in_units(sum(run["steps"].values()), run) for run in runs]
    lines.append(f"| make test units | {cells[0]} | {cells[1]} |")
    for step in dict.fromkeys(list(first["palsub"]) + list(second["palsub"])):
        cells = [f"{run['palsub'][step]:,.1f} s, {in_units(run['palsub'][step], run)} units"
                 if step in run["palsub"] else "n/a" for run in runs]
        lines.append(f"| palsub {step} wall time | {cells[0]} | {cells[1]} |")
    for name in dict.fromkeys(list(first["rounds"]) + list(second["rounds"])):
        cells = [f"{100 * run['rounds'][name]['busy']:.0f}%" if name in run["rounds"] else "none" for run in runs]
        lines.append(f"| {name} workers busy | {cells[0]} | {cells[1]} |")
    for kind in KINDS:
        if kind in first["usage"] or kind in second["usage"]:
            cells = [f"{run['usage'][kind]['decks']} decks, {run['usage'][kind]['total']:,.0f} s"
                     if kind in run["usage"] else "none" for run in (first, second)]
            lines.append(f"| {kind} deck seconds | {cells[0]} | {cells[1]} |")
    return lines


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


def nominal_figures(build, workers):
    """Wall time, deck seconds, worker use, longest deck and peak memory of the nominal step of a build."""
    build = Path(build)
    wall = json.loads((build / "reports" / "step_seconds.json").read_text())["nominal"]
    usage = deck_usage(build / "runs")
    kinds = [usage[kind] for kind in NOMINAL if kind in usage]
    if not kinds:
        raise ValueError(f"{build}: no deck of the nominal step in runs/usage.jsonl")
    seconds = sum(entry["total"] for entry in kinds)
    longest = max(kinds, key=lambda entry: entry["seconds"])
    peak = max(kinds, key=lambda entry: entry["peak_mb"])
    return {"wall": wall, "decks": sum(entry["decks"] for entry in kinds), "seconds": seconds,
            "busy": seconds / (workers * wall), "longest": longest["seconds"], "longest_deck": longest["longest"],
            "peak_mb": peak["peak_mb"], "peak_deck": peak["largest"]}


def nominal_table(found, workers):
    return ["| figure | value |", "|---|---|",
            f"| nominal step wall time | {found['wall']:,.0f} s |",
            f"| deck seconds, {found['decks']} decks | {found['seconds']:,.0f} s, so the {workers} workers were "
            f"busy {100 * found['busy']:.0f}% of the time |",
            f"| longest deck | {found['longest']:.0f} s ({found['longest_deck']}) |",
            f"| peak memory of one deck | {found['peak_mb']:.0f} MB ({found['peak_deck']}) |"]


def described(build, clean):
    """Configuration, revision and seeds of a build; with clean, a build of uncommitted changes is refused."""
    record = provenance.read(build)
    revision = provenance.clean_revision(build) if clean else ", ".join(sorted(set(record["steps"].values())))
    seeds = ",".join(str(seed) for seed in record["seeds"])
    return f"configuration {record['configuration']} at revision {revision}, seeds {seeds}"


def report(build, steps_file, clean=False, beside=None):
    """The report of one CI build; with clean, a build from a tree with uncommitted changes is refused.

    beside is (build, steps file, label) of a second run of make test, such as one on two cores, whose
    figures are set beside this one's."""
    build = Path(build)
    found = summary(build, steps_file)
    usage = found["usage"]
    record = provenance.read(build)

    lines = ["# CI timing and memory", "",
             f"Written by `tools/budgets.py` from the CI build of {described(build, clean)}, on a machine with "
             f"{os.cpu_count()} cores, with {found['workers']} workers.", "",
             "## Budget", "",
             "The CI budget is counted in units of the mean seconds of one deck of the build's own thresholds step. "
             f"In this build the unit is {unit_text(found)}.", "",
             judged(found, budget.LIMIT_ON_EIGHT_CORES, "on 8 cores"), "",
             "## Wall time per CI step", "", "| step | seconds | units |", "|---|---|---|"]
    lines += [f"| {name} | {seconds} | {in_units(seconds, found)} |" for name, seconds in found["steps"].items()]
    lines.append(f"| make test | {sum(found['steps'].values())} | {in_units(sum(found['steps'].values()), found)} |")
    verdict = json.loads((build / "signoff" / "ci" / "report.json").read_text())["verdict"]
    lines += ["", f"signoff's verdict in that run was SIGNOFF {verdict.upper()}."]
    lines += ["", "The CI build splits into the palsub steps below. Deck seconds are the wall time of each ngspice "
              "run, added over the runs of the step.", ""]
    lines += step_table(found)
    lines += ["", "## Monte Carlo rounds", "",
              "A round's span runs from the start of its first deck to the end of its last. Rounds overlap, because a "
              "cell's next round starts as soon as its own decks are done, so the workers' busy share counts the "
              "seconds of every deck inside the span, over the workers times the span.", ""]
    lines += round_table(found)
    if beside is not None:
        other_build, other_steps, label = beside
        other = summary(other_build, other_steps)
        lines += ["", f"## Beside a run {label}", "",
                  f"The same make test {label}, from the CI build of {described(other_build, clean)}, with "
                  f"{other['workers']} workers. Its units are of its own threshold decks.", "",
                  judged(other, budget.LIMIT_ON_TWO_CORES, "on two cores"), ""]
        lines += beside_table(found, other, (f"{found['workers']} workers", f"{other['workers']} workers"))
    lines += ["", "## ngspice decks", "",
              "Peak memory is the resident set of each ngspice process, read by wait4.", "",
              "| deck kind | runs | deck seconds | longest seconds | peak MB | largest deck |",
              "|---|---|---|---|---|---|"]
    for kind in KINDS:
        if kind in usage:
            entry = usage[kind]
            lines.append(f"| {kind} | {entry['decks']} | {entry['total']:.0f} | {entry['seconds']:.1f} | "
                         f"{entry['peak_mb']:.0f} | {entry['largest']} |")
    grid = record.get("grid", {})
    lines += ["", "## Nominal step", "",
              f"A nominal deck runs up to {grid.get('deck_slews', 1)} slews one after another, each with at most "
              f"{grid.get('deck_instances', '(not recorded)')} instances, under a bound of "
              f"{grid.get('deck_memory_mb', '(not recorded)')} MB a deck.", ""]
    lines += nominal_table(nominal_figures(build, record.get("workers", os.cpu_count())),
                           record.get("workers", os.cpu_count()))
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
    parser.add_argument("--beside", nargs=3, metavar=("BUILD", "STEPS", "LABEL"),
                        help="a second run of make test whose figures stand beside, such as one on two cores")
    parser.add_argument("--nominal", type=int, metavar="WORKERS",
                        help="print only the nominal step's figures of a build run with this many workers")
    arguments = parser.parse_args()
    try:
        if arguments.nominal:
            sys.stdout.write("\n".join(nominal_table(nominal_figures(arguments.build, arguments.nominal),
                                                      arguments.nominal)) + "\n")
        else:
            sys.stdout.write(report(arguments.build, arguments.steps, arguments.clean, arguments.beside))
    except (provenance.ProvenanceError, ValueError, FileNotFoundError) as error:
        sys.exit(f"budgets: {error}")
