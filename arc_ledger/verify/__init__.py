# ----------------------------------------------------------------------------
# verify/__init__.py : shared parts of the project's own checks
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import corners as corner_table
from .. import spice
from ..outputs import Staged, library_path, run_name
from ..liberty.reader import read_library


STA_TIMEOUT = 600
IDENTIFIER  = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class VerifyError(RuntimeError):
    """A check that cannot run: a missing file or tool, a garbled input or report."""


def chosen_corners(names):
    """Corners named on the command line, or every written corner of the table."""
    if not names:
        return corner_table.written()
    return [corner_table.corner(name) for name in names]


def run_plan(corners, jobs):
    """(corners, jobs) of one check: each corner once, jobs 1 or more, the core count when not given."""
    corners = list(dict.fromkeys(corners))
    if not corners:
        raise VerifyError("no corner to check")
    if jobs is not None and jobs < 1:
        raise ValueError(f"jobs must be 1 or more, got {jobs}")
    return corners, jobs or len(os.sched_getaffinity(0)) or 1


def written_cells(build, corner, names, untimed=False):
    """(path, parsed library, cell names) of a corner's written Liberty; names None means every cell."""
    path = library_path(build, corner.name, untimed)
    if not path.is_file():
        command = "lib --leakage-only" if untimed else "lib"
        raise VerifyError(f"{path}: no Liberty for {corner.name}; run {command} at that corner first, or name the "
                          f"corners to check with --corner (CORNER= in make)")
    library = read_library(path)
    chosen = list(dict.fromkeys(names)) if names else sorted(library["cells"])
    if not chosen:
        raise VerifyError(f"{path}: the library holds no cell")
    unknown = [name for name in chosen if name not in library["cells"]]
    if unknown:
        raise VerifyError(f"{path}: no cell {', '.join(unknown)}")
    return path, library, chosen


def largest(records, measure):
    """Record of the greatest measure, the first on a tie; None when no record has one."""
    best, best_value = None, None
    for record in records:
        value = measure(record)
        if value is not None and (best_value is None or value > best_value):
            best, best_value = record, value
    return best


def check_report_path(build, check, corner, untimed=False):
    return Path(build) / "report" / f"verify_{check}_{run_name(corner.name, untimed)}.json"


def clear_reports(build, check, corners, untimed=False):
    # Every report of the run goes before any work, so a run that stops on an
    # error at one corner leaves no verdict of an earlier run at another.
    for corner in corners:
        check_report_path(build, check, corner, untimed).unlink(missing_ok=True)


def save_report(target, report):
    with Staged() as staged:
        staged.write(target, json.dumps(report, indent=2) + "\n")
        staged.commit()


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def sta_tool(script):
    tool = shutil.which("sta")
    if tool is None:
        raise VerifyError("no sta (OpenSTA) on PATH")
    if not Path(script).is_file():
        raise VerifyError(f"{script}: no OpenSTA script")
    return tool


def run_sta(tool, script, folder, variables):
    """stdout of one OpenSTA run of a script, its inputs passed as environment variables; sta.log keeps both streams."""
    environment = dict(os.environ, **variables)
    command = [tool, "-no_init", "-no_splash", "-exit", str(script)]
    try:
        returncode, stdout, stderr = spice.tracked(command, folder, environment, STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VerifyError(f"OpenSTA ran past {STA_TIMEOUT} s in {folder}") from None
    (Path(folder) / "sta.log").write_text(stdout + stderr)
    if returncode != 0:
        tail = " | ".join(stdout.strip().splitlines()[-3:] + stderr.strip().splitlines()[-3:])
        raise VerifyError(f"OpenSTA exited with {returncode} in {folder}: {tail}")
    if stderr.strip():
        raise VerifyError(f"OpenSTA wrote to stderr in {folder}: {stderr.strip().splitlines()[0]}")
    return stdout


def report_blocks(text, opener, where, refused=()):
    """[(label, lines)] and the end count of a script's output.

    Blocks open with 'OPENER LABEL' and the output closes with 'end N'. A warning, an
    error, a refused line or any line outside a block stops the check.
    """
    blocks, current, ended = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        if ended is not None:
            raise VerifyError(f"{where}: line {number} after the end: {line!r}")
        if re.match(r"\s*(Warning|Error)\b", line) or line.strip() in refused:
            raise VerifyError(f"{where}: {line.strip()}")
        marker = re.fullmatch(rf"{re.escape(opener)} (\S+)|end (\d+)", line)
        if marker and marker.group(1) is not None:
            current = (marker.group(1), [])
            blocks.append(current)
        elif marker:
            ended = int(marker.group(2))
        elif current is None:
            raise VerifyError(f"{where}: line {number} cannot be read: {line!r}")
        else:
            current[1].append(line)

    if ended is None:
        raise VerifyError(f"{where}: the report stops before its end line")
    return blocks, ended


__all__ = ["IDENTIFIER", "STA_TIMEOUT", "VerifyError", "check_report_path", "chosen_corners", "clear_reports", "largest",
           "library_path", "report_blocks", "run_plan", "run_sta", "save_report", "sta_tool", "written_cells"]
