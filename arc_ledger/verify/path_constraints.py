# ----------------------------------------------------------------------------
# verify/path_constraints.py : latch setup and hold cases from the written tables
# ----------------------------------------------------------------------------

import math

from .. import table, timing
from . import VerifyError, left_out
from .path_chains import Stage, arc_miss


SHARE      = 0.2        # OpenSTA slack as a share of the constraint's size
FLOOR      = 5e-12      # least slack size, s
PERIOD     = 10e-9      # enable period; the latch closes at half of it
# The slack OpenSTA reports against the slack asked: two six-digit ns figures
# read back and one input delay written with nine digits, each in single
# precision, stay within a few fs.
TOLERANCE  = 1e-14
KINDS      = {"setup_falling": "setup", "hold_falling": "hold"}
TABLES     = {"rise_constraint": "rise", "fall_constraint": "fall"}
PAIRS      = ("short_data", "long_data")
OFFSETS    = ("plus", "minus")
OPEN_LEVEL = 1          # the clock level at which a *_falling latch is transparent


# ----------------------------------------------------------------------------
# Slews and arrivals
# ----------------------------------------------------------------------------

def slew_pairs(lookup, where):
    """{pair: (clock slew, data slew)} off the grid of a constraint table.

    short_data takes the last interval of the clock axis and the first of the
    data axis, long_data the reverse, each at the geometric mean of its ends,
    so a table written with its axes swapped is read at unequal slews.
    """
    clock, data = [float(value) for value in lookup.index_1], [float(value) for value in lookup.index_2]
    for name, index in (("index_1", clock), ("index_2", data)):
        if len(index) < 2 or index[0] <= 0 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise VerifyError(f"{where}: {name} {index} is not two or more rising slews above zero")
    return {"short_data": (math.sqrt(clock[-2] * clock[-1]), math.sqrt(data[0] * data[1])),
            "long_data":  (math.sqrt(clock[0] * clock[1]), math.sqrt(data[-2] * data[-1]))}


def slack_size(constraint):
    return max(SHARE * abs(constraint), FLOOR)


def targets(constraint):
    """{offset: OpenSTA slack asked} of a constraint, passing and failing."""
    size = slack_size(constraint)
    return {"plus": size, "minus": -size}


def shifted_delay(check, delay, slack, target):
    """Input delay that moves OpenSTA's slack from slack, reported at delay, to target.

    A later arrival lowers the setup margin and raises the hold slack, one for one.
    """
    if check == "setup":
        return delay + slack - target
    return delay + target - slack


def first_delay(check):
    """Input delay of the first run: the data at the close, from the opening edge for setup."""
    return PERIOD / 2 if check == "setup" else 0.0


# ----------------------------------------------------------------------------
# Written groups
# ----------------------------------------------------------------------------

def constraint_groups(cell, pin, clock_pin, where):
    """{timing_type: group} of a pin's setup and hold groups related to the clock pin; one of each at most."""
    groups = {}
    for group in cell["pins"][pin].get("constraints", []):
        kind = group["timing_type"]
        if kind not in KINDS:
            continue
        if group["related_pin"] != clock_pin:
            raise VerifyError(f"{where}: pin {pin} has a {kind} group related to {group['related_pin']}, not "
                              f"{clock_pin}")
        if kind in groups:
            raise VerifyError(f"{where}: pin {pin} has two {kind} groups")
        groups[kind] = group
    return groups


def data_arc(cell, data_pin, output, where):
    """The written combinational arc from the data pin to the output, or None."""
    arcs = [arc for arc in cell["pins"][output]["timing"]
            if arc["related_pin"] == data_pin and (arc["timing_type"] or "combinational") == "combinational"]
    if len(arcs) > 1:
        raise VerifyError(f"{where}: {len(arcs)} written arcs {data_pin}->{output}; the check needs one")
    if not arcs:
        return None
    arc = arcs[0]
    if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise VerifyError(f"{where}: arc {data_pin}->{output} is {arc['timing_sense']}")
    for name in ("cell_rise", "cell_fall"):
        if arc[name] is None:
            raise VerifyError(f"{where}: arc {data_pin}->{output} has no {name} table")
    if arc["cell_rise"].index_2[0] != arc["cell_fall"].index_2[0]:
        raise VerifyError(f"{where}: arc {data_pin}->{output} has smallest loads {arc['cell_rise'].index_2[0]} and "
                          f"{arc['cell_fall'].index_2[0]}; the check drives one")
    return arc


