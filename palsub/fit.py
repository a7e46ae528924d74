"""Log-normal fits of one cell at one corner, per arc table and per leakage state."""

import json
from pathlib import Path

import numpy as np

from palsub import lognormal
from palsub.kit import LEAKAGE_PIN_TYPES as POWER_PINS, TABLES
GROUPS = ("arcs", "leakage", "failed")

# A samples dict holds the Monte Carlo results of one cell at one grid point.
#   {"point": {"slew_index": i, "load_index": j}, "seeds": [1001, ...],
#    "arcs": {"A->X": {"cell_rise": array, ...}},
#    "leakage": {"!A&!SLEEP": {"VPWR": array}},
#    "failed": {"A->X": {"cell_rise": count}}}
# An array holds one value per sample that reached its rail. "failed" counts the samples that
# did not, keyed like "arcs" or "leakage", and a missing count is zero. In the .npz file each
# array is stored under "GROUP/NAME/ITEM", for example "arcs/A->X/cell_rise", and "point" as [i, j].


def level_key(n):
    """JSON key of yield level n, "3" for both 3 and 3.0."""
    return f"{n:g}"


def save_samples(path, samples):
    """Write a samples dict to an .npz file."""
    point = samples["point"]
    arrays = {"point": np.array([point["slew_index"], point["load_index"]]),
              "seeds": np.asarray(samples["seeds"], dtype=int)}
    for group in GROUPS:
        for name, items in samples.get(group, {}).items():
            for item, value in items.items():
                arrays[f"{group}/{name}/{item}"] = np.asarray(value)
    np.savez(path, **arrays)


def load_samples(path):
    """Read a samples dict from an .npz file written by save_samples."""
    samples = {"arcs": {}, "leakage": {}, "failed": {}}
    with np.load(path) as data:
        slew_index, load_index = (int(index) for index in data["point"])
        samples["point"] = {"slew_index": slew_index, "load_index": load_index}
        samples["seeds"] = [int(seed) for seed in data["seeds"]]

        for key in data.files:
            if key in ("point", "seeds"):
                continue
            group, rest = key.split("/", 1)
            name, item = rest.rsplit("/", 1)
            if group not in GROUPS:
                raise ValueError(f"{path}: unknown group {group!r} in {key!r}")
            value = int(data[key]) if group == "failed" else data[key]
            samples[group].setdefault(name, {})[item] = value
    return samples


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


def fit_cell(samples, nominal, levels):
    """Dict of build/fit/CORNER/CELL.json from a samples dict or .npz path and the nominal JSON dict or path."""
    if not isinstance(samples, dict):
        samples = load_samples(samples)
    if not isinstance(nominal, dict):
        nominal = json.loads(Path(nominal).read_text())
    levels = list(levels)
    if not levels:
        raise ValueError("at least one yield level is needed")

    # Simulated grid point
    i = samples["point"]["slew_index"]
    j = samples["point"]["load_index"]
    if not (0 <= i < len(nominal["index"]["slew"]) and 0 <= j < len(nominal["index"]["load"])):
        raise ValueError(f"point [{i}][{j}] lies outside the nominal grid")
    failed = samples.get("failed", {})
    misses = []

    # Arc tables
    nominal_arcs = {}
    for arc in nominal["arcs"]:
        name = f"{arc['related_pin']}->{arc['pin']}"
        if name in nominal_arcs:
            raise ValueError(f"arc {name} appears twice in the nominal data")
        nominal_arcs[name] = arc

    arcs = []
    for name, tables in samples.get("arcs", {}).items():
        arc = nominal_arcs.get(name)
        if arc is None:
            misses.append({"what": name, "value": "no nominal arc", "reason": "the arc is missing from the nominal data"})
            continue
        fitted = {}
        for table, values in tables.items():
            if table not in TABLES:
                raise ValueError(f"arc {name} has unknown table {table!r}")
            rows = arc["tables"].get(table)
            value = rows[i][j] if rows is not None else None
            what = f"{name} {table} [{i}][{j}]"
            entry = fit_entry(values, value, failed.get(name, {}).get(table, 0), levels, what, misses)
            if entry is not None:
                fitted[table] = entry
        arcs.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "tables": fitted})

    # Leakage per state and power pin
    power_pins = [pin for pin, kind in nominal["pg_pins"].items() if kind in POWER_PINS]
    nominal_states = {state["when"]: state for state in nominal["leakage"]}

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

    # Sample count including failures
    totals = [np.size(values) + failed.get(name, {}).get(item, 0)
              for group in ("arcs", "leakage") for name, items in samples.get(group, {}).items()
              for item, values in items.items()]
    return {
        "cell": nominal["cell"],
        "corner": nominal["corner"],
        "samples": int(max(totals, default=0)),
        "seeds": [int(seed) for seed in samples["seeds"]],
        "point": {"slew_index": i, "load_index": j},
        "arcs": arcs,
        "leakage": leakage,
        "misses": misses,
    }


def write_fit(fitted, build):
    """Write a fit dict to build/fit/CORNER/CELL.json and return the path."""
    path = Path(build) / "fit" / fitted["corner"]["name"] / f"{fitted['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fitted, indent=1, allow_nan=False) + "\n")
    return path
