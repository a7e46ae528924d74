"""Nominal delay arcs, capacitance and leakage of the isolation latch."""

from . import between, characterise, constraint, spice
from .kit import LATCH_DATA as DATA, LATCH_ENABLE as ENABLE

STORAGE = {"state": ["IQ", "IQ_N"], "data_in": DATA, "enable": ENABLE}

# Storage loop of the kit netlist: a_476_47# holds the inverse of Q and a_629_21# holds Q.
# A hold state has two operating points, so the leakage op is steered by nodesets and its Q is checked.
LOOP_INVERSE, LOOP_TRUE = "a_476_47#", "a_629_21#"


def data_arc():
    """D to Q while SLEEP_B is high; Q starts low before the rising D edge."""
    return {"related_pin": DATA, "timing_sense": "positive_unate", "timing_type": "combinational",
            "sides": [{ENABLE: 1}], "start": [0]}


def enable_arc():
    """SLEEP_B rising writes D to Q; Q starts low, so the first measured edge is Q rising."""
    return {"related_pin": ENABLE, "timing_sense": "non_unate", "timing_type": "rising_edge",
            "sides": [{}], "start": [0]}


def edges_from(close1, window, ramp, quick):
    """Edge times from the first closing SLEEP_B edge on, each edge followed by a window.

    D rises while SLEEP_B is low, and SLEEP_B rises (Q rises). SLEEP_B falls, D falls, and SLEEP_B rises
    again (Q falls)."""
    times = {"close1": close1}
    times["data1"] = times["close1"] + quick + window
    times["first"] = times["data1"] + quick + window
    times["close2"] = times["first"] + ramp + window
    times["data2"] = times["close2"] + quick + window
    times["second"] = times["data2"] + quick + window
    times["stop"] = times["second"] + ramp + window
    # ngspice refuses a find at the stop time, as in characterise.timing
    times["last"] = times["stop"] - window / 1000
    times.update(ramp=ramp, quick=quick, window=window)
    return times


def enable_timing(window, ramp, quick):
    """Edge times of the enable deck, where a SLEEP_B pulse first writes 0."""
    write = window / 50
    return {"write": write, **edges_from(write + quick + window, window, ramp, quick)}


def sample_timing(window, ramp, quick):
    """Edge times of the enable arc in a sample deck, whose sources are pulses that alter can change.

    SLEEP_B starts high with D low, so the operating point is transparent and Q starts low, and each
    rising SLEEP_B edge follows the same settled state as in enable_timing."""
    return edges_from(window / 50, window, ramp, quick)


# Print steps of a sample transient of the enable arc, 250 a window as in the plain arcs' sample transients
SAMPLE_STEPS = 1500


def sample_alters(vdd, times):
    """Alter lines that turn the D and SLEEP_B pulse sources of a sample deck into the enable stimulus.

    SLEEP_B is one periodic pulse from high to low, so its fall takes the quick edge and its rise the
    measured ramp. Its third fall lands on the stop time and is never simulated."""
    quick, ramp = times["quick"], times["ramp"]
    enable = [vdd, 0, times["close1"], quick, ramp, times["first"] - times["close1"] - quick,
              times["close2"] - times["close1"]]
    data = [0, vdd, times["data1"], quick, quick, times["data2"] - times["data1"] - quick, 4 * times["stop"]]
    return [f"alter @vin_{pin}[pulse] = [ " + " ".join(f"{value:.12e}" for value in values) + " ]"
            for pin, values in ((ENABLE, enable), (DATA, data))]


def enable_sources(tag, vdd, ramp, times):
    """PWL sources of D and SLEEP_B for one instance of the enable deck."""
    quick = times["quick"]
    enable = [(0, 0), (times["write"], 0), (times["write"] + quick, vdd), (times["close1"], vdd),
              (times["close1"] + quick, 0), (times["first"], 0), (times["first"] + ramp, vdd),
              (times["close2"], vdd), (times["close2"] + quick, 0), (times["second"], 0),
              (times["second"] + ramp, vdd)]
    data = [(0, 0), (times["data1"], 0), (times["data1"] + quick, vdd), (times["data2"], vdd),
            (times["data2"] + quick, 0)]
    return [characterise.pwl(f"en_{tag}", f"en_{tag}", enable), characterise.pwl(f"d_{tag}", f"d_{tag}", data)]


