# ----------------------------------------------------------------------------
# test_verify_constraints.py : latch setup and hold paths of verify paths
# ----------------------------------------------------------------------------

import copy
import json
import math

import numpy as np
import pytest

from arc_ledger import corners, kit, spice, timing
from arc_ledger.__main__ import main as cli
from arc_ledger.liberty.reader import read_library
from arc_ledger.model import Table
from arc_ledger.verify import (VerifyError, constraint_deck, constraint_sta, library_path, path_constraints,
                               path_files, paths)
from arc_ledger.verify.kit_cell import KitCell, read_kit_cell
from test_verify_paths import CASES, group_span, without_timing_groups

CORNER   = corners.corner("tt_025C_1v80")
SECOND   = corners.corner("tt_100C_1v80")
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
HAND_LIB = CASES / "latch_constraints.lib"
REPORT   = CASES / "constraint_report.txt"
SETUP    = path_files.PATHS / "inputisolatch_setup.v"
NAME     = "inputisolatch_setup"
PS, NS   = 1e-12, 1e-9
KINDS    = ("setup_falling", "hold_falling")
TABLES   = ("rise_constraint", "fall_constraint")
LABELS   = [f"{check}_{edge}_{pair}" for check in ("setup", "hold") for edge in ("rise", "fall")
            for pair in ("short_data", "long_data")]
VDD      = 1.8


@pytest.fixture(scope="module")
def hand():
    return read_library(HAND_LIB)


@pytest.fixture(scope="module")
def design():
    return path_files.read_design(SETUP)


@pytest.fixture(scope="module")
def kits(design):
    return {LATCH: read_kit_cell(LATCH, CORNER.name)}


def table_key(kind, table, corner=CORNER):
    return f"constraint:{corner.name}:{LATCH}:{kind}:D:{table}"


def with_groups(library, groups):
    """The library with the latch's D pin holding the given constraint groups."""
    changed = copy.deepcopy(library)
    changed["cells"][LATCH]["pins"]["D"]["constraints"] = groups
    return changed


def without_table(library, kind, table):
    groups = [dict(group) for group in library["cells"][LATCH]["pins"]["D"]["constraints"]]
    for group in groups:
        if group["timing_type"] == kind:
            group[table] = None
    return with_groups(library, groups)


def hand_build(tmp_path, text=None, misses=()):
    target = library_path(tmp_path, CORNER.name)
    target.parent.mkdir(parents=True)
    target.write_text(text or HAND_LIB.read_text())
    folder = tmp_path / "report"
    folder.mkdir()
    entries = [{"key": key, "reason": "case miss"} for key in misses]
    (folder / f"summary_{CORNER.name}.json").write_text(json.dumps({"corner": CORNER.name, "misses": entries}))
    return tmp_path


def read_report(build):
    return json.loads(paths.report_path(build, CORNER).read_text())


# ----------------------------------------------------------------------------
# Path file
# ----------------------------------------------------------------------------

def test_constraint_path_file_read(design):
    assert isinstance(design, path_files.ConstraintDesign)
    assert (design.data, design.clock, design.capture, design.checks) == \
        ("data", "sleep_b", "capture", ("setup_falling", "hold_falling"))
    assert [design.pin_on(port) for port in ("data", "sleep_b", "capture")] == ["D", "SLEEP_B", "Q"]
    kinds = {found.name: type(found).__name__ for found in path_files.designs()}
    assert kinds[NAME] == "ConstraintDesign"
    assert kinds["inputisolatch_d_chain"] == "Design"


@pytest.mark.parametrize("old, new, message", [
    ("// clock: sleep_b\n", "", "no '// clock:' line"),
    ("// clock: sleep_b", "// clock: capture", "is no input port"),
    ("setup_falling hold_falling", "setup_rising", "must name one or more of"),
    ("setup_falling hold_falling", "setup_falling setup_falling", "each once"),
    ("setup_falling hold_falling", "", "must name one or more of"),
    ("// clock: sleep_b", "// clock: sleep_b\n// launch slew: 50 ps", "a line of a chain path file"),
    ("// clock: sleep_b", "// clock: sleep_b\n// clock: data", "given twice"),
    (".Q(capture));", ".Q(capture));\n  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 (.D(data), .SLEEP_B(sleep_b), .Q());",
     "is not .PIN"),
    (".SLEEP_B(sleep_b)", ".SLEEP_B(1'b1)", "no pin to a constant"),
    ("  output capture;", "  output capture;\n  wire spare;", "no wire"),
])
def test_garbled_constraint_path_file_fails(tmp_path, old, new, message):
    text = SETUP.read_text()
    assert old in text
    path = tmp_path / f"{NAME}.v"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(VerifyError, match=message):
        path_files.read_design(path)


def test_second_instance_refused(tmp_path):
    text = SETUP.read_text().replace(".Q(capture));", ".Q(capture));\n  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 "
                                                      "(.D(data), .SLEEP_B(sleep_b), .Q(capture));")
    path = tmp_path / f"{NAME}.v"
    path.write_text(text)
    with pytest.raises(VerifyError, match="one cell instance, found 2"):
        path_files.read_design(path)


