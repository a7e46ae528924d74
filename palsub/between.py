"""Latch constraint tables read between their index points against direct transistor runs."""

import collections
import math
import re
from pathlib import Path

from . import characterise, constraint, spice

# Each boundary is bisected to 1 ns with a time step of 1.5 ns at most, so that the two stay within 2.5 ns
BISECTION_NS = 1.0
STEP_NS = 1.5

KINDS = {"setup_falling": "setup", "hold_falling": "hold", "min_pulse_width": "pulse"}

Table = collections.namedtuple("Table", "timing_type edge index_1 index_2 values")
Point = collections.namedtuple("Point", "table related constrained tags")


class BetweenError(Exception):
    pass


def geometric_middles(index):
    """The gate's points along one axis, the geometric middle of every index interval."""
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


def arithmetic_middles(index):
    """The build's own points along one axis, the arithmetic middle of every index interval."""
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def name_of(table):
    return f"{table.timing_type} {table.edge}_constraint"


# Tables

def tables_of_groups(groups):
    """The constraint tables of a latch's nominal data, one per timing group and edge."""
    found = []
    for group in groups:
        for edge in ("rise", "fall"):
            values = group.get(f"{edge}_constraint")
            if values is not None:
                found.append(Table(group["timing_type"], edge, list(group["index_1"]), group.get("index_2"), values))
    return found


def tables_of_library(path):
    """The constraint tables of every cell of a Liberty file, by cell name; a table that cannot be read
    whole is an error."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise BetweenError(f"{path}: missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise BetweenError(f"{path}: not Liberty, {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = str(timing["timing_type"]).strip('"')
                if timing_type not in KINDS:
                    continue
                for edge in ("rise", "fall"):
                    for group in timing.get_groups(f"{edge}_constraint"):
                        found.setdefault(name, []).append(table_of(group, timing_type, edge, f"{path} {name}"))
    return found


def table_of(group, timing_type, edge, what):
    try:
        index_1 = [float(value) for value in group.get_array("index_1")[0]]
        rows = [[float(value) for value in row] for row in group.get_array("values")]
        index_2 = [float(value) for value in group.get_array("index_2")[0]] if timing_type != "min_pulse_width" \
            else None
    except Exception as error:
        raise BetweenError(f"{what} {timing_type} {edge}_constraint: unreadable, {error}") from None
    if index_2 is None:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise BetweenError(f"{what} {timing_type} {edge}_constraint: {rows} does not fit its index")
        return Table(timing_type, edge, index_1, None, rows[0])
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise BetweenError(f"{what} {timing_type} {edge}_constraint: {rows} does not fit its index")
    return Table(timing_type, edge, index_1, index_2, rows)


def read(table, related, constrained=None):
    """The table at a related and a constrained transition, read as OpenSTA reads it."""
    if table.index_2 is None:
        return characterise.bilinear(table.index_1, [0.0, 1.0], [[value, value] for value in table.values],
                                     related, 0.0)
    return characterise.bilinear(table.index_1, table.index_2, table.values, related, constrained)


# Searches

def points(tables, middles):
    """Every point of every table between its index points in each axis, with the searches that give its
    boundary. A pulse table holds the longer of writing a 1 and a 0, so each of its points takes both."""
    found, searches = [], {}
    for table in tables:
        kind = KINDS[table.timing_type]
        for a, related in enumerate(middles(table.index_1)):
            if kind == "pulse":
                tags = []
                for edge in ("rise", "fall"):
                    tag = f"pulse_{edge}_{a}"
                    searches[tag] = constraint.Search("pulse", edge, related, None, tag)
                    tags.append(tag)
                found.append(Point(table, related, None, tags))
                continue
            for b, constrained in enumerate(middles(table.index_2)):
                tag = f"{kind}_{table.edge}_{a}_{b}"
                searches[tag] = constraint.Search(kind, table.edge, related, constrained, tag)
                found.append(Point(table, related, constrained, [tag]))
    return found, searches


def bisection_steps(window):
    """Steps that halve the widest range of a search, one and a half windows for setup and hold and two
    for a pulse, to within BISECTION_NS."""
    return math.ceil(math.log2(2 * window * 1e9 / BISECTION_NS))


def jobs(cell, corner, searches, window, load, conventions, label):
    """A deck per search. The fine time step makes these decks several times longer than the nominal
    ones, so they are spread over the workers and start ahead of the nominal decks that are ready with them."""
    return [(spice.Job(f"{label}_{corner.name}_{cell.name}_{tag}",
                       constraint.deck(cell, corner, [search], window, load, conventions, 1, 1,
                                       bisection_steps(window), largest_step=STEP_NS * 1e-9), weight=1.0), [search])
            for tag, search in searches.items()]


# The print step of a transient, which ngspice also takes as its largest time step
TRAN = re.compile(r"^tran (\S+) ", re.MULTILINE)


def boundaries(results, planned):
    """Per search tag the boundary in ns, the width of its last bisection interval and the deck's largest
    time step, or the reason it has none."""
    found = {}
    for result, (job, group) in zip(results, planned):
        if result.errors:
            raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
        steps = {float(step) * 1e9 for step in TRAN.findall(job.deck)}
        if len(steps) != 1:
            raise BetweenError(f"{job.name}: the deck's transients give time steps {sorted(steps)}, not one")
        step = steps.pop()
        for tag, entry in constraint.read(result, group, 1).items():
            if entry["reasons"]:
                found[tag] = {"reason": "; ".join(entry["reasons"])}
                continue
            low, high = (result.get(f"result_{name}_{tag}_0") for name in ("low", "high"))
            found[tag] = {"boundary": entry["boundaries"][0], "width": abs(high - low) * 1e9, "step": step}
    return found


# Verdicts

def judge(planned_points, found, limits):
    """A record per point: the table's read against the boundary, allowed the specification's bound at the
    boundary beyond the bisection's last interval and the largest time step. A point without a boundary
    is undecided, which fails like a miss."""
    records = []
    for point in planned_points:
        table = point.table
        record = {"table": name_of(table), "related": point.related, "constrained": point.constrained,
                  "read": read(table, point.related, point.constrained)}
        lacking = []
        for tag in point.tags:
            entry = found.get(tag)
            if entry is None:
                lacking.append(f"{tag}: not run")
            elif "boundary" not in entry:
                lacking.append(f"{tag}: {entry['reason']}")
        if lacking:
            records.append({**record, "verdict": "undecided", "reason": "; ".join(lacking)})
            continue
        # The longer pulse is the one the table holds
        boundary = max(found[tag]["boundary"] for tag in point.tags)
        resolution = max(found[tag]["width"] + found[tag]["step"] for tag in point.tags)
        allowed = characterise.arc_bound(boundary, limits) + resolution
        off = record["read"] - boundary
        verdict = "pass" if abs(off) <= allowed else "long" if off > 0 else "short"
        records.append({**record, "boundary": boundary, "off": off, "allowed": allowed, "verdict": verdict})
    return records


def missing(records):
    """Records that did not pass."""
    return [record for record in records if record["verdict"] != "pass"]


def share(record):
    """The error as a share of the boundary, or None at a boundary of zero."""
    return record["off"] / abs(record["boundary"]) if record.get("boundary") else None


def describe(record):
    """One line of a record that did not pass, in the table's own terms."""
    where = f"SLEEP_B {record['related']:.4g} ns" + \
        (f", D {record['constrained']:.4g} ns" if record["constrained"] is not None else "")
    if record["verdict"] == "undecided":
        return f"{record['table']} at {where}: no boundary, {record['reason']}"
    relative = share(record)
    percent = f", {100 * relative:+.1f}%" if relative is not None else ""
    return (f"{record['table']} at {where}: the table reads {record['read']:.4g} ns against a boundary of "
            f"{record['boundary']:.4g} ns, {abs(record['off']):.4g} ns {record['verdict']}{percent}, "
            f"{record['allowed']:.3g} ns allowed")


