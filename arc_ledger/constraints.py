# ----------------------------------------------------------------------------
# constraints.py : latch setup, hold and pulse width in ngspice
# ----------------------------------------------------------------------------

import csv
import io
import math
import threading
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import kit, spice, switch
from .model import ConstraintGroup, Table
from .stages import rail_level
from .timing import DEFAULT_THRESHOLDS, TimingError, arc_output_edge


# ----------------------------------------------------------------------------
# Method constants
# ----------------------------------------------------------------------------

DELAY_LIMIT   = 1.1       # setup: Q delay as a multiple of d
DELAY_CAP     = 1.2       # setup: the measure's ceiling, as a multiple of d
SWING_CAP     = 0.20      # hold and pulse width: the measure's ceiling, as a share of the swing
SWING_SHARE   = 0.10      # held and settled: within this share of the swing of a rail
SETTLE_FACTOR = 3         # settle time after the close, in units of (r_S + d)
ABSOLUTE_STOP = 1e-12
RELATIVE_STOP = 0.01
EVALUATIONS   = 20
DECK_SIZE     = 6
START         = 100e-12
ABSTOL        = 1e-9
GMIN          = 1e-16     # S, the least conductance of ngspice, at the operating point and in the transient
FIGURES       = ("setup", "hold", "pulse")
EDGES         = ("rise", "fall")
TABLES        = {"rise": "rise_constraint", "fall": "fall_constraint"}


# Tables left out of the written library at a corner for a measured miss between their grid
# points: {(corner, figure, D edge): reason}, the pulse width under ("pulse", None). They are
# not searched there. Each figure comes from study constraints (arc_ledger/offgrid.py), which
# searches every table at the grid points and between them; README section 3.1 names the run.
LEFT_OUT = {
    ("ff_100C_1v95", "hold", "rise"):
        "between its grid points the lookup misses the search by up to 1.28 times max(5%, 2 ps), -29.7 ps "
        "against -32.3 ps at SLEEP_B 25.9 ps, D 545.8 ps, with 7 of 168 off-grid pairs over (study "
        "constraints)",
    ("ff_100C_1v95", "setup", "fall"):
        "between its grid points the lookup misses the search by up to 1.36 times max(5%, 2 ps), 86.5 ps "
        "against 80.6 ps at SLEEP_B 545.8 ps, D 130.4 ps, with 6 of 168 off-grid pairs over (study "
        "constraints)",
    ("ff_100C_1v95", "setup", "rise"):
        "between its grid points the lookup misses the search by up to 1.29 times max(5%, 2 ps), 4.7 ps "
        "against 7.3 ps at SLEEP_B 175.2 ps, D 545.8 ps, with 4 of 168 off-grid pairs over (study "
        "constraints)",
    ("ss_n40C_1v44", "hold", "fall"):
        "between its grid points the lookup misses the search by up to 4.32 times max(5%, 2 ps), -2.2 ps "
        "against 6.4 ps at SLEEP_B 1452.4 ps, D 246.0 ps, with 8 of 147 off-grid pairs over (study "
        "constraints)",
    ("ss_n40C_1v44", "hold", "rise"):
        "between its grid points the lookup misses the search by up to 4.55 times max(5%, 2 ps), 26.0 ps "
        "against 16.9 ps at SLEEP_B 846.9 ps, D 1452.4 ps, with 15 of 147 off-grid pairs over (study "
        "constraints)",
    ("ss_n40C_1v44", "pulse", None):
        "between its grid points the lookup misses the search by up to 1.08 times max(5%, 2 ps), 571.3 ps "
        "against 540.4 ps at SLEEP_B 597.7 ps, with 1 of 7 off-grid pairs over (study constraints)",
    ("ss_n40C_1v44", "setup", "fall"):
        "between its grid points the lookup misses the search by up to 21.22 times max(5%, 2 ps), 573.6 ps "
        "against -34.9 ps at SLEEP_B 5000.0 ps, D 1452.4 ps, with 16 of 147 off-grid pairs over (study "
        "constraints)",
    ("ss_n40C_1v44", "setup", "rise"):
        "between its grid points the lookup misses the search by up to 10.70 times max(5%, 2 ps), -36.0 ps "
        "against -14.6 ps at SLEEP_B 2057.8 ps, D 3528.9 ps, with 6 of 147 off-grid pairs over (study "
        "constraints)",
    ("tt_025C_1v80", "hold", "rise"):
        "between its grid points the lookup misses the search by up to 2.58 times max(5%, 2 ps), 9.1 ps "
        "against 4.0 ps at SLEEP_B 358.4 ps, D 1116.6 ps, with 13 of 147 off-grid pairs over (study "
        "constraints)",
    ("tt_025C_1v80", "setup", "rise"):
        "between its grid points the lookup misses the search by up to 2.55 times max(5%, 2 ps), 17.3 ps "
        "against 22.4 ps at SLEEP_B 358.4 ps, D 1116.6 ps, with 10 of 147 off-grid pairs over (study "
        "constraints)",
    ("tt_100C_1v80", "hold", "rise"):
        "between its grid points the lookup misses the search by up to 2.11 times max(5%, 2 ps), -2.6 ps "
        "against -6.8 ps at SLEEP_B 358.4 ps, D 1116.6 ps, with 12 of 147 off-grid pairs over (study "
        "constraints)",
    ("tt_100C_1v80", "setup", "rise"):
        "between its grid points the lookup misses the search by up to 2.27 times max(5%, 2 ps), -37.8 ps "
        "against -33.3 ps at SLEEP_B 733.2 ps, D 1116.6 ps, with 11 of 147 off-grid pairs over (study "
        "constraints)",
}