def test_clock_line_in_a_chain_file_refused(tmp_path):
    text = (path_files.PATHS / "data_chain.v").read_text()
    path = tmp_path / "data_chain.v"
    path.write_text("// clock: launch\n" + text)
    with pytest.raises(VerifyError, match="a line of a constraint path file"):
        path_files.read_design(path)


# ----------------------------------------------------------------------------
# Slews and arrivals
# ----------------------------------------------------------------------------

def test_slew_pairs_off_the_grid():
    # unequal axes: the clock axis is index_1, the data axis index_2
    lookup = Table(np.array([0.01, 0.2, 1.5]) * NS, np.array([0.02, 0.1, 0.8]) * NS, np.zeros((3, 3)))
    pairs = path_constraints.slew_pairs(lookup, "case")
    assert pairs["short_data"] == pytest.approx((math.sqrt(0.3) * NS, math.sqrt(0.002) * NS), rel=1e-6, abs=0)
    assert pairs["long_data"] == pytest.approx((math.sqrt(0.002) * NS, math.sqrt(0.08) * NS), rel=1e-6, abs=0)
    clock_short, data_long = pairs["long_data"]
    clock_long, data_short = pairs["short_data"]
    assert 0.01 * NS < clock_short < 0.2 * NS < 1.5 * NS and 0.2 * NS < clock_long < 1.5 * NS
    assert 0.02 * NS < data_short < 0.1 * NS and 0.1 * NS < data_long < 0.8 * NS


@pytest.mark.parametrize("index_1, index_2, message", [
    ([0.2, 0.01, 1.5], [0.01, 0.1, 0.8], "index_1"),
    ([0.01, 0.2, 1.5], [0.1], "index_2"),
    ([0.0, 0.2, 1.5], [0.01, 0.1, 0.8], "index_1"),
])
def test_bad_constraint_index_refused(index_1, index_2, message):
    lookup = Table(np.array(index_1) * NS, np.array(index_2) * NS, np.zeros((len(index_1), len(index_2))))
    with pytest.raises(VerifyError, match=message):
        path_constraints.slew_pairs(lookup, "case")


@pytest.mark.parametrize("constraint, size", [
    (24.9 * PS, 5.0 * PS),
    (25.1 * PS, 5.02 * PS),
    (-24.9 * PS, 5.0 * PS),
    (-25.1 * PS, 5.02 * PS),
    (0.0, 5.0 * PS),
    (-300 * PS, 60 * PS),
])
def test_slack_size_and_its_floor(constraint, size):
    assert path_constraints.slack_size(constraint) == pytest.approx(size, abs=1e-18)
    assert path_constraints.targets(constraint) == pytest.approx({"plus": size, "minus": -size}, abs=1e-18)


@pytest.mark.parametrize("check, delay, slack, target, expected", [
    # setup: the margin falls as the arrival moves later
    ("setup", 5.0 * NS, -0.155814 * NS, 0.031163 * NS, 4.813023 * NS),
    ("setup", 5.0 * NS, -0.155814 * NS, -0.031163 * NS, 4.875349 * NS),
    # hold: the slack rises with it
    ("hold", 0.0, -0.060174 * NS, 0.012035 * NS, 0.072209 * NS),
    ("hold", 0.0, -0.060174 * NS, -0.012035 * NS, 0.048139 * NS),
])
def test_shifted_delay(check, delay, slack, target, expected):
    assert path_constraints.shifted_delay(check, delay, slack, target) == pytest.approx(expected, abs=1e-18)


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

SHORT_DATA = (math.sqrt(0.2 * 1.5) * NS, math.sqrt(0.01 * 0.1) * NS)


def report_cases():
    clock, data = SHORT_DATA
    return [{"label": label, "check": check, "edge": edge, "enable_slew": clock, "data_slew": data}
            for label, check, edge in (("setup_rise_short_data_plus", "setup", "rise"),
                                       ("setup_rise_short_data_minus", "setup", "rise"),
                                       ("setup_fall_short_data_plus", "setup", "fall"),
                                       ("hold_fall_short_data_plus", "hold", "fall"))]


def report_text():
    return "".join(line for line in REPORT.read_text().splitlines(True) if not line.startswith("#"))


def test_constraint_report_reads(design):
    found = constraint_sta.parse_report(report_text(), report_cases(), LATCH, design)

    # setup while borrowing: OpenSTA's slack is 0, the margin its borrow to spare
    borrowing = found["setup_rise_short_data_plus"]
    assert borrowing["opensta_slack"] == 0
    assert borrowing["slack"] == pytest.approx((4.844186 - 4.813023) * NS, abs=1e-18)
    assert borrowing["slack"] == pytest.approx((5.0 - 0.155814 - 4.813023) * NS, abs=1e-18)
    assert (borrowing["constraint"], borrowing["close"], borrowing["arrival"]) == \
        pytest.approx((0.155814 * NS, 5.0 * NS, 4.813023 * NS), abs=1e-18)

    # setup violated: every figure borrowed, the slack the margin itself
    violated = found["setup_rise_short_data_minus"]
    assert violated["slack"] == pytest.approx(-0.031162 * NS, abs=1e-18)
    assert violated["opensta_slack"] == pytest.approx(-0.031162 * NS, abs=1e-18)

    # a negative setup, the data arriving after the close
    negative = found["setup_fall_short_data_plus"]
    assert negative["constraint"] == pytest.approx(-0.018147 * NS, abs=1e-18)
    assert negative["arrival"] > negative["close"]
    assert negative["slack"] == pytest.approx(0.005 * NS, abs=1e-18)

    # hold from the closing edge
    hold = found["hold_fall_short_data_plus"]
    assert (hold["constraint"], hold["close"], hold["slack"]) == \
        pytest.approx((0.060174 * NS, 5.0 * NS, 0.012035 * NS), abs=1e-18)
    assert hold["arrival"] == pytest.approx((5.0 + 0.060174 + 0.012035) * NS, abs=1e-17)


