"""Monte Carlo: K mismatch instances of one cell in one sample deck, on the lattice and check points."""

import collections
import json
import math
from pathlib import Path

import numpy as np

from . import characterise, latch, lattice, spice
from .characterise import LOAD_NODE, RAIL_SHARE, read_edges, table_names, when_of

# Window over the nominal settling time is exp(4.5 sigma_ln)
WINDOW_SIGMAS = 4.5
# The pilot's own window assumes the widest spread the plan's probe saw
PILOT_SIGMA_LN = 0.7

DECKS_LOG = "sample-decks.jsonl"

# Print steps of a sample transient of a plain arc, two windows of 250 each. The instances' own edges set
# the time points, so a step four times that of the first sample decks moved no delay or slew by more than
# reports/sample-step.md gives, and trtol stays at 0.15 because a looser one moved a fall slew at tt.
SAMPLE_STEPS = 500

# One transient of a sample deck. load is None where each instance keeps the load it was written with.
Transient = collections.namedtuple("Transient", "tag arc slew window load", defaults=(None,))


def sampled_pins(cell):
    """The power pins that Liberty carries, and the ground that returns their current."""
    return cell.power_pins + ["VGND"]


def source_line(pin, level):
    """An input source as a pulse; a DC level is a pulse from the level to itself."""
    return f"vin_{pin} in_{pin} 0 pulse({level} {level} 0 1e-12 1e-12 1 2)"


def alter_pulse(pin, low, high, delay, ramp, width, period):
    return f"alter @vin_{pin}[pulse] = [ {low} {high} {delay:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e} ]"


def arcs_of(cell, nominal):
    """Arcs of the sample decks: the latch's own, with the quick edge of its enable stimulus, or the cell's."""
    if cell.latch:
        quick = nominal["index"]["slew"][0]
        return [{**arc, "pin": cell.output, "quick_slew": quick} for arc in (latch.data_arc(), latch.enable_arc())]
    return characterise.prepare_arcs(cell)


def leakage_sets(cell):
    """Leakage states per deck, and the stored value that steers each deck, or None.

    A latch has a set per stored value, each in a deck of its own, because the nodesets of a deck hold
    for every operating point in it."""
    if cell.latch:
        return [(latch.leakage_states(stored), stored) for stored in (0, 1)]
    return [(list(cell.states()), None)]


def expected_output(cell, state):
    return state["Q"] if cell.latch else cell.evaluate(state)


def stimulus(cell, arc, slew, window, vdd, conventions):
    """Alter lines of the input sources for one transient, its edge times and its number of print steps."""
    ramp = characterise.ramp_time(slew, conventions)
    if arc.get("timing_type") == "rising_edge":
        times = latch.sample_timing(window, ramp, characterise.ramp_time(arc["quick_slew"], conventions))
        return latch.sample_alters(vdd, times), times, latch.SAMPLE_STEPS
    times = characterise.timing(window, ramp)
    lines = []
    for pin in cell.inputs:
        if pin == arc["related_pin"]:
            width = times["second"] - times["first"] - ramp
            lines.append(alter_pulse(pin, 0, vdd, times["first"], ramp, width, 4 * times["stop"]))
        else:
            level = vdd * arc["sides"][0][pin]
            lines.append(alter_pulse(pin, level, level, 0, 1e-12, 1, 2))
    return lines, times, SAMPLE_STEPS


def edge_lines(tag, arc, output_node, corner, conventions, times):
    if arc.get("timing_type") == "rising_edge":
        return latch.enable_measurements(tag, f"in_{arc['related_pin']}", output_node, corner.vdd, conventions, times)
    return characterise.edge_measurements(tag, f"in_{arc['related_pin']}", output_node, arc["start"][0], corner,
                                          conventions, times)


