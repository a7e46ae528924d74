"""Setup, hold and minimum pulse width of the isolation latch, each boundary bisected inside its deck."""

import collections

from . import characterise, margin, spice
from .kit import LATCH_DATA as DATA, LATCH_ENABLE as ENABLE

# A setup sample passes when Q reaches its 50% point no later than this many times its own undisturbed
# D-to-Q delay after the D edge, and a pulse likewise after its rising edge
PUSH_OUT = 1.3
BISECTION_STEPS = 12

Search = collections.namedtuple("Search", "kind edge related constrained tag")

# Control vectors of each instance that live through the whole deck
PERSISTENT = ("edge", "pass", "passing", "failing", "deadline", "dstart", "dend", "fall", "fallend", "cross", "qend",
              "qdead", "qpeak")
# A measure that fails leaves its vector as it was, so each is reset to a level that fails every rule
UNREAD = 1e3


class ConstraintError(Exception):
    pass


def constraint_index(slews):
    """Three related or constrained transitions: the corner's first and last slew and their mean, the shape
    of the shipped constraint templates."""
    return [slews[0], (slews[0] + slews[-1]) / 2, slews[-1]]


def searches(slews):
    """Every search of a corner: setup and hold for D rising and falling on the 3 x 3 grid, and the width
    of a SLEEP_B high pulse at three transitions."""
    index = constraint_index(slews)
    found = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for i, related in enumerate(index):
                for j, constrained in enumerate(index):
                    found.append(Search(kind, edge, related, constrained, f"{kind}_{edge}_{i}_{j}"))
    # A pulse must write either value, so both are searched and the longer is written
    found += [Search("pulse", edge, related, None, f"pulse_{edge}_{i}") for edge in ("rise", "fall")
              for i, related in enumerate(index)]
    return found


def levels(edge, vdd):
    """Old and new level of D (setup, hold) or of the data that the pulse writes."""
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def schedule(kind, window, enable_ramp, data_ramp):
    """Fixed times of one search: the closing SLEEP_B edge or the pulse start, the end, and the range of
    the bisected offset or width (first failing, then passing)."""
    if kind == "setup":
        close = 2 * window + data_ramp
        return {"close": close, "end": close + enable_ramp + data_ramp + 2 * window,
                "fail": -window / 2, "pass": window}
    if kind == "hold":
        close = window + data_ramp
        return {"close": close, "end": close + enable_ramp + data_ramp + 2 * window,
                "fail": -window / 2, "pass": window}
    # The pulse cannot be shorter than one ramp, where it becomes a triangle
    start = 3 * window + 2 * enable_ramp + data_ramp
    return {"close": window, "write": 2 * window + enable_ramp, "start": start,
            "end": start + 3 * enable_ramp + 3 * window, "fail": 1.001 * enable_ramp,
            "pass": enable_ramp + 2 * window}


def source_lines(search, tag, vdd, times, enable_ramp, data_ramp):
    """D and SLEEP_B of one instance, with the bisected edge where the control block will move it."""
    old, new = levels(search.edge, vdd)
    if search.kind == "pulse":
        enable = [(0, vdd), (times["close"], vdd), (times["close"] + enable_ramp, 0), (times["start"], 0),
                  (times["start"] + enable_ramp, vdd), (times["start"] + times["pass"], vdd),
                  (times["start"] + times["pass"] + enable_ramp, 0)]
        data = [(0, old), (times["write"], old), (times["write"] + data_ramp, new)]
    else:
        enable = [(0, vdd), (times["close"], vdd), (times["close"] + enable_ramp, 0)]
        data = [(0, old), (times["close"], old), (times["close"] + data_ramp, new)]
    return [characterise.pwl(f"en_{tag}", f"en_{tag}", enable), characterise.pwl(f"d_{tag}", f"d_{tag}", data)]


