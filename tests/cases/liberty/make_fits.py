"""Writes the synthetic fit files of tests/cases/liberty/fit from the nominal files beside them.

Run from the project root: python tests/cases/liberty/make_fits.py. Every number is made up. Each
lattice point gets a log-normal whose geometric mean is the nominal entry and whose sigma_ln varies
across the lattice, so that no two lattice values of a table are equal."""

import json
import math
import sys
from pathlib import Path

FOLDER = Path(__file__).parent
sys.path.insert(0, str(FOLDER.parents[2]))

from palsub import lattice  # noqa: E402

LEVEL = 3.0
NOTE = ("Synthetic test input for tests/test_liberty.py, written by tests/cases/liberty/make_fits.py. "
        "Every number is made up and comes from no simulation.")

# sigma_ln at the first lattice point of each table
ARCS = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": {
        "A": {"cell_rise": 0.30, "cell_fall": 0.16, "rise_transition": 0.25, "fall_transition": 0.14},
        "SLEEP": {"cell_rise": 0.28, "cell_fall": 0.15, "rise_transition": 0.24, "fall_transition": 0.13},
    },
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2": {
        "A": {"cell_rise": 0.27, "cell_fall": 0.17, "rise_transition": 0.22, "fall_transition": 0.15},
    },
}

# sigma_ln of the leakage per supply pin; a pin that draws nothing stays zero
LEAKAGE = {"VPWR": 0.5, "KAPWR": 0.5, "VPB": 0.1}


def entry(nominal, sigma_ln):
    """Fit fields of a log-normal with geometric mean at the nominal value."""
    if nominal == 0:
        return {"nominal": 0.0, "samples": 50, "functional_yield": 1.0, "mean": 0.0, "sigma": 0.0, "mu_ln": None,
                "sigma_ln": 0.0, "mu_g": 0.0, "sigma_g": 1.0, "upper": {"3": 0.0}, "early": {"3": 0.0},
                "ratio": {"3": 1.0}, "early_ratio": {"3": 1.0}}
    mean = nominal * math.exp(sigma_ln**2 / 2)
    upper = nominal * math.exp(LEVEL * sigma_ln)
    early = nominal * math.exp(-LEVEL * sigma_ln)
    return {"nominal": nominal, "samples": 50, "functional_yield": 1.0, "mean": mean,
            "sigma": mean * math.sqrt(math.exp(sigma_ln**2) - 1), "mu_ln": math.log(nominal), "sigma_ln": sigma_ln,
            "mu_g": nominal, "sigma_g": math.exp(sigma_ln), "upper": {"3": upper}, "early": {"3": early},
            "ratio": {"3": upper / nominal}, "early_ratio": {"3": early / nominal}}


def arc_fit(arc, index, spreads):
    lines = lattice.lattice_of(index)
    checks = lattice.check_points(index)

    def sigma_at(table, i, j):
        a, b = i / (len(index["slew"]) - 1), j / (len(index["load"]) - 1)
        return spreads[table] * (1 + 0.24 * a + 0.12 * b + 0.06 * a * b)

    points = []
    for i, j in lattice.lattice_points(lines) + checks:
        points.append({"slew_index": i, "load_index": j, "role": "check" if (i, j) in checks else "lattice",
                       "seeds": [1001], "tables": {table: entry(rows[i][j], sigma_at(table, i, j))
                                                   for table, rows in arc["tables"].items()}})

    # Check records that pass, with the written entry from the lattice and a fit 1% above it
    records = []
    by_point = {(point["slew_index"], point["load_index"]): point for point in points}
    for table, rows in arc["tables"].items():
        for kind in ("upper", "early"):
            ratios = {point: math.log(by_point[point]["tables"][table][kind]["3"] / rows[point[0]][point[1]])
                      for point in lattice.lattice_points(lines)}
            for check in checks:
                nominal = rows[check[0]][check[1]]
                written = nominal * math.exp(lattice.surface_at(index, lines, ratios, check))
                fitted = written * 1.01
                records.append({"point": list(check), "table": table, "level": LEVEL, "kind": kind, "samples": 50,
                                "lattice": lines, "nominal": nominal, "written": written, "fitted": fitted,
                                "difference": written / fitted - 1, "interval": [-0.03, 0.01], "bound": 0.05,
                                "verdict": "pass"})
    return {"related_pin": arc["related_pin"], "pin": arc["pin"], "lattice": lines, "paired": [1001],
            "points": points, "checks": records}


def cell_fit(nominal):
    spreads = ARCS[nominal["cell"]]
    leakage = [{"when": state["when"],
                "pins": {pin: entry(current, LEAKAGE[pin] if current else 0.0)
                         for pin, current in state["current"].items() if pin in LEAKAGE}}
               for state in nominal["leakage"]]
    return {"note": NOTE, "cell": nominal["cell"], "corner": nominal["corner"], "samples": 50, "instances": 50,
            "seeds": [1001], "centre": [3, 3],
            "arcs": [arc_fit(arc, nominal["index"], spreads[arc["related_pin"]]) for arc in nominal["arcs"]],
            "leakage": leakage, "misses": []}


if __name__ == "__main__":
    for path in sorted((FOLDER / "nominal").glob("*.json")):
        fitted = cell_fit(json.loads(path.read_text()))
        (FOLDER / "fit" / path.name).write_text(json.dumps(fitted, indent=1) + "\n")
