"""Kit median report from signoff's run of signoff/kit-median.toml; writes reports/kit-median.md."""

import csv
import json
import statistics
import sys
from collections import defaultdict
from pathlib import Path

import budgets
import compare_tables
from palsub import provenance

CORNER = "ss_n40C_1v28"
BOUND = 25.0
CI_CELLS = ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso1p_1",
            "sky130_fd_sc_hd__lpflow_inputisolatch_1")

# The nominal step of this configuration with all points of an arc in one deck, measured at revision f842ad4
# on an idle machine with 8 workers
BEFORE = {"revision": "f842ad4", "wall": 1368, "seconds": 6433, "decks": 78, "busy": 0.59, "longest": 415,
          "longest_deck": "the grid of clkinvkapwr_8 A", "peak_mb": 2400, "peak_deck": "the same deck"}


def medians(rows):
    """Median error in percent per cell, for all entries and for delay and slew tables apart."""
    groups = defaultdict(list)
    for row in rows:
        error = abs(float(row["own_ps"]) - float(row["kit_ps"])) / abs(float(row["kit_ps"])) * 100
        kind = "delay" if row["table"].startswith("cell_") else "slew"
        for key in ((row["cell"], "all"), (row["cell"], kind), ("all", "all"), ("all", kind)):
            groups[key].append(error)
    return {key: (statistics.median(values), len(values)) for key, values in groups.items()}


def faster(rows):
    return sum(float(row["own_ps"]) < float(row["kit_ps"]) for row in rows)


def nominal_lines(build, workers, before):
    """The nominal step of the run beside the one-deck layout, and its tables against an earlier build."""
    found = budgets.nominal_figures(build, workers)
    lines = ["## Nominal step", "",
             "Each nominal deck now holds the points of one slew and the latch shares the pool, where before "
             "every point of an arc was one instance of one deck. Both ran on this machine's 8 cores.", "",
             f"| figure | one deck an arc, revision {BEFORE['revision']} | one deck a slew, this run |",
             "|---|---|---|",
             f"| nominal step wall time | {BEFORE['wall']:,} s | {found['wall']:,.0f} s |",
             f"| deck seconds | {BEFORE['seconds']:,} s in {BEFORE['decks']} decks | {found['seconds']:,.0f} s in "
             f"{found['decks']} decks |",
             f"| worker use | {100 * BEFORE['busy']:.0f}% | {100 * found['busy']:.0f}% |",
             f"| longest deck | {BEFORE['longest']} s, {BEFORE['longest_deck']} | {found['longest']:.0f} s, "
             f"{found['longest_deck']} |",
             f"| peak memory of one deck | {BEFORE['peak_mb']:,} MB, {BEFORE['peak_deck']} | "
             f"{found['peak_mb']:.0f} MB, {found['peak_deck']} |"]
    if before:
        revision = provenance.clean_revision(Path(before).parent)
        lines += ["", f"Every delay and slew entry at a point that both builds hold is compared with the nominal "
                  f"tables of the one-deck build of revision {revision} in `{before}` (`tools/compare_tables.py`).",
                  "",
                  compare_tables.text(compare_tables.compare(before, Path(build) / "nominal")).rstrip()]
    return lines


def main(signoff_folder="build/signoff/kit-median", build="build-kit-median", before=None):
    # The report names the build's one revision, so neither the build nor this tree may hold changes
    run_revision = provenance.clean_revision(build)
    if provenance.revision().endswith("-dirty"):
        raise provenance.ProvenanceError("the work tree holds uncommitted changes; commit before writing a report")
    folder = Path(signoff_folder)
    report = json.loads((folder / "report.json").read_text())
    figure = report["figures"][f"kit_median_error_{CORNER}_plain_pct"]
    rows = list(csv.DictReader((folder / "models" / f"reference.{CORNER}.csv").open()))
    found = medians(rows)
    if abs(found[("all", "all")][0] - figure) > 0.05:
        raise SystemExit(f"median of the rows {found[('all', 'all')][0]:.2f}% differs from signoff's {figure:.2f}%")
    statuses = {name: check["status"] for name, check in report["checks"].items()}
    left_out = Path(build, "reports", "left_out.txt").read_text().strip()

    lines = ["# Kit median at ss_n40C_1v28", "",
             "signoff's reference check compares every entry of our nominal delay and slew tables at "
             "ss_n40C_1v28 with the kit's own table at the same slew and load. The error of an entry is "
             "|ours - kit| / kit, and the median over the corner must be at most 25% for plain netlists. "
             "The kit's tables come from extracted layouts, so this figure decides whether plain netlists can "
             "meet the first acceptance check.", "",
             "## The run", "",
             "`configs/kit-median.toml` holds all six cells at ss, -40 C and 1.28 V, with the CI settings "
             "otherwise, and `signoff/kit-median.toml` judges its nominal library. Neither is part of CI. "
             f"The run was made with the code of revision {run_revision}, and this report was written from "
             "its output by `python tools/kit_median_report.py`.", "",
             "```",
             f"PYTHONPATH=. .venv/bin/python -m palsub run configs/kit-median.toml --build {build}",
             "signoff run signoff/kit-median.toml",
             f"PYTHONPATH=.:tools .venv/bin/python tools/kit_median_report.py build/signoff/kit-median {build}"
             + (f" {before}" if before else ""),
             "```", "",
             "## Result", "",
             f"signoff reports a median of {figure:.2f}% over {len(rows)} entries of the six cells, so the "
             f"bound of {BOUND:g}% is {'met' if figure <= BOUND else 'missed'}. Our tables are faster than the "
             f"kit's in {faster(rows)} of the {len(rows)} entries.", "",
             "| cell | entries | median | delay median | slew median |", "|---|---|---|---|---|"]
    cells = sorted({row["cell"] for row in rows})
    for cell in cells + ["all"]:
        total, count = found[(cell, "all")]
        delay = found.get((cell, "delay"), (float("nan"), 0))[0]
        slew = found.get((cell, "slew"), (float("nan"), 0))[0]
        lines.append(f"| {cell} | {count} | {total:.1f}% | {delay:.1f}% | {slew:.1f}% |")
    ci_rows = [row for row in rows if row["cell"] in CI_CELLS]
    ci_median = medians(ci_rows)[("all", "all")][0]
    lines += ["", f"The cells of the CI sample give {ci_median:.1f}% over {len(ci_rows)} of these entries, "
              f"{'within' if ci_median <= BOUND else 'over'} the bound. "
              "Delay means the cell_rise and cell_fall tables and slew the two transition tables. The "
              "per-cell figures are computed from signoff's `models/reference.ss_n40C_1v28.csv`, and the "
              "median of all rows agrees with signoff's figure.", "",
              "## Other checks of the run", "",
              "| check | status |", "|---|---|"]
    lines += [f"| {name} | {status} |" for name, status in statuses.items()]
    lines += ["", "Cells left out of the libraries of this run, as the liberty step listed them:", "", "```",
              left_out or "none", "```", ""]
    lines += nominal_lines(build, provenance.read(build).get("workers", 8), before)
    Path("reports/kit-median.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except provenance.ProvenanceError as error:
        sys.exit(f"kit_median_report: {error}")
