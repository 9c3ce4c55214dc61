# ----------------------------------------------------------------------------
# geometry.py : diffusion geometry of kit fingers from the netlist
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import networkx as nx

from . import kit, netlist


MODES = ("chain", "uniform", "junction")

# The models read ad, as, pd, ps, sa and sb under `.option scale=1u` like w and l:
# a bare 0.265 is 0.265 um (and 0.265 um^2 for an area), so every figure here is
# written in um, as the kit SPICE writes w and l.
EXTENSION_KEYS = ("sa", "sb")
SPACING_KEY    = "sd"


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Spacing:
    extension: float        # gate edge to the outer diffusion edge (CDL sa, sb)
    gap:       float        # between neighbouring gates on one diffusion (CDL sd)


@dataclass(frozen=True)
class Finger:
    name:     str
    width:    float
    length:   float
    area:     float         # ad and as
    perim:    float         # pd and ps
    sa:       float | None
    sb:       float | None
    position: int | None    # place in its strip, from one end
    strip:    int | None    # fingers in the strip

    def parameters(self):
        figures = (("ad", self.area), ("as", self.area), ("pd", self.perim), ("ps", self.perim),
                   ("sa", self.sa), ("sb", self.sb))
        return " ".join(f"{key}={value:.6g}" for key, value in figures if value is not None)


# ----------------------------------------------------------------------------
# CDL spacings
# ----------------------------------------------------------------------------

def cdl_spacing(path, cell):
    """The CDL's diffusion extension and gate spacing of a cell; every device must give the same."""
    found = set()
    for device in netlist.read_devices(path, cell, "cdl"):
        where = f"{path}:{device['line']}: {device['name']}"
        values = device["values"]
        missing = [key for key in (*EXTENSION_KEYS, SPACING_KEY) if key not in values]
        if missing:
            raise GeometryError(f"{where} gives no {', '.join(missing)}")
        try:
            sa, sb, sd = (netlist.parse_number(values[key]) for key in (*EXTENSION_KEYS, SPACING_KEY))
        except ValueError as error:
            raise GeometryError(f"{where}: {error}") from None
        if sa != sb:
            raise GeometryError(f"{where} gives sa={sa:g} and sb={sb:g}; one extension is expected")
        found.add((sa, sd))
    if len(found) != 1:
        raise GeometryError(f"{path}: cell {cell} gives {len(found)} sets of sa, sb and sd; one is expected")
    extension, gap = found.pop()
    return Spacing(extension, gap)


# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

def strips(devices):
    """Fingers in strip order, as lists of devices; as few strips as the shared diffusion nets allow.

    Fingers of one polarity and bulk form a multigraph whose nodes are the diffusion nets and
    whose edges are the fingers. A strip alternates net, finger, net, so it is a trail of
    that graph, and each component needs max(1, odd nodes / 2) trails. The odd nodes are
    paired in order of first use by added edges, and the Euler circuit is cut at them.
    """
    groups = {}
    for index, device in enumerate(devices):
        groups.setdefault((device["polarity"], device["bulk"]), []).append(index)

    found = []
    for members in groups.values():
        for component in components(devices, members):
            found += component_strips(devices, component)
    return [[devices[index] for index in strip] for strip in found]


def strip_text(strip):
    """A strip written as net, finger, net, ...; the first end that walks the whole strip."""
    first = strip[0]
    for net in (first["drain"], first["source"]):
        words = [net]
        for device in strip:
            if net not in (device["drain"], device["source"]):
                break
            net = device["source"] if device["drain"] == net else device["drain"]
            words += [device["name"], net]
        else:
            return " ".join(words)
    raise GeometryError(f"fingers {', '.join(device['name'] for device in strip)} form no strip")


def components(devices, members):
    """Finger indices of each connected group of shared diffusion nets, groups in file order."""
    graph = nx.MultiGraph()
    for index in members:
        graph.add_edge(devices[index]["drain"], devices[index]["source"], key=index)
    return sorted(sorted(key for *_, key in graph.subgraph(nets).edges(keys=True))
                  for nets in nx.connected_components(graph))


