# ----------------------------------------------------------------------------
# timing.py : NLDM tables, capacitance and max_capacitance in ngspice
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from . import kit, spice
from .model import Table
from .stages import rail_level
from .table import bilinear


# ----------------------------------------------------------------------------
# Method constants
# ----------------------------------------------------------------------------

GRID_POINTS       = 8
AXIS_CAP          = 14
ROUNDS            = 4
FIRST_SLEW        = 10e-12
FIRST_LOAD        = 0.5e-15
CENTRE_RELATIVE   = 0.025
CENTRE_ABSOLUTE   = 1e-12
WINDOW_DOUBLINGS  = 3
BISECTION_STEPS   = 12
BRACKET_DOUBLINGS = 10
BISECTION_RATIO   = 1.002
CONFIRM_SLEW      = 100e-12
CONFIRM_LOAD      = 5e-15
CONFIRM_SHARE     = 0.10
CAP_SLEW          = 50e-12
START_DELAY       = 10e-12
PREPARE_SLEW      = 50e-12
HOLD_SETTLE       = 0.5e-9
ABSTOL            = 1e-9
PILOT_WINDOW      = 2e-9


class TimingError(RuntimeError):
    """A run or its figures cannot be used; the characterisation stops."""


class MeasuredMiss(Exception):
    """A measured outcome that leaves a part out: no arc confirmed, no crossing after the doublings."""


@dataclass(frozen=True)
class Thresholds:
    """Measurement points as shares of the swing, and the library's slew derate."""
    input:  float = 0.5
    output: float = 0.5
    lower:  float = 0.2
    upper:  float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, values):
        pairs = {}
        for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            if f"{name}_rise" not in values or f"{name}_fall" not in values:
                raise TimingError(f"the header gives no {name}_rise or {name}_fall")
            rise, fall = values[f"{name}_rise"], values[f"{name}_fall"]
            if rise != fall:
                raise TimingError(f"{name}_rise {rise} and {name}_fall {fall} differ; one threshold an edge is not supported")
            pairs[name] = rise / 100
        derate = values.get("slew_derate_from_library", 1.0)
        if not 0 < derate <= 1 or not 0 < pairs["slew_lower_threshold_pct"] < pairs["slew_upper_threshold_pct"] < 1:
            raise TimingError(f"slew thresholds {pairs} with derate {derate} are not usable")
        return cls(pairs["input_threshold_pct"], pairs["output_threshold_pct"], pairs["slew_lower_threshold_pct"],
                   pairs["slew_upper_threshold_pct"], derate)

    def ramp(self, slew):
        """Full ramp whose lower-to-upper time is the index slew times the derate."""
        return slew * self.derate / (self.upper - self.lower)


DEFAULT_THRESHOLDS = Thresholds()


@dataclass
class Measured:
    delay:      float
    transition: float


@dataclass
class ArcTiming:
    arc:       object
    index_1:   list
    index_2:   list
    points:    dict = field(default_factory=dict)
    worst:     float = 0.0
    ratios:    dict = field(default_factory=dict)
    missing:   str | None = None
    rounds:    int = 0
    runs:      int = 0

    def tables(self):
        """Liberty tables keyed by name, from the transient that makes each output edge."""
        result = {}
        for label in ("rise", "fall"):
            output_edge = arc_output_edge(self.arc, label)
            delay = np.array([[self.points[(label, slew, load)].delay for load in self.index_2] for slew in self.index_1])
            transition = np.array([[self.points[(label, slew, load)].transition for load in self.index_2] for slew in self.index_1])
            result[f"cell_{output_edge}"] = Table(np.array(self.index_1), np.array(self.index_2), delay)
            result[f"{output_edge}_transition"] = Table(np.array(self.index_1), np.array(self.index_2), transition)
        return result


