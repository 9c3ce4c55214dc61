# ----------------------------------------------------------------------------
# verify/kit_cell.py : kit subckt ports and shipped pin kinds
# ----------------------------------------------------------------------------

import functools
from dataclasses import dataclass, field

from .. import kit
from . import VerifyError, shipped


POWER_TYPES  = ("primary_power", "backup_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")


@dataclass
class KitCell:
    """Ports in the subckt's order; pg_pin types, pin directions and storage from the shipped Liberty."""
    ports:      list
    reached:    set
    pg_types:   dict
    internal:   list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    storage:    bool = False

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions.get(port) == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions.get(port) == "output"]


def joined_lines(text):
    """The lines of a subckt with continuations joined and comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_scan(text, where):
    """(ports, ports on a device terminal, internal nodes in order) of one kit subckt.

    A line it cannot read stops the check.
    """
    lines = joined_lines(text)
    if len(lines) < 2 or lines[0].split()[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise VerifyError(f"{where}: no .subckt block closed by .ends")
    ports = lines[0].split()[2:]
    terminals = {}
    for line in lines[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) != 6 or words[0][0] not in "Xx" or not words[5].startswith("sky130_fd_pr__"):
            raise VerifyError(f"{where}: cannot read {line.strip()!r} as X drain gate source bulk model")
        terminals.update(dict.fromkeys(words[1:5]))
    return ports, set(terminals) & set(ports), [node for node in terminals if node not in ports]


def shipped_cell(path, name):
    """The cell's parsed group of the kit's shipped Liberty; no value is taken from there."""
    groups = shipped.cell_groups(path, [name])
    if name not in groups:
        raise VerifyError(f"{path}: cell {name}: not in the shipped Liberty")
    return groups[name]


def pg_types_of(group, where):
    kinds = shipped.pg_types(group, where)
    for pin, kind in kinds.items():
        if kind not in POWER_TYPES + GROUND_TYPES:
            raise VerifyError(f"{where} pg_pin {pin}: unknown pg_type {kind!r}")
    if not kinds:
        raise VerifyError(f"{where}: no pg_pin in the shipped Liberty")
    return kinds


def shipped_pg_types(path, name):
    """{pg_pin: pg_type} of a cell in the kit's shipped Liberty."""
    return pg_types_of(shipped_cell(path, name), f"{path}: cell {name}")


@functools.cache
def read_kit_cell(name, corner_name):
    library = kit.library_of(name)
    ports, reached, internal = subckt_scan(kit.subckt_text(library, name),
                                           f"{kit.netlist_path(library)}: .subckt {name}")
    path = kit.liberty_path(library, corner_name)
    group = shipped_cell(path, name)
    where = f"{path}: cell {name}"
    return KitCell(ports, reached, pg_types_of(group, where), internal, shipped.pin_directions(group, where),
                   shipped.stores(group))
