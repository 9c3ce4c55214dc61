# ----------------------------------------------------------------------------
# verify/power.py : OpenSTA leakage per state against the Liberty
# ----------------------------------------------------------------------------

import itertools
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import (IDENTIFIER, VerifyError, check_report_path, clear_reports, largest, report_blocks, run_plan,
               save_report, written_cells)
from . import run_sta as shared_run_sta, sta_tool as shared_sta_tool
from .expression import product_term, when_state


RELATIVE_BOUND = 0.001
COUNTED_TYPE   = "primary_power"
FALLBACK       = "cell_leakage_power"
SCRIPT         = Path(__file__).resolve().parents[2] / "sta" / "leakage_power.tcl"
REPORT_KEYS    = ("name", "internal", "switching", "leakage", "total")


@dataclass
class State:
    when:   str
    vector: dict
    groups: dict = field(default_factory=dict)

    @property
    def total(self):
        return sum(self.groups.values())


@dataclass
class CellPower:
    name:               str
    instance:           str
    inputs:             list
    outputs:            list
    pg_types:           dict
    cell_leakage_power: float | None
    states:             list

    @property
    def counted(self):
        """True when OpenSTA sums the cell's own groups, False on its fallback."""
        return any(self.pg_types[pin] == COUNTED_TYPE for state in self.states for pin in state.groups)

    @property
    def basis(self):
        return COUNTED_TYPE if self.counted else FALLBACK


# ----------------------------------------------------------------------------
# States of the Liberty
# ----------------------------------------------------------------------------

def state_vector(name, when, inputs, outputs, latch):
    """{pin: 0 or 1} of a when; every input once, and on a latch an output at most once."""
    vector = when_state(when, inputs, outputs, name)
    named = [pin for pin in outputs if pin in vector]
    if named and not latch:
        raise VerifyError(f"{name}: when {when!r} names output {', '.join(named)}, and the cell holds no latch group")
    return vector


def check_states(name, inputs, outputs, states):
    """Stop on an input vector, or a stored value of one, that no state or two states hold."""
    for key in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, key))
        matching = [state for state in states if all(state.vector[pin] == vector[pin] for pin in inputs)]
        if not matching:
            raise VerifyError(f"{name}: no leakage_power group for state {product_term(vector) or 'always'}")
        named = [pin for pin in outputs if any(pin in state.vector for state in matching)]
        for values in itertools.product((0, 1), repeat=len(named)):
            full = {**vector, **dict(zip(named, values))}
            holding = [state for state in matching
                       if all(state.vector[pin] == full[pin] for pin in named if pin in state.vector)]
            if not holding:
                raise VerifyError(f"{name}: no leakage_power group for state {product_term(full)}")
            if len(holding) > 1:
                raise VerifyError(f"{name}: states {' and '.join(state.when for state in holding)} overlap")


def cell_power(name, cell, instance):
    """Leakage states of a parsed Liberty cell, every input vector present.

    A latch's held states also name the stored value through the output, once
    for each value.
    """
    pg_types = {pin: entry["pg_type"] for pin, entry in cell["pg_pins"].items()}
    inputs = [pin for pin, entry in cell["pins"].items() if entry["direction"] == "input"]
    outputs = [pin for pin, entry in cell["pins"].items() if entry["direction"] == "output"]
    inouts = [pin for pin, entry in cell["pins"].items() if entry["direction"] == "inout"]
    latch = cell["latch"] is not None
    if inouts:
        raise VerifyError(f"{name}: inout pin {', '.join(inouts)} has no case value in this check")
    for word in [name] + inputs + outputs:
        if not IDENTIFIER.fullmatch(word):
            raise VerifyError(f"{name}: {word!r} is no plain Verilog name")

    # groups by state
    states = {}
    for when, pg_pin, watts in cell["leakage"]:
        if pg_pin not in pg_types:
            raise VerifyError(f"{name}: leakage_power when {when!r} names {pg_pin}, which is no pg_pin of the cell")
        vector = state_vector(name, when, inputs, outputs, latch)
        key = tuple(vector.get(pin, -1) for pin in inputs + outputs)
        state = states.setdefault(key, State(when, vector))
        if pg_pin in state.groups:
            raise VerifyError(f"{name}: two leakage_power groups for {pg_pin} in state {state.when or 'always'}")
        state.groups[pg_pin] = watts

    # every input vector and stored value
    check_states(name, inputs, outputs, states.values())
    return CellPower(name, instance, inputs, outputs, pg_types, cell["cell_leakage_power"],
                     [states[key] for key in sorted(states)])


