"""Sample decks at the product's forced time step against a step four times finer, on one fixed seed."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from palsub import config, kit, latch, montecarlo, provenance, spice
from palsub.cli import corners_of, read_json

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "configs" / "ci.toml"
REPORT = ROOT / "reports" / "sample-step.md"
LIMITS = ROOT / "tests" / "cases" / "sample-step-limits.json"
RUNS = Path("/tmp/sample-step")

# A seed that no configuration uses, so that no build holds this silicon
SEED = 5501
INSTANCES = 50
FINER = 4
# Other work shares the cores, so three decks at once
WORKERS = 3

# Cell, the arcs of its deck by related pin, and the corners it runs at
DECKS = [("lpflow_inputiso1p_1", ("A", "SLEEP"), ("ss_n40C_1v28", "tt_025C_0v60")),
         ("lpflow_clkbufkapwr_2", ("A",), ("ss_n40C_1v28",)),
         ("lpflow_inputisolatch_1", ("D",), ("ss_n40C_1v28", "tt_025C_0v60")),
         ("lpflow_inputisolatch_1", ("SLEEP_B",), ("ss_n40C_1v28", "tt_025C_0v60"))]
KINDS = ("plain", "enable")
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s*$")


class StepError(Exception):
    pass


def kind_of(arc):
    """The enable transient of the latch takes latch.SAMPLE_STEPS, every other transient the plain count."""
    return "enable" if arc.get("timing_type") == "rising_edge" else "plain"


def print_steps(deck):
    """Print steps of every transient of a deck, read from its tran lines; they must agree."""
    counts = set()
    for line in deck.splitlines():
        if not line.strip().startswith("tran"):
            continue
        found = TRAN.match(line.strip())
        try:
            step, stop = float(found.group(1)), float(found.group(2))
        except (AttributeError, ValueError):
            raise StepError(f"unparsed tran line: {line.strip()!r}") from None
        if not (step > 0 and stop > 0):
            raise StepError(f"tran line without a positive step and stop: {line.strip()!r}")
        counts.add(round(stop / step))
    if len(counts) != 1:
        raise StepError(f"deck has print steps {sorted(counts)}, not one count" if counts else "deck has no tran line")
    return counts.pop()


def plan_at(cell, nominal, pins, point):
    """One transient per related pin at a grid point, in the window of the pilot's spread."""
    arcs = {arc["related_pin"]: arc for arc in montecarlo.arcs_of(cell, nominal)}
    measured = {entry["related_pin"] for entry in nominal["arcs"]}
    for pin in pins:
        if pin not in arcs or pin not in measured:
            raise StepError(f"{cell.full}: no nominal arc from {pin}")
    return [montecarlo.transient(f"arc_{pin}", arcs[pin], nominal, point, {}) for pin in pins]


def point_of(nominal, pins):
    """Slew (ns), load (pF) and the settling time (ns) of each arc at the table centre."""
    i, j = montecarlo.centre_of(nominal)
    settle = {entry["related_pin"]: entry["settle"][i][j] for entry in nominal["arcs"] if entry["related_pin"] in pins}
    return {"slew": nominal["index"]["slew"][i], "load": nominal["index"]["load"][j], "settle": settle}


def pair(name, cell, corner, plan, count, conventions):
    """The deck at the product's step and at a step FINER times shorter, with the same silicon and loads."""
    loads = [plan[0].load] * count
    decks = {finer: montecarlo.sample_deck(cell, corner, SEED, loads, plan, conventions, None, finer)
             for finer in (1, FINER)}
    steps = {finer: print_steps(deck) for finer, deck in decks.items()}
    if steps[FINER] != FINER * steps[1]:
        raise StepError(f"{name}: print steps {steps[1]} and {steps[FINER]} are not {FINER} apart")
    kinds = {kind_of(entry.arc) for entry in plan}
    if len(kinds) != 1:
        raise StepError(f"{name}: transients of kinds {sorted(kinds)} in one deck")
    return {"name": name, "cell": cell, "corner": corner, "plan": plan, "count": count, "kind": kinds.pop(),
            "steps": steps, "jobs": {finer: spice.Job(f"{name}_finer{finer}", deck) for finer, deck in decks.items()}}


def run_pairs(pairs, conventions, root, workers):
    """Run both decks of every pair and read their values; a failed run or a short window stops it."""
    jobs = [entry["jobs"][finer] for entry in pairs for finer in (1, FINER)]
    results = iter(spice.run_all(jobs, root, workers))
    for entry in pairs:
        entry["values"], entry["seconds"] = {}, {}
        for finer in (1, FINER):
            result = next(results)
            if result.errors:
                raise StepError(f"{result.name}: {result.errors[:2]} in {result.folder}")
            found, short, _ = montecarlo.read_sample(result, entry["cell"], entry["corner"], entry["plan"],
                                                     entry["count"], conventions, None)
            # Both steps must judge the same window, so a short one is not doubled here as in the product
            if short:
                raise StepError(f"{result.name}: {sorted(short)} not settled within the window")
            entry["values"][finer], entry["seconds"][finer] = found["edges"], result.seconds
    return pairs


