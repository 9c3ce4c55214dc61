# ----------------------------------------------------------------------------
# liberty/reader.py : written Liberty read back in SI units
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from arc_ledger.liberty import (CONSTRAINT_NAMES, CONSTRAINT_TYPES, CONSTRAINT_VARIABLES, DELAY_VARIABLES,
                                PULSE_TYPES, PULSE_VARIABLES, TABLE_NAMES, UNIT_BASES, LibertyError,
                                capacitance_scale, group_name, load_unit_of, parse_text, real, single,
                                text_of, unit_scale, voltage_map_of)
from arc_ledger.model import Table


# ----------------------------------------------------------------------------
# Attributes
# ----------------------------------------------------------------------------

def flag(value, where: str) -> bool:
    word = text_of(value, where).strip().lower()
    if word not in ("true", "false"):
        raise LibertyError(f"{where}: expected true or false, found {value!r}")
    return word == "true"


def optional_text(group, name: str, where: str):
    value = single(group, name, where, required=False)
    return None if value is None else text_of(value, f"{where} {name}")


def optional_real(group, name: str, where: str, scale: float):
    value = single(group, name, where, required=False)
    return None if value is None else real(value, f"{where} {name}") * scale


def optional_flag(group, name: str, where: str) -> bool:
    value = single(group, name, where, required=False)
    return False if value is None else flag(value, f"{where} {name}")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def row_values(row, where: str) -> np.ndarray:
    text = text_of(row, where).replace("\\\n", " ")
    values = []
    for item in text.split(","):
        try:
            values.append(float(item.strip()))
        except ValueError:
            raise LibertyError(f"{where}: cannot read number {item.strip()!r}") from None
    array = np.array(values)
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{where}: table holds a value that is not finite")
    return array


def index_row(group, name: str, where: str):
    """One index of a table or template, or None where it gives none."""
    rows = single(group, name, where, required=False)
    if rows is None:
        return None
    if not isinstance(rows, list) or len(rows) != 1:
        raise LibertyError(f"{where}: {name} must be one quoted list")
    return row_values(rows[0], f"{where} {name}")


TEMPLATE_KINDS = {DELAY_VARIABLES: "slew by load", CONSTRAINT_VARIABLES: "related by constrained pin slew",
                  PULSE_VARIABLES: "related pin slew alone"}


def read_table(group, templates: dict, variables: tuple, scales: tuple, where: str) -> Table:
    """A table on a template of the given variables, scaled to SI by (index_1, index_2, values).

    Variables ending in None make a one-axis table, whose index_2 is None and
    whose values are one-dimensional.
    """
    template = group_name(group, where)
    if template not in templates:
        raise LibertyError(f"{where}: unknown table template {template!r}")
    found, grid = templates[template]
    if found != variables:
        raise LibertyError(f"{where}: template {template!r} has variables "
                           f"{found}, not {TEMPLATE_KINDS[variables]}")
    one_axis = variables[1] is None

    # a table's own index overrides its template's
    indices = []
    for position, name in enumerate(("index_1", "index_2")):
        own = index_row(group, name, where)
        if one_axis and position == 1:
            if own is not None or grid[1] is not None:
                raise LibertyError(f"{where}: a one-axis table on template {template!r} has an index_2")
            break
        if own is None and grid[position] is None:
            raise LibertyError(f"{where}: no {name} in the table or its template {template!r}")
        indices.append(grid[position] if own is None else own)

    rows = single(group, "values", where)
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{where}: values must be quoted lists")
    values = [row_values(row, f"{where} values") for row in rows]
    if one_axis:
        if len(values) != 1 or values[0].size != indices[0].size:
            raise LibertyError(f"{where}: values do not match {indices[0].size} indices")
        return Table(index_1=indices[0] * scales[0], index_2=None, values=values[0] * scales[2])
    if len(values) != indices[0].size or any(row.size != indices[1].size for row in values):
        raise LibertyError(f"{where}: values do not match {indices[0].size} by "
                           f"{indices[1].size} indices")

    return Table(index_1=indices[0] * scales[0],
                 index_2=indices[1] * scales[1],
                 values=np.array(values) * scales[2])


