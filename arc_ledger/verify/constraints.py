# ----------------------------------------------------------------------------
# verify/constraints.py : latch constraint tables between their grid points
# ----------------------------------------------------------------------------

import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, table, timing
from ..liberty.header import read_header
from ..liberty.reader import read_latch
from . import (IDENTIFIER, VerifyError, check_report_path, clear_reports, left_out, run_plan, save_report,
               written_cells)
from . import constraint_deck
from .kit_cell import read_kit_cell, shipped_cell
from .path_constraints import data_arc, output_delay


SHARE       = 0.05          # bound: a share of the written figure
FLOOR       = 2e-12         # bound: its least size, s
DECK_POINTS = 8             # latch instances a deck
KINDS       = {"setup_falling": "setup", "hold_falling": "hold"}
PULSE       = "min_pulse_width"
TABLES      = {"rise_constraint": "rise", "fall_constraint": "fall"}
EDGES       = ("rise", "fall")


# ----------------------------------------------------------------------------
# Slew pairs and bounds
# ----------------------------------------------------------------------------

def bound(value):
    return max(SHARE * abs(value), FLOOR)


def checked_index(index, where):
    index = [float(value) for value in index]
    if len(index) < 2 or index[0] <= 0 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise VerifyError(f"{where}: index {index} is not two or more rising slews above zero")
    return index


def between(index, delay_index):
    """Slews off an axis within its range: the middle of each interval, and each slew of the delay index left off it."""
    found = {(low + high) / 2 for low, high in zip(index, index[1:])}
    found |= {slew for slew in delay_index if index[0] < slew < index[-1]
              and not any(math.isclose(slew, point, rel_tol=1e-9) for point in index)}
    return sorted(found)


def off_grid(index_1, index_2, delay_1, delay_2):
    """[(slew 1, slew 2)]: each slew between the points of one axis with every slew on and between the other's."""
    off_1, off_2 = between(index_1, delay_1), between(index_2, delay_2)
    pairs = {(first, second) for first in off_1 for second in index_2 + off_2}
    pairs |= {(first, second) for first in index_1 for second in off_2}
    return sorted(pairs)


def offsets(case):
    """{'plus': figure, 'minus': figure} at which the criterion must pass and fail.

    A pulse width is never shorter than 0, where the product's search starts.
    """
    plus, minus = case["written"] + case["bound"], case["written"] - case["bound"]
    if case["check"] == "pulse":
        minus = max(minus, 0.0)
    return {"plus": plus, "minus": minus}


def shift_of(check, figure):
    """The deck's shift of a figure: D's 50% point after the close, or the pulse width."""
    return -figure if check == "setup" else figure


# ----------------------------------------------------------------------------
# Tables of a written latch
# ----------------------------------------------------------------------------

def latch_pins(name, corner):
    """(data pin, enable pin, output) of a kit latch: names from the shipped latch group and the kit subckt."""
    path = kit.liberty_path(kit.library_of(name), corner.name)
    group = read_latch(shipped_cell(path, name), f"{path}: cell {name}")
    if group is None:
        raise VerifyError(f"{path}: cell {name} stores but holds no latch group")
    if not IDENTIFIER.fullmatch(group["enable"]) or not IDENTIFIER.fullmatch(group["data_in"]):
        raise VerifyError(f"{path}: cell {name} latch enable {group['enable']!r} and data_in {group['data_in']!r} "
                          f"are not plain pins; the check handles a latch open while its enable is high")
    return group["data_in"], group["enable"]


def expected_keys(corner, name, data, enable):
    """{(timing_type, pin, table name): miss key} of every table that a written latch must hold or list."""
    keys = {}
    for kind in KINDS:
        for table_name in TABLES:
            keys[(kind, data, table_name)] = f"constraint:{corner.name}:{name}:{kind}:{data}:{table_name}"
    keys[(PULSE, enable, "rise_constraint")] = f"constraint:{corner.name}:{name}:{PULSE}:{enable}:rise_constraint"
    return keys


