"""The run configuration: one TOML file, read and checked before anything is written."""

import os
import tomllib
from pathlib import Path

from . import kit

# key: (type, required)
SCHEMA = {
    "name": (str, True),
    "limits": (str, True),
    "cells": (list, True),
    "kit": (dict, True),
    "corner": (list, True),
    "montecarlo": (dict, True),
    "checks": (dict, True),
    "margin": (dict, True),
    "leave_out": (list, False),
    "unsampled": (list, False),
    "levels": (dict, True),
    "grid": (dict, False),
    "jobs": (dict, False),
}
KIT = {"root": str, "netlist": str, "models": str, "shipped": str, "lef": str, "layout": str, "magicrc": str}
CORNER = {"process": str, "temp": (int, float), "vdd": (int, float), "k": list, "unseen_k": list, "lists": int}
MONTECARLO = {"seeds": list, "instances": int, "pilot_seed": int, "pilot_instances": int,
              "window_doublings": int, "extra_seeds": list, "lattice_rounds": int, "transients_per_deck": int,
              "bootstrap_draws": int, "bootstrap_seed": int}
CHECKS = {"quantile_seeds": list, "list_samples": int, "bootstrap_draws": int, "bootstrap_seed": int,
          "most_lists": int, "most_fit_samples": int}
MARGIN = {"instances": int, "seed": int, "check_seed": int, "steps": int, "bracket_share": float}
LEAVE_OUT = {"cell": str, "corner": str, "reason": str, "libraries": list}
UNSAMPLED = {"cell": str, "corner": str, "reason": str}
LEVELS = {"n": list}
GRID = {"window_doublings": int, "deck_instances": int, "deck_memory_mb": int, "deck_slews": int}
JOBS = {"workers": int}


ROOT = Path(__file__).resolve().parents[1]

# Bounds of the specification that the characteriser itself applies, read from the locked limits file
LIMITS = ("arc_error_pct", "arc_error_ps")


class ConfigError(Exception):
    pass


def level_name(n, early=False):
    """The library level of yield level n, as in palsub_lpflow__CORNER__n3_early."""
    return ("n" + f"{n:g}".replace(".", "p").replace("-", "m")) + ("_early" if early else "")


def cell_entries(entries, schema, where, cells, optional=()):
    """Tables that name one cell at one corner with a reason, each checked against its schema."""
    found = {}
    for number, entry in enumerate(entries):
        place = f"{where}[{number}]"
        if not isinstance(entry, dict):
            raise ConfigError(f"{place}: a table with cell, corner and reason is needed")
        check_table(entry, schema, place, required=False)
        for key in schema:
            if key not in entry and key not in optional:
                raise ConfigError(f"{place}.{key}: missing")
        if entry["cell"] not in cells:
            raise ConfigError(f"{place}.cell: {entry['cell']} is not among the cells")
        key = (entry["cell"], entry["corner"])
        if key in found:
            raise ConfigError(f"{place}: {entry['cell']} at {entry['corner']} is named twice")
        found[key] = entry
    return found


def read_limits(path):
    """The [limits] bounds that palsub uses, from signoff's locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"limits: file {path} does not exist")
    try:
        table = tomllib.loads(path.read_text()).get("limits", {})
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    found = {}
    for key in LIMITS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"{path}: limits.{key} is {value!r}, a positive number is needed")
        found[key] = float(value)
    return found


def workers_of(most=None):
    """Parallel ngspice runs: one per core that this process may use, and at most the configured count.

    The affinity mask counts and not the machine's cores, so that a run under taskset -c 0,1 runs two."""
    usable = len(os.sched_getaffinity(0))
    return max(1, usable if most is None else min(most, usable))


def check_table(table, schema, where, required=True):
    for key in table:
        if key not in schema:
            raise ConfigError(f"{where}.{key}: unknown key")
    for key, kind in schema.items():
        if key not in table:
            if required:
                raise ConfigError(f"{where}.{key}: missing")
            continue
        if isinstance(table[key], bool) or not isinstance(table[key], kind):
            raise ConfigError(f"{where}.{key}: wrong type {type(table[key]).__name__}")


