# ----------------------------------------------------------------------------
# verify/constraint_deck.py : ngspice deck of latch setup and hold, and its judge
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import kit, spice, timing
from . import VerifyError
from .kit_cell import POWER_TYPES, joined_lines


DELAY_SHARE  = 1.1      # Q's delay limit, a share of the written D-to-Q delay
LEVEL_SHARE  = 0.1      # distance from a rail, a share of the swing
SETTLE_SHARE = 3        # settle time after the close, in (clock ramp + delay)
RETURN_SHARE = 2        # D returns this many delays after the clock's ramp ends
WRITE_SHARE  = 6        # pulse width: the first pulse stays open this many delays to store the old value
REST_SHARE   = 4        # setup and hold: the first ramp starts this many delays and both ramps after the start
GMIN         = 1e-16    # S, the least conductance of ngspice, at the operating point and in the transient
SERIES_LIMIT = 4        # devices in series on a pull path
PULL_UP      = ("primary_power", "backup_power")
PULL_DOWN    = ("primary_ground",)


# ----------------------------------------------------------------------------
# Storage loop of the kit netlist
# ----------------------------------------------------------------------------

def devices(text, where):
    """[(drain, gate, source, 'p' or 'n')] of a kit subckt's transistors."""
    found = []
    for line in joined_lines(text)[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) != 6 or words[0][0] not in "Xx":
            raise VerifyError(f"{where}: cannot read {line.strip()!r} as X drain gate source bulk model")
        kinds = [kind for kind in ("p", "n") if f"{kind}fet" in words[5]]
        if len(kinds) != 1:
            raise VerifyError(f"{where}: model {words[5]} is neither a pfet nor an nfet")
        found.append((words[1], words[2], words[3], kinds[0]))
    return found


def pull_gates(net, parts, kind, rails, internal, depth=SERIES_LIMIT, seen=()):
    """Gate sets of the series paths of one device kind from net to one of the rails, through internal nets."""
    found = []
    for drain, gate, source, part_kind in parts:
        if part_kind != kind or net not in (drain, source):
            continue
        other = source if drain == net else drain
        if other in rails:
            found.append({gate})
        elif other in internal and other not in seen and depth > 1:
            found += [{gate} | gates for gates in pull_gates(other, parts, kind, rails, internal, depth - 1,
                                                            seen + (net,))]
    return found


def inverting_drivers(net, parts, power, ground, internal):
    """Nets that pull this net both up and down, each on its own path: the inputs of its inverting stages."""
    ups = set().union(*pull_gates(net, parts, "p", power, internal))
    downs = set().union(*pull_gates(net, parts, "n", ground, internal))
    return ups & downs


def storage_loop(text, kit_of, output, where):
    """{net: True where it carries the output's level, False where its inverse} of the latch's loop.

    The loop is the one pair of internal nets that each drive the other through an
    inverting stage; each net's level follows from its inverting stages to the output.
    """
    parts = devices(text, where)
    power = {port for port, kind in kit_of.pg_types.items() if kind in PULL_UP}
    ground = {port for port, kind in kit_of.pg_types.items() if kind in PULL_DOWN}
    internal = set(kit_of.internal)
    drivers = {net: inverting_drivers(net, parts, power, ground, internal) for net in sorted(internal | {output})}
    pairs = sorted({tuple(sorted((first, second))) for first in internal for second in drivers[first]
                    if second in internal and second != first and first in drivers[second]})
    if len(pairs) != 1:
        raise VerifyError(f"{where}: {len(pairs)} pairs of cross-coupled inverting stages {pairs}; a latch has one")

    # inversions from each loop net to the output
    levels = {}
    for start in pairs[0]:
        frontier, steps, seen = {start}, 0, {start}
        while output not in frontier:
            frontier = {net for net, inputs in drivers.items() if inputs & frontier and net not in seen}
            seen |= frontier
            steps += 1
            if not frontier:
                raise VerifyError(f"{where}: no chain of inverting stages from {start} to {output}")
        levels[start] = steps % 2 == 0
    return levels


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclass
class Point:
    """One latch instance of the deck: a case at one offset.

    For setup and hold, shift is the time from the close to D's first 50% point; for the
    pulse width, the width of the measured enable pulse between its 50% points.
    """
    name:        str
    case:        dict
    offset:      str
    shift:       float
    clock_ramp:  float
    data_ramp:   float

    @property
    def setup(self):
        return self.case["check"] == "setup"

    @property
    def pulse(self):
        return self.case["check"] == "pulse"

    @property
    def delay(self):
        return self.case["delay"]

    @property
    def data_levels(self):
        """D before and after its first edge."""
        return (0, 1) if self.case["edge"] == "rise" else (1, 0)

    @property
    def held(self):
        """The output level that the latch must hold after the close."""
        new = 1 if self.case["output_edge"] == "rise" else 0
        return new if self.setup or self.pulse else 1 - new