def expected(cell, state):
    """OpenSTA's figure for a state: its primary_power groups, or the flat cell_leakage_power."""
    if cell.counted:
        return sum(watts for pin, watts in state.groups.items() if cell.pg_types[pin] == COUNTED_TYPE)
    if cell.cell_leakage_power is None:
        raise VerifyError(f"{cell.name}: no primary_power group and no cell_leakage_power, so OpenSTA has no figure")
    return cell.cell_leakage_power


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def relative_error(figure, reference):
    if reference == 0:
        return 0.0 if figure == 0 else math.inf
    return (figure - reference) / reference


def within(figure, reference):
    return abs(relative_error(figure, reference)) <= RELATIVE_BOUND


def share(part, total):
    return part / total if total else None


def state_record(cell, state, figure):
    reference = expected(cell, state)
    error = relative_error(figure, reference)
    offset = figure - state.total
    dropped = {pin: watts for pin, watts in state.groups.items() if cell.pg_types[pin] != COUNTED_TYPE}
    return {
        "when":      state.when,
        "cases":     {case_pin(cell, pin): value for pin, value in state.vector.items()},
        "groups":    dict(sorted(state.groups.items())),
        "total":     state.total,
        "liberty":   reference,
        "opensta":   figure,
        "error":     error if math.isfinite(error) else None,
        "pass":      within(figure, reference),
        "dropped":   dict(sorted(dropped.items())),
        "offset":    offset,
        "share":     share(offset, state.total),
    }


def dropped_summary(cell, records):
    """Largest part OpenSTA leaves out per pg_pin, in watts and as a share of the state total."""
    summary = {}
    pins = sorted({pin for record in records for pin in record["dropped"]})
    for pin in pins:
        holding = [record for record in records if pin in record["dropped"]]
        by_watts = largest(holding, lambda record: record["dropped"][pin])
        by_share = largest(holding, lambda record: share(record["dropped"][pin], record["total"]))
        summary[pin] = {
            "pg_type":     cell.pg_types[pin],
            "watts":       by_watts["dropped"][pin],
            "watts_state": by_watts["when"],
            "share":       None if by_share is None else share(by_share["dropped"][pin], by_share["total"]),
            "share_state": None if by_share is None else by_share["when"],
        }
    return summary


def offset_summary(records):
    """Largest distance of OpenSTA's figure from the state total, by size."""
    by_watts = largest(records, lambda record: abs(record["offset"]))
    by_share = largest(records, lambda record: None if record["share"] is None else abs(record["share"]))
    return {
        "watts":       by_watts["offset"],
        "watts_state": by_watts["when"],
        "share":       None if by_share is None else by_share["share"],
        "share_state": None if by_share is None else by_share["when"],
    }


def error_size(error):
    """Size of a relative error for picking the worst; a state with no figure to compare is the worst."""
    return math.inf if error is None else abs(error)


def worst_cell(reports):
    """(corner, cell, summary) of the largest worst error over every report."""
    rows = [(report["corner"], name, summary) for report in reports for name, summary in report["cells"].items()]
    return largest(rows, lambda row: error_size(row[2]["worst_error"]))


def assess(cell, figures):
    """Per-state record and summary of one cell; figures holds OpenSTA's figure by state index."""
    records = []
    for index, state in enumerate(cell.states):
        if index not in figures:
            raise VerifyError(f"{cell.name}: OpenSTA gave no figure for state {state.when or 'always'}")
        records.append(state_record(cell, state, figures[index]))

    worst = largest(records, lambda record: error_size(record["error"]))
    return {
        "instance":           cell.instance,
        "basis":              cell.basis,
        "cell_leakage_power": cell.cell_leakage_power,
        "pg_types":           dict(sorted(cell.pg_types.items())),
        "worst_error":        worst["error"],
        "worst_state":        worst["when"],
        "pass":               all(record["pass"] for record in records),
        "dropped":            dropped_summary(cell, records),
        "offset":             offset_summary(records),
        "states":             records,
    }


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def watts(value):
    return f"{value:.4e} W"


def percent(value, signed=False):
    if value is None:
        return "n/a"
    return f"{value * 100:+.2f}%" if signed else f"{value * 100:.2f}%"


def error_text(value):
    return "infinite" if value is None else f"{value * 100:+.3g}%"


def offset_text(summary):
    offset = summary["offset"]
    return (f"{watts(offset['watts'])} ({offset['watts_state'] or 'always'}), "
            f"{percent(offset['share'], signed=True)} of a state total ({offset['share_state'] or 'always'})")


def dropped_text(summary):
    parts = []
    for pin, entry in summary["dropped"].items():
        parts.append(f"{entry['pg_type']} {pin} up to {watts(entry['watts'])} ({entry['watts_state'] or 'always'}), "
                     f"up to {percent(entry['share'])} of a state total ({entry['share_state'] or 'always'})")
    return "; ".join(parts)


