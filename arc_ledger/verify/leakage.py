# ----------------------------------------------------------------------------
# verify/leakage.py : written leakage groups against fresh ngspice runs
# ----------------------------------------------------------------------------

import collections
import concurrent.futures
import itertools
import math
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, spice
from ..leakage import (CHANNEL_TYPES, GMIN_COARSE, GMIN_FINE, STRONG_SHARE, balanced, gmin_moved, resolution,
                       under_resolution)
from . import VerifyError, check_report_path, clear_reports, largest, run_plan, save_report, written_cells
from .expression import evaluate, parse_function, product_term, variables, when_state
from .kit_cell import GROUND_TYPES, POWER_TYPES, read_kit_cell


RELATIVE_LIMIT = 0.05
ABSOLUTE_LIMIT = 0.5e-12
VOLTS_MATCH    = 1e-6
DECK           = "verify_leakage.sp"
WRITE_DECK     = "verify_leakage_write.sp"
STEM           = "verify_leakage"
WRITE_STEM     = "verify_leakage_write"
LABEL          = "verify leakage"
INSTANCE       = "xcell"
STORED         = ("IQ", "IQ_N")

# The write holds each of its three input vectors for WRITE_PHASE. At ss_n40C_1v44
# (-40 C, 1.44 V) the enable buffer and loop of lpflow_inputisolatch_1 settle within
# 1% of their rails 0.4 ns after the enable closes, so 5 ns leaves a wide margin.
# Nodes between two off devices drift on leakage for longer and are left to the op.
WRITE_PHASE    = 5e-9
WRITE_RAMP     = 100e-12
WRITE_STEP     = 10e-12


# ----------------------------------------------------------------------------
# Comparison rule
# ----------------------------------------------------------------------------

def limit(fresh):
    """Allowed distance of a written current from the fresh one, in A."""
    return max(RELATIVE_LIMIT * abs(fresh), ABSOLUTE_LIMIT)


def share(written, fresh):
    """Distance between the two currents as a share of the limit; above 1 fails."""
    return abs(written - fresh) / limit(fresh)


def agrees(written, fresh):
    return abs(written - fresh) <= limit(fresh)


def under_floor(fresh):
    """True where 5% of the fresh current is less than the floor, so the floor alone sets the limit."""
    return RELATIVE_LIMIT * abs(fresh) < ABSOLUTE_LIMIT


def relative_error(written, fresh):
    """Distance between the two currents as a share of the fresh one; infinite for a fresh 0 alone."""
    if fresh == 0:
        return 0.0 if written == 0 else math.inf
    return abs(written - fresh) / abs(fresh)


@dataclass
class Comparison:
    cell:         str
    corner:       str
    when:         str
    pg_pin:       str
    liberty:      float
    fresh:        float
    coarse:       float
    extrapolated: float
    rail:         float = 0.0

    @property
    def share(self):
        return share(self.liberty, self.fresh)

    @property
    def passed(self):
        return agrees(self.liberty, self.fresh)

    @property
    def floored(self):
        return under_floor(self.fresh)

    @property
    def relative_error(self):
        return relative_error(self.liberty, self.fresh)

    @property
    def resolved_zero(self):
        """A group written as 0 whose own gmin-free current lies within the resolution of the rail."""
        return self.liberty == 0 and under_resolution(self.extrapolated, self.rail)

    @property
    def place(self):
        return f"{self.cell} {self.corner} {self.when or 'always'} {self.pg_pin}"

    def text(self):
        return (f"liberty {self.liberty:.6g} A, fresh {self.fresh:.6g} A at gmin {GMIN_FINE:g}, "
                f"error {abs(self.liberty - self.fresh):.4g} A against a limit of {limit(self.fresh):.4g} A "
                f"({self.share:.3g} of limit); extrapolated to gmin 0 {self.extrapolated:.6g} A")

    def record(self):
        return {"cell": self.cell, "corner": self.corner, "when": self.when, "pg_pin": self.pg_pin,
                "liberty_A": self.liberty, "fresh_A": self.fresh, f"fresh_gmin_{GMIN_COARSE:g}_A": self.coarse,
                "extrapolated_A": self.extrapolated, "limit_A": limit(self.fresh), "share_of_limit": self.share,
                "under_floor": self.floored, "relative_error": finite(self.relative_error),
                "zero_within_resolution": self.resolved_zero, "passed": self.passed}