def ramp_start(cross, ramp, rising, threshold):
    """Start of a straight ramp that crosses the threshold share of the swing at cross."""
    return cross - (threshold if rising else 1 - threshold) * ramp


@dataclass
class Timeline:
    """Times of one point in the deck, and its clock and data waveforms as (time, share of the supply)."""
    clock_start:  float
    data_start:   float
    back_start:   float | None
    settle:       float
    window_start: float
    end:          float
    clock:        list
    data:         list


def opening(point):
    """The clock's first edge of a pulse width point: the latch starts closed and opens at timing.START_DELAY."""
    return [(0, 0), (timing.START_DELAY, 0), (timing.START_DELAY + point.clock_ramp, 1)]


def timeline(point, close, threshold):
    """Setup and hold: the latch is at rest, open at its operating point with D at the old value; D moves shift after
    the close."""
    clock_start = close - (1 - threshold) * point.clock_ramp
    clock_end = clock_start + point.clock_ramp
    data_start = ramp_start(close + point.shift, point.data_ramp, point.data_levels[1] == 1, threshold)
    data_end = data_start + point.data_ramp
    settle = close + SETTLE_SHARE * (point.clock_ramp + point.delay)
    before, after = point.data_levels
    data = [(0, before), (data_start, before), (data_end, after)]
    if point.setup:
        # D returns once the clock has ended its ramp and Q has had two delays
        # more, so the return tests the stored value and not a late hold.
        back_start = max(clock_end, data_end) + RETURN_SHARE * point.delay
        last = back_start + point.data_ramp
        window_start = back_start
        data += [(back_start, after), (back_start + point.data_ramp, before)]
    else:
        back_start, last = None, data_end
        window_start = min(clock_start, data_start)
    clock = [(0, 1), (clock_start, 1), (clock_end, 0)]
    return Timeline(clock_start, data_start, back_start, settle, window_start,
                    max(settle, last + RETURN_SHARE * point.delay), clock, data)


def pulse_timeline(point, threshold):
    """Pulse width: the latch stores the old value and closes, D moves, and the measured pulse follows.

    The pulse is high for shift between its 50% points. A pulse shorter than the clock's
    ramps allow is a triangle with the same slopes and the same 50% points.
    """
    ramp, delay = point.clock_ramp, point.delay
    first_close = timing.START_DELAY + ramp + WRITE_SHARE * delay
    data_start = first_close + ramp + RETURN_SHARE * delay
    rise_start = data_start + point.data_ramp + RETURN_SHARE * delay
    close = rise_start + threshold * ramp + point.shift
    before, after = point.data_levels
    data = [(0, before), (data_start, before), (data_start + point.data_ramp, after)]
    clock = opening(point) + [(first_close, 1), (first_close + ramp, 0), (rise_start, 0)]
    if point.shift >= 2 * (1 - threshold) * ramp:
        fall_start = close - (1 - threshold) * ramp
        clock += [(rise_start + ramp, 1), (fall_start, 1), (fall_start + ramp, 0)]
    else:
        height = threshold + point.shift / (2 * ramp)
        clock += [(rise_start + height * ramp, height), (rise_start + 2 * height * ramp, 0)]
    settle = close + SETTLE_SHARE * (ramp + delay)
    return Timeline(close - (1 - threshold) * ramp, data_start, None, settle, settle, settle + ramp + delay,
                    clock, data)