def sample_deck(cell, corner, seed, loads, plan, conventions, leakage=0, finer=1):
    """Deck of K instances, one per load: a transient per plan entry by alter, then an op per leakage state.

    leakage is the number of the cell's leakage set whose states the deck takes, or None. finer divides the
    forced time step, for the comparison of step settings in tools/sample_step.py. The netlist
    depends only on the cell, the loads and the seed, and nodesets draw no random numbers, so two decks
    written with the same loads and seed hold the same mismatch draws whatever their plans. A plan entry
    with a load alters every instance's load to it before its transient."""
    vdd = corner.vdd
    supplies, instances = [], []
    for number, load in enumerate(loads):
        supplies += characterise.pin_sources(cell, vdd, f"_{number}")
        inputs = {pin: f"in_{pin}" for pin in cell.inputs}
        instances.append(characterise.instance(cell, number, inputs, f"{LOAD_NODE}_{number}",
                                               characterise.pin_nodes(cell, f"_{number}")))
        instances.append(f"cload_{number} {LOAD_NODE}_{number} 0 {load * 1e-12:.6e}")
    sources = [source_line(pin, 0) for pin in cell.inputs]
    states, stored = leakage_sets(cell)[leakage] if leakage is not None else ([], None)
    if stored is not None:
        instances += latch.nodesets(stored, vdd, [(f"x{number}", f"{LOAD_NODE}_{number}")
                                                  for number in range(len(loads))])

    lines = []
    for entry in plan:
        tag, arc, slew, window, load = Transient(*entry)
        alters, times, steps = stimulus(cell, arc, slew, window, vdd, conventions)
        lines += alters
        if load is not None:
            lines += [f"alter cload_{number} = {load * 1e-12:.6e}" for number in range(len(loads))]
        lines.append(f"tran {times['stop'] / (steps * finer):.6e} {times['stop']:.6e}")
        for number in range(len(loads)):
            lines += edge_lines(f"{tag}_{number}", arc, f"{LOAD_NODE}_{number}", corner, conventions, times)
        # The measurements are printed, so the vectors of the transient can go
        lines.append("destroy all")

    # Leakage down the gmin ladder of the nominal decks
    for state_number, state in enumerate(states):
        for pin in cell.inputs:
            level = vdd * state[pin]
            lines.append(alter_pulse(pin, level, level, 0, 1e-12, 1, 2))

        def measure(step):
            found = []
            for number in range(len(loads)):
                for pin in sampled_pins(cell):
                    name = f"leak{state_number}_{step}_{pin}_{number}"
                    found += [f"let {name} = -i(v{pin}_{number})", f"print {name}"]
                found += [f"let level{state_number}_{step}_{number} = v({LOAD_NODE}_{number})",
                          f"print level{state_number}_{step}_{number}"]
            return found
        lines += characterise.gmin_ladder(measure)

    values = {"models": corner.models, "section": corner.section, "netlist": corner.netlist,
              "temp": corner.temp, "seed": seed, "options": spice.OPTIONS,
              "supplies": "\n".join(supplies), "sources": "\n".join(sources),
              "instances": "\n".join(instances), "measurements": "\n".join(lines)}
    return spice.render("sample.sp", values)


def plan_of(cell, nominal, centre, sigma_ln):
    """Transients of every arc at the centre point, the window from the nominal settling time."""
    arcs = {arc["related_pin"]: arc for arc in arcs_of(cell, nominal)}
    return [transient(f"arc_{entry['related_pin']}", arcs[entry["related_pin"]], nominal, centre, sigma_ln)
            for entry in nominal["arcs"]]


def transient(tag, arc, nominal, point, sigma_ln):
    """One transient of an arc at a grid point, in a window of the settling time times exp(4.5 sigma_ln)."""
    i, j = point
    entry = next(entry for entry in nominal["arcs"] if entry["related_pin"] == arc["related_pin"])
    settle = entry["settle"][i][j] * 1e-9
    spread = sigma_ln.get(arc["related_pin"], PILOT_SIGMA_LN)
    return Transient(tag, arc, nominal["index"]["slew"][i], settle * math.exp(WINDOW_SIGMAS * spread),
                     nominal["index"]["load"][j])


