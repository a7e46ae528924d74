"""Check-point report of one or more builds, from their check-points.csv; writes markdown to stdout."""

import argparse
import csv
import json
import sys
from collections import Counter
from pathlib import Path

from palsub import lattice, provenance

VERDICTS = ("pass", "undecided", "miss", "functional")
# Numbers of the check points in an arc's order: the two fixed ones, then the third
CHECKS = ("1", "2", "3")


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
        if row.get("check") not in CHECKS:
            raise ValueError(f"{path} line {number}: check number {row.get('check')!r}, so the third check point "
                             f"cannot be told from the fixed ones")
    return rows


def third_points(build, rows):
    """Per arc of the check rows: its third check point, the interval it came from and its worst verdict.

    The point is found again from the build's nominal data, as the Monte Carlo step found it, and must be
    the point of the rows numbered 3. Where an arc has no such row the third fell on a fixed point, and
    that point's rows judge it."""
    found, nominals = [], {}
    for corner, cell, name in sorted({(row["corner"], row["cell"], row["arc"]) for row in rows}):
        path = Path(build) / "nominal" / corner / f"{cell}.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing, and the third check point of {name} comes from it")
        if path not in nominals:
            nominals[path] = json.loads(path.read_text())
        nominal = nominals[path]
        arc = next((entry for entry in nominal["arcs"] if f"{entry['related_pin']}->{entry['pin']}" == name), None)
        if arc is None:
            raise ValueError(f"{path}: no arc {name}")
        try:
            i, j = lattice.third_point(nominal["index"], arc)
        except lattice.LatticeError as error:
            raise ValueError(f"{path}: {error}") from None
        point = f"[{i}][{j}]"
        record = arc["worst_midpoint"]["first"]
        if not all(isinstance(record.get(key), (int, float)) for key in ("error_pct", "share")):
            raise ValueError(f"{path}: arc {name} has a worst midpoint without its error and share")

        # Rows of the third point
        own = [row for row in rows if (row["corner"], row["cell"], row["arc"]) == (corner, cell, name)]
        numbered = {row["point"] for row in own if row["check"] == "3"}
        if numbered and numbered != {point}:
            raise ValueError(f"{corner} {cell} {name}: check 3 lies at {sorted(numbered)}, the nominal data "
                             f"puts the third check point at {point}")
        at = [row for row in own if row["point"] == point]
        if not at:
            raise ValueError(f"{corner} {cell} {name}: no check row at the third check point {point}")
        worst = max(at, key=lambda row: VERDICTS.index(row["verdict"]))["verdict"]
        found.append({"corner": corner, "cell": cell, "arc": name, "point": point, "check": at[0]["check"],
                      "slew": nominal["index"]["slew"][i], "load": nominal["index"]["load"][j],
                      "worst_midpoint": record, "verdict": worst,
                      "rows": len(at), "verdict_rows": sum(row["verdict"] == worst for row in at)})
    return found


def third_lines(build, rows):
    """The table of every arc's third check point."""
    lines = ["### Third check points", "",
             "Each arc's third check point lies at the index point nearest the geometric middle of the slew and "
             "load interval whose midpoint lay furthest from its bilinear estimate in the first round of nominal "
             "refinement, off the lattice lines. The worst midpoint column gives the table of that midpoint and "
             "its estimate's error against the simulated value, in percent and in shares of the arc bound. The "
             "verdict is the worst over the point's tables, levels and kinds, and a third point that fell on a "
             "fixed one is judged by that point's rows.", "",
             "| corner | cell | arc | point | slew (ns) | load (pF) | first-round interval | worst midpoint "
             "| verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for third in third_points(build, rows):
        record = third["worst_midpoint"]
        point = third["point"] if third["check"] == "3" else f"{third['point']}, fixed point {third['check']}"
        interval = (f"slew {record['slew'][0]:,.4g} to {record['slew'][1]:,.4g} ns, "
                    f"load {record['load'][0]:.4g} to {record['load'][1]:.4g} pF")
        error = f"{record['table']} {record['error_pct']:+.1f}%, {record['share']:.2f} of the bound"
        verdict = third["verdict"] if third["verdict_rows"] == third["rows"] else \
            f"{third['verdict']} in {third['verdict_rows']} of {third['rows']} rows"
        lines.append(f"| {third['corner']} | {third['cell'].removeprefix('sky130_fd_sc_hd__')} | {third['arc']} | "
                     f"{point} | {third['slew']:,.4g} | {third['load']:.4g} | {interval} | {error} | {verdict} |")
    return lines + [""]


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
        rows = read_rows(build)
        for corner, entry in summary(rows).items():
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
        lines += third_lines(build, rows)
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
