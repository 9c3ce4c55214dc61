# ----------------------------------------------------------------------------
# verify/expression.py : Liberty function and when text parsed and evaluated
# ----------------------------------------------------------------------------

import itertools
import re

from . import VerifyError


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01](?!\w))|(?P<operator>[!'&*|+^()]))")


class FunctionParser:
    """Liberty function text: ! and ' invert, then ^, then & * or a space, then | +."""

    what  = "function"
    known = "input pin"

    def __init__(self, text, pins, where):
        self.text, self.pins, self.where = text, set(pins), where
        self.tokens, self.position = [], 0
        position, stripped = 0, text.rstrip()
        while position < len(stripped):
            match = TOKEN.match(stripped, position)
            if not match:
                self.fail(f"cannot read {stripped[position:]!r}")
            self.tokens.append((match.lastgroup, match.group(match.lastgroup)))
            position = match.end()

    def fail(self, message):
        raise VerifyError(f"{self.where}: {self.what} {self.text!r}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.either()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek()[1] in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            kind, value = self.peek()
            if value in ("&", "*"):
                self.take()
            elif kind not in ("name", "constant") and value not in ("!", "("):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inverted()
        while self.peek()[1] == "^":
            self.take()
            tree = ("xor", tree, self.inverted())
        return tree

    def inverted(self):
        if self.peek()[1] == "!":
            self.take()
            return ("not", self.inverted())
        tree = self.operand()
        while self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, value = self.take()
        if kind == "name":
            if value not in self.pins:
                self.fail(f"{value} is no {self.known} of the cell")
            return ("pin", value)
        if kind == "constant":
            return ("constant", int(value))
        if value == "(":
            tree = self.either()
            if self.take()[1] != ")":
                self.fail("a parenthesis is not closed")
            return tree
        self.fail("ends early" if value is None else f"operand expected at {value!r}")


class WhenParser(FunctionParser):
    """A when condition, which may also name an output."""

    what  = "when"
    known = "signal pin"


def parse_function(text, pins, where="function"):
    return FunctionParser(text, pins, where).parse()


def evaluate(tree, vector):
    """0 or 1 of a parsed function for {pin: 0 or 1}."""
    kind = tree[0]
    if kind == "pin":
        return vector[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], vector)
    first, second = evaluate(tree[1], vector), evaluate(tree[2], vector)
    return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def variables(tree):
    """Pins a parsed function reads."""
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(variables(branch) for branch in tree[1:] if isinstance(branch, tuple)))


def named(tree):
    """Pins a parsed function reads, once for every time it names them."""
    if tree[0] == "pin":
        return [tree[1]]
    return [pin for branch in tree[1:] if isinstance(branch, tuple) for pin in named(branch)]


# ----------------------------------------------------------------------------
# States named by a when
# ----------------------------------------------------------------------------

def when_state(text, inputs, outputs, where):
    """{pin: 0 or 1} of the one state a when names: every input, then the outputs it reads.

    Any spelling of one full product term is taken, such as (!A)&SLEEP or A*!SLEEP. An empty
    when is 1, so it names a state only on a cell without inputs.
    """
    parser = WhenParser(text, [*inputs, *outputs], where)
    tree = parser.parse() if text.strip() else ("constant", 1)
    names = named(tree)

    twice = [pin for pin in dict.fromkeys(names) if names.count(pin) > 1]
    if twice:
        parser.fail(f"{', '.join(twice)} {'is' if len(twice) == 1 else 'are'} named twice")
    missing = [pin for pin in inputs if pin not in names]
    if missing:
        parser.fail(f"no value for {', '.join(missing)}")

    pins = [*inputs, *(pin for pin in outputs if pin in names)]
    vectors = [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]
    true = [vector for vector in vectors if evaluate(tree, vector) == 1]
    if len(true) != 1:
        parser.fail(f"true in {len(true)} of the {len(vectors)} states of {', '.join(pins)}, not in exactly one")
    return true[0]


def product_term(values):
    """When text of one state of {pin: 0 or 1}, in its own order."""
    return "&".join(pin if value else f"!{pin}" for pin, value in values.items())
