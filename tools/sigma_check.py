"""Second simulation of sigma: our sigma/mean of one arc against signoff's mismatch run and a hand estimate."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

from palsub import kit, mismatch, provenance

# The arc at the lowest CI supply, and signoff's [[spec]] row that runs it with mismatch
CORNER = "tt_025C_0v60"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ARC = ("A", "X")
TABLE = "cell_rise"
ROW = "spec.inputiso1p_rise_spread"
FACTOR = 1.5


class SigmaError(Exception):
    pass


def ours(build):
    """sigma/mean of the fit at the table centre, from every seed list there."""
    path = Path(build) / "fit" / CORNER / f"{CELL}.json"
    if not path.is_file():
        raise SigmaError(f"{path}: missing; run the fit step first")
    fitted = json.loads(path.read_text())
    centre = tuple(fitted["centre"])
    arc = next((arc for arc in fitted["arcs"] if (arc["related_pin"], arc["pin"]) == ARC), None)
    if arc is None:
        raise SigmaError(f"{path}: no arc {ARC[0]}->{ARC[1]}")
    point = next((point for point in arc["points"] if (point["slew_index"], point["load_index"]) == centre), None)
    if point is None or TABLE not in point["tables"]:
        raise SigmaError(f"{path}: no {TABLE} fit at the centre {list(centre)}")
    entry = point["tables"][TABLE]
    return entry["sigma"] / entry["mean"], entry["samples"]


def signoffs(report):
    """signoff's sigma/mean from its report.json; a missing file or figure fails."""
    path = Path(report)
    if not path.is_file():
        raise SigmaError(f"{path}: missing; run signoff first")
    figures = json.loads(path.read_text()).get("figures", {})
    if ROW not in figures:
        raise SigmaError(f"{path}: no figure {ROW}")
    return float(figures[ROW])


def judge(value, other):
    ratio = value / other
    return ratio, 1 / FACTOR <= ratio <= FACTOR


def check(build, report, kit_section):
    value, samples = ours(build)
    found = kit.open_kit(kit_section)
    estimate = mismatch.hand_estimate(found.netlist, found.models)
    others = {"signoff's mismatch run": signoffs(report), "hand estimate": estimate["sigma_over_mean"]}
    rows = [(name, other, *judge(value, other)) for name, other in others.items()]
    return {"ours": value, "samples": samples, "rows": rows, "estimate": estimate}


def text(found, run):
    lines = ["# Second simulation of sigma", "",
             f"From the {run}. sigma/mean of {CELL} {ARC[0]} to {ARC[1]} {TABLE} at the table centre of {CORNER} "
             f"is {found['ours']:.4f} from {found['samples']} samples. Each other figure must lie within a factor "
             f"of {FACTOR} of it.", "",
             "| figure | sigma/mean | ours over it | within |", "|---|---|---|---|"]
    for name, other, ratio, within in found["rows"]:
        lines.append(f"| {name} | {other:.4f} | {ratio:.3f} | {'yes' if within else 'no'} |")
    estimate = found["estimate"]
    lines += ["", f"The hand estimate takes n = {estimate['slope']} and kT/q = {1000 * estimate['thermal_voltage']:.2f} mV, "
              "equal shares of the delay for the two stages, and sigma_vth as the kit's matching coefficient over "
              f"sqrt(W L). The kit's own delvto expression scales the draw of nfet_01v8 by its corner geometry "
              f"factor, and with it the estimate would be {estimate['kit_sigma_over_mean']:.4f}. That figure is "
              "printed only."]
    return "\n".join(lines) + "\n"


def main(build, report, config):
    section = tomllib.loads(Path(config).read_text())["kit"]
    try:
        found = check(build, report, section)
        run = provenance.text(build)
    except (SigmaError, kit.KitError, mismatch.MismatchError, provenance.ProvenanceError) as error:
        print(f"sigma check: {error}", file=sys.stderr)
        return 1
    written = text(found, run)
    (Path(build) / "reports" / "sigma-check.md").write_text(written)
    print(written, end="")
    failed = [name for name, _, _, within in found["rows"] if not within]
    for name in failed:
        print(f"sigma check: sigma/mean {found['ours']:.4f} is not within a factor of {FACTOR} of the {name}",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="sigma/mean of one arc against signoff and a hand estimate")
    parser.add_argument("build")
    parser.add_argument("--report", default="build/signoff/ci/report.json")
    parser.add_argument("--config", default="configs/ci.toml")
    arguments = parser.parse_args()
    sys.exit(main(arguments.build, arguments.report, arguments.config))