def alter_lines(search, tag, vdd, times, enable_ramp, data_ramp, value):
    """Control lines that move the bisected edge to the offset or width held in the vector named value."""
    old, new = levels(search.edge, vdd)
    middle = times["close"] + enable_ramp / 2
    if search.kind == "pulse":
        # The width runs between the 50% points of the two SLEEP_B ramps
        return [f"let dstart_{tag} = {times['start']:.12e}",
                f"let fall_{tag} = {times['start']:.12e} + {value}",
                f"let fallend_{tag} = fall_{tag} + {enable_ramp:.12e}",
                f"alter @ven_{tag}[pwl] = [ 0 {vdd} {times['close']:.12e} {vdd} "
                f"{times['close'] + enable_ramp:.12e} 0 {times['start']:.12e} 0 "
                f"{times['start'] + enable_ramp:.12e} {vdd} $&fall_{tag} {vdd} $&fallend_{tag} 0 ]"]
    sign = "-" if search.kind == "setup" else "+"
    return [f"let dstart_{tag} = {middle:.12e} {sign} {value} - {data_ramp / 2:.12e}",
            f"let dend_{tag} = dstart_{tag} + {data_ramp:.12e}",
            f"alter @vd_{tag}[pwl] = [ 0 {old} $&dstart_{tag} {old} $&dend_{tag} {new} ]"]


def verdict_lines(search, tag, output, vdd, times, data_ramp):
    """Control lines that set pass_TAG to 1 where the instance passed the last transient, else 0."""
    old, new = levels(search.edge, vdd)
    rail = characterise.RAIL_SHARE * vdd
    last = times["end"] - times["end"] / 1000
    lines = [f"let qend_{tag} = {UNREAD}", f"let qdead_{tag} = {UNREAD}", f"let qpeak_{tag} = {UNREAD}",
             f"meas tran qend_{tag} find v({output}) at={last:.12e}"]
    near_new = f"abs(qend_{tag} - {new}) le {rail:.6g}"
    if search.kind in ("setup", "pulse"):
        # Q past 50% toward the new data by the push-out deadline, and at the new rail at the end. For a
        # pulse the deadline runs from its rising edge, so that a pulse which only just flips the latch
        # late does not pass.
        lines += [f"let deadline_{tag} = dstart_{tag} + {data_ramp / 2:.12e} + {PUSH_OUT} * du_{tag}",
                  f"if deadline_{tag} gt {last:.12e}", f"let deadline_{tag} = {last:.12e}", "end",
                  f"if deadline_{tag} lt dstart_{tag}", f"let deadline_{tag} = dstart_{tag}", "end",
                  f"meas tran qdead_{tag} find v({output}) at=$&deadline_{tag}",
                  f"let pass_{tag} = ({near_new}) * (abs(qdead_{tag} - {new}) le {vdd / 2:.6g}) * (du_{tag} gt 0)"]
    elif search.kind == "hold":
        # Q keeps the old data within 10% of its rail from the closing edge on
        extreme = "max" if old == 0 else "min"
        lines += [f"meas tran qpeak_{tag} {extreme} v({output}) from={times['close']:.12e} to={last:.12e}",
                  f"let pass_{tag} = (abs(qend_{tag} - {old}) le {rail:.6g}) * (abs(qpeak_{tag} - {old}) le {rail:.6g})"]
    return lines


def reference_lines(timed, vdd):
    """Control lines that set du_TAG to each instance's D-to-Q delay in the last transient, or -1 where Q
    never crossed."""
    lines = []
    for search, tag, output, times, enable_ramp, data_ramp in timed:
        _, new = levels(search.edge, vdd)
        direction = "rise" if new else "fall"
        lines += [f"let du_{tag} = -1", f"let cross_{tag} = -1",
                  f"meas tran cross_{tag} when v({output})={vdd / 2:.6g} {direction}=1 td=$&dstart_{tag}",
                  f"if cross_{tag} gt 0", f"let du_{tag} = cross_{tag} - dstart_{tag} - {data_ramp / 2:.12e}", "end"]
    return lines


