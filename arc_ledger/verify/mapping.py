# ----------------------------------------------------------------------------
# verify/mapping.py : ABC mapping on the Liberty, proved in Yosys
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from . import VerifyError, check_report_path, run_plan, save_report, written_cells


FOLDER        = Path(__file__).resolve().parents[2] / "verify"
DESIGN        = FOLDER / "designs" / "iso_ctrl.v"
SCRIPT        = FOLDER / "mapping.ys"
ABC_SCRIPT    = FOLDER / "abc.script"
TOP           = "iso_ctrl"
YOSYS_TIMEOUT = 300
FINISHED      = "SAT proof finished"
PROVED        = "SAT proof finished - no model found: SUCCESS!"
DISPROVED     = "SAT proof finished - model found: FAIL!"
LABEL         = "verify mapping"
WARNING       = re.compile(r"(^|:\s*)warnings?\b", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def yosys_tool():
    tool = shutil.which("yosys")
    if tool is None:
        raise VerifyError("no yosys on PATH")
    for path in (DESIGN, SCRIPT, ABC_SCRIPT):
        if not path.is_file():
            raise VerifyError(f"{path}: missing")
    return tool


def model_files(names):
    """The kit's Verilog models of every kit library that holds one of the cells."""
    try:
        libraries = sorted({kit.library_of(name) for name in names})
        return [kit.existing(kit.library_folder(library) / "verilog" / f"{library}.v",
                             f"Verilog models of {library}") for library in libraries]
    except kit.KitError as error:
        raise VerifyError(str(error)) from None


def quoted(path):
    text = str(Path(path).resolve())
    if '"' in text:
        raise VerifyError(f"{text}: a path with a double quote cannot go in a Yosys script")
    return f'"{text}"'


def script_text(liberty, models):
    return SCRIPT.read_text().format(
        design=quoted(DESIGN),
        liberty=quoted(liberty),
        abc_script=quoted(ABC_SCRIPT),
        models=" ".join(quoted(path) for path in models),
    )


# ----------------------------------------------------------------------------
# Yosys output
# ----------------------------------------------------------------------------

def warning_lines(log):
    return [line.strip() for line in log.splitlines() if WARNING.search(line)]


def error_line(log):
    for line in log.splitlines():
        if line.startswith("ERROR"):
            return line.strip()
    return " | ".join(log.strip().splitlines()[-3:])


def proof_result(log, returncode, where):
    """The proof's result, proved or disproved; any other ending of the run stops the check."""
    finished = [line.strip() for line in log.splitlines() if line.startswith(FINISHED)]
    if returncode == 0 and finished == [PROVED]:
        return "proved"
    if returncode != 0 and finished == [DISPROVED]:
        return "disproved"
    if returncode != 0:
        raise VerifyError(f"{where}: yosys exited with {returncode}: {error_line(log)}")
    raise VerifyError(f"{where}: the proof gave no result ({finished or 'no SAT result line'})")


def cell_counts(text, library_cells, where):
    """({library cell: count}, {other cell type: count}) of the mapped top from stat -json."""
    try:
        data = json.loads(text)
    except ValueError as error:
        raise VerifyError(f"{where}: stat output cannot be read ({error})") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or list(modules) != [f"\\{TOP}"]:
        raise VerifyError(f"{where}: stat output does not hold exactly the module {TOP}")
    entry = modules[f"\\{TOP}"]
    by_type = entry.get("num_cells_by_type") if isinstance(entry, dict) else None
    total = entry.get("num_cells") if isinstance(entry, dict) else None
    if not isinstance(by_type, dict) or not isinstance(total, int) or isinstance(total, bool):
        raise VerifyError(f"{where}: stat output has no cell counts for {TOP}")
    for name, count in by_type.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise VerifyError(f"{where}: stat count {count!r} of {name} is no positive whole number")
    if sum(by_type.values()) != total:
        raise VerifyError(f"{where}: stat counts {total} cells, its types add up to {sum(by_type.values())}")
    if total == 0:
        raise VerifyError(f"{where}: the mapped {TOP} holds no cell")

    counts = {name: by_type.get(name, 0) for name in sorted(library_cells)}
    unmapped = {name: count for name, count in sorted(by_type.items()) if name not in library_cells}
    return counts, unmapped


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_folder(build, corner):
    return Path(build) / "runs" / "verify_mapping" / corner.name


def report_path(build, corner):
    return check_report_path(build, "mapping", corner)


def run_yosys(tool, folder):
    # Yosys keeps ABC's converted library in a cache under TMPDIR, keyed on the
    # path and mtime of the Liberty, and a cache hit skips the conversion and
    # its messages. Each run gets an empty TMPDIR of its own to avoid that.
    # Yosys hands ABC its commands through readline. Where the terminal type has
    # no automatic margins (TERM unset or dumb, as in CI), readline scrolls a
    # command longer than COLUMNS sideways, Yosys never sees ABC's prompt and
    # both wait for ever; a wide COLUMNS keeps each command on one line.
    temporary = folder / "tmp"
    temporary.mkdir()
    environment = dict(os.environ, TMPDIR=str(temporary.resolve()), COLUMNS="4096")
    try:
        result = subprocess.run([tool, "-s", "mapping.ys"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VerifyError(f"yosys ran past {YOSYS_TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "yosys.log").write_text(log)
    if result.returncode == 0 and result.stderr.strip():
        raise VerifyError(f"yosys wrote to stderr in {folder}: {result.stderr.strip().splitlines()[0]}")
    return result.returncode, log


def check_corner(tool, names, corner, build):
    """Map and prove the design on one corner's written Liberty, then write its report."""
    report_path(build, corner).unlink(missing_ok=True)
    path, library, chosen = written_cells(build, corner, names)
    models = model_files(library["cells"])

    folder = run_folder(build, corner)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "mapping.ys").write_text(script_text(path, models))

    print(f"{LABEL}: {corner.name}: yosys on {path}", file=sys.stderr)
    returncode, log = run_yosys(tool, folder)
    where = f"yosys at {corner.name}"
    proof = proof_result(log, returncode, where)
    stat = folder / "stat.json"
    if not stat.is_file():
        raise VerifyError(f"{where}: no stat output in {folder}")
    counts, unmapped = cell_counts(stat.read_text(), set(library["cells"]), where)

    # failures
    failures = [f"warning: {line}" for line in warning_lines(log)]
    failures += [f"unmapped cell {name} ({count})" for name, count in unmapped.items()]
    if proof != "proved":
        failures.append(f"the mapped netlist differs from the design, counterexample in {folder / 'yosys.log'}")

    report = {
        "check":    "mapping",
        "corner":   corner.name,
        "liberty":  str(path),
        "design":   str(DESIGN),
        "models":   [str(model) for model in models],
        "named":    chosen if names else [],
        "cells":    counts,
        "unmapped": unmapped,
        "proof":    proof,
        "status":   "FAIL" if failures else "PASS",
        "failures": failures,
        "run":      str(folder),
    }
    target = report_path(build, corner)
    save_report(target, report)
    return report


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def table_lines(reports):
    rows = [(report["corner"], name, str(count), report["proof"])
            for report in reports
            for name, count in [*report["cells"].items(), *report["unmapped"].items()]]
    heading = ("corner", "cell", "count", "proof")
    widths = [max(len(row[column]) for row in [heading, *rows]) for column in range(4)]
    return [f"{row[0]:<{widths[0]}}  {row[1]:<{widths[1]}}  {row[2]:>{widths[2]}}  {row[3]}"
            for row in [heading, *rows]]


def main(cells, corners, build, jobs):
    corners, jobs = run_plan(corners, jobs)
    tool = yosys_tool()

    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as pool:
        futures = [pool.submit(check_corner, tool, cells, corner, build) for corner in corners]
        reports = [future.result() for future in futures]

    for line in table_lines(reports):
        print(line)
    for report in reports:
        for failure in report["failures"]:
            print(f"FAIL {report['corner']}: {failure}")

    failed = any(report["failures"] for report in reports)
    mapped = sum(sum(report["cells"].values()) for report in reports)
    print(f"{LABEL}: {TOP} at {len(reports)} corner{'s' if len(reports) > 1 else ''}, {mapped} library cells "
          f"placed, reports in {Path(build) / 'report'}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