def read_sample(result, cell, corner, plan, count, conventions, leakage=0):
    """Per transient and table one value per instance, NaN where it failed, with a reason per failure.

    Returns (found, short, reasons). found["edges"][tag][table] is an array of count values. The tags
    in short had an instance that had not settled when the window ended."""
    edges_found, short, reasons = {}, set(), []
    for entry in plan:
        tag, arc, slew, window, _ = Transient(*entry)
        key = f"{arc['related_pin']}->{cell.output}"
        (delay1, slew1), (delay2, slew2) = table_names(arc["start"][0])
        tables = {name: np.full(count, np.nan) for name in (delay1, slew1, delay2, slew2)}
        _, times, _ = stimulus(cell, arc, slew, window, corner.vdd, conventions)
        for number in range(count):
            edges, reason = read_edges(result, f"{tag}_{number}", corner.vdd, arc["start"][0], times)
            if reason and reason.startswith("window"):
                short.add(tag)
            if edges is None:
                reasons.append(f"{key} {tag} instance {number}: {reason}")
                continue
            for name, field in ((delay1, "delay1"), (slew1, "slew1"), (delay2, "delay2"), (slew2, "slew2")):
                tables[name][number] = edges[field]
        edges_found[tag] = tables

    found = {"edges": edges_found, "leakage": {}, "failed": {}}
    if leakage is not None:
        states, _ = leakage_sets(cell)[leakage]
        found["leakage"], found["failed"], leakage_reasons = read_leakage(result, cell, corner, count, states)
        reasons += leakage_reasons
    return found, short, reasons


def read_leakage(result, cell, corner, count, states=None):
    """Per state and pin the current of every instance that holds the state, and the count that failed.

    An instance whose output is not the state's (a latch that lost its stored value) is a failure of
    that state and never a sample of another."""
    leakage, failed, reasons = {}, {}, []
    ladder = range(len(characterise.GMIN_LADDER))
    for state_number, state in enumerate(cell.states() if states is None else states):
        when = when_of(state)
        expected = expected_output(cell, state) * corner.vdd
        pins = sampled_pins(cell)
        failed[when] = dict.fromkeys(pins, 0)

        # Instances that hold the state at some gmin, with every current printed
        kept, usable = [], {}
        for number in range(count):
            levels = [result.get(f"level{state_number}_{step}_{number}") for step in ladder]
            usable[number] = [level is not None and abs(level - expected) <= RAIL_SHARE * corner.vdd
                              for level in levels]
            missing = [pin for pin in pins for step in ladder
                       if result.get(f"leak{state_number}_{step}_{pin}_{number}") is None]
            if missing or not any(usable[number]):
                reasons.append(f"leakage {when} instance {number}: " +
                               (f"no current of {missing[0]}" if missing else f"output at {levels[0]} V"))
                for pin in pins:
                    failed[when][pin] += 1
                continue
            kept.append(number)

        # One gmin for the state, where every kept instance holds it and has settled
        series = [{(pin, number): result.get(f"leak{state_number}_{step}_{pin}_{number}")
                   for pin in cell.power_pins for number in kept}
                  if all(usable[number][step] for number in kept) else None for step in ladder]
        step = characterise.settled_step(series) if kept else None
        if kept and step is None:
            reasons.append(f"leakage {when}: currents never settle with gmin down to "
                           f"{characterise.GMIN_LADDER[-1]:g}")
            for pin in pins:
                failed[when][pin] += len(kept)
            kept = []
        leakage[when] = {}
        for pin in pins:
            values = [result.get(f"leak{state_number}_{step}_{pin}_{number}") for number in kept]
            leakage[when][pin] = np.array([characterise.resolved(value) for value in values])
    return leakage, failed, reasons


# Deck pool

Request = collections.namedtuple("Request", "cell corner seed count load plan leakage")


def weight(entry):
    """Work of a transient in plain arc transients: the latch's enable transient has three times the steps."""
    return latch.SAMPLE_STEPS // SAMPLE_STEPS if entry.arc.get("timing_type") == "rising_edge" else 1


def chunks(plan, size, weigh=lambda entry: 1):
    """Consecutive parts of a plan, each of at most size in weight, or one entry where that alone is more."""
    parts, total = [[]], 0
    for entry in plan:
        if parts[-1] and total + weigh(entry) > size:
            parts.append([])
            total = 0
        parts[-1].append(entry)
        total += weigh(entry)
    return parts