def deck(cell, corner, group, window, load, conventions, count=1, seed=1, steps=BISECTION_STEPS, brackets=None,
         largest_step=None):
    """One deck of searches that share a window, each on count instances with their own sources.

    brackets may give a search's (failing, passing) ends in seconds in place of its schedule's, and
    largest_step a bound in seconds on the time step below the deck's own of a 7,000th of the run.
    A setup or pulse instance first takes its reference D-to-Q delay with the edge at its schedule's
    passing end, a full window before the closing edge or a pulse two windows long, whatever its bracket.
    Every instance then runs at the passing end of its range and at the failing end, and steps rounds of
    bisection move each instance's edge alone. Each instance prints its last failing and passing values."""
    vdd = corner.vdd
    sources, instances, control = [], [], []
    instance_tags = []
    for search in group:
        enable_ramp = characterise.ramp_time(search.related, conventions)
        data_ramp = characterise.ramp_time(search.constrained or search.related, conventions)
        times = schedule(search.kind, window, enable_ramp, data_ramp)
        times["reference"] = times["pass"]
        if brackets and search.tag in brackets:
            times["fail"], times["pass"] = brackets[search.tag]
        for number in range(count):
            tag = f"{search.tag}_{number}"
            output = f"{characterise.LOAD_NODE}_{tag}"
            sources += source_lines(search, tag, vdd, times, enable_ramp, data_ramp)
            instances.append(characterise.instance(cell, tag, {DATA: f"d_{tag}", ENABLE: f"en_{tag}"}, output))
            instances.append(f"cload_{tag} {output} 0 {load * 1e-12:.6e}")
            instance_tags.append((search, tag, output, times, enable_ramp, data_ramp))
    stop = max(times["end"] for _, _, _, times, _, _ in instance_tags)
    step = stop / 7000 if largest_step is None else min(stop / 7000, largest_step)

    def run(value_of):
        lines = []
        for search, tag, output, times, enable_ramp, data_ramp in instance_tags:
            lines += [f"let edge_{tag} = {value_of(tag, times)}"]
            lines += alter_lines(search, tag, vdd, times, enable_ramp, data_ramp, f"edge_{tag}")
        lines.append(f"tran {step:.6e} {stop:.6e}")
        return lines

    # Every vector that outlives a transient is made before the first one, because a vector first made
    # after a transient belongs to its plot and goes with it at destroy all
    for search, tag, output, times, enable_ramp, data_ramp in instance_tags:
        control += [f"let {name}_{tag} = 0" for name in PERSISTENT]
        control += [f"let lo_{tag} = {times['fail']:.12e}", f"let hi_{tag} = {times['pass']:.12e}",
                    f"let du_{tag} = 1"]

    # Reference delay of each setup and pulse instance, held for every run after it. A reference taken in
    # the run being judged would be met by definition, so it gets a transient of its own unless every
    # passing end is the reference edge itself, as in the nominal decks.
    timed = [entry for entry in instance_tags if entry[0].kind in ("setup", "pulse")]
    apart = any(times["reference"] != times["pass"] for _, _, _, times, _, _ in timed)
    if apart:
        control += run(lambda tag, times: f"{times['reference']:.12e}")
        control += reference_lines(timed, vdd)
        control.append("destroy all")

    # Passing end
    control += run(lambda tag, times: f"hi_{tag}")
    if not apart:
        control += reference_lines(timed, vdd)
    for search, tag, output, times, enable_ramp, data_ramp in instance_tags:
        control += verdict_lines(search, tag, output, vdd, times, data_ramp)
        control.append(f"let passing_{tag} = pass_{tag}")
    control.append("destroy all")

    # Failing end
    control += run(lambda tag, times: f"lo_{tag}")
    for search, tag, output, times, enable_ramp, data_ramp in instance_tags:
        control += verdict_lines(search, tag, output, vdd, times, data_ramp)
        control.append(f"let failing_{tag} = 1 - pass_{tag}")
    control.append("destroy all")

    # Bisection, bounded by count
    control.append(f"repeat {steps}")
    control += run(lambda tag, times: f"(lo_{tag} + hi_{tag}) / 2")
    for search, tag, output, times, enable_ramp, data_ramp in instance_tags:
        control += verdict_lines(search, tag, output, vdd, times, data_ramp)
        control += [f"if pass_{tag} gt 0", f"let hi_{tag} = edge_{tag}", "else", f"let lo_{tag} = edge_{tag}", "end"]
    control += ["destroy all", "end"]

    # Results under their own names, apart from every measure
    for search, tag, output, times, enable_ramp, data_ramp in instance_tags:
        for name, vector in (("low", f"lo_{tag}"), ("high", f"hi_{tag}"), ("undisturbed", f"du_{tag}"),
                             ("passing", f"passing_{tag}"), ("failing", f"failing_{tag}")):
            control += [f"let result_{name}_{tag} = {vector}", f"print result_{name}_{tag}"]

    values = {"models": corner.models, "section": corner.section, "netlist": corner.netlist, "temp": corner.temp,
              "seed": seed, "vdd": vdd, "options": spice.OPTIONS, "sources": "\n".join(sources),
              "instances": "\n".join(instances), "control": "\n".join(control)}
    return spice.render("constraint.sp", values)


