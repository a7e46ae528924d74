"""Leakage floor of the plain netlists, against the kit's layout extracted with its junction geometry."""

import collections
import csv
import io
import json
import re
import shutil
import subprocess
from pathlib import Path

from . import characterise, latch, spice

# A state whose power-pin current is more than this share floor is marked, because its spread is the
# models' and not the cell's
MARK_SHARE = 0.5

# Magic extracts devices and their diffusion area and perimeter only. Parasitic capacitance and
# resistance do not change an operating point, and leaving them out keeps the netlist plain otherwise.
MAGIC_SCRIPT = """path search "+{layout}"
load {cell}
select top cell
extract path {folder}
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice -p {folder} -o {output}
quit -noprompt
"""

DEVICE = re.compile(r"^[xX]\S*\s+(.*)$")
VALUE = re.compile(r"^([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
JUNCTION = ("ad", "as", "pd", "ps")
COLUMNS = ("corner", "cell", "state", "pin", "plain_A", "geometry_A", "floor_share", "state_share", "marked")


class JunctionError(Exception):
    pass


def subckt(text, name):
    """Port list and device lines of one subcircuit, continuation lines joined."""
    lines, ports, inside = [], None, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    devices = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
        elif inside and fields[0].lower() == ".ends":
            return ports, devices
        elif inside and DEVICE.match(line):
            devices.append(line)
    raise JunctionError(f"no whole .subckt {name} in the netlist")


def parameters(line):
    """Model and name=value parameters of one device line, lengths in um."""
    fields = line.split()
    model = next((field for field in fields[1:] if "=" not in field and field.startswith("sky130_fd_pr__")), None)
    if model is None:
        raise JunctionError(f"device line without a kit model: {line}")
    found = {}
    for field in fields:
        if "=" not in field:
            continue
        key, value = field.split("=", 1)
        match = VALUE.match(value)
        if not match or match.group(2).lower() not in SCALE:
            raise JunctionError(f"device parameter {field} is not a number: {line}")
        found[key.lower()] = float(match.group(1)) * SCALE[match.group(2).lower()]
    return model, found


def devices_of(lines):
    """Multiset of (model, w, l) in nm, from lengths in um as the models' scale of 1e-6 reads them."""
    found = collections.Counter()
    for line in lines:
        model, values = parameters(line)
        if "w" not in values or "l" not in values:
            raise JunctionError(f"device without w or l: {line}")
        found[(model, round(values["w"] * 1e3), round(values["l"] * 1e3))] += 1
    return found


def extract(cell, kit, folder):
    """The cell's netlist with junction geometry, from Magic's extraction of the kit's layout.

    The subcircuit keeps the plain netlist's port order, and its devices must be the plain netlist's
    by model, width and length, or the second simulation would not be of the same cell."""
    if shutil.which("magic") is None:
        raise JunctionError("magic is not on PATH")
    # Magic runs inside the folder, so every path it is given must be absolute
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    output = folder / f"{cell.full}.extracted.spice"
    script = MAGIC_SCRIPT.format(layout=kit.layout, cell=cell.full, folder=folder, output=output)
    (folder / "extract.tcl").write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "extract.tcl"],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise JunctionError(f"{cell.full}: magic exited with {done.returncode} and no netlist, see {folder}/magic.log")

    ports, devices = subckt(output.read_text(), cell.full)
    if sorted(ports) != sorted(cell.ports):
        raise JunctionError(f"{cell.full}: extracted ports {ports} differ from the netlist's {cell.ports}")
    # Plain netlist lengths carry their own suffix (420000u), the extracted ones are bare um
    plain, extracted = devices_of(subckt(Path(kit.netlist).read_text(), cell.full)[1]), devices_of(devices)
    if plain != extracted:
        raise JunctionError(f"{cell.full}: extracted devices {dict(extracted)} differ from the netlist's "
                            f"{dict(plain)}")
    for line in devices:
        lacking = [key for key in JUNCTION if key not in parameters(line)[1]]
        if lacking:
            raise JunctionError(f"{cell.full}: extracted device without {', '.join(lacking)}: {line}")

    netlist = folder / f"{cell.full}.spice"
    netlist.write_text(f"* {cell.full} extracted by Magic from the kit's layout, ports in the plain order\n"
                       f".subckt {cell.full} {' '.join(cell.ports)}\n" + "\n".join(devices) + "\n.ends\n")
    return netlist