class Side:
    """Work that shares the pool of the Monte Carlo rounds, such as the latch's margin decks.

    Each generator yields a batch of jobs, takes their results and yields the next batch, and what it
    returns is kept in done under its name. Its jobs start ahead of every sample deck that is ready with
    them, because a margin deck bisects in one process and outlasts them."""

    def __init__(self, steps):
        self.steps, self.done = dict(steps), {}

    def flows(self):
        return {("side", name): ahead(steps) for name, steps in self.steps.items()}

    def take(self, done):
        self.done.update({name: done[("side", name)] for name in self.steps})

    def finish(self, root, workers):
        """Run every generator in a pool of its own."""
        self.take(spice.run_flows(self.flows(), root, workers))


def ahead(steps):
    """A flow whose jobs start before any other job that is ready with them."""
    try:
        batch = next(steps)
        while True:
            for job in batch:
                job.weight = math.inf
            batch = steps.send((yield batch))
    except StopIteration as finished:
        return finished.value


def run_requests(requests, doublings, conventions, root, workers, label, size):
    """requests_flow on a pool of its own. Returns what requests_flow returns."""
    return spice.drive(requests_flow(requests, doublings, conventions, root, label, size),
                 lambda jobs: spice.run_all(jobs, root, workers))


def requests_flow(requests, doublings, conventions, root, label, size):
    """Sample decks side by side, at most size transients a deck; a short transient runs again, doubled.

    A request is one seed list of one cell. Its transients may be spread over several decks, because
    decks with the same loads and seed hold the same silicon. The first leakage set rides with the first
    deck, and a set steered by nodesets takes a deck of its own. Only the transients that were short run
    again. label names the decks, one for all or a dict by request. A generator that yields each batch of
    decks and takes their results. Returns per request (edges by tag, leakage found or None, reasons,
    windows by tag)."""
    labels = label if isinstance(label, dict) else dict.fromkeys(requests, label)
    pending = {}
    for key, request in requests.items():
        plan = [Transient(*entry) for entry in request.plan]
        sets = leakage_sets(request.cell) if request.leakage else []
        alone = [number for number, (_, stored) in enumerate(sets) if stored is not None]
        for number, part in enumerate(chunks(plan, size, weight)):
            pending[(key, number)] = (part, 0 if number == 0 and sets and 0 not in alone else None)
        for number in alone:
            pending[(key, f"leakage{number}")] = ([], number)
    edges = {key: {} for key in requests}
    leakage = {key: None for key in requests}
    reasons = {key: [] for key in requests}
    windows = {key: {} for key in requests}

    for attempt in range(doublings + 1):
        jobs, order = [], []
        for (key, number), (part, leakage_set) in pending.items():
            request = requests[key]
            name = f"{labels[key]}_{request.corner.name}_{request.cell.name}_{request.seed}_{number}"
            if attempt:
                name += f"_window{attempt}"
            # The pool starts the longest first, by instances times transistors times the transients' weight
            jobs.append(spice.Job(name, sample_deck(request.cell, request.corner, request.seed,
                                                    [request.load] * request.count, part, conventions,
                                                    leakage_set),
                                  weight=request.count * request.cell.devices * max(1, sum(map(weight, part)))))
            order.append((key, number))

        # What each deck holds, for the cost per transistor and point in the CI timing report
        Path(root).mkdir(parents=True, exist_ok=True)
        with open(Path(root) / DECKS_LOG, "a") as handle:
            for job, (key, number) in zip(jobs, order):
                request = requests[key]
                handle.write(json.dumps({"name": job.name, "corner": request.corner.name, "cell": request.cell.full,
                                         "devices": request.cell.devices,
                                         "instances": request.count,
                                         "transients": len(pending[(key, number)][0])}) + "\n")
        results = yield jobs
        retry = {}
        for (key, number), result in zip(order, results):
            request = requests[key]
            part, leakage_set = pending[(key, number)]
            if result.errors:
                raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
            found, short, found_reasons = read_sample(result, request.cell, request.corner, part, request.count,
                                                      conventions, leakage_set)
            if leakage_set is not None:
                states, failures = leakage[key] or ({}, {})
                leakage[key] = ({**states, **found["leakage"]}, {**failures, **found["failed"]})
                reasons[key] += [text for text in found_reasons if text.startswith("leakage")]
            for entry in part:
                if entry.tag in short and attempt < doublings:
                    continue
                edges[key][entry.tag] = found["edges"][entry.tag]
                windows[key][entry.tag] = entry.window
                reasons[key] += [text for text in found_reasons if f" {entry.tag} instance " in text]
            again = [entry._replace(window=2 * entry.window) for entry in part if entry.tag in short]
            if again and attempt < doublings:
                retry[(key, number)] = (again, None)
        if not retry:
            break
        pending = retry
    return {key: (edges[key], leakage[key], reasons[key], windows[key]) for key in requests}


