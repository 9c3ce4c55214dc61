# ----------------------------------------------------------------------------
# verify/paths.py : whole timed paths, OpenSTA against ngspice
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import flow, kit, logic, spice, table, timing
from ..liberty.header import read_header
from ..stages import rail_level
from . import (VerifyError, check_report_path, clear_reports, largest, left_out, report_blocks, run_plan, run_sta,
               save_report, sta_tool, written_cells)


ROOT           = Path(__file__).resolve().parents[2]
PATHS          = ROOT / "verify" / "paths"
SCRIPT         = ROOT / "sta" / "time_paths.tcl"
RELATIVE_BOUND = 0.10
TABLE_BOUND    = 0.01
MIN_STAGES     = 3
EDGES          = ("rise", "fall")
EDGE_MARKS     = {"^": "rise", "v": "fall"}
WINDOW_FACTOR  = 4
NS, PF         = 1e-9, 1e-12
UNITS          = {"ps": 1e-12, "ns": 1e-9, "ff": 1e-15, "pf": 1e-12}
TIES           = {"1'b0": 0, "1'b1": 1}
IDENTIFIER     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SENSES         = ("positive_unate", "negative_unate")


# ----------------------------------------------------------------------------
# Path files
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    cell:        str
    name:        str
    connections: dict


@dataclass
class Design:
    """One path file: a chain of cell instances between one input and one output port."""
    name:      str
    source:    str
    module:    str
    launch:    str
    capture:   str
    slew:      float
    load:      tuple
    instances: list


