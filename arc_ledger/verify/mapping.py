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
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from . import (VerifyError, check_report_path, clear_reports, left_out, primitives, run_plan, save_report,
               written_cells)


FOLDER        = Path(__file__).resolve().parents[2] / "verify"
DESIGNS       = FOLDER / "designs"
SCRIPT        = FOLDER / "mapping.ys"
ABC_SCRIPT    = FOLDER / "abc.script"
YOSYS_TIMEOUT = 300
STEPS         = 8
PROVED        = "Induction step proven: SUCCESS!"
DISPROVED     = "SAT temporal induction proof finished - model found for base case: FAIL!"
UNDECIDED     = "Reached maximum number of time steps -> proof failed."
LABEL         = "verify mapping"
WARNING       = re.compile(r"(^|:\s*)warnings?\b", re.IGNORECASE)
MODULE        = re.compile(r"^\s*module\s+([A-Za-z_]\w*)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass
class Design:
    name:   str
    source: Path
    needs:  list


# ABC maps on no library that lacks an inverter, a buffer or a two-input AND
# or OR, so every design needs lpflow_clkinvkapwr_2, lpflow_clkbufkapwr_8 and
# lpflow_inputiso0n_1 (AND) or lpflow_inputiso1p_1 (OR), whatever it uses.
def read_design(path):
    """A design file: one module named as the file and one '// needs:' line naming the written cells it needs."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: cannot read design ({error})") from None

    lines = [line for line in text.splitlines() if re.match(r"\s*//\s*needs\b", line)]
    if len(lines) != 1:
        raise VerifyError(f"{path}: {len(lines)} '// needs:' lines; a design has exactly one")
    match = re.fullmatch(r"\s*//\s*needs:((?:\s+[A-Za-z_]\w*)+)\s*", lines[0])
    if not match:
        raise VerifyError(f"{path}: {lines[0].strip()!r} is not '// needs: CELL CELL ...'")
    needs = match.group(1).split()
    if len(set(needs)) != len(needs):
        raise VerifyError(f"{path}: a cell is named twice in {lines[0].strip()!r}")

    if MODULE.findall(text) != [path.stem]:
        raise VerifyError(f"{path}: a design holds one module, named {path.stem} as its file")
    return Design(path.stem, path, needs)


def designs(folder):
    files = sorted(Path(folder).glob("*.v"))
    if not files:
        raise VerifyError(f"{folder}: no design")
    return [read_design(path) for path in files]


def yosys_tool():
    tool = shutil.which("yosys")
    if tool is None:
        raise VerifyError("no yosys on PATH")
    for path in (SCRIPT, ABC_SCRIPT):
        if not path.is_file():
            raise VerifyError(f"{path}: missing")
    return tool


def kit_files(names, file_name, what):
    """One Verilog file of every kit library that holds one of the cells."""
    try:
        libraries = sorted({kit.library_of(name) for name in names})
        return [kit.existing(kit.library_folder(library) / "verilog" / file_name.format(library=library),
                             f"{what} of {library}") for library in libraries]
    except kit.KitError as error:
        raise VerifyError(str(error)) from None


def model_files(names):
    return kit_files(names, "{library}.v", "Verilog models")


def primitive_files(names):
    return kit_files(names, "primitives.v", "Verilog primitives")


def quoted(path):
    text = str(Path(path).resolve())
    if '"' in text:
        raise VerifyError(f"{text}: a path with a double quote cannot go in a Yosys script")
    return f'"{text}"'


def modelled(models):
    """Module names of the model files."""
    names = set()
    for path in models:
        try:
            names |= set(MODULE.findall(Path(path).read_text()))
        except (OSError, UnicodeDecodeError) as error:
            raise VerifyError(f"{path}: cannot read models ({error})") from None
    return names


def script_text(design, liberty, models):
    return SCRIPT.read_text().format(
        top=design.name,
        liberty=quoted(liberty),
        abc_script=quoted(ABC_SCRIPT),
        models=" ".join(quoted(path) for path in models),
        steps=STEPS,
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
    finished = [line.strip() for line in log.splitlines() if line.strip() in (PROVED, DISPROVED, UNDECIDED)]
    if returncode == 0 and finished == [PROVED]:
        return "proved"
    if returncode != 0 and finished == [DISPROVED]:
        return "disproved"
    if UNDECIDED in finished:
        raise VerifyError(f"{where}: the induction reached {STEPS} steps without a result")
    if returncode != 0:
        raise VerifyError(f"{where}: yosys exited with {returncode}: {error_line(log)}")
    raise VerifyError(f"{where}: the proof gave no result ({finished or 'no SAT result line'})")


def cell_counts(text, top, library_cells, where):
    """({library cell: count}, {other cell type: count}) of the mapped top from stat -json."""
    try:
        data = json.loads(text)
    except ValueError as error:
        raise VerifyError(f"{where}: stat output cannot be read ({error})") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or list(modules) != [f"\\{top}"]:
        raise VerifyError(f"{where}: stat output does not hold exactly the module {top}")
    entry = modules[f"\\{top}"]
    by_type = entry.get("num_cells_by_type") if isinstance(entry, dict) else None
    total = entry.get("num_cells") if isinstance(entry, dict) else None
    if not isinstance(by_type, dict) or not isinstance(total, int) or isinstance(total, bool):
        raise VerifyError(f"{where}: stat output has no cell counts for {top}")
    for name, count in by_type.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise VerifyError(f"{where}: stat count {count!r} of {name} is no positive whole number")
    if sum(by_type.values()) != total:
        raise VerifyError(f"{where}: stat counts {total} cells, its types add up to {sum(by_type.values())}")
    if total == 0:
        raise VerifyError(f"{where}: the mapped {top} holds no cell")

    counts = {name: by_type.get(name, 0) for name in sorted(library_cells)}
    unmapped = {name: count for name, count in sorted(by_type.items()) if name not in library_cells}
    return counts, unmapped


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_folder(build, corner, design):
    return Path(build) / "runs" / "verify_mapping" / corner.name / design.name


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
        returncode, stdout, stderr = spice.tracked([tool, "-s", "mapping.ys"], folder, environment, YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VerifyError(f"yosys ran past {YOSYS_TIMEOUT} s in {folder}") from None
    log = stdout + stderr
    (folder / "yosys.log").write_text(log)
    if returncode == 0 and stderr.strip():
        raise VerifyError(f"yosys wrote to stderr in {folder}: {stderr.strip().splitlines()[0]}")
    return returncode, log


@dataclass
class Plan:
    corner:     object
    path:       Path
    library:    dict
    models:     list
    primitives: str
    absent:     dict
    failures:   list


def plan_corner(corner, build, chosen):
    """A corner's written library, its models, the designs it cannot map with their reasons, and the failures.

    A design is left unmapped only for a needed cell whose miss stands in the
    corner's summary. A needed cell that the library lacks without one fails.
    """
    path, library, _ = written_cells(build, corner, None)
    needed = {name for design in chosen for name in design.needs}
    cells = sorted(set(library["cells"]) | needed)
    models = model_files(cells)
    known = modelled(models)
    for design in chosen:
        unknown = [name for name in design.needs if name not in known]
        if unknown:
            raise VerifyError(f"{design.source}: needed cells {', '.join(unknown)} have no kit model")

    misses = left_out.summary_misses(build, corner)
    summary = Path(build) / "report" / f"summary_{corner.name}.json"
    absent, failures = {}, []
    for design in chosen:
        lacking = [name for name in design.needs if name not in library["cells"]]
        if not lacking:
            continue
        absent[design.name] = [left_out.absent_cell(name, corner, misses) for name in lacking]
        failures += [f"{design.name}: {name} is not in the written library, and {summary} holds no miss "
                     f"arc_ledger:liberty:{name}/{corner.name}/present"
                     for name, reason in zip(lacking, absent[design.name]) if "miss" not in reason]
    if len(absent) == len(chosen):
        failures.append(f"no design maps on {path}")
    return Plan(corner, path, library, models, primitives.models_text(primitive_files(cells)), absent, failures)


def map_design(tool, plan, design, build):
    """Map and prove one design on a corner's written Liberty."""
    folder = run_folder(build, plan.corner, design)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "mapping.ys").write_text(script_text(design, plan.path, plan.models))
    (folder / "primitives.v").write_text(plan.primitives)
    shutil.copyfile(design.source, folder / "design.v")

    print(f"{LABEL}: {plan.corner.name}: yosys on {design.name}", file=sys.stderr)
    returncode, log = run_yosys(tool, folder)
    where = f"yosys on {design.name} at {plan.corner.name}"
    proof = proof_result(log, returncode, where)
    stat = folder / "stat.json"
    if not stat.is_file():
        raise VerifyError(f"{where}: no stat output in {folder}")
    counts, unmapped = cell_counts(stat.read_text(), design.name, set(plan.library["cells"]), where)

    # failures
    failures = [f"warning: {line}" for line in warning_lines(log)]
    failures += [f"unmapped cell {name} ({count})" for name, count in unmapped.items()]
    if proof != "proved":
        failures.append(f"the mapped netlist differs from the design, counterexample in {folder / 'yosys.log'}")
    return {"design": str(design.source), "needs": design.needs, "cells": counts, "unmapped": unmapped,
            "proof": proof, "status": "FAIL" if failures else "PASS", "failures": failures, "run": str(folder)}