def enable_measurements(tag, enable_node, output_node, vdd, conventions, times):
    """The same names as characterise.edge_measurements, each search started at its SLEEP_B edge."""
    thresholds = conventions["thresholds"]
    lines = [f"meas tran pre_{tag} find v({output_node}) at={times['first']:.6e}",
             f"meas tran mid_{tag} find v({output_node}) at={times['second']:.6e}",
             f"meas tran end_{tag} find v({output_node}) at={times['last']:.6e}"]
    for number, (start, output_edge) in enumerate(((times["first"], "rise"), (times["second"], "fall")), 1):
        after = f"td={start:.12e}"
        trig = thresholds["input_threshold_pct_rise"] / 100 * vdd
        targ = thresholds[f"output_threshold_pct_{output_edge}"] / 100 * vdd
        lines.append(f"meas tran delay{number}_{tag} trig v({enable_node}) val={trig:.6g} {after} rise=1 "
                     f"targ v({output_node}) val={targ:.6g} {after} {output_edge}=1")
        low, high = characterise.slew_band(conventions, output_edge)
        begin, end = (low, high) if output_edge == "rise" else (high, low)
        lines.append(f"meas tran slew{number}_{tag} trig v({output_node}) val={begin * vdd:.6g} {after} "
                     f"{output_edge}=1 targ v({output_node}) val={end * vdd:.6g} {after} {output_edge}=1")
        settled = (1 - characterise.SETTLED_SHARE) if output_edge == "rise" else characterise.SETTLED_SHARE
        lines.append(f"meas tran settle{number}_{tag} when v({output_node})={settled * vdd:.6g} {after} "
                     f"{output_edge}=1")
    return lines


ENABLE_STEPS = 7000


def enable_deck(cell, corner, points, window, quick_slew, conventions):
    """Deck of the SLEEP_B arc: an instance with its own sources and load per (slew, load)."""
    sources, instances, measurements = [], [], []
    longest = max(characterise.ramp_time(slew, conventions) for _, slew, _ in points)
    quick = characterise.ramp_time(quick_slew, conventions)
    times = enable_timing(window, longest, quick)
    for tag, slew, load in points:
        ramp = characterise.ramp_time(slew, conventions)
        enable_node, data_node = f"en_{tag}", f"d_{tag}"
        output_node = f"{characterise.LOAD_NODE}_{tag}"
        sources += enable_sources(tag, corner.vdd, ramp, times)
        instances.append(characterise.instance(cell, tag, {DATA: data_node, ENABLE: enable_node}, output_node))
        instances.append(f"cload_{tag} {output_node} 0 {load * 1e-12:.6e}")
        measurements += enable_measurements(tag, enable_node, output_node, corner.vdd, conventions, times)
    # Seven windows in one run, so the print step keeps the arc deck's thousand points a window
    times["steps"] = ENABLE_STEPS
    values = {"models": corner.models, "section": corner.section, "netlist": corner.netlist,
              "temp": corner.temp, "vdd": corner.vdd, "options": spice.OPTIONS,
              "sources": "\n".join(sources), "instances": "\n".join(instances),
              "transients": "\n".join([f"tran {times['stop'] / ENABLE_STEPS:.6e} {times['stop']:.6e}",
                                       *measurements])}
    return spice.render("arc.sp", values), times


def units_of(cell, corner, slews, loads, window, label, quick_slew):
    """Units of both arcs; the enable arc's other edges take quick_slew."""
    arcs = (data_arc(), {**enable_arc(), "quick_slew": quick_slew})
    return [characterise.Unit(cell, corner, arc, slews, loads, window, label) for arc in arcs]


