# ----------------------------------------------------------------------------
# logic.py : function, arcs, senses and when conditions
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import sympy
from sympy.logic import SOPform

from . import switch


ENABLE_NAMES = {"SLEEP": 1, "SLEEP_B": 0}


class LogicError(ValueError):
    pass


@dataclass
class Arc:
    related: str
    output:  str
    sense:   str
    side:    dict

    @property
    def when(self):
        return product_term(self.side)

    @property
    def name(self):
        when = self.when or "always"
        return f"{self.related}->{self.output} when {when}"

    @property
    def key(self):
        return f"{self.related}-{self.output}@{self.when or 'always'}"


@dataclass
class State:
    vector:     dict
    evaluation: object
    store:      dict = field(default_factory=dict)

    @property
    def when(self):
        return product_term(self.vector)


@dataclass
class CellLogic:
    view:       object
    table:      dict
    functions:  dict
    arcs:       list
    blocked:    list
    senses:     dict
    states:     list
    isolation:  dict | None
    storage:    list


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


def function_string(inputs, ones):
    symbols = [sympy.Symbol(pin) for pin in inputs]
    minterms = [[vector[pin] for pin in inputs] for vector in ones]
    return liberty_expression(SOPform(symbols, minterms))


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def analyse(view):
    storage = switch.storage_nets(view)
    if storage:
        raise LogicError(f"{view.name}: storage on {', '.join(storage)}; latch characterisation is not built yet")

    table, states = {}, []
    for vector in switch.vectors(view):
        evaluation = switch.evaluate(view, vector)
        row = {}
        for output in view.outputs:
            value = evaluation.value(output)
            if value == switch.X:
                raise LogicError(f"{view.name}: output {output} is X for {product_term(vector)}")
            row[output] = value
        table[tuple(vector[pin] for pin in view.inputs)] = row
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

    return CellLogic(view, table, functions, arcs, blocked, senses, states, isolation(view, table), storage)


def isolation(view, table):
    """Enable and data pins of an isolation cell, or None."""
    named = [pin for pin in view.inputs if pin in ENABLE_NAMES]
    if len(view.inputs) < 2 or not named:
        return None
    enable = named[0]
    active = ENABLE_NAMES[enable]
    position = view.inputs.index(enable)
    for output in view.outputs:
        clamped = {row[output] for key, row in table.items() if key[position] == active}
        other = {row[output] for key, row in table.items() if key[position] != active}
        if len(clamped) != 1:
            if len(other) == 1:
                raise LogicError(f"{view.name}: {enable} clamps {output} at {1 - active}, against the polarity of its name")
            raise LogicError(f"{view.name}: {enable} = {active} does not clamp {output}")
    return {"enable": enable, "data": [pin for pin in view.inputs if pin != enable], "active": active}