def finite(value):
    """A figure for the JSON report, which holds an infinite one as null."""
    return value if math.isfinite(value) else None


def worst(comparisons):
    """The comparison furthest into its limit, the first on a tie; None for no comparison."""
    return largest(comparisons, lambda comparison: comparison.share)


def worst_text(comparison, brief=False):
    if comparison is None:
        return "worst none"
    place = f"{comparison.when or 'always'} {comparison.pg_pin}" if brief else comparison.place
    return f"worst {comparison.share:.3g} of limit ({place})"


# ----------------------------------------------------------------------------
# Comparisons under the floor
# ----------------------------------------------------------------------------

# A group that the product writes as 0 under its resolution is 100% off any fresh
# current, so such zeros are counted apart and left out of the largest error.
@dataclass
class Floor:
    """Comparisons whose limit is the floor alone, and the largest relative error among them."""
    under:   int
    total:   int
    zeros:   int
    largest: Comparison | None

    @property
    def largest_error(self):
        return None if self.largest is None else self.largest.relative_error

    def text(self):
        words = f"{self.under} of {self.total} comparisons under the {ABSOLUTE_LIMIT * 1e12:g} pA floor"
        if self.zeros:
            words += f" ({self.zeros} written as 0 within the resolution)"
        if self.largest is None:
            return words
        error = self.largest_error
        figure = f"{error:.2%}" if math.isfinite(error) else "infinite"
        return f"{words}, largest relative error {figure} ({self.largest.place})"

    def record(self):
        return {"limit_A": ABSOLUTE_LIMIT, "under": self.under, "of": self.total, "zeros_within_resolution": self.zeros,
                "largest_relative_error": None if self.largest is None else finite(self.largest_error),
                "largest": None if self.largest is None else self.largest.record()}


def floor_of(comparisons):
    under = [comparison for comparison in comparisons if comparison.floored]
    measured = [comparison for comparison in under if not comparison.resolved_zero]
    return Floor(len(under), len(comparisons), len(under) - len(measured),
                 largest(measured, lambda comparison: comparison.relative_error))


@dataclass
class Failure:
    cell:   str
    corner: str
    when:   str
    pg_pin: str | None
    reason: str

    def line(self):
        return f"FAIL {self.cell} {self.corner} {self.when or 'always'} {self.pg_pin or '-'}: {self.reason}"


# ----------------------------------------------------------------------------
# Held-state rule
# ----------------------------------------------------------------------------

@dataclass
class Fresh:
    """Currents drawn from every source (A) and output voltages (V) at both gmin values.

    written holds the output voltages at the end of the write transient of a held state.
    """
    currents:      dict
    currents_fine: dict
    volts:         dict
    volts_fine:    dict
    written:       dict = field(default_factory=dict)

    def extrapolated(self, pin):
        """The check's own current at gmin 0, carried on from the gmin 1e-16 point along both points' line."""
        fine = self.currents_fine[pin]
        return fine - GMIN_FINE * (self.currents[pin] - fine) / (GMIN_COARSE - GMIN_FINE)


def output_held(volts, rail, vdd):
    return abs(volts - rail) <= STRONG_SHARE * vdd


def lost_reasons(fresh, targets, channel_pins, powered, vdd):
    """Why a fresh operating point is not the state the Liberty names.

    targets is {output: rail volts}, and powered is {pg_pin: rail volts} of the pins that need a group.
    """
    reasons = []
    for output, volts in fresh.written.items():
        if not output_held(volts, targets[output], vdd):
            reasons.append(f"{output} is {volts:.4g} V after the write, its function gives {targets[output]:g} V")
    for gmin, volts in ((GMIN_COARSE, fresh.volts), (GMIN_FINE, fresh.volts_fine)):
        for output, rail in targets.items():
            if not output_held(volts[output], rail, vdd):
                reasons.append(f"{output} is {volts[output]:.4g} V at gmin {gmin:g}, its function gives {rail:g} V")
    for pin in channel_pins:
        if gmin_moved(fresh.currents[pin], fresh.currents_fine[pin]):
            reasons.append(f"{pin} moves from {fresh.currents[pin]:.4g} A to {fresh.currents_fine[pin]:.4g} A "
                           f"between gmin {GMIN_COARSE:g} and {GMIN_FINE:g}")
    for gmin, currents in ((GMIN_COARSE, fresh.currents), (GMIN_FINE, fresh.currents_fine)):
        if not balanced(currents):
            reasons.append(f"sources sum to {sum(currents.values()):.4g} A at gmin {gmin:g}")
    for pin, rail in powered.items():
        if fresh.extrapolated(pin) <= -resolution(rail):
            reasons.append(f"{pin} draws {fresh.extrapolated(pin):.4g} A at gmin 0, negative past the "
                           f"{resolution(rail):.3g} A resolution")
    return reasons


