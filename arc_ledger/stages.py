# ----------------------------------------------------------------------------
# stages.py : channel-connected stages and supply domains
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import networkx as nx


PG_TYPES = {
    "VPWR":  "primary_power",
    "KAPWR": "backup_power",
    "VGND":  "primary_ground",
    "VPB":   "nwell",
    "VNB":   "pwell",
}
POWER_TYPES  = ("primary_power", "backup_power")
GROUND_TYPES = ("primary_ground",)
BULK_TYPES   = ("nwell", "pwell")
RAISED_TYPES = ("primary_power", "backup_power", "nwell")


class StageError(ValueError):
    pass


def rail_level(kind, vdd):
    """Voltage of a pg_pin of this pg_type: the supply for power and nwell rails, 0 otherwise."""
    return vdd if kind in RAISED_TYPES else 0.0


@dataclass
class Stage:
    index:   int
    nets:    list
    devices: list
    gates:   list
    drives:  list
    powers:  list
    grounds: list

    @property
    def domain(self):
        return (self.powers[0] if self.powers else None,
                self.grounds[0] if self.grounds else None)


@dataclass
class CellView:
    name:          str
    graph:         nx.MultiGraph
    supplies:      dict
    inputs:        list
    outputs:       list
    stages:        list
    driver:        dict
    related_power: dict = field(default_factory=dict)
    related_ground: dict = field(default_factory=dict)
    related_bias:  dict = field(default_factory=dict)
    unconnected:   list = field(default_factory=list)
    always_on:     bool = False

    def pg_type(self, rail):
        return self.supplies[rail]

    @property
    def power_rails(self):
        return [rail for rail, kind in self.supplies.items() if kind in POWER_TYPES]

    @property
    def ground_rails(self):
        return [rail for rail, kind in self.supplies.items() if kind in GROUND_TYPES]

    def power_down_function(self, pin):
        power, ground = self.related_power[pin], self.related_ground[pin]
        return f"(!{power} | {ground})"

    def stage_graph(self):
        graph = nx.DiGraph()
        graph.add_nodes_from(stage.index for stage in self.stages)
        owner = {net: stage.index for stage in self.stages for net in stage.nets}
        for stage in self.stages:
            for gate in stage.gates:
                if gate in owner:
                    graph.add_edge(owner[gate], stage.index)
        return graph


# ----------------------------------------------------------------------------
# Derivation
# ----------------------------------------------------------------------------

def supply_types(graph, voltage_names):
    """{rail: pg_type} for the ports that the header's voltage_map names."""
    supplies = {}
    for port in graph.graph["ports"]:
        if port not in voltage_names:
            continue
        if port not in PG_TYPES:
            raise StageError(f"{graph.graph['name']}: supply port {port} has no known pg_type")
        supplies[port] = PG_TYPES[port]
    return supplies


def check_directions(view, pininfo, where):
    """Hold the derived direction of every port against the CDL's PININFO (I, O or B)."""
    if pininfo is None:
        raise StageError(f"{where}: {view.name} has no PININFO line")
    ports = view.graph.graph["ports"]
    if set(pininfo) != set(ports):
        raise StageError(f"{where}: PININFO of {view.name} names {sorted(pininfo)}, the cell has ports {sorted(ports)}")
    expected = {pin: ("I",) for pin in view.inputs}
    expected.update({pin: ("O",) for pin in view.outputs})
    expected.update({pin: ("I", "B") for pin in view.supplies})
    for port in ports:
        if pininfo[port] not in expected[port]:
            raise StageError(f"{where}: PININFO gives {view.name} {port} as {pininfo[port]}, "
                             f"switch level expects {' or '.join(expected[port])}")


def build(graph, voltage_names):
    name = graph.graph["name"]
    supplies = supply_types(graph, voltage_names)
    ports = graph.graph["ports"]

    # Channel components
    inner = nx.Graph()
    for net in graph.nodes:
        if net not in supplies:
            inner.add_node(net)
    for first, second, key in graph.edges(keys=True):
        if first in supplies and second in supplies:
            raise StageError(f"{name}: device {key} joins two supplies, {first} and {second}")
        if first not in supplies and second not in supplies:
            inner.add_edge(first, second)
    channel_nets = {net for edge in graph.edges for net in edge[:2] if net not in supplies}
    components = [sorted(part) for part in nx.connected_components(inner) if set(part) & channel_nets]
    components.sort()

    gate_nets = {data["gate"] for *_, data in graph.edges(data=True)}
    owner = {net: index for index, part in enumerate(components) for net in part}
    stages = []
    for index, nets in enumerate(components):
        members = set(nets)
        devices = sorted(key for first, second, key in graph.edges(keys=True)
                         if first in members or second in members)
        touched = {net for first, second, key in graph.edges(keys=True) if key in devices for net in (first, second)}
        gates = sorted({data["gate"] for first, second, key, data in graph.edges(keys=True, data=True) if key in devices})
        drives = sorted(net for net in nets if net in gate_nets or net in ports)
        powers = sorted(rail for rail in touched if supplies.get(rail) in POWER_TYPES)
        grounds = sorted(rail for rail in touched if supplies.get(rail) in GROUND_TYPES)
        if len(powers) > 1 or len(grounds) > 1:
            raise StageError(f"{name}: stage of {nets[0]} reaches rails {powers + grounds}; one power and one ground are expected")
        stages.append(Stage(index, nets, devices, gates, drives, powers, grounds))

    # Port roles
    inputs, outputs = [], []
    for port in ports:
        if port in supplies:
            continue
        if port in owner:
            outputs.append(port)
        elif port in gate_nets:
            inputs.append(port)
        else:
            raise StageError(f"{name}: port {port} is neither supply, gate nor channel")
    driver = {port: stages[owner[port]] for port in outputs}
    view = CellView(name, graph, supplies, inputs, outputs, stages, driver)

    # Domains
    for port in outputs:
        power, ground = driver[port].domain
        if power is None or ground is None:
            raise StageError(f"{name}: output {port} is driven by a stage without a power and a ground rail")
        view.related_power[port], view.related_ground[port] = power, ground
    for port in inputs:
        domains = {stage.domain for stage in stages if port in stage.gates}
        if len(domains) != 1:
            raise StageError(f"{name}: input {port} reaches gates in {len(domains)} supply domains {sorted(map(str, domains))}")
        view.related_power[port], view.related_ground[port] = domains.pop()

    # Bias and unconnected rails
    for rail, kind in supplies.items():
        if kind in BULK_TYPES:
            continue
        bulks = sorted({data["bulk"] for first, second, data in graph.edges(data=True) if rail in (first, second)})
        if not bulks:
            view.unconnected.append(rail)
            continue
        if len(bulks) > 1:
            raise StageError(f"{name}: devices on {rail} sit in several bulks {bulks}")
        view.related_bias[rail] = bulks[0]
    for rail, kind in supplies.items():
        if kind in BULK_TYPES and not any(data["bulk"] == rail for *_, data in graph.edges(data=True)):
            view.unconnected.append(rail)

    view.always_on = all(supplies[stage.domain[0]] == "backup_power" for stage in stages if stage.domain[0])
    return view
