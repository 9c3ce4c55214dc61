# ----------------------------------------------------------------------------
# verify/path_sta.py : OpenSTA path reports read against the chain
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from .. import table
from . import VerifyError, report_blocks
from .path_chains import EDGES, edges


EDGE_MARKS = {"^": "rise", "v": "fall"}
NS, PF     = 1e-9, 1e-12


# ----------------------------------------------------------------------------
# Report rows
# ----------------------------------------------------------------------------

@dataclass
class Row:
    cap:         float | None
    slew:        float | None
    delay:       float
    arrival:     float
    edge:        str
    description: str


def report_row(line, where):
    """A row of report_checks -fields {slew cap input_pins}; values in ns and pF."""
    words = line.split()
    marks = [position for position, word in enumerate(words) if word in EDGE_MARKS]
    if not marks:
        raise VerifyError(f"{where}: no edge mark in {line.strip()!r}")
    position = marks[0]
    try:
        numbers = [float(word) for word in words[:position]]
    except ValueError:
        raise VerifyError(f"{where}: unreadable figures in {line.strip()!r}") from None
    if len(numbers) not in (2, 3, 4) or not all(math.isfinite(value) for value in numbers):
        raise VerifyError(f"{where}: {len(numbers)} figures in {line.strip()!r}")
    cap = numbers[0] if len(numbers) == 4 else None
    slew = numbers[-3] if len(numbers) >= 3 else None
    return Row(cap, slew, numbers[-2], numbers[-1], EDGE_MARKS[words[position]], " ".join(words[position + 1:]))


# ----------------------------------------------------------------------------
# Report paths
# ----------------------------------------------------------------------------

# clock names of sta/time_paths.tcl
VIRTUAL_CLOCK = "virtual"
LAUNCH_CLOCK  = "launch"
LATCH_SENSES  = {"rise": "positive", "fall": "negative"}

FRAME = (
    re.compile(r"Startpoint: (\S+) \((.*)\)"),
    re.compile(r"Endpoint: (\S+) \(output port\)"),
    re.compile(r"Path Group: unconstrained"),
    re.compile(r"Path Type: max"),
    re.compile(r""),
    re.compile(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description"),
    re.compile(r"-{20,}"),
)
TAIL = (
    re.compile(r"\s*(\S+)\s+data arrival time"),
    re.compile(r"-{20,}"),
    re.compile(r"\(Path is unconstrained\)"),
)


def start_of(design, stages):
    """(startpoint, its description, rows before the first stage) that OpenSTA reports for the path."""
    first = stages[0]
    if first.launch_edge is None:
        return design.launch, f"input port clocked by {VIRTUAL_CLOCK}", ["input external delay", f"{design.launch} (in)"]
    return (first.instance, f"{LATCH_SENSES[first.launch_edge]} level-sensitive latch clocked by {LAUNCH_CLOCK}",
            [f"{design.launch} (in)"])


def parse_path(lines, design, stages, case, where):
    """Stage rows of one report_checks path, held against the chain; times and slews in s, loads in F."""
    lines = list(lines)
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < len(FRAME) + len(TAIL) + 3:
        raise VerifyError(f"{where}: the path report holds {len(lines)} lines: {' | '.join(lines)[:200]}")

    frame = [pattern.fullmatch(line.rstrip()) for pattern, line in zip(FRAME, lines)]
    for pattern, line, match in zip(FRAME, lines, frame):
        if not match:
            raise VerifyError(f"{where}: report line {line!r} where {pattern.pattern!r} was expected")
    start, description, head = start_of(design, stages)
    if frame[0].groups() != (start, description) or frame[1].group(1) != design.capture:
        raise VerifyError(f"{where}: the report runs {lines[0]!r} to {lines[1]!r}; {start} ({description}) to "
                          f"{design.capture} was asked")
    body, tail = lines[len(FRAME):-len(TAIL)], lines[-len(TAIL):]
    for pattern, line in zip(TAIL, tail):
        if not pattern.fullmatch(line.rstrip()):
            raise VerifyError(f"{where}: report line {line!r} where {pattern.pattern!r} was expected")
    arrival_text = TAIL[0].fullmatch(tail[0].rstrip()).group(1)
    try:
        total = float(arrival_text)
    except ValueError:
        raise VerifyError(f"{where}: unreadable data arrival time {arrival_text!r}") from None

    # rows in chain order
    rows = [report_row(line, where) for line in body]
    expected = list(head)
    for stage in stages:
        expected += [f"{stage.instance}/{stage.input} ({stage.cell})", f"{stage.instance}/{stage.output} ({stage.cell})"]
    expected.append(f"{design.capture} (out)")
    found = [row.description for row in rows]
    if found != expected:
        raise VerifyError(f"{where}: report rows {found} do not follow the chain {expected}")

    launch_edge, outputs = edges(stages, case)
    if any(row.edge != launch_edge for row in rows[:len(head)]):
        raise VerifyError(f"{where}: the report launches on {rows[len(head) - 1].edge}, {launch_edge} was asked")
    figures = []
    for number, stage in enumerate(stages):
        entry, out = rows[len(head) + 2 * number], rows[len(head) + 1 + 2 * number]
        if out.edge != outputs[number] or entry.edge != (launch_edge if number == 0 else outputs[number - 1]):
            raise VerifyError(f"{where}: {stage.instance} switches {entry.edge} to {out.edge}; the written senses "
                              f"give {outputs[number]}")
        if entry.slew is None or out.cap is None or out.slew is None:
            raise VerifyError(f"{where}: {stage.instance} rows lack a slew or load")
        figures.append({"instance": stage.instance, "cell": stage.cell, "arc": f"{stage.input}->{stage.output}",
                        "edge": out.edge, "slew": entry.slew * NS, "load": out.cap * PF,
                        "delay": out.delay * NS, "transition": out.slew * NS, "arrival": out.arrival * NS})
    end = rows[-1]
    if end.edge != outputs[-1] or not math.isclose(end.arrival, total, abs_tol=1e-9):
        raise VerifyError(f"{where}: the capture row ({end.edge}, {end.arrival}) disagrees with the path end "
                          f"({outputs[-1]}, {total})")
    return {"launch": launch_edge, "first": outputs[0], "capture": outputs[-1], "arrival": total * NS,
            "transition": figures[-1]["transition"], "stages": figures}


def case_word(stages):
    """What the two cases of a path name: the launch edge, or the first stage's output edge."""
    return "launch" if stages[0].launch_edge is None else "output"


def parse_report(text, design, stages, where="OpenSTA"):
    """{case: parsed path} from the script's output; any other line stops the check."""
    word = case_word(stages)
    blocks, ended = report_blocks(text, word, where, refused=("No paths found.",))
    if [edge for edge, _ in blocks] != list(EDGES) or ended != len(blocks):
        raise VerifyError(f"{where}: launches '{word}' {[edge for edge, _ in blocks]} and end count {ended} do "
                          f"not match {list(EDGES)}")
    return {edge: parse_path(lines, design, stages, edge, f"{where} {word} {edge}") for edge, lines in blocks}


def table_delays(path, stages):
    """Each stage's table delay at the slew and load that OpenSTA reports for it."""
    delays = []
    for stage, figure in zip(stages, path["stages"]):
        lookup = stage.arc[f"cell_{figure['edge']}"]
        delays.append(table.bilinear(lookup.index_1, lookup.index_2, lookup.values, figure["slew"], figure["load"]))
    return delays
