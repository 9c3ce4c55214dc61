# ----------------------------------------------------------------------------
# verify/constraint_sta.py : OpenSTA latch setup and hold reports read
# ----------------------------------------------------------------------------

import math
import re

from . import VerifyError, report_blocks


NS          = 1e-9
CLOCK       = "enable"
EDGE_MARKS  = {"^": "rise", "v": "fall"}
# Six-digit ns figures round by 0.5 fs each and OpenSTA keeps times in single
# precision (about 1 fs at 10 ns), so a sum of three figures may lie a few fs
# off the sum of the exact times, and no more.
ROUNDING    = 1e-14

NUMBER      = r"(-?\d+\.\d+)"
SLEW_ROW    = re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+(\S.*)")
TIME_ROW    = re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+(?:([\^v])\s+)?(\S.*)")
TOTAL_ROW   = re.compile(rf"\s*{NUMBER}\s+(data arrival time|data required time|slack \((?:MET|VIOLATED)\))")
BORROW_ROW  = re.compile(rf"({CLOCK} nominal pulse width|library setup time|max time borrow|actual time borrow)"
                         rf"\s+{NUMBER}")
RULE        = re.compile(r"-{20,}")


# ----------------------------------------------------------------------------
# Report rows
# ----------------------------------------------------------------------------

def head_lines(check, data, instance):
    kind = "max" if check == "setup" else "min"
    return [f"Startpoint: {data} (input port clocked by {CLOCK})",
            f"Endpoint: {instance} (positive level-sensitive latch clocked by {CLOCK})",
            f"Path Group: {CLOCK}",
            f"Path Type: {kind}",
            "",
            "Slew       Delay        Time   Description"]


def expected_rows(check, cell, data, clock, data_pin, clock_pin):
    """Descriptions of the report rows of one check, in order."""
    launch = "rise" if check == "setup" else "fall"
    rows = [f"clock {CLOCK} ({launch} edge)", "clock network delay (propagated)", "input external delay",
            f"{data} (in)", f"{data_pin} ({cell})", "data arrival time",
            f"clock {CLOCK} ({launch} edge)", "clock source latency", f"{clock} (in)", f"{clock_pin} ({cell})",
            "clock reconvergence pessimism"]
    rows += ["time borrowed from endpoint"] if check == "setup" else ["library hold time"]
    rows += ["data required time", "data required time", "data arrival time", "slack"]
    return rows


def read_row(line, where):
    """(description, {slew, delay, time, edge}) of one report row; values in ns."""
    for pattern, fields in ((SLEW_ROW, ("slew", "delay", "time", "edge", "description")),
                            (TOTAL_ROW, ("time", "description")),
                            (TIME_ROW, ("delay", "time", "edge", "description"))):
        match = pattern.fullmatch(line.rstrip())
        if match:
            found = dict(zip(fields, match.groups()))
            description = found.pop("description").strip()
            if description.startswith("slack ("):
                description = "slack"
            values = {name: float(value) for name, value in found.items() if name != "edge"}
            values["edge"] = EDGE_MARKS.get(found.get("edge"))
            return description, values
    raise VerifyError(f"{where}: cannot read report line {line.strip()!r}")


