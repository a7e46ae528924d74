"""Benchmarks of the deck layout, each against the way one run per sample or point would do it."""

import json
import os
from pathlib import Path

from . import characterise, montecarlo, spice

# Seeds of the benchmark decks, apart from every seed list of the configurations
BENCH_SEED = 7001


class BenchError(Exception):
    pass


def montecarlo_bench(cell, corner, nominal, count, conventions, root, workers, sigma_ln=None):
    """Samples per core-second of one K-instance deck against K decks of one instance, at the centre point.

    Both kinds run side by side in one pool, with the same transients and no leakage. Every sample of both
    must switch, so that the two rates count the same work."""
    centre = montecarlo.centre_of(nominal)
    plan = montecarlo.plan_of(cell, nominal, centre, sigma_ln or {})
    load = nominal["index"]["load"][centre[1]]
    jobs = [spice.Job(f"bench_together_{corner.name}_{cell.name}",
                      montecarlo.sample_deck(cell, corner, BENCH_SEED, [load] * count, plan, conventions, None))]
    jobs += [spice.Job(f"bench_alone_{corner.name}_{cell.name}_{number}",
                       montecarlo.sample_deck(cell, corner, BENCH_SEED + 1 + number, [load], plan, conventions,
                                              None)) for number in range(count)]
    results = spice.run_all(jobs, root, workers)
    for result, size in zip(results, [count] + [1] * count):
        if result.errors:
            raise BenchError(f"{result.name}: {result.errors[:2]} in {result.folder}")
        _, short, reasons = montecarlo.read_sample(result, cell, corner, plan, size, conventions, None)
        if short or reasons:
            raise BenchError(f"{result.name}: not every sample switched within its window: {reasons[:2]}")
    together = results[0].seconds
    alone = sum(result.seconds for result in results[1:])
    return {"cell": cell.full, "corner": corner.name, "point": list(centre), "samples": count,
            "transients": len(plan), "together_seconds": together, "alone_seconds": alone,
            "together_rate": count / together, "alone_rate": count / alone, "ratio": alone / together,
            "peak_mb": results[0].peak_mb, "alone_peak_mb": max(result.peak_mb for result in results[1:])}


def montecarlo_text(found, run):
    lines = ["## Monte Carlo sample deck", "",
             f"Run by `palsub bench montecarlo` from {run} on a machine with {os.cpu_count()} cores. "
             f"{found['cell']} at {found['corner']}, grid point {found['point']}, one transient per arc and "
             f"{found['samples']} samples each way, seeds from {BENCH_SEED}.", "",
             "| layout | decks | core seconds | samples per core-second | peak MB a deck |", "|---|---|---|---|---|",
             f"| {found['samples']} instances in one deck | 1 | {found['together_seconds']:.1f} | "
             f"{found['together_rate']:.3f} | {found['peak_mb']:.0f} |",
             f"| one instance a deck | {found['samples']} | {found['alone_seconds']:.1f} | "
             f"{found['alone_rate']:.3f} | {found['alone_peak_mb']:.0f} |", "",
             f"The K-instance deck gives {found['ratio']:.1f} times the samples per core-second of one deck "
             "per sample, mostly because each ngspice process loads the model file once."]
    return "\n".join(lines) + "\n"


def nominal_bench(unit, conventions, root, workers, most, slews=1):
    """Deck seconds of one arc's grid in our decks against one ngspice run per point, in one pool.

    Both kinds use the unit's window with no doubling, and every point must settle in both. The largest
    relative difference between the two values of an entry is returned with the times."""
    ours = characterise.split(unit, unit.points, most, slews)
    layouts = [("decks", deck.name, deck.points) for deck in ours]
    layouts += [("points", f"{unit.name}_{point[0]}", [point]) for point in unit.points]
    jobs, plans = [], []
    for kind, name, points in layouts:
        text, times_of = characterise.deck_text(unit, points, unit.window, conventions)
        jobs.append(spice.Job(f"bench_{kind}_{name}", text))
        plans.append((kind, points, times_of))
    results = spice.run_all(jobs, root, workers)

    values = {"decks": {}, "points": {}}
    for (kind, points, times_of), result in zip(plans, results):
        if result.errors:
            raise BenchError(f"{result.name}: {result.errors[:2]} in {result.folder}")
        for tag, _, _ in points:
            edges, reason = characterise.read_edges(result, tag, unit.corner.vdd,
                                                    unit.arc["start"][int(tag.split("_")[-1])], times_of[tag])
            if reason:
                raise BenchError(f"{result.name} {tag}: {reason}")
            values[kind][tag] = edges
    difference = max(abs(values["decks"][tag][name] / values["points"][tag][name] - 1)
                     for tag in values["points"] for name in ("delay1", "slew1", "delay2", "slew2"))
    seconds = {kind: sum(result.seconds for (found, _, _), result in zip(plans, results) if found == kind)
               for kind in values}
    peaks = {kind: max(result.peak_mb for (found, _, _), result in zip(plans, results) if found == kind)
             for kind in values}
    return {"cell": unit.cell.full, "corner": unit.corner.name, "arc": f"{unit.arc['related_pin']}->{unit.cell.output}",
            "slews": len(unit.slews), "loads": len(unit.loads), "points": len(unit.points), "decks": len(ours),
            "decks_seconds": seconds["decks"], "points_seconds": seconds["points"],
            "ratio": seconds["points"] / seconds["decks"], "decks_peak_mb": peaks["decks"],
            "points_peak_mb": peaks["points"], "largest_difference": difference}


def nominal_text(found, run):
    lines = ["## Nominal grid", "",
             f"Run by `palsub bench nominal` from {run} on a machine with {os.cpu_count()} cores. "
             f"The whole grid of {found['arc']} of {found['cell']} at {found['corner']}, {found['slews']} slews "
             f"by {found['loads']} loads, once in our decks of one slew each and once with one ngspice run per "
             "point, as characterisers such as CharLib and lctime run it. Both kinds shared one pool.", "",
             "| layout | decks | core seconds | points per core-second | peak MB a deck |", "|---|---|---|---|---|",
             f"| one deck per slew | {found['decks']} | {found['decks_seconds']:.1f} | "
             f"{found['points'] / found['decks_seconds']:.3f} | {found['decks_peak_mb']:.0f} |",
             f"| one run per point | {found['points']} | {found['points_seconds']:.1f} | "
             f"{found['points'] / found['points_seconds']:.3f} | {found['points_peak_mb']:.0f} |", "",
             f"Our decks take {1 / found['ratio']:.3f} of the core seconds of one run per point, a ratio of "
             f"{found['ratio']:.1f}. The two layouts agree on every delay and slew within "
             f"{100 * found['largest_difference']:.2f}%."]
    return "\n".join(lines) + "\n"


def write(build, kind, found, text):
    folder = Path(build) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"bench-{kind}.json").write_text(json.dumps(found, indent=1) + "\n")
    (folder / f"bench-{kind}.md").write_text(text)