def quantity(text, where):
    """Seconds or farads of '50 ps' or '10 fF'."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)", text.strip())
    if not match or match.group(2).lower() not in UNITS:
        raise VerifyError(f"{where}: {text.strip()!r} is no number with one of the units ps, ns, fF, pF")
    value = float(match.group(1)) * UNITS[match.group(2).lower()]
    if value <= 0:
        raise VerifyError(f"{where}: {text.strip()!r} must be above zero")
    return value


def end_load(text, where):
    """('fixed', farads) or ('share', share of the last cell's max_capacitance)."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)\s+max_capacitance", text.strip())
    if match:
        share = float(match.group(1))
        if not 0 < share <= 1:
            raise VerifyError(f"{where}: end load share {share} must lie above 0 and at most 1")
        return ("share", share)
    return ("fixed", quantity(text, where))


def statements(body, where):
    """Statements of a module body split at semicolons; a trailing fragment is refused."""
    parts = [part.strip() for part in body.split(";")]
    if parts[-1]:
        raise VerifyError(f"{where}: {parts[-1][:60]!r} has no closing semicolon")
    return [" ".join(part.split()) for part in parts[:-1]]


def connections(text, where):
    pairs = {}
    for item in [item.strip() for item in text.split(",")]:
        match = re.fullmatch(r"\.\s*([A-Za-z_]\w*)\s*\(\s*([A-Za-z_]\w*|1'b[01])\s*\)", item)
        if not match:
            raise VerifyError(f"{where}: connection {item!r} is not .PIN(net) or .PIN(1'b0/1'b1)")
        if match.group(1) in pairs:
            raise VerifyError(f"{where}: pin {match.group(1)} is connected twice")
        pairs[match.group(1)] = match.group(2)
    return pairs


def read_design(path):
    """A path file: one module of plain cell instances, with its launch slew and end load comments."""
    path = Path(path)
    where = str(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerifyError(f"{where}: cannot read path file ({error})") from None

    # settings
    settings = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*//\s*(launch slew|end load)\s*:\s*(.*)", line)
        if match:
            if match.group(1) in settings:
                raise VerifyError(f"{where}:{number}: {match.group(1)} is given twice")
            settings[match.group(1)] = (match.group(2), f"{where}:{number}")
    for name in ("launch slew", "end load"):
        if name not in settings:
            raise VerifyError(f"{where}: no '// {name}:' line")
    slew = quantity(*settings["launch slew"])
    load = end_load(*settings["end load"])

    # module
    code = re.sub(r"//[^\n]*", "", text)
    if "/*" in code or "`" in code:
        raise VerifyError(f"{where}: block comments and directives are not read in a path file")
    modules = re.findall(r"\bmodule\s+([A-Za-z_]\w*)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", code, re.S)
    if len(modules) != 1 or code.count("module") != 2:
        raise VerifyError(f"{where}: a path file holds exactly one module")
    module, header, body = modules[0]
    ports = [port.strip() for port in header.split(",")]

    # declarations and instances
    directions, wires, instances = {}, set(), []
    for statement in statements(body, where):
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            names = [name.strip() for name in words[1].split(",")] if len(words) > 1 else []
            if not names or not all(IDENTIFIER.fullmatch(name) for name in names):
                raise VerifyError(f"{where}: {statement!r} declares no plain names")
            for name in names:
                if name in directions or name in wires:
                    raise VerifyError(f"{where}: {name} is declared twice")
                if words[0] == "wire":
                    wires.add(name)
                else:
                    directions[name] = words[0]
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)", statement)
        if not match:
            raise VerifyError(f"{where}: {statement[:60]!r} is no declaration or cell instance")
        instances.append(Instance(match.group(1), match.group(2), connections(match.group(3), where)))

    inputs = [name for name in ports if directions.get(name) == "input"]
    outputs = [name for name in ports if directions.get(name) == "output"]
    if sorted(ports) != sorted(directions) or len(inputs) != 1 or len(outputs) != 1:
        raise VerifyError(f"{where}: the module needs exactly one input and one output port, each declared")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise VerifyError(f"{where}: an instance name is used twice")
    nets = set(ports) | wires
    for instance in instances:
        for pin, net in instance.connections.items():
            if net not in TIES and net not in nets:
                raise VerifyError(f"{where}: {instance.name}.{pin} names undeclared net {net}")
    lowered = [net.lower() for net in nets]
    if len(set(lowered)) != len(lowered):
        raise VerifyError(f"{where}: two nets differ only in case, which SPICE does not tell apart")
    return Design(path.stem, where, module, inputs[0], outputs[0], slew, load, instances)


def designs(folder=PATHS):
    files = sorted(Path(folder).glob("*.v"))
    if not files:
        raise VerifyError(f"{folder}: no path file")
    found = [read_design(path) for path in files]
    names = [design.name for design in found]
    if len(set(names)) != len(names):
        raise VerifyError(f"{folder}: two path files share a name")
    return found


# ----------------------------------------------------------------------------
# Chain against the library
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    instance: str
    cell:     str
    input:    str
    output:   str
    net_in:   str
    net_out:  str
    side:     dict
    sense:    str
    arc:      dict | None
    key:      str


def kit_views(chosen, header):
    """{cell: (view, logic)} of every cell of the path files, from the kit netlists."""
    views = {}
    for design in chosen:
        for instance in design.instances:
            if instance.cell not in views:
                try:
                    views[instance.cell] = flow.analyse(instance.cell, header)
                except flow.FlowError as error:
                    raise VerifyError(f"{design.source}: {error}") from None
    return views


def kit_arc(instance, cell_logic, input_pin, output, ties, where):
    """The kit netlist's arc from input_pin to output whose when the ties meet."""
    arcs = [arc for arc in cell_logic.arcs if (arc.related, arc.output) == (input_pin, output)]
    if not arcs:
        raise VerifyError(f"{where}: {instance.name} ({instance.cell}) has no arc {input_pin}->{output}")
    for arc in arcs:
        if arc.side == ties:
            return arc
    raise VerifyError(f"{where}: {instance.name} side inputs {ties} do not meet the arc's when "
                      f"{' or '.join(repr(arc.when) for arc in arcs)}")


def stage_arc(instance, library, input_pin, output, ties, where):
    """The written arc from input_pin to output, None where the library lacks it; the ties must be its when."""
    cell = library["cells"].get(instance.cell)
    if cell is None:
        return None
    for pin in (input_pin, output):
        if pin not in cell["pins"]:
            raise VerifyError(f"{where}: the written {instance.cell} has no pin {pin}")
    arcs = [arc for arc in cell["pins"][output]["timing"] if arc["related_pin"] == input_pin]
    if not arcs:
        return None
    if len(arcs) > 1:
        raise VerifyError(f"{where}: {instance.name} ({instance.cell}) has {len(arcs)} written arcs "
                          f"{input_pin}->{output}; a path stage needs one")
    arc = arcs[0]
    if arc["timing_sense"] not in SENSES:
        raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} is {arc['timing_sense']}, "
                          f"which this check does not time")
    if arc["when"]:
        try:
            wanted = logic.assignment(arc["when"], sorted(ties))
        except logic.LogicError as error:
            raise VerifyError(f"{where}: {instance.name}: {error}") from None
        if wanted != ties:
            raise VerifyError(f"{where}: {instance.name} side inputs {ties} do not meet the arc's when "
                              f"{arc['when']!r}")
    elif ties:
        raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} has no when condition for "
                          f"side inputs {sorted(ties)}")
    for name in ("cell_rise", "cell_fall"):
        if arc[name] is None:
            raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} has no {name} table")
    return arc