def read(result, group, count):
    """Per search the boundary of each instance in ns, or the reason it has none.

    The boundary is the passing end of the last bisection interval, so the written value errs long."""
    found = {}
    for search in group:
        boundaries, reasons = [], []
        for number in range(count):
            tag = f"{search.tag}_{number}"
            values = {name: result.get(f"result_{name}_{tag}")
                      for name in ("low", "high", "undisturbed", "passing", "failing")}
            missing = [name for name, value in values.items() if value is None]
            if missing:
                reasons.append(f"instance {number}: no {', '.join(missing)} printed")
            elif values["passing"] < 0.5:
                # After a failing passing end the bisection still moves, so the ends printed are its last interval
                ends = f"at both ends of its range, and its bisection ended between {values['low'] * 1e9:.4g} and " \
                    f"{values['high'] * 1e9:.4g} ns" \
                    if values["failing"] > 0.5 else f"even at {values['high'] * 1e9:.4g} ns"
                reasons.append(f"instance {number}: fails {ends}"
                               + (", no reference delay" if search.kind in ("setup", "pulse") and values["undisturbed"] <= 0
                                  else ""))
            elif values["failing"] < 0.5 and search.kind == "pulse":
                # A pulse that still writes when it is one ramp long, a triangle, has that width as its
                # boundary, as the shipped tables have at slow transitions
                boundaries.append(values["low"] * 1e9)
                continue
            elif values["failing"] < 0.5:
                reasons.append(f"instance {number}: passes even at {values['low'] * 1e9:.4g} ns, the end of its range")
            else:
                boundaries.append(values["high"] * 1e9)
                continue
            boundaries.append(None)
        found[search.tag] = {"search": search, "boundaries": boundaries, "reasons": reasons}
    return found


def groups(found):
    """Searches that share a deck: one kind at one related transition, and the pulses together."""
    decks = collections.OrderedDict()
    for search in found:
        key = search.kind if search.kind == "pulse" else f"{search.kind}_{search.tag.split('_')[2]}"
        decks.setdefault(key, []).append(search)
    return decks


def tables(read_found, slews):
    """Liberty constraint groups from the boundary of each search, or the reasons a table is incomplete."""
    index = constraint_index(slews)
    by_tag = {tag: entry["boundaries"][0] for tag, entry in read_found.items()}
    # Each search has one instance in the nominal decks, so a reason means its entry has no boundary
    misses = [f"{tag}: {'; '.join(entry['reasons'])}" for tag, entry in read_found.items() if entry["reasons"]]
    found = []
    for kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
        group = {"timing_type": timing_type, "related_pin": ENABLE, "pin": DATA, "index_1": index,
                 "index_2": index}
        for edge in ("rise", "fall"):
            group[f"{edge}_constraint"] = [[by_tag[f"{kind}_{edge}_{i}_{j}"] for j in range(3)] for i in range(3)]
        found.append(group)
    found.append({"timing_type": "min_pulse_width", "related_pin": ENABLE, "pin": ENABLE,
                  "related_output_pin": "Q", "index_1": index,
                  "rise_constraint": [None if misses else max(by_tag[f"pulse_rise_{i}"], by_tag[f"pulse_fall_{i}"])
                                      for i in range(3)]})
    return (None if misses else found), misses


def nominal_jobs(cell, corner, slews, load, window, conventions, steps=BISECTION_STEPS):
    """Decks of the nominal setup, hold and pulse width searches of the latch at one corner."""
    decks = groups(searches(slews))
    return [(spice.Job(f"constraint_{corner.name}_{cell.name}_{key}",
                       deck(cell, corner, group, window, load, conventions, 1, 1, steps)), group)
            for key, group in decks.items()]


def nominal_tables(results, jobs, slews):
    """Setup, hold and pulse width tables from the results of nominal_jobs, or None with the misses."""
    found = {}
    for result, (_, group) in zip(results, jobs):
        if result.errors:
            raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
        found.update(read(result, group, 1))
    return tables(found, slews)


def nominal(cell, corner, slews, load, window, conventions, root, workers, steps=BISECTION_STEPS):
    """Nominal setup, hold and pulse width tables of the latch at one corner, or None with the misses."""
    jobs = nominal_jobs(cell, corner, slews, load, window, conventions, steps)
    return nominal_tables(spice.run_all([job for job, _ in jobs], root, workers), jobs, slews)


# Functional-yield margin from Monte Carlo samples at the centre of each table

