"""Held-out Monte Carlo at one table point of a build, against its written yield-level entries."""

import argparse
import copy
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.stats import binom

from palsub import config, kit, lattice, liberty, lognormal, montecarlo, provenance, spice
from palsub.cli import corners_of, library_of, read_json
from palsub.kit import PREFIX, TABLES

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ROOT / "configs"

# Seeds that no configuration uses, so that no build holds this silicon; the first count / K are taken
SEEDS = (6101, 6102, 6103, 6104)
COUNT = 100
DRAWS = 4000
BOOTSTRAP_SEED = 6901
INTERVALS = {"90": (5.0, 95.0), "95": (2.5, 97.5)}
# Two decks of the default count, and the other work on the machine keeps the rest of the cores
WORKERS = 2


class HeldoutError(Exception):
    pass


# Seeds

def configuration_seeds(folder=CONFIGS):
    """Every seed that a configuration names, with where, from each key that ends in seed or seeds."""
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise HeldoutError(f"{folder}: no configuration to check the seeds against")
    used = {}

    def walk(table, where):
        for key, value in table.items():
            place = f"{where}.{key}"
            if isinstance(value, dict):
                walk(value, place)
            elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
                for number, item in enumerate(value):
                    walk(item, f"{place}[{number}]")
            elif key.endswith(("seed", "seeds")):
                for seed in value if isinstance(value, list) else [value]:
                    used.setdefault(seed, []).append(place)

    for path in paths:
        try:
            walk(tomllib.loads(path.read_text()), path.name)
        except tomllib.TOMLDecodeError as error:
            raise HeldoutError(f"{path}: {error}") from None
    return used


def check_seeds(seeds, used):
    """Refuse a seed list that repeats a seed or shares one with a configuration."""
    if not seeds or any(isinstance(seed, bool) or not isinstance(seed, int) or seed < 1 for seed in seeds):
        raise HeldoutError(f"seeds {list(seeds)}: a list of positive integers is needed")
    if len(set(seeds)) != len(seeds):
        raise HeldoutError(f"seeds {list(seeds)} repeat")
    shared = [f"{seed} ({', '.join(used[seed])})" for seed in seeds if seed in used]
    if shared:
        raise HeldoutError(f"seeds a configuration uses: {'; '.join(shared)}")


def seeds_for(seeds, count, instances):
    """The seeds of count samples in decks of instances each, the first of the list."""
    if count < 2 or count % instances:
        raise HeldoutError(f"{count} samples are not a whole number of decks of {instances} instances")
    decks = count // instances
    if len(seeds) < decks:
        raise HeldoutError(f"{count} samples need {decks} seeds, {len(seeds)} given")
    return list(seeds[:decks])


# Build inputs

def parse_arc(text):
    related, arrow, pin = text.partition("->")
    if not arrow or not related or not pin:
        raise HeldoutError(f"arc {text!r} is not written RELATED->PIN")
    return related, pin


def build_file(path):
    """A JSON file of the build; a missing or garbled one fails naming it."""
    try:
        return read_json(path)
    except (FileNotFoundError, ValueError) as error:
        raise HeldoutError(str(error)) from None


def nominal_arc(nominal, arc, where):
    found = [entry for entry in nominal.get("arcs", []) if (entry["related_pin"], entry["pin"]) == arc]
    if len(found) != 1:
        raise HeldoutError(f"{where}: {len(found)} nominal arcs {arc[0]}->{arc[1]}, one is needed")
    return found[0]


def point_values(nominal, point, where):
    """Slew (ns) and load (pF) of an index position of the nominal data."""
    index = nominal.get("index")
    if index is None:
        raise HeldoutError(f"{where}: no index, the nominal step left the cell out")
    for axis, position in zip(("slew", "load"), point):
        if not 0 <= position < len(index[axis]):
            raise HeldoutError(f"{where}: {axis} position {position} outside the index of {len(index[axis])}")
    return index["slew"][point[0]], index["load"][point[1]]


# Written entries

