# ----------------------------------------------------------------------------
# test_stages.py : stages, pg types and supply domains
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from arc_ledger import switch
from arc_ledger.netlist import kit_netlist, read_cell
from arc_ledger.stages import StageError, build, check_directions

CASES    = Path(__file__).parent / "cases" / "switch" / "stages.spice"
NETLISTS = Path(__file__).parent / "cases" / "netlist"
LIBRARY  = "sky130_fd_sc_hd"
PREFIX   = "sky130_fd_sc_hd__"
VOLTAGES = ["VPWR", "KAPWR", "VGND", "VPB", "VNB"]

MAIN_RAILS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

EXPECTED = {
    "lpflow_inputiso1p_1": {
        "inputs":   ["A", "SLEEP"],
        "outputs":  ["X"],
        "supplies": MAIN_RAILS,
        "power":    "VPWR",
        "bias":     {"VPWR": "VPB", "VGND": "VNB"},
        "open":     [],
        "always":   False,
    },
    "lpflow_inputiso0n_1": {
        "inputs":   ["A", "SLEEP_B"],
        "outputs":  ["X"],
        "supplies": MAIN_RAILS,
        "power":    "VPWR",
        "bias":     {"VPWR": "VPB", "VGND": "VNB"},
        "open":     [],
        "always":   False,
    },
    "lpflow_clkinvkapwr_2": {
        "inputs":   ["A"],
        "outputs":  ["Y"],
        "supplies": {**MAIN_RAILS, "KAPWR": "backup_power"},
        "power":    "KAPWR",
        "bias":     {"KAPWR": "VPB", "VGND": "VNB"},
        "open":     ["VPWR"],
        "always":   True,
    },
}


def kit_view(cell):
    return build(kit_netlist(LIBRARY, PREFIX + cell), VOLTAGES)


def case_view(cell, voltages=VOLTAGES):
    return build(read_cell(CASES, cell), voltages)


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_kit_cell(cell):
    view, expected = kit_view(cell), EXPECTED[cell]
    assert view.inputs   == expected["inputs"]
    assert view.outputs  == expected["outputs"]
    assert view.supplies == expected["supplies"]
    for rail, kind in expected["supplies"].items():
        assert view.pg_type(rail) == kind

    power = expected["power"]
    for pin in expected["inputs"] + expected["outputs"]:
        assert view.related_power[pin]  == power
        assert view.related_ground[pin] == "VGND"
    for pin in expected["outputs"]:
        assert view.power_down_function(pin) == f"(!{power} | VGND)"

    assert view.related_bias == expected["bias"]
    assert view.unconnected  == expected["open"]
    assert view.always_on is expected["always"]


def test_clkbufkapwr_leaves_vpwr_open():
    view = kit_view("lpflow_clkbufkapwr_8")
    assert view.unconnected == ["VPWR"]
    assert view.always_on
    assert {stage.domain for stage in view.stages} == {("KAPWR", "VGND")}
    assert view.related_power == {"A": "KAPWR", "X": "KAPWR"}


def test_stage_split():
    view = kit_view("lpflow_inputiso1p_1")
    assert [stage.nets for stage in view.stages] == [["X"], ["a_150_297#", "a_68_297#"]]
    assert view.driver["X"].gates == ["a_68_297#"]
    assert view.stages[1].gates   == ["A", "SLEEP"]
    assert switch.cycles(view)    == []


def test_latch_has_one_cycle():
    view = kit_view("lpflow_inputisolatch_1")
    assert switch.cycles(view) == [([3, 4], ["a_476_47#", "a_629_21#"])]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, words", [
    ("dangling",  "port SPARE is neither supply, gate nor channel"),
    ("split",     "input A reaches gates in 2 supply domains"),
    ("tworails",  "stage of Y reaches rails ['KAPWR', 'VPWR', 'VGND']"),
])
def test_bad_cell(cell, words):
    with pytest.raises(StageError) as error:
        case_view(cell)
    assert str(error.value).startswith(f"{cell}: ")
    assert words in str(error.value)


def test_unknown_supply_name():
    with pytest.raises(StageError, match="unknownrail: supply port VPWRIN has no known pg_type"):
        case_view("unknownrail", VOLTAGES + ["VPWRIN"])


def test_names_without_port_ignored():
    view = build(kit_netlist(LIBRARY, PREFIX + "lpflow_inputiso1p_1"), VOLTAGES + ["VSS", "VPWRIN", "LOWLVPWR"])
    assert view.supplies == MAIN_RAILS


# ----------------------------------------------------------------------------
# Directions against PININFO
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(EXPECTED) + ["lpflow_isobufsrc_4", "lpflow_clkbufkapwr_8"])
def test_kit_pininfo_agrees(cell):
    cdl = kit_netlist(LIBRARY, PREFIX + cell, "cdl")
    check_directions(kit_view(cell), cdl.graph["pininfo"], cdl.graph["path"])


def pininfo_of(name):
    return read_cell(NETLISTS / name, "inv").graph["pininfo"]


def test_case_pininfo_agrees():
    check_directions(build(read_cell(NETLISTS / "inverter.spice", "inv"), VOLTAGES), pininfo_of("inverter.cdl"), "case")


@pytest.mark.parametrize("name, pininfo, message", [
    ("inverter_swapped.cdl",       None,                          "gives inv A as O, switch level expects I"),
    ("inverter_short_pininfo.cdl", None,                          r"names \['A', 'VGND', 'VPB', 'VPWR', 'Y'\]"),
    ("inverter.cdl",               {"VPWR": "O"},                 "gives inv VPWR as O, switch level expects I or B"),
    ("inverter.cdl",               {"Y": "B"},                    "gives inv Y as B, switch level expects O"),
])
def test_pininfo_mismatch_fails(name, pininfo, message):
    view = build(read_cell(NETLISTS / "inverter.spice", "inv"), VOLTAGES)
    given = dict(pininfo_of(name), **(pininfo or {}))
    with pytest.raises(StageError, match=message):
        check_directions(view, given, name)


def test_missing_pininfo_fails():
    view = build(read_cell(NETLISTS / "inverter.spice", "inv"), VOLTAGES)
    with pytest.raises(StageError, match="no PININFO line"):
        check_directions(view, None, "inverter.spice")