def split_report(lines, where):
    """(head lines, path rows, borrow lines) of one case's report; rules and blank lines between them dropped."""
    lines = [line.rstrip() for line in lines]
    while lines and not lines[-1]:
        lines.pop()
    head, rest = lines[:6], lines[6:]
    if len(head) < 6:
        raise VerifyError(f"{where}: the report holds {len(lines)} lines: {' | '.join(lines)[:200]}")
    if "Time Borrowing Information" in rest:
        at = rest.index("Time Borrowing Information")
        path, borrow = rest[:at], rest[at + 1:]
    else:
        path, borrow = rest, []
    path = [line for line in path if line.strip() and not RULE.fullmatch(line.strip())]
    borrow = [line for line in borrow if line.strip() and not RULE.fullmatch(line.strip())]
    return head, path, borrow


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def parse_case(lines, case, cell, design, where):
    """OpenSTA's figures of one case, in s.

    The setup slack is the margin to the close, slack + max time borrow - actual
    time borrow. OpenSTA 3.1.0 reports a latch setup slack of 0 while the data
    borrows (OpenSTA issue 94), and the sum is close - setup - arrival whether the
    data borrows or violates; the report is refused where it is not.
    """
    check, edge = case["check"], case["edge"]
    data_pin = f"{design.instance.name}/{design.pin_on(design.data)}"
    clock_pin = f"{design.instance.name}/{design.pin_on(design.clock)}"
    head, path, borrow = split_report(lines, where)
    expected = head_lines(check, design.data, design.instance.name)
    for number, (line, wanted) in enumerate(zip(head, expected)):
        same = line.split() == wanted.split() if number == 5 else line == wanted
        if not same:
            raise VerifyError(f"{where}: report line {line!r} where {wanted!r} was expected")

    rows = [read_row(line, where) for line in path]
    found = [description for description, _ in rows]
    wanted = expected_rows(check, cell, design.data, design.clock, data_pin, clock_pin)
    if found != wanted:
        raise VerifyError(f"{where}: report rows {found} are not the rows {wanted} of a {check} check")
    figures = [values for _, values in rows]
    data_row, clock_row = figures[4], figures[9]
    arrival, slack = figures[5]["time"], figures[15]["time"]
    clock_edge = "rise" if check == "setup" else "fall"
    if data_row["edge"] != edge or figures[3]["edge"] != edge:
        raise VerifyError(f"{where}: the data pin switches {data_row['edge']}, {edge} was asked")
    if clock_row["edge"] != clock_edge:
        raise VerifyError(f"{where}: the clock pin switches {clock_row['edge']}, {clock_edge} was asked")
    for name, row, slew in (("data", data_row, case["data_slew"]), ("clock", clock_row, case["enable_slew"])):
        if abs(row["slew"] * NS - slew) > ROUNDING:
            raise VerifyError(f"{where}: the {name} pin's slew is {row['slew']} ns, {slew / NS:.6f} ns was set")
    # a setup slack is required less arrival, a hold slack the reverse
    sign = 1 if check == "setup" else -1
    if not math.isclose(figures[14]["time"], -arrival, abs_tol=1e-6) or \
            not math.isclose(sign * (figures[13]["time"] + figures[14]["time"]), slack, abs_tol=2e-6):
        raise VerifyError(f"{where}: required {figures[13]['time']}, arrival {figures[14]['time']} and slack {slack} "
                          f"do not add up")

    # close, constraint and slack in ns
    result = {"opensta_slack": slack}
    if check == "hold":
        if borrow:
            raise VerifyError(f"{where}: a hold report with time borrowing: {' | '.join(borrow)[:200]}")
        close, constraint = clock_row["time"], figures[11]["delay"]
        result["slack"] = slack
        expected = arrival - close - constraint
    else:
        values = {}
        for line in borrow:
            match = BORROW_ROW.fullmatch(line.strip())
            if not match or match.group(1) in values:
                raise VerifyError(f"{where}: cannot read time borrowing line {line.strip()!r}")
            values[match.group(1)] = float(match.group(2))
        names = (f"{CLOCK} nominal pulse width", "library setup time", "max time borrow", "actual time borrow")
        if sorted(values) != sorted(names):
            raise VerifyError(f"{where}: time borrowing information {sorted(values)} is not {sorted(names)}")
        close, constraint = clock_row["time"] + values[names[0]], -values[names[1]]
        result.update(slack=slack + values["max time borrow"] - values["actual time borrow"],
                      max_borrow=values["max time borrow"], actual_borrow=values["actual time borrow"])
        expected = close - constraint - arrival
    if abs(result["slack"] - expected) * NS > ROUNDING:
        raise VerifyError(f"{where}: {check} slack {result['slack']} ns is not {expected:.6f} ns from the close "
                          f"{close}, the {check} time {constraint} and the arrival {arrival}")
    result.update(constraint=constraint, arrival=arrival, close=close)
    return {name: value * NS for name, value in result.items()}


def parse_report(text, cases, cell, design, where="OpenSTA"):
    """{label: figures} of the script's constraint output, one block a case in the order asked."""
    blocks, ended = report_blocks(text, "case", where, refused=("No paths found.",))
    labels = [case["label"] for case in cases]
    if [label for label, _ in blocks] != labels or ended != len(blocks):
        raise VerifyError(f"{where}: cases {[label for label, _ in blocks]} and end count {ended} do not match "
                          f"{labels}")
    return {case["label"]: parse_case(lines, case, cell, design, f"{where} case {case['label']}")
            for case, (_, lines) in zip(cases, blocks)}