def planned_tables(index):
    """Tables of the nominal step's shape on one index, without values, to plan searches before the
    tables are known."""
    return [Table(timing_type, edge, index, None if timing_type == "min_pulse_width" else index, None)
            for timing_type in KINDS for edge in (("rise",) if timing_type == "min_pulse_width" else ("rise", "fall"))]


def verdicts(cell, corner, tables, window, load, conventions, limits, root, workers, middles=geometric_middles,
             label="between"):
    """The records of a latch's tables at a corner, each point between index points in both axes."""
    planned_points, searches = points(tables, middles)
    if not planned_points:
        return []
    planned = jobs(cell, corner, searches, window, load, conventions, label)
    results = spice.run_all([job for job, _ in planned], root, workers)
    return judge(planned_points, boundaries(results, planned), limits)


def report_text(rows, run):
    """The gate's report: every point of every judged table."""
    lines = ["# Latch constraints between index points", "",
             f"From the {run}. Every written setup, hold and pulse-width table of a nominal library is read "
             "bilinearly, as OpenSTA reads it, at the geometric middle of each index interval in both axes, and "
             f"set against the boundary that a deck bisects there to {BISECTION_NS:g} ns with a time step of "
             f"{STEP_NS:g} ns at most. A point passes when the two lie within 5% of the boundary or 2 ps, "
             "whichever is larger, beyond the bisection's last interval and the time step.", "",
             "| library | cell | table | SLEEP_B ns | D ns | table ns | boundary ns | off ns | off | allowed ns "
             "| verdict |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for library, cell, record in rows:
        constrained = "" if record["constrained"] is None else f"{record['constrained']:.4g}"
        if record["verdict"] == "undecided":
            measured = ["", "", "", ""]
        else:
            relative = share(record)
            measured = [f"{record['boundary']:.4g}", f"{record['off']:+.2f}",
                        "" if relative is None else f"{100 * relative:+.1f}%", f"{record['allowed']:.3g}"]
        cells = [library, cell.removeprefix("sky130_fd_sc_hd__"), record["table"], f"{record['related']:.4g}",
                 constrained, f"{record['read']:.4g}", *measured, record["verdict"]]
        lines.append(f"| {' | '.join(cells)} |")
    return "\n".join(lines) + "\n"