def worst(records):
    """The record of the largest relative change in magnitude; the first of equals."""
    if not records:
        raise StepError("no change to compare")
    return max(records, key=lambda record: abs(record["change"]))


def compare(product, finer):
    """Largest relative change of product against finer over every transient, table and instance.

    A value that is a number at one step and NaN at the other fails, and so does a transient, table or
    instance that one side lacks. An instance without a value at both steps is counted as unmeasured."""
    if set(product) != set(finer):
        raise StepError(f"transients differ: {sorted(product)} against {sorted(finer)}")
    records, unmeasured = [], 0
    for tag in sorted(finer):
        if set(product[tag]) != set(finer[tag]):
            raise StepError(f"{tag}: tables differ, {sorted(product[tag])} against {sorted(finer[tag])}")
        for table in sorted(finer[tag]):
            ours, theirs = np.asarray(product[tag][table], float), np.asarray(finer[tag][table], float)
            if ours.shape != theirs.shape:
                raise StepError(f"{tag} {table}: {ours.size} instances against {theirs.size}")
            for number, (value, reference) in enumerate(zip(ours, theirs)):
                if math.isnan(value) and math.isnan(reference):
                    unmeasured += 1
                    continue
                if math.isnan(value) or math.isnan(reference):
                    raise StepError(f"{tag} {table} instance {number}: {reference} at the finer step, "
                                    f"{value} at the product's")
                records.append({"tag": tag, "table": table, "instance": number,
                                "change": float((value - reference) / reference)})
    if not records:
        raise StepError("no instance has a value at both steps")
    return {**worst(records), "values": len(records), "unmeasured": unmeasured}


def held(change, limit):
    """Whether a relative change stays within the limit in magnitude."""
    return abs(change) <= limit


