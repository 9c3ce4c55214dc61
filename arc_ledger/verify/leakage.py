# ----------------------------------------------------------------------------
# verify/leakage.py : written leakage groups against fresh ngspice runs
# ----------------------------------------------------------------------------

import collections
import concurrent.futures
import functools
import itertools
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit, logic, spice
from ..leakage import CHANNEL_TYPES, GMIN_COARSE, GMIN_FINE, STRONG_SHARE, balanced, gmin_moved, resolution
from . import VerifyError, check_report_path, clear_reports, largest, run_plan, save_report, shipped, written_cells
from .expression import evaluate, parse_function


RELATIVE_LIMIT = 0.05
ABSOLUTE_LIMIT = 0.5e-12
VOLTS_MATCH    = 1e-6
POWER_TYPES    = ("primary_power", "backup_power", "nwell")
GROUND_TYPES   = ("primary_ground", "pwell")
DECK           = "verify_leakage.sp"
STEM           = "verify_leakage"
LABEL          = "verify leakage"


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

    @property
    def share(self):
        return share(self.liberty, self.fresh)

    @property
    def passed(self):
        return agrees(self.liberty, self.fresh)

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
                "passed": self.passed}


def worst(comparisons):
    """The comparison furthest into its limit, the first on a tie; None for no comparison."""
    return largest(comparisons, lambda comparison: comparison.share)


def worst_text(comparison, brief=False):
    if comparison is None:
        return "worst none"
    place = f"{comparison.when or 'always'} {comparison.pg_pin}" if brief else comparison.place
    return f"worst {comparison.share:.3g} of limit ({place})"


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
    """Currents drawn from every source (A) and output voltages (V) at both gmin values."""
    currents:      dict
    currents_fine: dict
    volts:         dict
    volts_fine:    dict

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
# Kit cell: subckt ports and shipped pg_pins
# ----------------------------------------------------------------------------

@dataclass
class KitCell:
    ports:    list
    reached:  set
    pg_types: dict


def subckt_scan(text, where):
    """(ports, ports on a device terminal) of one kit subckt; a line it cannot read stops the check."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    if len(lines) < 2 or lines[0].split()[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise VerifyError(f"{where}: no .subckt block closed by .ends")
    ports = lines[0].split()[2:]
    terminals = set()
    for line in lines[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) != 6 or words[0][0] not in "Xx" or not words[5].startswith("sky130_fd_pr__"):
            raise VerifyError(f"{where}: cannot read {line.strip()!r} as X drain gate source bulk model")
        terminals.update(words[1:5])
    return ports, terminals & set(ports)


def shipped_pg_types(path, name):
    """{pg_pin: pg_type} of a cell in the kit's shipped Liberty; no value is taken from there."""
    where = f"{path}: cell {name}"
    groups = shipped.cell_groups(path, [name])
    if name not in groups:
        raise VerifyError(f"{where}: not in the shipped Liberty")
    kinds = shipped.pg_types(groups[name], where)
    for pin, kind in kinds.items():
        if kind not in POWER_TYPES + GROUND_TYPES:
            raise VerifyError(f"{where} pg_pin {pin}: unknown pg_type {kind!r}")
    if not kinds:
        raise VerifyError(f"{where}: no pg_pin in the shipped Liberty")
    return kinds


@functools.cache
def read_kit_cell(name, corner_name):
    library = kit.library_of(name)
    ports, reached = subckt_scan(kit.subckt_text(library, name), f"{kit.netlist_path(library)}: .subckt {name}")
    return KitCell(ports, reached, shipped_pg_types(kit.liberty_path(library, corner_name), name))


# ----------------------------------------------------------------------------
# Cell plan from the Liberty
# ----------------------------------------------------------------------------