def output_delay(arc, edge, slew):
    """(output edge, written delay at the slew and the smallest load index, that load)."""
    output_edge = timing.output_edge_of(edge, arc["timing_sense"])
    lookup = arc[f"cell_{output_edge}"]
    load = float(lookup.index_2[0])
    return output_edge, table.bilinear(lookup.index_1, lookup.index_2, lookup.values, slew, load), load


def table_key(corner, cell, kind, pin, name):
    return f"constraint:{corner.name}:{cell}:{kind}:{pin}:{name}"


def absent_table(cell, kind, pin, name, corner, misses):
    return left_out.record(f"{kind} {name} of {cell} pin {pin} is not in the written library",
                           table_key(corner, cell, kind, pin, name), misses)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def label_of(kind, edge, pair):
    return f"{KINDS[kind]}_{edge}_{pair}"


def plan(design, library, corner, misses, kits):
    """(cases, reasons) of a constraint path at a corner.

    A case is a check, a data edge and a slew pair of a written table. A reason
    names the cases that a missing cell, arc or table leaves untimed.
    """
    where = design.source
    instance = design.instance
    kit_of = kits[instance.cell]
    data_pin, clock_pin, output = (design.pin_on(port) for port in (design.data, design.clock, design.capture))
    if data_pin not in kit_of.inputs or clock_pin not in kit_of.inputs or output not in kit_of.outputs:
        raise VerifyError(f"{where}: {instance.cell} pins {data_pin}, {clock_pin} and {output} are not two inputs "
                          f"and an output of the kit cell")
    all_labels = [label_of(kind, edge, pair) for kind in design.checks for edge in TABLES.values() for pair in PAIRS]

    cell = library["cells"].get(instance.cell)
    if cell is None:
        return [], [{**left_out.absent_cell(instance.cell, corner, misses), "cases": all_labels}]
    for pin, direction in ((data_pin, "input"), (clock_pin, "input"), (output, "output")):
        if cell["pins"].get(pin, {}).get("direction") != direction:
            raise VerifyError(f"{where}: the written {instance.cell} has no {direction} pin {pin}")
    label = f"{where}: {instance.cell}"
    arc = data_arc(cell, data_pin, output, label)
    if arc is None:
        stage = Stage(instance.name, instance.cell, data_pin, output, design.data, design.capture,
                      {clock_pin: OPEN_LEVEL}, None, None)
        key = arc_miss(stage, corner, misses, kit_of.inputs)
        reason = {"reason": f"arc {data_pin}->{output} of {instance.cell} ({clock_pin}={OPEN_LEVEL}) is not in the "
                            f"written library"} if key is None else left_out.absent_arc(instance.cell, key, corner, misses)
        return [], [{**reason, "cases": all_labels}]

    groups = constraint_groups(cell, data_pin, clock_pin, label)
    cases, reasons = [], []
    for kind in design.checks:
        for name, edge in TABLES.items():
            labels = [label_of(kind, edge, pair) for pair in PAIRS]
            lookup = groups.get(kind, {}).get(name)
            if lookup is None:
                reasons.append({**absent_table(instance.cell, kind, data_pin, name, corner, misses), "cases": labels})
                continue
            for pair, (clock_slew, data_slew) in slew_pairs(lookup, f"{label} {kind} {name}").items():
                output_edge, delay, load = output_delay(arc, edge, data_slew)
                if delay <= 0:
                    raise VerifyError(f"{label}: written delay {data_pin}->{output} is {delay:.4g} s at "
                                      f"{data_slew:.4g} s")
                cases.append({
                    "label":       label_of(kind, edge, pair),
                    "check":       KINDS[kind],
                    "timing_type": kind,
                    "table":       name,
                    "edge":        edge,
                    "pair":        pair,
                    "pin":         data_pin,
                    "clock_pin":   clock_pin,
                    "enable_slew": clock_slew,
                    "data_slew":   data_slew,
                    "table_value": table.bilinear(lookup.index_1, lookup.index_2, lookup.values, clock_slew,
                                                  data_slew),
                    "delay":       delay,
                    "load":        load,
                    "output_edge": output_edge,
                })
    return cases, reasons


def uncovered(library, planned):
    """Written setup and hold tables that no timed case uses, as text."""
    used = {(cell, case["timing_type"], pin, case["table"]) for cell, pin, cases in planned for case in cases}
    missing = []
    for name, cell in sorted(library["cells"].items()):
        for pin, entry in sorted(cell["pins"].items()):
            for group in entry.get("constraints", []):
                if group["timing_type"] not in KINDS:
                    continue
                for table_name in TABLES:
                    if group[table_name] is not None and (name, group["timing_type"], pin, table_name) not in used:
                        missing.append(f"{name} {group['timing_type']} {pin} {table_name}")
    return missing
