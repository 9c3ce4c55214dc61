# ----------------------------------------------------------------------------
# verify/function.py : functions and cell attributes against the shipped Liberty
# ----------------------------------------------------------------------------

import itertools
import sys
from dataclasses import dataclass, field

from .. import kit
from ..liberty import group_name, single, text_of
from ..liberty.reader import optional_flag, optional_text, read_latch
from . import VerifyError, check_report_path, clear_reports, run_plan, save_report, shipped, written_cells
from .expression import evaluate, parse_function


LABEL      = "verify function"
CELL_FLAGS = ("is_isolation_cell", "always_on")
PIN_FLAGS  = ("isolation_cell_enable_pin", "isolation_cell_data_pin")
LATCH_KEYS = ("enable", "data_in")
SIDES      = ("written", "shipped")


# ----------------------------------------------------------------------------
# Shipped cell
# ----------------------------------------------------------------------------

def shipped_cell(group, where):
    """The compared parts of a shipped cell group, in the shape the written library's reader gives."""
    cell = {name: optional_flag(group, name, where) for name in CELL_FLAGS}
    cell["pg_pins"] = {pin: {"pg_type": kind} for pin, kind in shipped.pg_types(group, where).items()}

    # A clear or preset of a shipped latch would pass unseen, because the
    # written library's reader keeps enable and data_in only.
    cell["latch"] = read_latch(group, where)
    for latch in group.get_groups("latch"):
        others = sorted({attribute.name for attribute in latch.attributes} - set(LATCH_KEYS))
        if others:
            raise VerifyError(f"{where} latch: {', '.join(others)} cannot be compared, only enable and data_in")

    cell["pins"] = {}
    for pin in group.get_groups("pin"):
        name = group_name(pin, where)
        label = f"{where} pin {name}"
        if name in cell["pins"]:
            raise VerifyError(f"{label}: given twice")
        cell["pins"][name] = {"direction": text_of(single(pin, "direction", label), f"{label} direction"),
                              "function":  optional_text(pin, "function", label)}
        for flag in PIN_FLAGS:
            cell["pins"][name][flag] = optional_flag(pin, flag, label)
    return cell


# ----------------------------------------------------------------------------
# Truth tables
# ----------------------------------------------------------------------------