@dataclass
class Group:
    when:   str
    vector: tuple
    pg_pin: str
    watts:  float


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

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def assignment(self, vector):
        return dict(zip(self.inputs, vector))

    def when(self, vector):
        return logic.product_term(self.assignment(vector))

    def label(self, vector):
        return "-".join(f"{pin}{value}" for pin, value in zip(self.inputs, vector)) or "always"

    @property
    def required(self):
        return [pin for pin, kind in sorted(self.types.items()) if kind in POWER_TYPES and pin not in self.unconnected]

    @property
    def channel_pins(self):
        return [pin for pin, kind in sorted(self.types.items()) if kind in CHANNEL_TYPES]

    @property
    def powered(self):
        return {pin: self.rails[pin] for pin in self.required}

    def output_rails(self, vector):
        """{output: rail volts} that the Liberty functions give for one input vector."""
        values = self.assignment(vector)
        return {output: self.targets[output][evaluate(self.functions[output], values)] for output in self.outputs}


def related_rails(cell, pin, rails, where):
    power, ground = cell["pins"][pin]["related_power_pin"], cell["pins"][pin]["related_ground_pin"]
    for rail in (power, ground):
        if rail not in rails:
            raise VerifyError(f"{where} pin {pin}: related pin {rail} is no pg_pin of the cell")
    return rails[ground], rails[power]


def plan_cell(name, cell, voltage_map, corner, kit_cell, where):
    """Everything the runs and the comparison need from one parsed Liberty cell."""
    label = f"{where}: cell {name}"
    if cell["latch"] is not None:
        raise VerifyError(f"{label}: holds a latch group, and no stored-state leakage deck is built")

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

    levels = {pin: related_rails(cell, pin, rails, label) for pin in inputs}
    targets = {pin: related_rails(cell, pin, rails, label) for pin in outputs}
    functions = {}
    for pin in outputs:
        text = cell["pins"][pin]["function"]
        if not text:
            raise VerifyError(f"{label} pin {pin}: output has no function")
        functions[pin] = parse_function(text, inputs, f"{label} pin {pin}")

    # leakage groups
    groups = []
    for when, pg_pin, watts in cell["leakage"]:
        try:
            values = logic.assignment(when, inputs)
        except logic.LogicError as error:
            raise VerifyError(f"{label} leakage_power on {pg_pin}: {error}") from None
        groups.append(Group(when, tuple(values[pin] for pin in inputs), pg_pin, watts))

    unconnected = sorted(pin for pin in rails if pin not in kit_cell.reached)
    return CellPlan(name, corner, inputs, outputs, ports, functions, levels, targets, rails, types, unconnected,
                    groups)


def group_failures(plan):
    """Missing, doubled and misplaced groups: every state needs one group on every powered pg_pin."""
    failures = []
    corner = plan.corner.name
    counts = collections.Counter((group.vector, group.pg_pin) for group in plan.groups)
    for (vector, pin), count in sorted(counts.items()):
        when = plan.when(vector)
        if pin not in plan.types:
            failures.append(Failure(plan.name, corner, when, pin, "group names no pg_pin of the cell"))
        elif plan.types[pin] not in POWER_TYPES:
            failures.append(Failure(plan.name, corner, when, pin, f"group on a pg_pin of pg_type {plan.types[pin]}"))
        elif pin in plan.unconnected:
            failures.append(Failure(plan.name, corner, when, pin, "group on a pg_pin that reaches no device"))
        if count > 1:
            failures.append(Failure(plan.name, corner, when, pin, f"{count} groups for one state"))

    covered = {vector for vector, _ in counts}
    for vector in plan.vectors():
        when = plan.when(vector)
        if vector not in covered:
            failures.append(Failure(plan.name, corner, when, None, "state missing: no leakage_power group on any pg_pin"))
            continue
        for pin in plan.required:
            if (vector, pin) not in counts:
                failures.append(Failure(plan.name, corner, when, pin, "no leakage_power group"))
    return failures