def limit_ratio(arc_timing):
    """Worst centre error of the final grid as a multiple of the refinement limit."""
    index_1, index_2 = arc_timing.index_1, arc_timing.index_2
    cells = [(index_1[row], index_1[row + 1], index_2[column], index_2[column + 1])
             for row in range(len(index_1) - 1) for column in range(len(index_2) - 1)]
    unchecked = [bounds for bounds in cells if bounds not in arc_timing.ratios]
    if not cells or unchecked:
        raise TimingError(f"{arc_timing.arc.name}: {len(unchecked)} of {len(cells)} grid cells have no centre run")
    return max(arc_timing.ratios[bounds] for bounds in cells)


def output_edge_of(input_edge, sense):
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


# A combinational arc's transients are labelled by the input edge. An enable arc
# always switches its enable the same way, so its transients are labelled by the
# output edge instead; both kinds keep the labels rise and fall.

def input_edge_of(arc, label):
    if arc.edge:
        return "rise" if arc.timing_type == "rising_edge" else "fall"
    return label


def arc_output_edge(arc, label):
    return label if arc.edge else output_edge_of(label, arc.sense)


def prepared(arc):
    """Whether a transient of arc first writes the stored value through the pins."""
    return arc.edge or bool(arc.store)


# ----------------------------------------------------------------------------
# Deck building
# ----------------------------------------------------------------------------

class Fixture:
    """One cell instance with a PWL source on every input and a capacitor on every output."""

    def __init__(self, logic, corner, thresholds=None):
        self.logic, self.corner = logic, corner
        self.thresholds = thresholds or DEFAULT_THRESHOLDS
        self.view = logic.view
        self.vdd = corner.vdd
        self.runs = []
        self.count = 0

    def rail(self, pin):
        return rail_level(self.view.supplies[pin], self.vdd)

    def deck(self, purpose):
        view = self.view
        sources = [f"v{spice.node(pin)} {spice.node(pin)} 0 {self.rail(pin):.6g}" for pin in view.supplies]
        sources += [f"v{spice.node(pin)} {spice.node(pin)} 0 pwl(0 0 1 0)" for pin in view.inputs]
        loads = [f"c{spice.node(pin)} {spice.node(pin)} 0 {FIRST_LOAD:.6g}" for pin in view.outputs]
        library = kit.library_of(view.name)
        return spice.template("transient.sp", purpose=purpose, cell=view.name, corner=self.corner.name,
                              abstol=f"{ABSTOL:g}", temperature=f"{self.corner.temperature:g}",
                              models=spice.models(self.corner.section), cell_text=kit.subckt_text(library, view.name),
                              ports=" ".join(spice.node(port) for port in view.graph.graph["ports"]),
                              sources="\n".join(sources), loads="\n".join(loads), runs="\n".join(self.runs))

    def ramp(self, slew):
        return self.thresholds.ramp(slew)

    def transient(self, name, side, related, input_edge, slew, load, window, measures):
        """Add one transient: side inputs held, related switched at START_DELAY, every output loaded."""
        lines = []
        for pin in self.view.inputs:
            if pin == related:
                low, high = (0.0, self.vdd) if input_edge == "rise" else (self.vdd, 0.0)
                end = START_DELAY + self.ramp(slew)
                lines.append(f"alter @v{spice.node(pin)}[pwl] = [ 0 {low:.6g} {START_DELAY:.6g} {low:.6g} {end:.6g} {high:.6g} ]")
            else:
                level = self.vdd * side[pin]
                lines.append(f"alter @v{spice.node(pin)}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]")
        for pin in self.view.outputs:
            lines.append(f"alter c{spice.node(pin)} = {load:.6g}")
        self.finish(lines, name, START_DELAY, window, measures)

    def finish(self, lines, name, start, window, measures):
        stop = start + window
        lines.append(f"tran {window / 200:.6g} {stop:.6g}")
        lines += [line.format(start=start, stop=stop) for line in measures]
        lines += [f"echo @figures {name}", *[f"print {measure.split()[2]}" for measure in measures], "echo @end", "destroy all"]
        self.runs.extend(lines)
        self.count += 1

    def start_of(self, arc):
        """Time at which the measured edge of a transient of arc begins."""
        if not prepared(arc):
            return START_DELAY
        return START_DELAY + 2 * (self.ramp(PREPARE_SLEW) + HOLD_SETTLE)

    def prepared(self, name, arc, label, slew, load, window, measures):
        """Add one transient of a latch arc that writes the stored value through the pins first.

        The latch opens with the data input at the stored value, closes, and the data
        input moves to its value before the measured edge. The measured edge is then
        the enable opening (an enable arc) or the data input moving in hold.
        """
        latch = self.logic.latch
        if arc.edge:
            value, stored = self.logic.edge_case(arc, label)
        else:
            stored = arc.store[arc.output] ^ latch.inverted
            value = 0 if label == "rise" else 1
        opened, closed = self.vdd * latch.active, self.vdd * (1 - latch.active)
        ramp = self.ramp(PREPARE_SLEW)
        close = START_DELAY + ramp
        write = close + HOLD_SETTLE
        start = self.start_of(arc)
        end = start + self.ramp(slew)

        enable = [(0, opened), (START_DELAY, opened), (close, closed)]
        data = [(0, self.vdd * stored), (write, self.vdd * stored), (write + ramp, self.vdd * value)]
        if arc.edge:
            enable += [(start, closed), (end, opened)]
        else:
            data += [(start, self.vdd * value), (end, self.vdd * (1 - value))]
        lines = []
        for pin in self.view.inputs:
            points = {latch.enable: enable, latch.data: data}.get(pin)
            if points is None:
                raise TimingError(f"{self.view.name}: input {pin} is neither the enable nor the data input of the latch")
            pairs = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
            lines.append(f"alter @v{spice.node(pin)}[pwl] = [ {pairs} ]")
        for pin in self.view.outputs:
            lines.append(f"alter c{spice.node(pin)} = {load:.6g}")
        self.finish(lines, name, start, window, measures)

    def arc_transient(self, name, arc, label, slew, load, window, measures):
        if prepared(arc):
            self.prepared(name, arc, label, slew, load, window, measures)
        else:
            self.transient(name, arc.side, arc.related, label, slew, load, window, measures)

    def delay_measures(self, name, related, output, input_edge, output_edge, after=None):
        """Delay and output transition; after, where given, skips the crossings of a preparation."""
        levels = self.thresholds
        into, out = spice.node(related), spice.node(output)
        low, high = levels.lower * self.vdd, levels.upper * self.vdd
        first, second = (low, high) if output_edge == "rise" else (high, low)
        start, finish = levels.input * self.vdd, levels.output * self.vdd
        delay = f" td={after:.6g}" if after is not None else ""
        return [f"meas tran d_{name} trig v({into}) val={start:.6g}{delay} {input_edge}=1 "
                f"targ v({out}) val={finish:.6g}{delay} {output_edge}=1",
                f"meas tran t_{name} trig v({out}) val={first:.6g}{delay} {output_edge}=1 "
                f"targ v({out}) val={second:.6g}{delay} {output_edge}=1"]


