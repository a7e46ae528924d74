"""Nominal characterisation: pilot, slew-load grid, input capacitance and leakage per state."""

import collections
import math
from pathlib import Path

from . import kit, latch, spice
from .conventions import geometric_index

LOAD_NODE = "out"
RAIL_SHARE = 0.10          # functional check: an output within 10% of its rail
SETTLED_SHARE = 0.01       # an edge is timed only after the one before settled within 1%
PILOT_SLEW_NS = 0.001      # near step input, so the pilot sees each cell's own output slew
PILOT_WINDOW_NS = 10000.0
WINDOW_FACTOR = 3.0        # grid window over the pilot's slowest settling time

# Share of the specification's arc bound that a midpoint may use. The guard leaves room for the
# small differences between our decks and signoff's own.
MIDPOINT_GUARD = 0.8
REFINE_ROUNDS = 3
REFINE_POINTS = 6          # points added per axis at most

# Instances per nominal deck, the peak memory a deck may reach and the slews a deck runs one after
# another, unless the configuration sets them
DECK_INSTANCES = 16
DECK_MEMORY_MB = 600
DECK_SLEWS = 1

# Leakage operating points run down this gmin ladder, and a state is read at the first gmin whose
# power-pin currents agree with the coarser one within GMIN_AGREEMENT. At 1e-15 the gmin shunts
# still add about 6% to the n-well current at ss and -40 C.
GMIN_LADDER = (1e-15, 1e-16, 1e-17, 1e-18, 1e-19, 1e-20, 1e-21)
GMIN_AGREEMENT = 0.01

# An operating point gives a pin current to about 1e-16 A, the jitter between gmin steps where gmin no
# longer matters. A current within CURRENT_RESOLUTION of zero is written as zero, and two such currents
# agree. Below 1e-18 some operating points of the extracted latch jump to 1e-12 A, so a state is never
# read from a single gmin.
CURRENT_RESOLUTION = 1e-15


class Corner:
    def __init__(self, name, process, temp, vdd, models, netlist, section):
        self.name, self.process, self.temp, self.vdd = name, process, temp, vdd
        self.models, self.netlist, self.section = models, netlist, section

    def describe(self):
        return {"name": self.name, "process": self.process, "temp": self.temp, "vdd": self.vdd}


def supply_nodes(cell):
    """Nodes of the supply and well pins in a deck where the sources vsupply and vground feed the cell."""
    return cell.supply_map()


def pin_nodes(cell, suffix=""):
    """Nodes of the supply and well pins in a deck where each pin has a source of its own."""
    return {pin: f"pin_{pin}{suffix}" for pin in cell.supply_map()}


def pin_sources(cell, vdd, suffix=""):
    """One source per supply and well pin at its rail's level; its current is -i(vPIN)."""
    return [f"v{pin}{suffix} pin_{pin}{suffix} 0 {vdd if rail == 'supply' else 0}"
            for pin, rail in cell.supply_map().items()]


def instance(cell, name, inputs, output, nodes=None):
    """One cell instance; inputs maps each input pin to a node."""
    nodes = {**(nodes or supply_nodes(cell)), **inputs, cell.output: output}
    return f"x{name} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.full}"


def ramp_time(slew, conventions):
    """Time (s) of the full input swing for a table slew (ns), from the kit's ramp driver waveform."""
    return slew * 1e-9 * conventions["driver_waveform"]["time_per_transition"][-1]


def slew_band(conventions, edge):
    thresholds = conventions["thresholds"]
    return (thresholds[f"slew_lower_threshold_pct_{edge}"] / 100,
            thresholds[f"slew_upper_threshold_pct_{edge}"] / 100)


def edge_measurements(tag, input_node, output_node, out_start, corner, conventions, times):
    """Delay, slew and rail checks of one instance through a rising then a falling input edge."""
    vdd = corner.vdd
    thresholds = conventions["thresholds"]
    first = "fall" if out_start else "rise"
    second = "rise" if out_start else "fall"
    lines = [f"meas tran pre_{tag} find v({output_node}) at={times['first']:.6e}",
             f"meas tran mid_{tag} find v({output_node}) at={times['second']:.6e}",
             f"meas tran end_{tag} find v({output_node}) at={times['last']:.6e}"]
    for number, (input_edge, output_edge) in enumerate((("rise", first), ("fall", second)), 1):
        trig = thresholds[f"input_threshold_pct_{input_edge}"] / 100 * vdd
        targ = thresholds[f"output_threshold_pct_{output_edge}"] / 100 * vdd
        lines.append(f"meas tran delay{number}_{tag} trig v({input_node}) val={trig:.6g} {input_edge}=1 "
                     f"targ v({output_node}) val={targ:.6g} {output_edge}=1")
        low, high = slew_band(conventions, output_edge)
        start, end = (low, high) if output_edge == "rise" else (high, low)
        lines.append(f"meas tran slew{number}_{tag} trig v({output_node}) val={start * vdd:.6g} {output_edge}=1 "
                     f"targ v({output_node}) val={end * vdd:.6g} {output_edge}=1")
        settled = (1 - SETTLED_SHARE) if output_edge == "rise" else SETTLED_SHARE
        lines.append(f"meas tran settle{number}_{tag} when v({output_node})={settled * vdd:.6g} {output_edge}=1")
    return lines


