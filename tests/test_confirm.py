# ----------------------------------------------------------------------------
# test_confirm.py : switching and quiet transients for every arc
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from arc_ledger import corners, logic, netlist, stages, timing


SUPPLIES = ["VPWR", "KAPWR", "VGND", "VPB", "VNB"]
CORNER   = corners.corner("tt_025C_1v80")


def analysed(cell):
    graph = netlist.kit_netlist("sky130_fd_sc_hd", f"sky130_fd_sc_hd__{cell}")
    return logic.analyse(stages.build(graph, SUPPLIES))


def test_arcs_switch_and_side_states_stay(tmp_path):
    cell = analysed("lpflow_inputiso1p_1")
    confirmed, failed, count = timing.confirm(cell, CORNER, tmp_path)
    assert failed == []
    assert sorted(arc.key for arc in confirmed) == ["A-X@!SLEEP", "SLEEP-X@!A"]
    assert count == 2 * (len(cell.arcs) + len(cell.blocked))


def flipped(arc):
    sense = "negative_unate" if arc.sense == "positive_unate" else "positive_unate"
    return dataclasses.replace(arc, sense=sense)


def test_wrong_sense_is_not_confirmed(tmp_path):
    cell = analysed("lpflow_clkinvkapwr_2")
    cell.arcs = [flipped(arc) for arc in cell.arcs]
    confirmed, failed, _ = timing.confirm(cell, CORNER, tmp_path)
    assert confirmed == []
    assert [arc.key for arc, _ in failed] == ["A-Y@always"]
    assert "expected" in failed[0][1]


def test_sensitising_state_taken_as_quiet_fails(tmp_path):
    cell = analysed("lpflow_inputiso0n_1")
    moved = [arc for arc in cell.arcs if arc.key == "A-X@SLEEP_B"][0]
    cell.blocked = cell.blocked + [dataclasses.replace(moved, sense="none")]
    _, failed, _ = timing.confirm(cell, CORNER, tmp_path)
    assert [arc.key for arc, _ in failed] == ["A-X@SLEEP_B"]
    assert "should stay" in failed[0][1]


# ----------------------------------------------------------------------------
# Latch: enable edge and data in hold, each after a hold phase
# ----------------------------------------------------------------------------

def test_latch_arcs_switch_after_hold_and_data_stays_held(tmp_path):
    cell = analysed("lpflow_inputisolatch_1")
    confirmed, failed, count = timing.confirm(cell, CORNER, tmp_path)
    assert failed == []
    assert [arc.key for arc in confirmed] == ["D-Q@SLEEP_B", "SLEEP_B-Q@rising_edge"]
    assert count == 2 * (len(cell.arcs) + len(cell.blocked)) == 8


def test_latch_hold_rows_taken_wrong_fail_the_enable_arc(tmp_path):
    # with the hold rows of the table inverted, each enable transient stores the value
    # that the edge should write, so Q never moves
    cell = analysed("lpflow_inputisolatch_1")
    cell.table = {key: ({"Q": 1 - row["Q"]} if key[1] == 0 else row) for key, row in cell.table.items()}
    confirmed, failed, _ = timing.confirm(cell, CORNER, tmp_path)
    assert [arc.key for arc in confirmed] == ["D-Q@SLEEP_B"]
    assert [arc.key for arc, _ in failed] == ["SLEEP_B-Q@rising_edge"]
    assert "output spans" in failed[0][1]


# ----------------------------------------------------------------------------
# Verdict of one transient, each rule just inside and just past its limit
# ----------------------------------------------------------------------------

VDD    = 1.8
INSIDE = 0.0999 * VDD
PAST   = 0.1001 * VDD


def swing(target, low=0.0, high=VDD, end=None):
    """Figures of a clean output edge towards target, with one of them moved."""
    if end is None:
        end = VDD if target == "rise" else 0.0
    return {"high": high, "low": low, "end": end}


@pytest.mark.parametrize("sense, input_edge, target", [
    ("positive_unate", "rise", "rise"),
    ("positive_unate", "fall", "fall"),
    ("negative_unate", "rise", "fall"),
    ("negative_unate", "fall", "rise"),
])
@pytest.mark.parametrize("rule", ["low", "high", "end"])
def test_switching_rules_at_the_limit(sense, input_edge, target, rule):
    if rule == "low":
        inside, past = swing(target, low=INSIDE), swing(target, low=PAST)
    elif rule == "high":
        inside, past = swing(target, high=VDD - INSIDE), swing(target, high=VDD - PAST)
    elif target == "rise":
        inside, past = swing(target, end=VDD - INSIDE), swing(target, end=VDD - PAST)
    else:
        inside, past = swing(target, end=INSIDE), swing(target, end=PAST)
    assert timing.confirmation_verdict(sense, input_edge, vdd=VDD, **inside) is None
    reason = timing.confirmation_verdict(sense, input_edge, vdd=VDD, **past)
    assert reason and f"{target} expected" in reason


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_end_on_the_other_rail_fails(input_edge):
    target = timing.output_edge_of(input_edge, "negative_unate")
    wrong = swing(target, end=0.0 if target == "rise" else VDD)
    assert timing.confirmation_verdict("negative_unate", input_edge, vdd=VDD, **wrong)


@pytest.mark.parametrize("quiet, moved, inside, past", [
    (0, "high", INSIDE,       PAST),
    (0, "low",  -INSIDE,      -PAST),
    (1, "low",  VDD - INSIDE, VDD - PAST),
    (1, "high", VDD + INSIDE, VDD + PAST),
])
def test_quiet_output_at_the_limit(quiet, moved, inside, past):
    rail = VDD * quiet
    for level, passes in ((inside, True), (past, False)):
        figures = dict({"high": rail, "low": rail, "end": rail}, **{moved: level})
        reason = timing.confirmation_verdict("none", "rise", vdd=VDD, quiet=quiet, **figures)
        assert (reason is None) == passes, reason
        assert passes or f"should stay at {rail:.3g} V" in reason
