# ----------------------------------------------------------------------------
# liberty/writer.py : Liberty text of the characterised cells
# ----------------------------------------------------------------------------

import math
from decimal import Decimal

import numpy as np

from arc_ledger.liberty import TABLE_NAMES, THRESHOLDS, UNIT_BASES, LibertyError
from arc_ledger.liberty.header import Header
from arc_ledger.model import Table


DIRECTION_ORDER = {"input": 0, "output": 1, "inout": 2, "internal": 3}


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
    index_1 = np.asarray(table.index_1, dtype=float)
    index_2 = np.asarray(table.index_2, dtype=float)
    values = np.asarray(table.values, dtype=float)
    if index_1.ndim != 1 or index_2.ndim != 1 or values.shape != (index_1.size, index_2.size):
        raise LibertyError(f"{where}: table of shape {values.shape} does not match "
                           f"indices of {index_1.size} and {index_2.size} points")
    for label, index in (("index_1", index_1), ("index_2", index_2)):
        if index.size > 1 and not np.all(np.diff(index) > 0):
            raise LibertyError(f"{where}: {label} is not strictly increasing")
    return index_1.size, index_2.size


def row_text(row, scale: float, digits: int) -> str:
    return quoted(", ".join(number(value / scale, digits) for value in row))


def grid_text(table: Table, header: Header, where: str) -> tuple:
    """The two index rows of a table as they are written."""
    table_shape(table, where)
    return row_text(table.index_1, header.time_unit, 6), row_text(table.index_2, header.capacitance_unit, 7)


def write_table(out: Lines, name: str, table: Table, header: Header, templates: dict, where: str):
    index_1, index_2 = grid_text(table, header, where)
    out.open(name, quoted(templates[(index_1, index_2)]))
    out.add(f"index_1 ({index_1});")
    out.add(f"index_2 ({index_2});")

    rows = [row_text(row, header.time_unit, 6) for row in np.asarray(table.values, dtype=float)]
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
                write_table(out, name, table, header, templates, f"{label} {name}")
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

def table_templates(cells, header: Header) -> dict:
    """{(index_1, index_2): template name}, one lu_table_template a distinct grid."""
    grids = set()
    for cell in cells:
        for pin in cell.pins:
            for timing in pin.timing:
                for name in TABLE_NAMES:
                    table = getattr(timing, name)
                    if table is not None:
                        grids.add(grid_text(table, header, f"cell {cell.name} pin {pin.name} {name}"))
    size = lambda row: row.count(",") + 1
    ordered = sorted(grids, key=lambda grid: (size(grid[0]), size(grid[1]), grid))
    return {grid: f"delay_template_{size(grid[0])}x{size(grid[1])}_{number}"
            for number, grid in enumerate(ordered, start=1)}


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
    for (index_1, index_2), name in templates.items():
        out.open("lu_table_template", quoted(name))
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.add(f"index_1 ({index_1});")
        out.add(f"index_2 ({index_2});")
        out.close()

    for cell in sorted(cells, key=lambda cell: cell.name):
        write_cell(out, cell, header, templates)
    out.close()
    return "\n".join(out.lines) + "\n"