def mutated(old, new, count=1):
    text = report_text()
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


@pytest.mark.parametrize("old, new, message", [
    ("Time Borrowing Information\n", "", "cannot read report line"),
    ("max time borrow                         4.844186", "max time borrow                         4.844286",
     "is not .* from the close"),
    ("library setup time                     -0.155814", "library setup time                     -0.155914",
     "is not .* from the close"),
    ("actual time borrow                      4.813023\n", "", "time borrowing information"),
    ("actual time borrow                      4.813023", "actual time borrow                      4.81302x",
     "cannot read time borrowing line"),
    ("^ u1/D (", "v u1/D (", "the data pin switches fall"),
    ("   0.547723    0.000000    0.000000 ^ u1/SLEEP_B", "   0.447723    0.000000    0.000000 ^ u1/SLEEP_B",
     "clock pin's slew"),
    ("   0.031623    0.000000    4.813023 ^ u1/D", "   0.031723    0.000000    4.813023 ^ u1/D", "data pin's slew"),
    ("0.000000   slack (MET)", "0.000100   slack (MET)", "do not add up"),
    ("Path Type: max", "Path Type: min", "was expected"),
    ("clock reconvergence pessimism\n", "clock reconvergence pessimism\n"
     "               0.000100    0.000100   clock uncertainty\n", "are not the rows"),
    ("   0.060174    5.060174   library hold time", "   0.060274    5.060174   library hold time",
     "hold slack .* is not"),
    ("end 4", "end 3", "end count"),
    ("end 4\n", "", "stops before its end line"),
    ("case hold_fall_short_data_plus", "case hold_fall_short_data_minus", "do not match"),
    ("Startpoint: data (input port clocked by enable)\n",
     "Warning: latch data launched twice.\nStartpoint: data (input port clocked by enable)\n", "Warning"),
])
def test_garbled_constraint_report_fails(design, old, new, message):
    with pytest.raises(VerifyError, match=message):
        constraint_sta.parse_report(mutated(old, new), report_cases(), LATCH, design)


def test_missing_case_report_fails(design):
    text = report_text()
    cut = text.index("case hold_fall_short_data_plus")
    with pytest.raises(VerifyError, match="do not match"):
        constraint_sta.parse_report(text[:cut] + "end 3\n", report_cases(), LATCH, design)
    no_path = text[:cut] + "case hold_fall_short_data_plus\nNo paths found.\n\nend 4\n"
    with pytest.raises(VerifyError, match="No paths found"):
        constraint_sta.parse_report(no_path, report_cases(), LATCH, design)


def test_opensta_margin_by_hand(design, tmp_path):
    # Bilinear value worked out in the test at SLEEP_B 0.547723 ns and D 0.0316228 ns, between the
    # second and third rows and the first two columns of the hand tables.
    clock, data = SHORT_DATA
    row_share = (clock / NS - 0.2) / 1.3
    column_share = (data / NS - 0.01) / 0.09
    def lookup(low, high):
        first = low[0] + column_share * (low[1] - low[0])
        second = high[0] + column_share * (high[1] - high[0])
        return first + row_share * (second - first)
    setup = lookup((0.12, 0.18), (0.2, 0.26))
    hold = lookup((0.06, 0.03), (0.09, 0.05))

    cases = [{"label": "borrows", "check": "setup", "edge": "rise", "input_delay": 4.7 * NS},
             {"label": "violates", "check": "setup", "edge": "rise", "input_delay": 4.9 * NS},
             {"label": "past_close", "check": "setup", "edge": "rise", "input_delay": 5.3 * NS},
             {"label": "hold", "check": "hold", "edge": "fall", "input_delay": -0.1 * NS}]
    cases = [{**case, "enable_slew": clock, "data_slew": data} for case in cases]
    found = paths.run_constraint_sta(paths.sta_tool(paths.SCRIPT), tmp_path / "sta", HAND_LIB, design, cases,
                                     0.001e-12)

    # margin to the close: 5 ns less the setup less the arrival, borrowing or not
    for label, arrival in (("borrows", 4.7), ("violates", 4.9), ("past_close", 5.3)):
        assert found[label]["constraint"] == pytest.approx(setup * NS, abs=2e-15)
        assert found[label]["slack"] == pytest.approx((5.0 - setup - arrival) * NS, abs=5e-15)
    assert found["borrows"]["opensta_slack"] == 0 and found["borrows"]["slack"] > 0
    assert found["violates"]["opensta_slack"] == pytest.approx(found["violates"]["slack"], abs=2e-15)
    assert found["hold"]["constraint"] == pytest.approx(hold * NS, abs=2e-15)
    assert found["hold"]["slack"] == pytest.approx((4.9 - 5.0 - hold) * NS, abs=5e-15)