class ConstraintError(TimingError):
    """A constraint run or its figures cannot be used; the characterisation stops."""


class Resolved(Exception):
    """The search interval is within the stopping width."""


class Unresolved(Exception):
    """The search used its count of evaluations."""


class Stopped(Exception):
    """Another search or a deck failed, so this search ends without a result."""


def picoseconds(value):
    return f"{value / 1e-12:.1f} ps"


# ----------------------------------------------------------------------------
# Points and their plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Point:
    """One search: a figure at a D edge, a SLEEP_B slew and a D slew (pulse width: the first D slew)."""
    figure:      str
    edge:        str
    enable_slew: float
    data_slew:   float


@dataclass
class Outcome:
    point:       Point
    bracket:     tuple
    evaluations: list = field(default_factory=list)
    value:       float | None = None
    failing:     float | None = None
    miss:        str | None = None


def constraint_axis(index):
    """The slews of a constraint axis: every slew of a delay table's index but the second.

    Setup, hold and pulse width bend over the upper slews of the index, where a straight line
    between neighbouring index slews can miss the search at their middle by more than the
    bound of a table (README section 3.1), so every upper slew stays. From the first slew to
    the third they are nearly straight in slew, and the second slew alone is left out.
    """
    index = [float(value) for value in index]
    if len(index) < 3:
        raise ConstraintError(f"a slew index of {len(index)} points leaves no constraint axis of two intervals")
    return [index[0], *index[2:]]


