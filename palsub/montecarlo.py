"""Monte Carlo: K mismatch instances of one cell in one sample deck."""

import math

import numpy as np

from . import characterise, spice
from .characterise import LOAD_NODE, RAIL_SHARE, read_edges, table_names, when_of

# Window over the nominal settling time is exp(4.5 sigma_ln)
WINDOW_SIGMAS = 4.5
# The pilot's own window assumes the widest spread the plan's probe saw
PILOT_SIGMA_LN = 0.7


def sampled_pins(cell):
    """The power pins that Liberty carries, and the ground that returns their current."""
    return cell.power_pins + ["VGND"]


def source_line(pin, level):
    """An input source as a pulse; a DC level is a pulse from the level to itself."""
    return f"vin_{pin} in_{pin} 0 pulse({level} {level} 0 1e-12 1e-12 1 2)"


def alter_pulse(pin, low, high, delay, ramp, width, period):
    return f"alter @vin_{pin}[pulse] = [ {low} {high} {delay:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e} ]"


def sample_deck(cell, corner, seed, loads, plan, conventions):
    """Deck of K instances: a transient per arc by alter of the sources, then an op per leakage state.

    plan is a list of (tag, arc, slew, window) run in that order."""
    vdd = corner.vdd
    supplies, sources, instances = [], [], []
    for number, load in enumerate(loads):
        supplies += characterise.pin_sources(cell, vdd, f"_{number}")
        inputs = {pin: f"in_{pin}" for pin in cell.inputs}
        instances.append(characterise.instance(cell, number, inputs, f"{LOAD_NODE}_{number}",
                                               characterise.pin_nodes(cell, f"_{number}")))
        instances.append(f"cload_{number} {LOAD_NODE}_{number} 0 {load * 1e-12:.6e}")
    sources = [source_line(pin, 0) for pin in cell.inputs]

    lines = []
    for tag, arc, slew, window in plan:
        ramp = characterise.ramp_time(slew, conventions)
        times = characterise.timing(window, ramp)
        related = arc["related_pin"]
        for pin in cell.inputs:
            if pin == related:
                width = times["second"] - times["first"] - ramp
                lines.append(alter_pulse(pin, 0, vdd, times["first"], ramp, width, 4 * times["stop"]))
            else:
                level = vdd * arc["sides"][0][pin]
                lines.append(alter_pulse(pin, level, level, 0, 1e-12, 1, 2))
        lines.append(f"tran {times['stop'] / 2000:.6e} {times['stop']:.6e}")
        for number in range(len(loads)):
            lines += characterise.edge_measurements(f"{tag}_{number}", f"in_{related}", f"{LOAD_NODE}_{number}",
                                                    arc["start"][0], corner, conventions, times)

    # Leakage down the gmin ladder of the nominal decks
    for state_number, state in enumerate(cell.states()):
        for pin, level in state.items():
            lines.append(alter_pulse(pin, vdd * level, vdd * level, 0, 1e-12, 1, 2))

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
    """(tag, arc, slew, window) per arc at the centre point, the window from the nominal settling time."""
    plan = []
    arcs = {arc["related_pin"]: arc for arc in characterise.prepare_arcs(cell)}
    slew = nominal["index"]["slew"][centre[0]]
    for entry in nominal["arcs"]:
        pin = entry["related_pin"]
        settle = entry["settle"][centre[0]][centre[1]] * 1e-9
        spread = sigma_ln.get(pin, PILOT_SIGMA_LN)
        plan.append((f"arc_{pin}", arcs[pin], slew, settle * math.exp(WINDOW_SIGMAS * spread)))
    return plan


def read_sample(result, cell, corner, plan, count, conventions):
    """Per arc and table the measured samples and the count that failed, with a reason per failure."""
    arcs, failed, short, reasons = {}, {}, set(), []
    for tag, arc, slew, window in plan:
        key = f"{arc['related_pin']}->{cell.output}"
        names = [name for pair in table_names(arc["start"][0]) for name in pair]
        values = {name: [] for name in names}
        misses = {name: 0 for name in names}
        times = characterise.timing(window, characterise.ramp_time(slew, conventions))
        for number in range(count):
            edges, reason = read_edges(result, f"{tag}_{number}", corner.vdd, arc["start"][0], times)
            if reason and reason.startswith("window"):
                short.add(tag)
            if edges is None:
                reasons.append(f"{key} instance {number}: {reason}")
                for name in names:
                    misses[name] += 1
                continue
            (delay1, slew1), (delay2, slew2) = table_names(arc["start"][0])
            values[delay1].append(edges["delay1"])
            values[slew1].append(edges["slew1"])
            values[delay2].append(edges["delay2"])
            values[slew2].append(edges["slew2"])
        arcs[key] = {name: np.array(found) for name, found in values.items()}
        failed[key] = misses

    leakage = {}
    ladder = range(len(characterise.GMIN_LADDER))
    for state_number, state in enumerate(cell.states()):
        when = when_of(state)
        expected = cell.evaluate(state) * corner.vdd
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
    return {"arcs": arcs, "leakage": leakage, "failed": failed}, short, reasons


