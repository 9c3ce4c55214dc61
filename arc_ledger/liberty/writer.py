# ----------------------------------------------------------------------------
# liberty/writer.py : Liberty text of the characterised cells
# ----------------------------------------------------------------------------

import math
from decimal import Decimal

import numpy as np

from arc_ledger.liberty import (CONSTRAINT_NAMES, CONSTRAINT_TYPES, CONSTRAINT_VARIABLES, DELAY_VARIABLES,
                                PULSE_TYPES, PULSE_VARIABLES, TABLE_NAMES, THRESHOLDS, UNIT_BASES, LibertyError)
from arc_ledger.liberty.header import Header
from arc_ledger.model import Table


DIRECTION_ORDER  = {"input": 0, "output": 1, "inout": 2, "internal": 3}
CONSTRAINT_ORDER = {"setup_falling": 0, "hold_falling": 1, "min_pulse_width": 2}


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def number(value: float, digits: int) -> str:
    """Plain decimal text with a fixed count of significant digits."""
    if value is None or not math.isfinite(value):
        raise LibertyError(f"cannot write value {value!r}")
    text = format(Decimal(f"{value:.{digits}g}"), "f")
    return "0" if Decimal(text) == 0 else text


def quoted(text: str) -> str:
    if '"' in text or "\n" in text or "\\" in text:
        raise LibertyError(f"cannot quote {text!r} in Liberty")
    return f'"{text}"'