class Plan:
    """What every point of one latch at one corner shares: slews, d, loads, rails and node names."""

    def __init__(self, logic, corner, data_arc, enable_arc, thresholds=None, axes=None, every_table=False):
        """axes, where given, is (SLEEP_B slews, D slews) in place of the constraint axes of the two indices;
        every_table searches the tables that the corner leaves out too."""
        self.logic, self.corner = logic, corner
        self.latch = logic.latch
        self.view = logic.view
        self.thresholds = thresholds or DEFAULT_THRESHOLDS
        self.vdd = corner.vdd
        if axes is None:
            axes = constraint_axis(enable_arc.index_1), constraint_axis(data_arc.index_1)
        self.enable_slews, self.data_slews = ([float(slew) for slew in axis] for axis in axes)
        self.load = float(data_arc.index_2[0])
        self.left_out = {(figure, edge): reason for (name, figure, edge), reason in LEFT_OUT.items()
                         if name == corner.name and not every_table}

        # d: the written D-to-Q delay at each D slew and the smallest load, which the
        # bilinear lookup makes straight in slew between two index slews
        tables = data_arc.tables()
        index = [float(slew) for slew in data_arc.index_1]
        outside = [slew for slew in self.data_slews if not index[0] <= slew <= index[-1]]
        if outside:
            raise ConstraintError(f"D slews {', '.join(map(picoseconds, outside))} lie outside the D-to-Q index "
                                  f"{picoseconds(index[0])} .. {picoseconds(index[-1])}")
        self.delays = {}
        for edge in EDGES:
            table = tables[f"cell_{arc_output_edge(data_arc.arc, edge)}"]
            column = [float(row[0]) for row in table.values]
            for slew in self.data_slews:
                self.delays[(edge, slew)] = float(np.interp(slew, index, column))

        # rails of Q and the loop nets for each stored value of Q
        loops = switch.loops(self.view)
        if len(loops) != 1:
            raise ConstraintError(f"{self.view.name}: {len(loops)} storage loops, one expected")
        self.loop_nets = list(loops[0].nets)
        self.rails = {}
        for state in logic.states:
            if self.latch.output in state.store:
                stored = state.store[self.latch.output]
                self.rails[stored] = {net: state.evaluation.value(net) for net in self.loop_nets}
        if set(self.rails) != {0, 1}:
            raise ConstraintError(f"{self.view.name}: no hold state stores Q at {sorted({0, 1} - set(self.rails))}")
        for stored, levels in self.rails.items():
            if any(level not in (0, 1) for level in levels.values()):
                raise ConstraintError(f"{self.view.name}: a loop net is X while Q holds {stored}: {levels}")

    def points(self):
        found = []
        for figure in ("setup", "hold"):
            for edge in EDGES:
                if (figure, edge) in self.left_out:
                    continue
                for enable in self.enable_slews:
                    for data in self.data_slews:
                        found.append(Point(figure, edge, enable, data))
        if ("pulse", None) not in self.left_out:
            for edge in EDGES:
                for enable in self.enable_slews:
                    found.append(Point("pulse", edge, enable, self.data_slews[0]))
        return found

    def ramp(self, slew):
        return self.thresholds.ramp(slew)

    def delay(self, point):
        return self.delays[(point.edge, point.data_slew)]

    def bracket(self, point):
        """(failing end, passing end) from the point's own ramps and d."""
        r_data, r_enable, d = self.ramp(point.data_slew), self.ramp(point.enable_slew), self.delay(point)
        if point.figure == "pulse":
            return 0.0, r_enable + 4 * d
        reach = r_data + r_enable + 2 * d
        return -reach, reach

    def text(self, point):
        pins = f"{self.latch.enable} {picoseconds(point.enable_slew)}"
        if point.figure != "pulse":
            pins += f", {self.latch.data} {picoseconds(point.data_slew)}"
        return f"{point.figure} {self.latch.data} {point.edge} at {pins}"


# ----------------------------------------------------------------------------
# Waveforms of one evaluation
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    """One latch of a deck at one offset: its two input waveforms and its measuring times."""
    point:   Point
    offset:  float
    enable:  list
    data:    list
    open:    float
    close:   float
    moved:   float
    settle:  float
    stop:    float
    watch:   float
    new:     int
    stored:  int


def edge_points(level_from, level_to, middle, ramp, share, vdd):
    """Two PWL corners of a straight ramp whose threshold crossing is at middle."""
    rising = level_to > level_from
    start = middle - ramp * (share if rising else 1 - share)
    return [(start, vdd * level_from), (start + ramp, vdd * level_to)]


