# ----------------------------------------------------------------------------
# test_logic.py : functions, arcs, when conditions and isolation
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest
import sympy
from liberty.boolean_functions import parse_boolean_function

from arc_ledger.logic import LogicError, analyse, product_term
from arc_ledger.netlist import kit_netlist, read_cell
from arc_ledger.stages import build

CASES    = Path(__file__).parent / "cases" / "switch"
LIBRARY  = "sky130_fd_sc_hd"
PREFIX   = "sky130_fd_sc_hd__"
VOLTAGES = ["VPWR", "KAPWR", "VGND", "VPB", "VNB"]

FUNCTIONS = {
    "lpflow_inputiso1p_1":  ("X", "(A|SLEEP)"),
    "lpflow_inputiso0n_1":  ("X", "(A&SLEEP_B)"),
    "lpflow_clkinvkapwr_2": ("Y", "!A"),
}

# (related, when) of every sensitising and every blocked side state
ARCS = {
    "lpflow_inputiso1p_1":  ([("A", "!SLEEP"), ("SLEEP", "!A")], [("A", "SLEEP"), ("SLEEP", "A")]),
    "lpflow_inputiso0n_1":  ([("A", "SLEEP_B"), ("SLEEP_B", "A")], [("A", "!SLEEP_B"), ("SLEEP_B", "!A")]),
    "lpflow_clkinvkapwr_2": ([("A", "")], []),
}

ISOLATION = {
    "lpflow_inputiso1p_1":  {"enable": "SLEEP",   "data": ["A"], "active": 1},
    "lpflow_inputiso0n_1":  {"enable": "SLEEP_B", "data": ["A"], "active": 0},
    "lpflow_clkinvkapwr_2": None,
}


def kit_logic(cell):
    return analyse(build(kit_netlist(LIBRARY, PREFIX + cell), VOLTAGES))


def case_logic(cell, name):
    return analyse(build(read_cell(CASES / name, cell), VOLTAGES))


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(FUNCTIONS))
def test_function_matches_table(cell):
    logic = kit_logic(cell)
    output, text = FUNCTIONS[cell]
    assert logic.functions == {output: text}

    expression = parse_boolean_function(text)
    inputs = logic.view.inputs
    assert {symbol.name for symbol in expression.free_symbols} == set(inputs)
    for key, row in logic.table.items():
        assignment = {sympy.Symbol(pin): bool(value) for pin, value in zip(inputs, key)}
        assert bool(expression.subs(assignment)) == bool(row[output])
    assert len(logic.table) == 2 ** len(inputs)


@pytest.mark.parametrize("cell", sorted(ARCS))
def test_arcs_and_blocked(cell):
    logic = kit_logic(cell)
    output = FUNCTIONS[cell][0]
    sensitising, blocked = ARCS[cell]
    assert [(arc.related, arc.when) for arc in logic.arcs]    == sensitising
    assert [(arc.related, arc.when) for arc in logic.blocked] == blocked
    assert all(arc.output == output for arc in logic.arcs + logic.blocked)

    sense = "negative_unate" if cell == "lpflow_clkinvkapwr_2" else "positive_unate"
    assert {arc.sense for arc in logic.arcs} == {sense}
    assert logic.senses == {(related, output): sense for related, _ in sensitising}


def test_arc_names():
    logic = kit_logic("lpflow_inputiso1p_1")
    assert [arc.name for arc in logic.arcs] == ["A->X when !SLEEP", "SLEEP->X when !A"]
    assert kit_logic("lpflow_clkinvkapwr_2").arcs[0].name == "A->Y when always"
    assert [state.when for state in logic.states] == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]


@pytest.mark.parametrize("cell", sorted(ISOLATION))
def test_isolation(cell):
    assert kit_logic(cell).isolation == ISOLATION[cell]


# ----------------------------------------------------------------------------
# Hand-made cells
# ----------------------------------------------------------------------------

def test_side_states_as_product_terms():
    logic = case_logic("weak", "stacks.spice")
    assert logic.functions == {"Y": "!A"}
    assert [arc.name for arc in logic.arcs]    == ["A->Y when !B", "A->Y when B"]
    assert [arc.name for arc in logic.blocked] == ["B->Y when !A", "B->Y when A"]
    assert logic.senses    == {("A", "Y"): "negative_unate"}
    assert logic.isolation is None