def revision():
    """Short revision of the work tree, and whether it holds uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, cwd=ROOT)
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise StepError(f"git failed: {head.stderr.strip()} {status.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def summary(pairs):
    """Per kind and corner the largest change over its decks."""
    found = {}
    for entry in pairs:
        kind = found.setdefault(entry["kind"], {})
        kind.setdefault(entry["corner"].name, []).append(entry["found"])
    return {kind: {corner: worst(records)["change"] for corner, records in corners.items()}
            for kind, corners in found.items()}


def percent(value):
    return f"{100 * value:+.3f}%"


def report_text(pairs, run, build, steps_note):
    lines = ["# Forced time step of the sample decks", "",
             f"Each sample deck kind ran at the product's forced time step and at a step {FINER} times finer, on "
             f"seed {SEED} with {INSTANCES} instances, at the table centre in the pilot's window, as the montecarlo "
             f"step runs its pilot deck. The decks carry no leakage states. Revision {run['revision']}, "
             f"{steps_note}. Points and windows come from the nominal data of {build} ({run['build']}).", "",
             "A change is the product step's value less the finer step's, over the finer step's value, for every "
             "delay and slew of every instance. Deck seconds are the wall time of each ngspice process on one "
             f"thread, with {run['workers']} decks at a time. Other work shared the machine's {os.cpu_count()} cores, "
             f"with a one-minute load average of {run['load'][0]:.1f} before the decks and {run['load'][1]:.1f} after "
             "them, so the seconds are longer than on an idle machine and their ratios are rough figures.", ""]
    for kind in KINDS:
        rows = [entry for entry in pairs if entry["kind"] == kind]
        if not rows:
            continue
        lines += [f"## {kind.capitalize()} transients", "",
                  "| corner | cell | arcs | print steps | finer print steps | deck s | finer deck s "
                  "| finer over product | largest change | where | values | unmeasured |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for entry in rows:
            found = entry["found"]
            arcs = ", ".join(transient.arc["related_pin"] for transient in entry["plan"])
            where = f"{found['tag'].removeprefix('arc_')} {found['table']} instance {found['instance']}"
            seconds = entry["seconds"]
            lines.append(f"| {entry['corner'].name} | {entry['cell'].name} | {arcs} | {entry['steps'][1]} | "
                         f"{entry['steps'][FINER]} | {seconds[1]:.1f} | {seconds[FINER]:.1f} | "
                         f"{seconds[FINER] / seconds[1]:.2f} | {percent(found['change'])} | {where} | "
                         f"{found['values']} | {found['unmeasured']} |")
        lines.append("")
    lines += ["## Largest change per kind", "", "| kind | corner | largest change |", "|---|---|---|"]
    for kind, corners in summary(pairs).items():
        lines += [f"| {kind} | {corner} | {percent(change)} |" for corner, change in corners.items()]
    lines += ["", "Unmeasured values had no value at either step. No value had a number at one step and none at the "
              f"other. `tests/cases/{LIMITS.name}` holds the largest changes for the test."]
    return "\n".join(lines) + "\n"


def limits_data(pairs, run):
    """The largest change in magnitude per kind and corner, and the points of the decks, for the test."""
    points = {}
    for entry in pairs:
        cell = points.setdefault(entry["corner"].name, {}).setdefault(entry["cell"].name, {"settle": {}})
        cell.update(slew=entry["point"]["slew"], load=entry["point"]["load"])
        cell["settle"].update(entry["point"]["settle"])
    return {"generated": "by tools/sample_step.py; run it again rather than edit this file",
            "revision": run["revision"], "build": run["build"], "seed": SEED, "instances": INSTANCES,
            "print_steps": {entry["kind"]: [entry["steps"][1], entry["steps"][FINER]] for entry in pairs},
            "largest": {kind: {corner: abs(change) for corner, change in corners.items()}
                        for kind, corners in summary(pairs).items()},
            "points": points}


def read_limits(path=LIMITS):
    """The generated limits; a missing file, kind or corner fails."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: missing; run tools/sample_step.py")
    try:
        found = json.loads(path.read_text())
        largest, points = found["largest"], found["points"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StepError(f"{path}: garbled, {error!r}") from None
    for kind in KINDS:
        if not isinstance(largest.get(kind), dict) or not largest[kind]:
            raise StepError(f"{path}: no largest change of the {kind} transients")
        for corner, change in largest[kind].items():
            if not isinstance(change, (int, float)) or not 0 <= change < math.inf:
                raise StepError(f"{path}: largest change {change!r} of {kind} at {corner} is not a number")
    return found


def main(build, steps, root, workers):
    tree = (montecarlo.SAMPLE_STEPS, latch.SAMPLE_STEPS)
    if steps and tuple(steps) != tree:
        montecarlo.SAMPLE_STEPS, latch.SAMPLE_STEPS = steps
        steps_note = (f"with montecarlo.SAMPLE_STEPS and latch.SAMPLE_STEPS set to {steps[0]} and {steps[1]} by "
                      f"--steps in the tool's process, where the work tree has {tree[0]} and {tree[1]}")
    else:
        steps_note = (f"with montecarlo.SAMPLE_STEPS and latch.SAMPLE_STEPS at {tree[0]} and {tree[1]} as in the "
                      "work tree")
    build = Path(build)
    setup = config.load(CONFIG)
    conventions = read_json(build / "conventions.json")
    cells = {cell.name: cell for cell in setup["cells"]}
    corners = {corner.name: corner for _, corner in corners_of(setup, build)}
    run = {"revision": revision(), "build": provenance.text(build)}

    pairs = []
    for name, pins, names in DECKS:
        for corner_name in names:
            if corner_name not in corners:
                raise StepError(f"{build / 'thresholds.json'}: no supply point {corner_name}")
            cell, corner = cells[name], corners[corner_name]
            nominal = read_json(build / "nominal" / corner_name / f"{cell.full}.json")
            if "index" not in nominal:
                raise StepError(f"{cell.full} at {corner_name}: no nominal tables")
            plan = plan_at(cell, nominal, pins, montecarlo.centre_of(nominal))
            pairs.append(pair(f"{corner_name}_{name}_{'_'.join(pins)}", cell, corner, plan, INSTANCES, conventions))
            pairs[-1]["point"] = point_of(nominal, pins)

    before = os.getloadavg()[0]
    run_pairs(pairs, conventions, root, workers)
    run.update(workers=workers, load=(before, os.getloadavg()[0]))
    for entry in pairs:
        try:
            entry["found"] = compare(entry["values"][1], entry["values"][FINER])
        except StepError as error:
            raise StepError(f"{entry['name']}: {error}") from None
    REPORT.write_text(report_text(pairs, run, build.name, steps_note))
    LIMITS.write_text(json.dumps(limits_data(pairs, run), indent=1) + "\n")
    print(REPORT.read_text(), end="")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="sample decks at the product's step against four times finer")
    parser.add_argument("build")
    parser.add_argument("--steps", nargs=2, type=int, metavar=("PLAIN", "ENABLE"),
                        help="print steps of the plain and enable transients, set in this process only")
    parser.add_argument("--root", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.build, arguments.steps, arguments.root, arguments.workers))
    except (StepError, config.ConfigError, kit.KitError, provenance.ProvenanceError, spice.SpiceError,
            FileNotFoundError, ValueError) as error:
        sys.exit(f"sample_step: {error}")
