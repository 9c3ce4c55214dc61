# ----------------------------------------------------------------------------
# logic.py : function, arcs, senses and when conditions
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

import sympy
from sympy.logic import SOPform

from . import switch


ENABLE_NAMES = {"SLEEP": 1, "SLEEP_B": 0}
STORED       = "IQ"
STORED_N     = "IQ_N"
EDGE_TYPES   = {1: "rising_edge", 0: "falling_edge"}


class LogicError(ValueError):
    pass


@dataclass
class Arc:
    """An arc in one side state; an arc in hold names the stored value through its output (store)."""
    related:     str
    output:      str
    sense:       str
    side:        dict
    store:       dict = field(default_factory=dict)
    timing_type: str = "combinational"

    @property
    def when(self):
        return product_term({**self.side, **self.store})

    @property
    def edge(self):
        return self.timing_type in EDGE_TYPES.values()

    @property
    def name(self):
        if self.edge:
            return f"{self.related}->{self.output} {self.timing_type}"
        return f"{self.related}->{self.output} when {self.when or 'always'}"

    @property
    def key(self):
        return f"{self.related}-{self.output}@{self.timing_type if self.edge else self.when or 'always'}"


@dataclass
class State:
    vector:     dict
    evaluation: object
    store:      dict = field(default_factory=dict)

    @property
    def when(self):
        return product_term({**self.vector, **self.store})


@dataclass
class Latch:
    """One loop of one enable and one data input; net is IQ, shown on output (as IQ_N when inverted)."""
    enable:   str
    active:   int
    data:     str
    net:      str
    output:   str
    inverted: bool

    @property
    def enable_function(self):
        return self.enable if self.active else f"!{self.enable}"


@dataclass
class CellLogic:
    """Switch-level results of a cell; a latch's table is keyed by the inputs and then IQ."""
    view:       object
    table:      dict
    functions:  dict
    arcs:       list
    blocked:    list
    senses:     dict
    states:     list
    isolation:  dict | None
    storage:    list
    latch:      Latch | None = None

    def edge_case(self, arc, label):
        """(data value, stored IQ) before the enable edge of arc that makes its output edge label."""
        latch = self.latch
        before, after = (0, 1) if label == "rise" else (1, 0)
        for key, row in sorted(self.table.items()):
            vector = dict(zip(self.view.inputs, key[:-1]))
            if vector[latch.enable] != latch.active or row[arc.output] != after:
                continue
            held = {**vector, latch.enable: 1 - latch.active}
            for stored in (0, 1):
                if self.table[tuple(held[pin] for pin in self.view.inputs) + (stored,)][arc.output] == before:
                    return vector[latch.data], stored
        raise LogicError(f"{self.view.name}: no hold and data value make {arc.output} {label} on the enable edge")


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------

def product_term(assignment):
    """Liberty product term of a full assignment, in its own order."""
    return "&".join(pin if value else f"!{pin}" for pin, value in assignment.items())


def assignment(term, pins):
    """{pin: 0 or 1} of a full product term such as "!A&SLEEP"; each pin exactly once."""
    values = {}
    for literal in term.split("&") if term.strip() else []:
        literal = literal.strip()
        name = literal[1:].strip() if literal.startswith("!") else literal
        if name not in pins:
            raise LogicError(f"when {term!r}: {name!r} is no pin of {sorted(pins)}")
        if name in values:
            raise LogicError(f"when {term!r}: {name} is named twice")
        values[name] = 0 if literal.startswith("!") else 1
    missing = [pin for pin in pins if pin not in values]
    if missing:
        raise LogicError(f"when {term!r}: no value for {', '.join(missing)}")
    return values


def liberty_expression(expression):
    if expression == sympy.Not(sympy.Symbol(STORED)):
        return STORED_N
    if expression is sympy.true:
        return "1"
    if expression is sympy.false:
        return "0"
    if isinstance(expression, sympy.Symbol):
        return expression.name
    if isinstance(expression, sympy.Not):
        return "!" + liberty_expression(expression.args[0])
    parts = sorted(liberty_expression(argument) for argument in expression.args)
    if isinstance(expression, sympy.And):
        return "(" + "&".join(parts) + ")"
    if isinstance(expression, sympy.Or):
        return "(" + "|".join(parts) + ")"
    raise LogicError(f"no Liberty form for {expression}")