def timing(window, ramp):
    """Edge times of a rising then falling input pulse with a window after each edge."""
    first = window / 50
    second = first + ramp + window
    stop = second + ramp + window
    # The last check sits just inside the window, because ngspice refuses a find at the stop time
    return {"first": first, "second": second, "stop": stop, "last": stop - window / 1000,
            "ramp": ramp, "window": window}


def pulse(name, node, vdd, ramp, times):
    width = times["second"] - times["first"] - ramp
    return (f"v{name} {node} 0 pulse(0 {vdd} {times['first']:.6e} {ramp:.6e} {ramp:.6e} "
            f"{width:.6e} {4 * times['stop']:.6e})")


def pulse_alter(name, vdd, ramp, times):
    """The pulse of a source written by pulse(), altered to other edge times between two transients."""
    width = times["second"] - times["first"] - ramp
    return (f"alter @v{name}[pulse] = [ 0 {vdd} {times['first']:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} "
            f"{4 * times['stop']:.6e} ]")


def pwl(name, node, points):
    """A PWL source; absolute times need twelve digits, because a picosecond ramp follows tens of microseconds."""
    return f"v{name} {node} 0 pwl(" + " ".join(f"{time:.12e} {level:.6g}" for time, level in points) + ")"


# Print steps of an arc transient, which also bound its largest time step. A transient of one slew has no
# other instance whose edges add time points, so at 2,000 steps a 74 ps output edge at ss_n40C_1v28 came
# out 0.7% slow against a run of 40,000 steps; 8,000 steps bring it within 0.2%.
ARC_STEPS = 8000


def arc_deck(cell, corner, arc, points, window, conventions):
    """Deck of one arc: an instance with its own source and load per load and side state, and one transient
    per slew, whose sources are altered to that slew. Returns the deck and the edge times of each point.

    Every slew must hold the same loads and side states. Each position keeps the name of its point at the
    first slew, so a deck of one slew reads as it always did."""
    by_slew = collections.OrderedDict()
    for point in points:
        by_slew.setdefault(point[1], []).append(point)
    groups = list(by_slew.values())
    positions = [(load, int(tag.split("_")[-1])) for tag, _, load in groups[0]]
    if any([(load, int(tag.split("_")[-1])) for tag, _, load in group] != positions for group in groups):
        raise spice.SpiceError(f"arc deck of {arc['related_pin']}: slews {list(by_slew)} do not hold the same "
                               f"loads and side states")
    names = [tag for tag, _, _ in groups[0]]

    sources, instances, lines, times_of = [], [], [], {}
    side_nodes = {}
    for number, side in enumerate(arc["sides"]):
        for pin, level in side.items():
            node = f"side{number}_{pin}"
            side_nodes[(number, pin)] = node
            sources.append(f"vside{number}_{pin} {node} 0 {corner.vdd * level}")
    for name, (load, number) in zip(names, positions):
        side = arc["sides"][number]
        inputs = {arc["related_pin"]: f"in_{name}", **{pin: side_nodes[(number, pin)] for pin in side}}
        instances.append(instance(cell, name, inputs, f"{LOAD_NODE}_{name}"))
        instances.append(f"cload_{name} {LOAD_NODE}_{name} 0 {load * 1e-12:.6e}")

    # One transient per slew, the first from the sources as written
    for position, group in enumerate(groups):
        ramp = ramp_time(group[0][1], conventions)
        times = {**timing(window, ramp), "steps": ARC_STEPS}
        if position:
            lines.append("destroy all")
        for name, (tag, _, _) in zip(names, group):
            if position:
                lines.append(pulse_alter(f"in_{name}", corner.vdd, ramp, times))
            else:
                sources.append(pulse(f"in_{name}", f"in_{name}", corner.vdd, ramp, times))
            times_of[tag] = times
        lines.append(f"tran {times['stop'] / ARC_STEPS:.6e} {times['stop']:.6e}")
        for name, (tag, _, _), (_, number) in zip(names, group, positions):
            lines += edge_measurements(tag, f"in_{name}", f"{LOAD_NODE}_{name}", arc["start"][number], corner,
                                       conventions, times)
    values = {"models": corner.models, "section": corner.section, "netlist": corner.netlist,
              "temp": corner.temp, "vdd": corner.vdd, "options": spice.OPTIONS,
              "sources": "\n".join(sources), "instances": "\n".join(instances), "transients": "\n".join(lines)}
    return spice.render("arc.sp", values), times_of


def prepare_arcs(cell):
    """Arcs with their output level before the first (rising) input edge, per side state."""
    arcs = []
    for arc in cell.arcs():
        arc = dict(arc)
        arc["pin"] = cell.output
        arc["start"] = [cell.evaluate({**side, arc["related_pin"]: 0}) for side in arc["sides"]]
        arcs.append(arc)
    return arcs


