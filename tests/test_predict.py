# ----------------------------------------------------------------------------
# test_predict.py : off stacks, GIDL terms and their currents
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from arc_ledger import corners, devices, flow, kit, predict
from arc_ledger.devices import DeviceFigures
from arc_ledger.liberty.header import read_header
from arc_ledger.netlist import read_cell
from arc_ledger.predict import GidlTerm, LeakPath, PredictError, StatePrediction
from arc_ledger.stages import build
from arc_ledger.switch import Level, evaluate

CASES    = Path(__file__).parent / "cases" / "predict"
LIBRARY  = "sky130_fd_sc_hd"
VOLTAGES = ["VPWR", "KAPWR", "VGND", "VPB", "VNB"]
NFET     = "sky130_fd_pr__nfet_01v8"
PFET     = "sky130_fd_pr__pfet_01v8_hvt"
TYPICAL  = "tt_025C_1v80"
ISO_HIGH = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


def case_view(cell):
    return build(read_cell(CASES / "cells.spice", cell), VOLTAGES)


def state_of(cell, vector):
    view = case_view(cell)
    return view, evaluate(view, vector).values


def paths_of(cell, vector):
    return predict.leak_paths(*state_of(cell, vector))


def terms_of(cell, vector):
    return predict.gidl_terms(*state_of(cell, vector))


def summary(paths):
    return [(path.devices, path.size, pytest.approx(path.width, rel=1e-6, abs=0)) for path in paths]


# ----------------------------------------------------------------------------
# Leak paths
# ----------------------------------------------------------------------------

# X2 has two fingers: 0.84 in all against X3's 0.65, then 0.6 against 0.65
@pytest.mark.parametrize("cell, size, width", [
    ("nand2",        (NFET, 0.65, 0.15), 0.65),
    ("nand2_narrow", (NFET, 0.3, 0.15),  0.6),
])
def test_nand2_both_low_is_one_two_stack(cell, size, width):
    [path] = paths_of(cell, {"A": 0, "B": 0})
    assert path.devices == ("X2", "X3")
    assert path.count == 2
    assert path.size == size
    assert path.width == pytest.approx(width, rel=1e-6, abs=0)


@pytest.mark.parametrize("cell", ["nand2", "nand2_narrow"])
def test_nand2_inner_net_on_the_output_leaves_one_device(cell):
    # X2 is on and joins N to Y, so B's device alone stands between the rails
    [path] = paths_of(cell, {"A": 1, "B": 0})
    assert (path.devices, path.count, path.size) == (("X3",), 1, (NFET, 0.65, 0.15))
    assert path.width == pytest.approx(0.65, rel=1e-6, abs=0)


def test_nand2_inner_net_on_ground_leaves_the_upper_device():
    [path] = paths_of("nand2", {"A": 0, "B": 1})
    assert (path.devices, path.size) == (("X2",), (NFET, 0.42, 0.15))
    assert path.width == pytest.approx(0.84, rel=1e-6, abs=0)


def test_parallel_off_pfets_are_two_paths():
    assert summary(paths_of("nand2", {"A": 1, "B": 1})) == [
        (("X0",), (PFET, 1.0, 0.15), 1.0),
        (("X1",), (PFET, 0.75, 0.15), 0.75),
    ]


@pytest.mark.parametrize("vector, expected", [
    ({"A": 0, "B": 0}, [(("X2",), (NFET, 0.42, 0.15), 0.42), (("X3",), (NFET, 0.55, 0.15), 0.55)]),
    ({"A": 1, "B": 1}, [(("X0", "X1"), (PFET, 0.84, 0.15), 0.84)]),
    ({"A": 1, "B": 0}, [(("X0",), (PFET, 1.0, 0.15), 1.0)]),
    ({"A": 0, "B": 1}, [(("X1",), (PFET, 0.84, 0.15), 0.84)]),
])
def test_nor2(vector, expected):
    assert summary(paths_of("nor2", vector)) == expected


def test_path_crosses_a_floating_pair():
    view, values = state_of("bridge", {"A": 1, "B": 1, "C": 0})
    assert values["Y"].value == values["M"].value == "X"
    [path] = predict.leak_paths(view, values)
    assert (path.devices, path.count, path.size) == (("X0", "X2"), 2, (NFET, 0.65, 0.15))


def test_off_device_inside_one_part_is_no_path():
    # X4 joins P and Q, both held at 1 by their pfets
    assert [path.devices for path in paths_of("pass", {"A": 0, "B": 0, "G": 0})] == [("X0",), ("X2",)]
    assert [path.devices for path in paths_of("pass", {"A": 0, "B": 1, "G": 0})] == [("X0",), ("X3",), ("X4",)]


def test_on_devices_join_the_rails():
    view, values = state_of("fight", {"A": 0, "B": 1})
    with pytest.raises(PredictError, match="fight: on devices join VPWR to VGND"):
        predict.leak_paths(view, values)


def test_gate_without_value():
    view, values = state_of("float", {"A": 0, "G": 0})
    assert values["S"].value == "X"
    for function in (predict.leak_paths, predict.gidl_terms):
        with pytest.raises(PredictError, match=r"float: gate S of X[34] has no switch-level value"):
            function(view, values)


# ----------------------------------------------------------------------------
# GIDL terms
# ----------------------------------------------------------------------------