def read_constraint(timing, related_pin: str, timing_type: str, templates: dict, time_unit: float,
                    where: str) -> dict:
    """A constraint group: tables over the related by the constrained pin's slew, or the related alone."""
    for name in TABLE_NAMES:
        if timing.get_groups(name):
            raise LibertyError(f"{where}: {name} in a {timing_type} group")

    variables = PULSE_VARIABLES if timing_type in PULSE_TYPES else CONSTRAINT_VARIABLES
    constraint = {"related_pin": related_pin, "timing_type": timing_type}
    for name in CONSTRAINT_NAMES:
        tables = timing.get_groups(name)
        if len(tables) > 1:
            raise LibertyError(f"{where}: {name} is given {len(tables)} times")
        constraint[name] = (read_table(tables[0], templates, variables, (time_unit,) * 3, f"{where} {name}")
                            if tables else None)
    if all(constraint[name] is None for name in CONSTRAINT_NAMES):
        raise LibertyError(f"{where}: {timing_type} group holds no constraint table")
    return constraint


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def read_pin(group, templates: dict, units: dict, where: str) -> dict:
    time_unit = units["time_unit"]
    capacitance_unit = units["capacitance_unit"]

    pin = {"direction": text_of(single(group, "direction", where), f"{where} direction")}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        pin[name] = optional_real(group, name, where, capacitance_unit)
    pin["max_transition"] = optional_real(group, "max_transition", where, time_unit)
    for name in ("related_power_pin", "related_ground_pin", "function", "power_down_function"):
        pin[name] = optional_text(group, name, where)
    for name in ("isolation_cell_enable_pin", "isolation_cell_data_pin"):
        pin[name] = optional_flag(group, name, where)

    # delay arcs and constraint groups apart
    pin["timing"], pin["constraints"] = [], []
    for timing in group.get_groups("timing"):
        related_pin = text_of(single(timing, "related_pin", where), f"{where} related_pin")
        timing_type = optional_text(timing, "timing_type", f"{where} timing from {related_pin}")
        if timing_type in CONSTRAINT_TYPES:
            label = f"{where} {timing_type} from {related_pin}"
            pin["constraints"].append(read_constraint(timing, related_pin, timing_type, templates,
                                                      time_unit, label))
            continue

        label = f"{where} arc from {related_pin}"
        for name in CONSTRAINT_NAMES:
            if timing.get_groups(name):
                raise LibertyError(f"{label}: {name} in a {timing_type or 'combinational'} arc")
        arc = {"related_pin": related_pin}
        for name in ("timing_sense", "timing_type", "when", "sdf_cond"):
            arc[name] = optional_text(timing, name, label)
        for name in TABLE_NAMES:
            tables = timing.get_groups(name)
            if len(tables) > 1:
                raise LibertyError(f"{label}: {name} is given {len(tables)} times")
            arc[name] = (read_table(tables[0], templates, DELAY_VARIABLES,
                                    (time_unit, capacitance_unit, time_unit), f"{label} {name}")
                         if tables else None)
        pin["timing"].append(arc)
    return pin


def latch_names(group, where: str) -> tuple:
    """(state, inverse) of a latch group; the inverse is None where the group leaves it out or empty."""
    names = [text_of(value, where) for value in group.args]
    if not 1 <= len(names) <= 2 or not names[0]:
        raise LibertyError(f"{where}: expected one or two variable names, found {group.args!r}")
    return (names[0], names[1] if len(names) == 2 and names[1] else None)


def read_latch(group, where: str):
    """Variable names, enable and data_in of a cell's latch group, or None for a cell without one."""
    latches = group.get_groups("latch")
    if len(latches) > 1:
        raise LibertyError(f"{where}: more than one latch group")
    if not latches:
        return None
    label = f"{where} latch"
    return {
        "names":   latch_names(latches[0], label),
        "enable":  text_of(single(latches[0], "enable", label), label),
        "data_in": text_of(single(latches[0], "data_in", label), label),
    }


