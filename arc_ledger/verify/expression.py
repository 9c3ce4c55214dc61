# ----------------------------------------------------------------------------
# verify/expression.py : Liberty function text parsed and evaluated
# ----------------------------------------------------------------------------

import re

from . import VerifyError


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01](?!\w))|(?P<operator>[!'&*|+^()]))")


class FunctionParser:
    """Liberty function text: ! and ' invert, then ^, then & * or a space, then | +."""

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
        raise VerifyError(f"{self.where}: function {self.text!r}: {message}")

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
                self.fail(f"{value} is no input pin of the cell")
            return ("pin", value)
        if kind == "constant":
            return ("constant", int(value))
        if value == "(":
            tree = self.either()
            if self.take()[1] != ")":
                self.fail("a parenthesis is not closed")
            return tree
        self.fail("ends early" if value is None else f"operand expected at {value!r}")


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
