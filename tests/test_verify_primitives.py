# ----------------------------------------------------------------------------
# test_verify_primitives.py : kit UDP tables translated for the mapping proof
# ----------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

import pytest

from arc_ledger.verify import VerifyError, mapping, primitives

CASES  = Path(__file__).parent / "cases" / "verify_mapping"
TABLES = CASES / "primitives.v"
LATCH  = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def translated(text, tmp_path):
    path = tmp_path / "primitives.v"
    path.write_text(text)
    return primitives.models_text([path])


def module(text, name):
    return re.search(rf"^module {re.escape(name)} \(.*?^endmodule$", text, re.MULTILINE | re.DOTALL).group(0)


def value(expression, vector):
    """A sum of minterms as written in a model, evaluated on {pin: 0 or 1}."""
    python = expression.replace("1'b0", "False").replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(python, {}, {pin: bool(level) for pin, level in vector.items()}))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_latch_table_gives_latch():
    text = primitives.models_text([TABLES])
    assert module(text, "case_dlatch").splitlines() == [
        "module case_dlatch (Q, D, G);",
        "  output Q;",
        "  input  D;",
        "  input  G;",
        "  wire enable = (!D & G) | (D & G);",
        "  wire data   = (D & G);",
        "  \\$_DLATCH_P_ latch (.E(enable), .D(data), .Q(Q));",
        "endmodule",
    ]


def test_combinational_table_gives_its_function():
    expression = re.search(r"assign X = (.*);", module(primitives.models_text([TABLES]), "case_mux")).group(1)
    for levels in itertools.product((0, 1), repeat=3):
        vector = dict(zip(("A0", "A1", "S"), levels))
        assert value(expression, vector) == (vector["A1"] if vector["S"] else vector["A0"])


@pytest.mark.parametrize("name, reason", [
    ("case_dff",     "edge or unknown symbol '(01)'"),
    ("case_powered", "inputs 00 give x"),
    ("case_toggle",  "inputs 1 toggle the stored value"),
])
def test_table_without_two_valued_model_left_out(name, reason):
    text = primitives.models_text([TABLES])
    assert f"// left out: primitive {name}: {reason}" in text
    assert f"module {name} " not in text


def test_conflicting_rows_left_out(tmp_path):
    text = TABLES.read_text().replace("1  1  ?  :  1  ;", "1  1  ?  :  0  ;")
    assert "// left out: primitive case_mux: inputs 110 give conflicting rows" in translated(text, tmp_path)


def test_kit_latch_table():
    text = primitives.models_text(mapping.primitive_files([LATCH]))
    latch = module(text, "sky130_fd_sc_hd__udp_dlatch$lP")
    enable = re.search(r"wire enable = (.*);", latch).group(1)
    data = re.search(r"wire data   = (.*);", latch).group(1)
    for levels in itertools.product((0, 1), repeat=2):
        vector = dict(zip(("D", "GATE"), levels))
        assert value(enable, vector) == vector["GATE"]
        assert value(data, vector) == (vector["D"] and vector["GATE"])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("      0  1  :  ?   :  0    ;", "      0  1  :  0    ;",           "has 2 fields"),
    ("      0  1  :  ?   :  0    ;", "      0  1  1  :  ?   :  0    ;", "has 3 inputs, the primitive 2"),
    ("      0  1  :  ?   :  0    ;", "      0  1  :  ?   :  z    ;",     "gives output 'z'"),
    ("primitive case_dlatch (Q, D, G);", "primitive case_dlatch (D, Q, G);", "first port is not its one output"),
    ("  input  G;\n  reg    Q;", "  input  E;\n  reg    Q;",            "are not its declared inputs"),
    ("table\n  //  A0", "\n  //  A0",                                     "primitive case_mux: no table"),
])
def test_garbled_table_stops(tmp_path, old, new, message):
    text = TABLES.read_text()
    assert old in text
    with pytest.raises(VerifyError, match=re.escape(message)):
        translated(text.replace(old, new, 1), tmp_path)


def test_file_without_primitive_stops(tmp_path):
    with pytest.raises(VerifyError, match="no primitive"):
        translated("// nothing here\n", tmp_path)


def test_missing_file_stops(tmp_path):
    with pytest.raises(VerifyError, match="cannot read primitives"):
        primitives.models_text([tmp_path / "none.v"])
