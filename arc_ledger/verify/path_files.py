# ----------------------------------------------------------------------------
# verify/path_files.py : path Verilog files, one chain module each
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import IDENTIFIER, VerifyError


ROOT       = Path(__file__).resolve().parents[2]
PATHS      = ROOT / "verify" / "paths"
UNITS      = {"ps": 1e-12, "ns": 1e-9, "ff": 1e-15, "pf": 1e-12}
TIES       = {"1'b0": 0, "1'b1": 1}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    cell:        str
    name:        str
    connections: dict


@dataclass
class Design:
    """One path file: a chain of cell instances from its launch port to its output port.

    Other input ports are held at a level (held, {port: 0 or 1}) or carry the data that
    the deck writes into a latch before its enable launches the path (prepared).
    """
    name:      str
    source:    str
    module:    str
    launch:    str
    capture:   str
    slew:      float
    load:      tuple
    instances: list
    held:      dict = field(default_factory=dict)
    prepared:  str | None = None


# ----------------------------------------------------------------------------
# Launch slew and end load
# ----------------------------------------------------------------------------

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


def held_port(text, where):
    """(port, level) of a '// held: PORT 0|1' line."""
    match = re.fullmatch(r"([A-Za-z_]\w*)\s+([01])", text.strip())
    if not match:
        raise VerifyError(f"{where}: {text.strip()!r} is no port name followed by 0 or 1")
    return match.group(1), int(match.group(2))


def prepared_port(text, where):
    if not IDENTIFIER.fullmatch(text.strip()):
        raise VerifyError(f"{where}: {text.strip()!r} is no port name")
    return text.strip()


# ----------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------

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
    settings, held = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*//\s*(launch slew|end load|held|prepared)\s*:\s*(.*)", line)
        if not match:
            continue
        if match.group(1) == "held":
            port, level = held_port(match.group(2), f"{where}:{number}")
            if port in held:
                raise VerifyError(f"{where}:{number}: port {port} is held twice")
            held[port] = level
            continue
        if match.group(1) in settings:
            raise VerifyError(f"{where}:{number}: {match.group(1)} is given twice")
        settings[match.group(1)] = (match.group(2), f"{where}:{number}")
    for name in ("launch slew", "end load"):
        if name not in settings:
            raise VerifyError(f"{where}: no '// {name}:' line")
    slew = quantity(*settings["launch slew"])
    load = end_load(*settings["end load"])
    prepared = prepared_port(*settings["prepared"]) if "prepared" in settings else None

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
    if sorted(ports) != sorted(directions) or len(outputs) != 1:
        raise VerifyError(f"{where}: the module needs exactly one output port, and every port declared")
    for port in list(held) + ([prepared] if prepared else []):
        if port not in inputs:
            raise VerifyError(f"{where}: held or prepared port {port} is no input port of the module")
    if prepared in held:
        raise VerifyError(f"{where}: port {prepared} is both held and prepared")
    launches = [name for name in inputs if name not in held and name != prepared]
    if len(launches) != 1:
        raise VerifyError(f"{where}: the module needs exactly one launch input beside its held and prepared ports, "
                          f"found {len(launches)}")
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
    return Design(path.stem, where, module, launches[0], outputs[0], slew, load, instances, held, prepared)


def designs(folder=PATHS):
    files = sorted(Path(folder).glob("*.v"))
    if not files:
        raise VerifyError(f"{folder}: no path file")
    found = [read_design(path) for path in files]
    names = [design.name for design in found]
    if len(set(names)) != len(names):
        raise VerifyError(f"{folder}: two path files share a name")
    return found
