# ----------------------------------------------------------------------------
# leakage.py : state-dependent leakage per pg_pin in ngspice
# ----------------------------------------------------------------------------

import csv
import io
from dataclasses import dataclass, field

from . import kit, spice, switch
from .model import LeakageGroup
from .stages import BULK_TYPES, RAISED_TYPES, rail_level


GMIN_COARSE       = 1e-15
GMIN_FINE         = 1e-16
STRONG_SHARE      = 0.10
GMIN_RELATIVE     = 0.01
GMIN_ABSOLUTE     = 50e-15
BALANCE_ABSOLUTE  = 1e-15
BALANCE_RELATIVE  = 1e-3
CHANNEL_TYPES     = ("primary_power", "backup_power", "primary_ground")
POWER_GROUP_TYPES = RAISED_TYPES


class LeakageError(RuntimeError):
    pass


@dataclass
class StateLeakage:
    cell:      str
    corner:    str
    when:      str
    vector:    dict
    volts:     dict
    currents:  dict
    fine:      dict
    rails:     dict
    bulk_gmin: dict = field(default_factory=dict)
    lost:      str | None = None

    def power(self, pin):
        return self.rails[pin] * self.currents[pin]

    def free(self, pin):
        return gmin_free(self.currents[pin], self.fine[pin])

    def written(self, pin):
        return self.rails[pin] * resolved(self.free(pin), self.rails[pin])


@dataclass
class CellLeakage:
    cell:   str
    corner: str
    states: list

    @property
    def lost(self):
        return [state for state in self.states if state.lost]

    def groups(self, view):
        if self.lost:
            raise LeakageError(f"{self.cell} at {self.corner}: no leakage group is written with state "
                               f"{self.lost[0].when} lost ({self.lost[0].lost})")
        return [LeakageGroup(state.when, pin, state.written(pin)) for state in self.states for pin in group_pins(view)]

    def cell_leakage_power(self, view):
        groups = self.groups(view)
        return sum(group.value for group in groups) / len(self.states)


def group_pins(view):
    """pg_pins that carry a leakage_power group: power types that reach a device."""
    return [pin for pin, kind in sorted(view.supplies.items())
            if kind in POWER_GROUP_TYPES and pin not in view.unconnected]


def gmin_free(coarse, fine):
    """Current at gmin 0, on the straight line through the operating points at gmin 1e-15 and 1e-16.

    Each gmin conductance carries gmin times the voltage across its junction, so the
    current is linear in gmin, and the step of 1e-15 to 1e-16 is 0.9 of the whole term.
    """
    return coarse - GMIN_COARSE / (GMIN_COARSE - GMIN_FINE) * (coarse - fine)


def resolution(volts):
    """Smallest group current the operating point resolves: what gmin alone carries across the rail."""
    return GMIN_COARSE * volts


def under_resolution(current, volts):
    return abs(current) < resolution(volts)


def resolved(current, volts):
    """A group's current as written, 0 under the resolution."""
    return 0.0 if under_resolution(current, volts) else current


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def rail_volts(view, vdd):
    return {pin: rail_level(kind, vdd) for pin, kind in view.supplies.items()}


def state_lines(index, logic, state, vdd):
    view = logic.view
    ports = view.graph.graph["ports"]
    lines = [f".subckt state{index}",
             f"xc {' '.join(spice.node(port) for port in ports)} {view.name}"]
    for pin, kind in view.supplies.items():
        level = "'vdd'" if kind in RAISED_TYPES else "0"
        lines.append(f"v{spice.node(pin)} {spice.node(pin)} 0 {level}")
    for pin in view.inputs:
        level = "'vdd'" if state.vector[pin] else "0"
        lines.append(f"v{spice.node(pin)} {spice.node(pin)} 0 {level}")
    lines += [".ends", f"xs{index} state{index}"]
    for net, level in sorted(state.evaluation.values.items()):
        if net in view.supplies or net in view.inputs or level.value == switch.X:
            continue
        lines.append(f".nodeset v({probe(index, view, net)})={vdd if level.value else 0.0:.6g}")
    return lines