def read_edges(result, tag, vdd, out_start, times):
    """Delays and slews (ns) of one instance, or the reason it failed."""
    rails = {"pre": out_start, "mid": 1 - out_start, "end": out_start}
    for check, level in rails.items():
        value = result.get(f"{check}_{tag}")
        if value is None:
            return None, f"{check}: no voltage measured"
        if abs(value - level * vdd) > RAIL_SHARE * vdd:
            kind = "functional" if check == "pre" else "window"
            return None, f"{kind}: output at {value:.4g} V, not within 10% of {level * vdd:.3g} V"
        if check != "pre" and abs(value - level * vdd) > SETTLED_SHARE * vdd:
            return None, f"window: output at {value:.4g} V, not settled within 1% of {level * vdd:.3g} V"
    found = {}
    for key in ("delay1", "slew1", "delay2", "slew2", "settle1", "settle2"):
        value = result.get(f"{key}_{tag}")
        if value is None or not math.isfinite(value):
            return None, f"{key}: measurement failed"
        found[key] = value * 1e9
    found["settle1"] -= times["first"] * 1e9
    found["settle2"] -= times["second"] * 1e9
    return found, None


def table_names(out_start):
    """Table names of the first and second output edge."""
    if out_start:
        return ("cell_fall", "fall_transition"), ("cell_rise", "rise_transition")
    return ("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")


class Unit:
    """One arc of one cell at one corner on a slew-load list."""

    def __init__(self, cell, corner, arc, slews, loads, window, label):
        self.cell, self.corner, self.arc = cell, corner, arc
        self.slews, self.loads, self.window, self.label = slews, loads, window, label
        self.points = [(f"{label}_{i}_{j}_{s}", slew, load) for i, slew in enumerate(slews)
                       for j, load in enumerate(loads) for s in range(len(arc["sides"]))]
        self.measured = None

    @property
    def name(self):
        return f"{self.label}_{self.corner.name}_{self.cell.name}_{self.arc['related_pin']}"

    def key(self, point):
        """What a point measures, the same in every round and table that holds it."""
        tag, slew, load = point
        return (self.corner.name, self.cell.name, self.arc["related_pin"], slew, load, int(tag.split("_")[-1]))


# One deck of a unit: points of one or more slews, in a window that doubles while an output has not settled
Deck = collections.namedtuple("Deck", "name unit points window")


def deck_text(unit, points, window, conventions):
    """Deck and edge times per point of some points of a unit; the latch's enable arc has a deck of its own."""
    if unit.arc.get("timing_type") == "rising_edge":
        text, times = latch.enable_deck(unit.cell, unit.corner, points, window, unit.arc["quick_slew"], conventions)
        return text, {tag: times for tag, _, _ in points}
    return arc_deck(unit.cell, unit.corner, unit.arc, points, window, conventions)


def split(unit, points, most, slews=1):
    """Decks of a unit's points. Each slew runs as a transient of its own, so that it has the time scale of
    its own edges, and a deck runs up to slews of them one after another, which loads the models once for
    all of them. Consecutive slews share a deck only where they hold the same loads and side states, and
    each slew is cut into decks of at most most instances. The latch's enable arc keeps one slew a deck,
    because its stimulus is not altered between transients."""
    if unit.arc.get("timing_type") == "rising_edge":
        slews = 1
    by_slew = collections.OrderedDict()
    for point in points:
        by_slew.setdefault(int(point[0].split("_")[-3]), []).append(point)
    parts = []
    for index, found in by_slew.items():
        cut = [found[start:start + most] for start in range(0, len(found), most)]
        parts += [(index, number, len(cut) > 1, part) for number, part in enumerate(cut)]

    def shape(part):
        return [(load, tag.split("_")[-1]) for tag, _, load in part]

    # Parts of the same loads and side states share a deck, in slew order, until it holds slews of them
    decks, open_decks = [], {}
    for index, number, cut, part in parts:
        key = (number, tuple(shape(part)))
        deck = open_decks.get(key)
        if deck is None or deck["count"] == slews:
            deck = {"name": f"{unit.name}_{index}" + (f"_{number}" if cut else ""), "count": 0, "points": []}
            decks.append(deck)
            open_decks[key] = deck
        deck["points"] += part
        deck["count"] += 1
    return [Deck(deck["name"], unit, deck["points"], unit.window) for deck in decks]


def deck_cost(deck, times_of):
    """Work of a deck in instances times transistors times print steps, to start the longest first."""
    return sum(deck.unit.cell.devices * times_of[tag]["steps"] for tag, _, _ in deck.points)


