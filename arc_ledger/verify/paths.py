# ----------------------------------------------------------------------------
# verify/paths.py : whole timed paths, OpenSTA against ngspice
# ----------------------------------------------------------------------------

import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, spice, timing
from ..liberty.header import read_header
from . import (VerifyError, check_report_path, clear_reports, constraint_deck, constraint_sta, largest, left_out,
               path_constraints, run_plan, run_sta, save_report, sta_tool, written_cells)
from .path_chains import EDGES, chain, kit_cells, load_of, not_timed, uncovered
from .path_deck import arrivals, deck_text
from .path_files import PATHS, ROOT, ConstraintDesign, designs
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
        "ARC_LEDGER_MODE":         "chain",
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


# ----------------------------------------------------------------------------
# Latch setup and hold
# ----------------------------------------------------------------------------

def run_constraint_sta(tool, folder, library, design, cases, load):
    """OpenSTA's figures of each case, [{label, check, edge, enable_slew, data_slew, input_delay}], in one run."""
    folder.mkdir(parents=True)
    words = [f"{case['label']} {case['check']} {case['edge']} {case['enable_slew'] / NS:.9g} "
             f"{case['data_slew'] / NS:.9g} {case['input_delay'] / NS:.9g}" for case in cases]
    text = run_sta(tool, SCRIPT, folder, {
        "ARC_LEDGER_MODE":      "constraint",
        "ARC_LEDGER_LIBERTY":   str(Path(library).resolve()),
        "ARC_LEDGER_NETLIST":   str(Path(design.source).resolve()),
        "ARC_LEDGER_TOP":       design.module,
        "ARC_LEDGER_CAPTURE":   design.capture,
        "ARC_LEDGER_LOAD_PF":   f"{load / PF:.9g}",
        "ARC_LEDGER_DATA":      design.data,
        "ARC_LEDGER_CLOCK":     design.clock,
        "ARC_LEDGER_PIN":       f"{design.instance.name}/{design.pin_on(design.data)}",
        "ARC_LEDGER_PERIOD_NS": f"{path_constraints.PERIOD / NS:.9g}",
        "ARC_LEDGER_CASES":     " ".join(words)})
    return constraint_sta.parse_report(text, cases, design.instance.cell, design, f"OpenSTA {folder.name} run of "
                                       f"{design.name}")


def offset_record(target, report, verdict):
    return {
        "target":        target,
        "input_delay":   report["input_delay"],
        "slack":         report["slack"],
        "opensta_slack": report["opensta_slack"],
        "slack_error":   report["slack"] - target,
        "arrival":       report["arrival"],
        "close":         report["close"],
        "ngspice":       verdict,
    }


def case_record(case, first, offsets):
    """A case's figures and verdict: OpenSTA at both slacks, and ngspice passing at plus and failing at minus."""
    table_error = first["constraint"] - case["table_value"]
    slacks_held = all(abs(record["slack_error"]) <= path_constraints.TOLERANCE for record in offsets.values())
    outcome = offsets["plus"]["ngspice"]["pass"] and not offsets["minus"]["ngspice"]["pass"]
    return {**case, "constraint": first["constraint"], "table_error": table_error, "offsets": offsets,
            "pass": outcome and slacks_held and abs(table_error) <= path_constraints.TOLERANCE}


