# ----------------------------------------------------------------------------
# pending.py : measured misses held against signoff/pending
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

from . import corners as corner_table
from .outputs import SCOPE_CELLS


class PendingError(ValueError):
    pass


def rows(path):
    """{key: reason} of every row; a row needs a reason of three words or more."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no list of open items")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: unreadable list of open items ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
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


def prefixed_rows(path, prefix):
    """{key: reason} of the rows whose key starts with prefix."""
    return {key: reason for key, reason in rows(path).items() if key.startswith(prefix)}


def covers(pattern, key):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), key) is not None


def summary_misses(summary_path):
    """{key: reason} of every miss of a characterisation summary."""
    summary_path = Path(summary_path)
    if not summary_path.is_file():
        raise PendingError(f"{summary_path}: no characterisation summary")
    try:
        found = {miss["key"]: miss["reason"] for miss in json.loads(summary_path.read_text())["misses"]}
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise PendingError(f"{summary_path}: unreadable summary ({error})") from None
    if not all(isinstance(text, str) for pair in found.items() for text in pair):
        raise PendingError(f"{summary_path}: a miss key or reason is no text")
    return found


def unlisted(summary_path, pending_path):
    """Misses of a characterisation summary that no row of the list covers."""
    misses = summary_misses(summary_path)
    keys = rows(pending_path)
    return [{"key": key, "reason": reason} for key, reason in misses.items()
            if not any(covers(pattern, key) for pattern in keys)]


def unlisted_figures(figures, rows):
    """Study figures that miss their bound and that no row covers; a figure has key, miss and text()."""
    return [figure for figure in figures if figure.miss and not any(covers(row, figure.key) for row in rows)]


def wrong_rows(figures, rows, complete):
    """(row, why) of every row that covers a passing figure, or, when every corner ran, no figure at all."""
    found = []
    for row in sorted(rows):
        covered = [figure for figure in figures if covers(row, figure.key)]
        passing = [figure for figure in covered if not figure.miss]
        if passing:
            found.append((row, f"covers {passing[0].key}, which passes at {passing[0].text()}"))
        elif complete and not covered:
            found.append((row, "covers no figure of the study"))
    return found


# ----------------------------------------------------------------------------
# Accuracy checks
# ----------------------------------------------------------------------------

LEAKAGE = "leakage against fresh ngspice"
PATHS   = "whole timed paths"
MEDIAN  = "kit median"
ARCS    = "delay and slew on and between grid points"
TABLES  = "constraint tables between grid points"

# Item keys of every accuracy check, filled in for each corner of the table and
# each cell of the plan. A row whose pattern covers one of them is an accuracy
# row. Corners not written yet count too, so a row cannot stand in wait for a
# corner's first Liberty.
ACCURACY_ITEMS = (
    (LEAKAGE, "plan:verify:leakage"),
    (LEAKAGE, "verify:leakage:{corner}"),
    (LEAKAGE, "verify:leakage:{cell}/{corner}"),
    (PATHS,   "plan:verify:paths"),
    (PATHS,   "verify:paths:{corner}"),
    (PATHS,   "paths:{corner}"),
    (TABLES,  "plan:verify:constraints"),
    (TABLES,  "verify:constraints:{corner}"),
    (TABLES,  "verify:constraints:{cell}/{corner}"),
    (MEDIAN,  "arc_ledger:reference"),
    (MEDIAN,  "arc_ledger:reference:{corner}/plain"),
    (MEDIAN,  "arc_ledger:goals:kit_median_error_{corner}_plain_pct"),
    (ARCS,    "arc_ledger:arcs"),
    (ARCS,    "arc_ledger:arcs:{cell}/{corner}/leakage/mean"),
)


def holds(parts, first, second):
    return any(parts[index:index + 2] == [first, second] for index in range(len(parts) - 1))


# Segments are compared literally here; wildcards are met by the item keys above.
ACCURACY_CHECKS = (
    (LEAKAGE, lambda parts: holds(parts, "verify", "leakage")),
    (PATHS,   lambda parts: holds(parts, "verify", "paths") or parts[0] == "paths"),
    (TABLES,  lambda parts: holds(parts, "verify", "constraints")),
    (MEDIAN,  lambda parts: parts[1:2] == ["reference"] or any(part.startswith("kit_median") for part in parts)),
    (ARCS,    lambda parts: parts[1:2] == ["arcs"]),
)


def accuracy_items(corners=None, cells=None):
    """(check, key) of every accuracy item at every corner of the table for the cells of the plan."""
    names = [corner.name for corner in (corner_table.CORNERS.values() if corners is None else corners)]
    cells = SCOPE_CELLS if cells is None else cells
    found = []
    for check, key in ACCURACY_ITEMS:
        found += list(dict.fromkeys((check, key.format(corner=corner, cell=cell)) for corner in names for cell in cells))
    return found


def accuracy_rows(keys, items=None):
    """(key, check) of every row that names an accuracy check or covers one of its items, first match only."""
    items = accuracy_items() if items is None else items
    found = []
    for key in keys:
        parts = key.split(":")
        named = [name for name, rule in ACCURACY_CHECKS if rule(parts)]
        covered = [check for check, item in items if covers(key, item)]
        if named or covered:
            found.append((key, (named or covered)[0]))
    return found
