# ----------------------------------------------------------------------------
# rank.py : Spearman rank of predicted against ngspice state leakage
# ----------------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

import scipy.stats

from . import corners as corner_table
from . import pending


BOUND       = 0.8
DIGITS      = 12            # a rank figure is rounded here, so 0.8 from ranks stays 0.8
PREDICTORS  = ("stack", "gidl")
RAISED      = ("primary_power", "backup_power", "nwell")
POOLED      = "pooled"
PREFIX      = "rank:"
COLUMNS     = ("corner", "cell", "when", "pg_pin", "pg_type", "current_gmin_free_A", "lost")


class RankError(ValueError):
    pass


@dataclass(frozen=True)
class Measured:
    current: float      # A drawn from every raised pg_pin, at gmin 0
    lost:    str


@dataclass(frozen=True)
class Figure:
    corner:    str
    subject:   str      # a cell, or pooled
    predictor: str
    states:    int
    value:     float | None
    reason:    str = ""

    @property
    def key(self):
        return f"{PREFIX}{self.corner}:{self.subject}:{self.predictor}"

    @property
    def miss(self):
        return self.value is None or self.value < BOUND

    def text(self):
        if self.value is None:
            return f"undefined over {self.states} states ({self.reason})"
        return f"{self.value:.3f} over {self.states} states"


# ----------------------------------------------------------------------------
# Leakage CSV
# ----------------------------------------------------------------------------

def read_leakage(path, cells, corners):
    """{(corner, cell, when): Measured} of every state of cells at corners, from a leakage CSV.

    cells maps each cell to (whens, {pg_pin: pg_type}). Every state needs exactly one
    row a pg_pin with the pg_type of the cell; a row that cannot be read, a row twice
    and a state or pin left out each stop the study.
    """
    found = {}
    for (corner, cell, when), entries in state_rows(path, cells, corners).items():
        lost = "; ".join(sorted({entry[2] for entry in entries.values() if entry[2]}))
        total = math.fsum(current for current, kind, _ in entries.values() if kind in RAISED)
        found[(corner, cell, when)] = Measured(total, lost)
    return found


def state_rows(path, cells, corners):
    """{(corner, cell, when): {pg_pin: (current, pg_type, lost)}} of every state of cells at corners."""
    path = Path(path)
    if not path.is_file():
        raise RankError(f"{path}: no leakage report; run the leakage characterisation first")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RankError(f"{path}: unreadable leakage report ({error})") from None
    reader = csv.DictReader(io.StringIO(text))
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise RankError(f"{path}: no column {', '.join(missing)}")

    rows = {}
    for row in reader:
        where = f"{path}:{reader.line_num}"
        if None in row or None in row.values():
            fields = sum(value is not None for key, value in row.items() if key is not None) + len(row.get(None, ()))
            raise RankError(f"{where}: row has {fields} fields, the header names {len(reader.fieldnames)}")
        corner, cell, when, pin = (row[column] for column in ("corner", "cell", "when", "pg_pin"))
        if corner not in corner_table.CORNERS:
            raise RankError(f"{where}: unknown corner {corner!r}")
        if cell not in cells:
            raise RankError(f"{where}: cell {cell!r} is not among the cells of the study")
        whens, supplies = cells[cell]
        if when not in whens:
            raise RankError(f"{where}: {cell} has no state {when!r}")
        if supplies.get(pin) != row["pg_type"]:
            raise RankError(f"{where}: {cell} pg_pin {pin!r} of pg_type {row['pg_type']!r} is not a pin of the cell")
        try:
            current = float(row["current_gmin_free_A"])
        except ValueError:
            current = math.nan
        if not math.isfinite(current):
            raise RankError(f"{where}: garbled current {row['current_gmin_free_A']!r}")
        if (corner, cell, when, pin) in rows:
            raise RankError(f"{where}: {corner} {cell} {when} {pin} is given twice")
        rows[(corner, cell, when, pin)] = (current, row["pg_type"], row["lost"])

    found = {}
    for corner in corners:
        for cell, (whens, supplies) in cells.items():
            for when in whens:
                entries = {}
                for pin in sorted(supplies):
                    if (corner, cell, when, pin) not in rows:
                        raise RankError(f"{path}: no row for {corner} {cell} {when} {pin}")
                    entries[pin] = rows[(corner, cell, when, pin)]
                found[(corner, cell, when)] = entries
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def spearman(predicted, measured):
    """(figure or None, reason): Spearman with average ranks; None where a side is constant."""
    if len(predicted) != len(measured):
        raise RankError(f"{len(predicted)} predicted against {len(measured)} measured states")
    if len(predicted) < 2:
        return None, f"{len(predicted)} state"
    for side, values in (("predicted", predicted), ("ngspice", measured)):
        if len(set(values)) == 1:
            return None, f"the {side} side is constant"
    return round(float(scipy.stats.spearmanr(predicted, measured).statistic), DIGITS), ""