# ----------------------------------------------------------------------------
# Cases from the written tables
# ----------------------------------------------------------------------------

def test_cases_of_the_hand_library(hand, design, kits):
    cases, reasons = path_constraints.plan(design, hand, CORNER, {}, kits)
    assert reasons == [] and [case["label"] for case in cases] == LABELS
    by_label = {case["label"]: case for case in cases}

    # setup D rise at the short data edge, off the grid in both axes, last clock interval
    case = by_label["setup_rise_short_data"]
    assert (case["enable_slew"], case["data_slew"]) == pytest.approx(SHORT_DATA, rel=1e-6, abs=0)
    assert case["table_value"] == pytest.approx(0.155814 * NS, abs=1e-15)
    # written D-to-Q delay at the data slew and the smallest load, 0.001 pF
    assert case["load"] == pytest.approx(0.001e-12, rel=1e-6, abs=0)
    assert case["delay"] == pytest.approx((0.1 + 0.1 * (SHORT_DATA[1] / NS - 0.01) / 0.49) * NS, abs=1e-16)
    fall = by_label["setup_fall_short_data"]
    assert fall["delay"] == pytest.approx((0.2 + 0.1 * (SHORT_DATA[1] / NS - 0.01) / 0.49) * NS, abs=1e-16)
    assert (fall["output_edge"], by_label["hold_rise_long_data"]["output_edge"]) == ("fall", "rise")

    # the long data edge against the short clock edge, first clock interval, last data interval
    long_case = by_label["hold_rise_long_data"]
    clock, data = math.sqrt(0.01 * 0.2), math.sqrt(0.1 * 0.8)
    row_share, column_share = (clock - 0.01) / 0.19, (data - 0.1) / 0.7
    first = -0.09 + column_share * (-0.3 + 0.09)
    second = -0.07 + column_share * (-0.25 + 0.07)
    assert long_case["table_value"] == pytest.approx((first + row_share * (second - first)) * NS, abs=1e-15)


@pytest.mark.parametrize("kind, table", [(kind, table) for kind in KINDS for table in TABLES])
def test_missing_table_with_its_miss(hand, design, kits, kind, table):
    library = without_table(hand, kind, table)
    misses = {table_key(kind, table): "case miss: table left out"}
    cases, reasons = path_constraints.plan(design, library, CORNER, misses, kits)
    edge = "rise" if table == "rise_constraint" else "fall"
    check = "setup" if kind == "setup_falling" else "hold"
    left = [f"{check}_{edge}_short_data", f"{check}_{edge}_long_data"]
    assert [case["label"] for case in cases] == [label for label in LABELS if label not in left]
    assert reasons == [{"reason": f"{kind} {table} of {LATCH} pin D is not in the written library",
                        "miss": {"key": table_key(kind, table), "reason": "case miss: table left out"},
                        "cases": left}]
    assert paths.without_miss({NAME: reasons}) == []


@pytest.mark.parametrize("key", [
    table_key("setup_falling", "fall_constraint"),
    table_key("hold_falling", "rise_constraint"),
    table_key("setup_falling", "rise_constraint", SECOND),
    f"constraint:{CORNER.name}:{LATCH}:setup_falling:SLEEP_B:rise_constraint",
])
def test_missing_table_without_its_miss(hand, design, kits, key):
    library = without_table(hand, "setup_falling", "rise_constraint")
    cases, reasons = path_constraints.plan(design, library, CORNER, {key: "case miss"}, kits)
    assert len(cases) == 6 and len(reasons) == 1 and "miss" not in reasons[0]
    assert paths.without_miss({NAME: reasons}) == [NAME]


def test_latch_without_groups(hand, design, kits):
    library = with_groups(hand, [])
    cases, reasons = path_constraints.plan(design, library, CORNER, {}, kits)
    assert cases == [] and len(reasons) == 4 and paths.without_miss({NAME: reasons}) == [NAME]

    misses = {table_key(kind, table): "case miss" for kind in KINDS for table in TABLES}
    cases, reasons = path_constraints.plan(design, library, CORNER, misses, kits)
    assert cases == [] and [reason["miss"]["key"] for reason in reasons] == list(misses)
    assert paths.without_miss({NAME: reasons}) == []


def test_latch_left_out(hand, design, kits):
    library = {**hand, "cells": {}}
    key = f"arc_ledger:liberty:{LATCH}/{CORNER.name}/present"
    cases, reasons = path_constraints.plan(design, library, CORNER, {key: "case miss"}, kits)
    assert cases == [] and reasons[0]["miss"]["key"] == key and reasons[0]["cases"] == LABELS
    _, reasons = path_constraints.plan(design, library, CORNER, {}, kits)
    assert paths.without_miss({NAME: reasons}) == [NAME]


def test_data_arc_left_out(hand, design, kits):
    library = copy.deepcopy(hand)
    pin = library["cells"][LATCH]["pins"]["Q"]
    pin["timing"] = [arc for arc in pin["timing"] if arc["related_pin"] != "D"]
    key = f"arc:{CORNER.name}:{LATCH}:D-Q@SLEEP_B"
    cases, reasons = path_constraints.plan(design, library, CORNER, {key: "case miss"}, kits)
    assert cases == [] and reasons[0]["miss"]["key"] == key
    _, reasons = path_constraints.plan(design, library, CORNER, {f"arc:{CORNER.name}:{LATCH}:D-Q@!SLEEP_B": "x"},
                                       kits)
    assert "miss" not in reasons[0] and "D->Q" in reasons[0]["reason"]


