# ----------------------------------------------------------------------------
# liberty/header.py : header of the shipped kit Liberty
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from arc_ledger.liberty import (THRESHOLDS, UNIT_BASES, LibertyError, capacitance_scale, group_name,
                                load_unit_of, open_text, parse_text, real, single, text_of, unit_scale,
                                voltage_map_of)


CELL_START = re.compile(r"\s*cell\s*\(")


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

@dataclass
class OperatingConditions:
    name:        str
    process:     float
    temperature: float
    voltage:     float
    tree_type:   str | None = None


@dataclass
class Header:
    source:                       str
    units:                        dict
    capacitive_load_unit:         tuple
    thresholds:                   dict
    nom_process:                  float
    nom_temperature:              float
    nom_voltage:                  float
    operating_conditions:         list
    default_operating_conditions: str
    voltage_map:                  list
    default_max_transition:       float

    def scale(self, unit: str) -> float:
        return unit_scale(self.units[unit], UNIT_BASES[unit], self.source)

    @property
    def time_unit(self) -> float:
        return self.scale("time_unit")

    @property
    def voltage_unit(self) -> float:
        return self.scale("voltage_unit")

    @property
    def current_unit(self) -> float:
        return self.scale("current_unit")

    @property
    def leakage_power_unit(self) -> float:
        return self.scale("leakage_power_unit")

    @property
    def resistance_unit(self) -> float:
        return self.scale("pulling_resistance_unit")

    @property
    def capacitance_unit(self) -> float:
        value, unit = self.capacitive_load_unit
        return capacitance_scale(value, unit, self.source)

    @property
    def voltages(self) -> dict:
        return {name: value * self.voltage_unit for name, value in self.voltage_map}

    @property
    def default_max_transition_seconds(self) -> float:
        return self.default_max_transition * self.time_unit


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def header_text(path: Path) -> str:
    """Text before the first cell group, with the library brace closed."""
    handle = open_text(path)

    lines = []
    closed = False
    with handle:
        try:
            for line in handle:
                if CELL_START.match(line):
                    closed = True
                    break
                lines.append(line)
        except (OSError, EOFError, UnicodeDecodeError) as error:
            raise LibertyError(f"{path}: Liberty header cannot be read ({error})") from None

    return "".join(lines) + ("}\n" if closed else "")


def read_header(path) -> Header:
    path = Path(path)
    where = str(path)
    library = parse_text(header_text(path), where)
    if library.group_name != "library":
        raise LibertyError(f"{where}: top group is {library.group_name!r}, not library")

    # units
    units = {}
    for name, base in UNIT_BASES.items():
        units[name] = text_of(single(library, name, where), f"{where}: {name}")
        unit_scale(units[name], base, f"{where}: {name}")

    capacitive_load_unit = load_unit_of(library, where)

    # thresholds and nominal values
    thresholds = {name: real(single(library, name, where), f"{where}: {name}")
                  for name in THRESHOLDS}
    nominal = {name: real(single(library, name, where), f"{where}: {name}")
               for name in ("nom_process", "nom_temperature", "nom_voltage")}

    # operating conditions
    conditions = []
    for group in library.get_groups("operating_conditions"):
        name = group_name(group, where)
        label = f"{where}: operating_conditions {name}"
        tree_type = single(group, "tree_type", label, required=False)
        conditions.append(OperatingConditions(
            name=name,
            process=real(single(group, "process", label), f"{label}: process"),
            temperature=real(single(group, "temperature", label), f"{label}: temperature"),
            voltage=real(single(group, "voltage", label), f"{label}: voltage"),
            tree_type=None if tree_type is None else text_of(tree_type, label),
        ))
    if not conditions:
        raise LibertyError(f"{where}: missing operating_conditions group")

    default_conditions = text_of(single(library, "default_operating_conditions", where),
                                 f"{where}: default_operating_conditions")
    if default_conditions not in [condition.name for condition in conditions]:
        raise LibertyError(f"{where}: default_operating_conditions {default_conditions!r} "
                           f"names no operating_conditions group")

    voltage_map = voltage_map_of(library, where)
    max_transition = real(single(library, "default_max_transition", where),
                          f"{where}: default_max_transition")

    return Header(
        source=where,
        units=units,
        capacitive_load_unit=capacitive_load_unit,
        thresholds=thresholds,
        nom_process=nominal["nom_process"],
        nom_temperature=nominal["nom_temperature"],
        nom_voltage=nominal["nom_voltage"],
        operating_conditions=conditions,
        default_operating_conditions=default_conditions,
        voltage_map=voltage_map,
        default_max_transition=max_transition,
    )