def corner_figures(corner, cells, predictions, measured, figures):
    """Figures per cell and pooled at one corner, for both predictors.

    predictions maps a cell to its StatePrediction list, figures the device figures
    of the corner by finger size. A cell with a lost state is left out of the pool.
    """
    found, pool = [], {name: ([], []) for name in PREDICTORS}
    for cell in cells:
        states = predictions[cell]
        lost = [f"{state.when}: {measured[(corner, cell, state.when)].lost}" for state in states
                if measured[(corner, cell, state.when)].lost]
        currents = [measured[(corner, cell, state.when)].current for state in states]
        for name in PREDICTORS:
            if lost:
                found.append(Figure(corner, cell, name, len(states), None, f"state lost, {lost[0]}"))
                continue
            values = [predicted_current(state, name, figures) for state in states]
            found.append(Figure(corner, cell, name, len(states), *spearman(values, currents)))
            pool[name][0].extend(values)
            pool[name][1].extend(currents)
    for name in PREDICTORS:
        values, currents = pool[name]
        found.append(Figure(corner, POOLED, name, len(values), *spearman(values, currents)))
    return found


def predicted_current(state, predictor, figures):
    if predictor == "stack":
        return state.stack_current(figures)
    if predictor == "gidl":
        return state.gidl_current(figures)
    raise RankError(f"unknown predictor {predictor!r}")


def lowest(figures):
    """{(corner, predictor): the lowest cell figure}, an undefined figure first."""
    found = {}
    for figure in figures:
        if figure.subject == POOLED:
            continue
        place = (figure.corner, figure.predictor)
        if place not in found or order(figure) < order(found[place]):
            found[place] = figure
    return found


def order(figure):
    return (figure.value is not None, figure.value if figure.value is not None else 0.0, figure.subject)


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

def rank_rows(pending_path):
    return pending.prefixed_rows(pending_path, PREFIX)


unlisted   = pending.unlisted_figures
wrong_rows = pending.wrong_rows


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def figures_text(figures):
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "subject", "predictor", "states", "spearman", "miss", "reason"])
        for figure in figures:
            writer.writerow([figure.corner, figure.subject, figure.predictor, figure.states,
                             "" if figure.value is None else f"{figure.value:.6f}", "yes" if figure.miss else "",
                             figure.reason])
        return handle.getvalue()


def states_text(rows):
    """rows: (corner, cell, StatePrediction, Measured, figures) of every state."""
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "when", "ngspice_A", "stack_A", "gidl_A", "paths", "devices_in_series",
                         "gidl_terms", "lost"])
        for corner, cell, state, measured, figures in rows:
            writer.writerow([corner, cell, state.when, f"{measured.current:.7g}",
                             f"{state.stack_current(figures):.7g}", f"{state.gidl_current(figures):.7g}",
                             len(state.paths), " ".join(str(path.count) for path in state.paths),
                             len(state.gidl), measured.lost])
        return handle.getvalue()
