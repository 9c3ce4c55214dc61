# ----------------------------------------------------------------------------
# flow.py : characterise cells at a corner and write Liberty
# ----------------------------------------------------------------------------

import concurrent.futures
import contextlib
import json
import os
import shutil
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corner_table
from . import constraints, kit, leakage, lef, liberty, logic, netlist, spice, stages, timing
from .liberty.header import read_header
from .liberty.writer import write_library
from .model import CellLiberty, Latch, PgPin, Pin, TimingGroup
from .outputs import DEFAULT_CELLS, LIBRARY_NAME, SCOPE_CELLS, Staged, library_path, run_name, writable


class FlowError(RuntimeError):
    """An error that stops the run; it names the cell and where it arose."""


KNOWN_ERRORS = (ValueError, OSError, timing.TimingError, leakage.LeakageError, liberty.LibertyError,
                lef.LefError, spice.SpiceError)


def cell_error(name, step, error):
    """FlowError naming the cell, and the source line of an error that names no file of its own."""
    text = f"{name}: {step}: {error}"
    if not isinstance(error, KNOWN_ERRORS):
        frame = traceback.extract_tb(error.__traceback__)[-1]
        text = f"{name}: {step}: {type(error).__name__} {error} at {frame.filename}:{frame.lineno}"
    return FlowError(text)


@dataclass
class Miss:
    key:    str
    reason: str


@dataclass
class CellResult:
    name:        str
    view:        object = None
    logic:       object = None
    leakage:     object = None
    arcs:        list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    max_load:    dict = field(default_factory=dict)
    misses:      list = field(default_factory=list)
    left_out:    str | None = None
    transients:  int = 0
    constraints: object = None


class Progress:
    """Counts finished jobs; a bar with tqdm on a terminal, a line a job elsewhere."""

    def __init__(self, total, label):
        self.bar = None
        self.done, self.total, self.label = 0, total, label
        if sys.stderr.isatty():
            try:
                from tqdm import tqdm
                self.bar = tqdm(total=total, desc=label, unit="job")
            except ImportError:
                self.bar = None

    def step(self, text):
        self.done += 1
        if self.bar:
            self.bar.update(1)
        else:
            print(f"[{self.label} {self.done}/{self.total}] {text}", file=sys.stderr, flush=True)

    def close(self):
        if self.bar:
            self.bar.close()


@contextlib.contextmanager
def worker_pool(workers):
    """A thread pool that drops its queued jobs when the block ends, on an error or an interrupt."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        yield pool
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# ----------------------------------------------------------------------------
# Cell view
# ----------------------------------------------------------------------------

def analyse(name, header):
    """(view, logic) of a kit cell; pin directions are held against the CDL's PININFO."""
    try:
        library = kit.library_of(name)
        graph = netlist.kit_netlist(library, name)
        view = stages.build(graph, [entry[0] for entry in header.voltage_map])
        cdl = netlist.kit_netlist(library, name, "cdl")
        stages.check_directions(view, cdl.graph["pininfo"], cdl.graph["pininfo_at"])
        return view, logic.analyse(view)
    except Exception as error:
        raise cell_error(name, "analysis", error) from error


# ----------------------------------------------------------------------------
# Timing of one cell
# ----------------------------------------------------------------------------

def time_cell(result, corner, header, folder, pool_size):
    cell_logic = result.logic
    levels = timing.Thresholds.from_header(header.thresholds)
    confirmed, failed, count = timing.confirm(cell_logic, corner, folder / "confirm", levels)
    result.transients += count
    for arc, reason in failed:
        result.misses.append(Miss(f"arc:{corner.name}:{result.name}:{arc.key}", f"unconfirmed: {reason}"))
    if not confirmed:
        raise timing.MeasuredMiss("no arc was confirmed")

    result.capacitance, count = timing.capacitance(cell_logic, corner, confirmed, folder / "capacitance", levels)
    result.transients += count

    limit = header.default_max_transition_seconds
    result.max_load, measured, count = timing.max_capacitance(cell_logic, corner, confirmed, limit, folder / "maxcap", levels)
    result.transients += count

    def one(arc):
        slews, loads = timing.grid(corner, limit, result.max_load[arc.output])
        seed = measured.get(id(arc), {})
        number = confirmed.index(arc)
        return timing.characterise_arc(cell_logic, corner, arc, slews, loads, seed, folder / f"arc{number}", levels)

    with worker_pool(max(1, pool_size)) as pool:
        outcomes = list(pool.map(one, confirmed))
    for arc_timing in outcomes:
        result.transients += arc_timing.runs
        if arc_timing.missing:
            result.misses.append(Miss(f"arc:{corner.name}:{result.name}:{arc_timing.arc.key}",
                                      f"left out: {arc_timing.missing}"))
        else:
            result.arcs.append(arc_timing)