@pytest.mark.parametrize("cell, words", [
    ("swapped",   "swapped: SLEEP clamps X at 0, against the polarity of its name"),
    ("swapped_b", "swapped_b: SLEEP_B clamps X at 1, against the polarity of its name"),
])
def test_swapped_polarity_name(cell, words):
    with pytest.raises(LogicError) as error:
        case_logic(cell, "logic.spice")
    assert str(error.value) == words


def test_unknown_output():
    with pytest.raises(LogicError, match=r"^fight: output Y is X for !A&B$"):
        case_logic("fight", "stacks.spice")


def test_product_term_order():
    assert product_term({"B": 1, "A": 0}) == "B&!A"
    assert product_term({"A": 0, "B": 1}) == "!A&B"
    assert product_term({}) == ""


# ----------------------------------------------------------------------------
# Storage and the latch
# ----------------------------------------------------------------------------

LATCH = "lpflow_inputisolatch_1"


def test_latch_group_from_switch_level():
    logic = kit_logic(LATCH)
    latch = logic.latch
    assert (latch.enable, latch.active, latch.data, latch.output, latch.inverted) == ("SLEEP_B", 1, "D", "Q", False)
    assert latch.enable_function == "SLEEP_B"
    assert logic.functions == {"Q": "IQ"}
    assert logic.isolation == {"enable": "SLEEP_B", "data": ["D"], "active": 0}


@pytest.mark.parametrize("data", [0, 1])
def test_iq_is_the_loop_net_that_follows_data(data):
    # a_476_47# takes !D while transparent; taking it as IQ would give data_in !D and IQ_N
    logic = kit_logic(LATCH)
    assert logic.latch.net == "a_629_21#"
    state = next(state for state in logic.states if state.vector == {"D": data, "SLEEP_B": 1})
    assert (state.evaluation.value("a_629_21#"), state.evaluation.value("a_476_47#")) == (data, 1 - data)


def test_latch_states_and_table():
    logic = kit_logic(LATCH)
    assert [state.when for state in logic.states] == [
        "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B"]
    for state in logic.states:
        stored = state.store.get("Q", state.vector["D"])
        assert state.evaluation.value("a_629_21#") == stored
        assert state.evaluation.value("Q") == stored
    assert sorted(logic.table) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert all(row["Q"] == key[-1] for key, row in logic.table.items())


def test_latch_arcs():
    logic = kit_logic(LATCH)
    assert [(arc.name, arc.sense, arc.timing_type) for arc in logic.arcs] == [
        ("D->Q when SLEEP_B", "positive_unate", "combinational"),
        ("SLEEP_B->Q rising_edge", "non_unate", "rising_edge")]
    assert [arc.key for arc in logic.arcs] == ["D-Q@SLEEP_B", "SLEEP_B-Q@rising_edge"]
    assert [arc.name for arc in logic.blocked] == ["D->Q when !SLEEP_B&!Q", "D->Q when !SLEEP_B&Q"]
    assert logic.senses == {("D", "Q"): "positive_unate", ("SLEEP_B", "Q"): "non_unate"}

    enable = logic.arcs[1]
    assert logic.edge_case(enable, "rise") == (1, 0)
    assert logic.edge_case(enable, "fall") == (0, 1)


def test_xor_chain_is_combinational():
    logic = case_logic("xorchain", "storage.spice")
    assert logic.latch is None
    assert logic.functions == {"Y": "((!A&!B&C)|(!A&!C&B)|(!B&!C&A)|(A&B&C))"}
    assert logic.senses == {(pin, "Y"): "non_unate" for pin in ("A", "B", "C")}


@pytest.mark.parametrize("cell, words", [
    ("pair",      "pair: the loop on N1, N2 holds at every vector, so no input can write it"),
    ("twoenable", "twoenable: the loop on S, SB is transparent at !D&G1&G2, D&G1&G2, which no single input level "
                  "selects; only a latch of one enable and one data input is characterised"),
])
def test_storage_that_is_no_simple_latch(cell, words):
    with pytest.raises(LogicError) as error:
        case_logic(cell, "storage.spice")
    assert str(error.value) == words