def counted(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def word(value):
    return "true" if value else "false"


def latch_text(latch):
    if latch is None:
        return "none"
    return "(" + ", ".join(name for name in latch["names"] if name) + ")"


def latch_parts(latch):
    return {"names": latch_text(latch), **{key: repr(latch[key]) for key in LATCH_KEYS}}


def uncompared_latch(latches):
    """Differences of latch groups that cannot be compared by truth table, because the signal pins differ."""
    if latches["written"] is None and latches["shipped"] is None:
        return []
    if latches["written"] is None or latches["shipped"] is None:
        return [f"latch: written {latch_text(latches['written'])}, shipped {latch_text(latches['shipped'])}"]
    parts = {side: latch_parts(latches[side]) for side in SIDES}
    differing = [f"{key} written {parts['written'][key]}, shipped {parts['shipped'][key]}"
                 for key in parts["written"] if parts["written"][key] != parts["shipped"][key]]
    if not differing:
        differing = [f"enable {parts['written']['enable']} and data_in {parts['written']['data_in']} on both sides"]
    return [f"latch not compared, because the signal pins differ: {'; '.join(differing)}"]


def vectors(inputs, stored):
    """Every input vector; with stored, each once for both values of the latch state, given last."""
    return list(itertools.product((0, 1), repeat=len(inputs) + (1 if stored else 0)))


def table(tree, inputs, latch, every):
    """Values of a parsed function over the vectors; a latch's inverse variable takes the other value."""
    values = []
    for vector in every:
        assignment = dict(zip(inputs, vector))
        if latch is not None:
            state, inverse = latch["names"]
            assignment[state] = vector[-1]
            if inverse:
                assignment[inverse] = 1 - vector[-1]
        values.append(evaluate(tree, assignment))
    return values


def vector_text(vector, names):
    return " ".join(f"{name}={value}" for name, value in zip(names, vector))


@dataclass
class Compared:
    texts:     dict
    vectors:   int = 0
    differing: int | None = None

    def record(self):
        return {"written": self.texts["written"], "shipped": self.texts["shipped"], "vectors": self.vectors,
                "differing": self.differing}


def compare_tables(label, texts, inputs, latches, places):
    """(Compared, differences) of one function given on both sides.

    latches and places are by side: the side's latch or None, and where the text
    stands for an error message.
    """
    compared = Compared(texts)
    stored = any(latch is not None for latch in latches.values())
    every = vectors(inputs, stored)
    names = list(inputs)
    if stored:
        names.append(next(latch["names"][0] for latch in latches.values() if latch is not None))

    # each side over its own latch variables
    tables, differences = {}, []
    for side in SIDES:
        latch = latches[side]
        variables = list(inputs) + ([name for name in latch["names"] if name] if latch else [])
        try:
            tree = parse_function(texts[side], variables, places[side])
        except VerifyError as error:
            differences.append(f"{label} cannot be parsed: {error}")
            continue
        tables[side] = table(tree, inputs, latch, every)
    if differences:
        return compared, differences

    compared.vectors = len(every)
    wrong = [index for index in range(len(every)) if tables["written"][index] != tables["shipped"][index]]
    compared.differing = len(wrong)
    if wrong:
        first = wrong[0]
        differences.append(f"{label}: written {texts['written']!r} gives {tables['written'][first]} and shipped "
                           f"{texts['shipped']!r} gives {tables['shipped'][first]} at "
                           f"{vector_text(every[first], names)} ({len(wrong)} of {len(every)} vectors differ)")
    return compared, differences


# ----------------------------------------------------------------------------
# Cell comparison
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    cell:        str
    corner:      str
    shipped:     str | None = None
    pins:        int = 0
    pg_pins:     int = 0
    latches:     dict = field(default_factory=dict)
    latch:       dict = field(default_factory=dict)
    functions:   dict = field(default_factory=dict)
    differences: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.differences

    @property
    def evaluated(self):
        """Functions compared over their vectors; one that could not be parsed is not."""
        return [compared for compared in self.functions.values() if compared.differing is not None]

    @property
    def vectors(self):
        return sum(compared.vectors for compared in self.evaluated)

    def lines(self):
        return [f"FAIL {self.corner} {self.cell}: {difference}" for difference in self.differences]

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        if self.shipped is None:
            return f"{self.corner} {self.cell}: not compared, {verdict}"
        if self.latch:
            latch = "latch enable and data_in compared"
        elif any(latch is not None for latch in self.latches.values()):
            latch = "latch not compared"
        else:
            latch = "no latch"
        return (f"{self.corner} {self.cell}: {counted(len(self.evaluated), 'function')} over {self.vectors} "
                f"vectors, {latch}, {self.pins} pins, {self.pg_pins} pg_pins, {verdict}")

    def record(self):
        return {"shipped":     self.shipped,
                "pass":        self.passed,
                "pins":        self.pins,
                "pg_pins":     self.pg_pins,
                "latch":       {**{side: latch_text(latch) for side, latch in self.latches.items()},
                                **{key: compared.record() for key, compared in self.latch.items()}},
                "functions":   {pin: compared.record() for pin, compared in self.functions.items()},
                "differences": self.differences}


def compare_text(outcome, label, written, kit_cell):
    if written != kit_cell:
        outcome.differences.append(f"{label}: written {written}, shipped {kit_cell}")


def compare_flag(outcome, label, written, kit_cell):
    compare_text(outcome, label, word(written), word(kit_cell))


def one_side(sides, name):
    """The side that alone holds a name, or None when both hold it."""
    present = [side for side in SIDES if name in sides[side]]
    return present[0] if len(present) == 1 else None


def compare_pg_pins(outcome, written, kit_cell):
    sides = {"written": written["pg_pins"], "shipped": kit_cell["pg_pins"]}
    names = sorted(set(sides["written"]) | set(sides["shipped"]))
    outcome.pg_pins = len(names)
    for pin in names:
        side = one_side(sides, pin)
        if side:
            outcome.differences.append(f"pg_pin {pin}: in the {side} cell only")
        else:
            compare_text(outcome, f"pg_pin {pin} pg_type", sides["written"][pin]["pg_type"],
                         sides["shipped"][pin]["pg_type"])


def compare_pins(outcome, written, kit_cell):
    """True when both cells hold the same signal pins with the same directions."""
    sides = {"written": written["pins"], "shipped": kit_cell["pins"]}
    names = sorted(set(sides["written"]) | set(sides["shipped"]))
    outcome.pins = len(names)
    before = len(outcome.differences)
    for pin in names:
        side = one_side(sides, pin)
        if side:
            outcome.differences.append(f"pin {pin}: in the {side} cell only")
            continue
        compare_text(outcome, f"pin {pin} direction", sides["written"][pin]["direction"],
                     sides["shipped"][pin]["direction"])
    same = len(outcome.differences) == before

    for pin in names:
        if not one_side(sides, pin):
            for flag in PIN_FLAGS:
                compare_flag(outcome, f"pin {pin} {flag}", sides["written"][pin][flag], sides["shipped"][pin][flag])
    return same


def compare_cell(name, corner, written, kit_cell, places):
    """Outcome of one written cell against its shipped cell; places is {side: where the cell stands}."""
    outcome = Outcome(name, corner)
    for flag in CELL_FLAGS:
        compare_flag(outcome, flag, written[flag], kit_cell[flag])
    compare_pg_pins(outcome, written, kit_cell)
    cells = dict(zip(SIDES, (written, kit_cell)))
    outcome.latches = {side: cells[side]["latch"] for side in SIDES}
    if not compare_pins(outcome, written, kit_cell):
        outcome.differences.append("functions not compared, because the signal pins differ")
        outcome.differences += uncompared_latch(outcome.latches)
        return outcome

    inputs = [pin for pin, data in written["pins"].items() if data["direction"] == "input"]
    outputs = [pin for pin, data in written["pins"].items() if data["direction"] == "output"]
    for side, latch in outcome.latches.items():
        for variable in latch["names"] if latch else ():
            if variable in written["pins"]:
                outcome.differences.append(f"latch variable {variable} of the {side} cell is also a pin name")

    # latch group
    if (outcome.latches["written"] is None) != (outcome.latches["shipped"] is None):
        outcome.differences.append(f"latch: written {latch_text(outcome.latches['written'])}, "
                                   f"shipped {latch_text(outcome.latches['shipped'])}")
    elif outcome.latches["written"] is not None:
        for key in LATCH_KEYS:
            texts = {side: outcome.latches[side][key] for side in SIDES}
            places_of = {side: f"{places[side]} latch {key}" for side in SIDES}
            compared, differences = compare_tables(f"latch {key}", texts, inputs, dict.fromkeys(SIDES), places_of)
            outcome.latch[key] = compared
            outcome.differences += differences

    # output functions
    if not outputs:
        outcome.differences.append("no output pin, so no function is compared")
    for pin in outputs:
        texts = {side: cells[side]["pins"][pin]["function"] for side in SIDES}
        missing = [side for side in SIDES if not texts[side]]
        if missing:
            outcome.differences.append(f"pin {pin} function: none in the {' and '.join(missing)} cell")
            continue
        places_of = {side: f"{places[side]} pin {pin}" for side in SIDES}
        compared, differences = compare_tables(f"pin {pin} function", texts, inputs, outcome.latches, places_of)
        outcome.functions[pin] = compared
        outcome.differences += differences
    return outcome


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def shipped_groups(names, corner):
    """({cell: (shipped path, parsed group)}, {cell: reason it has none}); each shipped file is read once."""
    by_library, absent = {}, {}
    for name in names:
        try:
            by_library.setdefault(kit.library_of(name), []).append(name)
        except kit.KitError:
            absent[name] = "belongs to no kit library, so no shipped Liberty holds it"

    found = {}
    for library, members in by_library.items():
        path = kit.liberty_path(library, corner.name)
        groups = shipped.cell_groups(path, members)
        for name in members:
            if name in groups:
                found[name] = (path, groups[name])
            else:
                absent[name] = f"not in the shipped Liberty {path}"
    return found, absent


def check_corner(corner, build, cells):
    """Outcomes of every chosen cell at one corner and the path of the written Liberty."""
    path, library, every = written_cells(build, corner, None)
    chosen = list(dict.fromkeys(cells)) if cells else every
    present = [name for name in chosen if name in library["cells"]]
    found, absent = shipped_groups(present, corner)

    outcomes = []
    for name in chosen:
        outcome = Outcome(name, corner.name)
        if name not in library["cells"]:
            outcome.differences.append(f"not in the written library {path}")
        elif name in absent:
            outcome.differences.append(absent[name])
        else:
            kit_path, group = found[name]
            places = {"written": f"{path}: cell {name}", "shipped": f"{kit_path}: cell {name}"}
            kit_cell = shipped_cell(group, places["shipped"])
            outcome = compare_cell(name, corner.name, library["cells"][name], kit_cell, places)
            outcome.shipped = str(kit_path)
        outcomes.append(outcome)
    return path, outcomes


def report_path(build, corner):
    return check_report_path(build, "function", corner)


def write_report(build, corner, path, outcomes):
    failures = [line for outcome in outcomes for line in outcome.lines()]
    report = {
        "check":    LABEL,
        "corner":   corner.name,
        "library":  str(path),
        "verdict":  "FAIL" if failures else "PASS",
        "cells":    {outcome.cell: outcome.record() for outcome in outcomes},
        "failures": failures,
    }
    target = report_path(build, corner)
    save_report(target, report)
    return target


def main(cells, corners, build, jobs):
    corners, _ = run_plan(corners, jobs)
    clear_reports(build, "function", corners)

    # every corner read before the first line is printed
    checked = [(corner, *check_corner(corner, build, cells)) for corner in corners]

    every = []
    for corner, path, outcomes in checked:
        for outcome in outcomes:
            for line in outcome.lines():
                print(line)
            print(outcome.line())
        report = write_report(build, corner, path, outcomes)
        print(f"wrote {report}", file=sys.stderr)
        every += outcomes

    failed = [outcome for outcome in every if not outcome.passed]
    functions = sum(len(outcome.evaluated) for outcome in every)
    vectors = sum(outcome.vectors for outcome in every)
    names = {outcome.cell for outcome in every}
    print(f"{LABEL}: {counted(len(names), 'cell')} at {counted(len(corners), 'corner')}, "
          f"{counted(functions, 'function')} over {vectors} vectors, {len(failed)} of {len(every)} cell "
          f"comparisons failed, {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