def chain(design, library, views):
    """Stages from the launch port to the capture port; every instance on it once, fanout one.

    Pins and arcs are read on the kit views, so a stage whose cell or arc the
    written library lacks is still checked, and carries no written arc.
    """
    where = design.source
    by_net = {}
    for instance in design.instances:
        for pin, net in instance.connections.items():
            if net not in TIES:
                by_net.setdefault(net, []).append((instance, pin))

    result, net, seen = [], design.launch, set()
    while net != design.capture:
        cell_sinks = []
        for instance, pin in by_net.get(net, []):
            view = views[instance.cell][0]
            if pin not in view.inputs + view.outputs:
                raise VerifyError(f"{where}: {instance.cell} has no pin {pin}")
            if pin in view.inputs:
                cell_sinks.append((instance, pin))
        if len(cell_sinks) != 1:
            raise VerifyError(f"{where}: net {net} drives {len(cell_sinks)} cell inputs; a path net drives one")
        instance, input_pin = cell_sinks[0]
        if instance.name in seen:
            raise VerifyError(f"{where}: the chain loops at {instance.name}")
        seen.add(instance.name)

        view, cell_logic = views[instance.cell]
        if len(view.outputs) != 1:
            raise VerifyError(f"{where}: {instance.cell} has {len(view.outputs)} outputs; a path stage needs one")
        output = view.outputs[0]
        pins = set(view.inputs)
        missing = sorted((pins | {output}) - set(instance.connections))
        if missing or set(instance.connections) - pins - {output}:
            raise VerifyError(f"{where}: {instance.name} must connect exactly the pins of {instance.cell}")
        ties = {}
        for pin in sorted(pins - {input_pin}):
            if instance.connections[pin] not in TIES:
                raise VerifyError(f"{where}: side input {instance.name}.{pin} is not tied to 1'b0 or 1'b1")
            ties[pin] = TIES[instance.connections[pin]]
        net_out = instance.connections[output]
        if net_out in TIES:
            raise VerifyError(f"{where}: {instance.name}.{output} is tied to a constant")
        netlist_arc = kit_arc(instance, cell_logic, input_pin, output, ties, where)
        arc = stage_arc(instance, library, input_pin, output, ties, where)
        sense = netlist_arc.sense if arc is None else arc["timing_sense"]
        result.append(Stage(instance.name, instance.cell, input_pin, output, net, net_out, ties, sense, arc,
                            netlist_arc.key))
        net = net_out

    unused = sorted({instance.name for instance in design.instances} - seen)
    if unused:
        raise VerifyError(f"{where}: instances {', '.join(unused)} are not on the chain")
    if len(result) < MIN_STAGES:
        raise VerifyError(f"{where}: {len(result)} stages; a path needs {MIN_STAGES} or more")
    return result


