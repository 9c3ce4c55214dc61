# ----------------------------------------------------------------------------
# liberty/__init__.py : shared Liberty units, names and parsing helpers
# ----------------------------------------------------------------------------

import gzip
import math
import re
from decimal import Decimal
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.types import EscapedString, WithUnit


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
# Tables and templates
# ----------------------------------------------------------------------------

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

CONSTRAINT_NAMES = ("rise_constraint", "fall_constraint")

# timing types of constraint groups
CONSTRAINT_TYPES = (
    "setup_falling", "hold_falling", "min_pulse_width",
    "setup_rising", "hold_rising",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
)

PULSE_TYPES = ("min_pulse_width",)

DELAY_VARIABLES      = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
PULSE_VARIABLES      = ("related_pin_transition", None)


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


# ----------------------------------------------------------------------------
# Files and library attributes
# ----------------------------------------------------------------------------

def open_text(path: Path):
    """A text handle on a Liberty file, gzipped or plain."""
    path = Path(path)
    try:
        return gzip.open(path, "rt") if path.suffix == ".gz" else path.open()
    except OSError as error:
        raise LibertyError(f"{path}: cannot open Liberty file ({error.strerror})") from None


def parse_text(text: str, source: str):
    try:
        return parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{source}: line {error.line_num + 1}: Liberty text cannot be "
                           f"parsed ({error.e!r})") from None
    except Exception as error:
        raise LibertyError(f"{source}: Liberty text cannot be parsed ({error})") from None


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
