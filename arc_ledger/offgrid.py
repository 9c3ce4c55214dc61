# ----------------------------------------------------------------------------
# offgrid.py : constraint search between the grid points of the axes
# ----------------------------------------------------------------------------

import csv
import io
import shutil
import sys
from pathlib import Path

import numpy as np

from . import constraints, flow, table
from . import corners as corner_table
from .liberty.header import read_header
from .liberty.reader import read_library
from .model import Table
from .outputs import Staged, library_path, writable
from .timing import Thresholds
from .verify.constraints import between, bound, off_grid


FIGURES = {"setup": "setup_falling", "hold": "hold_falling"}


class OffGridError(RuntimeError):
    """The study cannot run: no written library, latch or arc."""


class WrittenArc:
    """A written delay arc as constraints.Plan takes it: the logic arc, its indices and its delay tables."""

    def __init__(self, arc, group):
        self.arc = arc
        self.index_1 = [float(value) for value in group["cell_rise"].index_1]
        self.index_2 = [float(value) for value in group["cell_rise"].index_2]
        self.groups = {name: group[name] for name in ("cell_rise", "cell_fall")}

    def tables(self):
        return {name: Table(np.array(found.index_1), np.array(found.index_2), np.array(found.values))
                for name, found in self.groups.items()}


def written_arcs(logic, cell, where):
    """(D-to-Q, enable-to-Q) WrittenArc of a latch from its written Liberty."""
    latch = logic.latch
    found = []
    for related, edge in ((latch.data, False), (latch.enable, True)):
        arcs = [arc for arc in logic.arcs if arc.related == related and bool(arc.edge) == edge
                and arc.output == latch.output]
        groups = [group for group in cell["pins"][latch.output]["timing"] if group["related_pin"] == related]
        if len(arcs) != 1 or len(groups) != 1 or groups[0]["cell_rise"] is None or groups[0]["cell_fall"] is None:
            raise OffGridError(f"{where}: no single written {related}->{latch.output} arc with both delay tables")
        found.append(WrittenArc(arcs[0], groups[0]))
    return found


# ----------------------------------------------------------------------------
# Errors of one corner
# ----------------------------------------------------------------------------

def grid_values(run, plan_axes, figure, edge):
    enables, datas = plan_axes
    return np.array([[run.written.get(constraints.Point(figure, edge, enable, data)) for data in datas]
                     for enable in enables], dtype=object)


def table_errors(run, axes, figure, edge):
    """[row] of a setup or hold table at every off-grid pair, or the reason it has none."""
    (enables, datas), (enable_index, data_index) = axes
    grid = grid_values(run, (enables, datas), figure, edge)
    if any(value is None for value in grid.flat):
        return [], "a grid point of the search missed"
    values = grid.astype(float)
    rows = []
    for enable, data in off_grid(enables, datas, enable_index, data_index):
        lookup = table.bilinear(enables, datas, values, enable, data)
        rows.append(error_row(FIGURES[figure], edge, enable, data, lookup,
                              run.written.get(constraints.Point(figure, edge, enable, data))))
    return rows, None


def pulse_errors(run, axes):
    """[row] of the pulse width, the longer of the two D edges, at every slew between its points."""
    (enables, datas), (enable_index, _) = axes
    first = datas[0]
    widths = {}
    for enable in sorted(set(enables) | set(between(enables, enable_index))):
        edges = [run.written.get(constraints.Point("pulse", edge, enable, first)) for edge in constraints.EDGES]
        widths[enable] = None if None in edges else max(edges)
    if any(widths[enable] is None for enable in enables):
        return [], "a grid point of the search missed"
    rows = []
    for enable in between(enables, enable_index):
        lookup = table.linear(enables, [widths[slew] for slew in enables], enable)
        rows.append(error_row("min_pulse_width", "rise", enable, None, lookup, widths[enable]))
    return rows, None


def error_row(kind, edge, enable, data, lookup, searched):
    row = {"table": f"{kind} {edge}", "enable_slew": enable, "data_slew": data, "lookup": lookup,
           "bound": bound(lookup), "searched": searched, "error": None, "ratio": None}
    if searched is not None:
        row["error"] = lookup - searched
        row["ratio"] = abs(row["error"]) / row["bound"]
    return row