# ----------------------------------------------------------------------------
# Cell plan from the Liberty
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    """Input values in the plan's input order, and IQ of a held state (None where the inputs set it)."""
    vector: tuple
    stored: int | None = None


@dataclass
class Group:
    when:    str
    vector:  tuple
    outputs: dict
    pg_pin:  str
    watts:   float


@dataclass
class Latch:
    """Parsed latch group, with the output that names the stored value in a held state's when."""
    enable:   tuple
    data_in:  tuple
    output:   str
    inverted: bool
    opening:  dict
    writing:  dict

    def output_value(self, stored):
        return 1 - stored if self.inverted else stored

    def stored(self, output_value):
        return 1 - output_value if self.inverted else output_value


@dataclass
class CellPlan:
    name:        str
    corner:      object
    inputs:      list
    outputs:     list
    ports:       list
    functions:   dict
    levels:      dict
    targets:     dict
    rails:       dict
    types:       dict
    unconnected: list
    groups:      list
    internal:    list
    latch:       Latch | None = None

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def assignment(self, vector):
        return dict(zip(self.inputs, vector))

    def transparent(self, vector):
        return self.latch is not None and evaluate(self.latch.enable, self.assignment(vector)) == 1

    def states(self):
        """Each input vector once, and a held vector of a latch once for each stored value."""
        found = []
        for vector in self.vectors():
            if self.latch is None or self.transparent(vector):
                found.append(State(vector))
            else:
                found += [State(vector, 1), State(vector, 0)]
        return found

    def when(self, state):
        values = self.assignment(state.vector)
        if state.stored is not None:
            values[self.latch.output] = self.latch.output_value(state.stored)
        return product_term(values)

    def label(self, state):
        label = "-".join(f"{pin}{value}" for pin, value in zip(self.inputs, state.vector)) or "always"
        return label if state.stored is None else f"{label}-IQ{state.stored}"

    @property
    def required(self):
        return [pin for pin, kind in sorted(self.types.items()) if kind in POWER_TYPES and pin not in self.unconnected]

    @property
    def channel_pins(self):
        return [pin for pin, kind in sorted(self.types.items()) if kind in CHANNEL_TYPES]

    @property
    def powered(self):
        return {pin: self.rails[pin] for pin in self.required}

    def stored_value(self, state):
        """IQ of a latch: the data input where the enable is active, else the held value."""
        if state.stored is not None:
            return state.stored
        return evaluate(self.latch.data_in, self.assignment(state.vector))

    def output_rails(self, state):
        """{output: rail volts} that the Liberty functions give for one state."""
        values = self.assignment(state.vector)
        if self.latch is not None:
            stored = self.stored_value(state)
            values.update(IQ=stored, IQ_N=1 - stored)
        return {output: self.targets[output][evaluate(self.functions[output], values)] for output in self.outputs}

    def write_vectors(self, state):
        """Input vectors of a held state's write: open with the data at the stored value, closed, the state's own."""
        final = self.assignment(state.vector)
        opened = {**final, **self.latch.opening, **self.latch.writing[state.stored]}
        closed = {**opened, **{pin: final[pin] for pin in self.latch.opening}}
        return opened, closed, final

    def state_of(self, group):
        """(State, None) of a parsed group, or (None, why it names no state of the cell)."""
        named = group.outputs
        if self.latch is None:
            if named:
                return None, (f"when names output {', '.join(named)}, and the inputs alone set the state of "
                              f"a combinational cell")
            return State(group.vector), None
        output = self.latch.output
        others = [pin for pin in named if pin != output]
        if others:
            return None, f"when names output {', '.join(others)}, which does not give the stored value"
        if self.transparent(group.vector):
            if named:
                return None, (f"transparent state names output {output}, and the data input sets the stored "
                              f"value while the enable is active")
            return State(group.vector), None
        if not named:
            return None, f"held state does not name the stored value through {output}"
        return State(group.vector, self.latch.stored(named[output])), None


