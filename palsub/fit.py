"""Log-normal fits of one cell at one corner, per arc, table and lattice point and per leakage state."""

import csv
import io
import json
import math
from pathlib import Path

import numpy as np
from scipy.stats import beta

from palsub import lattice, lognormal
from palsub.kit import LEAKAGE_PIN_TYPES as POWER_PINS, TABLES
# A samples dict holds the Monte Carlo results of one cell at one corner.
#   {"seeds": [1001, 1002], "instances": K, "centre": [i, j],
#    "arcs": {"A->X": {"lattice": {"slew": [0, 3, 6], "load": [0, 3, 6]}, "checks": [[1, 4], [4, 1]],
#                      "paired": [1001], "points": {(i, j): {"seeds": [1001], "tables": {"cell_rise": array}}}}},
#    "lists": {"A->X": {"seeds": [1101, ...], "tables": {"cell_rise": array}}},
#    "leakage": {"!A&!SLEEP": {"VPWR": array}}, "failed": {"!A&!SLEEP": {"VPWR": count}}}
# "lists" holds the separate seed lists of the quantile check at the centre, K values per seed.
# A point's table holds K values per seed list in the order of its seeds, NaN where the output did not
# switch within the largest window, so that sample k of a paired list is the same instance at every point.
# Leakage arrays hold only the instances that held the state, and "failed" counts the others. In the
# .npz file every array is stored under a path such as "arcs/A->X/point_3_3/cell_rise".


# Confidence of the lower bound of the switching yield
YIELD_CONFIDENCE = 0.95


def level_key(n):
    """JSON key of yield level n, "3" for both 3 and 3.0."""
    return f"{n:g}"


def save_samples(path, samples):
    """Write a samples dict to an .npz file."""
    arrays = {"seeds": np.asarray(samples["seeds"], dtype=int), "instances": np.asarray(samples["instances"]),
              "centre": np.asarray(samples["centre"], dtype=int)}
    for name, arc in samples["arcs"].items():
        arrays[f"arcs/{name}/lattice_slew"] = np.asarray(arc["lattice"]["slew"], dtype=int)
        arrays[f"arcs/{name}/lattice_load"] = np.asarray(arc["lattice"]["load"], dtype=int)
        arrays[f"arcs/{name}/checks"] = np.asarray(arc["checks"], dtype=int).reshape(-1, 2)
        arrays[f"arcs/{name}/paired"] = np.asarray(arc["paired"], dtype=int)
        for (i, j), point in arc["points"].items():
            arrays[f"arcs/{name}/point_{i}_{j}/seeds"] = np.asarray(point["seeds"], dtype=int)
            for table, values in point["tables"].items():
                arrays[f"arcs/{name}/point_{i}_{j}/{table}"] = np.asarray(values, dtype=float)
    for name, found in samples.get("lists", {}).items():
        arrays[f"lists/{name}/seeds"] = np.asarray(found["seeds"], dtype=int)
        for table, values in found["tables"].items():
            arrays[f"lists/{name}/{table}"] = np.asarray(values, dtype=float)
    for group in ("leakage", "failed"):
        for when, pins in samples.get(group, {}).items():
            for pin, value in pins.items():
                arrays[f"{group}/{when}/{pin}"] = np.asarray(value)
    np.savez(path, **arrays)