def window_spread(arcs):
    """Per related pin, the widest sigma_ln of ln(value) over its tables, which sizes its window."""
    sigma_ln = {}
    for key, tables in arcs.items():
        # A sample that did not switch has no value and is left out of the spread only
        finite = [values[np.isfinite(values)] for values in tables.values()]
        spreads = [np.std(np.log(values), ddof=1) for values in finite if values.size > 1]
        if spreads:
            sigma_ln[key.split("->")[0]] = float(max(spreads))
    return sigma_ln


def centre_of(nominal):
    """The grid point at the centre of the table in ln(slew) and ln(load).

    Refinement adds points unevenly, so the middle position of a refined index is not the centre. The
    unrefined index is geometric, and its centre point stays in the refined one."""
    return (lattice.snap(nominal["index"]["slew"], 0.5), lattice.snap(nominal["index"]["load"], 0.5))


def point_tag(pin, point):
    return f"p{pin}_{point[0]}_{point[1]}"


def wanted(arc, seeds, centre):
    """Seed lists each point of an arc needs: the centre every list, the other points the paired lists."""
    need = {}
    for point in lattice.points_of(arc):
        need[point] = list(seeds) + [seed for seed in arc["paired"] if seed not in seeds] \
            if point == centre else list(arc["paired"])
    return need


def run_cells(items, settings, levels, limits, conventions, root, workers, separate=None, side=None):
    """Pilot for sigma_ln, then the lattice and check points of every arc, for every (cell, corner, nominal).

    An arc whose check point is undecided gets the next extra seed list at all its points, and one whose
    check point misses gets lattice lines around it, each up to the count of the configuration. The
    separate seed lists of the quantile check run at the centre, with the seeds that separate gives per
    corner name. Every cell's rounds, its lists and the
    generators of side are flows of one pool, so a cell starts its next round as soon as its own decks
    are done, while the others still run."""
    states = start_states(items, settings, conventions, root, workers)
    flows = side.flows() if side is not None else {}
    for key, state in states.items():
        lists = list_requests({key: state}, settings, (separate or {}).get(state["corner"].name, ()))
        if lists:
            flows[("lists", key)] = lists_flow(states, lists, settings, conventions, root)
        flows[("cell", key)] = cell_flow(key, state, settings, levels, limits, conventions, root)
    done = spice.run_flows(flows, root, workers)
    if side is not None:
        side.take(done)
    return {(state["corner"].name, state["cell"].full): samples_of(state, settings["seeds"], settings["instances"])
            for state in states.values()}


def cell_flow(key, state, settings, levels, limits, conventions, root):
    """The rounds of one cell at one corner, each judged as soon as its own decks are done."""
    states = {key: state}
    for round_number in range(len(settings["extra_seeds"]) + settings["lattice_rounds"] + 1):
        requests, placed = lacking(states, settings, round_number == 0)
        if not requests:
            break
        outcome = yield from requests_flow(requests, settings["window_doublings"], conventions, root,
                                           f"sample{round_number}", settings["transients_per_deck"])
        store(states, outcome, placed)
        if not next_round(states, settings, levels, limits, round_number):
            break


def lists_flow(states, requests, settings, conventions, root):
    """The separate lists of one cell, which depend on no round."""
    outcome = yield from requests_flow(requests, settings["window_doublings"], conventions, root, "lists",
                                       settings["transients_per_deck"])
    store_lists(states, outcome)