def run_units(units, conventions, root, workers, doublings, extra=(), most=DECK_INSTANCES,
              memory_mb=DECK_MEMORY_MB, known=None, slews=1):
    """Run the points of arc units in decks of up to slews transients of one slew each, longest first, side
    by side.

    The slews of a deck whose output has not settled run again with their window doubled, and the others
    keep what they measured. known holds the measurement of every point run so far, keyed by Unit.key, and a
    point found there is not run again. Extra jobs run in the first batch, and their results are returned in
    order. A deck whose peak memory passes memory_mb stops the step, because the instance count of the
    configuration is then too high."""
    known = {} if known is None else known
    decks = [deck for unit in units
             for deck in split(unit, [point for point in unit.points if unit.key(point) not in known], most, slews)]
    extra_results = None
    for attempt in range(doublings + 1):
        built = []
        for deck in decks:
            text, times_of = deck_text(deck.unit, deck.points, deck.window, conventions)
            built.append((deck_cost(deck, times_of), deck, text, times_of))
        built.sort(key=lambda item: -item[0])
        jobs = [spice.Job(deck.name if not attempt else f"{deck.name}_window{attempt}", text)
                for _, deck, text, _ in built]
        results = spice.run_all(jobs + (list(extra) if attempt == 0 else []), root, workers)
        if attempt == 0:
            results, extra_results = results[:len(jobs)], results[len(jobs):]
        decks = []
        for (_, deck, _, times_of), result in zip(built, results):
            unit = deck.unit
            if result.errors:
                raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
            if result.peak_mb > memory_mb:
                instances = len({(load, tag.split("_")[-1]) for tag, _, load in deck.points})
                raise spice.SpiceError(f"{result.name}: {instances} instances peaked at "
                                       f"{result.peak_mb:.0f} MB, over the bound of {memory_mb} MB; "
                                       f"grid.deck_instances must be lower")
            measured, short = {}, set()
            for point in deck.points:
                tag, slew, _ = point
                number = int(tag.split("_")[-1])
                edges, reason = read_edges(result, tag, unit.corner.vdd, unit.arc["start"][number], times_of[tag])
                if reason and reason.startswith("window"):
                    short.add(slew)
                if reason and reason.startswith("window") and attempt == doublings and "10%" in reason:
                    reason = "functional: never reached its rail within the largest window, " + reason[8:]
                measured[point] = edges if edges else reason

            # A slew with an output that has not settled runs again, the others are done
            again = [point for point in deck.points if point[1] in short] if attempt < doublings else []
            if again:
                decks.append(deck._replace(points=again, window=2 * deck.window))
            known.update({unit.key(point): value for point, value in measured.items() if point not in again})
        if not decks:
            break
    for unit in units:
        unit.measured = {point[0]: known[unit.key(point)] for point in unit.points}
    return extra_results


def pilot_units(cell, corner, loads):
    """Step input at the smallest and largest load: each cell's own output slews and settling time."""
    return units_of(cell, corner, [PILOT_SLEW_NS], [loads[0], loads[-1]], PILOT_WINDOW_NS * 1e-9, "pilot")


def read_pilot(units):
    slews_small, slews_large, settle, misses = [], [], [], []
    for unit in units:
        pin = unit.arc["related_pin"]
        for tag, _, load in unit.points:
            edges = unit.measured[tag]
            if isinstance(edges, str):
                misses.append({"what": f"{unit.cell.full} {pin}->{unit.cell.output} pilot at {load} pF",
                               "reason": edges})
                continue
            target = slews_small if load == unit.loads[0] else slews_large
            target += [edges["slew1"], edges["slew2"]]
            settle += [edges["settle1"], edges["settle2"]]
    return {"small": slews_small, "large": slews_large, "settle": max(settle) if settle else None,
            "misses": misses}


def read_grid(units):
    """Nominal tables of every arc of one cell; the slowest side state per entry."""
    arcs, misses = [], []
    for unit in units:
        arc, cell, pin = unit.arc, unit.cell, unit.arc["related_pin"]
        slews, loads = unit.slews, unit.loads
        tables = {name: [[None] * len(loads) for _ in slews]
                  for name in kit.TABLES}
        for i in range(len(slews)):
            for j in range(len(loads)):
                for number in range(len(arc["sides"])):
                    edges = unit.measured[f"{unit.label}_{i}_{j}_{number}"]
                    if isinstance(edges, str):
                        misses.append({"what": f"{cell.full} {pin}->{cell.output} [{i}][{j}] side {number}",
                                       "reason": edges})
                        continue
                    for (delay, slew), key in zip(table_names(arc["start"][number]), ("1", "2")):
                        current = tables[delay][i][j]
                        if current is None or edges["delay" + key] > current:
                            tables[delay][i][j] = edges["delay" + key]
                            tables[slew][i][j] = edges["slew" + key]
        holes = [name for name, table in tables.items() if any(v is None for row in table for v in row)]
        if holes:
            misses.append({"what": f"{cell.full} {pin}->{cell.output}", "reason": f"tables {holes} incomplete"})
            continue
        if len(arc["sides"]) > 1:
            raise NotImplementedError(f"{cell.full} {pin}: several side states need a when per state")
        # Settling time per entry, the slower edge, sizes the Monte Carlo window
        settle = [[max(unit.measured[f"{unit.label}_{i}_{j}_0"][key] for key in ("settle1", "settle2"))
                   for j in range(len(loads))] for i in range(len(slews))]
        arcs.append({"related_pin": pin, "pin": cell.output, "timing_sense": arc["timing_sense"],
                     "timing_type": arc.get("timing_type", "combinational"), "when": None, "side": arc["sides"][0],
                     "tables": tables, "settle": settle})
    return arcs, misses


def capacitance_deck(cell, corner, slew, load, window, conventions):
    """One instance per input pin at one grid point; the charge its source gives on each edge."""
    sources, instances, measurements = [], [], []
    ramp = ramp_time(slew, conventions)
    times = timing(window, ramp)
    for arc in prepare_arcs(cell):
        pin, side = arc["related_pin"], arc["sides"][0]
        inputs = {pin: f"in_{pin}"}
        sources.append(pulse(f"in_{pin}", f"in_{pin}", corner.vdd, ramp, times))
        for other, level in side.items():
            sources.append(f"vside_{pin}_{other} side_{pin}_{other} 0 {corner.vdd * level}")
            inputs[other] = f"side_{pin}_{other}"
        instances.append(instance(cell, pin, inputs, f"{LOAD_NODE}_{pin}"))
        instances.append(f"cload_{pin} {LOAD_NODE}_{pin} 0 {load * 1e-12:.6e}")
        measurements.append(f"meas tran charge_rise_{pin} integ i(vin_{pin}) from=0 to={times['second']:.6e}")
        measurements.append(f"meas tran charge_fall_{pin} integ i(vin_{pin}) "
                            f"from={times['second']:.6e} to={times['last']:.6e}")
        measurements.append(f"meas tran end_{pin} find v({LOAD_NODE}_{pin}) at={times['last']:.6e}")
    values = {"models": corner.models, "section": corner.section, "netlist": corner.netlist,
              "temp": corner.temp, "vdd": corner.vdd, "options": spice.OPTIONS,
              "sources": "\n".join(sources), "instances": "\n".join(instances),
              "step": f"{times['stop'] / 4000:.6e}", "stop": f"{times['stop']:.6e}",
              "measurements": "\n".join(measurements)}
    return spice.render("capacitance.sp", values)