def capacitance_deck(cell, corner, slew, load, window, conventions):
    """D with SLEEP_B high (Q follows) and SLEEP_B with D low (Q holds 0); the charge each source gives."""
    vdd, node = corner.vdd, characterise.LOAD_NODE
    ramp = characterise.ramp_time(slew, conventions)
    times = characterise.timing(window, ramp)
    # SLEEP_B starts high so that the operating point is transparent and Q is known.
    # Both inputs are PWL from the same times, because a PULSE corner a few digits off a PWL corner
    # stalls the time step.
    sources = [characterise.pwl(f"in_{DATA}", f"in_{DATA}",
                                [(0, 0), (times["first"], 0), (times["first"] + ramp, vdd), (times["second"], vdd),
                                 (times["second"] + ramp, 0)]),
               characterise.pwl(f"in_{ENABLE}", f"in_{ENABLE}",
                                [(0, vdd), (times["first"], vdd), (times["first"] + ramp, 0), (times["second"], 0),
                                 (times["second"] + ramp, vdd)]),
               f"vside_{DATA}_{ENABLE} side_{DATA}_{ENABLE} 0 {vdd}",
               f"vside_{ENABLE}_{DATA} side_{ENABLE}_{DATA} 0 0"]
    instances = [characterise.instance(cell, DATA, {DATA: f"in_{DATA}", ENABLE: f"side_{DATA}_{ENABLE}"},
                                       f"{node}_{DATA}"),
                 characterise.instance(cell, ENABLE, {ENABLE: f"in_{ENABLE}", DATA: f"side_{ENABLE}_{DATA}"},
                                       f"{node}_{ENABLE}")]
    measurements = []
    for pin, first_edge in ((DATA, "rise"), (ENABLE, "fall")):
        second_edge = "fall" if first_edge == "rise" else "rise"
        instances.append(f"cload_{pin} {node}_{pin} 0 {load * 1e-12:.6e}")
        measurements.append(f"meas tran charge_{first_edge}_{pin} integ i(vin_{pin}) "
                            f"from=0 to={times['second']:.6e}")
        measurements.append(f"meas tran charge_{second_edge}_{pin} integ i(vin_{pin}) "
                            f"from={times['second']:.6e} to={times['last']:.6e}")
        measurements.append(f"meas tran end_{pin} find v({node}_{pin}) at={times['last']:.6e}")
    values = {"models": corner.models, "section": corner.section, "netlist": corner.netlist,
              "temp": corner.temp, "vdd": vdd, "options": spice.OPTIONS,
              "sources": "\n".join(sources), "instances": "\n".join(instances),
              "step": f"{times['stop'] / 4000:.6e}", "stop": f"{times['stop']:.6e}",
              "measurements": "\n".join(measurements)}
    return spice.render("capacitance.sp", values)


def read_capacitance(result, cell, vdd):
    """Rise and fall capacitance (pF) of D and SLEEP_B, charge over swing."""
    pins, misses = {}, []
    # Q ends low in both instances: D returns low while transparent, and SLEEP_B moves with D low
    for pin in (DATA, ENABLE):
        found, reason = characterise.pin_capacitance(result, cell, pin, vdd, 0)
        if reason:
            misses.append({"what": f"{cell.full} {pin} capacitance", "reason": reason})
            continue
        pins[pin] = found
    return pins, misses


def leakage_states(stored):
    """Input states that keep Q at the stored value: transparent first, then the two holds."""
    return [{DATA: stored, ENABLE: 1, "Q": stored}, {DATA: stored, ENABLE: 0, "Q": stored},
            {DATA: 1 - stored, ENABLE: 0, "Q": stored}]


def nodesets(stored, vdd, instances):
    """One .nodeset line per (instance, output node) that steers its storage loop to the stored value."""
    return [f".nodeset v({name}.{LOOP_INVERSE})={vdd * (1 - stored)} v({name}.{LOOP_TRUE})={vdd * stored} "
            f"v({output})={vdd * stored}" for name, output in instances]


def leakage_deck(cell, corner, stored, netlist=None):
    """characterise.leakage_deck for the states of one stored value, steered there by nodesets."""
    steer = nodesets(stored, corner.vdd, [("xcell", characterise.LOAD_NODE)])
    return characterise.leakage_deck(cell, corner, leakage_states(stored), steer, netlist)


def read_leakage(results, cell, vdd):
    """States of both stored values, with the rules of characterise.read_leakage and Q as the stored value."""
    states, misses = [], []
    for stored, result in enumerate(results):
        found, missed = characterise.read_leakage(result, cell, vdd, leakage_states(stored), lambda state: state["Q"])
        states += found
        misses += missed
    return states, misses