CENTRE = ("setup_rise_1_1", "setup_fall_1_1", "hold_rise_1_1", "hold_fall_1_1", "pulse_rise_1", "pulse_fall_1")
TABLE_OF = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}


def without_tables(groups, names):
    """Constraint groups less the tables named like "setup_falling rise_constraint"; a group that keeps
    no table goes."""
    kept = []
    for group in groups:
        group = {key: value for key, value in group.items()
                 if not (key.endswith("_constraint") and f"{group['timing_type']} {key}" in names)}
        if any(key.endswith("_constraint") for key in group):
            kept.append(group)
    return kept


def centre_tags(tables):
    """The centre searches of the tables that a latch keeps; a pulse table takes both of its searches."""
    kept = {(group["timing_type"], key.split("_")[0]) for group in tables for key in group
            if key.endswith("_constraint")}
    return tuple(tag for tag in CENTRE if (TABLE_OF[tag.split("_")[0]], "rise" if tag.startswith("pulse")
                                           else tag.split("_")[1]) in kept)


def centre_value(tables, item):
    """The nominal boundary in ns at the centre of the search's table; a pulse table holds the longer of
    its two searches, which brackets both."""
    group = next(group for group in tables if group["timing_type"] == TABLE_OF[item.kind])
    # The pulse index may have gained points, so the centre is the entry nearest its transition
    if item.kind == "pulse":
        index = group["index_1"]
        return group["rise_constraint"][min(range(len(index)), key=lambda k: abs(index[k] - item.related))]
    return group[f"{item.edge}_constraint"][1][1]


def brackets_of(tables, slews, window, conventions, share, tags=CENTRE):
    """Each centre search's range about its nominal boundary, share of the window on either side.

    A pulse never starts shorter than its ramp."""
    found = {}
    for item in searches(slews):
        if item.tag not in tags:
            continue
        value = centre_value(tables, item) * 1e-9
        low, high = value - share * window, value + share * window
        if item.kind == "pulse":
            low = max(low, 1.001 * characterise.ramp_time(item.related, conventions))
        found[item.tag] = (low, high)
    return found


def margin_steps(cell, corner, slews, load, window, tables, conventions, settings, tags=CENTRE):
    """Margin per centre search from each sample's own boundary, and the functional yield of the written
    value on a separate seed list. A generator that yields the margin decks and then the check decks, takes
    the results of each batch, and returns the records and the misses, so that its decks can share a pool
    with other work."""
    items = [item for item in searches(slews) if item.tag in tags]
    brackets = brackets_of(tables, slews, window, conventions, settings["bracket_share"], tags)
    count = settings["instances"]
    jobs = [spice.Job(f"margin_{corner.name}_{cell.name}_{item.tag}",
                      deck(cell, corner, [item], window, load, conventions, count, settings["seed"],
                           settings["steps"], brackets)) for item in items]
    results = yield jobs
    records, misses, written = {}, [], {}
    for item, result in zip(items, results):
        if result.errors:
            raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
        found = read(result, [item], count)[item.tag]
        misses += [f"{item.tag} {text}" for text in found["reasons"]]

        # A sample with no boundary inside its bracket is a tail that the margin would cut off, so it
        # blocks the margin of its table
        outside = sum(value is None for value in found["boundaries"])
        if outside:
            low, high = (value * 1e9 for value in brackets[item.tag])
            misses.append(f"{item.tag}: {outside} of {count} samples have no boundary inside the bracket "
                          f"{low:.4g} to {high:.4g} ns, so the table has no margin")
            continue
        nominal = centre_value(tables, item)
        try:
            record = margin.margin(found["boundaries"], f"{cell.full} {item.tag} at {corner.name}")
        except margin.MarginError as error:
            misses.append(str(error))
            continue
        # The written value must lie inside the deck's reach, the reference edge, or no deck can check it
        enable_ramp = characterise.ramp_time(item.related, conventions)
        data_ramp = characterise.ramp_time(item.constrained or item.related, conventions)
        reach = schedule(item.kind, window, enable_ramp, data_ramp)["pass"] * 1e9
        if record["margin"] > reach:
            misses.append(f"{item.tag}: the written value {record['margin']:.4g} ns ({record['rule']}) lies beyond "
                          f"the reference edge at {reach:.4g} ns, where no deck checks it, so the table has no margin")
            continue
        record.update({"nominal": nominal, "shift": record["margin"] - nominal})
        records[item.tag] = record
        written[item.tag] = record["margin"] * 1e-9

    # The written value on a separate seed list: every sample at it once, no bisection
    checks = [item for item in items if item.tag in written]
    jobs = [spice.Job(f"margincheck_{corner.name}_{cell.name}_{item.tag}",
                      deck(cell, corner, [item], window, load, conventions, count, settings["check_seed"], 0,
                           {item.tag: (brackets[item.tag][0], written[item.tag])})) for item in checks]
    results = yield jobs
    for item, result in zip(checks, results):
        if result.errors:
            raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
        passing = [result.get(f"result_passing_{item.tag}_{number}") for number in range(count)]
        if any(value is None for value in passing):
            misses.append(f"{item.tag}: the check of the written value printed no verdict")
            continue
        records[item.tag]["check_yield"] = sum(value > 0.5 for value in passing) / count
        records[item.tag]["check_samples"] = count
    return records, misses