def run_deck(fixture, folder, stem, purpose):
    blocks = spice.run(fixture.deck(purpose), folder, stem, measures_may_fail=True)
    return blocks, f"{folder}/{stem}.log"


# ----------------------------------------------------------------------------
# Arc confirmation
# ----------------------------------------------------------------------------

def confirm(logic, corner, folder, thresholds=None):
    """(confirmed arcs, [(arc, reason)] of arcs and side states that failed)."""
    fixture = Fixture(logic, corner, thresholds)
    vdd = corner.vdd
    window = 4e-9
    jobs = []
    for number, arc in enumerate(logic.arcs + logic.blocked):
        for label in ("rise", "fall"):
            name = f"c{number}{label[0]}"
            out = spice.node(arc.output)
            measures = [f"meas tran hi_{name} max v({out}) from={{start:.6g}} to={{stop:.6g}}",
                        f"meas tran lo_{name} min v({out}) from={{start:.6g}} to={{stop:.6g}}",
                        f"meas tran end_{name} find v({out}) at={{stop:.6g}}"]
            fixture.arc_transient(name, arc, label, CONFIRM_SLEW, CONFIRM_LOAD, window, measures)
            jobs.append((arc, label, name))
    blocks, source = run_deck(fixture, folder, "confirm", "arc confirmation")

    confirmed, failed = [], []
    verdict = {}
    for arc, label, name in jobs:
        block = blocks.get(name, {})
        values = [block.get(f"{key}_{name}".lower()) for key in ("hi", "lo", "end")]
        if any(value is None for value in values):
            raise TimingError(f"{source}: confirmation {name} of {arc.name} gave no figures")
        high, low, end = values
        quiet = arc_output_level(logic, arc) if arc.sense == "none" else None
        target = arc_output_edge(arc, label) if arc.sense != "none" else None
        verdict.setdefault(id(arc), []).append(
            confirmation_verdict(arc.sense, input_edge_of(arc, label), high, low, end, vdd, quiet, target))
    for arc in logic.arcs + logic.blocked:
        reasons = [reason for reason in verdict[id(arc)] if reason]
        if reasons:
            failed.append((arc, "; ".join(reasons)))
        elif arc.sense != "none":
            confirmed.append(arc)
    return confirmed, failed, fixture.count