def common_close(points):
    """One close time for every setup and hold point, late enough that no ramp starts before timing.START_DELAY.

    Every latch starts at rest: open at the operating point with D at the old value, so
    nothing of an earlier write is left on the internal nets of its feedback stage.
    """
    return timing.START_DELAY + max(2 * point.clock_ramp + REST_SHARE * point.delay + point.data_ramp
                                    + max(0.0, -point.shift) for point in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(times_levels):
    return f"pwl({' '.join(f'{time:.9g} {level:.9g}' for time, level in times_levels)})"


def point_lines(point, line, kit_of, cell, pins, load, vdd):
    """Sources, instance and load of one point."""
    data, clock, output = pins
    nodes = {data: f"d_{point.name}", clock: f"c_{point.name}", output: f"q_{point.name}"}
    terminals = []
    for port in kit_of.ports:
        if port in kit_of.pg_types:
            terminals.append("vdd" if kit_of.pg_types[port] in POWER_TYPES else "0")
        elif port in nodes:
            terminals.append(nodes[port])
        else:
            raise VerifyError(f"{cell}: kit port {port} is not connected in the constraint deck")
    return [f"vd_{point.name} d_{point.name} 0 {pwl([(time, vdd * share) for time, share in line.data])}",
            f"vc_{point.name} c_{point.name} 0 {pwl([(time, vdd * share) for time, share in line.clock])}",
            f"x{point.name} {' '.join(terminals)} {cell}",
            f"cq_{point.name} q_{point.name} 0 {load:.9g}"]


def nodeset_line(point, loop, vdd):
    """.nodeset of a pulse width point's Q and loop at the value that the latch holds before its first edge.

    The latch starts closed, so the operating point can hold the loop at either value.
    """
    old = 1 - point.held
    levels = {f"q_{point.name}": old}
    levels.update({f"x{point.name}.{net.lower()}": old if same else 1 - old for net, same in sorted(loop.items())})
    return ".nodeset " + " ".join(f"v({node})={vdd * level:.9g}" for node, level in levels.items())


def point_measures(point, line, loop, stop, thresholds, vdd):
    name = point.name
    data_edge = "rise" if point.data_levels[1] else "fall"
    level = thresholds.input * vdd
    measures = [f"meas tran {name}_d when v(d_{name})={level:.9g} {data_edge}=1"]
    if point.pulse:
        measures += [f"meas tran {name}_o when v(c_{name})={level:.9g} rise=2",
                     f"meas tran {name}_c when v(c_{name})={level:.9g} fall=2"]
    else:
        measures.append(f"meas tran {name}_c when v(c_{name})={level:.9g} fall=1")
    if point.setup:
        output_edge = "rise" if point.held else "fall"
        measures.append(f"meas tran {name}_q when v(q_{name})={thresholds.output * vdd:.9g} {output_edge}=1")
    for label, extreme in (("hi", "max"), ("lo", "min")):
        measures.append(f"meas tran {name}_{label} {extreme} v(q_{name}) from={line.window_start:.9g} to={stop:.9g}")
    measures.append(f"meas tran {name}_q_settle find v(q_{name}) at={line.settle:.9g}")
    for number, net in enumerate(sorted(loop), 1):
        measures.append(f"meas tran {name}_loop{number} find v(x{name}.{net.lower()}) at={line.settle:.9g}")
    return measures


def cell_deck(purpose, cell, pins, points, corner, kit_of, loop, load, thresholds):
    """(deck, {point name: timeline}, close) of every point side by side in one transient.

    pins are the cell's (data, clock, output) pins; setup and hold points share one close,
    which is None in a deck of pulse width points alone.
    """
    ordinary = [point for point in points if not point.pulse]
    close = common_close(ordinary) if ordinary else None
    lines = {point.name: pulse_timeline(point, thresholds.input) if point.pulse
             else timeline(point, close, thresholds.input) for point in points}
    # The end leaves one delay past the last measure, so no measure reads at the stop itself.
    stop = max(line.end for line in lines.values()) + max(point.delay for point in points)
    instances, measures = [], []
    for point in points:
        instances += point_lines(point, lines[point.name], kit_of, cell, pins, load, corner.vdd)
        if point.pulse:
            instances.append(nodeset_line(point, loop, corner.vdd))
        measures += point_measures(point, lines[point.name], loop, stop, thresholds, corner.vdd)
    text = spice.template(
        "constraint_path.sp", purpose=purpose, corner=corner.name, abstol=f"{timing.ABSTOL:g}", gmin=f"{GMIN:g}",
        temperature=f"{corner.temperature:g}", models=kit.model_lines(corner.section),
        cell_text=kit.subckt_text(kit.library_of(cell), cell), vdd=f"{corner.vdd:.9g}",
        instances="\n".join(instances), step=f"{stop / 1000:.9g}", stop=f"{stop:.9g}",
        measures="\n".join(measures), prints="\n".join(f"print {measure.split()[2]}" for measure in measures))
    return text, lines, close


def deck_text(design, points, corner, kit_of, loop, load, thresholds):
    """(deck, {point name: timeline}, close) of a constraint path's setup and hold points."""
    pins = tuple(design.pin_on(port) for port in (design.data, design.clock, design.capture))
    return cell_deck(f"verify paths: {design.name}", design.instance.cell, pins, points, corner, kit_of, loop, load,
                     thresholds)


def judged_run(deck, folder, stem, points, loop, vdd, where):
    """{point name: verdict} of one deck run in ngspice; a failed run or a missing figure stops the check."""
    try:
        blocks = spice.run(deck, folder, stem, measures_may_fail=True)
    except spice.SpiceError as error:
        raise VerifyError(f"{where}: {error}") from None
    if "cases" not in blocks:
        raise VerifyError(f"{where}: no figures")
    verdicts = {}
    for point in points:
        try:
            verdicts[point.name] = judge(point, blocks["cases"], loop, vdd)
        except VerifyError as error:
            raise VerifyError(f"{where}: {error}") from None
    return verdicts


# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

def judge(point, figures, loop, vdd):
    """The criterion of one point on its figures: {'pass', 'reasons', figures}.

    A missing Q crossing is a failure of the criterion. A pulse of 0 ps peaks at the
    threshold itself and may give no clock crossing, so a pulse point's width is recorded
    only where both of its crossings exist. Any other missing figure stops the check,
    because the deck measures it on every run.
    """
    def figure(suffix):
        key = f"{point.name}_{suffix}"
        if key not in figures:
            raise VerifyError(f"ngspice gave no figure {key}")
        return figures[key]

    limit = LEVEL_SHARE * vdd
    rail = vdd * point.held
    if point.pulse:
        opened, closed = (figures.get(f"{point.name}_{suffix}") for suffix in ("o", "c"))
        record = {"data_cross": figure("d"), "clock_cross": closed,
                  "width": None if opened is None or closed is None else closed - opened}
    else:
        data_cross, clock_cross = figure("d"), figure("c")
        record = {"data_cross": data_cross, "clock_cross": clock_cross, "shift": data_cross - clock_cross}
    reasons = []

    if point.setup:
        allowed = DELAY_SHARE * point.delay
        key = f"{point.name}_q"
        if key not in figures:
            reasons.append("Q does not cross to the new value")
            record["q_delay"] = None
        else:
            record["q_delay"] = figures[key] - data_cross
            if record["q_delay"] > allowed:
                reasons.append(f"Q crosses {record['q_delay'] / 1e-12:.1f} ps after D, over "
                               f"{DELAY_SHARE} d = {allowed / 1e-12:.1f} ps")
        record["q_delay_limit"] = allowed

    # the largest excursion from the rail either way: a bump past the rail counts as one toward the other
    excursion = max(abs(figure("hi") - rail), abs(figure("lo") - rail))
    record["excursion"] = excursion / vdd
    if excursion > limit:
        during = {"setup": "while D returns", "hold": "after D moves", "pulse": "after the pulse"}[point.case["check"]]
        reasons.append(f"Q leaves its rail by {excursion / vdd:.1%} of the swing {during}")

    settled = {"Q": abs(figure("q_settle") - rail)}
    for number, (net, same) in enumerate(sorted(loop.items()), 1):
        settled[net] = abs(figure(f"loop{number}") - vdd * (point.held if same else 1 - point.held))
    record["settle"] = {net: value / vdd for net, value in settled.items()}
    for net, value in settled.items():
        if value > limit:
            reasons.append(f"{net} lies {value / vdd:.1%} of the swing off its rail at the settle time")
    return {"pass": not reasons, "reasons": reasons, **record}