def timeline(plan, point, offset):
    """The instance of point at offset: setup and hold move D about the close, pulse width is SLEEP_B high."""
    share, vdd = plan.thresholds.input, plan.vdd
    active = plan.latch.active
    r_data, r_enable, d = plan.ramp(point.data_slew), plan.ramp(point.enable_slew), plan.delay(point)
    new = 1 if point.edge == "rise" else 0
    old = 1 - new
    opened = START + r_enable * share

    if point.figure == "pulse":
        # the latch starts closed; a first pulse stores the old value, D moves, then the measured pulse
        enable = [(0.0, vdd * (1 - active)), *edge_points(1 - active, active, opened, r_enable, share, vdd)]
        first_close = opened + r_enable + 6 * d
        enable += edge_points(active, 1 - active, first_close, r_enable, share, vdd)
        moved = first_close + r_enable + 2 * d + r_data * share
        data = [(0.0, vdd * old), *edge_points(old, new, moved, r_data, share, vdd)]
        rise_start = moved + r_data + 2 * d
        open_at = rise_start + r_enable * share
        close = open_at + offset
        if offset >= r_enable:
            enable += edge_points(1 - active, active, open_at, r_enable, share, vdd)
            enable += edge_points(active, 1 - active, close, r_enable, share, vdd)
        else:
            # the edges overlap: a triangle with the same threshold crossings
            apex = rise_start + (r_enable + offset) / 2
            height = (r_enable + offset) / (2 * r_enable)
            level = (1 - active) + (2 * active - 1) * height
            enable += [(rise_start, vdd * (1 - active)), (apex, vdd * level),
                       (rise_start + r_enable + offset, vdd * (1 - active))]
        settle = close + SETTLE_FACTOR * (r_enable + d)
        return Instance(point, offset, enable, data, open_at, close, moved, settle, settle + r_enable + d,
                        settle, new, new)

    # setup and hold: the latch is at rest, open from its operating point with D at the old
    # value, until D moves within the bracket about the close
    reach = r_data + r_enable + 2 * d
    close = opened + r_enable + reach + r_data + 4 * d
    enable = [(0.0, vdd * active), *edge_points(active, 1 - active, close, r_enable, share, vdd)]
    settle = close + SETTLE_FACTOR * (r_enable + d)
    closed = close + r_enable * (1 - share)
    if point.figure == "setup":
        moved = close - offset
        data = [(0.0, vdd * old), *edge_points(old, new, moved, r_data, share, vdd)]
        back = max(moved + r_data * (1 - share), closed) + 2 * d
        data += [(back, vdd * new), (back + r_data, vdd * old)]
        stop = max(settle, back + r_data + 3 * d)
        return Instance(point, offset, enable, data, 0.0, close, moved, settle, stop, back, new, new)

    # hold: D leaves the stored value after the close
    stored = old
    moved = close + offset
    data = [(0.0, vdd * stored), *edge_points(stored, new, moved, r_data, share, vdd)]
    stop = max(settle, moved + r_data + 3 * d)
    watch = min(close - r_enable * share, moved - r_data * share)
    return Instance(point, offset, enable, data, 0.0, close, moved, settle, stop, watch, new, stored)


def figure_value(instance):
    """The written figure of a passing instance: setup from D to the close, hold from the close to D."""
    if instance.point.figure == "setup":
        return instance.close - instance.moved
    if instance.point.figure == "hold":
        return instance.moved - instance.close
    return instance.close - instance.open


# ----------------------------------------------------------------------------
# Deck and measures
# ----------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


def node_names(plan, number):
    latch = plan.latch
    return {pin: f"{spice.node(pin)}{number}" for pin in (latch.data, latch.enable, latch.output)}


def watched(plan, number):
    """{label: node} of Q and the loop nets of instance number."""
    nodes = {"q": f"{spice.node(plan.latch.output)}{number}"}
    for position, net in enumerate(plan.loop_nets):
        nodes[f"l{position}"] = f"x{number}.{net.lower()}"
    return nodes


def levels(plan, stored):
    """{label: volts} of Q and the loop nets while Q holds stored."""
    found = {"q": plan.vdd * stored}
    for position, net in enumerate(plan.loop_nets):
        found[f"l{position}"] = plan.vdd * plan.rails[stored][net]
    return found


def measure_lines(plan, instance, number):
    """(measure lines, names that must be printed, the one name that may find no crossing)."""
    nodes = watched(plan, number)
    prefix = f"i{number}_"
    lines, names = [], []
    for label, node in nodes.items():
        lines.append(f"meas tran {prefix}{label}s find v({node}) at={instance.settle:.6g}")
        names.append(f"{prefix}{label}s")
    for extreme, word in (("hi", "max"), ("lo", "min")):
        lines.append(f"meas tran {prefix}q{extreme} {word} v({nodes['q']}) from={instance.watch:.6g} "
                     f"to={instance.stop:.6g}")
        names.append(f"{prefix}q{extreme}")
    optional = None
    if instance.point.figure == "setup":
        direction = "rise" if instance.new else "fall"
        start = instance.data[1][0]
        optional = f"{prefix}cross"
        lines.append(f"meas tran {optional} when v({nodes['q']})={plan.thresholds.output * plan.vdd:.6g} "
                     f"{direction}=1 td={start:.6g}")
    return lines, names, optional