def related_rails(cell, pin, rails, where):
    power, ground = cell["pins"][pin]["related_power_pin"], cell["pins"][pin]["related_ground_pin"]
    for rail in (power, ground):
        if rail not in rails:
            raise VerifyError(f"{where} pin {pin}: related pin {rail} is no pg_pin of the cell")
    return rails[ground], rails[power]


def first_assignment(tree, pins, value):
    """{pin: 0 or 1} of the first values of pins, in binary order, for which a function gives value; None if none."""
    for values in itertools.product((0, 1), repeat=len(pins)):
        assignment = dict(zip(pins, values))
        if evaluate(tree, assignment) == value:
            return assignment
    return None


def plan_latch(texts, inputs, functions, label):
    """Latch of a cell from its latch group and output functions; a shape the write cannot drive stops the check."""
    where = f"{label} latch"
    enable = parse_function(texts["enable"], inputs, f"{where} enable")
    data_in = parse_function(texts["data_in"], inputs, f"{where} data_in")
    enable_pins = [pin for pin in inputs if pin in variables(enable)]
    data_pins = [pin for pin in inputs if pin in variables(data_in)]
    shared = [pin for pin in enable_pins if pin in data_pins]
    if shared:
        raise VerifyError(f"{where}: enable and data_in both read {', '.join(shared)}")

    opening = first_assignment(enable, enable_pins, 1)
    if opening is None or first_assignment(enable, enable_pins, 0) is None:
        state = "never" if opening is None else "always"
        raise VerifyError(f"{where}: enable {texts['enable']!r} is {state} active")
    writing = {value: first_assignment(data_in, data_pins, value) for value in (0, 1)}
    if None in writing.values():
        raise VerifyError(f"{where}: data_in {texts['data_in']!r} cannot take both values")

    # the output that names the stored value in a held when
    storing = [pin for pin, tree in functions.items() if tree in (("pin", "IQ"), ("pin", "IQ_N"))]
    if len(storing) != 1:
        found = "no output" if not storing else f"outputs {', '.join(storing)}"
        raise VerifyError(f"{where}: {found} with function IQ or IQ_N; exactly one must name the stored value")
    output = storing[0]
    return Latch(enable, data_in, output, functions[output] == ("pin", "IQ_N"), opening, writing)