def written_groups(cell, data, enable, where):
    """{(timing_type, pin, table name): table} of the written constraint tables on the data and enable pins."""
    found = {}
    for pin, entry in cell["pins"].items():
        for group in entry.get("constraints", []):
            kind = group["timing_type"]
            if kind not in KINDS and kind != PULSE:
                continue
            if (pin, group["related_pin"]) not in ((data, enable), (enable, enable)):
                raise VerifyError(f"{where}: pin {pin} has a {kind} group related to {group['related_pin']}; the "
                                  f"check reads {data} against {enable} and the pulse width of {enable}")
            if kind == PULSE and (pin != enable or group["fall_constraint"] is not None):
                raise VerifyError(f"{where}: a {PULSE} group on {pin} with a low pulse table; the check reads the "
                                  f"high pulse of {enable}")
            if kind in KINDS and pin != data:
                raise VerifyError(f"{where}: a {kind} group on {pin}, not on the data pin {data}")
            for table_name in TABLES:
                if group[table_name] is None:
                    continue
                key = (kind, pin, table_name)
                if key in found:
                    raise VerifyError(f"{where}: two {kind} {table_name} tables on {pin}")
                found[key] = group[table_name]
    return found


def table_cases(kind, table_name, lookup, arc, enable_index, where):
    """Cases of one setup or hold table at its off-grid slew pairs."""
    edge = TABLES[table_name]
    index_1 = checked_index(lookup.index_1, f"{where} index_1")
    index_2 = checked_index(lookup.index_2, f"{where} index_2")
    cases = []
    for enable_slew, data_slew in off_grid(index_1, index_2, enable_index, arc["cell_rise"].index_1):
        output_edge, delay, load = output_delay(arc, edge, data_slew)
        written = table.bilinear(index_1, index_2, lookup.values, enable_slew, data_slew)
        cases.append({"check": KINDS[kind], "timing_type": kind, "table": table_name, "edge": edge,
                      "output_edge": output_edge, "enable_slew": enable_slew, "data_slew": data_slew,
                      "written": written, "bound": bound(written), "delay": delay, "load": load})
    return cases


def pulse_cases(lookup, arc, enable_index, where):
    """Cases of the high pulse table at each slew between its points, one a D edge."""
    index = checked_index(lookup.index_1, f"{where} index_1")
    data_slew = float(arc["cell_rise"].index_1[0])
    cases = []
    for enable_slew in between(index, enable_index):
        written = table.linear(index, lookup.values, enable_slew)
        for edge in EDGES:
            output_edge, delay, load = output_delay(arc, edge, data_slew)
            cases.append({"check": "pulse", "timing_type": PULSE, "table": "rise_constraint", "edge": edge,
                          "output_edge": output_edge, "enable_slew": enable_slew, "data_slew": data_slew,
                          "written": written, "bound": bound(written), "delay": delay, "load": load})
    return cases


def enable_slews(cell, enable, output, where):
    """The slew index of the written enable-to-output arc."""
    arcs = [arc for arc in cell["pins"][output]["timing"] if arc["related_pin"] == enable]
    if len(arcs) != 1 or arcs[0]["cell_rise"] is None:
        raise VerifyError(f"{where}: {len(arcs)} written arcs {enable}->{output} with a cell_rise table; the check "
                          f"takes the slews of its index from one")
    return [float(value) for value in arcs[0]["cell_rise"].index_1]


def plan_cell(library, name, corner, misses):
    """(cases, tables, absent) of a written latch.

    tables gives each written table's label; absent lists the tables the library lacks,
    each with its miss where the summary holds one.
    """
    kit_of = read_kit_cell(name, corner.name)
    data, enable = latch_pins(name, corner)
    outputs = kit_of.outputs
    cell = library["cells"][name]
    where = f"{name} at {corner.name}"
    found = written_groups(cell, data, enable, where)
    arcs = [(output, data_arc(cell, data, output, where)) for output in outputs if output in cell["pins"]]
    arcs = [(output, arc) for output, arc in arcs if arc is not None]
    keys = expected_keys(corner, name, data, enable)
    absent = [left_out.record(f"{kind} {table_name} of {name} pin {pin} is not in the written library", key, misses)
              for (kind, pin, table_name), key in keys.items() if (kind, pin, table_name) not in found]
    if not found:
        return [], {}, absent, None
    if len(arcs) != 1:
        raise VerifyError(f"{where}: {len(arcs)} written arcs from {data} to an output; the check needs one for d")
    output, arc = arcs[0]
    enable_index = enable_slews(cell, enable, output, where)
    cases, tables = [], {}
    for (kind, pin, table_name), lookup in sorted(found.items()):
        label = f"{kind} {pin} {table_name}"
        tables[label] = {"index_1": [float(value) for value in lookup.index_1],
                         "index_2": None if lookup.index_2 is None else [float(value) for value in lookup.index_2]}
        made = (pulse_cases(lookup, arc, enable_index, f"{where} {label}") if kind == PULSE
                else table_cases(kind, table_name, lookup, arc, enable_index, f"{where} {label}"))
        cases += [{**case, "label": label, "pin": pin} for case in made]
    return cases, tables, absent, (data, enable, output, kit_of)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def deck_points(cases, thresholds):
    """{(case number, offset): constraint_deck.Point} of every case at both offsets, named in a fixed order."""
    points = {}
    for number, case in enumerate(cases):
        for offset, figure in offsets(case).items():
            points[(number, offset)] = constraint_deck.Point(
                f"k{number:04d}{offset[0]}", case, offset, shift_of(case["check"], figure),
                thresholds.ramp(case["enable_slew"]), thresholds.ramp(case["data_slew"]))
    return points


