# ----------------------------------------------------------------------------
# pending.py : measured misses held against signoff/pending
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path


class PendingError(ValueError):
    pass


def rows(path):
    """{key: reason} of every row; a row needs a reason of three words or more."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no list of open items")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        reason = parts[1].strip() if len(parts) > 1 else ""
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: row {parts[0]} needs a reason of three words or more")
        if parts[0] in found:
            raise PendingError(f"{path}:{number}: row {parts[0]} is listed twice")
        found[parts[0]] = reason
    return found


def covers(pattern, key):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), key) is not None


def unlisted(summary_path, pending_path):
    """Misses of a characterisation summary that no row of the list covers."""
    summary_path = Path(summary_path)
    if not summary_path.is_file():
        raise PendingError(f"{summary_path}: no characterisation summary")
    try:
        misses = json.loads(summary_path.read_text())["misses"]
    except (ValueError, KeyError, TypeError) as error:
        raise PendingError(f"{summary_path}: unreadable summary ({error})") from None
    keys = rows(pending_path)
    return [miss for miss in misses if not any(covers(pattern, miss["key"]) for pattern in keys)]


# ----------------------------------------------------------------------------
# Accuracy checks
# ----------------------------------------------------------------------------

def holds(parts, first, second):
    return any(parts[index:index + 2] == [first, second] for index in range(len(parts) - 1))


# Segments are compared literally, so a wildcard segment never names a check.
ACCURACY_CHECKS = (
    ("leakage against fresh ngspice",             lambda parts: holds(parts, "verify", "leakage")),
    ("whole timed paths",                         lambda parts: holds(parts, "verify", "paths") or parts[0] == "paths"),
    ("kit median",                                lambda parts: parts[1:2] == ["reference"]
                                                                or any(part.startswith("kit_median") for part in parts)),
    ("delay and slew on and between grid points", lambda parts: parts[1:2] == ["arcs"]),
)


def accuracy_rows(keys):
    """(key, check) of every row that names an accuracy check, first matching check only."""
    found = []
    for key in keys:
        parts = key.split(":")
        for name, rule in ACCURACY_CHECKS:
            if rule(parts):
                found.append((key, name))
                break
    return found
