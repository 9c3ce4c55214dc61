# ----------------------------------------------------------------------------
# test_switch.py : switch-level values, strength and settling
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from arc_ledger import switch
from arc_ledger.netlist import kit_netlist, read_cell
from arc_ledger.stages import build
from arc_ledger.switch import UNKNOWN, X, Level, SwitchError, evaluate, evaluate_stage

CASES    = Path(__file__).parent / "cases" / "switch"
LIBRARY  = "sky130_fd_sc_hd"
PREFIX   = "sky130_fd_sc_hd__"
VOLTAGES = ["VPWR", "KAPWR", "VGND", "VPB", "VNB"]

STRONG_1, WEAK_1 = Level(1, True), Level(1, False)
STRONG_0, WEAK_0 = Level(0, True), Level(0, False)


def kit_view(cell):
    return build(kit_netlist(LIBRARY, PREFIX + cell), VOLTAGES)


def case_view(cell, name="stacks.spice"):
    return build(read_cell(CASES / name, cell), VOLTAGES)


def set_width(view, key, width):
    next(data for *_, name, data in view.graph.edges(keys=True, data=True) if name == key)["w"] = width


# ----------------------------------------------------------------------------
# Strength
# ----------------------------------------------------------------------------

def test_threshold_drop_is_weak():
    view = case_view("weak")
    passed = evaluate(view, {"A": 0, "B": 1}).values
    assert (passed["HI"], passed["LO"]) == (WEAK_1, WEAK_0)
    assert (passed["K"], passed["M"], passed["Y"]) == (STRONG_1, STRONG_0, STRONG_1)

    direct = evaluate(view, {"A": 1, "B": 0}).values
    assert (direct["HI"], direct["LO"], direct["Y"]) == (STRONG_0, STRONG_1, STRONG_0)


@pytest.mark.parametrize("cell, vector, net, level", [
    ("lpflow_inputiso0n_1", {"A": 1, "SLEEP_B": 0}, "a_145_75#",  WEAK_1),
    ("lpflow_inputiso1p_1", {"A": 0, "SLEEP": 1},   "a_150_297#", WEAK_0),
    ("lpflow_inputiso0n_1", {"A": 1, "SLEEP_B": 0}, "X",          STRONG_0),
    ("lpflow_inputiso1p_1", {"A": 0, "SLEEP": 1},   "X",          STRONG_1),
])
def test_kit_weak_nodes(cell, vector, net, level):
    assert evaluate(kit_view(cell), vector).values[net] == level


# ----------------------------------------------------------------------------
# Fights
# ----------------------------------------------------------------------------

# Pull-up X0 against pull-down X1 at A = 0, B = 1
@pytest.mark.parametrize("up, down, level", [
    (2.12, 0.42, WEAK_1),
    (2.08, 0.42, UNKNOWN),
    (0.50, 0.41, WEAK_0),
    (0.50, 0.39, UNKNOWN),
    (1.00, 0.42, UNKNOWN),
])
def test_fight_margin(up, down, level):
    view = case_view("fight")
    set_width(view, "X0", up)
    set_width(view, "X1", down)
    assert evaluate(view, {"A": 0, "B": 1}).values["Y"] == level


# Stronger pull-down alone, in both orders
@pytest.mark.parametrize("single, stacked, level", [
    (0.82, 0.42, WEAK_0),
    (0.42, 1.64, WEAK_0),
    (0.42, 0.42, UNKNOWN),
])
def test_fight_takes_strongest_path(single, stacked, level):
    view = case_view("ladder")
    set_width(view, "X1", single)
    set_width(view, "X2", stacked)
    set_width(view, "X3", stacked)
    assert evaluate(view, {"A": 0, "B": 1}).values["Y"] == level


# ----------------------------------------------------------------------------
# Unknown gates and floating nets
# ----------------------------------------------------------------------------