def load(path):
    """Read a configuration; any fault raises ConfigError or KitError naming the key or file."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration file does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None

    for key in data:
        if key not in SCHEMA:
            raise ConfigError(f"{key}: unknown key")
    for key, (kind, required) in SCHEMA.items():
        if key not in data:
            if required:
                raise ConfigError(f"{key}: missing")
        elif not isinstance(data[key], kind):
            raise ConfigError(f"{key}: wrong type {type(data[key]).__name__}")

    check_table(data["kit"], KIT, "kit")
    check_table(data["montecarlo"], MONTECARLO, "montecarlo")
    check_table(data["checks"], CHECKS, "checks")
    check_table(data["margin"], MARGIN, "margin")
    check_table(data["levels"], LEVELS, "levels")
    check_table(data.get("grid", {}), GRID, "grid", required=False)
    for key in ("deck_instances", "deck_memory_mb", "deck_slews"):
        if data.get("grid", {}).get(key, 1) < 1:
            raise ConfigError(f"grid.{key}: must be at least 1")
    check_table(data.get("jobs", {}), JOBS, "jobs", required=False)
    if data.get("jobs", {}).get("workers", 1) < 1:
        raise ConfigError("jobs.workers: must be at least 1")

    corners, unseen = [], []
    for number, corner in enumerate(data["corner"]):
        where = f"corner[{number}]"
        check_table(corner, CORNER, where, required=False)
        for key in ("process", "temp"):
            if key not in corner:
                raise ConfigError(f"{where}.{key}: missing")
        if corner["process"] not in kit.SECTIONS:
            raise ConfigError(f"{where}.process: unknown process {corner['process']}")
        if ("vdd" in corner) == ("k" in corner):
            raise ConfigError(f"{where}: give either vdd or k")
        if "unseen_k" in corner and "k" not in corner:
            raise ConfigError(f"{where}.unseen_k: needs the simulated supplies of k")
        # Separate lists of the quantile check at this corner, all that the quantile seeds make unless given
        lists = {"lists": corner["lists"]} if "lists" in corner else {}
        if lists and corner["lists"] < 1:
            raise ConfigError(f"{where}.lists: must be at least 1")
        if "vdd" in corner:
            if corner["vdd"] <= 0:
                raise ConfigError(f"{where}.vdd: must be positive")
            corners.append({"process": corner["process"], "temp": corner["temp"], "vdd": float(corner["vdd"]),
                            **lists})
            continue
        if not corner["k"]:
            raise ConfigError(f"{where}.k: no supply point given")
        for key in ("k", "unseen_k"):
            for k in corner.get(key, []):
                if isinstance(k, bool) or not isinstance(k, (int, float)) or k <= 0:
                    raise ConfigError(f"{where}.{key}: {k!r} is not a positive number")
        corners += [{"process": corner["process"], "temp": corner["temp"], "k": float(k), **lists}
                    for k in corner["k"]]
        # Supplies that no deck simulates, written by supply interpolation from the others
        unseen += [{"process": corner["process"], "temp": corner["temp"], "k": float(k)}
                   for k in corner.get("unseen_k", [])]
    if not corners:
        raise ConfigError("corner: no corner given")

    montecarlo = data["montecarlo"]
    seeds, extra = montecarlo["seeds"], montecarlo["extra_seeds"]
    for key, values in (("seeds", seeds), ("extra_seeds", extra)):
        if (key == "seeds" and not values) or any(isinstance(s, bool) or not isinstance(s, int) or s < 1
                                                  for s in values):
            raise ConfigError(f"montecarlo.{key}: a list of positive integers is needed")
    checks = data["checks"]
    separate = checks["quantile_seeds"]
    if not separate or any(isinstance(s, bool) or not isinstance(s, int) or s < 1 for s in separate):
        raise ConfigError("checks.quantile_seeds: a list of positive integers is needed")
    latch = data["margin"]
    everything = seeds + extra + separate + [montecarlo["pilot_seed"], latch["seed"], latch["check_seed"]]
    if len(set(everything)) != len(everything):
        raise ConfigError("montecarlo.seeds: seeds repeat among the seed lists, the extra lists, the quantile "
                          "lists, the pilot and the latch margin")
    for key in ("instances", "pilot_instances", "window_doublings", "transients_per_deck", "bootstrap_draws"):
        if montecarlo[key] < 1:
            raise ConfigError(f"montecarlo.{key}: must be at least 1")
    if montecarlo["lattice_rounds"] < 0:
        raise ConfigError("montecarlo.lattice_rounds: must not be negative")
    if latch["instances"] < 3 or latch["steps"] < 1 or not 0 < latch["bracket_share"] <= 1:
        raise ConfigError("margin: at least three instances and one step, and a bracket share in (0, 1], are needed")
    for key in ("list_samples", "bootstrap_draws", "most_lists", "most_fit_samples"):
        if checks[key] < 1:
            raise ConfigError(f"checks.{key}: must be at least 1")
    # A separate list is whole decks of the seed lists' size
    if checks["list_samples"] % montecarlo["instances"] or \
            (len(separate) * montecarlo["instances"]) % checks["list_samples"]:
        raise ConfigError(f"checks.list_samples: {checks['list_samples']} samples a list must be whole decks of "
                          f"{montecarlo['instances']} instances, and the quantile seeds whole lists")
    whole = len(separate) * montecarlo["instances"] // checks["list_samples"]
    for corner in corners:
        if corner.get("lists", 0) > whole:
            raise ConfigError(f"corner {corner['process']} {corner.get('vdd', corner.get('k'))}: {corner['lists']} "
                              f"separate lists asked for, and checks.quantile_seeds make {whole}")
    levels = data["levels"]["n"]
    if not levels or any(isinstance(n, bool) or not isinstance(n, (int, float)) or n <= 0 for n in levels):
        raise ConfigError("levels.n: a list of positive yield levels is needed")

    # Cells left out of some or all libraries of a corner, and cells with no Monte Carlo run at a corner
    libraries = ["nominal"] + [level_name(n, early) for n in levels for early in (False, True)]
    leave_out = cell_entries(data.get("leave_out", []), LEAVE_OUT, "leave_out", data["cells"], ("libraries",))
    for number, entry in enumerate(leave_out.values()):
        named = entry.get("libraries", libraries)
        unknown = [name for name in named if name not in libraries]
        if not named or unknown:
            raise ConfigError(f"leave_out[{number}].libraries: {unknown or 'none'} not among {libraries}")
    unsampled = cell_entries(data.get("unsampled", []), UNSAMPLED, "unsampled", data["cells"])
    both = sorted(set(leave_out) & set(unsampled))
    if both:
        raise ConfigError(f"unsampled: {both[0][0]} at {both[0][1]} is also left out, which already says what "
                          f"it lacks")

    found = kit.open_kit(data["kit"])
    for name in data["cells"]:
        if not isinstance(name, str):
            raise ConfigError(f"cells: {name!r} is not a cell name")
    cells = [found.cell(name) for name in data["cells"]]
    if not cells:
        raise ConfigError("cells: no cell given")

    # The limits file is named relative to the project's root, as signoff names it
    limits = read_limits(ROOT / data["limits"])

    return {
        "name": data["name"],
        "path": str(path),
        "limits": limits,
        "kit": found,
        "cells": cells,
        "corners": corners,
        "unseen": unseen,
        "montecarlo": montecarlo,
        "checks": checks,
        "margin": latch,
        "leave_out": {key: {"reason": entry["reason"], "libraries": set(entry.get("libraries", libraries))}
                      for key, entry in leave_out.items()},
        "unsampled": {key: entry["reason"] for key, entry in unsampled.items()},
        "levels": [float(n) for n in levels],
        "grid": {"window_doublings": 6, "deck_instances": 16, "deck_memory_mb": 600, "deck_slews": 1,
                 **data.get("grid", {})},
        "workers": workers_of(data.get("jobs", {}).get("workers")),
    }