@pytest.mark.parametrize("change, message", [
    (lambda groups: groups + [groups[0]], "two setup_falling groups"),
    (lambda groups: [{**groups[0], "related_pin": "D"}] + groups[1:], "related to D, not SLEEP_B"),
])
def test_written_groups_refused(hand, design, kits, change, message):
    library = with_groups(hand, change(hand["cells"][LATCH]["pins"]["D"]["constraints"]))
    with pytest.raises(VerifyError, match=message):
        path_constraints.plan(design, library, CORNER, {}, kits)


def test_uncovered_tables(hand, design, kits):
    cases, _ = path_constraints.plan(design, hand, CORNER, {}, kits)
    assert path_constraints.uncovered(hand, [(LATCH, "D", cases)]) == []
    some = [case for case in cases if case["check"] == "setup"]
    assert path_constraints.uncovered(hand, [(LATCH, "D", some)]) == [
        f"{LATCH} hold_falling D rise_constraint", f"{LATCH} hold_falling D fall_constraint"]


# ----------------------------------------------------------------------------
# Storage loop
# ----------------------------------------------------------------------------

def test_storage_loop_of_the_latch(kits):
    text = kit.subckt_text("sky130_fd_sc_hd", LATCH)
    assert constraint_deck.storage_loop(text, kits[LATCH], "Q", "case") == {"a_476_47#": False, "a_629_21#": True}


def test_cell_without_loop_refused():
    text = kit.subckt_text("sky130_fd_sc_hd", INVERTER)
    with pytest.raises(VerifyError, match="0 pairs of cross-coupled"):
        constraint_deck.storage_loop(text, read_kit_cell(INVERTER, CORNER.name), "Y", "case")


def test_two_loops_refused():
    text = """.subckt two A VGND VPWR Y
X0 n1 n2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=1
X1 n1 n2 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1
X2 n2 n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=1
X3 n2 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1
X4 n3 n4 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=1
X5 n3 n4 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1
X6 n4 n3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=1
X7 n4 n3 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1
X8 Y n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=1
X9 Y n1 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1
.ends"""
    found = KitCell(["A", "VGND", "VPWR", "Y"], set(), {"VGND": "primary_ground", "VPWR": "primary_power"},
                    ["n1", "n2", "n3", "n4"], {"A": "input", "Y": "output"}, True)
    with pytest.raises(VerifyError, match="2 pairs of cross-coupled"):
        constraint_deck.storage_loop(text, found, "Y", "case")
    one = "\n".join(line for line in text.splitlines() if line.split()[0] not in ("X4", "X5", "X6", "X7"))
    assert constraint_deck.storage_loop(one, found, "Y", "case") == {"n1": False, "n2": True}


# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

LOOP = {"a_476_47#": False, "a_629_21#": True}


def point(check, edge="rise"):
    case = {"check": check, "edge": edge, "output_edge": edge, "delay": 100 * PS}
    return constraint_deck.Point("k01", case, "plus", 0.0, 100 * PS, 50 * PS)


def figures(check, **changes):
    """Figures of a passing point with D rising: Q new at 1 for setup, held at 0 for hold."""
    base = {"k01_d": 1.0 * NS, "k01_c": 1.05 * NS, "k01_q": 1.0 * NS + 105 * PS}
    if check == "setup":
        base.update(k01_hi=1.8, k01_lo=1.75, k01_q_settle=1.79, k01_loop1=0.01, k01_loop2=1.79)
    else:
        del base["k01_q"]
        base.update(k01_hi=0.05, k01_lo=0.0, k01_q_settle=0.01, k01_loop1=1.79, k01_loop2=0.01)
    base.update({f"k01_{name}": value for name, value in changes.items()})
    return {name: value for name, value in base.items() if value is not None}


@pytest.mark.parametrize("check, changes, reason", [
    ("setup", {},                              None),
    ("setup", {"q": 1.0 * NS + 109.9 * PS},    None),
    ("setup", {"q": 1.0 * NS + 110.1 * PS},    "Q crosses 110.1 ps after D, over 1.1 d = 110.0 ps"),
    ("setup", {"q": None},                     "Q does not cross"),
    ("setup", {"lo": 0.9 * VDD + 1e-4},        None),
    ("setup", {"lo": 0.9 * VDD - 1e-4},        "while D returns"),
    ("setup", {"hi": 1.1 * VDD - 1e-4},        None),
    ("setup", {"hi": 1.1 * VDD + 1e-4},        "while D returns"),
    ("setup", {"q_settle": 0.9 * VDD - 1e-4},  "Q lies 10.0% of the swing off its rail"),
    ("setup", {"loop1": 0.1 * VDD + 1e-4},     "a_476_47# lies 10.0% of the swing off its rail"),
    ("setup", {"loop1": 0.1 * VDD - 1e-4},     None),
    ("setup", {"loop2": 0.9 * VDD - 1e-4},     "a_629_21# lies"),
    ("hold",  {},                              None),
    ("hold",  {"hi": 0.1 * VDD - 1e-4},        None),
    ("hold",  {"hi": 0.1 * VDD + 1e-4},        "after D moves"),
    ("hold",  {"lo": -0.1 * VDD + 1e-4},       None),
    ("hold",  {"lo": -0.1 * VDD - 1e-4},       "after D moves"),
    ("hold",  {"q_settle": 0.1 * VDD + 1e-4},  "Q lies"),
    ("hold",  {"loop1": 0.9 * VDD - 1e-4},     "a_476_47# lies"),
    ("hold",  {"loop2": 0.1 * VDD + 1e-4},     "a_629_21# lies"),
])
def test_judge(check, changes, reason):
    verdict = constraint_deck.judge(point(check), figures(check, **changes), LOOP, VDD)
    assert verdict["pass"] == (reason is None)
    if reason is not None:
        assert any(reason in text for text in verdict["reasons"]), verdict["reasons"]