def pin_capacitance(result, cell, pin, vdd, end_level):
    """Rise and fall capacitance (pF) of one input, charge over swing, or the reason there is none."""
    end = result.get(f"end_{pin}")
    if end is None or abs(end - end_level * vdd) > RAIL_SHARE * vdd:
        return None, f"functional: output at {end} V after both edges, expected {end_level * vdd} V"
    rise, fall = result.get(f"charge_rise_{pin}"), result.get(f"charge_fall_{pin}")
    # A source delivering charge into the gate has negative current in ngspice
    if rise is None or fall is None or rise >= 0 or fall <= 0:
        return None, f"charges {rise}, {fall}"
    return {"rise_capacitance": -rise / vdd * 1e12, "fall_capacitance": fall / vdd * 1e12}, None


def read_capacitance(result, cell, vdd):
    """Rise and fall capacitance (pF) per input; the output must be back at its rail after both edges."""
    pins, misses = {}, []
    for arc in prepare_arcs(cell):
        pin = arc["related_pin"]
        found, reason = pin_capacitance(result, cell, pin, vdd, arc["start"][0])
        if reason:
            misses.append({"what": f"{cell.full} {pin} capacitance", "reason": reason})
            continue
        pins[pin] = found
    return pins, misses


def gmin_ladder(measure):
    """Lines of one operating point per gmin of the ladder; measure(step) gives the prints of each."""
    lines = []
    for step, gmin in enumerate(GMIN_LADDER):
        lines += [f"option gmin={gmin:g}", "op", *measure(step)]
    return lines


def agree(coarse, fine):
    """Two currents of one pin at neighbouring gmins agree within 1%, or both lie within the resolution."""
    if abs(coarse) <= CURRENT_RESOLUTION and abs(fine) <= CURRENT_RESOLUTION:
        return True
    return abs(coarse - fine) <= GMIN_AGREEMENT * max(abs(coarse), abs(fine))


def settled_step(series):
    """Ladder step of the first gmin whose currents all agree with the coarser gmin's, or None.

    series holds one dict of currents per ladder step, keyed alike, or None for a step that cannot be
    read, such as one whose operating point left the state."""
    for step in range(1, len(series)):
        coarse, fine = series[step - 1], series[step]
        if coarse is not None and fine is not None and all(agree(coarse[key], fine[key]) for key in fine):
            return step
    return None


def leakage_deck(cell, corner, states=None, nodesets=(), netlist=None):
    """One instance; after alter of the input levels, one op per gmin of the ladder, one state at a time.

    states defaults to every input combination; nodesets steer a cell with storage to one stored value.
    netlist replaces the corner's netlist, for the second simulation with junction geometry."""
    states = list(cell.states()) if states is None else states
    sources = [f"vin_{pin} in_{pin} 0 0" for pin in cell.inputs]
    inputs = {pin: f"in_{pin}" for pin in cell.inputs}
    lines = []
    for number, state in enumerate(states):
        for pin in cell.inputs:
            lines.append(f"alter @vin_{pin}[dc] = {corner.vdd * state[pin]}")

        # Current that each source delivers into the cell, and the output level
        def measure(step):
            found = []
            for pin in cell.supply_map():
                found += [f"let leak{number}_{step}_{pin} = -i(v{pin})", f"print leak{number}_{step}_{pin}"]
            return found + [f"let level{number}_{step} = v({LOAD_NODE})", f"print level{number}_{step}"]
        lines += gmin_ladder(measure)
    values = {"models": corner.models, "section": corner.section, "netlist": netlist or corner.netlist,
              "temp": corner.temp, "options": spice.OPTIONS,
              "supplies": "\n".join(pin_sources(cell, corner.vdd)),
              "sources": "\n".join(sources),
              "instances": "\n".join([instance(cell, "cell", inputs, LOAD_NODE, pin_nodes(cell)), *nodesets]),
              "states": "\n".join(lines)}
    return spice.render("leakage.sp", values)


