"""Benchmarks of the deck layout, each against the way one run per sample or point would do it."""

import json
import os
from pathlib import Path

from . import montecarlo, spice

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


def write(build, kind, found, text):
    folder = Path(build) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"bench-{kind}.json").write_text(json.dumps(found, indent=1) + "\n")
    (folder / f"bench-{kind}.md").write_text(text)