def test_judge_falling_data_uses_the_other_rail():
    # D falling: the setup stores 0, the hold keeps 1
    setup = constraint_deck.judge(point("setup", "fall"), figures("hold", q=1.0 * NS + 105 * PS), LOOP, VDD)
    assert setup["pass"] and setup["q_delay"] == pytest.approx(105 * PS, rel=1e-6, abs=0)
    hold = constraint_deck.judge(point("hold", "fall"), figures("setup", q=None), LOOP, VDD)
    assert hold["pass"]
    assert not constraint_deck.judge(point("hold", "fall"), figures("hold"), LOOP, VDD)["pass"]


@pytest.mark.parametrize("crossings, width", [({"o": 1.0 * NS, "c": 1.1 * NS}, 100 * PS), ({"o": 1.0 * NS}, None),
                                               ({}, None)])
def test_judge_pulse_width_from_its_clock_crossings_where_both_exist(crossings, width):
    case = {"check": "pulse", "edge": "rise", "output_edge": "rise", "delay": 100 * PS}
    pulse = constraint_deck.Point("k01", case, "plus", 100 * PS, 100 * PS, 50 * PS)
    found = figures("setup", q=None, c=None)
    found.update({f"k01_{name}": value for name, value in crossings.items()})
    verdict = constraint_deck.judge(pulse, found, LOOP, VDD)
    assert verdict["pass"]
    assert verdict["width"] == (None if width is None else pytest.approx(width, rel=1e-9, abs=0))


@pytest.mark.parametrize("name", ["d", "c", "hi", "lo", "q_settle", "loop1", "loop2"])
def test_judge_missing_figure_fails(name):
    with pytest.raises(VerifyError, match=f"no figure k01_{name}"):
        constraint_deck.judge(point("setup"), figures("setup", **{name: None}), LOOP, VDD)


def offsets(plus, minus, slack_error=0.0):
    return {offset: {"slack_error": slack_error, "ngspice": {"pass": passed}}
            for offset, passed in (("plus", plus), ("minus", minus))}


@pytest.mark.parametrize("plus, minus, slack_error, table_error, passes", [
    (True,  False, 0.0,     0.0,     True),
    (True,  True,  0.0,     0.0,     False),
    (False, False, 0.0,     0.0,     False),
    (False, True,  0.0,     0.0,     False),
    (True,  False, 0.9e-14, 0.0,     True),
    (True,  False, 1.1e-14, 0.0,     False),
    (True,  False, 0.0,     -1.1e-14, False),
])
def test_case_verdict(plus, minus, slack_error, table_error, passes):
    case = {"table_value": 100 * PS}
    record = paths.case_record(case, {"constraint": 100 * PS + table_error}, offsets(plus, minus, slack_error))
    assert record["pass"] == passes


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_timeline():
    setup = constraint_deck.Point("k01", {"check": "setup", "edge": "rise", "output_edge": "rise",
                                          "delay": 100 * PS}, "plus", -80 * PS, 300 * PS, 60 * PS)
    hold = constraint_deck.Point("k02", {"check": "hold", "edge": "fall", "output_edge": "fall",
                                         "delay": 120 * PS}, "minus", 40 * PS, 50 * PS, 500 * PS)
    close = constraint_deck.common_close([setup, hold])
    # the setup point needs most: two clock ramps, four delays, its D ramp and D's 80 ps lead
    assert close == pytest.approx(timing.START_DELAY + (2 * 300 + 4 * 100 + 60 + 80) * PS, rel=1e-6, abs=0)

    line = constraint_deck.timeline(setup, close, 0.5)
    # at rest: open from the operating point with D at the old value until the first ramp
    assert line.clock[:2] == [(0, 1), (line.clock_start, 1)] and line.data[:2] == [(0, 0), (line.data_start, 0)]
    assert line.data_start > timing.START_DELAY
    assert line.clock_start == pytest.approx(close - 150 * PS, rel=1e-6, abs=0)
    assert line.data_start + 30 * PS == pytest.approx(close - 80 * PS, rel=1e-6, abs=0)
    # D returns two delays after the clock's ramp ends, and the Q window starts there
    assert line.back_start == pytest.approx(close + 150 * PS + 200 * PS, rel=1e-6, abs=0) == line.window_start
    assert line.settle == pytest.approx(close + 3 * (300 + 100) * PS, rel=1e-6, abs=0)
    assert line.end == pytest.approx(max(line.settle, line.back_start + 60 * PS + 200 * PS), rel=1e-6, abs=0)

    line = constraint_deck.timeline(hold, close, 0.5)
    assert line.back_start is None
    assert line.data_start + 250 * PS == pytest.approx(close + 40 * PS, rel=1e-6, abs=0)
    assert line.window_start == pytest.approx(min(close - 25 * PS, close + 40 * PS - 250 * PS), rel=1e-6, abs=0)
    assert line.end == pytest.approx(max(close + 3 * 170 * PS, line.data_start + 500 * PS + 240 * PS), rel=1e-6, abs=0)