def plan_cell(name, cell, voltage_map, corner, kit_cell, where):
    """Everything the runs and the comparison need from one parsed Liberty cell."""
    label = f"{where}: cell {name}"

    # supplies, named and typed as the kit ships them
    written = {pin: data["pg_type"] for pin, data in cell["pg_pins"].items()}
    if written != kit_cell.pg_types:
        raise VerifyError(f"{label}: pg_pins {sorted(written.items())} differ from the shipped Liberty's "
                          f"{sorted(kit_cell.pg_types.items())}")
    rails, types = {}, {}
    for pin, data in sorted(cell["pg_pins"].items()):
        kind, voltage_name = data["pg_type"], data["voltage_name"]
        if kind in POWER_TYPES:
            expected = corner.vdd
        elif kind in GROUND_TYPES:
            expected = 0.0
        else:
            raise VerifyError(f"{label} pg_pin {pin}: unknown pg_type {kind!r}")
        if voltage_name not in voltage_map:
            raise VerifyError(f"{label} pg_pin {pin}: voltage_name {voltage_name} is not in the voltage_map")
        volts = voltage_map[voltage_name]
        if abs(volts - expected) > VOLTS_MATCH:
            raise VerifyError(f"{label} pg_pin {pin}: {voltage_name} is {volts:g} V in the voltage_map, "
                              f"{kind} is {expected:g} V at {corner.name}")
        rails[pin], types[pin] = volts, kind

    # signal pins against the kit netlist
    directions = {pin: data["direction"] for pin, data in cell["pins"].items()}
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    others = sorted(set(directions) - set(inputs) - set(outputs))
    if others:
        raise VerifyError(f"{label}: pins {', '.join(others)} are neither input nor output")
    ports = list(kit_cell.ports)
    if set(ports) != set(rails) | set(directions):
        raise VerifyError(f"{label}: kit ports {sorted(ports)} differ from the Liberty's pins "
                          f"{sorted(set(rails) | set(directions))}")

    # functions, of the inputs and a latch's stored value
    levels = {pin: related_rails(cell, pin, rails, label) for pin in inputs}
    targets = {pin: related_rails(cell, pin, rails, label) for pin in outputs}
    known = inputs + list(STORED) if cell["latch"] is not None else inputs
    functions = {}
    for pin in outputs:
        text = cell["pins"][pin]["function"]
        if not text:
            raise VerifyError(f"{label} pin {pin}: output has no function")
        functions[pin] = parse_function(text, known, f"{label} pin {pin}")
    latch = None if cell["latch"] is None else plan_latch(cell["latch"], inputs, functions, label)

    # leakage groups, whose when may name an output
    groups = []
    for when, pg_pin, watts in cell["leakage"]:
        values = when_state(when, inputs, outputs, f"{label} leakage_power on {pg_pin}")
        groups.append(Group(when, tuple(values[pin] for pin in inputs),
                            {pin: values[pin] for pin in outputs if pin in values}, pg_pin, watts))

    unconnected = sorted(pin for pin in rails if pin not in kit_cell.reached)
    return CellPlan(name, corner, inputs, outputs, ports, functions, levels, targets, rails, types, unconnected,
                    groups, list(kit_cell.internal), latch)


def group_failures(plan):
    """Missing, doubled, misplaced and unknown groups: every state needs one group on every powered pg_pin."""
    failures = []
    corner = plan.corner.name
    counts = collections.Counter()
    for group in plan.groups:
        state, reason = plan.state_of(group)
        if state is None:
            failures.append(Failure(plan.name, corner, group.when, group.pg_pin, reason))
        else:
            counts[(state, group.pg_pin)] += 1

    order = {state: position for position, state in enumerate(plan.states())}
    for (state, pin), count in sorted(counts.items(), key=lambda item: (order[item[0][0]], item[0][1])):
        when = plan.when(state)
        if pin not in plan.types:
            failures.append(Failure(plan.name, corner, when, pin, "group names no pg_pin of the cell"))
        elif plan.types[pin] not in POWER_TYPES:
            failures.append(Failure(plan.name, corner, when, pin, f"group on a pg_pin of pg_type {plan.types[pin]}"))
        elif pin in plan.unconnected:
            failures.append(Failure(plan.name, corner, when, pin, "group on a pg_pin that reaches no device"))
        if count > 1:
            failures.append(Failure(plan.name, corner, when, pin, f"{count} groups for one state"))

    covered = {state for state, _ in counts}
    for state in plan.states():
        when = plan.when(state)
        if state not in covered:
            failures.append(Failure(plan.name, corner, when, None, "state missing: no leakage_power group on any pg_pin"))
            continue
        for pin in plan.required:
            if (state, pin) not in counts:
                failures.append(Failure(plan.name, corner, when, pin, "no leakage_power group"))
    return failures


def compare(plan, figures):
    """Comparisons and failures of one cell at one corner; figures is {State: Fresh}."""
    comparisons, failures = [], []
    corner = plan.corner.name
    for state in plan.states():
        reasons = lost_reasons(figures[state], plan.output_rails(state), plan.channel_pins, plan.powered,
                               plan.corner.vdd)
        if reasons:
            failures.append(Failure(plan.name, corner, plan.when(state), None, "state lost: " + "; ".join(reasons)))

    for group in plan.groups:
        state, _ = plan.state_of(group)
        if state is None or plan.types.get(group.pg_pin) not in POWER_TYPES:
            continue
        fresh = figures[state]
        rail = plan.rails[group.pg_pin]
        comparison = Comparison(plan.name, corner, group.when, group.pg_pin, group.watts / rail,
                                fresh.currents_fine[group.pg_pin], fresh.currents[group.pg_pin],
                                fresh.extrapolated(group.pg_pin), rail)
        comparisons.append(comparison)
        if not comparison.passed:
            failures.append(Failure(plan.name, corner, group.when, group.pg_pin, comparison.text()))
    return comparisons, failures


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def source(pin):
    return f"v{spice.node(pin)}"