def instance_lines(plan, instance, number):
    names = node_names(plan, number)
    latch = plan.latch
    ports = []
    for port in plan.view.graph.graph["ports"]:
        ports.append(names.get(port, spice.node(port)))
    return [f"x{number} {' '.join(ports)} {plan.view.name}",
            f"v{names[latch.enable]} {names[latch.enable]} 0 pwl({pwl(instance.enable)})",
            f"v{names[latch.data]} {names[latch.data]} 0 pwl({pwl(instance.data)})",
            f"c{names[latch.output]} {names[latch.output]} 0 {plan.load:.6g}"]


def deck_text(plan, instances, purpose):
    view = plan.view
    supplies = [f"v{spice.node(pin)} {spice.node(pin)} 0 {rail_level(kind, plan.vdd):.6g}"
                for pin, kind in view.supplies.items()]
    body, measures, prints = [], [], []
    for number, instance in enumerate(instances):
        body += instance_lines(plan, instance, number)
        lines, names, optional = measure_lines(plan, instance, number)
        measures += lines
        prints += [f"echo @figures i{number}", *[f"print {name}" for name in names + [optional] if name], "echo @end"]
    # a little past the last measuring time, which is printed rounded
    stop = 1.02 * max(instance.stop for instance in instances)
    library = kit.library_of(view.name)
    return spice.template("constraint.sp", purpose=purpose, cell=view.name, corner=plan.corner.name,
                          abstol=f"{ABSTOL:g}", gmin=f"{GMIN:g}", temperature=f"{plan.corner.temperature:g}",
                          models=spice.models(plan.corner.section), cell_text=kit.subckt_text(library, view.name),
                          supplies="\n".join(supplies), instances="\n".join(body), step=f"{stop / 200:.6g}",
                          stop=f"{stop:.6g}", measures="\n".join(measures), prints="\n".join(prints))


# ----------------------------------------------------------------------------
# Criteria
# ----------------------------------------------------------------------------

def figure_of(block, name, where):
    if name not in block:
        raise ConstraintError(f"{where}: ngspice gave no figure {name}")
    value = block[name]
    if not math.isfinite(value):
        raise ConstraintError(f"{where}: figure {name} is {value}")
    return value


def measure(plan, instance, block, number, where):
    """The point's continuous measure at this offset: at or below zero passes, above zero fails.

    setup: Q's delay after D less DELAY_LIMIT d; hold: Q's largest excursion from its stored
    rail less SWING_SHARE of the swing; pulse width: Q's distance from its new rail from the
    settle time on, less the same share. A point where Q or a loop net is off its rail by more
    than that share at the settle time fails whatever the measure says.
    """
    prefix = f"i{number}_"
    limit = SWING_SHARE * plan.vdd
    rails = levels(plan, instance.stored if instance.point.figure == "hold" else instance.new)
    unsettled = any(abs(figure_of(block, f"{prefix}{label}s", where) - rail) > limit for label, rail in rails.items())
    q_rail = rails["q"]
    excursion = max(abs(figure_of(block, f"{prefix}qhi", where) - q_rail),
                    abs(figure_of(block, f"{prefix}qlo", where) - q_rail))
    d = plan.delay(instance.point)

    # Each measure is cut off as far above its limit as a passing point lies below it, so
    # that on a nearly two-valued measure a secant step of Brent's method lands near the
    # middle of the interval rather than beside its passing end.
    if instance.point.figure in ("hold", "pulse"):
        ceiling = SWING_CAP * plan.vdd
        return (ceiling if unsettled else min(excursion, ceiling)) - limit

    # A late or missing crossing, or a Q that does not hold, counts as DELAY_CAP d.
    crossing = block.get(f"{prefix}cross")
    if crossing is not None and not math.isfinite(crossing):
        raise ConstraintError(f"{where}: figure {prefix}cross is {crossing}")
    delay = DELAY_CAP * d
    if crossing is not None and excursion <= limit and not unsettled:
        delay = min(crossing - instance.moved, delay)
    return delay - DELAY_LIMIT * d


# ----------------------------------------------------------------------------
# Search of one point
# ----------------------------------------------------------------------------

def measure_text(figure, value):
    """A measure in its unit: seconds for setup, volts for hold and pulse width."""
    return picoseconds(value) if figure == "setup" else f"{value * 1e3:.1f} mV"


def stopping_width(value):
    return max(ABSOLUTE_STOP, RELATIVE_STOP * abs(value))