def not_timed(stages, library, corner, misses):
    """Reasons of a chain's stages whose cell or arc the written library lacks, one a reason."""
    found = {}
    for stage in stages:
        if stage.cell not in library["cells"]:
            reason = left_out.absent_cell(stage.cell, corner, misses)
        elif stage.arc is None:
            reason = left_out.absent_arc(stage.cell, stage.key, corner, misses)
        else:
            continue
        found.setdefault(reason["reason"], {"instances": [], **reason})["instances"].append(stage.instance)
    return list(found.values())


def uncovered(library, chains):
    """Written arcs that no timed path uses, as text."""
    used = {(stage.cell, stage.input, stage.output) for stages in chains for stage in stages}
    missing = []
    for name, cell in sorted(library["cells"].items()):
        for output, entry in sorted(cell["pins"].items()):
            for arc in entry["timing"]:
                if (name, arc["related_pin"], output) not in used:
                    missing.append(f"{name} {arc['related_pin']}->{output}")
    return missing


def edges(stages, launch_edge):
    """Output edge of every stage for a launch edge, by the written senses."""
    result, edge = [], launch_edge
    for stage in stages:
        edge = timing.output_edge_of(edge, stage.sense)
        result.append(edge)
    return result


def load_of(design, stages, library):
    kind, value = design.load
    if kind == "fixed":
        return value
    last = stages[-1]
    limit = library["cells"][last.cell]["pins"][last.output]["max_capacitance"]
    if limit is None:
        raise VerifyError(f"{design.source}: {last.cell} {last.output} has no max_capacitance for the end load")
    return value * limit


# ----------------------------------------------------------------------------
# OpenSTA report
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


