# ----------------------------------------------------------------------------
# shipped.py : state leakage against the kit's shipped Liberty
# ----------------------------------------------------------------------------

import csv
import io
import math
import statistics
from dataclasses import dataclass

from . import kit, liberty, pending
from .liberty.header import read_header
from .outputs import pyplot, saved
from .verify import VerifyError, shipped as shipped_file
from .verify.expression import WhenParser, evaluate


BOUND    = 0.50
WORST    = 3            # cells named beside a corner's median
PREFIX   = "shipped:"
RUNS     = ("written", "study")


class ShippedError(ValueError):
    pass


@dataclass(frozen=True)
class StateError:
    corner:   str
    cell:     str
    when:     str
    shipped:  float     # W
    measured: float     # W

    @property
    def error(self):
        return abs(self.measured - self.shipped) / self.shipped

    @property
    def shipped_higher(self):
        return self.shipped > self.measured


@dataclass(frozen=True)
class CornerFigure:
    corner:   str
    run:      str
    states:   list
    left_out: list

    @property
    def median(self):
        return statistics.median(state.error for state in self.states)

    @property
    def miss(self):
        return self.run == "written" and self.median > BOUND

    @property
    def key(self):
        return f"{PREFIX}{self.corner}"

    @property
    def higher(self):
        return sum(state.shipped_higher for state in self.states)

    def worst_cells(self, count=WORST):
        """Cells by their largest state error, the largest first, each with that error."""
        largest = {}
        for state in self.states:
            largest[state.cell] = max(largest.get(state.cell, 0.0), state.error)
        return sorted(largest.items(), key=lambda item: (-item[1], item[0]))[:count]

    def text(self):
        worst = ", ".join(f"{cell.rsplit('__', 1)[-1]} {error:.1%}" for cell, error in self.worst_cells())
        return (f"median {self.median:.1%} over {len(self.states)} states, shipped higher in {self.higher}; "
                f"worst {worst}")


# ----------------------------------------------------------------------------
# Shipped values
# ----------------------------------------------------------------------------

def assignment(state, view):
    """{pin: 0 or 1} of a state: its inputs and the switch-level value of every output."""
    values = dict(state.vector)
    for pin in view.outputs:
        value = state.evaluation.value(pin)
        if value not in (0, 1):
            raise ShippedError(f"{view.name} {state.when}: output {pin} has no switch-level value")
        values[pin] = value
    return values


def shipped_states(corner_name, cells):
    """{(cell, when): W} of the shipped Liberty at a corner; cells maps a cell name to (view, logic)."""
    library = kit.library_of(next(iter(cells)))
    path = kit.liberty_path(library, corner_name)
    unit = read_header(path).leakage_power_unit
    try:
        groups = shipped_file.cell_groups(path, list(cells))
    except VerifyError as error:
        raise ShippedError(str(error)) from None
    found = {}
    for name, (view, cell_logic) in cells.items():
        if name not in groups:
            raise ShippedError(f"{path}: cell {name}: not in the shipped Liberty")
        found.update(((name, when), value) for when, value in
                     cell_states(groups[name], view, cell_logic, unit, f"{path}: cell {name}").items())
    return found


