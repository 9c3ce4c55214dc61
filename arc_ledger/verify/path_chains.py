# ----------------------------------------------------------------------------
# verify/path_chains.py : path chains against the library and kit cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import product

from .. import kit, timing
from . import VerifyError, left_out
from .expression import evaluate, parse_function, variables
from .kit_cell import read_kit_cell
from .path_files import TIES


MIN_STAGES = 3
EDGES      = ("rise", "fall")
SENSES     = ("positive_unate", "negative_unate")
STORED     = ("IQ", "IQ_N")
EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    """One instance on a chain; prepared names the data pin of a latch whose enable launches the path."""
    instance:    str
    cell:        str
    input:       str
    output:      str
    net_in:      str
    net_out:     str
    side:        dict
    sense:       str | None
    arc:         dict | None
    prepared:    str | None = None
    preparation: dict | None = None

    @property
    def launch_edge(self):
        """Enable edge that launches the path, or None for a stage passing data."""
        return EDGE_TYPES[self.arc["timing_type"]] if self.prepared and self.arc else None


def kit_cells(chosen, corner):
    """{cell: KitCell} of every cell of the path files.

    Ports and their order come from the kit netlist, pg_pins, directions and
    storage from the shipped Liberty, and arcs from the written Liberty alone.
    """
    cells = {}
    for design in chosen:
        for instance in design.instances:
            if instance.cell not in cells:
                cells[instance.cell] = kit_cell_of(instance.cell, corner, design.source)
    return cells


def kit_cell_of(name, corner, where):
    try:
        found = read_kit_cell(name, corner.name)
    except (kit.KitError, VerifyError) as error:
        raise VerifyError(f"{where}: {name}: {error}") from None
    signals = [port for port in found.ports if port not in found.pg_types]
    if sorted(signals) != sorted(found.directions) or not set(found.pg_types) <= set(found.ports):
        raise VerifyError(f"{where}: {name}: kit ports {found.ports} are not the shipped pins "
                          f"{sorted(found.directions)} and pg_pins {sorted(found.pg_types)}")
    for pin in signals:
        if found.directions[pin] not in ("input", "output"):
            raise VerifyError(f"{where}: {name} pin {pin} is {found.directions[pin]}; a path cell has inputs and "
                              f"outputs alone")
    return found


def selects(when, ties, pins, where):
    """Whether the when names exactly the side inputs and holds at their levels alone."""
    tree = parse_function(when, pins, where)
    if variables(tree) != set(ties):
        return False
    names = sorted(ties)
    for levels in product((0, 1), repeat=len(names)):
        vector = dict(zip(names, levels))
        if evaluate(tree, vector) != (vector == ties):
            return False
    return True


def stage_arc(instance, library, input_pin, output, ties, prepared, where):
    """The written arc from input_pin to output, None where the library lacks it; the ties must be its when.

    An edge arc is timed only where its stage launches the path with its data pin prepared.
    """
    cell = library["cells"].get(instance.cell)
    if cell is None:
        return None
    for pin, direction in ((input_pin, "input"), (output, "output")):
        if cell["pins"].get(pin, {}).get("direction") != direction:
            raise VerifyError(f"{where}: the written {instance.cell} has no {direction} pin {pin}")
    arcs = [arc for arc in cell["pins"][output]["timing"] if arc["related_pin"] == input_pin]
    if not arcs:
        return None
    if len(arcs) > 1:
        raise VerifyError(f"{where}: {instance.name} ({instance.cell}) has {len(arcs)} written arcs "
                          f"{input_pin}->{output}; a path stage needs one")
    arc = arcs[0]
    kind = arc["timing_type"] or "combinational"
    if kind in EDGE_TYPES:
        if prepared is None:
            raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} is {kind}; an edge arc is "
                              f"timed only as the first stage, with the data pin on the prepared port")
        if arc["timing_sense"] != "non_unate":
            raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} is {kind} and "
                              f"{arc['timing_sense']}; the check times an enable edge that moves the output both ways")
    elif kind != "combinational":
        raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} is {kind}, which this check does "
                          f"not time")
    elif prepared is not None:
        raise VerifyError(f"{where}: {instance.name} has its pin {prepared} on the prepared port, but its arc "
                          f"{input_pin}->{output} is no enable edge")
    elif arc["timing_sense"] not in SENSES:
        raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} is {arc['timing_sense']}, "
                          f"which this check does not time")
    if arc["when"]:
        inputs = [pin for pin, entry in cell["pins"].items() if entry["direction"] == "input"]
        if not selects(arc["when"], ties, inputs, f"{where}: {instance.name} arc {input_pin}->{output} when"):
            raise VerifyError(f"{where}: {instance.name} side inputs {ties} do not meet the arc's when "
                              f"{arc['when']!r}")
    elif ties:
        raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} has no when condition for "
                          f"side inputs {sorted(ties)}")
    for name in ("cell_rise", "cell_fall"):
        if arc[name] is None:
            raise VerifyError(f"{where}: {instance.name} arc {input_pin}->{output} has no {name} table")
    return arc


