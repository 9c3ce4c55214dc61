# ----------------------------------------------------------------------------
# verify/path_deck.py : ngspice deck of a whole path and its arrivals
# ----------------------------------------------------------------------------

from .. import kit, spice, timing
from . import VerifyError
from .kit_cell import POWER_TYPES
from .path_chains import EDGES
from .path_files import TIES


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node(net):
    return f"w_{net.lower()}"


def instance_line(stage_cell, instance, kit_of, levels):
    """Subckt call of one instance in the kit's port order; pg pins on their rails, ties and held ports on vdd or 0."""
    nodes = []
    for port in kit_of.ports:
        if port in kit_of.pg_types:
            nodes.append("vdd" if kit_of.pg_types[port] in POWER_TYPES else "0")
        elif port in instance.connections:
            net = instance.connections[port]
            nodes.append(("vdd" if levels[net] else "0") if net in levels else node(net))
        else:
            raise VerifyError(f"{instance.name}: kit port {port} of {stage_cell} is not connected in the path file")
    return f"x{instance.name.lower()} {' '.join(nodes)} {stage_cell}"


def measure_lines(design, stages, thresholds, vdd, stop, step, start=None):
    """Crossings of the launch and of every stage output, and the capture level at both ends.

    With start, crossings before it (those of a preparation) are passed over.
    """
    after = "" if start is None else f" td={start:.6g}"
    launch_level = thresholds.input * vdd
    level = thresholds.output * vdd
    measures = [f"meas tran a_{node(design.launch)} when v({node(design.launch)})={launch_level:.6g} cross=1{after}"]
    measures += [f"meas tran a_{node(stage.net_out)} when v({node(stage.net_out)})={level:.6g} cross=1{after}"
                 for stage in stages]
    measures += [f"meas tran first find v({node(design.capture)}) at={0 if start is None else start:.6g}",
                 f"meas tran last find v({node(design.capture)}) at={stop - step:.6g}"]
    return measures


def run_lines(sources, step, stop, measures, case):
    lines = [*sources, f"tran {step:.6g} {stop:.6g}", *measures, f"echo @figures {case}"]
    lines += [f"print {measure.split()[2]}" for measure in measures]
    lines += ["echo @end", "destroy all"]
    return lines


def pwl(source, points):
    return f"alter @{source}[pwl] = [ {' '.join(f'{time:.6g} {level:.6g}' for time, level in points)} ]"


def transient_lines(design, stages, edge, ramp, stop, thresholds, vdd):
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    start = timing.START_DELAY
    step = (stop - start) / 200
    launch = pwl("vlaunch", [(0, low), (start, low), (start + ramp, high)])
    return run_lines([launch], step, stop, measure_lines(design, stages, thresholds, vdd, stop, step), edge)


def prepared_lines(design, stages, case, ramp, settle, window, thresholds, vdd):
    """One case of a path launched on a latch enable: write the stored value, set the data pin, open the latch.

    The enable opens at 0 with the data pin at the stored value, closes, the data
    pin moves while the latch holds, and the enable then opens again as the launch.
    Each step is given settle to complete.
    """
    first = stages[0]
    opened = vdd if first.launch_edge == "rise" else 0.0
    closed = vdd - opened
    before, after = (vdd * value for value in first.preparation[case])
    closing = timing.START_DELAY
    writing = closing + ramp + settle
    start = writing + ramp + settle
    stop = start + ramp + window
    step = (stop - start) / 200
    sources = [pwl("vlaunch", [(0, opened), (closing, opened), (closing + ramp, closed), (start, closed),
                               (start + ramp, opened)]),
               pwl("vprepared", [(0, before), (writing, before), (writing + ramp, after)])]
    return run_lines(sources, step, stop, measure_lines(design, stages, thresholds, vdd, stop, step, start), case)


def deck_text(design, stages, corner, kits, thresholds, load, windows):
    instances = {instance.name: instance for instance in design.instances}
    levels = {**TIES, **design.held}
    ramp = thresholds.ramp(design.slew)
    runs = []
    for case in EDGES:
        if design.prepared is None:
            stop = timing.START_DELAY + ramp + windows[case]
            runs += transient_lines(design, stages, case, ramp, stop, thresholds, corner.vdd)
        else:
            runs += prepared_lines(design, stages, case, ramp, windows[case], windows[case], thresholds, corner.vdd)
    prepared = "" if design.prepared is None else f"\nvprepared {node(design.prepared)} 0 pwl(0 0 1 0)"
    cells = sorted({stage.cell for stage in stages})
    library = kit.library_of(cells[0])
    return spice.template(
        "path.sp", path=design.name, corner=corner.name, abstol=f"{timing.ABSTOL:g}",
        temperature=f"{corner.temperature:g}", models=spice.models(corner.section),
        cell_text="\n".join(kit.subckt_text(library, cell) for cell in cells), vdd=f"{corner.vdd:.6g}",
        launch=node(design.launch), prepared=prepared,
        instances="\n".join(instance_line(stage.cell, instances[stage.instance], kits[stage.cell], levels)
                             for stage in stages),
        capture=node(design.capture), load=f"{load:.6g}", runs="\n".join(runs))


# ----------------------------------------------------------------------------
# Arrivals
# ----------------------------------------------------------------------------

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