def study_corner(corner, build, jobs):
    path = library_path(build, corner.name)
    if not path.is_file():
        raise OffGridError(f"{path}: no Liberty for {corner.name}; run lib at that corner first")
    library = read_library(path)
    header = read_header(path)
    thresholds = Thresholds.from_header(header.thresholds)
    rows, reasons, counts, runs = [], {}, {}, {}
    for name in sorted(library["cells"]):
        view, logic = flow.analyse(name, header)
        if logic.latch is None:
            continue
        data_arc, enable_arc = written_arcs(logic, library["cells"][name], f"{path}: {name}")
        grid = (constraints.constraint_axis(enable_arc.index_1), constraints.constraint_axis(data_arc.index_1))
        indices = (enable_arc.index_1, data_arc.index_1)
        searched = tuple(sorted(set(axis) | set(between(axis, index))) for axis, index in zip(grid, indices))
        folder = Path(build) / "runs" / "offgrid" / corner.name / name
        if folder.exists():
            shutil.rmtree(folder)

        def report(step, open_searches, searches, instances, name=name):
            print(f"[study constraints {corner.name}] {name}: step {step}, {open_searches} of {searches} searches "
                  f"open, {instances} transients", file=sys.stderr, flush=True)

        with flow.worker_pool(jobs) as pool:
            run = constraints.characterise(logic, corner, [data_arc, enable_arc], folder, pool, thresholds, report,
                                           axes=searched, every_table=True)
        counts[name] = (len(run.outcomes), run.transients, run.core_seconds)
        runs[name] = run
        for figure in FIGURES:
            for edge in constraints.EDGES:
                found, reason = table_errors(run, (grid, indices), figure, edge)
                rows += [{"corner": corner.name, "cell": name, **row} for row in found]
                if reason:
                    reasons[(name, f"{FIGURES[figure]} {edge}")] = reason
        found, reason = pulse_errors(run, (grid, indices))
        rows += [{"corner": corner.name, "cell": name, **row} for row in found]
        if reason:
            reasons[(name, "min_pulse_width rise")] = reason
    if not counts:
        raise OffGridError(f"{path}: no latch in the written library")
    return rows, reasons, counts, constraints.report_text(corner.name, runs)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def worst_rows(rows):
    """{(corner, cell, table): (row of the greatest ratio, count over the bound, count without a search)}."""
    found = {}
    for row in rows:
        key = (row["corner"], row["cell"], row["table"])
        worst, over, unsearched = found.get(key, (None, 0, 0))
        if row["ratio"] is None:
            unsearched += 1
        else:
            over += row["ratio"] > 1
            if worst is None or row["ratio"] > worst["ratio"]:
                worst = row
        found[key] = (worst, over, unsearched)
    return found


def rows_text(rows):
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "table", "enable_slew_s", "data_slew_s", "lookup_s", "searched_s",
                         "error_s", "bound_s", "ratio"])
        number = lambda value, digits=7: "" if value is None else f"{value:.{digits}g}"
        for row in rows:
            writer.writerow([row["corner"], row["cell"], row["table"], number(row["enable_slew"]),
                             number(row["data_slew"]), number(row["lookup"]), number(row["searched"]),
                             number(row["error"]), number(row["bound"]), number(row["ratio"], 4)])
        return handle.getvalue()


def picoseconds(value):
    return f"{value / 1e-12:.1f} ps"


def pair_text(row):
    data = "" if row["data_slew"] is None else f", D {picoseconds(row['data_slew'])}"
    return (f"SLEEP_B {picoseconds(row['enable_slew'])}{data}: lookup {picoseconds(row['lookup'])}, search "
            f"{picoseconds(row['searched'])}")


def study(corner_names, build, jobs=None):
    """Off-grid errors at the chosen written corners (the CI sample by default); returns the exit status.

    The product's own search runs, unchanged, at the grid points of the constraint axes and at
    every slew pair that verify constraints reads between them, for every table of the latch,
    the left-out ones too. The error at a pair is the bilinear lookup of the grid figures less
    the search there, against max(5%, 2 ps) of the lookup.
    """
    chosen = ([corner_table.corner(name) for name in dict.fromkeys(corner_names)] if corner_names
              else corner_table.sample())
    build = Path(build)
    writable([build / "study", build / "runs"])
    rows, reasons, points = [], {}, []
    for corner in chosen:
        found, missed, counts, searched = study_corner(corner, build, jobs)
        rows += found
        # one header for every corner's points
        points += searched.splitlines(keepends=True)[0 if not points else 1:]
        reasons.update({(corner.name, *key): reason for key, reason in missed.items()})
        for name, (searches, transients, seconds) in counts.items():
            print(f"{corner.name}: {name}: {searches} searches, {transients} transients, {seconds:.0f} core-seconds",
                  file=sys.stderr)
    with Staged() as staged:
        staged.write(build / "study" / "constraints_offgrid.csv", rows_text(rows))
        staged.write(build / "study" / "constraints_offgrid_points.csv", "".join(points))
        staged.commit()
    for (corner, cell, kind), (worst, over, unsearched) in sorted(worst_rows(rows).items()):
        total = sum(1 for row in rows if (row["corner"], row["cell"], row["table"]) == (corner, cell, kind))
        text = "no off-grid search resolved" if worst is None else f"worst {worst['ratio']:.2f} x the bound at " \
                                                                    f"{pair_text(worst)}"
        print(f"{corner}  {cell}  {kind}  {over} of {total} pairs over the bound, {unsearched} not resolved; {text}")
    for (corner, cell, kind), reason in sorted(reasons.items()):
        print(f"{corner}  {cell}  {kind}  not compared: {reason}")
    print(f"constraint study: {len(chosen)} corners, {len(rows)} off-grid pairs; errors in "
          f"{build / 'study' / 'constraints_offgrid.csv'}, every searched figure in "
          f"{build / 'study' / 'constraints_offgrid_points.csv'}")
    return 0