# Pulse index refinement: rounds, and points added to one latch's index at most
PULSE_ROUNDS = 4
PULSE_POINTS = 6


def constraints(items, conventions, limits, root, workers):
    """Setup, hold and pulse width of every (cell, corner, slews, load, arcs, pilot settle) in one pool.

    The window is three times the grid's slowest settling at the smallest load, or the pilot's where no
    arc was kept. Each table is also bisected at the arithmetic middle of every index interval in both
    axes, in the same pool. The pulse index gains the middle of each interval that misses, round by
    round, and a table that still misses a middle is left out with its error. Returns per (corner, cell
    name) the latch fields of the nominal JSON and the misses."""
    plans = []
    for cell, corner, slews, load, arcs, settle in items:
        if arcs:
            settle = max(row[0] for arc in arcs for row in arc["settle"])
        window = characterise.WINDOW_FACTOR * settle * 1e-9
        _, searches = between.points(between.planned_tables(constraint.constraint_index(slews)),
                                     between.arithmetic_middles)
        plans.append((cell, corner, slews, load, window,
                      constraint.nominal_jobs(cell, corner, slews, load, window, conventions),
                      between.jobs(cell, corner, searches, window, load, conventions, "middle")))
    results = spice.run_all([job for *_, grid, middle in plans for job, _ in grid + middle], root, workers)
    found, pulses, start = {}, {}, 0
    for cell, corner, slews, load, window, grid, middle in plans:
        tables, misses = constraint.nominal_tables(results[start:start + len(grid)], grid, slews)
        start += len(grid)
        measured = between.boundaries(results[start:start + len(middle)], middle)
        start += len(middle)
        found[(corner.name, cell.name)] = {
            "data": {"latch": True, "storage": STORAGE, "constraints": tables,
                     "constraint_deck": {"window_ns": window * 1e9, "load": load}},
            "misses": [{"what": f"{cell.full} constraint {text.split(':')[0]}", "reason": text.split(": ", 1)[1]}
                       for text in misses]}
        if tables is not None:
            pulses[(corner.name, cell.name)] = Pulse(cell, corner, load, window, tables, measured)

    # Rounds of the pulse index, every latch's decks of a round in one pool
    for round_number in range(1, PULSE_ROUNDS + 1):
        planned = {key: pulse.next_jobs(round_number, limits, conventions) for key, pulse in pulses.items()}
        planned = {key: jobs for key, jobs in planned.items() if jobs}
        if not planned:
            break
        results = spice.run_all([job for jobs in planned.values() for job, _ in jobs], root, workers)
        start = 0
        for key, jobs in planned.items():
            pulses[key].take(results[start:start + len(jobs)], jobs)
            start += len(jobs)

    # Tables that still miss a middle point are left out
    for key, pulse in pulses.items():
        entry = found[key]
        tables = pulse.tables()
        others = [group for group in tables if group["timing_type"] != "min_pulse_width"]
        records = between.judge(between.points(between.tables_of_groups(others), between.arithmetic_middles)[0],
                                pulse.measured, limits) + pulse.records(limits)
        tables, left = between_kept(tables, records, pulse.failed)
        entry["data"].update({"constraints": tables, "constraint_left_out": left,
                              "pulse_refinement": {"added": pulse.added, "rounds": pulse.rounds}})
        entry["misses"] += [{"what": f"{pulse.cell.full} {item['table']} between index points",
                             "reason": item["reason"]} for item in left]
    return found


