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
    start = time.perf_counter()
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
    record = json.dumps({"name": job.name, "seconds": round(seconds, 2), "peak_mb": usage.ru_maxrss / 1024})
    with open(Path(root) / "usage.jsonl", "a") as handle:
        handle.write(record + "\n")
    values, failed, errors = parse(output)
    if process.returncode != 0:
        errors.append(f"ngspice exited with {process.returncode}")
    return Result(job.name, values, failed, errors, str(folder), process.returncode,
                  seconds, usage.ru_maxrss / 1024)


def run_all(jobs, root, workers, progress=functools.partial(tqdm, disable=None, leave=False, unit="deck")):
    """Jobs on a process pool; results keep the order of the jobs. The bar shows only on a terminal."""
    if not jobs:
        return []
    workers = max(1, min(workers, len(jobs)))
    results = {}
    # A fork from a process with threads (the progress bar's monitor among them) may deadlock
    context = multiprocessing.get_context("forkserver")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = {pool.submit(run, job, root): job.name for job in jobs}
        iterator = concurrent.futures.as_completed(futures)
        if progress:
            iterator = progress(iterator, total=len(futures))
        for future in iterator:
            results[futures[future]] = future.result()
    return [results[job.name] for job in jobs]