def confirmation_verdict(sense, input_edge, high, low, end, vdd, quiet=None, target=None):
    """None when one confirmation transient passes, else its reason.

    A switching arc must swing the output to within CONFIRM_SHARE of both rails and end on
    the rail of its output edge (target, by default the one its sense gives); a blocked arc
    (sense none) must keep the output within CONFIRM_SHARE of its quiet level (0 or 1).
    """
    share = CONFIRM_SHARE * vdd
    if sense == "none":
        rail = vdd * quiet
        if max(abs(high - rail), abs(low - rail)) <= share:
            return None
        return f"output moved to {low:.3g}..{high:.3g} V, it should stay at {rail:.3g} V"
    target = target or output_edge_of(input_edge, sense)
    settled = end >= vdd - share if target == "rise" else end <= share
    if low <= share and high >= vdd - share and settled:
        return None
    return f"input {input_edge}: output spans {low:.3g}..{high:.3g} V and ends at {end:.3g} V, {target} expected"


def arc_output_level(logic, arc):
    if arc.output in arc.store:
        return arc.store[arc.output]
    key = tuple({**arc.side, arc.related: 0}[pin] for pin in logic.view.inputs)
    return logic.table[key][arc.output]


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

def capacitance(logic, corner, arcs, folder, thresholds=None):
    """{pin: (rise, fall)} from the charge that the input source delivers over its swing."""
    fixture = Fixture(logic, corner, thresholds)
    names = {}
    for pin in logic.view.inputs:
        arc = next((arc for arc in arcs if arc.related == pin), None)
        if arc is None:
            raise MeasuredMiss(f"input {pin} has no confirmed arc to measure its capacitance in")
        for input_edge in ("rise", "fall"):
            name = f"q{spice.node(pin)}{input_edge[0]}"
            if arc.edge and input_edge == input_edge_of(arc, "rise"):
                measures = [f"meas tran {name} integ i(v{spice.node(pin)}) from={{start:.6g}} to={{stop:.6g}}"]
                fixture.prepared(name, arc, "rise", CAP_SLEW, FIRST_LOAD, 2e-9, measures)
            else:
                # an enable closing from the transparent state needs no preparation
                side = {logic.latch.data: 0} if arc.edge else arc.side
                measures = [f"meas tran {name} integ i(v{spice.node(pin)}) from=0 to={{stop:.6g}}"]
                fixture.transient(name, side, pin, input_edge, CAP_SLEW, FIRST_LOAD, 2e-9, measures)
            names[(pin, input_edge)] = name
    blocks, source = run_deck(fixture, folder, "capacitance", "input capacitance, charge over swing")
    result = {}
    for pin in logic.view.inputs:
        values = []
        for input_edge in ("rise", "fall"):
            name = names[(pin, input_edge)]
            charge = blocks.get(name, {}).get(name)
            if charge is None:
                raise TimingError(f"{source}: no charge figure for {pin} {input_edge}")
            values.append(abs(charge) / corner.vdd)
        result[pin] = tuple(values)
    return result, fixture.count


