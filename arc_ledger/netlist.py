# ----------------------------------------------------------------------------
# netlist.py : kit SPICE and CDL cells read into channel graphs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import networkx as nx
from networkx.algorithms.isomorphism import GraphMatcher

from . import kit


# ----------------------------------------------------------------------------
# Kit tables
# ----------------------------------------------------------------------------

MODEL_PREFIX = "sky130_fd_pr__"

MODELS = {
    "nfet_01v8":         "n",
    "nfet_01v8_lvt":     "n",
    "special_nfet_01v8": "n",
    "nfet_g5v0d10v5":    "n",
    "pfet_01v8":         "p",
    "pfet_01v8_hvt":     "p",
    "pfet_01v8_lvt":     "p",
    "special_pfet_01v8": "p",
    "pfet_g5v0d10v5":    "p",
}

KINDS         = ("spice", "cdl")
DIRECTIONS    = ("I", "O", "B")
TOLERANCE     = 1e-6

SUFFIXES = {
    "t":   1e12,  "g": 1e9,   "meg": 1e6,   "k": 1e3,   "m": 1e-3,
    "u":   1e-6,  "n": 1e-9,  "p":   1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Lines and numbers
# ----------------------------------------------------------------------------

def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(lines, start):
    """Yield (line number, text) from index start with `+` lines joined."""
    number, text = None, None
    for index in range(start, len(lines)):
        line = re.sub(r"(^|\s)\$.*", "", lines[index]).rstrip()
        if line.startswith("+") and text is not None:
            text += " " + line[1:].strip()
            continue
        if text is not None:
            yield number, text
        number, text = index + 1, line.strip()
    if text is not None:
        yield number, text


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def parse_device(text, where):
    tokens     = text.split()
    positional = [token for token in tokens if "=" not in token]
    model      = positional[-1] if len(positional) > 1 else ""
    short      = model[len(MODEL_PREFIX):] if model.startswith(MODEL_PREFIX) else model
    if short not in MODELS:
        raise NetlistError(f"{where}: unknown model {model!r} on {tokens[0]}")
    if len(positional) != 6:
        raise NetlistError(f"{where}: {tokens[0]} needs 4 terminals, has {len(positional) - 2}")

    values = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            values[key.lower()] = value
    sizes = {}
    for key in ("w", "l", "m", "mult"):
        if key not in values:
            if key in ("w", "l"):
                raise NetlistError(f"{where}: {tokens[0]} has no {key}")
            sizes[key] = 1.0
            continue
        try:
            sizes[key] = parse_number(values[key])
        except ValueError:
            raise NetlistError(f"{where}: {tokens[0]} has a garbled {key}={values[key]!r}") from None
    count = sizes["m"] * sizes["mult"]
    if count <= 0 or count != int(count) or sizes["w"] <= 0 or sizes["l"] <= 0:
        raise NetlistError(f"{where}: {tokens[0]} has a bad size or multiplier")

    # Both kit forms give the bare number in um: SPICE 650000u is 0.65 and
    # the models' `.option scale=1u` makes it 0.65 um, CDL writes w=0.65.
    drain, gate, source, bulk = positional[1:5]
    return {
        "name":     tokens[0],
        "model":    MODEL_PREFIX + short,
        "polarity": MODELS[short],
        "drain":    drain,
        "gate":     gate,
        "source":   source,
        "bulk":     bulk,
        "w":        sizes["w"] * count,
        "l":        sizes["l"],
        "fingers":  int(count),
        "finger_w": sizes["w"],
        "values":   values,
    }


# ----------------------------------------------------------------------------
# Cell reader
# ----------------------------------------------------------------------------

def subckt_body(path, cell, kind=None):
    """Ports, PININFO and devices in file order of one subckt, every line checked."""
    path = Path(path)
    kind = kind or ("cdl" if path.suffix.lower() == ".cdl" else "spice")
    if kind not in KINDS:
        raise NetlistError(f"{path}: unknown netlist kind {kind!r}")
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist ({error.strerror})") from None
    lines = text.splitlines()

    header = re.compile(r"\s*\.subckt\s+" + re.escape(cell) + r"(\s|$)", re.I)
    start  = next((index for index, line in enumerate(lines) if header.match(line)), None)
    if start is None:
        raise NetlistError(f"{path}: subckt {cell} not found{kit.cut_note(text)}")

    ports, pininfo, pininfo_line, devices, closed = None, None, None, [], False
    for number, line in logical_lines(lines, start):
        where = f"{path}:{number}"
        lower = line.lower()
        if ports is None:
            ports = line.split()[2:]
        elif lower.startswith(".ends"):
            name = line.split()[1:]
            if name and name[0].lower() != cell.lower():
                raise NetlistError(f"{where}: .ends {name[0]} closes subckt {cell}")
            closed = True
            break
        elif lower.startswith("*.pininfo") and kind == "cdl":
            pininfo, pininfo_line = parse_pininfo(line, ports, where), number
        elif not line or line.startswith("*"):
            continue
        elif lower.startswith(".subckt"):
            raise NetlistError(f"{where}: subckt {cell} has no .ends")
        elif line[0] in "XxMm":
            devices.append((number, parse_device(line, where)))
        else:
            raise NetlistError(f"{where}: unknown model or statement {line.split()[0]!r}")
    if not closed:
        raise NetlistError(f"{path}:{start + 1}: subckt {cell} has no .ends{kit.cut_note(text)}")
    return path, start, ports, pininfo, pininfo_line, devices


def read_cell(path, cell, kind=None):
    path, start, ports, pininfo, pininfo_line, devices = subckt_body(path, cell, kind)

    # where a PININFO check points: its own line, or the .subckt line when there is none
    at = f"{path}:{pininfo_line or start + 1}"
    graph = nx.MultiGraph(name=cell, ports=ports, path=str(path), pininfo=pininfo, pininfo_at=at)
    graph.add_nodes_from(ports)
    merge_fingers(graph, devices)
    return graph


def read_devices(path, cell, kind=None):
    """The devices of one subckt in file order, one entry a device line, parallel fingers kept apart."""
    _, _, _, _, _, devices = subckt_body(path, cell, kind)
    return [dict(device, line=number) for number, device in devices]


def parse_pininfo(text, ports, where):
    pininfo = {}
    for token in text.split()[1:]:
        port, _, direction = token.rpartition(":")
        if port not in ports or direction not in DIRECTIONS:
            raise NetlistError(f"{where}: garbled PININFO entry {token!r}")
        pininfo[port] = direction
    return pininfo


def merge_fingers(graph, devices):
    groups = {}
    for number, device in devices:
        channel = frozenset((device["drain"], device["source"]))
        key     = (device["model"], device["gate"], device["bulk"], round(device["l"], 6), channel)
        groups.setdefault(key, []).append((number, device))

    for members in groups.values():
        number, first = members[0]
        graph.add_nodes_from((first["gate"], first["bulk"]))
        graph.add_edge(
            first["drain"], first["source"], key=first["name"],
            model=first["model"], polarity=first["polarity"],
            gate=first["gate"], bulk=first["bulk"],
            w=sum(device["w"] for _, device in members), l=first["l"],
            fingers=sum(device["fingers"] for _, device in members),
            devices=[device["name"] for _, device in members], line=number,
        )


# ----------------------------------------------------------------------------
# Kit lookup
# ----------------------------------------------------------------------------

def kit_path(kit_library, kind="spice"):
    if kind not in KINDS:
        raise NetlistError(f"unknown netlist kind {kind!r}")
    try:
        return kit.netlist_path(kit_library, kind)
    except kit.KitError as error:
        raise NetlistError(str(error)) from None


def kit_netlist(kit_library, cell, kind="spice"):
    return read_cell(kit_path(kit_library, kind), cell, kind)


def kit_devices(kit_library, cell, kind="spice"):
    return read_devices(kit_path(kit_library, kind), cell, kind)


# ----------------------------------------------------------------------------
# Isomorphism
# ----------------------------------------------------------------------------

def device_graph(graph):
    """Bipartite view: one node per merged device, linked to its nets by role."""
    ports  = set(graph.graph["ports"])
    helper = nx.Graph()
    for net in graph.nodes:
        helper.add_node(("net", net), port=net if net in ports else None)
    for drain, source, key, data in graph.edges(keys=True, data=True):
        device = ("device", key)
        helper.add_node(device, model=data["model"], w=data["w"], l=data["l"], fingers=data["fingers"])
        for net, role in ((drain, "ch"), (source, "ch"), (data["gate"], "g"), (data["bulk"], "b")):
            node  = ("net", net)
            roles = helper.edges[device, node]["roles"] if helper.has_edge(device, node) else ()
            helper.add_edge(device, node, roles=tuple(sorted(roles + (role,))))
    return helper


def match_node(first, second):
    if "model" in first or "model" in second:
        return (first.get("model") == second.get("model")
                and first.get("fingers") == second.get("fingers")
                and abs(first["w"] - second["w"]) <= TOLERANCE
                and abs(first["l"] - second["l"]) <= TOLERANCE)
    return first["port"] == second["port"]


def mismatch(first, second):
    """Reason the two merged graphs differ, or None when they match."""
    if set(first.graph["ports"]) != set(second.graph["ports"]):
        return f"ports differ: {first.graph['ports']} against {second.graph['ports']}"
    if first.number_of_edges() != second.number_of_edges():
        return f"{first.number_of_edges()} devices against {second.number_of_edges()}"
    matcher = GraphMatcher(device_graph(first), device_graph(second), node_match=match_node,
                           edge_match=lambda one, two: one["roles"] == two["roles"])
    if not matcher.is_isomorphic():
        return "no device mapping with ports fixed and equal sizes"
    return None


def isomorphic(first, second):
    return mismatch(first, second) is None