def test_unknown_gate():
    assert switch.conducts("n", X) == X
    assert switch.conducts("p", X) == X
    view = kit_view("lpflow_clkinvkapwr_2")
    values = {"KAPWR": STRONG_1, "VGND": STRONG_0, "A": UNKNOWN}
    assert evaluate_stage(view, view.driver["Y"], values) == {"Y": UNKNOWN}


def test_unknown_gate_off_path():
    view = case_view("swapped", "logic.spice")
    values = {"VPWR": STRONG_1, "VGND": STRONG_0, "A": STRONG_0, "SLEEP": UNKNOWN}
    stage = next(stage for stage in view.stages if "N" in stage.nets)
    result = evaluate_stage(view, stage, values)
    assert result["N"] == STRONG_1
    assert result["M"] == UNKNOWN


@pytest.mark.parametrize("start, held, output", [
    (None,     UNKNOWN, UNKNOWN),
    ({"S": 1}, WEAK_1,  STRONG_0),
    ({"S": 0}, WEAK_0,  STRONG_1),
])
def test_floating_net_keeps_value(start, held, output):
    values = evaluate(case_view("float"), {"A": 0, "G": 0}, start).values
    assert (values["S"], values["Y"]) == (held, output)


def test_pass_gate_open():
    values = evaluate(case_view("float"), {"A": 0, "G": 1}, {"S": 0}).values
    assert (values["N"], values["S"], values["Y"]) == (STRONG_1, WEAK_1, STRONG_0)


# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("data", [0, 1])
def test_latch_hold_and_transparent(data):
    view = kit_view("lpflow_inputisolatch_1")
    [loop] = switch.loops(view)
    assert loop.nets == ["a_476_47#", "a_629_21#"]
    net = "a_476_47#"

    hold = [evaluate(view, {"D": data, "SLEEP_B": 0}, {net: start}) for start in (0, 1)]
    assert [run.value(net) for run in hold] == [0, 1]
    assert [run.value("Q") for run in hold] == [1, 0]

    open_ = [evaluate(view, {"D": data, "SLEEP_B": 1}, {net: start}) for start in (0, 1)]
    assert {run.value(net) for run in open_} == {1 - data}
    assert {run.value("Q") for run in open_} == {data}


def storage_view(cell):
    return case_view(cell, "storage.spice")


def test_cross_coupled_pair_is_storage():
    [loop] = switch.loops(storage_view("pair"))
    assert (loop.nets, loop.vector) == (["N1", "N2"], {})


def test_xor_chain_cycles_are_not_storage():
    view = storage_view("xorchain")
    assert switch.cycles(view) == [([1], ["BB"]), ([3], ["Y1B"])]
    assert switch.loops(view) == []


def test_path_through_a_rail_is_no_path():
    # B2's inverter is gated by BB, still X on the first pass, so B2 may reach both
    # rails; BB must not reach ground through VPWR and B2
    view = storage_view("xorchain")
    values = {"VPWR": STRONG_1, "VGND": STRONG_0, "A": STRONG_0, "B": STRONG_0, "AB": STRONG_1}
    result = evaluate_stage(view, view.stages[1], values)
    assert result["BB"] == STRONG_1
    assert result["B2"] == UNKNOWN


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_input():
    with pytest.raises(SwitchError, match="lpflow_inputiso1p_1: vector gives no value for input SLEEP"):
        evaluate(kit_view("lpflow_inputiso1p_1"), {"A": 1})


def test_ring_does_not_settle():
    view = case_view("ring")
    assert switch.cycles(view) == [([0, 1, 2], ["N1", "N2", "Y"])]
    assert switch.loops(view) == []
    values = evaluate(view, {}).values
    assert [values[net] for net in ("N1", "N2", "Y")] == [UNKNOWN] * 3
    with pytest.raises(SwitchError, match="ring: vector {} does not settle within 12 stage evaluations"):
        evaluate(view, {}, {"N1": 0})