def when_of(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def resolved(current):
    """A measured pin current, or zero where it lies within the resolution of the operating point."""
    return 0.0 if abs(current) <= CURRENT_RESOLUTION else current


def read_leakage(result, cell, vdd, states=None, output=None):
    """Currents and powers per state of a leakage deck, read at the gmin where they settled.

    Only operating points whose output holds the state are read. Where the storage of a latch falls to
    its other value at some gmin, the convergence aids of ngspice have lost the nodesets, and that gmin is
    left out. A state with no two neighbouring gmins that hold it and agree is a miss. output(state) gives
    the expected output level, by default the cell's function."""
    found, misses = [], []
    states = list(cell.states()) if states is None else states
    output = output or cell.evaluate
    for number, state in enumerate(states):
        what = f"{cell.full} leakage {when_of(state)}"
        expected = output(state) * vdd
        levels = [result.get(f"level{number}_{step}") for step in range(len(GMIN_LADDER))]
        off = [level is None or abs(level - expected) > RAIL_SHARE * vdd for level in levels]
        series = [{pin: result.get(f"leak{number}_{step}_{pin}") for pin in cell.supply_map()}
                  for step in range(len(GMIN_LADDER))]
        if any(value is None for currents in series for value in currents.values()):
            misses.append({"what": what, "reason": f"currents {series}"})
            continue
        if all(off):
            misses.append({"what": what, "reason": f"functional: output at {levels[0]} V, expected {expected} V"})
            continue
        step = settled_step([None if off[step] else {pin: currents[pin] for pin in cell.power_pins}
                             for step, currents in enumerate(series)])
        if step is None:
            moving = {pin: [currents[pin] for currents in series] for pin in cell.power_pins}
            left = ", ".join(f"{gmin:g}" for gmin, leaves in zip(GMIN_LADDER, off) if leaves)
            reason = f"leakage never settles with gmin down to {GMIN_LADDER[-1]:g}"
            if left:
                reason += f", output off its rail at gmin {left}"
            misses.append({"what": what, "reason": f"{reason}: {moving} A"})
            continue
        gmin = GMIN_LADDER[step]
        current = {pin: resolved(value) for pin, value in series[step].items()}
        power = {pin: vdd * current[pin] * 1e9 + 0.0 for pin in cell.power_pins}
        if any(value < 0 for value in power.values()):
            misses.append({"what": what, "reason": f"negative supply power {power} nW"})
            continue
        found.append({"when": when_of(state), "state": state, "current": current, "power": power, "gmin": gmin,
                      "measured": series[step]})
    return found, misses


def bilinear(slews, loads, table, slew, load):
    """Table value at (slew, load), linear in the index values along each axis as OpenSTA reads it."""
    def bracket(index, value):
        position = max(0, min(len(index) - 2, next((k for k in range(len(index) - 1)
                                                    if value <= index[k + 1]), len(index) - 2)))
        share = (value - index[position]) / (index[position + 1] - index[position])
        return position, share

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    low = table[i][j] * (1 - v) + table[i][j + 1] * v
    high = table[i + 1][j] * (1 - v) + table[i + 1][j + 1] * v
    return low * (1 - u) + high * u


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def arc_bound(value, limits):
    """The specification's arc bound (ns) at a value: a share of it or a floor, whichever is larger."""
    return max(limits["arc_error_pct"] / 100 * abs(value), limits["arc_error_ps"] / 1000)


def midpoint_values(grid_units, mid_units):
    """Every midpoint of each arc whose grid is whole, as (unit, a, b, table, found).

    a and b number the slew and load interval. found is the bilinear estimate and the simulated value
    of the table, or, with no table, the reason the midpoint's run failed."""
    for unit, mid in zip(grid_units, mid_units):
        arcs, _ = read_grid([unit])
        if not arcs:
            continue
        tables = arcs[0]["tables"]
        for tag, slew, load in mid.points:
            _, a, b, number = tag.split("_")
            edges = mid.measured[tag]
            if isinstance(edges, str):
                yield unit, int(a), int(b), None, edges
                continue
            for (delay, slew_name), key in zip(table_names(unit.arc["start"][int(number)]), ("1", "2")):
                for name, value in ((delay, edges["delay" + key]), (slew_name, edges["slew" + key])):
                    estimate = bilinear(unit.slews, unit.loads, tables[name], slew, load)
                    yield unit, int(a), int(b), name, (estimate, value)


def midpoint_errors(grid_units, mid_units, limits):
    """Per arc, the midpoints whose bilinear estimate misses the guarded arc bound of the limits file."""
    found = []
    for unit, a, b, name, measured in midpoint_values(grid_units, mid_units):
        if name is None:
            found.append((unit, a, b, None, measured))
            continue
        estimate, value = measured
        if abs(estimate - value) > MIDPOINT_GUARD * arc_bound(value, limits):
            found.append((unit, a, b, name, f"{estimate:.5g} ns estimated, {value:.5g} ns simulated "
                                            f"({100 * (estimate - value) / value:+.1f}%)"))
    return found


def worst_midpoints(grid_units, mid_units, limits, round_number):
    """Per related pin, the midpoint whose estimate lies furthest from its simulated value over the four
    tables, in shares of the arc bound without the guard.

    The slew and load interval are kept as index values, because refinement renumbers the index. A midpoint
    whose run failed has no error to rank. It is listed under "failed" and is a miss of midpoint_errors
    already. Of equal shares the first midpoint and table read keeps its place."""
    found = {}
    for unit, a, b, name, measured in midpoint_values(grid_units, mid_units):
        entry = found.setdefault(unit.arc["related_pin"], {"round": round_number, "failed": []})
        interval = {"slew": [unit.slews[a], unit.slews[a + 1]], "load": [unit.loads[b], unit.loads[b + 1]]}
        if name is None:
            entry["failed"].append({**interval, "reason": measured})
            continue
        estimate, value = measured
        share = abs(estimate - value) / arc_bound(value, limits)
        if "share" not in entry or share > entry["share"]:
            entry.update({**interval, "table": name, "error_pct": 100 * (estimate - value) / value, "share": share})
    return found


def slew_index(small, large, points):
    """Geometric slew index from the fastest output slew at the smallest load to the slowest at the largest."""
    first, last = min(small), max(large)
    if not 0 < first < last:
        raise spice.SpiceError(f"pilot slews {first} to {last} ns give no slew index")
    return geometric_index(first, last, points)


def units_of(cell, corner, slews, loads, window, label, quick_slew=None):
    """Arc units of a cell; the latch's carry the quick edge of its enable stimulus, by default the first slew."""
    if cell.latch:
        return latch.units_of(cell, corner, slews, loads, window, label, quick_slew or slews[0])
    return [Unit(cell, corner, arc, slews, loads, window, label) for arc in prepare_arcs(cell)]


def side_jobs(cell, corner, slew, load, window, conventions):
    """Capacitance and leakage decks of a cell; the latch has a leakage deck per stored value."""
    if cell.latch:
        return [spice.Job(f"capacitance_{corner.name}_{cell.name}",
                          latch.capacitance_deck(cell, corner, slew, load, window, conventions))] + \
            [spice.Job(f"leakage_{corner.name}_{cell.name}_{stored}", latch.leakage_deck(cell, corner, stored))
             for stored in (0, 1)]
    return [spice.Job(f"capacitance_{corner.name}_{cell.name}",
                      capacitance_deck(cell, corner, slew, load, window, conventions)),
            spice.Job(f"leakage_{corner.name}_{cell.name}", leakage_deck(cell, corner))]


def characterise(cells, corners, conventions, limits, root, workers, doublings, area, index_cells=(),
                 most=DECK_INSTANCES, memory_mb=DECK_MEMORY_MB, slews=DECK_SLEWS):
    """Nominal JSON per (corner, cell): pilot, index, grid with midpoint refinement, capacitance, leakage.

    Every cell of every corner shares one pool in each phase, the latch among them, and a refinement
    round runs only the points it adds. The latch refines its loads only, because the slew index belongs
    to the corner, and its setup, hold and pulse width follow the grid in one pool of all corners. The
    pilot also runs the index_cells, so that every configuration gets the same slew index at a supply."""
    root = Path(root)
    points = conventions["index_shape"]["points"]
    latches = [cell for cell in cells if cell.latch]
    plain = [cell for cell in cells if not cell.latch]
    piloted = plain + [cell for cell in index_cells if cell.name not in {c.name for c in cells} and not cell.latch]
    loads_of = {(corner.name, cell.name): list(conventions["kit_load_index"][cell.full])
                for corner in corners for cell in piloted + latches}
    pool = {"most": most, "memory_mb": memory_mb, "slews": slews}

    # Pilot
    pilots = {(corner.name, cell.name): pilot_units(cell, corner, loads_of[(corner.name, cell.name)])
              for corner in corners for cell in piloted + latches}
    run_units([unit for units in pilots.values() for unit in units], conventions, root, workers, doublings, **pool)
    found = {key: read_pilot(units) for key, units in pilots.items()}

    # Slew index per supply, from the combinational cells
    slews_of = {}
    for corner in corners:
        small = [v for cell in piloted for v in found[(corner.name, cell.name)]["small"]]
        large = [v for cell in piloted for v in found[(corner.name, cell.name)]["large"]]
        if not small or not large:
            raise spice.SpiceError(f"no pilot slew at {corner.name}: "
                                   f"{[found[(corner.name, cell.name)]['misses'] for cell in piloted]}")
        slews_of[corner.name] = slew_index(small, large, points)
    index_misses = [miss for corner in corners for cell in piloted[len(plain):]
                    for miss in found[(corner.name, cell.name)]["misses"]]
    if index_misses:
        raise spice.SpiceError(f"pilot of the slew index failed: {index_misses[:3]}")

    # A cell whose pilot found no edge at all is left out with the pilot's misses
    everything = plain + latches
    working = {(corner.name, cell.name) for corner in corners for cell in everything
               if found[(corner.name, cell.name)]["settle"] is not None}
    window_of = {key: WINDOW_FACTOR * found[key]["settle"] * 1e-9 for key in working}

    # Capacitance and leakage
    extra, side_names = [], {}
    for corner in corners:
        for cell in everything:
            key = (corner.name, cell.name)
            if key in working:
                jobs = side_jobs(cell, corner, slews_of[corner.name][0], loads_of[key][0], window_of[key],
                                 conventions)
                side_names[key] = [job.name for job in jobs]
                extra += jobs

    # Grid and midpoints, refined where a midpoint misses. A round runs only the points it adds, of the
    # cells whose index changed, which is every cell of a corner that gained a slew.
    added = {key: {"slew": [], "load": []} for key in loads_of}
    added_slews = {corner.name: [] for corner in corners}
    grids, mids, errors, known = {}, {}, {}, {}
    worst_first, worst_last = {}, {}
    changed = set(working)
    for attempt in range(REFINE_ROUNDS + 1):
        for corner in corners:
            slews = slews_of[corner.name]
            for cell in everything:
                key = (corner.name, cell.name)
                if key not in changed:
                    continue
                grids[key] = units_of(cell, corner, slews, loads_of[key], window_of[key], "grid")
                mids[key] = units_of(cell, corner, midpoints(slews), midpoints(loads_of[key]), window_of[key], "mid",
                                     slews[0])
        units = [unit for key in sorted(changed) for unit in grids[key] + mids[key]]
        side = run_units(units, conventions, root, workers, doublings, extra if attempt == 0 else (),
                         known=known, **pool)
        if attempt == 0:
            for result in side:
                if result.errors:
                    raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
            side_results = {result.name: result for result in side}
        errors.update({key: midpoint_errors(grids[key], mids[key], limits) for key in changed})

        # Worst midpoint per arc of the first round and of each cell's last, for the third check point
        worst = {key: worst_midpoints(grids[key], mids[key], limits, attempt) for key in changed}
        if attempt == 0:
            worst_first.update(worst)
        worst_last.update(worst)
        if attempt == REFINE_ROUNDS or not any(errors.values()):
            break
        changed = set()
        for corner in corners:
            slews = slews_of[corner.name]
            wanted = sorted({a for cell in plain for (_, a, _, _, _) in errors.get((corner.name, cell.name), [])})
            room = REFINE_POINTS - len(added_slews[corner.name])
            new = [(slews[a] + slews[a + 1]) / 2 for a in wanted[:max(0, room)]]
            added_slews[corner.name] += new
            slews_of[corner.name] = sorted(slews + new)
            for cell in everything:
                key = (corner.name, cell.name)
                if key not in working:
                    continue
                added[key]["slew"] += new
                loads = loads_of[key]
                wanted = sorted({b for (_, _, b, _, _) in errors[key]})
                room = REFINE_POINTS - len(added[key]["load"])
                extra_loads = [(loads[b] + loads[b + 1]) / 2 for b in wanted[:max(0, room)]]
                added[key]["load"] += extra_loads
                loads_of[key] = sorted(loads + extra_loads)
                if new or extra_loads:
                    changed.add(key)

        # With no room left an unchanged grid would only repeat its misses
        if not changed:
            break

    # Arcs, leaving out an arc whose midpoints still miss after refinement
    arcs_of, misses_of = {}, {}
    for key in sorted(working):
        arcs, misses = read_grid(grids[key])
        failing = {}
        for unit, a, b, name, text in errors[key]:
            failing.setdefault(unit.arc["related_pin"], []).append(f"{name} between [{a}][{b}]: {text}")
        cell = grids[key][0].cell
        for pin, texts in failing.items():
            misses.append({"what": f"{cell.full} {pin}->{cell.output} midpoints", "reason": "; ".join(texts[:4])})
        arcs_of[key] = [arc for arc in arcs if arc["related_pin"] not in failing]
        for arc in arcs_of[key]:
            arc["worst_midpoint"] = {"first": worst_first[key].get(arc["related_pin"]),
                                     "last": worst_last[key].get(arc["related_pin"])}
        misses_of[key] = misses

    # Setup, hold and pulse width of every latch in one pool
    constraints = latch.constraints(
        [(cell, corner, slews_of[corner.name], loads_of[(corner.name, cell.name)][0],
          arcs_of[(corner.name, cell.name)], found[(corner.name, cell.name)]["settle"])
         for corner in corners for cell in latches if (corner.name, cell.name) in working],
        conventions, limits, root, workers)

    results = {}
    for corner in corners:
        for cell in everything:
            key = (corner.name, cell.name)
            pilot_found = found[key]
            if key not in working:
                results[(corner.name, cell.full)] = {
                    "cell": cell.full, "corner": corner.describe(), "arcs": [],
                    "misses": pilot_found["misses"] + [{"what": f"{cell.full} pilot", "reason": "no pilot edge settled"}]}
                continue
            cap, *leak = [side_results[name] for name in side_names[key]]
            loads, misses = loads_of[key], misses_of[key]
            if cell.latch:
                capacitance, cap_misses = latch.read_capacitance(cap, cell, corner.vdd)
                leakage, leak_misses = latch.read_leakage(leak, cell, corner.vdd)
            else:
                capacitance, cap_misses = read_capacitance(cap, cell, corner.vdd)
                leakage, leak_misses = read_leakage(leak[0], cell, corner.vdd)
            pins = {pin: {"direction": "input", **capacitance.get(pin, {})} for pin in cell.inputs}
            pins[cell.output] = {"direction": "output", "function": cell.function, "max_capacitance": loads[-1]}
            data = {
                "cell": cell.full, "corner": corner.describe(), "area": area(cell.full),
                "supply_pin": cell.supply, "pg_pins": cell.pg_pins, "pins": pins,
                "index": {"slew": slews_of[corner.name], "load": loads}, "arcs": arcs_of[key], "leakage": leakage,
                "pilot": {"settle_ns": pilot_found["settle"], "window_ns": WINDOW_FACTOR * pilot_found["settle"]},
                "refinement": {"added_slews": added[key]["slew"], "added_loads": added[key]["load"],
                               "rounds": attempt},
                "misses": pilot_found["misses"] + misses + cap_misses + leak_misses,
            }
            if cell.latch:
                data.update(constraints[key]["data"])
                data["misses"] += constraints[key]["misses"]
            results[(corner.name, cell.full)] = data
    return results