def test_deck_runs_on_the_kit_latch(design, kits, tmp_path):
    # The written D-to-Q delay of the tt sample is about 95 ps at these slews.
    # Setup and hold lie within 200 ps of the close here, so the far points
    # must pass and fail whatever the tables say.
    thresholds = timing.Thresholds()
    loop = constraint_deck.storage_loop(kit.subckt_text("sky130_fd_sc_hd", LATCH), kits[LATCH], "Q", "case")
    points = []
    for number, (check, edge, shift) in enumerate((("setup", "rise", -400 * PS), ("setup", "rise", 400 * PS),
                                                   ("hold", "fall", 400 * PS), ("hold", "fall", -400 * PS)), 1):
        case = {"check": check, "edge": edge, "output_edge": edge, "delay": 95 * PS}
        points.append(constraint_deck.Point(f"k{number:02d}", case, "plus", shift, thresholds.ramp(358 * PS),
                                            thresholds.ramp(29.3 * PS)))
    deck, lines, close = constraint_deck.deck_text(design, points, CORNER, kits[LATCH], loop, 1e-15, thresholds)
    assert ".temp 25" in deck and "vd_k01 d_k01 0 pwl(" in deck and "v(xk04.a_629_21#)" in deck
    assert f"gmin={constraint_deck.GMIN:g}" in deck and ".nodeset" not in deck
    blocks = spice.run(deck, tmp_path, "constraint", measures_may_fail=True)
    verdicts = [constraint_deck.judge(item, blocks["cases"], loop, VDD) for item in points]
    assert [verdict["pass"] for verdict in verdicts] == [True, False, True, False]
    assert verdicts[0]["q_delay"] == pytest.approx(95 * PS, rel=0.1, abs=0)
    assert verdicts[0]["shift"] == pytest.approx(-400 * PS, abs=0.5 * PS)


# ----------------------------------------------------------------------------
# Narrowing and misses in a run
# ----------------------------------------------------------------------------

def test_unknown_path_name_is_a_usage_error(tmp_path, capsys):
    status = cli(["verify", "paths", "--corner", CORNER.name, "--path", "nosuch", "--build", str(tmp_path)])
    assert status == 2
    assert "--path nosuch: no path file nosuch.v" in capsys.readouterr().err


def test_path_option_of_another_check_is_a_usage_error(tmp_path, capsys):
    status = cli(["verify", "leakage", "--corner", CORNER.name, "--path", NAME, "--build", str(tmp_path)])
    assert status == 2
    assert "verify leakage takes none" in capsys.readouterr().err


def stub_case(case, passes=True):
    verdict = {"pass": True, "reasons": [], "q_delay": 0.9 * case["delay"], "q_delay_limit": 1.1 * case["delay"],
               "excursion": 0.01}
    failing = {"pass": False, "reasons": ["case failure"]}
    plus = {"slack": 10 * PS, "slack_error": 0.0, "ngspice": verdict}
    minus = {"slack": -10 * PS, "slack_error": 0.0, "ngspice": failing if passes else verdict}
    return {**case, "constraint": case["table_value"], "table_error": 0.0, "offsets": {"plus": plus, "minus": minus},
            "pass": passes}


@pytest.fixture
def stubbed(monkeypatch):
    """verify paths with stub runs: every chain agrees, every constraint case passes; the calls are kept."""
    calls = []

    def chain_stub(tool, design, stages, *rest):
        calls.append(design.name)
        record = {"launch": "rise", "enable_launch": False, "first": "rise", "capture": "rise",
                  "ngspice_edge": "rise", "opensta": 1e-10, "ngspice": 1e-10, "error": 0.0, "table_error": 0.0,
                  "pass": True}
        return {"launches": {"rise": record}, "stages": []}

    def constraint_stub(tool, design, cases, *rest):
        calls.append(design.name)
        return {"cases": [stub_case(case) for case in cases]}

    monkeypatch.setattr(paths, "check_path", chain_stub)
    monkeypatch.setattr(paths, "check_constraint_path", constraint_stub)
    return calls


def test_narrowed_run_needs_the_latch_alone(tmp_path, stubbed, capsys):
    build = hand_build(tmp_path)
    assert paths.main(None, [CORNER], build, 1, names=[NAME]) == 0
    report = read_report(build)
    assert report["status"] == "PASS" and report["not_timed"] == {} and report["uncovered"] == []
    assert stubbed == [NAME] and len(report["constraints"][NAME]["cases"]) == 8
    out = capsys.readouterr().out
    assert out.splitlines()[-1].startswith("verify paths: 1 path files at 1 corner, 1 of 1 path-corner runs timed "
                                           "(0 launches, 8 constraint cases, 8 passing), 0 with parts not timed")
    assert "no path is timed" not in out


