# ----------------------------------------------------------------------------
# verify/paths.py : whole timed paths, OpenSTA against ngspice
# ----------------------------------------------------------------------------

import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice, timing
from ..liberty.header import read_header
from . import (VerifyError, check_report_path, clear_reports, largest, left_out, run_plan, run_sta, save_report,
               sta_tool, written_cells)
from .path_chains import EDGES, chain, kit_cells, load_of, not_timed, uncovered
from .path_deck import arrivals, deck_text
from .path_files import PATHS, ROOT, designs
from .path_sta import NS, PF, parse_report, table_delays


SCRIPT         = ROOT / "sta" / "time_paths.tcl"
RELATIVE_BOUND = 0.10
TABLE_BOUND    = 0.01
WINDOW_FACTOR  = 4


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def relative_error(opensta, ngspice):
    if ngspice <= 0:
        raise VerifyError(f"ngspice path delay {ngspice:.4g} s is not above zero")
    return (opensta - ngspice) / ngspice


def within(error, bound=RELATIVE_BOUND):
    return abs(error) <= bound


def launch_record(path, ngspice_delay, ngspice_edge, ngspice_stages, parts, enable_launch=False):
    error = relative_error(path["arrival"], ngspice_delay)
    table_total = sum(parts)
    table_error = (path["arrival"] - table_total) / table_total
    same_edge = ngspice_edge == path["capture"]
    stage_records = []
    previous = 0.0
    for figure, arrival, part in zip(path["stages"], ngspice_stages, parts):
        stage_records.append({**figure, "ngspice_arrival": arrival, "ngspice_delay": arrival - previous,
                              "table_delay": part})
        previous = arrival
    return {
        "launch":        path["launch"],
        "enable_launch": enable_launch,
        "first":         path["first"],
        "capture":       path["capture"],
        "ngspice_edge":  ngspice_edge,
        "opensta":       path["arrival"],
        "ngspice":       ngspice_delay,
        "error":         error,
        "table_sum":     table_total,
        "table_error":   table_error,
        "pass":          same_edge and within(error) and within(table_error, TABLE_BOUND),
        "stages":        stage_records,
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_path_sta(tool, folder, library, design, stages, load):
    first = stages[0]
    enabled = first.launch_edge is not None
    return run_sta(tool, SCRIPT, folder, {
        "ARC_LEDGER_LIBERTY":      str(Path(library).resolve()),
        "ARC_LEDGER_NETLIST":      str(Path(design.source).resolve()),
        "ARC_LEDGER_TOP":          design.module,
        "ARC_LEDGER_LAUNCH":       design.launch,
        "ARC_LEDGER_CAPTURE":      design.capture,
        "ARC_LEDGER_SLEW_NS":      f"{design.slew / NS:.9g}",
        "ARC_LEDGER_LOAD_PF":      f"{load / PF:.9g}",
        "ARC_LEDGER_HELD":         " ".join(f"{port} {level}" for port, level in sorted(design.held.items())),
        "ARC_LEDGER_ENABLE":       f"{first.instance}/{first.input}" if enabled else "",
        "ARC_LEDGER_FIRST_OUTPUT": f"{first.instance}/{first.output}" if enabled else ""})


def check_path(tool, design, stages, corner, path, library, header, kits, build):
    """OpenSTA and ngspice on one path at one corner."""
    folder = Path(build) / "runs" / "verify_paths" / corner.name / design.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    load = load_of(design, stages, library)
    thresholds = timing.Thresholds.from_header(header.thresholds)

    text = run_path_sta(tool, folder, path, design, stages, load)
    reports = parse_report(text, design, stages, f"OpenSTA {design.name} at {corner.name}")

    windows = {edge: WINDOW_FACTOR * (reports[edge]["arrival"] + reports[edge]["transition"]) for edge in EDGES}
    deck = deck_text(design, stages, corner, kits, thresholds, load, windows)
    where = f"ngspice {design.name} at {corner.name}"
    try:
        blocks = spice.run(deck, folder, "path")
    except spice.SpiceError as error:
        raise VerifyError(f"{where}: {error}") from None

    launches = {}
    for edge in EDGES:
        delay, capture_edge, times = arrivals(blocks, design, stages, edge, corner.vdd, where)
        launches[edge] = launch_record(reports[edge], delay, capture_edge, times, table_delays(reports[edge], stages),
                                       stages[0].launch_edge is not None)
    return {"source": os.path.relpath(design.source, ROOT), "slew": design.slew, "load": load,
            "stages": [f"{stage.instance} {stage.cell} {stage.input}->{stage.output}" for stage in stages],
            "launches": launches}


def check_corner(tool, chosen, corner, build, jobs):
    path, library, _ = written_cells(build, corner, None)
    header = read_header(path)
    kits = kit_cells(chosen, corner)
    chains = {design.name: chain(design, library, kits) for design in chosen}

    # chains through a left-out cell or arc
    misses = left_out.summary_misses(build, corner)
    skipped = {name: not_timed(stages, library, corner, misses, kits) for name, stages in chains.items()}
    skipped = {name: reasons for name, reasons in skipped.items() if reasons}
    timed = [design for design in chosen if design.name not in skipped]
    missing = uncovered(library, [chains[design.name] for design in timed])

    started = time.time()
    print(f"verify paths: {corner.name}: {len(timed)} paths", file=sys.stderr)
    results = {}
    if timed:
        with ThreadPoolExecutor(max_workers=min(jobs, len(timed))) as pool:
            futures = {design.name: pool.submit(check_path, tool, design, chains[design.name], corner, path,
                                                library, header, kits, build) for design in timed}
            results = {name: future.result() for name, future in futures.items()}
    print(f"verify paths: {corner.name}: done in {time.time() - started:.1f} s", file=sys.stderr)
    return write_report(build, corner, path, results, skipped, missing)


def report_path(build, corner):
    return check_report_path(build, "paths", corner)


def without_miss(skipped):
    """Chains not timed for a cell or arc whose miss does not stand in the corner's summary."""
    return sorted(name for name, reasons in skipped.items() if any("miss" not in reason for reason in reasons))


def write_report(build, corner, path, results, skipped, missing):
    records = [(name, record) for name, result in results.items() for record in result["launches"].values()]
    failures = [{"path": name, "launch": record["launch"], "enable_launch": record["enable_launch"],
                 "first": record["first"], "opensta": record["opensta"], "ngspice": record["ngspice"],
                 "error": record["error"], "table_error": record["table_error"], "capture": record["capture"],
                 "ngspice_edge": record["ngspice_edge"]}
                for name, record in records if not record["pass"]]
    unexplained = without_miss(skipped)
    worst = None
    if records:
        name, record = largest(records, lambda item: abs(item[1]["error"]))
        worst = {"path": name, "launch": record["launch"], "first": record["first"],
                 "enable_launch": record["enable_launch"], "error": record["error"]}
    report = {
        "check":          "paths",
        "corner":         corner.name,
        "temperature":    corner.temperature,
        "vdd":            corner.vdd,
        "liberty":        str(path),
        "relative_bound": RELATIVE_BOUND,
        "table_bound":    TABLE_BOUND,
        "status":         "FAIL" if failures or missing or unexplained or not results else "PASS",
        "worst":          worst,
        "paths":          results,
        "not_timed":      skipped,
        "without_miss":   unexplained,
        "uncovered":      missing,
        "failures":       failures,
    }
    save_report(report_path(build, corner), report)
    return report


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def picoseconds(value):
    return f"{value / 1e-12:.1f} ps"


def case_text(record):
    """'launch rise', and the first stage's output edge where an enable launches the path."""
    return f"launch {record['launch']}" + (f" output {record['first']}" if record["enable_launch"] else "")


def launch_line(corner, name, record):
    verdict = "PASS" if record["pass"] else "FAIL"
    edge = record["capture"] if record["ngspice_edge"] == record["capture"] else \
        f"{record['capture']} (ngspice {record['ngspice_edge']})"
    return (f"{corner}  {name}  {case_text(record)} capture {edge}  OpenSTA {picoseconds(record['opensta'])}  "
            f"ngspice {picoseconds(record['ngspice'])}  error {record['error'] * 100:+.2f}%  "
            f"table sum {record['table_error'] * 100:+.3f}%  {verdict}")


def not_timed_text(reason):
    if "miss" in reason:
        return left_out.text(reason)
    return f"{reason['reason']}, and no miss of it stands in the summary"


def summary_line(chosen, reports, build, failed):
    """Closing line of the check, with its counts."""
    records = [record for report in reports for result in report["paths"].values()
               for record in result["launches"].values()]
    table_worst = largest(records, lambda record: abs(record["table_error"]))
    table_text = "no launch" if table_worst is None else f"within {abs(table_worst['table_error']) * 100:.3f}%"
    runs = len(chosen) * len(reports)
    timed = sum(len(report["paths"]) for report in reports)
    skipped = sum(len(report["not_timed"]) for report in reports)
    corner_word = "corner" if len(reports) == 1 else "corners"
    return (f"verify paths: {len(chosen)} path files at {len(reports)} {corner_word}, {timed} of {runs} "
            f"path-corner runs timed ({len(records)} launches), {skipped} not timed, bound {RELATIVE_BOUND:.0%}, "
            f"table sum {table_text} (bound {TABLE_BOUND:.0%}), "
            f"written to {Path(build) / 'report'}: {'FAIL' if failed else 'PASS'}")


def main(cells, corners, build, jobs):
    if cells:
        raise VerifyError("verify paths times the path files as they are and takes no --cell")
    corners, jobs = run_plan(corners, jobs)
    clear_reports(build, "paths", corners)
    tool = sta_tool(SCRIPT)
    build = Path(build)
    chosen = designs(PATHS)

    reports = [check_corner(tool, chosen, corner, build, jobs) for corner in corners]

    failed = False
    for report in reports:
        corner = report["corner"]
        for name, result in report["paths"].items():
            for record in result["launches"].values():
                print(launch_line(corner, name, record))
        for name, reasons in report["not_timed"].items():
            verdict = "  FAIL" if name in report["without_miss"] else ""
            print(f"{corner}  {name}  not timed: {'; '.join(map(not_timed_text, reasons))}{verdict}")
        for arc in report["uncovered"]:
            print(f"{corner}  no timed path uses {arc}  FAIL")
        if report["worst"] is None:
            print(f"{corner}  no path is timed  FAIL")
        else:
            print(f"{corner}  worst error {report['worst']['error'] * 100:+.2f}% ({report['worst']['path']} "
                  f"{case_text(report['worst'])})")
        failed |= report["status"] == "FAIL"
    print(summary_line(chosen, reports, build, failed))
    return 1 if failed else 0
