"""Probes of the second plan review, cases 1 and 5, on the CI build; writes reports/review-2-probes.md."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from palsub import characterise, config, kit, lognormal, montecarlo, provenance, spice

LEVEL = 3.0
SEED = 1001
INSTANCES = 25
CORNER = "tt_025C_0v60"
CELL = "lpflow_inputiso1p_1"


def level_max_capacitance(build, cell):
    """max_capacitance of the output in the n = 3 library and in the nominal one."""
    found = []
    for level in ("n3", "nominal"):
        text = (build / "lib" / CORNER / f"palsub_lpflow__{CORNER}__{level}.lib").read_text()
        group = text[text.index(f'cell ("{cell}")'):]
        found.append(float(group[group.index("max_capacitance :") + 17:].split(";")[0]))
    return found


def slew_overrun(build):
    """Case 5: n = 3 output slews of the full load range against the last slew index, per cell and table."""
    rows = []
    for path in sorted((build / "nominal" / CORNER).glob("*.json")):
        nominal = json.loads(path.read_text())
        fitted = json.loads((build / "fit" / CORNER / path.name).read_text())
        last = nominal["index"]["slew"][-1]
        ratios = {(arc["related_pin"], name): entry["ratio"][f"{LEVEL:g}"]
                  for arc in fitted["arcs"] for name, entry in arc["tables"].items()}
        for arc in nominal["arcs"]:
            for name in ("rise_transition", "fall_transition"):
                largest = max(max(row) for row in arc["tables"][name]) * ratios[(arc["related_pin"], name)]
                rows.append((nominal["cell"], arc["related_pin"], name, largest, last))
    return rows


def ratio_at(setup, build, point):
    """Case 1: n = 3 ratio of each table of one arc at one grid point, from one sample deck."""
    cell = setup["kit"].cell(CELL)
    nominal = json.loads((build / "nominal" / CORNER / f"{cell.full}.json").read_text())
    conventions = json.loads((build / "conventions.json").read_text())
    point_data = json.loads((build / "thresholds.json").read_text())
    supply = next(entry for entry in point_data["supplies"] if entry["corner"] == CORNER)
    corner = characterise.Corner(CORNER, supply["process"], supply["temp"], supply["vdd"],
                                 str(setup["kit"].models), str(setup["kit"].netlist),
                                 kit.SECTIONS[supply["process"]][1])
    arc = characterise.prepare_arcs(cell)[0]
    entry = next(item for item in nominal["arcs"] if item["related_pin"] == arc["related_pin"])
    i, j = point
    window = entry["settle"][i][j] * 1e-9 * math.exp(montecarlo.WINDOW_SIGMAS * montecarlo.PILOT_SIGMA_LN)
    plan = [(f"arc_{arc['related_pin']}", arc, nominal["index"]["slew"][i], window)]
    load = nominal["index"]["load"][j]
    deck = montecarlo.sample_deck(cell, corner, SEED, [load] * INSTANCES, plan, conventions)
    result = spice.run(spice.Job(f"probe_{i}_{j}", deck), build / "runs")
    if result.errors:
        raise spice.SpiceError(f"{result.folder}: {result.errors[:2]}")
    found, short, reasons = montecarlo.read_sample(result, cell, corner, plan, INSTANCES, conventions)
    if short or reasons:
        raise spice.SpiceError(f"{result.folder}: window short or failed instances {reasons[:3]}")
    ratios = {}
    for name, values in found["arcs"][f"{arc['related_pin']}->{cell.output}"].items():
        fitted = lognormal.fit(np.asarray(values), LEVEL)
        ratios[name] = fitted["upper"] / entry["tables"][name][i][j]
    return arc["related_pin"], ratios, nominal["index"]["slew"][i], load


def main(build="build"):
    build = Path(build)
    setup = config.load("configs/ci.toml")
    # The probes run sample decks of their own, so the tree that runs them must be the build's
    revision = provenance.clean_revision(build)
    if provenance.revision() != revision:
        raise provenance.ProvenanceError(f"the work tree is at {provenance.revision()}, the build at {revision}")
    lines = ["# Probes of the second plan review", "",
             f"Written by `python tools/review_probes.py` on the build of `configs/ci.toml`, revision {revision}. "
             f"Each figure below comes from that build or from one sample deck of {INSTANCES} instances "
             f"(seed {SEED}) run by this script.", "",
             "## Case 5: n = 3 output slews against the slew index", "",
             f"At {CORNER} the largest n = 3 output slew of each table is the largest nominal slew times the "
             "fitted ratio, and OpenSTA extrapolates wherever it passes the last slew index.", "",
             "| cell | related pin | table | largest n = 3 slew (ns) | last slew index (ns) | over |",
             "|---|---|---|---|---|---|"]
    for cell, pin, name, largest, last in slew_overrun(build):
        lines.append(f"| {cell} | {pin} | {name} | {largest:.1f} | {last:.1f} | {largest / last:.2f} |")
    lines += ["", "The n = 3 library therefore lowers each output's max_capacitance to the load where its own "
              "slews reach the last slew index.", "",
              "| cell | max_capacitance n = 3 (pF) | max_capacitance nominal (pF) |", "|---|---|---|"]
    for path in sorted((build / "nominal" / CORNER).glob("*.json")):
        cell = path.stem
        level, nominal = level_max_capacitance(build, cell)
        lines.append(f"| {cell} | {level:.5f} | {nominal:.5f} |")

    nominal = json.loads((build / "nominal" / CORNER / f"{kit.PREFIX}{CELL}.json").read_text())
    centre = montecarlo.centre_of(nominal)
    corner_point = (len(nominal["index"]["slew"]) - 1, 0)
    lines += ["", "## Case 1: the quantile ratio away from the centre", "",
              f"The n = 3 ratio of {CELL} at {CORNER} at the centre point and at the largest slew with the "
              "smallest load, an off-diagonal corner that the plan's three points never reach. "
              "The written n = 3 library scales that corner by the centre ratio.", "",
              "| point | slew (ns) | load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |",
              "|---|---|---|---|---|---|---|"]
    for label, point in (("centre", centre), ("largest slew, smallest load", corner_point)):
        pin, ratios, slew, load = ratio_at(setup, build, point)
        lines.append(f"| {label} {list(point)} | {slew:.1f} | {load:.5f} | " +
                     " | ".join(f"{ratios[name]:.2f}" for name in
                                ("cell_rise", "cell_fall", "rise_transition", "fall_transition")) + " |")
    lines += ["", f"Both rows are arc {pin} to X."]
    Path("reports").mkdir(exist_ok=True)
    Path("reports/review-2-probes.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except provenance.ProvenanceError as error:
        sys.exit(f"review_probes: {error}")