def miss_reason(summary):
    """Reason of a dropped-part miss, or None when OpenSTA leaves nothing out."""
    if not any(entry["watts"] != 0 for entry in summary["dropped"].values()):
        return None
    if summary["basis"] == COUNTED_TYPE:
        return f"OpenSTA counts primary_power only and leaves out {dropped_text(summary)}"
    return (f"no primary_power group, so OpenSTA reports the flat cell_leakage_power "
            f"{watts(summary['cell_leakage_power'])} in every state and leaves out {dropped_text(summary)}; "
            f"the flat figure is off a state total by up to {offset_text(summary)}")


def cell_line(corner, name, summary):
    words = [corner, name, summary["basis"], f"{len(summary['states'])} states",
             f"worst error {error_text(summary['worst_error'])} ({summary['worst_state'] or 'always'})"]
    if summary["dropped"]:
        words.append(f"dropped {dropped_text(summary)}")
    if summary["basis"] == FALLBACK:
        words.append(f"flat figure off a state total by up to {offset_text(summary)}")
    words.append("PASS" if summary["pass"] else "FAIL")
    return "  ".join(words)


def mismatch_lines(corner, name, summary):
    lines = []
    for record in summary["states"]:
        if not record["pass"]:
            lines.append(f"miss {corner} {name} state {record['when'] or 'always'}: OpenSTA {watts(record['opensta'])}, "
                         f"Liberty {watts(record['liberty'])} ({summary['basis']}), error {error_text(record['error'])}, "
                         f"bound {RELATIVE_BOUND:.1%}")
    return lines


# ----------------------------------------------------------------------------
# OpenSTA inputs
# ----------------------------------------------------------------------------

def port(cell, pin):
    return f"{cell.instance}_{pin}"


# OpenSTA 3.1.0 takes a state's group alone only where its when is 1 on the
# propagated case values, and a latch output (function IQ) is unknown to it.
# The stored value is therefore set on the instance's own Q pin. A case on the
# output port does not reach it, because values propagate from driver to load.
def case_pin(cell, pin):
    return f"{cell.instance}/{pin}" if pin in cell.outputs else port(cell, pin)