def check_constraint_path(tool, design, cases, corner, path, header, kits, build):
    """OpenSTA twice, to read each case's constraint and then to time both slacks, and ngspice on every point."""
    folder = Path(build) / "runs" / "verify_paths" / corner.name / design.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    loads = {case["load"] for case in cases}
    if len(loads) != 1:
        raise VerifyError(f"{design.source}: cases drive loads {sorted(loads)}; the path has one")
    load = loads.pop()

    # constraints at each case's slews
    asked = [{**case, "input_delay": path_constraints.first_delay(case["check"])} for case in cases]
    first = run_constraint_sta(tool, folder / "first", path, design, asked, load)

    # arrivals at plus and minus the slack size
    second_cases = []
    for case, base in zip(asked, cases):
        report = first[case["label"]]
        for offset, target in path_constraints.targets(report["constraint"]).items():
            delay = path_constraints.shifted_delay(case["check"], case["input_delay"], report["slack"], target)
            second_cases.append({**case, "label": f"{case['label']}_{offset}", "base": base, "offset": offset,
                                 "target": target, "input_delay": delay})
    second = run_constraint_sta(tool, folder / "second", path, design, second_cases, load)
    for case in second_cases:
        report = second[case["label"]]
        report["input_delay"] = case["input_delay"]
        constraint = first[case["base"]["label"]]["constraint"]
        if abs(report["constraint"] - constraint) > constraint_sta.ROUNDING:
            raise VerifyError(f"OpenSTA {design.name} {case['label']}: constraint {report['constraint']:.6g} s "
                              f"differs from the first run's {constraint:.6g} s at the same slews")

    # ngspice
    thresholds = timing.Thresholds.from_header(header.thresholds)
    points = [constraint_deck.Point(f"k{number:02d}", case["base"], case["offset"],
                                    second[case["label"]]["arrival"] - second[case["label"]]["close"],
                                    thresholds.ramp(case["enable_slew"]), thresholds.ramp(case["data_slew"]))
              for number, case in enumerate(second_cases, 1)]
    kit_of = kits[design.instance.cell]
    library_name = kit.library_of(design.instance.cell)
    loop = constraint_deck.storage_loop(kit.subckt_text(library_name, design.instance.cell), kit_of,
                                        design.pin_on(design.capture), f"{kit.netlist_path(library_name)}: "
                                        f".subckt {design.instance.cell}")
    deck, lines, close = constraint_deck.deck_text(design, points, corner, kit_of, loop, load, thresholds)
    judged = constraint_deck.judged_run(deck, folder, "constraint", points, loop, corner.vdd,
                                        f"ngspice {design.name} at {corner.name}")
    verdicts = {(point.case["label"], point.offset): {**judged[point.name],
                                                      "settle_time": lines[point.name].settle - close}
                for point in points}

    records = []
    for case in cases:
        offsets = {}
        for item in second_cases:
            if item["base"]["label"] == case["label"]:
                offsets[item["offset"]] = offset_record(item["target"], second[item["label"]],
                                                        verdicts[(case["label"], item["offset"])])
        records.append(case_record(case, first[case["label"]], offsets))
    return {"source": os.path.relpath(design.source, ROOT), "cell": design.instance.cell, "load": load,
            "loop": sorted(loop), "cases": records}


def check_corner(tool, chosen, corner, build, jobs, whole=True):
    """Every chosen path at one corner; a whole run also requires every written arc and table on a timed path."""
    path, library, _ = written_cells(build, corner, None)
    header = read_header(path)
    kits = kit_cells(chosen, corner)
    latches = [design for design in chosen if isinstance(design, ConstraintDesign)]
    chains = {design.name: chain(design, library, kits) for design in chosen if design not in latches}

    # chains and cases through a left-out cell, arc or table
    misses = left_out.summary_misses(build, corner)
    skipped = {name: not_timed(stages, library, corner, misses, kits) for name, stages in chains.items()}
    plans = {design.name: path_constraints.plan(design, library, corner, misses, kits) for design in latches}
    skipped.update({name: reasons for name, (_, reasons) in plans.items()})
    skipped = {name: reasons for name, reasons in skipped.items() if reasons}
    timed = [design for design in chosen if design.name in chains and design.name not in skipped]
    constrained = [design for design in latches if plans[design.name][0]]
    missing = []
    if whole:
        missing = uncovered(library, [chains[design.name] for design in timed])
        missing += path_constraints.uncovered(library, [(design.instance.cell, design.pin_on(design.data),
                                                         plans[design.name][0]) for design in constrained])

    started = time.time()
    print(f"verify paths: {corner.name}: {len(timed)} paths, {len(constrained)} constraint paths", file=sys.stderr)
    results, constraints = {}, {}
    if timed or constrained:
        with ThreadPoolExecutor(max_workers=min(jobs, len(timed) + len(constrained))) as pool:
            futures = {design.name: pool.submit(check_path, tool, design, chains[design.name], corner, path,
                                                library, header, kits, build) for design in timed}
            latch_futures = {design.name: pool.submit(check_constraint_path, tool, design, plans[design.name][0],
                                                      corner, path, header, kits, build) for design in constrained}
            results = {name: future.result() for name, future in futures.items()}
            constraints = {name: future.result() for name, future in latch_futures.items()}
    print(f"verify paths: {corner.name}: done in {time.time() - started:.1f} s", file=sys.stderr)
    return write_report(build, corner, path, results, constraints, skipped, missing)


def report_path(build, corner):
    return check_report_path(build, "paths", corner)


def without_miss(skipped):
    """Paths not timed, in full or in part, for a cell, arc or table whose miss does not stand in the corner's summary."""
    return sorted(name for name, reasons in skipped.items() if any("miss" not in reason for reason in reasons))


