# ----------------------------------------------------------------------------
# test_netlist.py : kit netlist reader and graph isomorphism
# ----------------------------------------------------------------------------

from pathlib import Path

import networkx as nx
import pytest

from arc_ledger.flow import SCOPE_CELLS
from arc_ledger.netlist import (NetlistError, isomorphic, kit_devices, kit_netlist, kit_path,
                                mismatch, parse_number, read_cell, read_devices)

CASES   = Path(__file__).parent / "cases" / "netlist"
LIBRARY = "sky130_fd_sc_hd"
PREFIX  = "sky130_fd_sc_hd__"
CELLS   = [name.removeprefix(PREFIX) for name in SCOPE_CELLS]


def kit_pair(cell):
    return (kit_netlist(LIBRARY, PREFIX + cell, "spice"),
            kit_netlist(LIBRARY, PREFIX + cell, "cdl"))


def width_by_model(graph):
    total = {}
    for _, _, data in graph.edges(data=True):
        total[data["model"]] = total.get(data["model"], 0.0) + data["w"]
    return total


def edge_by_key(graph, key):
    return next(data for _, _, name, data in graph.edges(keys=True, data=True) if name == key)


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_spice_and_cdl_match(cell):
    spice, cdl = kit_pair(cell)
    assert spice.graph["ports"] == cdl.graph["ports"]
    assert mismatch(spice, cdl) is None
    assert isomorphic(cdl, spice)

    assert width_by_model(spice) == pytest.approx(width_by_model(cdl), rel=1e-6, abs=0)


def test_isobufsrc_fingers_merge():
    spice, cdl = kit_pair("lpflow_isobufsrc_4")
    assert sum(len(data["devices"]) for _, _, data in spice.edges(data=True)) == 18
    assert sum(len(data["devices"]) for _, _, data in cdl.edges(data=True))   == 6
    for graph in (spice, cdl):
        assert graph.number_of_edges() == 6
        assert sum(data["fingers"] for _, _, data in graph.edges(data=True)) == 18

    stack = edge_by_key(spice, "X2")
    assert stack["devices"] == ["X2", "X3", "X6", "X7"]
    assert stack["w"]       == pytest.approx(4.0, rel=1e-6, abs=0)
    assert stack["gate"]    == "SLEEP"
    for graph in (spice, cdl):
        lines = Path(graph.graph["path"]).read_text().splitlines()
        for _, _, data in graph.edges(data=True):
            assert lines[data["line"] - 1].split()[0] == data["devices"][0]
    assert set(spice.edges(["VPWR"])) == {("VPWR", "a_27_297#"), ("VPWR", "a_419_21#")}


def test_graph_attributes():
    graph = kit_netlist(LIBRARY, PREFIX + "lpflow_inputiso0n_1")
    assert graph.graph["name"]    == PREFIX + "lpflow_inputiso0n_1"
    assert graph.graph["ports"]   == ["A", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert graph.graph["pininfo"] is None
    assert graph.graph["path"].endswith("sky130_fd_sc_hd.spice")

    first = edge_by_key(graph, "X0")
    assert first["w"]        == pytest.approx(0.65, rel=1e-6, abs=0)
    assert first["l"]        == pytest.approx(0.15, rel=1e-6, abs=0)
    assert first["model"]    == "sky130_fd_pr__nfet_01v8"
    assert first["polarity"] == "n"
    assert (first["gate"], first["bulk"], first["fingers"]) == ("a_59_75#", "VNB", 1)
    assert "a_59_75#" in graph

    cdl = kit_netlist(LIBRARY, PREFIX + "lpflow_inputiso0n_1", "cdl")
    assert cdl.graph["pininfo"]["X"] == "O"
    assert cdl.graph["pininfo"]["A"] == "I"


def test_unconnected_port_is_node():
    for graph in kit_pair("lpflow_clkinvkapwr_2"):
        assert "VPWR" in graph
        assert graph.degree("VPWR") == 0


def test_unknown_library():
    with pytest.raises(NetlistError, match="nokit"):
        kit_netlist("nokit", PREFIX + "lpflow_inputiso1p_1")


# ----------------------------------------------------------------------------
# Numbers and small cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65), ("1e+06u", 1.0), ("0.65", 0.65), ("2k", 2e3),
    ("1meg", 1e6), ("1MEG", 1e6), ("3m", 3e-3), ("500n", 5e-7), (".5", 0.5),
])
def test_parse_number(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["abc", "1x", "", "1.2.3"])
def test_parse_number_garbled(text):
    with pytest.raises(ValueError):
        parse_number(text)


