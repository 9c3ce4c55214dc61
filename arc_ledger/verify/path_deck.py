# ----------------------------------------------------------------------------
# verify/path_deck.py : ngspice deck of a whole path and its arrivals
# ----------------------------------------------------------------------------

from .. import kit, spice, timing
from ..stages import rail_level
from . import VerifyError
from .path_chains import EDGES
from .path_files import TIES


# ----------------------------------------------------------------------------
# Deck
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