def function_string(inputs, ones, free=()):
    symbols = [sympy.Symbol(pin) for pin in inputs]
    minterms = [[vector[pin] for pin in inputs] for vector in ones]
    dontcares = [[vector[pin] for pin in inputs] for vector in free]
    return liberty_expression(SOPform(symbols, minterms, dontcares))


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def analyse(view):
    found = switch.loops(view)
    if len(found) > 1:
        nets = "; ".join(", ".join(loop.nets) for loop in found)
        raise LogicError(f"{view.name}: {len(found)} storage loops ({nets}); only a latch of one loop is characterised")
    if found:
        return analyse_latch(view, found[0])

    table, states = {}, []
    for vector in switch.vectors(view):
        evaluation = switch.evaluate(view, vector)
        table[tuple(vector[pin] for pin in view.inputs)] = output_row(view, evaluation, vector)
        states.append(State(vector, evaluation))

    functions = {}
    for output in view.outputs:
        ones = [dict(zip(view.inputs, key)) for key, row in table.items() if row[output] == 1]
        functions[output] = function_string(view.inputs, ones)

    arcs, blocked, senses = [], [], {}
    for output in view.outputs:
        for related in view.inputs:
            others = [pin for pin in view.inputs if pin != related]
            found = set()
            for key in sorted(table):
                vector = dict(zip(view.inputs, key))
                if vector[related] != 0:
                    continue
                side = {pin: vector[pin] for pin in others}
                low = table[key][output]
                high = table[tuple({**vector, related: 1}[pin] for pin in view.inputs)][output]
                if low == high:
                    blocked.append(Arc(related, output, "none", side))
                    continue
                sense = "positive_unate" if high == 1 else "negative_unate"
                found.add(sense)
                arcs.append(Arc(related, output, sense, side))
            if found:
                senses[(related, output)] = found.pop() if len(found) == 1 else "non_unate"

    return CellLogic(view, table, functions, arcs, blocked, senses, states, isolation(view, table), [])


def output_row(view, evaluation, vector):
    row = {}
    for output in view.outputs:
        value = evaluation.value(output)
        if value == switch.X:
            raise LogicError(f"{view.name}: output {output} is X for {product_term(vector)}")
        row[output] = value
    return row


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

def split_vectors(view, loop):
    """({key: evaluations from seeds 0 and 1} of hold vectors, {key: evaluation} of transparent ones)."""
    seed = loop.nets[0]
    hold, transparent = {}, {}
    for vector in switch.vectors(view):
        runs = [switch.evaluate(view, vector, {seed: value}) for value in (0, 1)]
        ends = [run.value(seed) for run in runs]
        key = tuple(vector[pin] for pin in view.inputs)
        if ends == [0, 1]:
            hold[key] = runs
        elif ends[0] != switch.X and all(runs[0].value(net) == runs[1].value(net) for net in loop.nets):
            transparent[key] = runs[0]
        else:
            raise LogicError(f"{view.name}: at {product_term(vector) or 'no input'} the loop on {seed} neither "
                             f"holds its seed nor settles to one value (seeds 0 and 1 end at {ends[0]} and {ends[1]})")
    return hold, transparent


def find_latch(view, loop, hold, transparent):
    """Enable, active level, data pin and IQ net, from the hold and transparent vectors."""
    name = view.name
    if STORED in view.inputs or STORED_N in view.inputs:
        raise LogicError(f"{name}: an input is named {STORED} or {STORED_N}, the names of the stored value")
    if not transparent:
        raise LogicError(f"{name}: the loop on {', '.join(loop.nets)} holds at every vector, so no input can write it")
    keys = sorted(hold) + sorted(transparent)
    enables = [(position, level) for position in range(len(view.inputs)) for level in (0, 1)
               if all((key[position] == level) == (key in transparent) for key in keys)]
    if len(enables) != 1:
        opened = ", ".join(product_term(dict(zip(view.inputs, key))) for key in sorted(transparent))
        raise LogicError(f"{name}: the loop on {', '.join(loop.nets)} is transparent at {opened}, which no single "
                         f"input level selects; only a latch of one enable and one data input is characterised")
    position, active = enables[0]
    enable = view.inputs[position]
    others = [pin for pin in view.inputs if pin != enable]
    if len(others) != 1:
        raise LogicError(f"{name}: inputs {', '.join(others)} beside the enable {enable}; only a latch of one "
                         f"enable and one data input is characterised")
    data = others[0]
    follows = [net for net in loop.nets
               if all(transparent[key].value(net) == dict(zip(view.inputs, key))[data] for key in transparent)]
    if not follows:
        raise LogicError(f"{name}: no loop net of {', '.join(loop.nets)} takes the value of {data} while {enable} "
                         f"is {active}, so no net is IQ")
    return enable, active, data, follows[0]