def test_whole_run_on_the_latch_alone_fails(tmp_path, stubbed):
    # every chain through another cell stands without its miss, and the
    # latch's enable arc has a chain of its own
    build = hand_build(tmp_path)
    assert paths.main(None, [CORNER], build, 1) == 1
    report = read_report(build)
    assert NAME in report["constraints"] and NAME not in report["not_timed"]
    assert "data_chain" in report["without_miss"] and "inputisolatch_d_chain" not in report["not_timed"]
    assert sorted(stubbed) == sorted(["inputisolatch_d_chain", "inputisolatch_sleep_b_chain", NAME])


def test_repeated_path_names(tmp_path, stubbed):
    build = hand_build(tmp_path)
    assert paths.main(None, [CORNER], build, 1, names=[NAME, "inputisolatch_d_chain", NAME]) == 0
    assert sorted(stubbed) == ["inputisolatch_d_chain", NAME]


def test_narrowed_run_with_nothing_timed_fails(tmp_path, stubbed, capsys):
    text = without_timing_groups(HAND_LIB.read_text(), KINDS)
    build = hand_build(tmp_path, text, [table_key(kind, table) for kind in KINDS for table in TABLES])
    assert paths.main(None, [CORNER], build, 1, names=[NAME]) == 1
    report = read_report(build)
    assert report["status"] == "FAIL" and report["without_miss"] == [] and stubbed == []
    out = capsys.readouterr().out
    assert f"{CORNER.name}  no path is timed  FAIL" in out
    assert f"{NAME}  not timed: setup_falling rise_constraint of {LATCH} pin D is not in the written library (miss " \
           f"{table_key('setup_falling', 'rise_constraint')}: case miss) (cases setup_rise_short_data, " \
           f"setup_rise_long_data)" in out


@pytest.mark.parametrize("misses, status", [
    ([table_key("hold_falling", "fall_constraint")], 0),
    ([], 1),
    ([table_key("hold_falling", "rise_constraint")], 1),
])
def test_missing_table_in_a_run(tmp_path, stubbed, capsys, misses, status):
    text = HAND_LIB.read_text()
    hold_first = text.index("fall_constraint (", text.index('timing_type : "hold_falling";'))
    table_first, table_past = group_span(text, "fall_constraint (", hold_first)
    build = hand_build(tmp_path, text[:table_first] + text[table_past:], misses)
    assert paths.main(None, [CORNER], build, 1, names=[NAME]) == status

    report = read_report(build)
    assert len(report["constraints"][NAME]["cases"]) == 6
    assert report["not_timed"][NAME][0]["cases"] == ["hold_fall_short_data", "hold_fall_long_data"]
    assert report["without_miss"] == ([] if status == 0 else [NAME])
    line = [line for line in capsys.readouterr().out.splitlines() if "not timed" in line][0]
    assert line.endswith("no miss of it stands in the summary  FAIL") == (status == 1)


def test_latch_without_groups_fails(tmp_path, stubbed, capsys):
    build = hand_build(tmp_path, without_timing_groups(HAND_LIB.read_text(), KINDS))
    assert paths.main(None, [CORNER], build, 1, names=[NAME]) == 1
    report = read_report(build)
    assert report["without_miss"] == [NAME] and len(report["not_timed"][NAME]) == 4


def test_whole_run_holds_every_written_table(tmp_path, monkeypatch, stubbed):
    # a path folder without the constraint path leaves the written tables uncovered
    folder = tmp_path / "paths"
    folder.mkdir()
    for name in ("inputisolatch_d_chain", "inputisolatch_sleep_b_chain"):
        (folder / f"{name}.v").write_text((path_files.PATHS / f"{name}.v").read_text())
    monkeypatch.setattr(paths, "PATHS", folder)
    build = hand_build(tmp_path / "build")
    assert paths.main(None, [CORNER], build, 1) == 1
    assert read_report(build)["uncovered"] == [f"{LATCH} {kind} D {table}" for kind in KINDS for table in TABLES]


# ----------------------------------------------------------------------------
# Whole constraint path on the hand library
# ----------------------------------------------------------------------------

def test_constraint_path_runs_through_opensta_and_ngspice(tmp_path):
    # The hand tables are no measurement, so only the run is held: every case
    # timed at both slacks within the tolerance, OpenSTA's constraint the
    # table's, and ngspice's figures read for every point.
    build = hand_build(tmp_path)
    paths.main(None, [CORNER], build, 2, names=[NAME])
    report = read_report(build)
    result = report["constraints"][NAME]
    assert result["loop"] == ["a_476_47#", "a_629_21#"] and len(result["cases"]) == 8
    for case in result["cases"]:
        assert abs(case["table_error"]) <= path_constraints.TOLERANCE
        size = path_constraints.slack_size(case["constraint"])
        for offset, sign in (("plus", 1), ("minus", -1)):
            record = case["offsets"][offset]
            assert record["target"] == pytest.approx(sign * size, abs=1e-18)
            assert abs(record["slack_error"]) <= path_constraints.TOLERANCE
            assert record["ngspice"]["shift"] == pytest.approx(record["arrival"] - record["close"], abs=0.5 * PS)
            assert set(record["ngspice"]["settle"]) == {"Q", "a_476_47#", "a_629_21#"}
    assert report["uncovered"] == [] and report["not_timed"] == {}