def run_decks(requests, doublings, conventions, root, workers, label):
    """Sample decks of several cells side by side; a deck whose window was short runs again, doubled.

    requests maps (corner, cell, seed) to (cell, corner, load, instances, plan)."""
    plans = {key: list(request[4]) for key, request in requests.items()}
    outcome = {}
    for attempt in range(doublings + 1):
        jobs = []
        for key, plan in plans.items():
            cell, corner, load, instances, _ = requests[key]
            jobs.append(spice.Job(f"{label}_{corner.name}_{cell.name}_{key[2]}",
                                  sample_deck(cell, corner, key[2], [load] * instances, plan, conventions)))
        results = spice.run_all(jobs, root, workers)
        retry = {}
        for (key, plan), result in zip(plans.items(), results):
            cell, corner, _, instances, _ = requests[key]
            if result.errors:
                raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
            found, short, reasons = read_sample(result, cell, corner, plan, instances, conventions)
            if short and attempt < doublings:
                retry[key] = [(tag, arc, slew, window * (2 if tag in short else 1))
                              for tag, arc, slew, window in plan]
                continue
            outcome[key] = (found, reasons, plan)
        if not retry:
            break
        plans = retry
    return outcome


def window_spread(arcs):
    """Per related pin, the widest sigma_ln of ln(value) over its tables, which sizes its window."""
    sigma_ln = {}
    for key, tables in arcs.items():
        values = [np.std(np.log(v), ddof=1) for v in tables.values() if len(v) > 1]
        if values:
            sigma_ln[key.split("->")[0]] = float(max(values))
    return sigma_ln


def centre_of(nominal):
    """The grid point at the centre of the table in ln(slew) and ln(load).

    Refinement adds points unevenly, so the middle position of a refined index is not the centre. The
    unrefined index is geometric, and its centre point stays in the refined one."""
    def centre(index):
        middle = math.sqrt(index[0] * index[-1])
        return min(range(len(index)), key=lambda k: abs(math.log(index[k] / middle)))
    return (centre(nominal["index"]["slew"]), centre(nominal["index"]["load"]))


def run_cells(items, seeds, count, pilot_seed, pilot_count, doublings, conventions, root, workers):
    """Pilot for sigma_ln, then one deck per seed, for every (cell, corner, nominal) at once."""
    # Pilot decks: spread for the window of the sample decks
    requests = {}
    for cell, corner, nominal in items:
        centre = centre_of(nominal)
        load = nominal["index"]["load"][centre[1]]
        requests[(corner.name, cell.name, pilot_seed)] = (cell, corner, load, pilot_count,
                                                          plan_of(cell, nominal, centre, {}))
    pilots = run_decks(requests, doublings, conventions, root, workers, "spread")

    requests, spreads = {}, {}
    for cell, corner, nominal in items:
        found, _, _ = pilots[(corner.name, cell.name, pilot_seed)]
        sigma_ln = window_spread(found["arcs"])
        spreads[(corner.name, cell.name)] = sigma_ln
        centre = centre_of(nominal)
        load = nominal["index"]["load"][centre[1]]
        for seed in seeds:
            requests[(corner.name, cell.name, seed)] = (cell, corner, load, count,
                                                        plan_of(cell, nominal, centre, sigma_ln))
    outcome = run_decks(requests, doublings, conventions, root, workers, "sample")

    merged_all = {}
    for cell, corner, nominal in items:
        centre = centre_of(nominal)
        merged = {"point": {"slew_index": centre[0], "load_index": centre[1]}, "seeds": list(seeds),
                  "arcs": {}, "leakage": {}, "failed": {}}
        reasons = []
        for seed in seeds:
            found, seed_reasons, plan_now = outcome[(corner.name, cell.name, seed)]
            reasons += [f"seed {seed}: {text}" for text in seed_reasons]
            for group in ("arcs", "leakage"):
                for key, tables in found[group].items():
                    target = merged[group].setdefault(key, {})
                    for name, values in tables.items():
                        target[name] = np.concatenate([target.get(name, np.array([])), values])
            for key, counts in found["failed"].items():
                target = merged["failed"].setdefault(key, {})
                for name, value in counts.items():
                    target[name] = target.get(name, 0) + value
        merged["pilot_sigma_ln"] = spreads[(corner.name, cell.name)]
        merged["windows_ns"] = {str(seed): {tag: window * 1e9 for tag, _, _, window
                                            in outcome[(corner.name, cell.name, seed)][2]} for seed in seeds}
        merged["reasons"] = reasons
        merged_all[(corner.name, cell.full)] = merged
    return merged_all