class Pulse:
    """The pulse-width table of one latch at one corner while its index gains points.

    The first round's middles carry the tags of between.points, by interval; later searches are tagged
    by a number per transition, so that a point keeps its tag when the index grows."""

    def __init__(self, cell, corner, load, window, tables, measured):
        self.cell, self.corner, self.load, self.window = cell, corner, load, window
        self.groups = tables
        group = next(group for group in tables if group["timing_type"] == "min_pulse_width")
        self.first = list(group["index_1"])
        self.index = list(self.first)
        self.values = dict(zip(self.index, group["rise_constraint"]))
        self.measured = dict(measured)
        self.added, self.rounds, self.numbers, self.failed = [], 0, {}, None
        self.pending, self.searches = [], {}

    def table(self):
        return between.Table("min_pulse_width", "rise", self.index, None, [self.values[t] for t in self.index])

    def tables(self):
        """Every constraint group, the pulse on its grown index."""
        found = [group for group in self.groups if group["timing_type"] != "min_pulse_width"]
        group = next(group for group in self.groups if group["timing_type"] == "min_pulse_width")
        found.append({**group, "index_1": self.index, "rise_constraint": [self.values[t] for t in self.index]})
        return found

    def tags_at(self, middle):
        first = between.arithmetic_middles(self.first)
        if middle in first:
            return [f"pulse_{edge}_{first.index(middle)}" for edge in ("rise", "fall")]
        number = self.numbers.get(("middle", middle))
        return [f"pulse_{edge}_m{number}" for edge in ("rise", "fall")]

    def records(self, limits):
        """The table read at the middle of each interval of its index against the boundary there."""
        points = [between.Point(self.table(), middle, None, self.tags_at(middle))
                  for middle in between.arithmetic_middles(self.index)]
        return between.judge(points, self.measured, limits)

    def next_jobs(self, round_number, limits, conventions):
        """Decks of the next round: a pulse at the middle of each interval that misses, within the count,
        and the middles of the intervals that it makes."""
        room = PULSE_POINTS - len(self.added)
        new = [record["related"] for record in self.records(limits) if record["verdict"] != "pass"]
        new = new[:max(0, room)] if self.failed is None else []
        if not new:
            return []
        self.rounds = round_number
        grid, middles = [], []
        index = sorted(self.index + new)
        for related in new:
            number = self.numbers.setdefault(("point", related), len(self.numbers))
            grid += [constraint.Search("pulse", edge, related, None, f"pulse_{edge}_p{number}")
                     for edge in ("rise", "fall")]
            position = index.index(related)
            for middle in ((index[position - 1] + related) / 2, (related + index[position + 1]) / 2):
                number = self.numbers.setdefault(("middle", middle), len(self.numbers))
                middles += [constraint.Search("pulse", edge, middle, None, f"pulse_{edge}_m{number}")
                            for edge in ("rise", "fall")]
        self.pending = new
        name = f"{self.corner.name}_{self.cell.name}"
        return [(spice.Job(f"constraint_{name}_{search.tag}", constraint.deck(
            self.cell, self.corner, [search], self.window, self.load, conventions)), [search]) for search in grid] + \
            between.jobs(self.cell, self.corner, {search.tag: search for search in middles}, self.window, self.load,
                         conventions, "middle")

    def take(self, results, jobs):
        """The round's boundaries: each new pulse is the longer of writing a 1 and a 0. A pulse without
        a boundary ends the refinement and leaves the table out."""
        read = {}
        for result, (job, group) in zip(results, jobs):
            if job.name.startswith("middle_"):
                self.measured.update(between.boundaries([result], [(job, group)]))
                continue
            if result.errors:
                raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
            read.update(constraint.read(result, group, 1))
        for related in self.pending:
            number = self.numbers[("point", related)]
            entries = [read[f"pulse_{edge}_p{number}"] for edge in ("rise", "fall")]
            reasons = [text for entry in entries for text in entry["reasons"]]
            if reasons:
                self.failed = f"the pulse at {related:.4g} ns has no boundary, {'; '.join(reasons)}"
                continue
            self.values[related] = max(entry["boundaries"][0] for entry in entries)
            self.index = sorted(self.index + [related])
            self.added.append(related)


def between_kept(tables, records, failed=None):
    """The constraint groups without each table that misses a middle point, and the tables left out with
    the reasons; a group that keeps no table goes. failed leaves the pulse table out with its reason."""
    reasons = {}
    for record in between.missing(records):
        reasons.setdefault(record["table"], []).append(between.describe(record))
    left = [{"table": table, "reason": f"{len(texts)} of the table's middle points miss, " + "; ".join(texts)}
            for table, texts in reasons.items()]
    if failed:
        left.append({"table": "min_pulse_width rise_constraint", "reason": failed})
    return constraint.without_tables(tables, {entry["table"] for entry in left}), left
