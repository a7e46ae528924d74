"""Rows of signoff/pending that CI must refuse: an accuracy gate never stands there."""

import re
import sys
from pathlib import Path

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


def main(path):
    path = Path(path)
    if not path.is_file():
        print(f"{path}: missing", file=sys.stderr)
        return 1
    try:
        flagged = accuracy_rows(path.read_text())
    except PendingError as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    for row in flagged:
        print(f"accuracy gate on the pending list: {row}", file=sys.stderr)
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
