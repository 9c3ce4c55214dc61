# ----------------------------------------------------------------------------
# verify/path_files.py : path Verilog files, one chain module each
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import IDENTIFIER, VerifyError


ROOT        = Path(__file__).resolve().parents[2]
PATHS       = ROOT / "verify" / "paths"
UNITS       = {"ps": 1e-12, "ns": 1e-9, "ff": 1e-15, "pf": 1e-12}
TIES        = {"1'b0": 0, "1'b1": 1}
CHAIN_LINES = ("launch slew", "end load", "held", "prepared")
LATCH_LINES = ("constraint", "clock")
CHECKS      = ("setup_falling", "hold_falling")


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


@dataclass
class ConstraintDesign:
    """One constraint path file: a latch alone, its data and clock pins on input ports, its output on the capture port."""
    name:      str
    source:    str
    module:    str
    data:      str
    clock:     str
    capture:   str
    checks:    tuple
    instances: list

    @property
    def instance(self):
        return self.instances[0]

    def pin_on(self, port):
        return next(pin for pin, net in self.instance.connections.items() if net == port)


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


def comment_lines(text, where):
    """[(name, value, where)] of the setting comments of a path file."""
    names = "|".join(CHAIN_LINES + LATCH_LINES)
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(rf"\s*//\s*({names})\s*:\s*(.*)", line)
        if match:
            found.append((match.group(1), match.group(2), f"{where}:{number}"))
    return found


def module_parts(text, where):
    """(module, ports, {port: direction}, wires, instances) of a path file's one module."""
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

    if sorted(ports) != sorted(directions):
        raise VerifyError(f"{where}: every port of the module must be declared, and only those")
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
    return module, ports, directions, wires, instances


def read_design(path):
    """A path file: a chain of plain cell instances, or a latch alone where a '// constraint:' line names its checks."""
    path = Path(path)
    where = str(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerifyError(f"{where}: cannot read path file ({error})") from None
    settings = comment_lines(text, where)
    parts = module_parts(text, where)
    if any(name == "constraint" for name, _, _ in settings):
        return constraint_design(path, settings, parts)
    return chain_design(path, settings, parts)


def chain_design(path, settings, parts):
    where = str(path)
    module, ports, directions, wires, instances = parts

    # settings
    single, held = {}, {}
    for name, value, place in settings:
        if name in LATCH_LINES:
            raise VerifyError(f"{place}: '{name}' is a line of a constraint path file, which needs a "
                              f"'// constraint:' line")
        if name == "held":
            port, level = held_port(value, place)
            if port in held:
                raise VerifyError(f"{place}: port {port} is held twice")
            held[port] = level
            continue
        if name in single:
            raise VerifyError(f"{place}: {name} is given twice")
        single[name] = (value, place)
    for name in ("launch slew", "end load"):
        if name not in single:
            raise VerifyError(f"{where}: no '// {name}:' line")
    slew = quantity(*single["launch slew"])
    load = end_load(*single["end load"])
    prepared = prepared_port(*single["prepared"]) if "prepared" in single else None

    inputs = [name for name in ports if directions[name] == "input"]
    outputs = [name for name in ports if directions[name] == "output"]
    if len(outputs) != 1:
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
    return Design(path.stem, where, module, launches[0], outputs[0], slew, load, instances, held, prepared)


def constraint_design(path, settings, parts):
    """A latch alone whose data pin's setup and hold at the clock pin are timed."""
    where = str(path)
    module, ports, directions, wires, instances = parts
    single = {}
    for name, value, place in settings:
        if name in CHAIN_LINES:
            raise VerifyError(f"{place}: '{name}' is a line of a chain path file, not of a constraint path file")
        if name in single:
            raise VerifyError(f"{place}: {name} is given twice")
        single[name] = (value, place)
    if "clock" not in single:
        raise VerifyError(f"{where}: no '// clock:' line")

    checks = single["constraint"][0].split()
    place = single["constraint"][1]
    if not checks or len(set(checks)) != len(checks) or any(check not in CHECKS for check in checks):
        raise VerifyError(f"{place}: {single['constraint'][0].strip()!r} must name one or more of "
                          f"{', '.join(CHECKS)}, each once")
    clock = single["clock"][0].strip()
    inputs = [name for name in ports if directions[name] == "input"]
    outputs = [name for name in ports if directions[name] == "output"]
    if clock not in inputs:
        raise VerifyError(f"{single['clock'][1]}: clock {clock!r} is no input port of the module")
    if len(inputs) != 2 or len(outputs) != 1 or wires:
        raise VerifyError(f"{where}: a constraint path holds a clock and a data input port, one output port and "
                          f"no wire")
    if len(instances) != 1:
        raise VerifyError(f"{where}: a constraint path holds one cell instance, found {len(instances)}")
    nets = sorted(instances[0].connections.values())
    if nets != sorted(ports):
        raise VerifyError(f"{where}: {instances[0].name} must connect each port of the module to one pin, and no "
                          f"pin to a constant")
    data = next(name for name in inputs if name != clock)
    return ConstraintDesign(path.stem, where, module, data, clock, outputs[0], tuple(checks), instances)


def path_names(folder=PATHS):
    """Stems of the path files of a folder."""
    files = sorted(Path(folder).glob("*.v"))
    if not files:
        raise VerifyError(f"{folder}: no path file")
    return [path.stem for path in files]


def designs(folder=PATHS, names=None):
    """Every path file of the folder, or those of the named stems; an unknown name stops the check."""
    known = path_names(folder)
    if names:
        unknown = [name for name in dict.fromkeys(names) if name not in known]
        if unknown:
            raise VerifyError(f"--path {unknown[0]}: no path file {unknown[0]}.v in {folder} (known: "
                              f"{', '.join(known)})")
        known = [name for name in known if name in names]
    return [read_design(Path(folder) / f"{name}.v") for name in known]
