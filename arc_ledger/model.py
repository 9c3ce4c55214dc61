# ----------------------------------------------------------------------------
# model.py : cell view and figures handed to the Liberty writer
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np


# ----------------------------------------------------------------------------
# Supply and signal pins
# ----------------------------------------------------------------------------

@dataclass
class PgPin:
    name:             str
    pg_type:          str
    voltage_name:     str
    related_bias_pin: str | None = None


@dataclass
class Table:
    """NLDM table in SI units: slews (s) by loads (F), values (s).

    A constraint table runs over the related pin's slews (index_1) by the
    constrained pin's slews (index_2); a pulse width table has no index_2 and
    one-dimensional values.
    """
    index_1: np.ndarray
    index_2: np.ndarray | None
    values:  np.ndarray


@dataclass
class TimingGroup:
    related_pin:     str
    timing_sense:    str
    when:            str
    timing_type:     str = "combinational"
    cell_rise:       Table | None = None
    cell_fall:       Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None


@dataclass
class ConstraintGroup:
    related_pin:     str
    timing_type:     str                 # setup_falling, hold_falling, min_pulse_width
    rise_constraint: Table | None = None
    fall_constraint: Table | None = None


@dataclass
class Pin:
    name:                      str
    direction:                 str
    related_power_pin:         str
    related_ground_pin:        str
    function:                  str | None = None
    power_down_function:       str | None = None
    capacitance:               float | None = None
    rise_capacitance:          float | None = None
    fall_capacitance:          float | None = None
    max_capacitance:           float | None = None
    max_transition:            float | None = None
    clock:                     bool = False
    isolation_cell_enable_pin: bool = False
    isolation_cell_data_pin:   bool = False
    timing:                    list = field(default_factory=list)
    constraints:               list = field(default_factory=list)


@dataclass
class LeakageGroup:
    """One state on one pg_pin; value in W."""
    when:           str
    related_pg_pin: str
    value:          float


@dataclass
class Latch:
    enable:  str
    data_in: str


@dataclass
class CellLiberty:
    name:               str
    area:               float
    pg_pins:            list
    pins:               list
    leakage:            list = field(default_factory=list)
    cell_leakage_power: float | None = None
    is_isolation_cell:  bool = False
    always_on:          bool = False
    latch:              Latch | None = None