def probe(index, view, net):
    if net in view.graph.graph["ports"]:
        return f"xs{index}.{spice.node(net)}"
    return f"xs{index}.xc.{net}"


def state_prints(index, logic):
    view = logic.view
    sources = [*view.supplies, *view.inputs]
    currents = [f"i(v.xs{index}.v{spice.node(pin)})" for pin in sources]
    nets = [net for net in sorted(view.graph.nodes) if net not in view.supplies and net not in view.inputs]
    volts = [f"v({probe(index, view, net)})" for net in nets]
    return [f"print {name}" for name in currents + volts]


def deck(section, corners, cells, models=None, texts=None):
    """One deck for a process section: every state of every cell, swept over the corners.

    models replaces the section's combined model lines and texts ({cell: subckt text})
    the kit subckts; the written library takes neither.
    """
    vdd = corners[0].vdd
    libraries = {kit.library_of(logic.view.name) for logic in cells}
    if len(libraries) != 1:
        raise LeakageError(f"one leakage deck serves one kit library, got {sorted(libraries)}")
    if texts is None:
        texts = {logic.view.name: kit.subckt_text(kit.library_of(logic.view.name), logic.view.name) for logic in cells}
    missing = [logic.view.name for logic in cells if logic.view.name not in texts]
    if missing:
        raise LeakageError(f"no subckt text given for {', '.join(missing)}")
    cell_text = "\n".join(texts[logic.view.name] for logic in cells)
    states, prints, index = [], [], 0
    for logic in cells:
        for state in logic.states:
            states += state_lines(index, logic, state, vdd)
            prints += state_prints(index, logic)
            index += 1
    return spice.template("leakage.sp", section=section, vdd=f"{vdd:g}",
                          models=spice.models(section) if models is None else models,
                          cells=cell_text, states="\n".join(states), sweeps="\n".join(sweeps(corners, prints)))


def sweeps(corners, prints):
    """Control lines of an operating point at both gmin values at every corner, each printing its figure block."""
    lines = []
    for corner in corners:
        lines += [f"alterparam vdd={corner.vdd}", "reset"]
        for label, gmin in (("coarse", GMIN_COARSE), ("fine", GMIN_FINE)):
            lines += [f"option temp={corner.temperature} gmin={gmin:g}", "op",
                      f"echo @figures {corner.name}/{label}", *prints, "echo @end"]
    return lines


# ----------------------------------------------------------------------------
# Figures and rules
# ----------------------------------------------------------------------------

def held(level, volts, vdd):
    """Whether an ngspice voltage keeps the switch-level value."""
    if level.value == switch.X:
        return True
    if level.strong:
        return volts >= (1 - STRONG_SHARE) * vdd if level.value else volts <= STRONG_SHARE * vdd
    return volts > vdd / 2 if level.value else volts < vdd / 2


def gmin_moved(coarse, fine):
    return abs(coarse - fine) > GMIN_RELATIVE * max(abs(coarse), abs(fine)) + GMIN_ABSOLUTE


def balanced(currents):
    largest = max(abs(value) for value in currents.values())
    return abs(sum(currents.values())) < BALANCE_ABSOLUTE + BALANCE_RELATIVE * largest


def bulk_gmin(view, volts, rails, gmin):
    """gmin times the reverse bias of every drain and source junction, per bulk pin."""
    column = {pin: 0.0 for pin, kind in view.supplies.items() if kind in BULK_TYPES}
    for first, second, data in view.graph.edges(data=True):
        bulk = data["bulk"]
        if bulk not in column:
            continue
        for net in (first, second):
            bias = rails[bulk] - volts[net] if data["polarity"] == "p" else volts[net] - rails[bulk]
            column[bulk] += gmin * max(bias, 0.0) * data["fingers"]
    return column