def read_cell(group, templates: dict, units: dict, where: str) -> dict:
    leakage_unit = units["leakage_power_unit"]
    cell = {
        "area":               real(single(group, "area", where), f"{where} area"),
        "cell_leakage_power": optional_real(group, "cell_leakage_power", where, leakage_unit),
        "is_isolation_cell":  optional_flag(group, "is_isolation_cell", where),
        "always_on":          optional_flag(group, "always_on", where),
    }

    cell["leakage"] = []
    for leakage in group.get_groups("leakage_power"):
        when = optional_text(leakage, "when", where) or ""
        label = f"{where} leakage_power when {when!r}"
        related_pg_pin = text_of(single(leakage, "related_pg_pin", label),
                                 f"{label} related_pg_pin")
        value = real(single(leakage, "value", label), f"{label} value") * leakage_unit
        cell["leakage"].append((when, related_pg_pin, value))

    cell["pg_pins"] = {}
    for pg_pin in group.get_groups("pg_pin"):
        name = group_name(pg_pin, where)
        label = f"{where} pg_pin {name}"
        if name in cell["pg_pins"]:
            raise LibertyError(f"{label}: given twice")
        cell["pg_pins"][name] = {
            "pg_type":          text_of(single(pg_pin, "pg_type", label), label),
            "voltage_name":     text_of(single(pg_pin, "voltage_name", label), label),
            "related_bias_pin": optional_text(pg_pin, "related_bias_pin", label),
        }

    cell["latch"] = read_latch(group, where)

    cell["pins"] = {}
    for pin in group.get_groups("pin"):
        name = group_name(pin, where)
        if name in cell["pins"]:
            raise LibertyError(f"{where}: pin {name} is given twice")
        cell["pins"][name] = read_pin(pin, templates, units, f"{where} pin {name}")
    return cell


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def read_library(source) -> dict:
    """Parse a Liberty file or text into plain dicts, values in SI units.

    Returns {"name", "units", "voltage_map", "cells"}, each cell holding "area",
    "cell_leakage_power", "leakage" as (when, related_pg_pin, W) tuples,
    "pg_pins", "latch" and "pins"; each pin holds its attributes, "timing", a list
    of delay arcs whose tables are model.Table objects, and "constraints", a list
    of {"related_pin", "timing_type", "rise_constraint", "fall_constraint"} with
    a Table or None each.
    """
    if isinstance(source, Path) or (isinstance(source, str) and source and "{" not in source):
        where = str(source)
        try:
            text = Path(source).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyError(f"{where}: cannot read Liberty file ({error})") from None
    else:
        where = "Liberty text"
        text = source

    library = parse_text(text, where)
    if library.group_name != "library":
        raise LibertyError(f"{where}: top group is {library.group_name!r}, not library")

    units = {}
    for name in ("time_unit", "voltage_unit", "leakage_power_unit"):
        units[name] = unit_scale(text_of(single(library, name, where), where),
                                 UNIT_BASES[name], f"{where}: {name}")
    units["capacitance_unit"] = capacitance_scale(*load_unit_of(library, where), where)
    voltage_map = {name: volts * units["voltage_unit"] for name, volts in voltage_map_of(library, where)}

    templates = {}
    for template in library.get_groups("lu_table_template"):
        name = group_name(template, where)
        label = f"{where}: lu_table_template {name}"
        templates[name] = ((optional_text(template, "variable_1", label),
                            optional_text(template, "variable_2", label)),
                           (index_row(template, "index_1", label), index_row(template, "index_2", label)))

    cells = {}
    for group in library.get_groups("cell"):
        name = group_name(group, where)
        if name in cells:
            raise LibertyError(f"{where}: cell {name} is given twice")
        cells[name] = read_cell(group, templates, units, f"{where}: cell {name}")

    return {
        "name":        group_name(library, where),
        "units":       units,
        "voltage_map": voltage_map,
        "cells":       cells,
    }