def load_samples(path):
    """Read a samples dict from an .npz file written by save_samples; a garbled file fails with its name."""
    samples = {"arcs": {}, "lists": {}, "leakage": {}, "failed": {}}
    try:
        data = np.load(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a samples file: {error}") from None
    with data:
        try:
            samples["seeds"] = [int(seed) for seed in data["seeds"]]
            samples["instances"] = int(data["instances"])
            samples["centre"] = [int(value) for value in data["centre"]]
        except KeyError as error:
            raise ValueError(f"{path}: no {error.args[0]} array") from None
        for key in data.files:
            parts = key.split("/")
            if parts[0] in ("seeds", "instances", "centre"):
                continue
            if parts[0] == "lists" and len(parts) == 3:
                found = samples["lists"].setdefault(parts[1], {"tables": {}})
                if parts[2] == "seeds":
                    found["seeds"] = [int(seed) for seed in data[key]]
                else:
                    found["tables"][parts[2]] = data[key]
                continue
            if parts[0] in ("leakage", "failed") and len(parts) == 3:
                value = int(data[key]) if parts[0] == "failed" else data[key]
                samples[parts[0]].setdefault(parts[1], {})[parts[2]] = value
                continue
            if parts[0] != "arcs" or len(parts) not in (3, 4):
                raise ValueError(f"{path}: unknown array {key!r}")
            arc = samples["arcs"].setdefault(parts[1], {"lattice": {}, "points": {}})
            field = parts[2]
            if len(parts) == 3 and field in ("lattice_slew", "lattice_load"):
                arc["lattice"][field[8:]] = [int(value) for value in data[key]]
            elif len(parts) == 3 and field == "checks":
                arc["checks"] = [[int(i), int(j)] for i, j in data[key]]
            elif len(parts) == 3 and field == "paired":
                arc["paired"] = [int(seed) for seed in data[key]]
            elif len(parts) == 4 and field.startswith("point_"):
                try:
                    point = tuple(int(value) for value in field[6:].split("_"))
                except ValueError:
                    raise ValueError(f"{path}: unknown array {key!r}") from None
                entry = arc["points"].setdefault(point, {"tables": {}})
                if parts[3] == "seeds":
                    entry["seeds"] = [int(seed) for seed in data[key]]
                else:
                    entry["tables"][parts[3]] = data[key]
            else:
                raise ValueError(f"{path}: unknown array {key!r}")
    for name, found in samples["lists"].items():
        if "seeds" not in found:
            raise ValueError(f"{path}: separate lists of {name} have no seeds")
    for name, arc in samples["arcs"].items():
        lacking = [field for field in ("checks", "paired") if field not in arc]
        lacking += [f"lattice {axis}" for axis in ("slew", "load") if axis not in arc["lattice"]]
        lacking += [f"seeds of point {point}" for point, entry in arc["points"].items() if "seeds" not in entry]
        if lacking:
            raise ValueError(f"{path}: arc {name} has no {', '.join(lacking)}")
    return samples


def yield_bound(samples, switched):
    """One-sided 95% lower bound of the switching yield from a count, exact binomial (Clopper-Pearson)."""
    if any(isinstance(value, bool) or not isinstance(value, (int, np.integer)) for value in (samples, switched)) \
            or not 0 <= switched <= samples or samples < 1:
        raise ValueError(f"{switched!r} of {samples!r} samples switched is not a count")
    if switched == 0:
        return 0.0
    return float(beta.ppf(1 - YIELD_CONFIDENCE, switched, samples - switched + 1))


def switching(tables, what):
    """Samples and those that switched, a sample switching when it has a value in every table."""
    arrays = [np.asarray(values, dtype=float) for values in tables.values()]
    sizes = {values.size for values in arrays}
    if len(sizes) != 1:
        raise ValueError(f"{what}: tables of {sorted(sizes)} samples")
    return sizes.pop(), int(np.sum(np.all([np.isfinite(values) for values in arrays], axis=0)))


def list_count(what, seeds, separate, instances, misses):
    """Samples and switched of an arc's separate lists, which are counted with the fit samples at its centre.

    A list sample counted beside the same seed's fit sample would count one instance twice, so shared
    seeds fail, as do lists of other than K values per seed."""
    if separate is None:
        return 0, 0
    shared = set(seeds) & set(separate["seeds"])
    if shared:
        raise ValueError(f"{what}: the separate lists share the seeds {sorted(shared)} with the fit")
    count, passed = switching(separate["tables"], f"{what} separate lists")
    if count != len(separate["seeds"]) * instances:
        raise ValueError(f"{what}: separate lists of {len(separate['seeds'])} seeds of {instances} instances "
                         f"hold {count} samples")
    if passed < count:
        misses.append({"what": f"{what} separate lists", "value": f"{count - passed} of {count} samples",
                       "reason": "did not switch within the largest window"})
    return count, passed


def fit_entry(values, nominal, failed, levels, what, misses):
    """Fit fields of one table entry or leakage pin, or None with a miss appended to misses."""
    count = int(np.size(values))
    total = count + failed
    if nominal is None or not nominal > 0:
        misses.append({"what": what, "value": str(nominal), "reason": "the nominal value is missing or not positive"})
        return None
    try:
        fitted = lognormal.fit(values, levels[0])
    except ValueError as error:
        misses.append({"what": what, "value": str(error), "reason": "the samples cannot be fitted"})
        return None

    # Yield levels
    upper = {level_key(n): lognormal.upper_quantile(fitted["mu_g"], fitted["sigma_g"], n) for n in levels}
    early = {level_key(n): lognormal.early_value(fitted["mu_g"], fitted["sigma_g"], n) for n in levels}

    if failed:
        misses.append({"what": what, "value": f"{failed} of {total} samples",
                       "reason": "the output did not reach its rail"})
    return {
        "nominal": float(nominal),
        "samples": count,
        "functional_yield": count / total,
        "mean": fitted["mean"],
        "sigma": fitted["sigma"],
        "mu_ln": fitted["mu_ln"],
        "sigma_ln": fitted["sigma_ln"],
        "mu_g": fitted["mu_g"],
        "sigma_g": fitted["sigma_g"],
        "upper": upper,
        "early": early,
        "ratio": {key: value / nominal for key, value in upper.items()},
        "early_ratio": {key: value / nominal for key, value in early.items()},
    }


def zero_entry(count, failed, levels, what, misses):
    """Fit fields of a leakage pin whose samples and nominal current are all exactly zero."""
    if failed:
        misses.append({"what": what, "value": f"{failed} of {count + failed} samples",
                       "reason": "the output did not reach its rail"})
    keys = [level_key(n) for n in levels]
    return {
        "nominal": 0.0,
        "samples": count,
        "functional_yield": count / (count + failed),
        "mean": 0.0,
        "sigma": 0.0,
        "mu_ln": None,
        "sigma_ln": 0.0,
        "mu_g": 0.0,
        "sigma_g": 1.0,
        "upper": dict.fromkeys(keys, 0.0),
        "early": dict.fromkeys(keys, 0.0),
        "ratio": dict.fromkeys(keys, 1.0),
        "early_ratio": dict.fromkeys(keys, 1.0),
    }


def fit_cell(samples, nominal, levels, limits, settings):
    """Dict of build/fit/CORNER/CELL.json from a samples dict or .npz path and the nominal JSON dict or path.

    Every lattice and check point of every arc is fitted, and the check points are judged by the paired
    gate of lattice.py with the arc bounds of limits and the bootstrap count and seed of settings. Each
    point carries the lower bound of its switching yield, the centre from its fit samples and its arc's
    separate lists together."""
    if not isinstance(samples, dict):
        samples = load_samples(samples)
    if not isinstance(nominal, dict):
        nominal = json.loads(Path(nominal).read_text())
    levels = list(levels)
    if not levels:
        raise ValueError("at least one yield level is needed")
    rows, columns = len(nominal["index"]["slew"]), len(nominal["index"]["load"])
    misses = []

    # Arc tables
    nominal_arcs = {}
    for arc in nominal["arcs"]:
        name = f"{arc['related_pin']}->{arc['pin']}"
        if name in nominal_arcs:
            raise ValueError(f"arc {name} appears twice in the nominal data")
        nominal_arcs[name] = arc

    centre = tuple(samples["centre"])
    arcs = []
    for name, sampled in samples.get("arcs", {}).items():
        arc = nominal_arcs.get(name)
        if arc is None:
            misses.append({"what": name, "value": "no nominal arc", "reason": "the arc is missing from the nominal data"})
            continue
        checks = {tuple(point) for point in sampled["checks"]}
        points = []
        for (i, j), point in sorted(sampled["points"].items()):
            if not (0 <= i < rows and 0 <= j < columns):
                raise ValueError(f"arc {name}: point [{i}][{j}] lies outside the nominal grid")
            fitted = {}
            for table, values in point["tables"].items():
                if table not in TABLES:
                    raise ValueError(f"arc {name} has unknown table {table!r}")
                values = np.asarray(values, dtype=float)
                rows_of = arc["tables"].get(table)
                value = rows_of[i][j] if rows_of is not None else None
                what = f"{name} {table} [{i}][{j}]"
                finite = values[np.isfinite(values)]
                entry = fit_entry(finite, value, int(values.size - finite.size), levels, what, misses)
                if entry is not None:
                    fitted[table] = entry
            # Functional yield of the point: the samples that switched in every table
            total, switched = switching(point["tables"], f"{name} [{i}][{j}]")
            if switched < total:
                misses.append({"what": f"{name} [{i}][{j}]", "value": f"{total - switched} of {total} samples",
                               "reason": "did not switch within the largest window"})
            entry = {"slew_index": i, "load_index": j, "role": "check" if (i, j) in checks else "lattice",
                     "seeds": [int(seed) for seed in point["seeds"]], "samples": total, "switched": switched,
                     "functional_yield": switched / total}

            # Lower bound of the switching yield, at the centre from the separate lists as well
            if (i, j) == centre:
                count, passed = list_count(f"{name} [{i}][{j}]", point["seeds"], samples.get("lists", {}).get(name),
                                           int(samples["instances"]), misses)
                entry.update({"pooled_samples": total + count, "pooled_switched": switched + passed,
                              "yield_bound": yield_bound(total + count, switched + passed)})
            else:
                entry["yield_bound"] = yield_bound(total, switched)
            points.append({**entry, "tables": fitted})
        try:
            judged = lattice.judge(sampled, arc, nominal["index"], levels, limits, settings)
        except lattice.LatticeError as error:
            raise ValueError(f"arc {name}: {error}") from None
        for record in judged:
            if record["verdict"] != "pass":
                misses.append({"what": f"{name} {record['table']} {record['kind']} n = {record['level']:g} "
                                       f"check point {record['point']}",
                               "value": check_text(record), "reason": f"check point {record['verdict']}"})
        arcs.append({"related_pin": arc["related_pin"], "pin": arc["pin"],
                     "lattice": {axis: list(values) for axis, values in sampled["lattice"].items()},
                     "paired": list(sampled["paired"]), "points": points, "checks": judged})

    # Leakage per state and power pin
    power_pins = [pin for pin, kind in nominal["pg_pins"].items() if kind in POWER_PINS]
    nominal_states = {state["when"]: state for state in nominal["leakage"]}
    failed = samples.get("failed", {})

    leakage = []
    for when, pins in samples.get("leakage", {}).items():
        state = nominal_states.get(when)
        if state is None:
            misses.append({"what": when, "value": "no nominal state", "reason": "the state is missing from the nominal data"})
            continue
        fitted = {}
        for pin, values in pins.items():
            if pin not in power_pins:
                continue
            value = state["current"].get(pin)
            count = failed.get(when, {}).get(pin, 0)
            what = f"{when} {pin}"

            # A pin that no device uses (VPWR of the KAPWR cells) draws exactly zero, which has no
            # logarithm. It is written as zero at every level, so its ratio is 1 by definition.
            values = np.asarray(values, dtype=float)
            if value == 0 and values.size > 0 and np.all(values == 0):
                fitted[pin] = zero_entry(values.size, count, levels, what, misses)
                continue

            entry = fit_entry(values, value, count, levels, what, misses)
            if entry is not None:
                fitted[pin] = entry
        leakage.append({"when": when, "pins": fitted})

    # Sample count at the centre, failures included
    totals = [np.size(values) for arc in samples.get("arcs", {}).values()
              for values in arc["points"].get(centre, {"tables": {}})["tables"].values()]
    return {
        "cell": nominal["cell"],
        "corner": nominal["corner"],
        "samples": int(max(totals, default=0)),
        "instances": int(samples["instances"]),
        "seeds": [int(seed) for seed in samples["seeds"]],
        "centre": list(centre),
        "arcs": arcs,
        "leakage": leakage,
        "misses": misses,
    }


def check_text(record):
    """One check-point record as text: the difference and its interval against the bound, or the failure."""
    if "interval" not in record:
        return record.get("reason", record["verdict"])
    low, high = record["interval"]
    return (f"written {record['written']:.5g} ns against fitted {record['fitted']:.5g} ns, "
            f"{100 * record['difference']:+.1f}% (95% interval {100 * low:+.1f}% to {100 * high:+.1f}%, "
            f"bound {100 * record['bound']:.1f}%, {record['samples']} paired samples)")


def write_fit(fitted, build):
    """Write a fit dict to build/fit/CORNER/CELL.json and return the path."""
    path = Path(build) / "fit" / fitted["corner"]["name"] / f"{fitted['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fitted, indent=1, allow_nan=False) + "\n")
    return path


CHECK_COLUMNS = ("corner", "cell", "arc", "table", "kind", "level", "point", "check", "verdict", "nominal",
                 "written", "fitted", "difference", "low", "high", "bound", "samples", "lattice", "reason")


def checks_text(records):
    """The check-point records of a build as CSV, one row per point, table, level and kind."""
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=CHECK_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for record in records:
        low, high = record.get("interval", ("", ""))
        lines = record.get("lattice", {})
        writer.writerow({**{key: record.get(key, "") for key in CHECK_COLUMNS},
                         "point": "[{}][{}]".format(*record["point"]), "low": low, "high": high,
                         "lattice": " ".join(f"{axis} {','.join(str(v) for v in values)}"
                                             for axis, values in lines.items())})
    return buffer.getvalue()


POINT_COLUMNS = ("corner", "cell", "arc", "point", "role", "seeds", "samples", "switched", "functional_yield",
                 "pooled_samples", "pooled_switched", "yield_bound")


def points_text(fits):
    """Every lattice and check point of a build as CSV, with its functional yield and the lower bound of its
    switching yield. The bound is rounded down, so that a bound short of 99.9% never reads as 99.9%."""
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=POINT_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for fitted in fits:
        for arc in fitted["arcs"]:
            for point in arc["points"]:
                writer.writerow({"corner": fitted["corner"]["name"], "cell": fitted["cell"],
                                 "arc": f"{arc['related_pin']}->{arc['pin']}",
                                 "point": f"[{point['slew_index']}][{point['load_index']}]", "role": point["role"],
                                 "seeds": " ".join(str(seed) for seed in point["seeds"]),
                                 "samples": point["samples"], "switched": point["switched"],
                                 "functional_yield": f"{point['functional_yield']:.4f}",
                                 "pooled_samples": point.get("pooled_samples", ""),
                                 "pooled_switched": point.get("pooled_switched", ""),
                                 "yield_bound": f"{math.floor(point['yield_bound'] * 1e7) / 1e7:.7f}"})
    return buffer.getvalue()
