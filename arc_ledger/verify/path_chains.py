# ----------------------------------------------------------------------------
# verify/path_chains.py : path chains against the library and kit views
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import flow, logic, timing
from . import VerifyError, left_out
from .path_files import TIES


MIN_STAGES = 3
EDGES      = ("rise", "fall")
SENSES     = ("positive_unate", "negative_unate")


# ----------------------------------------------------------------------------
# Stages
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


# ----------------------------------------------------------------------------
# Coverage
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Edges and end load
# ----------------------------------------------------------------------------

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