def run_deck(stem, folder, points, name, pins, corner, kit_of, loop, load, thresholds):
    """{point name: verdict} of one deck."""
    deck, _, _ = constraint_deck.cell_deck(f"verify constraints: {name}", name, pins, points, corner, kit_of, loop,
                                           load, thresholds)
    return constraint_deck.judged_run(deck, folder, stem, points, loop, corner.vdd,
                                      f"ngspice {name} {stem} at {corner.name}")


def simulate(cases, pins, name, corner, kit_of, thresholds, folder, jobs):
    """{(case number, offset): verdict} of every case, DECK_POINTS latches a deck over jobs workers."""
    library = kit.library_of(name)
    loop = constraint_deck.storage_loop(kit.subckt_text(library, name), kit_of, pins[2],
                                        f"{kit.netlist_path(library)}: .subckt {name}")
    loads = {case["load"] for case in cases}
    if len(loads) != 1:
        raise VerifyError(f"{name}: cases drive loads {sorted(loads)}; the check drives one")
    load = loads.pop()
    named = deck_points(cases, thresholds)
    # points of one kind and neighbouring slews share a deck, so no deck runs far past its own points
    points = sorted(named.values(), key=lambda point: (point.case["check"], point.case["enable_slew"],
                                                       point.case["data_slew"], point.name))
    chunks = [points[start:start + DECK_POINTS] for start in range(0, len(points), DECK_POINTS)]
    verdicts = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(chunks)))) as pool:
        futures = [pool.submit(run_deck, f"deck{number:03d}", folder, chunk, name, pins, corner, kit_of, loop, load,
                               thresholds) for number, chunk in enumerate(chunks)]
        for future in futures:
            verdicts.update(future.result())
    return {key: verdicts[point.name] for key, point in named.items()}, loop


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def case_record(case, verdicts):
    """A case with its two runs; a setup or hold case holds when plus passes and minus fails."""
    runs = {offset: {"figure": figure, "pass": verdicts[offset]["pass"], "reasons": verdicts[offset]["reasons"]}
            for offset, figure in offsets(case).items()}
    return {**case, "runs": runs, "pass": runs["plus"]["pass"] and not runs["minus"]["pass"]}


def pulse_record(pair):
    """Both D edges of one pulse slew: both pass at w + b and at least one fails at w - b."""
    first, second = pair
    keys = ("label", "pin", "enable_slew", "written", "bound")
    if any(first[key] != second[key] for key in keys) or {first["edge"], second["edge"]} != set(EDGES):
        raise VerifyError(f"pulse width cases {first['label']} at {first['enable_slew']:.4g} s do not pair the two "
                          f"D edges")
    plus = first["runs"]["plus"]["pass"] and second["runs"]["plus"]["pass"]
    minus = first["runs"]["minus"]["pass"] and second["runs"]["minus"]["pass"]
    return {**{key: first[key] for key in keys}, "check": "pulse", "data_slew": first["data_slew"],
            "edges": {case["edge"]: case["runs"] for case in pair}, "pass": plus and not minus}


def records_of(cases, verdicts):
    records = [case_record(case, {offset: verdicts[(number, offset)] for offset in ("plus", "minus")})
               for number, case in enumerate(cases)]
    plain = [record for record in records if record["check"] != "pulse"]
    pulses = [record for record in records if record["check"] == "pulse"]
    pulses.sort(key=lambda record: (record["label"], record["enable_slew"], record["edge"]))
    return plain + [pulse_record(pulses[start:start + 2]) for start in range(0, len(pulses), 2)]


