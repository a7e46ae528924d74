"""The run that made a build: configuration, seeds and the revision of each step."""

import json
import subprocess
from pathlib import Path

FILE = "provenance.json"


class ProvenanceError(Exception):
    pass


def revision(root=None):
    """Revision of the work tree, marked dirty where it holds uncommitted changes."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, cwd=root)
    if done.returncode != 0 or not done.stdout.strip():
        raise ProvenanceError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def record(build, setup, step, revision):
    """Add the revision that ran this step to the build's record; a step run again replaces its entry."""
    path = Path(build) / FILE
    found = json.loads(path.read_text()) if path.is_file() else {}
    if found and found.get("configuration") != setup["name"]:
        raise ProvenanceError(f"{path}: the build is of configuration {found.get('configuration')}, "
                              f"not {setup['name']}")
    found.update({"configuration": setup["name"], "seeds": list(setup["montecarlo"]["seeds"])})
    # The deck layout and worker count, which the timing figures of the build depend on
    found.update({key: setup[key] for key in ("grid", "workers") if key in setup})
    found.setdefault("steps", {})[step] = revision
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1) + "\n")
    return found


def read(build):
    path = Path(build) / FILE
    if not path.is_file():
        raise ProvenanceError(f"{path}: missing, so the build's revision is unknown")
    return json.loads(path.read_text())


def text(build):
    """One line naming the configuration, the revisions of the build's steps and its seeds."""
    found = read(build)
    revisions = sorted(set(found["steps"].values()))
    seeds = ",".join(str(seed) for seed in found["seeds"])
    return (f"palsub run of configuration {found['configuration']}, revision {', '.join(revisions)}, "
            f"seeds {seeds}")


def clean_revision(build, steps=None):
    """The one revision of a build made from a clean tree, for a report that is committed.

    steps names the steps the report reads; by default all that the build recorded."""
    found = read(build)
    recorded = found["steps"]
    wanted = steps or sorted(recorded)
    absent = [step for step in wanted if step not in recorded]
    if absent:
        raise ProvenanceError(f"build {build} has no record of the steps {absent}")
    revisions = sorted({recorded[step] for step in wanted})
    if any(item.endswith("-dirty") for item in revisions):
        raise ProvenanceError(f"build {build} was made from a tree with uncommitted changes ({revisions}); "
                              "commit and build again")
    if len(revisions) != 1:
        raise ProvenanceError(f"build {build} mixes the revisions {revisions}")
    return revisions[0]