def read_written(path, cell, arc, slew, load):
    """Entries of every table of one arc at one slew and load in a library, or None where it lacks the cell.

    The slew and load must be values of the table's own index, so the entry is read and not interpolated.
    A missing or unparsed library, or a missing arc, table or index value, fails naming it."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise HeldoutError(f"{path}: no library")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise HeldoutError(f"{path}: not parsed, {type(error).__name__}: {error}") from None
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not groups:
        return None
    if len(groups) > 1:
        raise HeldoutError(f"{path}: {len(groups)} cell groups {cell}")
    related, pin = arc
    timings = [timing for group in groups[0].get_groups("pin") if str(group.args[0]).strip('"') == pin
               for timing in group.get_groups("timing") if str(timing.get("related_pin")).strip('"') == related]
    where = f"{path} cell {cell} arc {related}->{pin}"
    if len(timings) != 1:
        raise HeldoutError(f"{where}: {len(timings)} timing groups, one is needed")

    found = {}
    for table in TABLES:
        groups = timings[0].get_groups(table)
        if len(groups) != 1:
            raise HeldoutError(f"{where}: {len(groups)} {table} tables, one is needed")
        try:
            slews = [float(value) for value in np.ravel(groups[0].get_array("index_1"))]
            loads = [float(value) for value in np.ravel(groups[0].get_array("index_2"))]
            values = np.asarray(groups[0].get_array("values"), dtype=float)
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise HeldoutError(f"{where} {table}: index or values not read, {error!r}") from None
        if values.shape != (len(slews), len(loads)):
            raise HeldoutError(f"{where} {table}: values {values.shape} against an index of "
                               f"{len(slews)} x {len(loads)}")
        i = position_of(slews, slew, f"{where} {table} index_1")
        j = position_of(loads, load, f"{where} {table} index_2")
        value = float(values[i][j])
        if not (math.isfinite(value) and value > 0):
            raise HeldoutError(f"{where} {table} [{i}][{j}]: entry {value} is not positive and finite")
        found[table] = value
    return found


def position_of(values, wanted, where):
    """Position of a value in an index printed with ten digits."""
    found = [k for k, value in enumerate(values) if math.isclose(value, wanted, rel_tol=1e-9)]
    if len(found) != 1:
        raise HeldoutError(f"{where}: holds {wanted:.10g} {len(found)} times, once is needed")
    return found[0]


def fitted_written(nominal, fitted, arc, point, level, early, points):
    """Entries of every table of one arc at an index point as liberty.level_cell writes them from the fit.

    Returns the entries and a note. level_cell gives no table for a cell whose check point does not pass,
    which is how the cell left the library, so the check-point verdicts are then set aside in a copy of the
    fit and the note says so."""
    data, reason = liberty.level_cell(nominal, fitted, level, early, points)
    note = ""
    if data is None:
        passing = copy.deepcopy(fitted)
        for entry in passing["arcs"]:
            for record in entry.get("checks", []):
                record["verdict"] = "pass"
        data, other = liberty.level_cell(nominal, passing, level, early, points)
        if data is None:
            raise HeldoutError(f"{nominal['cell']}: the fit gives no table ({reason}; with the check-point "
                               f"verdicts set aside, {other})")
        note = f" with the check-point verdicts set aside, since without that it gives no table ({reason})"
    entry = nominal_arc(data, arc, nominal["cell"])
    i, j = point
    return {table: float(entry["tables"][table][i][j]) for table in TABLES}, note


def left_out(build, library, cell):
    """Whether the liberty step wrote a library, and its reason to leave a cell out of it, or None.

    Both come from the build's reports/left_out.txt, whose lines read "STEM: CELL left out, REASON" or
    "STEM: not written, CELL left out, REASON"."""
    path = Path(build) / "reports" / "left_out.txt"
    if not path.is_file():
        raise HeldoutError(f"{path}: missing; run the liberty step first")
    for line in path.read_text().splitlines():
        if not line.startswith(f"{library}: "):
            continue
        rest = line[len(library) + 2:]
        unwritten = rest.startswith("not written, ")
        rest = rest.removeprefix("not written, ")
        if rest.startswith(f"{cell} left out, "):
            return not unwritten, rest[len(cell) + len(" left out, "):]
    return None


def written_entries(build, corner, cell, arc, point, level, early, points):
    """Written entries of one library of the build at the point, and what they were read from.

    Where the liberty step left the cell out of the library, or wrote no library, with a reason in its
    report, the entries are those the build's fit gives. A library or cell missing without one fails."""
    name = f"palsub_lpflow__{corner}__{library_of(level, early)}"
    path = Path(build) / "lib" / corner / f"{name}.lib"
    nominal_path = Path(build) / "nominal" / corner / f"{cell}.json"
    nominal = build_file(nominal_path)
    slew, load = point_values(nominal, point, nominal_path)
    record = left_out(build, name, cell)
    if path.is_file() or record is None or record[0]:
        found = read_written(path, cell, arc, slew, load)
        if found is not None:
            return {"library": name, "entries": found, "source": f"the written library `{path}`"}
        if record is None:
            raise HeldoutError(f"{path}: holds no cell {cell}, and the build's left_out.txt gives no reason")
        where = f"`{path}` holds no cell {cell}"
    else:
        where = f"the build wrote no library {name}"
    fitted = build_file(Path(build) / "fit" / corner / f"{cell}.json")
    found, note = fitted_written(nominal, fitted, arc, point, level, early, points)
    return {"library": name, "entries": found,
            "source": f"the entries that the build's fit gives through liberty.level_cell{note}, because "
                      f"{where}. The liberty step left it out, {record[1]}"}