def test_continuation_and_multipliers():
    cdl   = read_cell(CASES / "inverter.cdl", "inv")
    spice = read_cell(CASES / "inverter.spice", "inv")
    assert cdl.graph["pininfo"] == {"A": "I", "Y": "O", "VGND": "I", "VNB": "I", "VPB": "I", "VPWR": "I"}

    down, up = edge_by_key(cdl, "MN0"), edge_by_key(cdl, "MP0")
    assert (down["w"], down["fingers"], down["line"]) == (pytest.approx(0.84, rel=1e-6, abs=0), 2, 5)
    assert (up["w"], up["fingers"], up["l"])          == (pytest.approx(1.0, rel=1e-6, abs=0), 2, pytest.approx(0.15, rel=1e-6, abs=0))
    assert edge_by_key(spice, "X2")["devices"] == ["X2", "X3"]
    assert isomorphic(spice, cdl)


def test_unmerged_multipliers():
    devices = read_devices(CASES / "inverter.cdl", "inv")
    assert [(device["name"], device["line"], device["fingers"]) for device in devices] == [("MN0", 5, 2), ("MP0", 7, 2)]
    down, up = devices
    assert (down["finger_w"], down["w"]) == (pytest.approx(0.42, rel=1e-6, abs=0), pytest.approx(0.84, rel=1e-6, abs=0))
    assert (up["finger_w"], up["w"])     == (pytest.approx(0.5, rel=1e-6, abs=0), pytest.approx(1.0, rel=1e-6, abs=0))
    assert down["values"] == {"m": "2", "w": "0.42", "l": "0.15", "mult": "1", "sa": "0.265"}
    assert up["values"]["mult"] == "2"


def test_unmerged_fingers_in_file_order():
    devices = kit_devices(LIBRARY, PREFIX + "lpflow_isobufsrc_4")
    assert [device["name"] for device in devices] == [f"X{number}" for number in range(18)]
    assert [device["name"] for device in devices if device["gate"] == "SLEEP" and device["polarity"] == "p"] == \
        ["X2", "X3", "X6", "X7"]
    assert {device["fingers"] for device in devices} == {1}
    lines = kit_path(LIBRARY).read_text().splitlines()
    for device in devices:
        assert lines[device["line"] - 1].split()[0] == device["name"]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, cell, where, words", [
    ("unknown_model.spice",    "bad",  5, "unknown model"),
    ("missing_width.cdl",      "bad",  6, "has no w"),
    ("missing_terminal.spice", "bad",  5, "needs 4 terminals"),
    ("garbled.cdl",            "bad",  6, "garbled w"),
    ("missing_ends.spice",     "open", 6, "no .ends"),
    ("open_at_end.cdl",        "open", 3, "no .ends"),
])
@pytest.mark.parametrize("reader", [read_cell, read_devices])
def test_bad_netlist(name, cell, where, words, reader):
    with pytest.raises(NetlistError) as error:
        reader(CASES / name, cell)
    assert f"{name}:{where}:" in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("reader", [read_cell, read_devices])
def test_missing_subckt(reader):
    with pytest.raises(NetlistError, match=r"inverter\.spice.*nocell"):
        reader(CASES / "inverter.spice", "nocell")


def test_missing_file():
    with pytest.raises(NetlistError, match="absent.spice"):
        read_cell(CASES / "absent.spice", "inv")


# ----------------------------------------------------------------------------
# Isomorphism limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, same", [(0.01, False), (2e-6, False), (5e-7, True)])
def test_width_change(change, same):
    spice, cdl = kit_pair("lpflow_isobufsrc_4")
    edge_by_key(cdl, "MMIN1")["w"] += change
    assert isomorphic(spice, cdl) is same
    assert isomorphic(cdl, spice) is same


def test_finger_count_change():
    spice, cdl = kit_pair("lpflow_isobufsrc_4")
    edge_by_key(cdl, "MMN0")["fingers"] = 3
    assert not isomorphic(spice, cdl)
    assert not isomorphic(cdl, spice)


def test_gate_swap():
    spice, cdl = kit_pair("lpflow_inputiso0n_1")
    edge_by_key(cdl, "MMN0")["gate"] = "SLEEP_B"
    edge_by_key(cdl, "MI13")["gate"] = "A"
    assert mismatch(spice, cdl) == "no device mapping with ports fixed and equal sizes"
    assert not isomorphic(cdl, spice)


def test_ports_fixed():
    spice, cdl = kit_pair("lpflow_clkinvkapwr_2")
    swapped = nx.relabel_nodes(cdl, {"VPWR": "KAPWR", "KAPWR": "VPWR"})
    assert swapped.degree("KAPWR") == 0
    assert not isomorphic(spice, swapped)
    assert not isomorphic(swapped, spice)