# ----------------------------------------------------------------------------
# Point runs with window doubling
# ----------------------------------------------------------------------------

def window_for(point, measured, fixture):
    """Ramp plus twice the delay and transition of the nearest measured point of the same edge."""
    input_edge, slew, load = point
    same = [(key, value) for key, value in measured.items() if key[0] == input_edge]
    if not same:
        return fixture.ramp(slew) + PILOT_WINDOW
    nearest = min(same, key=lambda item: (math.log(item[0][1] / slew) ** 2 + math.log(item[0][2] / load) ** 2, item[0]))[1]
    return fixture.ramp(slew) + 2 * (nearest.delay + nearest.transition)


def measure_arcs(logic, corner, work, measured, folder, stem, thresholds=None):
    """Run every (arc, point) of work in one deck; a point with no crossing reruns with its window doubled.

    measured holds {id(arc): {point: Measured}} for the windows; the result is {(id(arc), point): Measured}.
    """
    probe = Fixture(logic, corner, thresholds)
    windows = {(id(arc), point): window_for(point, measured.get(id(arc), {}), probe) for arc, point in work}
    results, runs, pending = {}, 0, list(work)
    for attempt in range(WINDOW_DOUBLINGS + 1):
        fixture = Fixture(logic, corner, thresholds)
        names = {}
        for number, (arc, point) in enumerate(pending):
            label, slew, load = point
            name = f"p{number}"
            after = fixture.start_of(arc) if prepared(arc) else None
            measures = fixture.delay_measures(name, arc.related, arc.output, input_edge_of(arc, label),
                                              arc_output_edge(arc, label), after)
            fixture.arc_transient(name, arc, label, slew, load, windows[(id(arc), point)], measures)
            names[name] = (arc, point)
        purpose = f"delay {pending[0][0].name}" if len({id(arc) for arc, _ in pending}) == 1 else "delay"
        blocks, source = run_deck(fixture, folder, f"{stem}_{attempt}", purpose)
        runs += fixture.count
        again = []
        for name, (arc, point) in names.items():
            block = blocks.get(name, {})
            delay, transition = block.get(f"d_{name}"), block.get(f"t_{name}")
            if delay is None or transition is None or transition <= 0:
                again.append((arc, point))
                windows[(id(arc), point)] *= 2
                continue
            results[(id(arc), point)] = Measured(delay, transition / fixture.thresholds.derate)
        pending = again
        if not pending:
            return results, runs
    arc, point = pending[0]
    raise MeasuredMiss(f"{arc.name}: no crossing at {len(pending)} points after "
                       f"{WINDOW_DOUBLINGS} window doublings, first {point}")


def measure_points(logic, corner, arc, points, measured, folder, stem, thresholds=None):
    """Run every point of one arc in one deck; {point: Measured}."""
    results, runs = measure_arcs(logic, corner, [(arc, point) for point in points], {id(arc): measured}, folder, stem,
                                 thresholds)
    return {point: results[(id(arc), point)] for point in points}, runs


# ----------------------------------------------------------------------------
# max_capacitance by bisection
# ----------------------------------------------------------------------------