# Statistics

def bootstrap_picks(count, draws, seed):
    """Resample positions, one row a draw; every table takes the same rows, since they share instances."""
    return np.random.default_rng(seed).integers(0, count, size=(draws, count))


def interval(ratios, share):
    low, high = np.percentile(ratios, INTERVALS[share])
    return [float(low), float(high)]


def bound_of(fitted, limits):
    """The check-point bound on written / fitted - 1: the larger of the percentage and the picoseconds."""
    return max(limits["arc_error_pct"] / 100, limits["arc_error_ps"] / 1000 / fitted)


def gate(ratio_interval, fitted, limits):
    """Verdict of the check-point gate on the 95% interval of written / fitted, and its bound."""
    bound = bound_of(fitted, limits)
    low, high = ratio_interval
    return lattice.verdict((low - 1.0, high - 1.0), bound), bound


def beyond(values, written, kind):
    """Samples above an upper entry or below an early one."""
    values = np.asarray(values, dtype=float)
    return int(np.sum(values > written)) if kind == "upper" else int(np.sum(values < written))


def chance_of(count, samples, level):
    """Chance that at least count of samples lie beyond a true level-n point."""
    return float(binom.sf(count - 1, samples, 1.0 - lognormal.yield_from_level(level)))


def judge(samples, written, level, kind, limits, picks):
    """One row per table: own fit, ratio of the written entry to it, its intervals, verdict and samples beyond."""
    rows = []
    for table in TABLES:
        values = lognormal.check_samples(samples[table])
        fitted = lognormal.fit(values, level)["upper" if kind == "upper" else "early"]
        drawn = lognormal.quantiles(values[picks], level, kind)
        ratios = written[table] / drawn
        intervals = {share: interval(ratios, share) for share in INTERVALS}
        verdict, bound = gate(intervals["95"], fitted, limits)
        count = beyond(values, written[table], kind)
        rows.append({"table": table, "written": written[table], "fitted": float(fitted),
                     "ratio": written[table] / fitted, "intervals": intervals, "bound": bound, "verdict": verdict,
                     "beyond": count, "samples": int(values.size), "chance": chance_of(count, values.size, level)})
    return rows


# Simulation

def simulate(cell, corner, nominal, pin, point, sigma_ln, seeds, instances, settings, conventions, root, workers):
    """Samples of every table of one arc at an index point: one sample deck of instances per seed.

    Returns per table one value per sample in seed order, the windows and the reasons of failed instances."""
    arcs = {arc["related_pin"]: arc for arc in montecarlo.arcs_of(cell, nominal)}
    if pin not in arcs:
        raise HeldoutError(f"{cell.full}: no arc from {pin}")
    tag = montecarlo.point_tag(pin, point)
    entry = montecarlo.transient(tag, arcs[pin], nominal, point, sigma_ln)
    requests = {(corner.name, cell.name, seed): montecarlo.Request(cell, corner, seed, instances, entry.load, [entry],
                                                                   False)
                for seed in seeds}
    outcome = montecarlo.run_requests(requests, settings["window_doublings"], conventions, root,
                                      min(workers, len(requests)), "heldout", settings["transients_per_deck"])
    tables, windows, reasons = {}, {}, []
    for seed in seeds:
        edges, _, found, window = outcome[(corner.name, cell.name, seed)]
        for table, values in edges[tag].items():
            tables.setdefault(table, []).append(np.asarray(values, dtype=float))
        windows[seed] = window[tag] * 1e9
        reasons += [f"seed {seed}: {text}" for text in found]
    return {table: np.concatenate(parts) for table, parts in tables.items()}, windows, reasons


def complete(samples, reasons):
    """Fail where an instance has no value, because no sample is dropped from a fit."""
    lost = {table: int(np.sum(~np.isfinite(values))) for table, values in samples.items()}
    if any(lost.values()) or reasons:
        raise HeldoutError(f"instances without a value {lost}: {reasons[:3]}")