def narrowest(evaluations):
    """(largest failing offset, least passing offset above it) of the evaluations so far."""
    failing = [offset for offset, value in evaluations if value > 0]
    if not failing:
        return None, None
    worst = max(failing)
    passing = [offset for offset, value in evaluations if value <= 0 and offset > worst]
    return worst, min(passing) if passing else None


def search(outcome, evaluate):
    """Brent's method on the point's measure; evaluate(offsets) gives their measures in one step.

    The bracket's ends run together first; the passing end must pass and the failing end fail.
    The written value is the passing end of the last interval once that interval is within
    the stopping width, and at most EVALUATIONS runs are spent.
    """
    low, high = outcome.bracket
    ends = evaluate([low, high])
    outcome.evaluations += [(low, ends[0]), (high, ends[1])]
    if ends[0] <= 0 or ends[1] > 0:
        passed = lambda value: "passes" if value <= 0 else "fails"
        text = lambda value: measure_text(outcome.point.figure, value)
        outcome.miss = (f"bracket {picoseconds(low)} .. {picoseconds(high)} does not bracket: the failing end "
                        f"{passed(ends[0])} (measure {text(ends[0])}) and the passing end {passed(ends[1])} "
                        f"(measure {text(ends[1])})")
        return outcome
    known = {low: ends[0], high: ends[1]}

    def measure_at(offset):
        if offset in known:
            return known[offset]
        if len(outcome.evaluations) >= EVALUATIONS:
            raise Unresolved
        value = evaluate([offset])[0]
        known[offset] = value
        outcome.evaluations.append((offset, value))
        failing, passing = narrowest(outcome.evaluations)
        if passing is not None and passing - failing <= stopping_width(passing):
            raise Resolved
        # brentq returns at an exact zero, which passes but need not be within the width yet
        return value if value != 0 else -np.finfo(float).tiny

    try:
        brentq(measure_at, low, high, xtol=1e-18, rtol=4 * np.finfo(float).eps, maxiter=4 * EVALUATIONS)
    except Resolved:
        pass
    except Unresolved:
        failing, passing = narrowest(outcome.evaluations)
        outcome.miss = (f"not resolved in {EVALUATIONS} evaluations: the interval {picoseconds(failing)} .. "
                        f"{picoseconds(passing)} is wider than {picoseconds(stopping_width(passing))} "
                        f"(bracket {picoseconds(low)} .. {picoseconds(high)})")
        return outcome
    failing, passing = narrowest(outcome.evaluations)
    if passing is None or passing - failing > stopping_width(passing):
        outcome.miss = (f"the search ended at {picoseconds(failing)} .. {picoseconds(passing)} without "
                        f"narrowing to {picoseconds(stopping_width(passing or 0.0))}")
        return outcome
    outcome.value, outcome.failing = passing, failing
    return outcome


# ----------------------------------------------------------------------------
# Lockstep of many searches
# ----------------------------------------------------------------------------

class Lockstep:
    """Runs one search a thread; each step gathers every waiting evaluation into decks of DECK_SIZE.

    run_decks(requests) takes [(key, offset)] of one step and returns their measures in order;
    the requests of a step are sorted by key, so the decks of a run are the same every time.
    """

    def __init__(self, run_decks, report=None):
        self.run_decks = run_decks
        self.report = report
        self.condition = threading.Condition()
        self.waiting, self.results = {}, {}
        self.live = 0
        self.failure = None
        self.steps = 0

    def evaluate(self, key, offsets):
        with self.condition:
            if self.failure is not None:
                raise Stopped
            self.waiting[key] = list(offsets)
            self.condition.notify_all()
            while key not in self.results and self.failure is None:
                self.condition.wait()
            if self.failure is not None:
                raise Stopped
            return self.results.pop(key)

    def worker(self, key, job, outcomes):
        try:
            outcomes[key] = job(lambda offsets: self.evaluate(key, offsets))
        except Stopped:
            pass
        except BaseException as error:
            with self.condition:
                self.failure = self.failure or error
                self.condition.notify_all()
        finally:
            with self.condition:
                self.live -= 1
                self.condition.notify_all()

    def run(self, jobs):
        """{key: result of job} for {key: job(evaluate)}; the first error of a job or a deck is raised."""
        outcomes, threads = {}, []
        self.live = len(jobs)
        for key, job in sorted(jobs.items()):
            thread = threading.Thread(target=self.worker, args=(key, job, outcomes), daemon=True)
            threads.append(thread)
            thread.start()
        try:
            while True:
                with self.condition:
                    while self.failure is None and self.live and len(self.waiting) < self.live:
                        self.condition.wait(timeout=1.0)
                    if self.failure is not None or not self.live:
                        break
                    batch = sorted(self.waiting.items())
                    self.waiting = {}
                requests = [(key, offset) for key, offsets in batch for offset in offsets]
                self.steps += 1
                if self.report:
                    self.report(self.steps, len(batch), len(jobs), len(requests))
                values = self.run_decks(requests)
                with self.condition:
                    position = 0
                    for key, offsets in batch:
                        self.results[key] = values[position:position + len(offsets)]
                        position += len(offsets)
                    self.condition.notify_all()
        except BaseException as error:
            with self.condition:
                self.failure = self.failure or error
                self.condition.notify_all()
        finally:
            for thread in threads:
                thread.join()
        if self.failure is not None:
            raise self.failure
        return outcomes