# ----------------------------------------------------------------------------
# Liberty assembly
# ----------------------------------------------------------------------------

def cell_liberty(result, header, timed=True):
    """The cell's Liberty view; without timing its pins carry no capacitance or limits."""
    view, cell_logic = result.view, result.logic
    limit = header.default_max_transition_seconds if timed else None
    pg_pins = [PgPin(rail, kind, rail, view.related_bias.get(rail))
               for rail, kind in sorted(view.supplies.items())]
    isolation = cell_logic.isolation or {}
    latch = cell_logic.latch
    groups = result.constraints.groups if timed and result.constraints else []
    pins = []
    for pin in view.inputs:
        rise, fall = result.capacitance[pin] if timed else (None, None)
        pins.append(Pin(pin, "input", view.related_power[pin], view.related_ground[pin],
                        capacitance=(rise + fall) / 2 if timed else None, rise_capacitance=rise, fall_capacitance=fall,
                        max_transition=limit, clock=latch is not None and pin == latch.enable,
                        isolation_cell_enable_pin=pin == isolation.get("enable"),
                        isolation_cell_data_pin=pin in isolation.get("data", []),
                        constraints=[group for owner, group in groups if owner == pin]))
    for pin in view.outputs:
        groups = []
        for arc_timing in result.arcs:
            arc = arc_timing.arc
            if arc.output != pin:
                continue
            tables = arc_timing.tables()
            groups.append(TimingGroup(arc.related, cell_logic.senses[(arc.related, arc.output)], arc.when,
                                      timing_type=arc.timing_type, cell_rise=tables["cell_rise"], cell_fall=tables["cell_fall"],
                                      rise_transition=tables["rise_transition"], fall_transition=tables["fall_transition"]))
        pins.append(Pin(pin, "output", view.related_power[pin], view.related_ground[pin],
                        function=cell_logic.functions[pin], power_down_function=view.power_down_function(pin),
                        max_capacitance=result.max_load[pin] if timed else None, max_transition=limit,
                        timing=groups))
    return CellLiberty(result.name, lef.cell_area(lef.kit_lef(kit.library_of(result.name)), result.name),
                       pg_pins, pins, result.leakage.groups(view), result.leakage.cell_leakage_power(view),
                       is_isolation_cell=bool(cell_logic.isolation), always_on=view.always_on,
                       latch=Latch(latch.enable_function, latch.data) if latch else None)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def kit_library(cells):
    """The one kit library that every cell belongs to; each cell must be in its SPICE netlist."""
    if not cells:
        raise ValueError("no cell to characterise")
    libraries = {kit.library_of(name) for name in cells}
    if len(libraries) != 1:
        raise ValueError(f"one run serves one kit library, got {sorted(libraries)}")
    library = libraries.pop()
    for name in cells:
        kit.subckt_text(library, name)
    return library