def test_gidl_strong_1_on_the_drain():
    assert terms_of("nand2", {"A": 0, "B": 0}) == [GidlTerm("X2", "Y", (NFET, 0.42, 0.15), 0.84)]


def test_gidl_none_on_an_nfet_passed_1():
    view, values = state_of("nand2", {"A": 1, "B": 0})
    assert values["N"] == Level(1, False)
    assert predict.gidl_terms(view, values) == []


def test_gidl_none_under_a_weak_gate():
    view, values = state_of("nand2", {"A": 0, "B": 0})
    values["A"] = Level(0, False)
    assert predict.gidl_terms(view, values) == []


def test_gidl_both_channel_ends():
    assert terms_of("pass", {"A": 0, "B": 0, "G": 0}) == [
        GidlTerm("X0", "P", (NFET, 0.42, 0.15), 0.42),
        GidlTerm("X2", "Q", (NFET, 0.42, 0.15), 0.42),
        GidlTerm("X4", "P", (NFET, 0.42, 0.15), 0.84),
        GidlTerm("X4", "Q", (NFET, 0.42, 0.15), 0.84),
    ]


def test_gidl_pfet_and_one_end_at_the_gate_level():
    assert terms_of("pass", {"A": 0, "B": 1, "G": 0}) == [
        GidlTerm("X0", "P", (NFET, 0.42, 0.15), 0.42),
        GidlTerm("X3", "Q", (PFET, 1.0, 0.15), 1.0),
        GidlTerm("X4", "P", (NFET, 0.42, 0.15), 0.84),
    ]


# ----------------------------------------------------------------------------
# Currents on made-up figures
# ----------------------------------------------------------------------------

SIZE  = (NFET, 0.37, 0.19)
DECOY = (NFET, 0.83, 0.19)
FIGURES = {
    SIZE:  DeviceFigures(NFET, TYPICAL, 0.37, 0.19, 3.1e-12, 2.3e-13, 4.7e-15),
    DECOY: DeviceFigures(NFET, TYPICAL, 0.83, 0.19, 5.3e-12, 1.7e-12, 9.1e-15),
}


# I0 = 3.1e-12 * 0.19 / 0.37 A a square and F = 3.1e-12 / 2.3e-13, so a path
# 0.83 wide carries 0.83 / 0.19 * I0 = 6.954054054e-12 A over one device and
# F = 13.47826087 less for each further device
@pytest.mark.parametrize("count, current", [
    (1, 6.954054054e-12),
    (2, 5.159459459e-13),
    (3, 3.827986051e-14),
])
def test_path_current_by_hand(count, current):
    path = LeakPath(tuple(f"X{index}" for index in range(count)), SIZE, 0.83)
    assert path.current(FIGURES) == pytest.approx(current, rel=1e-9, abs=0)


def test_gidl_current_by_hand():
    # 0.83 * 4.7e-15 / 0.37
    assert GidlTerm("X0", "Y", SIZE, 0.83).current(FIGURES) == pytest.approx(1.054324324e-14, rel=1e-9, abs=0)


def test_state_sums():
    state = StatePrediction("cell", "A", (LeakPath(("X0",), SIZE, 0.83), LeakPath(("X1", "X2", "X3"), SIZE, 0.83)),
                            (GidlTerm("X0", "Y", SIZE, 0.83),))
    stack = 6.954054054e-12 + 3.827986051e-14
    assert state.stack_current(FIGURES) == pytest.approx(stack, rel=1e-9, abs=0)
    assert state.gidl_current(FIGURES) == pytest.approx(stack + 1.054324324e-14, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Kit cell against a hand count
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_cell(tmp_path_factory):
    """View, logic and device figures at tt_025C_1v80 of lpflow_inputiso1p_1, one ngspice run."""
    header = read_header(kit.liberty_path(LIBRARY, TYPICAL))
    view, cell_logic = flow.analyse(ISO_HIGH, header)
    corner = corners.corner(TYPICAL)
    assert corner in corners.of_section("tt")
    found = devices.characterise("tt", [corner], devices.finger_sizes([view]), tmp_path_factory.mktemp("devices"))
    return view, cell_logic, {size: entry for (_, size), entry in found.items()}


def test_kit_two_stack_against_hand_count(kit_cell):
    _, cell_logic, figures = kit_cell
    state = next(state for state in predict.predict(cell_logic) if state.when == "A&SLEEP")
    assert [path.devices for path in state.paths] == [("X0", "X4"), ("X1",)]
    stack = state.paths[0]
    assert stack.size == (PFET, 0.42, 0.15)
    assert stack.width == pytest.approx(0.42, rel=1e-6, abs=0)

    entry = figures[stack.size]
    per_square, factor = entry.off_per_square, entry.stack_factor
    hand = 0.42 / 0.15 * per_square / factor
    assert stack.current(figures) == pytest.approx(hand, rel=0.01, abs=0), \
        f"I0 {per_square:.5g} A, F {factor:.5g}: hand {hand:.5g} A, path {stack.current(figures):.5g} A"


def test_kit_states_in_order(kit_cell):
    _, cell_logic, _ = kit_cell
    predictions = predict.predict(cell_logic)
    assert [state.when for state in predictions] == [state.when for state in cell_logic.states]
    assert {state.cell for state in predictions} == {ISO_HIGH}