def instance_node(node):
    return f"{INSTANCE}.{spice.node(node)}"


def seeded_nodes(plan):
    """Nodes that a held state's write reads at its end and its op is seeded on: internal nodes and outputs."""
    return [instance_node(node) for node in plan.internal] + [spice.node(pin) for pin in plan.outputs]


def supplies(plan):
    return [f"{source(pin)} {spice.node(pin)} 0 {volts:.10g}" for pin, volts in plan.rails.items()]


def common_fields(plan, state):
    return {
        "cell":        plan.name,
        "corner":      plan.corner.name,
        "state":       plan.when(state) or "always",
        "temperature": f"{plan.corner.temperature:g}",
        "models":      kit.model_lines(plan.corner.section),
        "cell_text":   kit.subckt_text(kit.library_of(plan.name), plan.name),
        "instance":    f"{INSTANCE} {' '.join(spice.node(port) for port in plan.ports)} {plan.name}",
    }


def deck(plan, state, seeds=None):
    """Operating point of one state at both gmin values; seeds {node: volts} set a held state's stored value."""
    values = plan.assignment(state.vector)
    sources = supplies(plan)
    sources += [f"{source(pin)} {spice.node(pin)} 0 {plan.levels[pin][values[pin]]:.10g}" for pin in plan.inputs]
    prints = [f"print i({source(pin)})" for pin in [*plan.rails, *plan.inputs]]
    prints += [f"print v({spice.node(pin)})" for pin in plan.outputs]
    nodesets = ""
    if seeds:
        nodesets = "\n* stored value, from the write\n"
        nodesets += "".join(f".nodeset v({node})={volts:.10g}\n" for node, volts in seeds.items())
    return spice.template(
        DECK,
        **common_fields(plan, state),
        gmin_coarse=f"{GMIN_COARSE:g}",
        gmin_fine=f"{GMIN_FINE:g}",
        sources="\n".join(sources),
        nodesets=nodesets,
        prints="\n".join(prints),
    )


def write_deck(plan, state):
    """Transient that writes a held state's stored value through the pins and prints every seeded node at its end."""
    vectors = plan.write_vectors(state)
    sources = supplies(plan)
    for pin in plan.inputs:
        points = []
        for phase, vector in enumerate(vectors):
            volts = plan.levels[pin][vector[pin]]
            points += [phase * WRITE_PHASE + (WRITE_RAMP if phase else 0), volts, (phase + 1) * WRITE_PHASE, volts]
        sources.append(f"{source(pin)} {spice.node(pin)} 0 pwl({' '.join(f'{point:.10g}' for point in points)})")
    return spice.template(
        WRITE_DECK,
        **common_fields(plan, state),
        step=f"{WRITE_STEP:g}",
        stop=f"{len(vectors) * WRITE_PHASE:g}",
        sources="\n".join(sources),
        prints="\n".join(f"print v({node})[last]" for node in seeded_nodes(plan)),
    )


def read_fresh(blocks, plan, where):
    figures = {}
    for label in ("coarse", "fine"):
        currents = {pin: -spice.need(blocks, label, f"i({source(pin)})", where) for pin in [*plan.rails, *plan.inputs]}
        volts = {pin: spice.need(blocks, label, f"v({spice.node(pin)})", where) for pin in plan.outputs}
        figures[label] = (currents, volts)
    return Fresh(figures["coarse"][0], figures["fine"][0], figures["coarse"][1], figures["fine"][1])


def read_seeds(blocks, plan, where):
    return {node: spice.need(blocks, "final", f"v({node})[last]", where) for node in seeded_nodes(plan)}


def cell_folder(build, plan):
    return Path(build) / "runs" / "verify_leakage" / plan.corner.name / plan.name