def characterise(cells, corner_name, build, jobs=None, command="", leakage_only=False):
    """Characterise cells at one corner and write its Liberty; a left-out corner gets none.

    With leakage_only, no timing runs and the cells are written with their pins,
    functions and leakage groups alone, into a library and reports of their own
    name, so the timed ones stay. The library, the leakage CSV and the summary are
    put in place together at the end, or not at all.
    """
    started = time.time()
    corner = corner_table.corner(corner_name)
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    build = Path(build)
    library = kit_library(cells)
    run = run_name(corner.name, leakage_only)
    path = library_path(build, corner.name, leakage_only)
    if corner.left_out is not None:
        writable([path.parent, build / "report"])
        with Staged() as staged:
            summary = left_out_summary(corner)
            staged.write(summary_path(build, run), summary_text(summary))
            path.unlink(missing_ok=True)
            staged.commit()
        return None, summary
    header = read_header(kit.liberty_path(library, corner.name))
    results = {name: CellResult(name) for name in cells}

    for name, result in results.items():
        result.view, result.logic = analyse(name, header)

    runs_folder = build / "runs" / run
    writable([path.parent, build / "report", runs_folder])

    with Staged() as staged:
        analysed = list(results.values())
        if runs_folder.exists():
            shutil.rmtree(runs_folder)
        figures = leakage.characterise(corner.section, [corner], [result.logic for result in analysed],
                                       runs_folder / "leakage")
        for result in analysed:
            result.leakage = figures[(corner.name, result.name)]
            if result.leakage.lost:
                lost = result.leakage.lost[0]
                result.left_out = f"state {lost.when} lost: {lost.lost}"
        views = {result.name: result.view for result in analysed}
        staged.write(build / "report" / f"leakage_{run}.csv", leakage.report_text(figures, views))

        timed = [result for result in analysed if not result.left_out and not leakage_only]
        with worker_pool(jobs) as pool:
            time_cells(timed, corner, header, runs_folder, jobs, pool)
            time_constraints(timed, corner, header, runs_folder, pool)

        runs = {result.name: result.constraints for result in timed if result.constraints}
        if runs:
            staged.write(build / "report" / f"constraints_{run}.csv", constraints.report_text(corner.name, runs))

        for result in results.values():
            if not result.left_out and not result.arcs and not leakage_only:
                result.left_out = "no arc passed"
        written = [cell_liberty(result, header, not leakage_only) for result in results.values() if not result.left_out]
        decks = len(list(runs_folder.rglob("*.sp")))
        summary = run_summary(results, corner, time.time() - started, jobs, path if written else None, decks)
        report = summary_path(build, run)
        if not written:
            staged.write(report, summary_text(summary))
            staged.commit()
            raise FlowError(f"{corner.name}: no cell passed, so no library is written and {path} is left as it was; "
                            f"the misses are in {report}")

        what = "leakage only, no timing" if leakage_only else "kit netlists and ngspice"
        text = write_library(header, written, LIBRARY_NAME.format(run=run),
                             f"Generated by arc-ledger from {what}; do not edit. Command: {command}")
        staged.write(path, text)
        staged.write(report, summary_text(summary))
        staged.commit()
    return path, summary