def jobs(cell, corner, netlist):
    """Leakage decks of the cell on the extracted netlist, as the nominal step runs them."""
    if cell.latch:
        return [spice.Job(f"junction_{corner.name}_{cell.name}_{stored}",
                          latch.leakage_deck(cell, corner, stored, str(netlist))) for stored in (0, 1)]
    return [spice.Job(f"junction_{corner.name}_{cell.name}", characterise.leakage_deck(cell, corner,
                                                                                        netlist=str(netlist)))]


def read(cell, corner, results):
    if cell.latch:
        return latch.read_leakage(results, cell, corner.vdd)
    return characterise.read_leakage(results[0], cell, corner.vdd)


def share(plain, geometry):
    """Share of the plain current that the junction geometry removes, or None where the plain current is zero."""
    return (plain - geometry) / plain if plain else None


def compare(nominal, geometry, cell):
    """Per state, both currents and the floor share of each power pin and of the state's total.

    The currents are those measured at the settled gmin, before the resolution's rounding to zero, because
    with geometry many lie below it. A state that the second simulation missed has no geometry figures."""
    found = {state["when"]: state for state in geometry}
    rows = []
    for state in nominal["leakage"]:
        when = state["when"]
        pins = {}
        for pin in cell.power_pins:
            plain = state["measured"][pin]
            extracted = found[when]["measured"][pin] if when in found else None
            pins[pin] = {"plain": plain, "geometry": extracted,
                         "share": None if extracted is None else share(plain, extracted)}
        total = None
        if when in found:
            total = share(sum(pin["plain"] for pin in pins.values()), sum(pin["geometry"] for pin in pins.values()))
        rows.append({"when": when, "pins": pins, "share": total, "measured": when in found,
                     "marked": total is not None and total > MARK_SHARE})
    return rows


def figure(value, digits):
    """A current or share as the report prints it; adding zero turns the -0.0 of an idle source into 0."""
    return "n/a" if value is None else f"{value + 0.0:.{digits}g}"


def table(compared):
    """CSV rows of every state and power pin, keyed by (corner, cell)."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for (corner, cell), rows in compared.items():
        for row in rows:
            for pin, entry in row["pins"].items():
                writer.writerow([corner, cell, row["when"], pin, figure(entry["plain"], 5),
                                 figure(entry["geometry"], 5), figure(entry["share"], 4), figure(row["share"], 4),
                                 "yes" if row["marked"] else "no"])
    return buffer.getvalue()


def report(compared, provenance):
    """Markdown of the floor share per state and power pin."""
    rows = [row for found in compared.values() for row in found]
    marked = sum(row["marked"] for row in rows)
    unmeasured = sum(not row["measured"] for row in rows)
    lines = ["# Leakage floor of the plain netlists", "",
             "The kit's plain netlists give no diffusion area or perimeter, so the device models fall back to "
             "a fixed junction saturation current. Each state was simulated a second time on the kit's layout "
             "extracted by Magic, which gives every diffusion its geometry. The floor share is the part of the "
             "plain netlist's current that the geometry removes. The libraries carry the plain figure, because "
             "signoff simulates the plain netlist.", "",
             f"{provenance}.", "",
             f"{marked} of {len(rows)} states are more than {MARK_SHARE:.0%} floor over their power pins and are "
             "marked below. Their Monte Carlo spread is that of the models' fallback, not of the cell."]
    if unmeasured:
        lines += ["", f"{unmeasured} of the {len(rows)} states have no second simulation, because it missed them. "
                      "Their misses are in misses-junction.txt and their rows read n/a."]
    lines.append("")
    for (corner, cell), found in compared.items():
        lines += [f"## {cell} at {corner}", "",
                  "| state | pin | plain (A) | with geometry (A) | floor share | state share | marked |",
                  "|---|---|---|---|---|---|---|"]
        for row in found:
            for pin, entry in row["pins"].items():
                lines.append(f"| {row['when']} | {pin} | {figure(entry['plain'], 4)} | {figure(entry['geometry'], 4)} "
                             f"| {figure(entry['share'], 3)} | {figure(row['share'], 3)} | "
                             f"{'yes' if row['marked'] else 'no'} |")
        lines.append("")
    return "\n".join(lines)


def write(build, compared, provenance):
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "leakage-floor.md").write_text(report(compared, provenance))
    (reports / "leakage-floor.csv").write_text(table(compared))
    serial = {f"{corner}/{cell}": rows for (corner, cell), rows in compared.items()}
    (Path(build) / "junction" / "floor.json").write_text(json.dumps(serial, indent=1) + "\n")