def table_summary(records):
    """{label: {'points', 'outside', 'first_outside'}} of each table."""
    summary = {}
    for record in records:
        entry = summary.setdefault(record["label"], {"points": 0, "outside": 0, "first_outside": None})
        entry["points"] += 1
        if not record["pass"]:
            entry["outside"] += 1
            if entry["first_outside"] is None:
                entry["first_outside"] = point_text(record)
    return summary


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def check_corner(corner, build, cells, jobs):
    """Every written latch table at one corner, read between its grid points in ngspice."""
    path, library, chosen = written_cells(build, corner, cells)
    header = read_header(path)
    thresholds = timing.Thresholds.from_header(header.thresholds)
    misses = left_out.summary_misses(build, corner)
    latches = [name for name in chosen if read_kit_cell(name, corner.name).storage]
    folder_root = Path(build) / "runs" / "verify_constraints" / corner.name
    if folder_root.exists():
        shutil.rmtree(folder_root)
    started = time.time()
    cells_report = {}
    for name in latches:
        cases, tables, absent, pins = plan_cell(library, name, corner, misses)
        records, loop = [], None
        if cases:
            data, enable, output, kit_of = pins
            print(f"verify constraints: {corner.name}: {name}: {len(cases)} cases in ngspice", file=sys.stderr)
            folder = folder_root / name
            folder.mkdir(parents=True)
            verdicts, loop = simulate(cases, (data, enable, output), name, corner, kit_of, thresholds, folder, jobs)
            records = records_of(cases, verdicts)
        cells_report[name] = {"tables": tables, "summary": table_summary(records), "absent": absent,
                              "loop": sorted(loop) if loop else None, "cases": records}
    print(f"verify constraints: {corner.name}: done in {time.time() - started:.1f} s", file=sys.stderr)
    return write_report(build, corner, path, cells_report)


def write_report(build, corner, path, cells_report):
    failures = [{"cell": name, **{key: record[key] for key in ("label", "enable_slew", "data_slew", "written",
                                                               "bound")}}
                for name, entry in cells_report.items() for record in entry["cases"] if not record["pass"]]
    unexplained = [{"cell": name, **found} for name, entry in cells_report.items() for found in entry["absent"]
                   if "miss" not in found]
    report = {
        "check":       "constraints",
        "corner":      corner.name,
        "temperature": corner.temperature,
        "vdd":         corner.vdd,
        "liberty":     str(path),
        "share":       SHARE,
        "floor":       FLOOR,
        "status":      "FAIL" if failures or unexplained or not cells_report else "PASS",
        "cells":       cells_report,
        "failures":    failures,
        "without_miss": unexplained,
    }
    save_report(check_report_path(build, "constraints", corner), report)
    return report


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def picoseconds(value):
    return f"{value / 1e-12:.1f} ps"


def point_text(record):
    slews = f"{picoseconds(record['enable_slew'])}"
    if record["check"] != "pulse":
        slews += f", {picoseconds(record['data_slew'])}"
        runs = record["runs"]
    else:
        runs = {offset: {"pass": all(edge[offset]["pass"] for edge in record["edges"].values())}
                for offset in ("plus", "minus")}
    verdict = lambda offset: "passes" if runs[offset]["pass"] else "fails"
    return (f"at {slews} the written {picoseconds(record['written'])} +- {picoseconds(record['bound'])}: the "
            f"criterion {verdict('plus')} at the plus side and {verdict('minus')} at the minus side")


def main(cells, corners, build, jobs):
    corners, jobs = run_plan(corners, jobs)
    clear_reports(build, "constraints", corners)
    reports = [check_corner(corner, build, cells, jobs) for corner in corners]
    failed = False
    for report in reports:
        corner = report["corner"]
        for name, entry in report["cells"].items():
            for label, summary in entry["summary"].items():
                verdict = "" if not summary["outside"] else f"  FAIL: first {summary['first_outside']}"
                print(f"{corner}  {name}  {label}  {summary['points']} points off the grid, {summary['outside']} "
                      f"outside max({SHARE:.0%}, {picoseconds(FLOOR)}){verdict}")
            for found in entry["absent"]:
                verdict = "" if "miss" in found else "  FAIL: no miss in the summary"
                print(f"{corner}  {name}  not checked: {left_out.text(found)}{verdict}")
        if not report["cells"]:
            print(f"{corner}  no latch in the written library, so no constraint table is checked  FAIL")
        failed |= report["status"] == "FAIL"
    outside = sum(len(report["failures"]) for report in reports)
    print(f"verify constraints: {len(reports)} corners, {outside} points outside the bound, "
          f"{'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
