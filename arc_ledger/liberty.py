# ----------------------------------------------------------------------------
# liberty.py : shipped header, Liberty writer and reader
# ----------------------------------------------------------------------------

import gzip
import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np
from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.types import EscapedString, WithUnit

from arc_ledger.model import Table


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

UNIT_BASES = {
    "time_unit":               "s",
    "voltage_unit":            "V",
    "current_unit":            "A",
    "leakage_power_unit":      "W",
    "pulling_resistance_unit": "ohm",
}

PREFIXES = {
    "f": Decimal("1e-15"),
    "p": Decimal("1e-12"),
    "n": Decimal("1e-9"),
    "u": Decimal("1e-6"),
    "m": Decimal("1e-3"),
    "":  Decimal("1"),
    "k": Decimal("1e3"),
}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

DIRECTION_ORDER = {"input": 0, "output": 1, "inout": 2, "internal": 3}

CELL_START = re.compile(r"\s*cell\s*\(")


def unit_scale(text: str, base: str, where: str) -> float:
    """Scale of a unit such as "1ns" or "10ps" in SI."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)" + base + r"\s*", text)
    if not match:
        raise LibertyError(f"{where}: cannot read unit {text!r} (expected a number, an SI prefix and {base})")
    return float(Decimal(match.group(1)) * PREFIXES[match.group(2)])


def capacitance_scale(value: float, unit: str, where: str) -> float:
    match = re.fullmatch(r"\s*([fpnum]?)f\s*", unit.lower())
    if not match:
        raise LibertyError(f"{where}: cannot read capacitive_load_unit {unit!r}")
    return float(Decimal(repr(value)) * PREFIXES[match.group(1)])


# ----------------------------------------------------------------------------
# Parsed values
# ----------------------------------------------------------------------------

def text_of(value, where: str) -> str:
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, str):
        return value
    raise LibertyError(f"{where}: expected a string, found {value!r}")


def real(value, where: str) -> float:
    if isinstance(value, bool):
        raise LibertyError(f"{where}: expected a number, found {value!r}")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        try:
            number = float(text_of(value, where))
        except ValueError:
            raise LibertyError(f"{where}: expected a number, found {value!r}") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: value {value!r} is not finite")
    return number


def flag(value, where: str) -> bool:
    word = text_of(value, where).strip().lower()
    if word not in ("true", "false"):
        raise LibertyError(f"{where}: expected true or false, found {value!r}")
    return word == "true"


def single(group, name: str, where: str, required: bool = True):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyError(f"{where}: {name} is given {len(values)} times")
    if not values:
        if required:
            raise LibertyError(f"{where}: missing {name}")
        return None
    return values[0]


def group_name(group, where: str) -> str:
    if len(group.args) < 1:
        raise LibertyError(f"{where}: {group.group_name} group has no name")
    return text_of(group.args[0], where)


def parse_text(text: str, source: str):
    try:
        return parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{source}: line {error.line_num + 1}: Liberty text cannot be "
                           f"parsed ({error.e!r})") from None
    except Exception as error:
        raise LibertyError(f"{source}: Liberty text cannot be parsed ({error})") from None


# ----------------------------------------------------------------------------
# Shipped header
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


def open_text(path: Path):
    """A text handle on a Liberty file, gzipped or plain."""
    path = Path(path)
    try:
        return gzip.open(path, "rt") if path.suffix == ".gz" else path.open()
    except OSError as error:
        raise LibertyError(f"{path}: cannot open Liberty file ({error.strerror})") from None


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


def load_unit_of(library, where: str) -> tuple:
    """capacitive_load_unit as (value, unit)."""
    load_unit = single(library, "capacitive_load_unit", where)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit must hold a value and a unit")
    value = (real(load_unit[0], f"{where}: capacitive_load_unit"),
             text_of(load_unit[1], f"{where}: capacitive_load_unit"))
    capacitance_scale(*value, where)
    return value


def voltage_map_of(library, where: str) -> list:
    """[(supply, volts in voltage_unit)] in the order given; each supply once."""
    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise LibertyError(f"{where}: voltage_map entry {entry!r} must hold a name and a value")
        name = text_of(entry[0], f"{where}: voltage_map")
        voltage_map.append((name, real(entry[1], f"{where}: voltage_map {name}")))
    if not voltage_map:
        raise LibertyError(f"{where}: missing voltage_map")
    names = [name for name, _ in voltage_map]
    if len(set(names)) != len(names):
        raise LibertyError(f"{where}: voltage_map names a supply twice")
    return voltage_map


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


# ----------------------------------------------------------------------------
# Writer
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


def write_pin(out: Lines, pin, header: Header, templates: dict, where: str):
    capacitance_unit = header.capacitance_unit
    time_unit = header.time_unit

    out.open("pin", quoted(pin.name))
    out.attribute("direction", quoted(pin.direction))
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


# ----------------------------------------------------------------------------
# Reader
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


def read_table(group, templates: dict, time_unit: float, capacitance_unit: float,
               where: str) -> Table:
    template = group_name(group, where)
    if template not in templates:
        raise LibertyError(f"{where}: unknown table template {template!r}")
    variables, grid = templates[template]
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyError(f"{where}: template {template!r} has variables "
                           f"{variables}, not slew by load")

    # a table's own index overrides its template's
    indices = []
    for position, name in enumerate(("index_1", "index_2")):
        own = index_row(group, name, where)
        if own is None and grid[position] is None:
            raise LibertyError(f"{where}: no {name} in the table or its template {template!r}")
        indices.append(grid[position] if own is None else own)

    rows = single(group, "values", where)
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{where}: values must be quoted lists")
    values = [row_values(row, f"{where} values") for row in rows]
    if len(values) != indices[0].size or any(row.size != indices[1].size for row in values):
        raise LibertyError(f"{where}: values do not match {indices[0].size} by "
                           f"{indices[1].size} indices")

    return Table(index_1=indices[0] * time_unit,
                 index_2=indices[1] * capacitance_unit,
                 values=np.array(values) * time_unit)


def optional_text(group, name: str, where: str):
    value = single(group, name, where, required=False)
    return None if value is None else text_of(value, f"{where} {name}")


def optional_real(group, name: str, where: str, scale: float):
    value = single(group, name, where, required=False)
    return None if value is None else real(value, f"{where} {name}") * scale


def optional_flag(group, name: str, where: str) -> bool:
    value = single(group, name, where, required=False)
    return False if value is None else flag(value, f"{where} {name}")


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

    pin["timing"] = []
    for timing in group.get_groups("timing"):
        related_pin = text_of(single(timing, "related_pin", where), f"{where} related_pin")
        label = f"{where} arc from {related_pin}"
        arc = {"related_pin": related_pin}
        for name in ("timing_sense", "timing_type", "when", "sdf_cond"):
            arc[name] = optional_text(timing, name, label)
        for name in TABLE_NAMES:
            tables = timing.get_groups(name)
            if len(tables) > 1:
                raise LibertyError(f"{label}: {name} is given {len(tables)} times")
            arc[name] = (read_table(tables[0], templates, time_unit, capacitance_unit,
                                    f"{label} {name}") if tables else None)
        pin["timing"].append(arc)
    return pin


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
        cell["pg_pins"][name] = {
            "pg_type":          text_of(single(pg_pin, "pg_type", label), label),
            "voltage_name":     text_of(single(pg_pin, "voltage_name", label), label),
            "related_bias_pin": optional_text(pg_pin, "related_bias_pin", label),
        }

    latches = group.get_groups("latch")
    if len(latches) > 1:
        raise LibertyError(f"{where}: more than one latch group")
    cell["latch"] = None
    if latches:
        label = f"{where} latch"
        cell["latch"] = {
            "enable":  text_of(single(latches[0], "enable", label), label),
            "data_in": text_of(single(latches[0], "data_in", label), label),
        }

    cell["pins"] = {}
    for pin in group.get_groups("pin"):
        name = group_name(pin, where)
        if name in cell["pins"]:
            raise LibertyError(f"{where}: pin {name} is given twice")
        cell["pins"][name] = read_pin(pin, templates, units, f"{where} pin {name}")
    return cell


def read_library(source) -> dict:
    """Parse a Liberty file or text into plain dicts, values in SI units.

    Returns {"name", "units", "voltage_map", "cells"}, each cell holding "area",
    "cell_leakage_power", "leakage" as (when, related_pg_pin, W) tuples,
    "pg_pins", "latch" and "pins"; each pin holds its attributes and "timing",
    a list of arcs whose tables are model.Table objects.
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
