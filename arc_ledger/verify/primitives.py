# ----------------------------------------------------------------------------
# verify/primitives.py : kit UDP tables as Yosys models
# ----------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

from . import VerifyError


COMMENT   = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
PRIMITIVE = re.compile(r"\bprimitive\s+([A-Za-z_][\w$]*)\s*\(([^)]*)\)\s*;(.*?)\bendprimitive\b", re.DOTALL)
DECLARED  = re.compile(r"\b(output|input|reg)\b([^;]*);")
TABLE     = re.compile(r"\btable\b(.*?)\bendtable\b", re.DOTALL)
SYMBOL    = re.compile(r"\([^)]*\)|\S")
LEVELS    = {"0": {0}, "1": {1}, "?": {0, 1}, "b": {0, 1}, "x": set()}
OUTPUTS   = {"0": 0, "1": 1, "x": None, "-": "hold"}


class Untranslated(ValueError):
    """A primitive with no two-valued model: an edge, an x output, a toggle or an initial value."""


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def levels(symbol, where):
    symbol = symbol.lower()
    if symbol not in LEVELS:
        raise Untranslated(f"{where}: edge or unknown symbol {symbol!r}")
    return LEVELS[symbol]


def read_rows(body, inputs, sequential, where):
    """[(input level sets, state level set or None, next value)] of a table."""
    table = TABLE.search(body)
    if table is None:
        raise VerifyError(f"{where}: no table")
    rows = []
    for text in table.group(1).split(";"):
        if not text.strip():
            continue
        fields = [field.strip() for field in text.split(":")]
        if len(fields) != (3 if sequential else 2):
            raise VerifyError(f"{where}: table row {text.strip()!r} has {len(fields)} fields")
        symbols = SYMBOL.findall(fields[0])
        if len(symbols) != len(inputs):
            raise VerifyError(f"{where}: table row {text.strip()!r} has {len(symbols)} inputs, "
                              f"the primitive {len(inputs)}")
        given = [levels(symbol, where) for symbol in symbols]
        state = levels(fields[1], where) if sequential else None
        following = fields[-1].lower()
        if following not in OUTPUTS or (following == "-" and not sequential):
            raise VerifyError(f"{where}: table row {text.strip()!r} gives output {fields[-1]!r}")
        rows.append((given, state, OUTPUTS[following]))
    return rows


def next_value(rows, vector, state, where):
    """The output a table gives for a two-valued input vector and stored value."""
    found = set()
    for given, states, following in rows:
        if all(value in allowed for value, allowed in zip(vector, given)) and (states is None or state in states):
            found.add(state if following == "hold" else following)
    if len(found) != 1 or None in found:
        stored = "" if state is None else f" with stored value {state}"
        outcome = "x" if found <= {None} else "conflicting rows"
        raise Untranslated(f"{where}: inputs {''.join(map(str, vector))}{stored} give {outcome}")
    return found.pop()


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def minterms(inputs, vectors):
    if not vectors:
        return "1'b0"
    terms = ["(" + " & ".join(pin if value else f"!{pin}" for pin, value in zip(inputs, vector)) + ")"
             for vector in vectors]
    return " | ".join(terms)


def translate(name, ports, body):
    """Verilog module of one primitive: a plain assign, or a Yosys latch with its enable and data."""
    where = f"primitive {name}"
    declared = {}
    for kind, names in DECLARED.findall(body):
        for pin in names.replace(",", " ").split():
            declared.setdefault(kind, []).append(pin)
    if re.search(r"\binitial\b", body):
        raise Untranslated(f"{where}: initial value")
    outputs = declared.get("output", [])
    if len(outputs) != 1 or outputs[0] != ports[0]:
        raise VerifyError(f"{where}: the first port is not its one output")
    output, inputs = ports[0], ports[1:]
    if sorted(inputs) != sorted(declared.get("input", [])):
        raise VerifyError(f"{where}: ports {', '.join(inputs)} are not its declared inputs")
    sequential = output in declared.get("reg", [])
    rows = read_rows(body, inputs, sequential, where)

    # value for each input vector: a constant, or the stored one
    held, ones = [], []
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        following = [next_value(rows, vector, state, where) for state in ((0, 1) if sequential else (None,))]
        if sequential and following == [0, 1]:
            held.append(vector)
        elif len(set(following)) > 1:
            raise Untranslated(f"{where}: inputs {''.join(map(str, vector))} toggle the stored value")
        elif following[0] == 1:
            ones.append(vector)

    lines = [f"module {name} ({', '.join(ports)});", f"  output {output};"]
    lines += [f"  input  {pin};" for pin in inputs]
    if held:
        driven = [vector for vector in itertools.product((0, 1), repeat=len(inputs)) if vector not in held]
        lines.append(f"  wire enable = {minterms(inputs, driven)};")
        lines.append(f"  wire data   = {minterms(inputs, ones)};")
        lines.append(f"  \\$_DLATCH_P_ latch (.E(enable), .D(data), .Q({output}));")
    else:
        lines.append(f"  assign {output} = {minterms(inputs, ones)};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def models_text(sources):
    """Models of every primitive of the kit's primitive files.

    A primitive with no two-valued model is left out with a comment; a cell
    whose model uses one then fails Yosys's hierarchy check.
    """
    parts = ["// kit primitives as two-valued models for the mapping proof"]
    for path in sources:
        try:
            text = COMMENT.sub(" ", Path(path).read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise VerifyError(f"{path}: cannot read primitives ({error})") from None
        found = PRIMITIVE.findall(text)
        if not found:
            raise VerifyError(f"{path}: no primitive")
        for name, ports, body in found:
            try:
                parts.append(translate(name, [port.strip() for port in ports.split(",")], body))
            except Untranslated as error:
                parts.append(f"// left out: {error}")
    return "\n".join(parts) + "\n"