def preparation(instance, cell, input_pin, output, prepared, arc, where):
    """{output edge: (data before, data after)} that writes the stored value and then the new one.

    The latch opens with the data pin at the value that stores the output's level
    before the edge, closes, and the data pin moves to the value of the level after.
    """
    latch = cell["latch"]
    if latch is None:
        raise VerifyError(f"{where}: {instance.name} ({instance.cell}) has an enable edge but no latch group")
    label = f"{where}: {instance.name} latch"
    inputs = [pin for pin, entry in cell["pins"].items() if entry["direction"] == "input"]
    enable = parse_function(latch["enable"], inputs, f"{label} enable")
    data = parse_function(latch["data_in"], inputs, f"{label} data_in")
    active = 1 if arc["timing_type"] == "rising_edge" else 0
    if variables(enable) != {input_pin} or evaluate(enable, {input_pin: active}) != 1:
        raise VerifyError(f"{label} enable {latch['enable']!r} is not the {arc['timing_type']} pin {input_pin}")
    if variables(data) != {prepared}:
        raise VerifyError(f"{label} data_in {latch['data_in']!r} is not the prepared pin {prepared}")
    function = parse_function(cell["pins"][output]["function"] or "", inputs + list(STORED),
                              f"{where}: {instance.name} output {output}")
    if function not in (("pin", name) for name in STORED):
        raise VerifyError(f"{where}: {instance.name} output {output} has function "
                          f"{cell['pins'][output]['function']!r}; a prepared latch must show IQ or IQ_N")
    flip = (function == ("pin", STORED[1])) ^ (evaluate(data, {prepared: 1}) == 0)
    return {edge: (before ^ flip, (1 - before) ^ flip) for edge, before in (("rise", 0), ("fall", 1))}


def side_levels(design, instance, pins, storage, where):
    """({pin: level} of the side inputs, the pin on the prepared port or None)."""
    levels, prepared = {}, None
    for pin in pins:
        net = instance.connections[pin]
        if net in TIES:
            # OpenSTA 3.1.0 gives the output of a latch whose pin is tied in the
            # netlist no slew, and the latches after it no delay, where a port
            # held by set_case_analysis gives both.
            if storage:
                raise VerifyError(f"{where}: {instance.name}.{pin} of {instance.cell} is tied to {net}; a latch "
                                  f"pin is held through a port ('// held: PORT LEVEL')")
            levels[pin] = TIES[net]
        elif net in design.held:
            levels[pin] = design.held[net]
        elif net == design.prepared:
            prepared = pin
        else:
            raise VerifyError(f"{where}: side input {instance.name}.{pin} is not tied to 1'b0 or 1'b1 or held")
    return levels, prepared