def write_report(build, plan, results):
    failures = plan.failures + [f"{name}: {failure}"
                                for name, result in results.items() for failure in result["failures"]]
    report = {
        "check":      "mapping",
        "corner":     plan.corner.name,
        "liberty":    str(plan.path),
        "models":     [str(model) for model in plan.models],
        "designs":    results,
        "not_mapped": plan.absent,
        "status":     "FAIL" if failures else "PASS",
        "failures":   failures,
    }
    save_report(report_path(build, plan.corner), report)
    return report


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def table_lines(reports):
    rows = [(report["corner"], design, name, str(count), result["proof"])
            for report in reports
            for design, result in report["designs"].items()
            for name, count in [*result["cells"].items(), *result["unmapped"].items()]]
    heading = ("corner", "design", "cell", "count", "proof")
    widths = [max(len(row[column]) for row in [heading, *rows]) for column in range(5)]
    aligns = ("<", "<", "<", ">", "<")
    return ["  ".join(f"{text:{align}{width}}" for text, align, width in zip(row, aligns, widths)).rstrip()
            for row in [heading, *rows]]


def main(cells, corners, build, jobs):
    if cells:
        raise VerifyError("verify mapping maps each design on the whole written library and takes no --cell")
    corners, jobs = run_plan(corners, jobs)
    clear_reports(build, "mapping", corners)
    tool = yosys_tool()
    chosen = designs(DESIGNS)

    # every library read before the first run
    plans = [plan_corner(corner, build, chosen) for corner in corners]
    runs = [(plan, design) for plan in plans for design in chosen if design.name not in plan.absent]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        futures = [pool.submit(map_design, tool, plan, design, build) for plan, design in runs]
        results = [future.result() for future in futures]
    reports = []
    for plan in plans:
        done = {design.name: result for (owner, design), result in zip(runs, results) if owner is plan}
        reports.append(write_report(build, plan, done))

    for line in table_lines(reports):
        print(line)
    for report in reports:
        for name, reasons in report["not_mapped"].items():
            print(f"{report['corner']}  {name}  not mapped: {'; '.join(map(left_out.text, reasons))}")
        for failure in report["failures"]:
            print(f"FAIL {report['corner']}: {failure}")

    failed = any(report["failures"] for report in reports)
    placed = sum(sum(result["cells"].values()) for result in results)
    print(f"{LABEL}: {len(results)} of {len(chosen) * len(reports)} designs mapped at {len(reports)} "
          f"corner{'s' if len(reports) > 1 else ''}, {placed} library cells placed, reports in "
          f"{Path(build) / 'report'}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