# Report

def tree_text(root=ROOT):
    """The work tree's revision, with the palsub files that hold uncommitted changes."""
    found = provenance.revision(root)
    done = subprocess.run(["git", "status", "--porcelain", "--", "palsub"], capture_output=True, text=True,
                          cwd=root)
    if done.returncode != 0:
        raise HeldoutError(f"git status failed: {done.stderr.strip()}")
    changed = sorted(line[3:] for line in done.stdout.splitlines() if line.strip())
    if changed:
        return found.removesuffix("-dirty") + f" with uncommitted changes in {', '.join(changed)}"
    if found.endswith("-dirty"):
        return found.removesuffix("-dirty") + " with uncommitted changes outside palsub only"
    return found


def number(value):
    return f"{value:,.4g}" if abs(value) >= 1 else f"{value:.4g}"


def report_text(run, samples, results):
    seeds = ", ".join(str(seed) for seed in run["seeds"])
    windows = ", ".join(f"{value:,.0f}" for value in run["windows"].values())
    lines = ["# Held-out Monte Carlo at one table point", "",
             f"We simulated {run['count']} held-out samples of {run['cell']} arc {run['arc']} at {run['corner']}, "
             f"at slew index [{run['point'][0]}] ({run['slew']:,.6g} ns) and load index [{run['point'][1]}] "
             f"({run['load']:.6g} pF) of the build's nominal index, and compared them with the build's written "
             "yield-level entries there. The samples come from the sample decks of the montecarlo step, "
             f"{run['instances']} instances a deck on seeds {seeds}, which no configuration uses, in transient "
             f"windows of {windows} ns. The build is `{run['build']}`, a {run['provenance']}. The decks were "
             f"written by `tools/heldout.py` in a work tree at revision {run['tree']}, and ran in `{run['root']}`.", "",
             "Each table is fitted by equation 1. The ratio is the written entry over our own fit, and its "
             f"intervals come from {run['draws']:,} resamples of the held-out samples with replacement (seed "
             f"{run['bootstrap_seed']}), each resample taken alike by every table. An entry passes the "
             "check-point gate when the 95% interval of the ratio less one lies inside the bound, which is "
             f"{run['limits']['arc_error_pct']:g}% or {run['limits']['arc_error_ps']:g} ps over our fitted "
             "value, whichever is larger. It misses when the interval lies wholly outside and is undecided "
             "otherwise. The last column counts the held-out samples above an upper entry or below an early "
             "one, with the chance of at least as many beyond a true point of that yield level.", "",
             "## Held-out samples", "",
             "| table | samples | mean (ns) | sigma_ln |", "|---|---|---|---|"]
    for table in TABLES:
        values = lognormal.check_samples(samples[table])
        _, sigma_ln = lognormal.lognormal_parameters(float(values.mean()), float(values.std(ddof=1)))
        lines.append(f"| {table} | {values.size} | {number(float(values.mean()))} | {sigma_ln:.4f} |")
    for result in results:
        lines += ["", f"## {result['library']}", "", f"Compared with {result['source']}.", "",
                  "| table | written (ns) | own fit (ns) | ratio | 90% interval | 95% interval | bound | verdict | "
                  "samples beyond |", "|---|---|---|---|---|---|---|---|---|"]
        side = "above" if result["kind"] == "upper" else "below"
        for row in result["rows"]:
            low90, high90 = row["intervals"]["90"]
            low95, high95 = row["intervals"]["95"]
            lines.append(f"| {row['table']} | {number(row['written'])} | {number(row['fitted'])} | "
                         f"{row['ratio']:.3f} | {low90:.3f} to {high90:.3f} | {low95:.3f} to {high95:.3f} | "
                         f"{100 * row['bound']:.1f}% | {row['verdict']} | {row['beyond']} of {row['samples']} "
                         f"{side} (chance {row['chance']:.2g}) |")
    return "\n".join(lines) + "\n"


# Command