def max_capacitance(logic, corner, arcs, limit, folder, thresholds=None):
    """{output: load} at which the worst output transition reaches limit at the smallest slew."""
    outputs = sorted({arc.output for arc in arcs})
    low = {output: FIRST_LOAD for output in outputs}
    high = {output: None for output in outputs}
    met = {output: False for output in outputs}
    trial = {output: 100e-15 for output in outputs}
    measured, runs = {}, 0

    def worst(output, found):
        return max(found[(id(arc), edge)].transition for arc in arcs if arc.output == output for edge in ("rise", "fall"))

    bracketing, bisecting = 0, 0
    for step in range(BRACKET_DOUBLINGS + BISECTION_STEPS):
        open_outputs = [output for output in outputs
                        if high[output] is None or high[output] / low[output] > BISECTION_RATIO]
        if not open_outputs:
            break
        work = [(arc, (edge, FIRST_SLEW, trial[arc.output])) for arc in arcs if arc.output in open_outputs
                for edge in ("rise", "fall")]
        result, count = measure_arcs(logic, corner, work, measured, folder, f"maxcap_{step}", thresholds)
        runs += count
        found = {}
        for (arc_id, (edge, slew, load)), value in result.items():
            measured.setdefault(arc_id, {})[(edge, slew, load)] = value
            found[(arc_id, edge)] = value
        if any(high[output] is not None for output in open_outputs):
            bisecting += 1
        else:
            bracketing += 1
        for output in open_outputs:
            if worst(output, found) <= limit:
                low[output] = trial[output]
                met[output] = True
            else:
                high[output] = trial[output]
            if high[output] is None:
                if bracketing >= BRACKET_DOUBLINGS:
                    raise TimingError(f"{logic.view.name}: {output} stays under {limit:.3g} s up to {low[output]:.3g} F")
                trial[output] = low[output] * 4
            else:
                trial[output] = math.sqrt(low[output] * high[output])
        if bisecting >= BISECTION_STEPS:
            break
    for output in outputs:
        if high[output] is None:
            raise TimingError(f"{logic.view.name}: no load brackets the transition limit on {output}")
        if not met[output]:
            raise TimingError(f"{logic.view.name}: {output} passes {limit:.3g} s at every load down to {high[output]:.3g} F")
    return low, measured, runs


# ----------------------------------------------------------------------------
# Grid and refinement
# ----------------------------------------------------------------------------

def log_axis(first, last, count=GRID_POINTS):
    return [float(value) for value in np.geomspace(first, last, count)]


def centre_misses(arc_timing, centres, ratios=None):
    """[(error share, row, column)] where a centre run misses the bilinear value of its cell.

    ratios, where given, collects each cell's worst error as a multiple of its allowed error.
    """
    misses, worst = [], 0.0
    index_1, index_2 = arc_timing.index_1, arc_timing.index_2
    for (row, column), by_edge in centres.items():
        slew = (index_1[row] + index_1[row + 1]) / 2
        load = (index_2[column] + index_2[column + 1]) / 2
        for input_edge, value in by_edge.items():
            for attribute in ("delay", "transition"):
                table = [[getattr(arc_timing.points[(input_edge, s, c)], attribute) for c in index_2] for s in index_1]
                guess = bilinear(index_1, index_2, table, slew, load)
                actual = getattr(value, attribute)
                error = abs(guess - actual)
                share = error / abs(actual) if actual else math.inf
                worst = max(worst, share)
                allowed = max(CENTRE_RELATIVE * abs(actual), CENTRE_ABSOLUTE)
                if ratios is not None:
                    bounds = (index_1[row], index_1[row + 1], index_2[column], index_2[column + 1])
                    ratios[bounds] = max(ratios.get(bounds, 0.0), error / allowed)
                if error > allowed:
                    misses.append((share, row, column))
    return misses, worst


