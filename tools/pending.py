"""Rows of signoff/pending that CI must refuse: an accuracy gate, or a left-out cell or open check with no row."""

import re
import sys
from pathlib import Path

from palsub.cli import NOMINAL_CONSTRAINTS

# Accuracy gates of the specification: the kit median, unseen points and timed paths
ACCURACY_CHECKS = ("reference",)
ACCURACY_WORDS = re.compile(r"kit[_ -]?median|unseen|timed[_ -]?paths?|plain$|extracted$", re.IGNORECASE)
ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


def rows(text):
    """(key, reason) per row; a line that is not a row is an error, never skipped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.split("#", 1)[0].strip()
        if not stripped:
            continue
        match = ROW.match(stripped)
        if not match or len(match.group("reason").split()) < 3:
            raise PendingError(f"line {number}: not a row with a key and a reason of three words: {line!r}")
        found.append((match.group("key"), match.group("reason")))
    return found


def accuracy_rows(text):
    """Rows whose key names an accuracy gate."""
    flagged = []
    for key, reason in rows(text):
        fields = key.split(":")
        check = fields[1] if len(fields) > 1 else ""
        item = ":".join(fields[2:])
        if check in ACCURACY_CHECKS or ACCURACY_WORDS.search(item) or ACCURACY_WORDS.search(fields[0]):
            flagged.append(f"{key} {reason}")
    return flagged


# A line of build/reports/left_out.txt, as the liberty step writes it: a cell left out of a library, or a
# latch written without the margin of its constraints
LEFT_OUT = re.compile(r"^(?P<library>palsub_lpflow__\S+): (?:not written, )?(?P<cell>\S+) "
                      rf"(?:left out|{re.escape(NOMINAL_CONSTRAINTS)}), (?P<reason>\S.*)$")


def listed(text, report, pattern, key_of, what, stale):
    """Problems between the pending list and the lines of a build's report that each need a row.

    Every line must match pattern and stand in a row under key_of(match), and every row that stale(key)
    claims for this report must name a key that the report still holds."""
    keys = {key for key, _ in rows(text)}
    problems, found = [], set()
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.match(line)
        if not match:
            raise PendingError(f"{what} line {number} is not {pattern.pattern}: {line!r}")
        key = key_of(match)
        found.add(key)
        if key not in keys:
            problems.append(f"no pending row {key} for: {line}")
    return problems + [f"pending row {key} {stale(key)}" for key in sorted(keys) if stale(key) and key not in found]


def left_out_rows(text, left_out):
    """Every left-out cell, and every latch written without its margin, stands in a row keyed LIBRARY/CELL,
    and every such row names a cell that the build still lists, so that a cell written whole again does not
    keep its row."""
    return listed(text, left_out, LEFT_OUT, lambda match: f"{match.group('library')}/{match.group('cell')}",
                  "left-out", lambda key: "names a cell that the build wrote" if key.startswith("palsub_lpflow__")
                  else None)


# A line of build/reports/checks-open.txt: a class figure of a statistical check over the arcs that one
# yield-level library of a corner keeps, which did not pass
OPEN_CHECK = re.compile(r"^(?P<key>(?:seed|quantile)-check/[^/\s]+/n[^/\s]+/(?:mean|square)): (?P<text>\S.*)$")

# Every row keyed like a check figure, of this form or an older one, must name a figure still open
CHECK_KEY = re.compile(r"^(?:seed|quantile)-check/")


def open_check_rows(text, opened):
    """Each open class figure of the statistical checks stands in a row under its key, and each such row
    names a figure that is still open."""
    return listed(text, opened, OPEN_CHECK, lambda match: match.group("key"), "open check",
                  lambda key: "names a check figure that passed" if CHECK_KEY.match(key) else None)


def main(path, left_out=None, opened=None):
    path = Path(path)
    if not path.is_file():
        print(f"{path}: missing", file=sys.stderr)
        return 1
    try:
        flagged = accuracy_rows(path.read_text())
        if left_out is not None:
            left_out = Path(left_out)
            if not left_out.is_file():
                raise PendingError(f"{left_out}: missing")
            flagged += left_out_rows(path.read_text(), left_out.read_text())
        if opened is not None:
            opened = Path(opened)
            if not opened.is_file():
                raise PendingError(f"{opened}: missing")
            flagged += open_check_rows(path.read_text(), opened.read_text())
    except PendingError as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    for row in flagged:
        print(f"pending list: {row}", file=sys.stderr)
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