def time_cells(timed, corner, header, runs_folder, jobs, pool):
    """Time every cell in the pool; a measured miss leaves its cell out, any other error stops the run."""
    progress = Progress(len(timed), f"timing {corner.name}")
    per_cell = max(1, jobs // max(1, len(timed)))
    failure = None
    futures = {pool.submit(time_cell, result, corner, header, runs_folder / result.name, per_cell): result
               for result in timed}
    for future in concurrent.futures.as_completed(futures):
        result = futures[future]
        try:
            future.result()
        except timing.MeasuredMiss as miss:
            result.left_out = f"timing: {miss}"
        except Exception as error:
            failure = failure or cell_error(result.name, "timing", error)
            for waiting in futures:
                waiting.cancel()
        progress.step(result.name)
    progress.close()
    if failure:
        raise failure


def time_constraints(timed, corner, header, runs_folder, pool):
    """Setup, hold and pulse width of every timed latch; a table whose search misses is left out and listed."""
    levels = timing.Thresholds.from_header(header.thresholds)
    for result in timed:
        if result.left_out or result.logic.latch is None:
            continue

        def report(step, open_searches, searches, instances, name=result.name):
            print(f"[constraints {corner.name}] {name}: step {step}, {open_searches} of {searches} searches open, "
                  f"{instances} transients", file=sys.stderr, flush=True)

        try:
            run = constraints.characterise(result.logic, corner, result.arcs, runs_folder / result.name / "constraints",
                                           pool, levels, report)
        except Exception as error:
            raise cell_error(result.name, "constraints", error) from error
        result.constraints = run
        for key, reason in run.misses:
            result.misses.append(Miss(key, reason))


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def summary_path(build, name):
    return Path(build) / "report" / f"summary_{name}.json"


def summary_text(summary):
    return json.dumps(summary, indent=2) + "\n"


def left_out_summary(corner):
    """Summary of a corner that the table leaves out: no cell, one miss."""
    reason = (f"corner left out: sign-off's kit median was {corner.left_out.median_pct:.1f}% "
              f"({corner.left_out.run}); no Liberty is written")
    return {"corner": corner.name, "library": None, "cells_written": [], "states": 0, "leakage_groups": 0,
            "arcs_written": 0, "ngspice_runs": 0, "transients": 0, "constraint_points": 0, "constraint_transients": 0,
            "constraint_decks": 0, "constraint_core_seconds": 0.0, "constraint_most_evaluations": 0,
            "wall_seconds": 0.0, "jobs": 0,
            "centre_error_to_limit": {}, "grid_points": {},
            "misses": [{"key": f"arc_ledger:liberty:{corner.name}/present", "reason": reason}]}


def run_summary(results, corner, seconds, jobs, path, decks):
    """Summary of one corner's run; path is None when no library is written."""
    runs = [result.constraints for result in results.values() if result.constraints]
    misses = []
    for result in results.values():
        if result.left_out:
            misses.append({"key": f"arc_ledger:liberty:{result.name}/{corner.name}/present", "reason": result.left_out})
        misses += [{"key": miss.key, "reason": miss.reason} for miss in result.misses]
    return {
        "corner": corner.name,
        "library": None if path is None else str(path),
        "cells_written": sorted(name for name, result in results.items() if not result.left_out),
        "states": sum(len(result.leakage.states) for result in results.values() if result.leakage and not result.left_out),
        "leakage_groups": sum(len(result.leakage.groups(result.view)) for result in results.values()
                              if result.leakage and not result.left_out),
        "arcs_written": sum(len(result.arcs) for result in results.values() if not result.left_out),
        "ngspice_runs": decks,
        "transients": sum(result.transients for result in results.values()),
        "constraint_points": sum(len(run.outcomes) for run in runs),
        "constraint_transients": sum(run.transients for run in runs),
        "constraint_decks": sum(run.decks for run in runs),
        "constraint_core_seconds": round(sum(run.core_seconds for run in runs), 1),
        "constraint_most_evaluations": max((len(outcome.evaluations) for run in runs
                                            for outcome in run.outcomes.values()), default=0),
        "wall_seconds": round(seconds, 1),
        "jobs": jobs,
        "centre_error_to_limit": {f"{name}:{arc.arc.key}": round(timing.limit_ratio(arc), 3)
                                  for name, result in results.items() for arc in result.arcs},
        "grid_points": {f"{name}:{arc.arc.key}": f"{len(arc.index_1)}x{len(arc.index_2)}"
                        for name, result in results.items() for arc in result.arcs},
        "misses": misses,
    }


# ----------------------------------------------------------------------------
# Leakage at every kit corner
# ----------------------------------------------------------------------------

def leakage_corners(cells, build, jobs=None):
    """(summary, {(corner, cell): CellLeakage}) at all sixteen corners, one ngspice run a process section."""
    started = time.time()
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    build = Path(build)
    library = kit_library(cells)
    header = read_header(kit.liberty_path(library, corner_table.sample()[0].name))
    analysed = [analyse(name, header) for name in cells]
    views = {view.name: view for view, _ in analysed}

    folder = build / "runs" / "leakage_corners"
    writable([build / "report", folder])
    if folder.exists():
        shutil.rmtree(folder)
    figures = {}
    with worker_pool(min(jobs, len(corner_table.SECTIONS))) as pool:
        runs = [pool.submit(leakage.characterise, section, corner_table.of_section(section),
                            [cell_logic for _, cell_logic in analysed], folder / section)
                for section in corner_table.SECTIONS]
        for run in runs:
            figures.update(run.result())

    misses, corners_seen = [], {}
    for (corner_name, cell), result in sorted(figures.items()):
        corners_seen.setdefault(corner_name, [0, 0])
        corners_seen[corner_name][0] += len(result.states)
        corners_seen[corner_name][1] += len(result.lost)
        for state in result.lost:
            misses.append({"key": f"leakage:{corner_name}:{cell}",
                           "reason": f"state {state.when} lost: {state.lost}"})
    summary = {
        "corners": {name: {"states": states, "lost": lost} for name, (states, lost) in corners_seen.items()},
        "cells": list(cells),
        "ngspice_runs": len(corner_table.SECTIONS),
        "wall_seconds": round(time.time() - started, 1),
        "misses": misses,
    }
    with Staged() as staged:
        staged.write(build / "report" / "leakage_corners.csv", leakage.report_text(figures, views))
        staged.write(summary_path(build, "leakage"), summary_text(summary))
        staged.commit()
    return summary, figures