# ----------------------------------------------------------------------------
# Corner run
# ----------------------------------------------------------------------------

@dataclass
class ConstraintRun:
    outcomes:     dict = field(default_factory=dict)
    groups:       list = field(default_factory=list)
    misses:       list = field(default_factory=list)
    transients:   int = 0
    decks:        int = 0
    core_seconds: float = 0.0
    steps:        int = 0
    written:      dict = field(default_factory=dict)


class Runner:
    """Decks of one latch at one corner, spread over the pool."""

    def __init__(self, plan, folder, pool):
        self.plan, self.folder, self.pool = plan, folder, pool
        self.lock = threading.Lock()
        self.transients, self.decks, self.core_seconds, self.step = 0, 0, 0.0, 0

    def deck(self, instances, stem):
        started = time.monotonic()
        text = deck_text(self.plan, instances, "latch constraints")
        blocks = spice.run(text, self.folder, stem, measures_may_fail=True)
        source = f"{self.folder}/{stem}.log"
        values = []
        for number, instance in enumerate(instances):
            block = blocks.get(f"i{number}")
            if block is None:
                raise ConstraintError(f"{source}: no figures of instance {number}")
            values.append(measure(self.plan, instance, block, number, f"{source} instance {number}"))
        with self.lock:
            self.core_seconds += time.monotonic() - started
            self.decks += 1
            self.transients += len(instances)
        return values

    def __call__(self, requests):
        self.step += 1
        instances = [timeline(self.plan, point, offset) for point, offset in requests]
        chunks = [instances[start:start + DECK_SIZE] for start in range(0, len(instances), DECK_SIZE)]
        futures = [self.pool.submit(self.deck, chunk, f"step{self.step:02d}_{number:02d}")
                   for number, chunk in enumerate(chunks)]
        values = []
        for future in futures:
            values += future.result()
        return values


def constraint_arcs(logic, arcs):
    """(D-to-Q, enable-to-Q) timings of the written arcs, either None when it is not written."""
    latch = logic.latch
    data = next((timing for timing in arcs if timing.arc.related == latch.data and not timing.arc.edge
                 and timing.arc.output == latch.output), None)
    enable = next((timing for timing in arcs if timing.arc.related == latch.enable and timing.arc.edge
                   and timing.arc.output == latch.output), None)
    return data, enable


def group_types(latch):
    closing = "falling" if latch.active else "rising"
    return {"setup": f"setup_{closing}", "hold": f"hold_{closing}", "pulse": "min_pulse_width"}


def table_keys(logic, corner_name):
    """{(figure, edge): miss key} of every constraint table of the latch."""
    latch, types = logic.latch, group_types(logic.latch)
    cell = logic.view.name
    keys = {}
    for figure in ("setup", "hold"):
        for edge in EDGES:
            keys[(figure, edge)] = f"constraint:{corner_name}:{cell}:{types[figure]}:{latch.data}:{TABLES[edge]}"
    pulse_table = TABLES["rise" if latch.active else "fall"]
    keys[("pulse", None)] = f"constraint:{corner_name}:{cell}:{types['pulse']}:{latch.enable}:{pulse_table}"
    return keys