def analyse_latch(view, loop):
    hold, transparent = split_vectors(view, loop)
    enable, active, data, net = find_latch(view, loop, hold, transparent)

    # table over the inputs and IQ, one row a transparent vector and two a hold vector
    table, states = {}, []
    for key in sorted(set(hold) | set(transparent)):
        vector = dict(zip(view.inputs, key))
        for run in sorted(hold.get(key, [transparent.get(key)]), key=lambda run: run.value(net)):
            table[key + (run.value(net),)] = output_row(view, run, vector)
    symbols = view.inputs + [STORED]
    reached = [dict(zip(symbols, key)) for key in table]
    free = [dict(zip(symbols, key)) for key in itertools.product((0, 1), repeat=len(symbols)) if key not in table]
    functions = {output: function_string(symbols, [vector for vector in reached
                                                   if table[tuple(vector.values())][output] == 1], free)
                 for output in view.outputs}
    shown = [output for output in view.outputs if functions[output] in (STORED, STORED_N)]
    if not shown:
        raise LogicError(f"{view.name}: no output shows the stored value ({functions}); only a latch whose "
                         f"output is IQ or IQ_N is characterised")
    latch = Latch(enable, active, data, net, shown[0], functions[shown[0]] == STORED_N)

    # states: transparent vectors, and hold vectors once for each stored value
    for key in sorted(set(hold) | set(transparent)):
        vector = dict(zip(view.inputs, key))
        if key in transparent:
            states.append(State(vector, transparent[key]))
            continue
        for run in sorted(hold[key], key=lambda run: run.value(net)):
            states.append(State(vector, run, {latch.output: run.value(latch.output)}))

    # data arcs while transparent, data held off in hold, and the enable edge
    arcs, blocked, senses = [], [], {}
    opened, closed = {enable: active}, {enable: 1 - active}
    for output in view.outputs:
        low = table[tuple({data: 0, **opened}[pin] for pin in view.inputs) + (0,)][output]
        high = table[tuple({data: 1, **opened}[pin] for pin in view.inputs) + (1,)][output]
        if low != high:
            sense = "positive_unate" if high == 1 else "negative_unate"
            arcs.append(Arc(data, output, sense, dict(opened)))
            senses[(data, output)] = sense
        for stored in (0, 1):
            rows = [table[tuple({data: value, **closed}[pin] for pin in view.inputs) + (stored,)][output]
                    for value in (0, 1)]
            if rows[0] != rows[1]:
                raise LogicError(f"{view.name}: {output} follows {data} while {enable} is {1 - active}")
            blocked.append(Arc(data, output, "none", dict(closed), {latch.output: stored ^ latch.inverted}))
        arcs.append(Arc(enable, output, "non_unate", {}, timing_type=EDGE_TYPES[active]))
        senses[(enable, output)] = "non_unate"

    return CellLogic(view, table, functions, arcs, blocked, senses, states, isolation(view, table, latch), [net],
                     latch)


def isolation(view, table, latch=None):
    """Enable and data pins of an isolation cell, or None; a latch isolates by holding."""
    named = [pin for pin in view.inputs if pin in ENABLE_NAMES]
    if len(view.inputs) < 2 or not named:
        return None
    enable = named[0]
    active = ENABLE_NAMES[enable]
    if latch is not None:
        if enable != latch.enable or active == latch.active:
            raise LogicError(f"{view.name}: {enable} = {active} does not hold the latch, whose enable is "
                             f"{latch.enable_function}")
        return {"enable": enable, "data": [latch.data], "active": active}
    position = view.inputs.index(enable)
    for output in view.outputs:
        clamped = {row[output] for key, row in table.items() if key[position] == active}
        other = {row[output] for key, row in table.items() if key[position] != active}
        if len(clamped) != 1:
            if len(other) == 1:
                raise LogicError(f"{view.name}: {enable} clamps {output} at {1 - active}, against the polarity of its name")
            raise LogicError(f"{view.name}: {enable} = {active} does not clamp {output}")
    return {"enable": enable, "data": [pin for pin in view.inputs if pin != enable], "active": active}