def component_strips(devices, members):
    edges = [(devices[index]["drain"], devices[index]["source"], index) for index in members]
    nets, degree = [], {}
    for drain, source, _ in edges:
        for net in (drain, source):
            if net not in degree:
                nets.append(net)
                degree[net] = 0
            degree[net] += 1

    # pair the odd nets in order of first use with added edges
    odd = [net for net in nets if degree[net] % 2]
    added = [(odd[number], odd[number + 1], None) for number in range(0, len(odd), 2)]
    edges += added

    adjacency = {net: [] for net in nets}
    for number, (first, second, _) in enumerate(edges):
        adjacency[first].append(number)
        if second != first:
            adjacency[second].append(number)

    circuit = euler_circuit(edges, adjacency, odd[0] if odd else nets[0])
    if not added:
        return [[edges[number][2] for number in circuit]]

    # cut the circuit at the added edges
    first_added = next(place for place, number in enumerate(circuit) if edges[number][2] is None)
    rotated = circuit[first_added + 1:] + circuit[:first_added + 1]
    found, current = [], []
    for number in rotated:
        if edges[number][2] is None:
            if current:
                found.append(current)
            current = []
        else:
            current.append(edges[number][2])
    return found


def euler_circuit(edges, adjacency, start):
    """Edge numbers of an Euler circuit from start (Hierholzer).

    At each net the walk takes a finger before an added edge, then a finger that leads
    on to a net other than the one it came from, then the first in file order. A series
    stack then interleaves its fingers (power, A, mid, B, out, B, mid, A, power), as
    standard cells draw a stack of several fingers.
    """
    used = [False] * len(edges)
    stack = [(start, None, None)]
    popped = []
    while stack:
        net, arrived, previous = stack[-1]
        free = [number for number in adjacency[net] if not used[number]]
        if not free:
            popped.append(arrived)
            stack.pop()
            continue

        def rank(number):
            first, second, index = edges[number]
            other = second if first == net else first
            return (index is None, other == previous and other != net, number)

        chosen = min(free, key=rank)
        used[chosen] = True
        first, second, _ = edges[chosen]
        stack.append((second if first == net else first, chosen, net))
    return [number for number in reversed(popped) if number is not None]


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

def junction(width, spacing):
    """(area, perimeter) of one drain or source: the diffusion extension times the width, and its rim."""
    return spacing.extension * width, 2 * (width + spacing.extension)


def fingers(devices, spacing, mode="chain"):
    """{device name: Finger} of every device line.

    chain: sa and sb count from each end of the finger's strip. uniform: sa = sb = the
    CDL's extension on every finger, as the CDL writes them. junction: no sa and sb,
    which leaves the models' stress terms off.
    """
    if mode not in MODES:
        raise GeometryError(f"unknown geometry mode {mode!r}, expected one of {', '.join(MODES)}")
    places = {}
    if mode == "chain":
        several = [device["name"] for device in devices if device["fingers"] != 1]
        if several:
            raise GeometryError(f"{', '.join(several)}: a line with m or mult over 1 holds fingers whose strip "
                                f"places the netlist does not give")
        for strip in strips(devices):
            for position, device in enumerate(strip):
                places[device["name"]] = (position, len(strip))

    found = {}
    for device in devices:
        width, length = device["finger_w"], device["l"]
        area, perim = junction(width, spacing)
        if mode == "chain":
            # Strip end to this gate: the end extension (CDL sa, which holds the end
            # contact), then one gate length and one gap (CDL sd) for every finger
            # between. The CDL gives a single sd, so a gap on a contacted net and one on
            # a net without a contact are both taken as sd.
            position, count = places[device["name"]]
            pitch = length + spacing.gap
            sa = spacing.extension + position * pitch
            sb = spacing.extension + (count - 1 - position) * pitch
        elif mode == "uniform":
            position, count = None, None
            sa = sb = spacing.extension
        else:
            position, count, sa, sb = None, None, None, None
        found[device["name"]] = Finger(device["name"], width, length, area, perim, sa, sb, position, count)
    return found


# ----------------------------------------------------------------------------
# Study subckt
# ----------------------------------------------------------------------------

def cell_text(library, cell, mode="chain"):
    """The kit SPICE subckt of a cell with every device line given ad, as, pd, ps, sa and sb."""
    path = netlist.kit_path(library, "spice")
    devices = netlist.read_devices(path, cell, "spice")
    placed = fingers(devices, cdl_spacing(netlist.kit_path(library, "cdl"), cell), mode)

    text = kit.subckt_text(library, cell)
    lines, seen = [], set()
    for _, line in netlist.logical_lines(text.splitlines(), 0):
        name = line.split()[0] if line else ""
        if name and name[0] in "XxMm":
            if name not in placed:
                raise GeometryError(f"{path}: {cell} line {name} is no device the reader found")
            lines.append(f"{line} {placed[name].parameters()}")
            seen.add(name)
        else:
            lines.append(line)
    if seen != set(placed):
        raise GeometryError(f"{path}: {cell} devices {sorted(set(placed) - seen)} are not in its subckt text")
    return "\n".join(lines)