def cell_states(group, view, cell_logic, unit, where):
    """{when: W} of a parsed shipped cell group, each state of the cell matched to one leakage_power group.

    The kit spells a state its own way (!SLEEP_B&A, or a transparent latch state
    naming Q), so each shipped when is evaluated on the state's inputs and
    outputs, and exactly one must hold.
    """
    entries = []
    for group_entry in group.get_groups("leakage_power"):
        label = f"{where} leakage_power"
        try:
            when = liberty.text_of(liberty.single(group_entry, "when", label), f"{label} when")
            value = liberty.real(liberty.single(group_entry, "value", f"{label} {when}"),
                                 f"{label} {when} value") * unit
        except liberty.LibertyError as error:
            raise ShippedError(str(error)) from None
        if not math.isfinite(value) or value <= 0.0:
            raise ShippedError(f"{label} {when}: value {value:.4g} W is not a positive power")
        try:
            tree = WhenParser(when, [*view.inputs, *view.outputs], f"{label} {when}").parse()
        except VerifyError as error:
            raise ShippedError(str(error)) from None
        entries.append((when, tree, value))

    found, used = {}, []
    for state in cell_logic.states:
        values = assignment(state, view)
        matches = [(when, value) for when, tree, value in entries if evaluate(tree, values) == 1]
        if len(matches) != 1:
            named = ", ".join(when for when, _ in matches) or "none"
            raise ShippedError(f"{where}: state {state.when} matches {len(matches)} leakage_power groups "
                               f"({named}), not exactly one")
        found[state.when] = matches[0][1]
        used.append(matches[0][0])
    unmatched = [when for when, _, _ in entries if when not in used]
    if unmatched or len(used) != len(set(used)):
        raise ShippedError(f"{where}: leakage_power groups {', '.join(unmatched) or 'matched twice'} do not pair "
                           f"one to one with the states of the cell")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def corner_figure(corner, run, measured, shipped, cells):
    """CornerFigure of one run at one corner.

    measured maps (corner, cell, when) to rank.Measured and shipped (cell, when) to W.
    A cell with a lost state is left out of the run at that corner, as it is
    left out of the library, and named in the figure.
    """
    states, left_out = [], []
    for cell, whens in cells.items():
        entries = []
        for when in whens:
            if (cell, when) not in shipped:
                raise ShippedError(f"{corner.name}: {cell} {when} has no shipped value")
            if (corner.name, cell, when) not in measured:
                raise ShippedError(f"{corner.name}: {cell} {when} has no value of the {run} run")
            entries.append((when, measured[(corner.name, cell, when)]))
        if any(entry.lost for _, entry in entries):
            left_out.append(cell)
            continue
        states += [StateError(corner.name, cell, when, shipped[(cell, when)], corner.vdd * entry.current)
                   for when, entry in entries]
    if not states:
        raise ShippedError(f"{corner.name}: no state of the {run} run to compare")
    return CornerFigure(corner.name, run, states, left_out)


def unlisted(figures, rows):
    return pending.unlisted_figures(written(figures), rows)


def wrong_rows(figures, rows, complete):
    return pending.wrong_rows(written(figures), rows, complete)


def written(figures):
    """The figures of the written library; the study run carries the same keys and is never judged."""
    return [figure for figure in figures if figure.run == "written"]


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def states_text(figures):
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "run", "cell", "when", "shipped_W", "ngspice_W", "error", "shipped_higher"])
        for figure in figures:
            for state in figure.states:
                writer.writerow([state.corner, figure.run, state.cell, state.when, f"{state.shipped:.7g}",
                                 f"{state.measured:.7g}", f"{state.error:.6f}", "yes" if state.shipped_higher else ""])
        return handle.getvalue()


def medians_text(figures):
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "run", "states", "median_error", "shipped_higher", "miss", "worst_cells"])
        for figure in figures:
            writer.writerow([figure.corner, figure.run, len(figure.states), f"{figure.median:.6f}", figure.higher,
                             "yes" if figure.miss else "",
                             " ".join(f"{cell}:{error:.4f}" for cell, error in figure.worst_cells())])
        return handle.getvalue()


def histogram(figures, path):
    """Error histograms of both runs at one corner, on one logarithmic axis."""
    plot = pyplot()
    errors = [[100 * max(state.error, 1e-4) for state in figure.states] for figure in figures]
    largest = max(max(values) for values in errors)
    edges = [10 ** (power / 4) for power in range(-8, 4 * math.ceil(math.log10(largest)) + 5)]
    figure, axes = plot.subplots(figsize=(6, 3.5))
    for values, run in zip(errors, (entry.run for entry in figures)):
        axes.hist(values, bins=edges, alpha=0.6, label=f"{run} run")
    axes.set_xscale("log")
    axes.axvline(100 * BOUND, color="black", linestyle="--", linewidth=1, label="50% bound")
    axes.set_xlabel("|ngspice - shipped| / shipped (%)")
    axes.set_ylabel("states")
    axes.set_title(f"state leakage against the shipped Liberty, {figures[0].corner}")
    axes.legend()
    figure.tight_layout()
    try:
        saved(figure, path, dpi=100)
    finally:
        plot.close(figure)