def margins(cell, corner, slews, load, window, tables, conventions, settings, root, workers, tags=CENTRE):
    """margin_steps on a pool of their own. Returns the records and the misses."""
    steps = margin_steps(cell, corner, slews, load, window, tables, conventions, settings, tags)
    return spice.drive(steps, lambda jobs: spice.run_all(jobs, root, workers))


def shifted(tables, records):
    """The constraint tables with each table's centre shift added to every entry of that table."""
    found = []
    for group in tables:
        group = dict(group)
        for edge in ("rise", "fall"):
            key = f"{edge}_constraint"
            if key not in group:
                continue
            kind = next(kind for kind, name in TABLE_OF.items() if name == group["timing_type"])
            if kind == "pulse":
                # The longer of the two written pulses over the longer of the two nominal ones
                shift = max(records[f"pulse_{side}_1"]["margin"] for side in ("rise", "fall")) - \
                    max(records[f"pulse_{side}_1"]["nominal"] for side in ("rise", "fall"))
            else:
                shift = records[f"{kind}_{edge}_1_1"]["shift"]
            rows = group[key]
            group[key] = [value + shift for value in rows] if kind == "pulse" else \
                [[value + shift for value in row] for row in rows]
        found.append(group)
    return found


# How every report of the margins says they were made
MARGIN_METHOD = (
    "At the centre of each constraint table, where SLEEP_B and D have the corner's middle transition, every "
    "mismatch sample's own boundary is bisected against its own reference D-to-Q delay. The written value is "
    "the larger of the counted boundary and the 99.9% point of the fitted boundary distribution at its upper "
    "95% confidence bound. That distribution is a normal, or a three-parameter log-normal where twice its "
    f"log-likelihood gain, in the ratio column, passes {margin.LIKELIHOOD_RATIO:.2f}. The value less the nominal "
    "boundary is added to every entry of the table, and then runs once on every sample of a separate seed list. "
    "Zero failures in N samples show only the yield in the last column at 95% confidence, so the 99.9% rests on "
    "the fit and not on counting.")


def margin_cells(record):
    """Report cells of one margin record, from the nominal boundary to the rule."""
    shifted = "no fit" if record["lognormal"] is None else f"{record['lognormal']:.4g}"
    ratio = "n/a" if record["likelihood_ratio"] is None else f"{record['likelihood_ratio']:.2f}"
    return [f"{record['nominal']:.4g}", f"{record['counted']:.4g}", f"{record['normal']:.4g}", shifted, ratio,
            f"{record['margin']:.4g}", record["rule"]]


def check_cells(record):
    """Report cells of the separate-list yield and of what counting shows."""
    checked = f"{record['check_yield']:.3f} of {record['check_samples']}" if "check_yield" in record else "not run"
    return [checked, f"{100 * record['counting_limit']:.1f}%"]


def margins_text(found, run):
    """The margins of every corner with what their sample count can show."""
    lines = ["# Latch constraint margins", "", f"From the {run}. {MARGIN_METHOD}", "",
             "| corner | search | nominal ns | counted ns | normal ns | log-normal ns | ratio | written ns | rule "
             "| samples | separate-list yield | counting shows |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, cell), records in sorted(found.items()):
        for tag, record in sorted(records.items()):
            cells = [corner, tag, *margin_cells(record), str(record["samples"]), *check_cells(record)]
            lines.append(f"| {' | '.join(cells)} |")
    return "\n".join(lines) + "\n"