def measure(plan, state, build):
    """Fresh figures of one state: one run, or the write and then the seeded run for a held state."""
    folder = cell_folder(build, plan) / plan.label(state)
    seeds = None
    if state.stored is not None:
        blocks = spice.run(write_deck(plan, state), folder, WRITE_STEM)
        seeds = read_seeds(blocks, plan, f"{folder}/{WRITE_STEM}.log")
    blocks = spice.run(deck(plan, state, seeds), folder, STEM)
    fresh = read_fresh(blocks, plan, f"{folder}/{STEM}.log")
    if seeds is not None:
        fresh.written = {pin: seeds[spice.node(pin)] for pin in plan.outputs}
    return fresh


def measure_all(plans, build, jobs):
    """{(corner, cell): {State: Fresh}}, jobs states at a time."""
    for plan in plans:
        shutil.rmtree(cell_folder(build, plan), ignore_errors=True)
    runs = [(plan, state) for plan in plans for state in plan.states()]
    figures = {(plan.corner.name, plan.name): {} for plan in plans}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(measure, plan, state, build): (plan, state) for plan, state in runs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                plan, state = futures[future]
                figures[(plan.corner.name, plan.name)][state] = future.result()
                print(f"[{LABEL} {done}/{len(runs)}] {plan.corner.name} {plan.name} {plan.when(state) or 'always'}",
                      file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return figures


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def corner_plans(corner, build, cells, untimed=False):
    path, library, names = written_cells(build, corner, cells, untimed)
    return path, [plan_cell(name, library["cells"][name], library["voltage_map"], corner,
                            read_kit_cell(name, corner.name), str(path)) for name in names]


def report_path(build, corner, untimed=False):
    return check_report_path(build, "leakage", corner, untimed)


def write_report(build, corner, path, comparisons, failures, untimed=False):
    report = {
        "check":       LABEL,
        "corner":      corner.name,
        "library":     str(path),
        "temperature": corner.temperature,
        "vdd":         corner.vdd,
        "limits":      {"relative": RELATIVE_LIMIT, "absolute_A": ABSOLUTE_LIMIT},
        "fresh_gmin":  GMIN_FINE,
        "groups":      len(comparisons),
        "worst":       worst(comparisons).record() if comparisons else None,
        "floor":       floor_of(comparisons).record(),
        "verdict":     "FAIL" if failures else "PASS",
        "comparisons": [comparison.record() for comparison in comparisons],
        "failures":    [failure.line() for failure in failures],
    }
    target = report_path(build, corner, untimed)
    save_report(target, report)
    return target


def main(cells, corners, build, jobs, untimed=False):
    corners, jobs = run_plan(corners, jobs)

    clear_reports(build, "leakage", corners, untimed)

    # every library read before the first run
    planned = [(corner, *corner_plans(corner, build, cells, untimed)) for corner in corners]
    figures = measure_all([plan for *_, plans in planned for plan in plans], build, jobs)

    every_comparison, every_failure = [], []
    for corner, path, plans in planned:
        corner_comparisons, corner_failures = [], []
        for plan in plans:
            comparisons, failures = compare(plan, figures[(corner.name, plan.name)])
            failures = group_failures(plan) + failures
            for failure in failures:
                print(failure.line())
            verdict = "FAIL" if failures else "PASS"
            print(f"{corner.name} {plan.name}: {len(comparisons)} groups, {worst_text(worst(comparisons), brief=True)}, {verdict}")
            corner_comparisons += comparisons
            corner_failures += failures
        report = write_report(build, corner, path, corner_comparisons, corner_failures, untimed)
        print(f"{corner.name}: {len(corner_comparisons)} groups, {worst_text(worst(corner_comparisons))}, "
              f"{floor_of(corner_comparisons).text()}, {'FAIL' if corner_failures else 'PASS'}")
        print(f"wrote {report}", file=sys.stderr)
        every_comparison += corner_comparisons
        every_failure += corner_failures

    verdict = "FAIL" if every_failure else "PASS"
    print(f"{LABEL}: {len(every_comparison)} groups at {len(corners)} corner{'s' if len(corners) > 1 else ''}, "
          f"{worst_text(worst(every_comparison))}, {verdict}")
    return 1 if every_failure else 0