def chain(design, library, kits):
    """Stages from the launch port to the capture port; every instance on it once, fanout one.

    Pins are read on the kit cells, so a stage whose cell or arc the written
    library lacks is still checked, and carries no arc.
    """
    where = design.source
    by_net = {}
    for instance in design.instances:
        for pin, net in instance.connections.items():
            if net not in TIES:
                by_net.setdefault(net, []).append((instance, pin))
    if design.prepared is not None and len(by_net.get(design.prepared, [])) != 1:
        raise VerifyError(f"{where}: prepared port {design.prepared} drives {len(by_net.get(design.prepared, []))} "
                          f"pins; it drives the data pin of the first stage alone")
    for port in sorted(design.held):
        if port not in by_net:
            raise VerifyError(f"{where}: held port {port} drives no pin")

    result, net, seen = [], design.launch, set()
    while net != design.capture:
        cell_sinks = []
        for instance, pin in by_net.get(net, []):
            kit_of = kits[instance.cell]
            if pin not in kit_of.inputs + kit_of.outputs:
                raise VerifyError(f"{where}: {instance.cell} has no pin {pin}")
            if pin in kit_of.inputs:
                cell_sinks.append((instance, pin))
        if len(cell_sinks) != 1:
            raise VerifyError(f"{where}: net {net} drives {len(cell_sinks)} cell inputs; a path net drives one")
        instance, input_pin = cell_sinks[0]
        if instance.name in seen:
            raise VerifyError(f"{where}: the chain loops at {instance.name}")
        seen.add(instance.name)

        kit_of = kits[instance.cell]
        if len(kit_of.outputs) != 1:
            raise VerifyError(f"{where}: {instance.cell} has {len(kit_of.outputs)} outputs; a path stage needs one")
        output = kit_of.outputs[0]
        pins = set(kit_of.inputs)
        missing = sorted((pins | {output}) - set(instance.connections))
        if missing or set(instance.connections) - pins - {output}:
            raise VerifyError(f"{where}: {instance.name} must connect exactly the pins of {instance.cell}")
        ties, prepared = side_levels(design, instance, sorted(pins - {input_pin}), kit_of.storage, where)
        if prepared is not None and result:
            raise VerifyError(f"{where}: {instance.name} takes the prepared port but is not the first stage")
        net_out = instance.connections[output]
        if net_out in TIES or net_out in design.held or net_out == design.prepared:
            raise VerifyError(f"{where}: {instance.name}.{output} drives a constant or an input port")
        arc = stage_arc(instance, library, input_pin, output, ties, prepared, where)
        stage = Stage(instance.name, instance.cell, input_pin, output, net, net_out, ties,
                      None if arc is None else arc["timing_sense"], arc, prepared)
        if prepared is not None and arc is not None:
            stage.preparation = preparation(instance, library["cells"][instance.cell], input_pin, output, prepared,
                                            arc, where)
        result.append(stage)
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

def arc_miss(stage, corner, misses, pins):
    """The arc key of the summary's miss of a stage's arc that the written library lacks, or None.

    A key names the arc by its pins and its edge type, or its when, which the
    stage's side inputs must select as they would a written arc's.
    """
    head = f"arc:{corner.name}:{stage.cell}:{stage.input}-{stage.output}@"
    for key in sorted(misses):
        if not key.startswith(head):
            continue
        condition = key[len(head):]
        if stage.prepared is not None:
            found = condition in EDGE_TYPES
        elif condition == "always":
            found = not stage.side
        elif condition in EDGE_TYPES:
            found = False
        else:
            try:
                found = selects(condition, stage.side, pins, key)
            except VerifyError:
                found = False
        if found:
            return f"{stage.input}-{stage.output}@{condition}"
    return None


def side_text(stage):
    if stage.prepared is not None:
        return f"{stage.prepared} prepared"
    return " ".join(f"{pin}={level}" for pin, level in sorted(stage.side.items())) or "no side input"


def not_timed(stages, library, corner, misses, kits):
    """Reasons of a chain's stages whose cell or arc the written library lacks, one a reason.

    A reason without a miss of the corner's summary is a failure of the check.
    """
    found = {}
    for stage in stages:
        if stage.cell not in library["cells"]:
            reason = left_out.absent_cell(stage.cell, corner, misses)
        elif stage.arc is None:
            arc_key = arc_miss(stage, corner, misses, kits[stage.cell].inputs)
            if arc_key is None:
                reason = {"reason": f"arc {stage.input}->{stage.output} of {stage.cell} ({side_text(stage)}) is not "
                                    f"in the written library"}
            else:
                reason = left_out.absent_arc(stage.cell, arc_key, corner, misses)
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

def edges(stages, case):
    """(launch edge, output edge of every stage) of one case, by the written senses.

    The case is the launch edge, or the first stage's output edge where an enable
    edge launches the path.
    """
    first = stages[0]
    if first.launch_edge is not None:
        launch, result, rest = first.launch_edge, [case], stages[1:]
    else:
        launch, result, rest = case, [], stages
    edge = case
    for stage in rest:
        edge = timing.output_edge_of(edge, stage.sense)
        result.append(edge)
    return launch, result


def load_of(design, stages, library):
    kind, value = design.load
    if kind == "fixed":
        return value
    last = stages[-1]
    limit = library["cells"][last.cell]["pins"][last.output]["max_capacitance"]
    if limit is None:
        raise VerifyError(f"{design.source}: {last.cell} {last.output} has no max_capacitance for the end load")
    return value * limit