def write_report(build, corner, path, results, constraints, skipped, missing):
    records = [(name, record) for name, result in results.items() for record in result["launches"].values()]
    failures = [{"path": name, "launch": record["launch"], "enable_launch": record["enable_launch"],
                 "first": record["first"], "opensta": record["opensta"], "ngspice": record["ngspice"],
                 "error": record["error"], "table_error": record["table_error"], "capture": record["capture"],
                 "ngspice_edge": record["ngspice_edge"]}
                for name, record in records if not record["pass"]]
    failures += [{"path": name, "case": case["label"], "constraint": case["constraint"],
                  "table_error": case["table_error"],
                  "slack_errors": {offset: item["slack_error"] for offset, item in case["offsets"].items()},
                  "ngspice": {offset: item["ngspice"]["pass"] for offset, item in case["offsets"].items()}}
                 for name, result in constraints.items() for case in result["cases"] if not case["pass"]]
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
        "slack_share":    path_constraints.SHARE,
        "slack_floor":    path_constraints.FLOOR,
        "slack_tolerance": path_constraints.TOLERANCE,
        "status":         "FAIL" if failures or missing or unexplained or not (results or constraints) else "PASS",
        "worst":          worst,
        "paths":          results,
        "constraints":    constraints,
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
    cases = f" (cases {', '.join(reason['cases'])})" if "cases" in reason else ""
    if "miss" in reason:
        return left_out.text(reason) + cases
    return f"{reason['reason']}{cases}, and no miss of it stands in the summary"


def point_text(check, verdict):
    """ngspice's outcome at one offset, with its deciding figure."""
    if not verdict["pass"]:
        return f"fail ({verdict['reasons'][0]})"
    if check == "setup":
        return f"pass (Q at {verdict['q_delay'] / verdict['q_delay_limit'] * 1.1:.2f} d)"
    return f"pass (Q off its rail by {verdict['excursion']:.1%})"


def constraint_line(corner, name, case):
    verdict = "PASS" if case["pass"] else "FAIL"
    plus, minus = case["offsets"]["plus"], case["offsets"]["minus"]
    return (f"{corner}  {name}  {case['check']} {case['pin']} {case['edge']}  {case['clock_pin']} "
            f"{picoseconds(case['enable_slew'])} {case['pin']} {picoseconds(case['data_slew'])}  "
            f"{case['check']} {picoseconds(case['constraint'])} (table {case['table_error'] / 1e-12:+.3f} ps)  "
            f"OpenSTA slack {plus['slack'] / 1e-12:+.1f} / {minus['slack'] / 1e-12:+.1f} ps  "
            f"ngspice {point_text(case['check'], plus['ngspice'])} / {point_text(case['check'], minus['ngspice'])}  "
            f"{verdict}")


def summary_line(chosen, reports, build, failed):
    """Closing line of the check, with its counts."""
    records = [record for report in reports for result in report["paths"].values()
               for record in result["launches"].values()]
    table_worst = largest(records, lambda record: abs(record["table_error"]))
    table_text = "no launch" if table_worst is None else f"within {abs(table_worst['table_error']) * 100:.3f}%"
    cases = [case for report in reports for result in report["constraints"].values() for case in result["cases"]]
    runs = len(chosen) * len(reports)
    timed = sum(len(report["paths"]) + len(report["constraints"]) for report in reports)
    skipped = sum(len(report["not_timed"]) for report in reports)
    corner_word = "corner" if len(reports) == 1 else "corners"
    return (f"verify paths: {len(chosen)} path files at {len(reports)} {corner_word}, {timed} of {runs} "
            f"path-corner runs timed ({len(records)} launches, {len(cases)} constraint cases, "
            f"{sum(case['pass'] for case in cases)} passing), {skipped} with parts not timed, "
            f"bound {RELATIVE_BOUND:.0%}, "
            f"table sum {table_text} (bound {TABLE_BOUND:.0%}), "
            f"written to {Path(build) / 'report'}: {'FAIL' if failed else 'PASS'}")


def main(cells, corners, build, jobs, names=None):
    """The check at each corner; names narrow it to those path files, which need only their own cells."""
    if cells:
        raise VerifyError("verify paths times the path files as they are and takes no --cell")
    corners, jobs = run_plan(corners, jobs)
    chosen = designs(PATHS, names)
    clear_reports(build, "paths", corners)
    tool = sta_tool(SCRIPT)
    build = Path(build)

    reports = [check_corner(tool, chosen, corner, build, jobs, whole=not names) for corner in corners]

    failed = False
    for report in reports:
        corner = report["corner"]
        for name, result in report["paths"].items():
            for record in result["launches"].values():
                print(launch_line(corner, name, record))
        for name, result in report["constraints"].items():
            for case in result["cases"]:
                print(constraint_line(corner, name, case))
        for name, reasons in report["not_timed"].items():
            verdict = "  FAIL" if name in report["without_miss"] else ""
            print(f"{corner}  {name}  not timed: {'; '.join(map(not_timed_text, reasons))}{verdict}")
        for arc in report["uncovered"]:
            print(f"{corner}  no timed path uses {arc}  FAIL")
        if report["worst"] is None and not report["constraints"]:
            print(f"{corner}  no path is timed  FAIL")
        elif report["worst"] is not None:
            print(f"{corner}  worst error {report['worst']['error'] * 100:+.2f}% ({report['worst']['path']} "
                  f"{case_text(report['worst'])})")
        failed |= report["status"] == "FAIL"
    print(summary_line(chosen, reports, build, failed))
    return 1 if failed else 0
