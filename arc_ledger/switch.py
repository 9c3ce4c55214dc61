# ----------------------------------------------------------------------------
# switch.py : ternary switch-level evaluation with strength
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

import networkx as nx


X = "X"
MOBILITY_RATIO = 2.5
FIGHT_MARGIN   = 2.0
SETTLE_FACTOR  = 4


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Level:
    value:  object
    strong: bool

    def __str__(self):
        return f"{self.value}{'' if self.strong else 'w'}"


UNKNOWN = Level(X, False)


@dataclass
class Evaluation:
    vector: dict
    start:  dict
    values: dict

    def value(self, net):
        return self.values.get(net, UNKNOWN).value


# ----------------------------------------------------------------------------
# One stage
# ----------------------------------------------------------------------------

def conducts(polarity, gate):
    if gate == X:
        return X
    return int(gate == (1 if polarity == "n" else 0))


def _conductance(data):
    ratio = MOBILITY_RATIO if data["polarity"] == "n" else 1.0
    return data["w"] / data["l"] * ratio


def _toward(graph, rail, supplies):
    """The graph without every supply but rail: a path that enters another rail ends there."""
    return nx.restricted_view(graph, [node for node in supplies if node != rail and node in graph], [])


def _best_path(graph, net, rails, supplies):
    best = 0.0
    for rail in rails:
        if rail not in graph:
            continue
        part = _toward(graph, rail, supplies)
        if not nx.has_path(part, net, rail):
            continue
        for path in nx.all_simple_edge_paths(part, net, rail):
            resistance = sum(1.0 / _conductance(part.edges[edge]) for edge in path)
            best = max(best, 1.0 / resistance)
    return best


def _reaches(graph, net, rails, supplies):
    return any(rail in graph and nx.has_path(_toward(graph, rail, supplies), net, rail) for rail in rails)


def evaluate_stage(view, stage, values):
    graph = view.graph
    powers, grounds = view.power_rails, view.ground_rails
    sure, maybe = nx.MultiGraph(), nx.MultiGraph()
    sure_p, sure_n = nx.MultiGraph(), nx.MultiGraph()
    for graph_part in (sure, maybe, sure_p, sure_n):
        graph_part.add_nodes_from(stage.nets)
    for first, second, key, data in graph.edges(keys=True, data=True):
        if key not in stage.devices:
            continue
        state = conducts(data["polarity"], values.get(data["gate"], UNKNOWN).value)
        if state == 0:
            continue
        maybe.add_edge(first, second, key=key, **data)
        if state == 1:
            sure.add_edge(first, second, key=key, **data)
            (sure_p if data["polarity"] == "p" else sure_n).add_edge(first, second, key=key, **data)

    supplies = list(view.supplies)
    result = {}
    for net in stage.nets:
        up, down = _reaches(sure, net, powers, supplies), _reaches(sure, net, grounds, supplies)
        may_up, may_down = _reaches(maybe, net, powers, supplies), _reaches(maybe, net, grounds, supplies)
        if up and down:
            pull_up, pull_down = _best_path(sure, net, powers, supplies), _best_path(sure, net, grounds, supplies)
            if pull_up >= FIGHT_MARGIN * pull_down:
                result[net] = Level(1, False)
            elif pull_down >= FIGHT_MARGIN * pull_up:
                result[net] = Level(0, False)
            else:
                result[net] = UNKNOWN
        elif up and not may_down:
            result[net] = Level(1, _reaches(sure_p, net, powers, supplies))
        elif down and not may_up:
            result[net] = Level(0, _reaches(sure_n, net, grounds, supplies))
        elif up or down or may_up or may_down:
            result[net] = UNKNOWN
        else:
            island = nx.node_connected_component(sure, net)
            held = {values.get(other, UNKNOWN).value for other in island}
            result[net] = Level(held.pop(), False) if len(held) == 1 and X not in held else UNKNOWN
    return result


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

@dataclass
class Loop:
    """A bistable stage cycle: its stages, and its nets that gate another stage of the cycle."""
    stages: list
    nets:   list
    vector: dict


def cycles(view):
    """Stage cycles of the stage graph, one a strongly connected part, with their loop nets."""
    graph = view.stage_graph()
    found = []
    for members in nx.strongly_connected_components(graph):
        index = min(members)
        if len(members) == 1 and not graph.has_edge(index, index):
            continue
        gates = {gate for stage in view.stages if stage.index in members for gate in stage.gates}
        nets = sorted(net for stage in view.stages if stage.index in members for net in stage.drives if net in gates)
        found.append((sorted(members), nets))
    return sorted(found)


def holds_both(view, vector, net):
    """Whether the cell, seeded with 0 and with 1 on net, settles with net still at each seed."""
    settled = []
    for seed in (0, 1):
        try:
            settled.append(evaluate(view, vector, {net: seed}).value(net))
        except SwitchError:
            return False
    return settled == [0, 1]


def loops(view):
    """Stage cycles that store: for some input vector, one of their loop nets holds either seeded value.

    A cycle that holds no seed under any vector, such as a chain of transmission-gate
    XOR stages whose pass network gates itself, is combinational.
    """
    found = []
    for members, nets in cycles(view):
        for net in nets:
            vector = next((vector for vector in vectors(view) if holds_both(view, vector, net)), None)
            if vector is not None:
                found.append(Loop(members, nets, vector))
                break
    return found


def stage_order(view, storage=()):
    graph = view.stage_graph()
    owners = {stage.index for stage in view.stages for net in storage if net in stage.nets}
    order = []
    condensed = nx.condensation(graph)
    for component in nx.topological_sort(condensed):
        members = condensed.nodes[component]["members"]
        if len(members) == 1:
            order.extend(members)
            continue
        first = sorted(members & owners) or sorted(members)
        walk = [index for index in nx.bfs_tree(graph.subgraph(members), first[0]) if index != first[0]]
        order.extend(walk + [first[0]])
    return order


def evaluate(view, vector, start=None):
    start = dict(start or {})
    values = {rail: Level(1, True) for rail in view.power_rails}
    values.update({rail: Level(0, True) for rail in view.ground_rails})
    for pin in view.inputs:
        if pin not in vector:
            raise SwitchError(f"{view.name}: vector gives no value for input {pin}")
        values[pin] = Level(int(vector[pin]), True)
    for net, value in start.items():
        values[net] = Level(int(value), True)

    order = stage_order(view, tuple(start))
    limit = SETTLE_FACTOR * len(view.stages)
    count = 0
    while True:
        changed = False
        for index in order:
            count += 1
            for net, level in evaluate_stage(view, view.stages[index], values).items():
                if values.get(net) != level:
                    values[net] = level
                    changed = True
        if not changed:
            break
        if count >= limit:
            raise SwitchError(f"{view.name}: vector {vector} does not settle within {limit} stage evaluations")
    return Evaluation(dict(vector), start, values)


def vectors(view):
    for bits in itertools.product((0, 1), repeat=len(view.inputs)):
        yield dict(zip(view.inputs, bits))
