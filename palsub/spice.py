"""Deck templates, run folders and the ngspice job pool."""

import concurrent.futures
import functools
import json
import multiprocessing
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

DECKS = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE)

# ngspice reads .spiceinit from the run folder; one thread a run
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Gear with a fine charge tolerance, as signoff simulates, so that femtofarad nodes set the time step
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


class SpiceError(Exception):
    pass


def render(template, values):
    """Fill the named placeholders of a template; every one must be given."""
    text = (DECKS / template).read_text()
    missing = sorted({name for name in PLACEHOLDER.findall(text) if name not in values})
    if missing:
        raise SpiceError(f"{template}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


@dataclass
class Job:
    name: str
    deck: str
    folder: Path = None
    # Batches that are ready together start heaviest first
    weight: float = 0.0


@dataclass
class Result:
    name: str
    values: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    folder: str = ""
    returncode: int = 0
    seconds: float = 0.0
    peak_mb: float = 0.0

    def get(self, key):
        """A measured value, or None where the measurement failed or is absent."""
        return self.values.get(key.lower())


def parse(text):
    values, failed, errors = {}, [], []
    for line in text.splitlines():
        found = FAILED.match(line)
        if found:
            failed.append(found.group(1).lower())
            continue
        found = RESULT.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
            continue
        if line.lstrip().lower().startswith("error") and "measure" not in line.lower():
            errors.append(line.strip())
    for name in failed:
        values.pop(name, None)
    return values, failed, errors


def run(job, root):
    """Run one deck in its own folder; ngspice errors are returned, never hidden."""
    folder = Path(root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    # Line buffering keeps a message on stderr from landing inside a printed number
    start, started = time.perf_counter(), time.time()
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
    output = process.stdout.read()
    process.stdout.close()

    # wait4 gives this run's own peak memory, which the budgets report needs per deck kind
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.perf_counter() - start
    (folder / "ngspice.log").write_text(output)
    # Every run adds a line to the root's log, because a rerun replaces its folder
    # Start and end on the wall clock give the workers' busy share over any stretch of a step
    record = json.dumps({"name": job.name, "seconds": round(seconds, 2), "peak_mb": usage.ru_maxrss / 1024,
                         "start": round(started, 2), "end": round(started + seconds, 2)})
    with open(Path(root) / "usage.jsonl", "a") as handle:
        handle.write(record + "\n")
    values, failed, errors = parse(output)
    if process.returncode != 0:
        errors.append(f"ngspice exited with {process.returncode}")
    return Result(job.name, values, failed, errors, str(folder), process.returncode,
                  seconds, usage.ru_maxrss / 1024)


def drive(steps, run):
    """Run every batch of jobs that a generator of steps yields with run(jobs), and return what it returns."""
    try:
        jobs = next(steps)
        while True:
            jobs = steps.send(run(jobs))
    except StopIteration as done:
        return done.value


def pool(workers):
    """A process pool of ngspice runs.

    A fork from a process with threads (the progress bar's monitor among them) may deadlock, so the workers
    come from a fork server."""
    return concurrent.futures.ProcessPoolExecutor(max_workers=workers,
                                                  mp_context=multiprocessing.get_context("forkserver"))


def run_flows(flows, root, workers, progress=functools.partial(tqdm, disable=None, leave=False, unit="deck")):
    """Flows of batches on one pool, each flow's next batch started as soon as its last batch is done.

    A flow is a generator that yields a list of jobs, takes their results in the same order and yields its
    next batch, and what it returns is kept under its name. So no worker waits for an unrelated flow to end
    its batch. Jobs that become ready together are started heaviest first by their weight. A failed run
    raises, and the pool is shut down with it."""
    done, batches, ready = {}, {}, []

    def advance(name, results):
        flow = flows[name]
        try:
            batch = next(flow) if results is None else flow.send(results)
            while not batch:
                batch = flow.send([])
        except StopIteration as finished:
            done[name] = finished.value
            return
        batches[name] = [batch, [None] * len(batch), len(batch)]
        ready.extend((name, index, job) for index, job in enumerate(batch))

    for name in flows:
        advance(name, None)
    if not ready:
        return done
    bar = progress(total=len(ready)) if progress else None
    with pool(max(1, workers)) as executor:
        futures, count = {}, 0
        try:
            while ready or futures:
                ready.sort(key=lambda item: -item[2].weight)
                for name, index, job in ready:
                    futures[executor.submit(run, job, root)] = (count, name, index)
                    count += 1
                ready.clear()

                # Runs that ended together are taken in the order they started, so that flows advance alike
                finished, _ = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in sorted(finished, key=lambda future: futures[future][0]):
                    _, name, index = futures.pop(future)
                    batch = batches[name]
                    batch[1][index] = future.result()
                    batch[2] -= 1
                    if bar is not None:
                        bar.update()
                    if batch[2] == 0:
                        del batches[name]
                        before = len(ready)
                        advance(name, batch[1])
                        if bar is not None and len(ready) > before:
                            bar.total += len(ready) - before
                            bar.refresh()

        # A queued run would otherwise still start while the pool shuts down
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    if bar is not None:
        bar.close()
    return done


def run_all(jobs, root, workers, progress=functools.partial(tqdm, disable=None, leave=False, unit="deck")):
    """Jobs on a process pool as one batch of run_flows; results keep the order of the jobs. The bar shows
    only on a terminal."""
    if not jobs:
        return []

    def batch():
        return (yield list(jobs))
    return run_flows({"all": batch()}, root, min(workers, len(jobs)), progress)["all"]