def read_state(blocks, corner, index, logic, state, source):
    view = logic.view
    rails = rail_volts(view, corner.vdd)
    figures = {}
    for label in ("coarse", "fine"):
        block = f"{corner.name}/{label}"
        currents = {pin: -spice.need(blocks, block, f"i(v.xs{index}.v{spice.node(pin)})", source)
                    for pin in [*view.supplies, *view.inputs]}
        volts = {net: spice.need(blocks, block, f"v({probe(index, view, net)})", source)
                 for net in view.graph.nodes if net not in view.supplies and net not in view.inputs}
        volts.update(rails)
        volts.update({pin: corner.vdd * state.vector[pin] for pin in view.inputs})
        figures[label] = (currents, volts)
    (currents, volts), (fine, fine_volts) = figures["coarse"], figures["fine"]
    result = StateLeakage(view.name, corner.name, state.when, dict(state.vector), volts, currents, fine, rails,
                          bulk_gmin(view, volts, rails, GMIN_COARSE))

    reasons = []
    for label, values in (("1e-15", volts), ("1e-16", fine_volts)):
        for net, level in state.evaluation.values.items():
            if net in values and not held(level, values[net], corner.vdd):
                reasons.append(f"{net} is {values[net]:.4g} V at gmin {label}, switch level gives {level}")
    for pin, kind in view.supplies.items():
        if kind in CHANNEL_TYPES and gmin_moved(currents[pin], fine[pin]):
            reasons.append(f"{pin} moves from {currents[pin]:.4g} A to {fine[pin]:.4g} A between gmin 1e-15 and 1e-16")
    if not balanced(currents):
        reasons.append(f"sources sum to {sum(currents.values()):.4g} A")

    # The sign rule covers the group pins alone. Ground pins return the current,
    # so their figures are negative by nature, and like pwell and pins that reach
    # no device they carry no group and are reported as measured.
    for pin in group_pins(view):
        if result.free(pin) <= -resolution(rails[pin]):
            reasons.append(f"{pin} draws {result.free(pin):.4g} A without gmin, negative past the "
                           f"{resolution(rails[pin]):.3g} A resolution")
    result.lost = "; ".join(reasons) or None
    return result


def characterise(section, corners, cells, folder, models=None, texts=None):
    """{(corner, cell): CellLeakage} for every cell and corner of one process section.

    With models given, section only names the deck, and its corners may come from any process section.
    """
    if not cells:
        return {}
    if models is None:
        for corner in corners:
            if corner.section != section:
                raise LeakageError(f"corner {corner.name} is not of process section {section}")
    blocks = spice.run(deck(section, corners, cells, models, texts), folder, f"leakage_{section}")
    source = f"{folder}/leakage_{section}.log"
    results = {}
    for corner in corners:
        index = 0
        for logic in cells:
            states = []
            for state in logic.states:
                states.append(read_state(blocks, corner, index, logic, state, source))
                index += 1
            results[(corner.name, logic.view.name)] = CellLeakage(logic.view.name, corner.name, states)
    return results


def report_text(results, views):
    """CSV of every state and pg_pin: both measured currents, the gmin-free one and the written group."""
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "when", "pg_pin", "pg_type", "current_A", "current_gmin_1e-16_A",
                         "current_gmin_free_A", "power_W", "bulk_gmin_A", "lost", "group_W", "zeroed"])
        for (corner, cell), result in sorted(results.items()):
            view = views[cell]
            grouped = [] if result.lost else group_pins(view)
            for state in result.states:
                for pin, kind in sorted(view.supplies.items()):
                    zeroed = pin in grouped and under_resolution(state.free(pin), state.rails[pin])
                    writer.writerow([corner, cell, state.when, pin, kind, f"{state.currents[pin]:.7g}",
                                     f"{state.fine[pin]:.7g}", f"{state.free(pin):.7g}", f"{state.power(pin):.7g}",
                                     f"{state.bulk_gmin[pin]:.7g}" if pin in state.bulk_gmin else "",
                                     state.lost or "",
                                     f"{state.written(pin):.7g}" if pin in grouped else "",
                                     "yes" if zeroed else ""])
        return handle.getvalue()
