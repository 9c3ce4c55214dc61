# ----------------------------------------------------------------------------
# predict.py : netlist-only leakage of each state by off stacks
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import networkx as nx

from . import switch
from .devices import finger_width


class PredictError(ValueError):
    pass


@dataclass(frozen=True)
class LeakPath:
    """Off devices in series from a driven 1 to a driven 0; the narrowest sets the width and the figures."""
    devices: tuple
    size:    tuple      # (model, w, l) of one finger of the narrowest device
    width:   float

    @property
    def count(self):
        return len(self.devices)

    def current(self, figures):
        entry = figures[self.size]
        return self.width / entry.length * entry.off_per_square / entry.stack_factor ** (self.count - 1)


@dataclass(frozen=True)
class GidlTerm:
    """An off device with the full supply between its gate and one channel end."""
    device: str
    net:    str
    size:   tuple
    width:  float

    def current(self, figures):
        return self.width * figures[self.size].gidl_per_width


@dataclass(frozen=True)
class StatePrediction:
    cell:  str
    when:  str
    paths: tuple
    gidl:  tuple

    def stack_current(self, figures):
        return math.fsum(path.current(figures) for path in self.paths)

    def gidl_current(self, figures):
        return self.stack_current(figures) + math.fsum(term.current(figures) for term in self.gidl)


# ----------------------------------------------------------------------------
# Device states
# ----------------------------------------------------------------------------

def device_states(view, values):
    """{key: 1 on, 0 off} of every device, from the switch-level value of its gate."""
    states = {}
    for *_, key, data in view.graph.edges(keys=True, data=True):
        gate = values.get(data["gate"], switch.UNKNOWN).value
        state = switch.conducts(data["polarity"], gate)
        if state == switch.X:
            raise PredictError(f"{view.name}: gate {data['gate']} of {key} has no switch-level value")
        states[key] = state
    return states


def driven_parts(view, states):
    """{net: part} over the nets joined by on devices, and {part: 1, 0 or None} from the rails each holds."""
    joined = nx.Graph()
    joined.add_nodes_from(view.graph.nodes)
    joined.add_edges_from((first, second) for first, second, key in view.graph.edges(keys=True) if states[key])
    part_of, levels = {}, {}
    for index, members in enumerate(sorted(nx.connected_components(joined), key=min)):
        powers = [net for net in members if net in view.power_rails]
        grounds = [net for net in members if net in view.ground_rails]
        if powers and grounds:
            raise PredictError(f"{view.name}: on devices join {powers[0]} to {grounds[0]}")
        levels[index] = 1 if powers else 0 if grounds else None
        part_of.update((net, index) for net in members)
    return part_of, levels


# ----------------------------------------------------------------------------
# Paths and terms
# ----------------------------------------------------------------------------

def leak_paths(view, values):
    """Every path of off devices from a part held at 1 to a part held at 0 through undriven parts only.

    Nets that on devices join are one node, so a path may cross a floating
    pair of nets, and parallel off devices are paths of their own.
    """
    states = device_states(view, values)
    part_of, levels = driven_parts(view, states)
    off = nx.MultiGraph()
    off.add_nodes_from(levels)
    for first, second, key in view.graph.edges(keys=True):
        if not states[key] and part_of[first] != part_of[second]:
            off.add_edge(part_of[first], part_of[second], key=key)

    found = []
    for source in sorted(part for part, level in levels.items() if level == 1):
        for sink in sorted(part for part, level in levels.items() if level == 0):
            others = [part for part, level in levels.items() if level is not None and part not in (source, sink)]
            for path in nx.all_simple_edge_paths(nx.restricted_view(off, others, []), source, sink):
                found.append(leak_path(view, tuple(key for *_, key in path)))
    return sorted(found, key=lambda path: path.devices)


def leak_path(view, keys):
    edges = {key: data for *_, key, data in view.graph.edges(keys=True, data=True)}
    narrowest = min(keys, key=lambda key: (edges[key]["w"], key))
    return LeakPath(keys, size_of(edges[narrowest]), edges[narrowest]["w"])


def size_of(data):
    return (data["model"], finger_width(data), round(data["l"], 6))


def gidl_terms(view, values):
    """One term an off device and channel end that sits at the full opposite rail of its gate."""
    states = device_states(view, values)
    terms = []
    for first, second, key, data in sorted(view.graph.edges(keys=True, data=True), key=lambda edge: edge[2]):
        gate = values[data["gate"]]
        if states[key] or not gate.strong:
            continue
        for net in sorted({first, second}):
            level = values.get(net, switch.UNKNOWN)
            if level.strong and level.value == 1 - gate.value:
                terms.append(GidlTerm(key, net, size_of(data), data["w"]))
    return terms


def predict(cell_logic):
    """StatePrediction of every state of a cell, in the order of its states."""
    view = cell_logic.view
    return [StatePrediction(view.name, state.when, tuple(leak_paths(view, state.evaluation.values)),
                            tuple(gidl_terms(view, state.evaluation.values)))
            for state in cell_logic.states]

