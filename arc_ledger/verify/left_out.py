# ----------------------------------------------------------------------------
# verify/left_out.py : parts a written library lacks, with their misses
# ----------------------------------------------------------------------------

from pathlib import Path

from .. import pending
from . import VerifyError


def summary_misses(build, corner):
    """{key: reason} of the corner's characterisation summary; empty where the build holds none."""
    path = Path(build) / "report" / f"summary_{corner.name}.json"
    if not path.exists():
        return {}
    try:
        return pending.summary_misses(path)
    except pending.PendingError as error:
        raise VerifyError(str(error)) from None


def record(reason, key, misses):
    found = {"reason": reason}
    if key in misses:
        found["miss"] = {"key": key, "reason": misses[key]}
    return found


def absent_cell(cell, corner, misses):
    return record(f"{cell} is not in the written library", f"arc_ledger:liberty:{cell}/{corner.name}/present", misses)


def absent_arc(cell, arc_key, corner, misses):
    return record(f"arc {arc_key} of {cell} is not in the written library", f"arc:{corner.name}:{cell}:{arc_key}",
                  misses)


def text(found):
    if "miss" not in found:
        return found["reason"]
    return f"{found['reason']} (miss {found['miss']['key']}: {found['miss']['reason']})"