def run(build, corner_name, cell_name, arc_text, point, seeds, count, report, draws=DRAWS,
        bootstrap_seed=BOOTSTRAP_SEED, workers=WORKERS, configs=CONFIGS):
    build = Path(build)
    check_seeds(seeds, configuration_seeds(configs))
    arc = parse_arc(arc_text)
    record = provenance.read(build)
    setup = config.load(Path(configs) / f"{record['configuration']}.toml")
    settings = setup["montecarlo"]
    seeds = seeds_for(seeds, count, settings["instances"])
    cell = setup["kit"].cell(cell_name)
    corners = {corner.name: corner for _, corner in corners_of(setup, build)}
    if corner_name not in corners:
        raise HeldoutError(f"{build / 'thresholds.json'}: no supply point {corner_name}")
    corner = corners[corner_name]
    nominal_path = build / "nominal" / corner_name / f"{cell.full}.json"
    nominal = build_file(nominal_path)
    slew, load = point_values(nominal, point, nominal_path)
    nominal_arc(nominal, arc, nominal_path)
    if arc[1] != cell.output:
        raise HeldoutError(f"{cell.full}: output {cell.output}, not {arc[1]}")
    conventions = build_file(build / "conventions.json")
    points = conventions["index_shape"]["points"]

    # Written entries first, so that a missing library stops the run before any deck
    variants = [(level, early) for level in setup["levels"] for early in (False, True)]
    written = {variant: written_entries(build, corner_name, cell.full, arc, point, *variant, points)
               for variant in variants}

    # The windows of the montecarlo step, from its pilot's spread
    spread = build_file(build / "samples" / corner_name / f"{cell.full}.json").get("pilot_sigma_ln")
    if not isinstance(spread, dict) or arc[0] not in spread:
        raise HeldoutError(f"{build / 'samples' / corner_name}/{cell.full}.json: no pilot spread of {arc[0]}")
    root = build / "heldout" / f"{corner_name}_{cell.name}_{arc[0]}_{point[0]}_{point[1]}_{'_'.join(map(str, seeds))}"
    if root.exists():
        raise HeldoutError(f"{root}: exists from an earlier run; move it away to run again")
    samples, windows, reasons = simulate(cell, corner, nominal, arc[0], point, spread, seeds,
                                         settings["instances"], settings, conventions, root, workers)
    complete(samples, reasons)
    (root / "samples.json").write_text(json.dumps(
        {"generated": "by tools/heldout.py", "build": str(build), "corner": corner_name, "cell": cell.full,
         "arc": arc_text, "point": list(point), "seeds": seeds, "instances": settings["instances"],
         "windows_ns": {str(seed): value for seed, value in windows.items()},
         "tables": {table: values.tolist() for table, values in samples.items()}}, indent=1) + "\n")

    picks = bootstrap_picks(count, draws, bootstrap_seed)
    results = []
    for level, early in variants:
        kind = "early" if early else "upper"
        found = written[(level, early)]
        results.append({**found, "kind": kind,
                        "rows": judge(samples, found["entries"], level, kind, setup["limits"], picks)})
    text = report_text({"count": count, "cell": cell.full, "arc": arc_text.replace("->", " to "),
                        "corner": corner_name, "point": point, "slew": slew, "load": load,
                        "instances": settings["instances"], "seeds": seeds, "build": build,
                        "provenance": provenance.text(build), "tree": tree_text(), "root": root,
                        "draws": draws, "bootstrap_seed": bootstrap_seed, "limits": setup["limits"],
                        "windows": windows}, samples, results)
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="held-out Monte Carlo of one arc at one table point of a build")
    parser.add_argument("build", help="build folder of a palsub run")
    parser.add_argument("corner", help="corner name, such as tt_025C_0v60")
    parser.add_argument("cell", help="cell name, with or without the kit prefix")
    parser.add_argument("arc", help="arc as RELATED->PIN, such as A->X")
    parser.add_argument("slew", type=int, help="position in the build's nominal slew index")
    parser.add_argument("load", type=int, help="position in the build's nominal load index")
    parser.add_argument("report", help="Markdown report to write")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS),
                        help=f"seed list, one deck a seed (default {' '.join(map(str, SEEDS))})")
    parser.add_argument("--count", type=int, default=COUNT, help=f"samples (default {COUNT})")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs (default {WORKERS})")
    arguments = parser.parse_args(argv)
    cell = arguments.cell if arguments.cell.startswith(PREFIX) else PREFIX + arguments.cell
    try:
        text = run(arguments.build, arguments.corner, cell, arguments.arc, (arguments.slew, arguments.load),
                   arguments.seeds, arguments.count, arguments.report, workers=arguments.workers)
    except (HeldoutError, config.ConfigError, kit.KitError, provenance.ProvenanceError, spice.SpiceError,
            liberty.LibertyError, lattice.LatticeError, ValueError, KeyError) as error:
        print(f"heldout: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