def characterise_arc(logic, corner, arc, slews, loads, seed_points, folder, thresholds=None):
    arc_timing = ArcTiming(arc, list(slews), list(loads))
    measured = dict(seed_points)
    checked = set()
    for round_number in range(1, ROUNDS + 1):
        arc_timing.rounds = round_number
        wanted = [(edge, slew, load) for edge in ("rise", "fall") for slew in arc_timing.index_1
                  for load in arc_timing.index_2 if (edge, slew, load) not in arc_timing.points]
        cells = [(row, column) for row in range(len(arc_timing.index_1) - 1)
                 for column in range(len(arc_timing.index_2) - 1)
                 if (arc_timing.index_1[row], arc_timing.index_1[row + 1],
                     arc_timing.index_2[column], arc_timing.index_2[column + 1]) not in checked]
        centre_points = {}
        for row, column in cells:
            slew = (arc_timing.index_1[row] + arc_timing.index_1[row + 1]) / 2
            load = (arc_timing.index_2[column] + arc_timing.index_2[column + 1]) / 2
            for edge in ("rise", "fall"):
                centre_points[(edge, slew, load)] = (row, column)
        points = wanted + [point for point in centre_points if point not in measured]
        try:
            results, runs = measure_points(logic, corner, arc, points, measured, folder, f"round{round_number}",
                                           thresholds)
        except MeasuredMiss as miss:
            arc_timing.missing = f"round {round_number}: {miss}"
            return arc_timing
        arc_timing.runs += runs
        measured.update(results)
        for point in wanted:
            arc_timing.points[point] = measured[point]

        centres = {}
        for point, cell in centre_points.items():
            centres.setdefault(cell, {})[point[0]] = measured[point]
        misses, worst = centre_misses(arc_timing, centres, arc_timing.ratios)
        missed = {(row, column) for _, row, column in misses}
        for row, column in set(cells) - missed:
            checked.add((arc_timing.index_1[row], arc_timing.index_1[row + 1],
                         arc_timing.index_2[column], arc_timing.index_2[column + 1]))
        if not misses:
            arc_timing.worst = worst
            return arc_timing

        worst_miss = max(misses)[0]
        if round_number == ROUNDS:
            arc_timing.missing = (f"centre error {100 * worst_miss:.2f}% after {round_number} rounds, "
                                  f"{len(arc_timing.index_1)}x{len(arc_timing.index_2)} points")
            arc_timing.worst = worst_miss
            return arc_timing
        split_1, split_2 = splits(arc_timing, misses)
        room_1, room_2 = AXIS_CAP - len(arc_timing.index_1), AXIS_CAP - len(arc_timing.index_2)
        if (not split_1 or room_1 <= 0) and (not split_2 or room_2 <= 0):
            arc_timing.missing = (f"centre error {100 * worst_miss:.2f}% with {len(arc_timing.index_1)}x"
                                  f"{len(arc_timing.index_2)} points, no room to split")
            arc_timing.worst = worst_miss
            return arc_timing
        arc_timing.index_1 = sorted(arc_timing.index_1 + split_1[:max(room_1, 0)])
        arc_timing.index_2 = sorted(arc_timing.index_2 + split_2[:max(room_2, 0)])
    return arc_timing


def curvature(index, values, position):
    """Linear-interpolation error at the middle of interval position, from a parabola through three points."""
    first = position - 1 if position > 0 else position
    if first + 2 >= len(index):
        first = len(index) - 3
    if first < 0:
        return 0.0
    x, y = index[first:first + 3], values[first:first + 3]
    middle = (index[position] + index[position + 1]) / 2
    parabola = np.polyfit(x, y, 2)
    straight = (values[position] + values[position + 1]) / 2
    return abs(float(np.polyval(parabola, middle)) - straight)


def splits(arc_timing, misses):
    """New slews and loads: each missing cell splits the axis whose curvature explains most of its error."""
    index_1, index_2 = arc_timing.index_1, arc_timing.index_2
    ranked_1, ranked_2 = {}, {}
    for share, row, column in sorted(misses, reverse=True):
        along_1 = along_2 = 0.0
        for edge in ("rise", "fall"):
            for attribute in ("delay", "transition"):
                table = np.array([[getattr(arc_timing.points[(edge, s, c)], attribute) for c in index_2] for s in index_1])
                along_1 = max(along_1, curvature(index_1, table[:, column], row), curvature(index_1, table[:, column + 1], row))
                along_2 = max(along_2, curvature(index_2, table[row, :], column), curvature(index_2, table[row + 1, :], column))
        if along_1 >= 0.5 * along_2:
            ranked_1.setdefault((index_1[row] + index_1[row + 1]) / 2, share)
        if along_2 >= 0.5 * along_1:
            ranked_2.setdefault((index_2[column] + index_2[column + 1]) / 2, share)
    order = lambda ranked: sorted(ranked, key=lambda value: (-ranked[value], value))
    return order(ranked_1), order(ranked_2)


def grid(corner, max_transition, max_load):
    return log_axis(FIRST_SLEW, max_transition), log_axis(FIRST_LOAD, max_load)