FRAME = (
    re.compile(r"Startpoint: (\S+) \(input port\)"),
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


def parse_path(lines, design, stages, launch_edge, where):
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
    if (frame[0].group(1), frame[1].group(1)) != (design.launch, design.capture):
        raise VerifyError(f"{where}: the report runs {lines[0]!r} to {lines[1]!r}")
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
    expected = ["input external delay", f"{design.launch} (in)"]
    for stage in stages:
        expected += [f"{stage.instance}/{stage.input} ({stage.cell})", f"{stage.instance}/{stage.output} ({stage.cell})"]
    expected.append(f"{design.capture} (out)")
    found = [row.description for row in rows]
    if found != expected:
        raise VerifyError(f"{where}: report rows {found} do not follow the chain {expected}")

    outputs = edges(stages, launch_edge)
    if rows[0].edge != launch_edge or rows[1].edge != launch_edge:
        raise VerifyError(f"{where}: the report launches on {rows[1].edge}, {launch_edge} was asked")
    figures = []
    for number, stage in enumerate(stages):
        entry, out = rows[2 + 2 * number], rows[3 + 2 * number]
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
    return {"launch": launch_edge, "capture": outputs[-1], "arrival": total * NS,
            "transition": figures[-1]["transition"], "stages": figures}


def parse_report(text, design, stages, where="OpenSTA"):
    """{launch edge: parsed path} from the script's output; any other line stops the check."""
    blocks, ended = report_blocks(text, "launch", where, refused=("No paths found.",))
    if [edge for edge, _ in blocks] != list(EDGES) or ended != len(blocks):
        raise VerifyError(f"{where}: launches {[edge for edge, _ in blocks]} and end count {ended} do not "
                          f"match {list(EDGES)}")
    return {edge: parse_path(lines, design, stages, edge, f"{where} launch {edge}") for edge, lines in blocks}


def table_delays(path, stages):
    """Each stage's table delay at the slew and load that OpenSTA reports for it."""
    delays = []
    for stage, figure in zip(stages, path["stages"]):
        lookup = stage.arc[f"cell_{figure['edge']}"]
        delays.append(table.bilinear(lookup.index_1, lookup.index_2, lookup.values, figure["slew"], figure["load"]))
    return delays


# ----------------------------------------------------------------------------
# ngspice deck
# ----------------------------------------------------------------------------

def node(net):
    return f"w_{net.lower()}"


def instance_line(stage_cell, instance, view, vdd):
    """Subckt call of one instance in the kit's port order; pg pins on their rails, ties on vdd or 0."""
    nodes = []
    for port in view.graph.graph["ports"]:
        if port in view.supplies:
            nodes.append("vdd" if rail_level(view.supplies[port], vdd) == vdd else "0")
        elif port in instance.connections:
            net = instance.connections[port]
            nodes.append(("vdd" if TIES[net] else "0") if net in TIES else node(net))
        else:
            raise VerifyError(f"{instance.name}: kit port {port} of {stage_cell} is not connected in the path file")
    return f"x{instance.name.lower()} {' '.join(nodes)} {stage_cell}"


def transient_lines(design, stages, edge, ramp, stop, thresholds, vdd):
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    start = timing.START_DELAY
    launch_level = thresholds.input * vdd
    level = thresholds.output * vdd
    measures = [f"meas tran a_{node(design.launch)} when v({node(design.launch)})={launch_level:.6g} cross=1"]
    measures += [f"meas tran a_{node(stage.net_out)} when v({node(stage.net_out)})={level:.6g} cross=1" for stage in stages]
    step = (stop - start) / 200
    measures += [f"meas tran first find v({node(design.capture)}) at=0",
                 f"meas tran last find v({node(design.capture)}) at={stop - step:.6g}"]
    lines = [f"alter @vlaunch[pwl] = [ 0 {low:.6g} {start:.6g} {low:.6g} {start + ramp:.6g} {high:.6g} ]",
             f"tran {step:.6g} {stop:.6g}", *measures, f"echo @figures {edge}"]
    lines += [f"print {measure.split()[2]}" for measure in measures]
    lines += ["echo @end", "destroy all"]
    return lines


def deck_text(design, stages, corner, views, thresholds, load, windows):
    instances = {instance.name: instance for instance in design.instances}
    ramp = thresholds.ramp(design.slew)
    runs = []
    for edge in EDGES:
        stop = timing.START_DELAY + ramp + windows[edge]
        runs += transient_lines(design, stages, edge, ramp, stop, thresholds, corner.vdd)
    cells = sorted({stage.cell for stage in stages})
    library = kit.library_of(cells[0])
    return spice.template(
        "path.sp", path=design.name, corner=corner.name, abstol=f"{timing.ABSTOL:g}",
        temperature=f"{corner.temperature:g}", models=spice.models(corner.section),
        cell_text="\n".join(kit.subckt_text(library, cell) for cell in cells), vdd=f"{corner.vdd:.6g}",
        launch=node(design.launch),
        instances="\n".join(instance_line(stage.cell, instances[stage.instance], views[stage.cell][0], corner.vdd)
                            for stage in stages),
        capture=node(design.capture), load=f"{load:.6g}", runs="\n".join(runs))


def arrivals(blocks, design, stages, edge, vdd, where):
    """(path delay, capture edge, stage arrivals) of one launch edge from the deck's figures."""
    def figure(name):
        try:
            return spice.need(blocks, edge, name, where)
        except spice.SpiceError as error:
            raise VerifyError(str(error)) from None

    start = figure(f"a_{node(design.launch)}")
    times = [figure(f"a_{node(stage.net_out)}") - start for stage in stages]
    first, last = figure("first"), figure("last")
    if abs(last - first) < vdd / 2:
        raise VerifyError(f"{where}: launch {edge}: the capture net moves from {first:.4g} V to {last:.4g} V, "
                          f"not across the swing")
    return times[-1], "rise" if last > first else "fall", times


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def relative_error(opensta, ngspice):
    if ngspice <= 0:
        raise VerifyError(f"ngspice path delay {ngspice:.4g} s is not above zero")
    return (opensta - ngspice) / ngspice


def within(error, bound=RELATIVE_BOUND):
    return abs(error) <= bound


def launch_record(path, ngspice_delay, ngspice_edge, ngspice_stages, parts):
    error = relative_error(path["arrival"], ngspice_delay)
    table_total = sum(parts)
    table_error = (path["arrival"] - table_total) / table_total
    same_edge = ngspice_edge == path["capture"]
    stage_records = []
    previous = 0.0
    for figure, arrival, part in zip(path["stages"], ngspice_stages, parts):
        stage_records.append({**figure, "ngspice_arrival": arrival, "ngspice_delay": arrival - previous,
                              "table_delay": part})
        previous = arrival
    return {
        "launch":        path["launch"],
        "capture":       path["capture"],
        "ngspice_edge":  ngspice_edge,
        "opensta":       path["arrival"],
        "ngspice":       ngspice_delay,
        "error":         error,
        "table_sum":     table_total,
        "table_error":   table_error,
        "pass":          same_edge and within(error) and within(table_error, TABLE_BOUND),
        "stages":        stage_records,
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_path_sta(tool, folder, library, design, load):
    return run_sta(tool, SCRIPT, folder, {"ARC_LEDGER_LIBERTY": str(Path(library).resolve()),
                                          "ARC_LEDGER_NETLIST": str(Path(design.source).resolve()),
                                          "ARC_LEDGER_TOP":     design.module,
                                          "ARC_LEDGER_LAUNCH":  design.launch,
                                          "ARC_LEDGER_CAPTURE": design.capture,
                                          "ARC_LEDGER_SLEW_NS": f"{design.slew / NS:.9g}",
                                          "ARC_LEDGER_LOAD_PF": f"{load / PF:.9g}"})


def check_path(tool, design, stages, corner, path, library, header, views, build):
    """OpenSTA and ngspice on one path at one corner."""
    folder = Path(build) / "runs" / "verify_paths" / corner.name / design.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    load = load_of(design, stages, library)
    thresholds = timing.Thresholds.from_header(header.thresholds)

    text = run_path_sta(tool, folder, path, design, load)
    reports = parse_report(text, design, stages, f"OpenSTA {design.name} at {corner.name}")

    windows = {edge: WINDOW_FACTOR * (reports[edge]["arrival"] + reports[edge]["transition"]) for edge in EDGES}
    deck = deck_text(design, stages, corner, views, thresholds, load, windows)
    where = f"ngspice {design.name} at {corner.name}"
    try:
        blocks = spice.run(deck, folder, "path")
    except spice.SpiceError as error:
        raise VerifyError(f"{where}: {error}") from None

    launches = {}
    for edge in EDGES:
        delay, capture_edge, times = arrivals(blocks, design, stages, edge, corner.vdd, where)
        launches[edge] = launch_record(reports[edge], delay, capture_edge, times, table_delays(reports[edge], stages))
    return {"source": os.path.relpath(design.source, ROOT), "slew": design.slew, "load": load,
            "stages": [f"{stage.instance} {stage.cell} {stage.input}->{stage.output}" for stage in stages],
            "launches": launches}


def check_corner(tool, chosen, corner, build, jobs):
    path, library, _ = written_cells(build, corner, None)
    header = read_header(path)
    views = kit_views(chosen, header)
    chains = {design.name: chain(design, library, views) for design in chosen}

    # chains through a left-out cell or arc
    misses = left_out.summary_misses(build, corner)
    skipped = {name: not_timed(stages, library, corner, misses) for name, stages in chains.items()}
    skipped = {name: reasons for name, reasons in skipped.items() if reasons}
    timed = [design for design in chosen if design.name not in skipped]
    if not timed:
        raise VerifyError(f"{path}: no path can be timed at {corner.name}; the library holds none of their arcs")
    missing = uncovered(library, [chains[design.name] for design in timed])

    started = time.time()
    print(f"verify paths: {corner.name}: {len(timed)} paths", file=sys.stderr)
    with ThreadPoolExecutor(max_workers=min(jobs, len(timed))) as pool:
        futures = {design.name: pool.submit(check_path, tool, design, chains[design.name], corner, path,
                                            library, header, views, build) for design in timed}
        results = {name: future.result() for name, future in futures.items()}
    print(f"verify paths: {corner.name}: done in {time.time() - started:.1f} s", file=sys.stderr)
    return write_report(build, corner, path, results, skipped, missing)


def report_path(build, corner):
    return check_report_path(build, "paths", corner)


def write_report(build, corner, path, results, skipped, missing):
    records = [(name, record) for name, result in results.items() for record in result["launches"].values()]
    failures = [{"path": name, "launch": record["launch"], "opensta": record["opensta"],
                 "ngspice": record["ngspice"], "error": record["error"], "table_error": record["table_error"],
                 "capture": record["capture"], "ngspice_edge": record["ngspice_edge"]}
                for name, record in records if not record["pass"]]
    name, record = largest(records, lambda item: abs(item[1]["error"]))
    report = {
        "check":          "paths",
        "corner":         corner.name,
        "temperature":    corner.temperature,
        "vdd":            corner.vdd,
        "liberty":        str(path),
        "relative_bound": RELATIVE_BOUND,
        "table_bound":    TABLE_BOUND,
        "status":         "FAIL" if failures or missing else "PASS",
        "worst":          {"path": name, "launch": record["launch"], "error": record["error"]},
        "paths":          results,
        "not_timed":      skipped,
        "uncovered":      missing,
        "failures":       failures,
    }
    save_report(report_path(build, corner), report)
    return report


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def picoseconds(value):
    return f"{value / 1e-12:.1f} ps"


def launch_line(corner, name, record):
    verdict = "PASS" if record["pass"] else "FAIL"
    edge = record["capture"] if record["ngspice_edge"] == record["capture"] else \
        f"{record['capture']} (ngspice {record['ngspice_edge']})"
    return (f"{corner}  {name}  launch {record['launch']} capture {edge}  OpenSTA {picoseconds(record['opensta'])}  "
            f"ngspice {picoseconds(record['ngspice'])}  error {record['error'] * 100:+.2f}%  "
            f"table sum {record['table_error'] * 100:+.3f}%  {verdict}")


def main(cells, corners, build, jobs):
    if cells:
        raise VerifyError("verify paths times the path files as they are and takes no --cell")
    corners, jobs = run_plan(corners, jobs)
    clear_reports(build, "paths", corners)
    tool = sta_tool(SCRIPT)
    build = Path(build)
    chosen = designs(PATHS)

    reports = [check_corner(tool, chosen, corner, build, jobs) for corner in corners]

    failed = False
    for report in reports:
        for name, result in report["paths"].items():
            for record in result["launches"].values():
                print(launch_line(report["corner"], name, record))
                failed |= not record["pass"]
        for name, reasons in report["not_timed"].items():
            print(f"{report['corner']}  {name}  not timed: {'; '.join(map(left_out.text, reasons))}")
        for arc in report["uncovered"]:
            print(f"{report['corner']}  no timed path uses {arc}  FAIL")
            failed = True
        worst_of = report["worst"]
        print(f"{report['corner']}  worst error {worst_of['error'] * 100:+.2f}% ({worst_of['path']} launch "
              f"{worst_of['launch']})")
    table_worst = largest([record for report in reports for result in report["paths"].values()
                         for record in result["launches"].values()], lambda record: abs(record["table_error"]))
    count = sum(len(report["paths"]) for report in reports)
    skipped = sum(len(report["not_timed"]) for report in reports)
    print(f"verify paths: {len(chosen)} paths at {len(reports)} corners ({count} timed, both launches, {skipped} not "
          f"timed), bound {RELATIVE_BOUND:.0%}, table sum within {abs(table_worst['table_error']) * 100:.3f}% "
          f"(bound {TABLE_BOUND:.0%}), written to {build / 'report'}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