def netlist_text(cells):
    """Verilog top with one instance a cell, each pin on its own port."""
    ports = [port(cell, pin) for cell in cells for pin in cell.inputs + cell.outputs]
    lines = ["// one instance a cell for verify power", f"module top ({', '.join(ports)});"]
    for cell in cells:
        for pin in cell.inputs:
            lines.append(f"  input  {port(cell, pin)};")
        for pin in cell.outputs:
            lines.append(f"  output {port(cell, pin)};")
    for cell in cells:
        connections = ", ".join(f".{pin}({port(cell, pin)})" for pin in cell.inputs + cell.outputs)
        lines.append(f"  {cell.name} {cell.instance} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def rounds(cells):
    """Instances of each round; round k holds the k-th state of every cell that has one."""
    count = max((len(cell.states) for cell in cells), default=0)
    return [[cell for cell in cells if index < len(cell.states)] for index in range(count)]


def states_text(cells):
    lines = []
    for index, members in enumerate(rounds(cells)):
        instances = " ".join(cell.instance for cell in members)
        cases = " ".join(f"{case_pin(cell, pin)} {value}"
                         for cell in members for pin, value in cell.states[index].vector.items())
        lines.append(f"{index} {{{instances}}} {{{cases}}}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

def report_entries(block, index, where):
    text = "\n".join(block)
    try:
        entries = json.loads(text)
    except ValueError as error:
        raise VerifyError(f"{where}: round {index}: report cannot be read ({error}): {text[:200]!r}") from None
    if not isinstance(entries, list):
        raise VerifyError(f"{where}: round {index}: report is no list of instances")

    figures = {}
    for entry in entries:
        if not isinstance(entry, dict) or sorted(entry) != sorted(REPORT_KEYS):
            raise VerifyError(f"{where}: round {index}: report entry {entry!r} does not hold exactly {', '.join(REPORT_KEYS)}")
        name = entry["name"]
        if not isinstance(name, str):
            raise VerifyError(f"{where}: round {index}: instance name {name!r} is no string")
        for key in REPORT_KEYS[1:]:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VerifyError(f"{where}: round {index}: {name} {key} {value!r} is no finite number")
        if name in figures:
            raise VerifyError(f"{where}: round {index}: {name} is reported twice")
        figures[name] = float(entry["leakage"])
    return figures


def parse_report(text, expected_rounds, where="OpenSTA"):
    """{(instance, round): leakage W} from the script's output; any other line stops the check."""
    blocks, ended = report_blocks(text, "round", where)
    labels = [label for label, _ in blocks]
    if ended != len(blocks) or labels != [str(index) for index in range(len(blocks))]:
        raise VerifyError(f"{where}: rounds {labels} do not match the end count {ended}")
    blocks = [(int(label), lines) for label, lines in blocks]
    if len(blocks) != len(expected_rounds):
        raise VerifyError(f"{where}: {len(blocks)} rounds reported, {len(expected_rounds)} run")

    figures = {}
    for (index, block), instances in zip(blocks, expected_rounds):
        found = report_entries(block, index, where)
        missing = [name for name in instances if name not in found]
        if missing:
            raise VerifyError(f"{where}: round {index}: no report line for {', '.join(missing)}")
        extra = sorted(set(found) - set(instances))
        if extra:
            raise VerifyError(f"{where}: round {index}: unexpected report line for {', '.join(extra)}")
        for name in instances:
            figures[(name, index)] = found[name]
    return figures


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def sta_tool():
    return shared_sta_tool(SCRIPT)


def run_sta(tool, folder, library, netlist, states):
    return shared_run_sta(tool, SCRIPT, folder, {"ARC_LEDGER_LIBERTY": str(Path(library).resolve()),
                                                 "ARC_LEDGER_NETLIST": str(Path(netlist).resolve()),
                                                 "ARC_LEDGER_STATES":  str(Path(states).resolve())})


def check_corner(tool, names, corner, build):
    """Run OpenSTA over every chosen cell at a corner and write its report."""
    path, library, chosen = written_cells(build, corner, names)
    cells = [cell_power(name, library["cells"][name], f"cell{index}") for index, name in enumerate(chosen)]

    # inputs
    folder = Path(build) / "runs" / "verify_power" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "top.v"
    states = folder / "states.txt"
    netlist.write_text(netlist_text(cells))
    states.write_text(states_text(cells))
    expected_rounds = [[cell.instance for cell in members] for members in rounds(cells)]

    # OpenSTA
    started = time.time()
    print(f"verify power: {corner.name}: OpenSTA on {len(cells)} cells in {len(expected_rounds)} rounds",
          file=sys.stderr)
    text = run_sta(tool, folder, path, netlist, states)
    figures = parse_report(text, expected_rounds, f"OpenSTA at {corner.name}")
    print(f"verify power: {corner.name}: done in {time.time() - started:.1f} s", file=sys.stderr)

    summaries = {}
    for cell in cells:
        summaries[cell.name] = assess(cell, {index: figures[(cell.instance, index)]
                                             for index in range(len(cell.states))
                                             if (cell.instance, index) in figures})
    return write_report(build, corner, path, summaries)


def report_path(build, corner):
    return check_report_path(build, "power", corner)


def write_report(build, corner, path, summaries):
    misses, failures = [], []
    for name, summary in summaries.items():
        reason = miss_reason(summary)
        if reason:
            misses.append({"key": f"power:dropped:{name}/{corner.name}", "reason": reason})
        failures += [{"cell": name, "when": record["when"], "opensta": record["opensta"],
                      "liberty": record["liberty"], "error": record["error"]}
                     for record in summary["states"] if not record["pass"]]
    report = {
        "check":          "power",
        "corner":         corner.name,
        "temperature":    corner.temperature,
        "vdd":            corner.vdd,
        "liberty":        str(path),
        "relative_bound": RELATIVE_BOUND,
        "status":         "FAIL" if failures else "PASS",
        "cells":          summaries,
        "failures":       failures,
        "misses":         misses,
    }
    save_report(report_path(build, corner), report)
    return report


def main(cells, corners, build, jobs):
    corners, jobs = run_plan(corners, jobs)
    clear_reports(build, "power", corners)
    tool = sta_tool()
    build = Path(build)

    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as pool:
        futures = [pool.submit(check_corner, tool, cells, corner, build) for corner in corners]
        reports = [future.result() for future in futures]

    # lines a cell and corner
    failed, states = False, 0
    for report in reports:
        for name, summary in report["cells"].items():
            for line in mismatch_lines(report["corner"], name, summary):
                print(line)
            print(cell_line(report["corner"], name, summary))
            failed |= not summary["pass"]
            states += len(summary["states"])

    corner, name, summary = worst_cell(reports)
    drops = sum(len(report["misses"]) for report in reports)
    cell_count = len({name for report in reports for name in report["cells"]})
    print(f"verify power: {cell_count} cells at {len(reports)} corners, {states} states, worst error "
          f"{error_text(summary['worst_error'])} ({name} {corner} {summary['worst_state'] or 'always'}), "
          f"{drops} dropped parts written to {build / 'report'}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
