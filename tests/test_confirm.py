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