class Lines:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, text: str):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name: str, value: str):
        self.add(f"{name} : {value};")

    def open(self, name: str, *args: str):
        self.add(f"{name} ({', '.join(args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table_shape(table: Table, where: str) -> tuple:
    """Point counts of the indices; a table without index_2 has one-dimensional values."""
    indices = [np.asarray(index, dtype=float) for index in (table.index_1, table.index_2) if index is not None]
    values = np.asarray(table.values, dtype=float)
    sizes = tuple(index.size for index in indices)
    if any(index.ndim != 1 for index in indices) or values.shape != sizes:
        raise LibertyError(f"{where}: table of shape {values.shape} does not match "
                           f"indices of {' and '.join(str(size) for size in sizes)} points")
    for label, index in zip(("index_1", "index_2"), indices):
        if index.size < 1:
            raise LibertyError(f"{where}: {label} holds no point")
        if index.size > 1 and not np.all(np.diff(index) > 0):
            raise LibertyError(f"{where}: {label} is not strictly increasing")
    return sizes


def row_text(row, scale: float, digits: int) -> str:
    return quoted(", ".join(number(value / scale, digits) for value in row))


def grid_text(table: Table, header: Header, where: str) -> tuple:
    """The two index rows of a delay table as they are written."""
    if table.index_2 is None:
        raise LibertyError(f"{where}: a delay table needs an index_2")
    table_shape(table, where)
    return row_text(table.index_1, header.time_unit, 6), row_text(table.index_2, header.capacitance_unit, 7)


def constraint_grid(table: Table, timing_type: str, header: Header, where: str) -> tuple:
    """The index rows of a constraint table as written; index_2 is None on a pulse width table."""
    one_axis = table.index_2 is None
    if one_axis != (timing_type in PULSE_TYPES):
        raise LibertyError(f"{where}: a {'one' if one_axis else 'two'}-axis table cannot be written "
                           f"for {timing_type}")
    table_shape(table, where)
    index_2 = None if one_axis else row_text(table.index_2, header.time_unit, 6)
    return row_text(table.index_1, header.time_unit, 6), index_2


def constraint_tables(group, where: str) -> list:
    """[(name, table)] of a constraint group, at least one."""
    if group.timing_type not in CONSTRAINT_TYPES:
        raise LibertyError(f"{where}: {group.timing_type!r} is not a constraint timing type")
    tables = [(name, getattr(group, name)) for name in CONSTRAINT_NAMES if getattr(group, name) is not None]
    if not tables:
        raise LibertyError(f"{where}: constraint group holds no table")
    return tables


def constraint_order(group) -> tuple:
    return (CONSTRAINT_ORDER.get(group.timing_type, len(CONSTRAINT_ORDER)), group.timing_type, group.related_pin)


def write_table(out: Lines, name: str, template: str, grid: tuple, table: Table, time_unit: float):
    out.open(name, quoted(template))
    for label, index in zip(("index_1", "index_2"), grid):
        if index is not None:
            out.add(f"{label} ({index});")

    values = np.asarray(table.values, dtype=float)
    rows = [row_text(row, time_unit, 6) for row in (values if values.ndim == 2 else [values])]
    if len(rows) == 1:
        out.add(f"values ({rows[0]});")
    else:
        out.add(f"values ({rows[0]}, \\")
        for row in rows[1:-1]:
            out.add(f"        {row}, \\")
        out.add(f"        {rows[-1]});")
    out.close()


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def write_pin(out: Lines, pin, header: Header, templates: dict, where: str):
    capacitance_unit = header.capacitance_unit
    time_unit = header.time_unit

    out.open("pin", quoted(pin.name))
    out.attribute("direction", quoted(pin.direction))
    if pin.clock:
        out.attribute("clock", "true")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            out.attribute(name, number(value / capacitance_unit, 7))
    out.attribute("related_power_pin", quoted(pin.related_power_pin))
    out.attribute("related_ground_pin", quoted(pin.related_ground_pin))
    if pin.isolation_cell_enable_pin:
        out.attribute("isolation_cell_enable_pin", "true")
    if pin.isolation_cell_data_pin:
        out.attribute("isolation_cell_data_pin", "true")
    if pin.function:
        out.attribute("function", quoted(pin.function))
    if pin.power_down_function:
        out.attribute("power_down_function", quoted(pin.power_down_function))
    if pin.max_capacitance is not None:
        out.attribute("max_capacitance", number(pin.max_capacitance / capacitance_unit, 7))
    if pin.max_transition is not None:
        out.attribute("max_transition", number(pin.max_transition / time_unit, 6))

    for timing in pin.timing:
        label = f"{where} pin {pin.name} arc from {timing.related_pin}"
        out.open("timing")
        out.attribute("related_pin", quoted(timing.related_pin))
        out.attribute("timing_sense", quoted(timing.timing_sense))
        out.attribute("timing_type", quoted(timing.timing_type))
        if timing.when:
            out.attribute("when", quoted(timing.when))
            out.attribute("sdf_cond", quoted(timing.when))
        for name in TABLE_NAMES:
            table = getattr(timing, name)
            if table is not None:
                grid = grid_text(table, header, f"{label} {name}")
                write_table(out, name, templates[("delay", *grid)], grid, table, time_unit)
        out.close()

    # constraint groups after the delay arcs
    for group in sorted(pin.constraints, key=constraint_order):
        label = f"{where} pin {pin.name} {group.timing_type} from {group.related_pin}"
        out.open("timing")
        out.attribute("related_pin", quoted(group.related_pin))
        out.attribute("timing_type", quoted(group.timing_type))
        for name, table in constraint_tables(group, label):
            grid = constraint_grid(table, group.timing_type, header, f"{label} {name}")
            write_table(out, name, templates[(template_family(grid), *grid)], grid, table, time_unit)
        out.close()
    out.close()


def write_cell(out: Lines, cell, header: Header, templates: dict):
    where = f"cell {cell.name}"
    leakage_unit = header.leakage_power_unit

    out.open("cell", quoted(cell.name))
    out.attribute("area", number(cell.area, 7))
    if cell.cell_leakage_power is not None:
        out.attribute("cell_leakage_power", number(cell.cell_leakage_power / leakage_unit, 7))
    if cell.is_isolation_cell:
        out.attribute("is_isolation_cell", "true")
    if cell.always_on:
        out.attribute("always_on", "true")

    # leakage per state and pg_pin
    for group in sorted(cell.leakage, key=lambda group: (group.related_pg_pin, group.when)):
        out.open("leakage_power")
        if group.when:
            out.attribute("when", quoted(group.when))
        out.attribute("related_pg_pin", quoted(group.related_pg_pin))
        out.attribute("value", number(group.value / leakage_unit, 7))
        out.close()

    for pg_pin in sorted(cell.pg_pins, key=lambda pg_pin: pg_pin.name):
        out.open("pg_pin", quoted(pg_pin.name))
        out.attribute("pg_type", quoted(pg_pin.pg_type))
        out.attribute("voltage_name", quoted(pg_pin.voltage_name))
        if pg_pin.related_bias_pin:
            out.attribute("related_bias_pin", quoted(pg_pin.related_bias_pin))
        out.close()

    if cell.latch is not None:
        out.open("latch", '"IQ","IQ_N"')
        out.attribute("enable", quoted(cell.latch.enable))
        out.attribute("data_in", quoted(cell.latch.data_in))
        out.close()

    for pin in sorted(cell.pins, key=lambda pin: (DIRECTION_ORDER.get(pin.direction, 9), pin.name)):
        if pin.direction not in DIRECTION_ORDER:
            raise LibertyError(f"{where} pin {pin.name}: unknown direction {pin.direction!r}")
        write_pin(out, pin, header, templates, where)
    out.close()


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

TEMPLATE_VARIABLES = {"delay": DELAY_VARIABLES, "constraint": CONSTRAINT_VARIABLES, "pulse": PULSE_VARIABLES}


def template_family(grid: tuple) -> str:
    return "pulse" if grid[1] is None else "constraint"


def template_name(family: str, grid: tuple, number: int) -> str:
    sizes = "x".join(str(index.count(",") + 1) for index in grid if index is not None)
    return f"{family}_template_{sizes}_{number}"


def table_templates(cells, header: Header) -> dict:
    """{(family, index_1, index_2): template name}, one lu_table_template a distinct grid of a family."""
    grids = set()
    for cell in cells:
        for pin in cell.pins:
            where = f"cell {cell.name} pin {pin.name}"
            for timing in pin.timing:
                for name in TABLE_NAMES:
                    table = getattr(timing, name)
                    if table is not None:
                        grids.add(("delay", *grid_text(table, header, f"{where} {name}")))

            kinds = [(group.timing_type, group.related_pin) for group in pin.constraints]
            if len(set(kinds)) != len(kinds):
                raise LibertyError(f"{where}: a constraint group is given twice")
            for group in pin.constraints:
                label = f"{where} {group.timing_type} from {group.related_pin}"
                for name, table in constraint_tables(group, label):
                    grid = constraint_grid(table, group.timing_type, header, f"{label} {name}")
                    grids.add((template_family(grid), *grid))

    # each family numbered on its own, smaller grids first
    size = lambda row: 0 if row is None else row.count(",") + 1
    templates = {}
    for family in TEMPLATE_VARIABLES:
        members = [key for key in grids if key[0] == family]
        ordered = sorted(members, key=lambda key: (size(key[1]), size(key[2]), key[1], key[2] or ""))
        for number, key in enumerate(ordered, start=1):
            templates[key] = template_name(family, key[1:], number)
    return templates


def write_library(header: Header, cells, library_name: str, generator_comment: str) -> str:
    if "*/" in generator_comment or "\n" in generator_comment:
        raise LibertyError(f"generator comment {generator_comment!r} cannot sit in one comment")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError("a cell is given twice")

    out = Lines()
    out.add(f"/* {generator_comment} */")
    out.open("library", quoted(library_name))

    # units
    out.attribute("delay_model", quoted("table_lookup"))
    for name in UNIT_BASES:
        out.attribute(name, quoted(header.units[name]))
    value, unit = header.capacitive_load_unit
    out.add(f"capacitive_load_unit ({number(value, 10)}, {quoted(unit)});")

    # thresholds and nominal values
    for name in THRESHOLDS:
        out.attribute(name, number(header.thresholds[name], 10))
    out.attribute("nom_process", number(header.nom_process, 10))
    out.attribute("nom_temperature", number(header.nom_temperature, 10))
    out.attribute("nom_voltage", number(header.nom_voltage, 10))

    # operating conditions and supplies
    for condition in header.operating_conditions:
        out.open("operating_conditions", quoted(condition.name))
        out.attribute("process", number(condition.process, 10))
        out.attribute("temperature", number(condition.temperature, 10))
        out.attribute("voltage", number(condition.voltage, 10))
        if condition.tree_type:
            out.attribute("tree_type", quoted(condition.tree_type))
        out.close()
    out.attribute("default_operating_conditions", quoted(header.default_operating_conditions))
    for name, volts in sorted(header.voltage_map):
        out.add(f"voltage_map ({quoted(name)}, {number(volts, 10)});")
    out.attribute("default_max_transition", number(header.default_max_transition, 10))

    # table templates
    templates = table_templates(cells, header)
    for (family, *grid), name in templates.items():
        out.open("lu_table_template", quoted(name))
        for position, variable in enumerate(TEMPLATE_VARIABLES[family], start=1):
            # constraint variables are quoted as in the kit's Liberty; delay ones stay bare as before
            if variable is not None:
                out.attribute(f"variable_{position}", variable if family == "delay" else quoted(variable))
        for label, index in zip(("index_1", "index_2"), grid):
            if index is not None:
                out.add(f"{label} ({index});")
        out.close()

    for cell in sorted(cells, key=lambda cell: cell.name):
        write_cell(out, cell, header, templates)
    out.close()
    return "\n".join(out.lines) + "\n"