def start_states(items, settings, conventions, root, workers):
    """Run state per (corner, cell): the pilot's spread and every arc's first lattice and check points.

    Each arc has the two fixed check points and the third at its nominal table's largest bend, which is
    found before any deck runs, so that nominal data without its record stops the step at once."""
    checks_of = {}
    for cell, corner, nominal in items:
        for entry in nominal["arcs"]:
            key = (corner.name, cell.name, entry["related_pin"])
            try:
                checks_of[key] = lattice.arc_checks(nominal["index"], entry)
            except lattice.LatticeError as error:
                raise lattice.LatticeError(f"{corner.name} {cell.full} {error}") from None

    requests = {}
    for cell, corner, nominal in items:
        centre = centre_of(nominal)
        requests[(corner.name, cell.name, settings["pilot_seed"])] = Request(
            cell, corner, settings["pilot_seed"], settings["pilot_instances"], nominal["index"]["load"][centre[1]],
            plan_of(cell, nominal, centre, {}), False)
    pilots = run_requests(requests, settings["window_doublings"], conventions, root, workers, "spread",
                          settings["transients_per_deck"])

    states = {}
    for cell, corner, nominal in items:
        edges, _, _, _ = pilots[(corner.name, cell.name, settings["pilot_seed"])]
        spread = window_spread({f"{tag[4:]}->{cell.output}": tables for tag, tables in edges.items()})
        measured = {entry["related_pin"] for entry in nominal["arcs"]}
        arcs = {f"{arc['related_pin']}->{cell.output}": {
                    "arc": arc, "lattice": lattice.lattice_of(nominal["index"]),
                    "checks": checks_of[(corner.name, cell.name, arc["related_pin"])],
                    "paired": [settings["seeds"][0]],
                    "points": {}, "extra": 0, "lines": 0}
                for arc in arcs_of(cell, nominal) if arc["related_pin"] in measured}
        states[(corner.name, cell.name)] = {
            "cell": cell, "corner": corner, "nominal": nominal, "centre": centre_of(nominal), "sigma_ln": spread,
            "arcs": arcs, "lists": {}, "leakage": {}, "failed": {}, "reasons": [], "windows": {}, "rounds": []}
    return states


def list_requests(states, settings, separate):
    """Requests of every arc at the centre on each separate seed list, with no leakage."""
    requests = {}
    for state in states.values():
        cell, corner, nominal = state["cell"], state["corner"], state["nominal"]
        plan = [transient(f"list_{arc['arc']['related_pin']}", arc["arc"], nominal, state["centre"],
                          state["sigma_ln"]) for arc in state["arcs"].values()]
        for seed in separate:
            requests[(corner.name, cell.name, seed)] = Request(cell, corner, seed, settings["instances"],
                                                               nominal["index"]["load"][state["centre"][1]],
                                                               list(plan), False)
    return requests


def store_lists(states, outcome):
    """Values of the separate lists into the run states."""
    for (corner_name, cell_name, seed), (edges, _, reasons, windows) in outcome.items():
        state = states[(corner_name, cell_name)]
        for name, arc in state["arcs"].items():
            state["lists"].setdefault(name, {})[seed] = edges[f"list_{arc['arc']['related_pin']}"]
        state["reasons"] += [f"seed {seed}: {text}" for text in reasons]


def lacking(states, settings, first):
    """Requests for the transients that some point still lacks, per seed list of each cell.

    The first round also carries the leakage states of every main seed list."""
    seeds, requests, placed = settings["seeds"], {}, {}
    for state in states.values():
        cell, corner, nominal = state["cell"], state["corner"], state["nominal"]
        load = nominal["index"]["load"][state["centre"][1]]
        for name, arc in state["arcs"].items():
            for point, needed in wanted(arc, seeds, state["centre"]).items():
                tag = point_tag(arc["arc"]["related_pin"], point)
                for seed in needed:
                    if seed in arc["points"].get(point, {}):
                        continue
                    key = (corner.name, cell.name, seed)
                    if key not in requests:
                        requests[key] = Request(cell, corner, seed, settings["instances"], load, [],
                                                first and seed in seeds)
                    requests[key].plan.append(transient(tag, arc["arc"], nominal, point, state["sigma_ln"]))
                    placed.setdefault(key, []).append((name, point, tag))
    return requests, placed