def characterise(logic, corner, arcs, folder, pool, thresholds=None, report=None, axes=None, every_table=False):
    """Constraint groups of a latch at one corner, and the misses of the tables left out.

    report, where given, is called before each step with (step, searches open, searches, instances);
    axes and every_table are those of Plan.
    """
    run = ConstraintRun()
    keys = table_keys(logic, corner.name)
    data_arc, enable_arc = constraint_arcs(logic, arcs)
    if data_arc is None or enable_arc is None:
        missing = "D-to-Q" if data_arc is None else "enable"
        for key in keys.values():
            run.misses.append((key, f"left out: the {missing} arc is not written, so no slew axis or d is known"))
        return run

    plan = Plan(logic, corner, data_arc, enable_arc, thresholds, axes, every_table)
    runner = Runner(plan, folder, pool)
    jobs = {}
    for point in plan.points():
        outcome = Outcome(point, plan.bracket(point))
        jobs[point] = lambda evaluate, outcome=outcome: search(outcome, evaluate)
    run.outcomes = Lockstep(runner, report).run(jobs)
    run.transients, run.decks, run.core_seconds, run.steps = (runner.transients, runner.decks,
                                                              runner.core_seconds, runner.step)
    run.groups, run.misses = assemble(plan, run.outcomes, keys)
    run.written = {point: written(plan, outcome) for point, outcome in run.outcomes.items() if outcome.miss is None}
    return run


def written(plan, outcome):
    """The written figure of a resolved point, from its passing instance."""
    return figure_value(timeline(plan, outcome.point, outcome.value))


def assemble(plan, outcomes, keys):
    """([(pin, ConstraintGroup)], [(key, reason)]): a table with any missed point is left out."""
    latch, types = plan.latch, group_types(plan.latch)
    enables, datas = plan.enable_slews, plan.data_slews
    groups, misses = [], []

    def reason(points):
        return "left out: " + "; ".join(f"{plan.text(point)}: {outcomes[point].miss}" for point in points)

    for figure in ("setup", "hold"):
        group = ConstraintGroup(latch.enable, types[figure])
        for edge in EDGES:
            if (figure, edge) in plan.left_out:
                misses.append((keys[(figure, edge)], f"left out: {plan.left_out[(figure, edge)]}"))
                continue
            points = [[Point(figure, edge, enable, data) for data in datas] for enable in enables]
            missed = [point for row in points for point in row if outcomes[point].miss]
            if missed:
                misses.append((keys[(figure, edge)], reason(missed)))
                continue
            values = np.array([[written(plan, outcomes[point]) for point in row] for row in points])
            setattr(group, TABLES[edge], Table(np.array(enables), np.array(datas), values))
        if group.rise_constraint is not None or group.fall_constraint is not None:
            groups.append((latch.data, group))

    # the pulse width is the longer of the two D edges
    points = [Point("pulse", edge, enable, datas[0]) for enable in enables for edge in EDGES]
    if ("pulse", None) in plan.left_out:
        misses.append((keys[("pulse", None)], f"left out: {plan.left_out[('pulse', None)]}"))
        return groups, misses
    missed = [point for point in points if outcomes[point].miss]
    if missed:
        misses.append((keys[("pulse", None)], reason(missed)))
    else:
        widths = np.array([max(written(plan, outcomes[Point("pulse", edge, enable, datas[0])]) for edge in EDGES)
                           for enable in enables])
        group = ConstraintGroup(latch.enable, types["pulse"])
        setattr(group, TABLES["rise" if latch.active else "fall"], Table(np.array(enables), None, widths))
        groups.append((latch.enable, group))
    return groups, misses


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report_text(corner_name, runs):
    """CSV of every searched point: its bracket, evaluations and the written figure or its miss."""
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "figure", "d_edge", "enable_slew_s", "data_slew_s", "bracket_low_s",
                         "bracket_high_s", "evaluations", "failing_s", "written_s", "miss"])
        for cell, run in sorted(runs.items()):
            for point, outcome in sorted(run.outcomes.items()):
                data_slew = "" if point.figure == "pulse" else f"{point.data_slew:.7g}"
                value = "" if outcome.value is None else f"{run.written[point]:.7g}"
                failing = "" if outcome.failing is None else f"{outcome.failing:.7g}"
                writer.writerow([corner_name, cell, point.figure, point.edge, f"{point.enable_slew:.7g}", data_slew,
                                 f"{outcome.bracket[0]:.7g}", f"{outcome.bracket[1]:.7g}", len(outcome.evaluations),
                                 failing, value, outcome.miss or ""])
        return handle.getvalue()