def compare(plan, figures):
    """Comparisons and failures of one cell at one corner; figures is {vector: Fresh}."""
    comparisons, failures = [], []
    corner = plan.corner.name
    for vector in plan.vectors():
        reasons = lost_reasons(figures[vector], plan.output_rails(vector), plan.channel_pins, plan.powered,
                               plan.corner.vdd)
        if reasons:
            failures.append(Failure(plan.name, corner, plan.when(vector), None, "state lost: " + "; ".join(reasons)))

    for group in plan.groups:
        if plan.types.get(group.pg_pin) not in POWER_TYPES:
            continue
        fresh = figures[group.vector]
        comparison = Comparison(plan.name, corner, group.when, group.pg_pin, group.watts / plan.rails[group.pg_pin],
                                fresh.currents_fine[group.pg_pin], fresh.currents[group.pg_pin],
                                fresh.extrapolated(group.pg_pin))
        comparisons.append(comparison)
        if not comparison.passed:
            failures.append(Failure(plan.name, corner, group.when, group.pg_pin, comparison.text()))
    return comparisons, failures


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def source(pin):
    return f"v{spice.node(pin)}"


def deck(plan, vector):
    values = plan.assignment(vector)
    sources = [f"{source(pin)} {spice.node(pin)} 0 {volts:.10g}" for pin, volts in plan.rails.items()]
    sources += [f"{source(pin)} {spice.node(pin)} 0 {plan.levels[pin][values[pin]]:.10g}" for pin in plan.inputs]
    prints = [f"print i({source(pin)})" for pin in [*plan.rails, *plan.inputs]]
    prints += [f"print v({spice.node(pin)})" for pin in plan.outputs]
    return spice.template(
        DECK,
        cell=plan.name,
        corner=plan.corner.name,
        state=plan.when(vector) or "always",
        temperature=f"{plan.corner.temperature:g}",
        gmin_coarse=f"{GMIN_COARSE:g}",
        gmin_fine=f"{GMIN_FINE:g}",
        models=kit.model_lines(plan.corner.section),
        cell_text=kit.subckt_text(kit.library_of(plan.name), plan.name),
        instance=f"xcell {' '.join(spice.node(port) for port in plan.ports)} {plan.name}",
        sources="\n".join(sources),
        prints="\n".join(prints),
    )


def read_fresh(blocks, plan, where):
    figures = {}
    for label in ("coarse", "fine"):
        currents = {pin: -spice.need(blocks, label, f"i({source(pin)})", where) for pin in [*plan.rails, *plan.inputs]}
        volts = {pin: spice.need(blocks, label, f"v({spice.node(pin)})", where) for pin in plan.outputs}
        figures[label] = (currents, volts)
    return Fresh(figures["coarse"][0], figures["fine"][0], figures["coarse"][1], figures["fine"][1])


def cell_folder(build, plan):
    return Path(build) / "runs" / "verify_leakage" / plan.corner.name / plan.name


def measure(plan, vector, build):
    folder = cell_folder(build, plan) / plan.label(vector)
    blocks = spice.run(deck(plan, vector), folder, STEM)
    return read_fresh(blocks, plan, f"{folder}/{STEM}.log")


def measure_all(plans, build, jobs):
    """{(corner, cell): {vector: Fresh}}, one ngspice run a state, jobs runs at a time."""
    for plan in plans:
        shutil.rmtree(cell_folder(build, plan), ignore_errors=True)
    runs = [(plan, vector) for plan in plans for vector in plan.vectors()]
    figures = {(plan.corner.name, plan.name): {} for plan in plans}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(measure, plan, vector, build): (plan, vector) for plan, vector in runs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                plan, vector = futures[future]
                figures[(plan.corner.name, plan.name)][vector] = future.result()
                print(f"[{LABEL} {done}/{len(runs)}] {plan.corner.name} {plan.name} {plan.when(vector) or 'always'}",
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
        print(f"wrote {report}", file=sys.stderr)
        every_comparison += corner_comparisons
        every_failure += corner_failures

    verdict = "FAIL" if every_failure else "PASS"
    print(f"{LABEL}: {len(every_comparison)} groups at {len(corners)} corner{'s' if len(corners) > 1 else ''}, "
          f"{worst_text(worst(every_comparison))}, {verdict}")
    return 1 if every_failure else 0