def store(states, outcome, placed):
    """Values per point and seed, and the leakage of the main seed lists, into the run states."""
    for key, (edges, leakage, reasons, windows) in outcome.items():
        corner_name, cell_name, seed = key
        state = states[(corner_name, cell_name)]
        for name, point, tag in placed.get(key, []):
            state["arcs"][name]["points"].setdefault(point, {})[seed] = edges[tag]
            state["windows"][f"{seed} {tag}"] = windows[tag] * 1e9
        state["reasons"] += [f"seed {seed}: {text}" for text in reasons]
        if leakage is None:
            continue
        found, failed = leakage
        for when, pins in found.items():
            for pin, values in pins.items():
                target = state["leakage"].setdefault(when, {})
                target[pin] = np.concatenate([target.get(pin, np.array([])), values])
        for when, pins in failed.items():
            for pin, value in pins.items():
                target = state["failed"].setdefault(when, {})
                target[pin] = target.get(pin, 0) + value


def next_round(states, settings, levels, limits, round_number):
    """Judge every arc's check points and give an undecided arc samples and a missed one lattice lines.

    Returns whether any arc changed, so that another round has something to run."""
    extra_seeds = list(settings["extra_seeds"])
    changed = False
    for state in states.values():
        samples = samples_of(state, settings["seeds"], settings["instances"])
        for name, arc in state["arcs"].items():
            checks = lattice.judge(samples["arcs"][name], arc_nominal(state["nominal"], name),
                                   state["nominal"]["index"], levels, limits, settings)
            verdicts = {check["verdict"] for check in checks}
            more_samples = "undecided" in verdicts and arc["extra"] < len(extra_seeds)

            # A point still undecided with no sample list left gets lattice lines, like a missed one
            refined = {tuple(check["point"]) for check in checks if check["verdict"] == "miss"
                       or (check["verdict"] == "undecided" and not more_samples)}
            action = []
            if refined and arc["lines"] < settings["lattice_rounds"]:
                added = lattice.refine(arc["lattice"], sorted(refined), state["nominal"]["index"], arc["checks"])
                if added:
                    action.append("lattice lines " + ", ".join(
                        f"{axis} {sorted(set(added[axis]) - set(arc['lattice'][axis]))}" for axis in added))
                    arc["lattice"] = added
                    arc["lines"] += 1
            if more_samples:
                arc["paired"].append(extra_seeds[arc["extra"]])
                arc["extra"] += 1
                action.append(f"seed {arc['paired'][-1]}")
            if action:
                changed = True
                state["rounds"].append(f"round {round_number} {name}: {', '.join(action)}")
    return changed


def arc_nominal(nominal, name):
    pin = name.split("->")[0]
    return next(entry for entry in nominal["arcs"] if entry["related_pin"] == pin)


def samples_of(state, seeds, count):
    """The samples dict of fit.py from a cell's run state: per arc and point the seeds and their values."""
    arcs = {}
    for name, arc in state["arcs"].items():
        points = {}
        for point, by_seed in arc["points"].items():
            order = [seed for seed in arc["paired"] if seed in by_seed] + \
                [seed for seed in seeds if seed in by_seed and seed not in arc["paired"]]
            tables = {table: np.concatenate([by_seed[seed][table] for seed in order])
                      for table in next(iter(by_seed.values()))}
            points[point] = {"seeds": order, "tables": tables}
        arcs[name] = {"lattice": {axis: list(values) for axis, values in arc["lattice"].items()},
                      "checks": [list(point) for point in arc["checks"]], "paired": list(arc["paired"]),
                      "points": points}
    lists = {}
    for name, by_seed in state.get("lists", {}).items():
        order = sorted(by_seed)
        lists[name] = {"seeds": order, "tables": {table: np.concatenate([by_seed[seed][table] for seed in order])
                                                  for table in next(iter(by_seed.values()))}}
    return {"seeds": list(seeds), "instances": count, "centre": list(state["centre"]), "arcs": arcs, "lists": lists,
            "leakage": state["leakage"], "failed": state["failed"],
            "pilot_sigma_ln": state["sigma_ln"], "windows_ns": state["windows"], "reasons": state["reasons"],
            "rounds": state["rounds"]}
