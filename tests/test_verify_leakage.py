# ----------------------------------------------------------------------------
# test_verify_leakage.py : fresh leakage check, its rules and real runs
# ----------------------------------------------------------------------------

import gzip
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arc_ledger import corners, flow, kit
from arc_ledger.__main__ import main as command
from arc_ledger.liberty import LibertyError
from arc_ledger.liberty.reader import read_library
from arc_ledger.verify import VerifyError, library_path
from arc_ledger.verify import expression, kit_cell
from arc_ledger.verify import leakage as check

ROOT     = Path(__file__).parents[1]
CASES    = Path(__file__).parent / "cases" / "verify_leakage"
FAULTS   = Path(__file__).parent / "faults"
TYPICAL  = corners.corner("tt_025C_1v80")
SLOW     = corners.corner("ss_n40C_1v44")
PREFIX   = "sky130_fd_sc_hd__"
INVERTER = PREFIX + "lpflow_clkinvkapwr_2"
PICO     = 1e-12
GMIN     = 1e-15
JOBS     = 2
HIGH     = check.State((1,))
LOW      = check.State((0,))
SHIPPED  = {"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
            "VPWR": "primary_power"}


def case_text():
    return (CASES / "inverter.lib").read_text()


def group_text(when, pin, value):
    return (f'    leakage_power () {{\n      when : "{when}";\n      related_pg_pin : "{pin}";\n'
            f'      value : {value};\n    }}\n')


PG_VPWR = '    pg_pin ("VPWR") {\n      pg_type : "primary_power";\n      voltage_name : "VPWR";\n    }\n'
PG_VDDX = '    pg_pin ("VDDX") {\n      pg_type : "primary_power";\n      voltage_name : "VPWR";\n    }\n'


def edited(text, old, new):
    assert old in text, f"{old!r} is not in the case"
    return text.replace(old, new)


def kit_text():
    return kit.subckt_text("sky130_fd_sc_hd", INVERTER)


def kit_of(subckt):
    ports, reached, internal = kit_cell.subckt_scan(subckt, "case")
    return kit_cell.KitCell(ports, reached, dict(SHIPPED), internal)


def plan_of(text, corner=TYPICAL, subckt=None):
    library = read_library(text)
    scanned = kit_cell.read_kit_cell(INVERTER, corner.name) if subckt is None else kit_of(subckt)
    return check.plan_cell(INVERTER, library["cells"][INVERTER], library["voltage_map"], corner, scanned, "case")


def matching(plan):
    """Fresh figures that agree exactly with every group and hold every state."""
    figures = {}
    for state in plan.states():
        currents = {pin: 0.0 for pin in [*plan.rails, *plan.inputs]}
        for group in plan.groups:
            if plan.state_of(group)[0] == state:
                currents[group.pg_pin] = group.watts / plan.rails[group.pg_pin]
        currents["VGND"] = -sum(currents.values())
        volts = plan.output_rails(state)
        written = dict(volts) if state.stored is not None else {}
        figures[state] = check.Fresh(dict(currents), dict(currents), dict(volts), dict(volts), written)
    return figures


def plant(fresh, pin, value, points=("coarse", "fine"), through="VGND"):
    """Set one source current at the named gmin points and return its difference through another."""
    tables = {"coarse": fresh.currents, "fine": fresh.currents_fine}
    for currents in (tables[point] for point in points):
        currents[through] -= value - currents[pin]
        currents[pin] = value


def failures_of(plan, figures):
    _, failures = check.compare(plan, figures)
    return check.group_failures(plan) + failures


def install(build, text, corner=TYPICAL):
    path = library_path(build, corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def patched_copy(tmp_path, patch):
    """Copy of the project with one patch applied, and the environment that runs its own code."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(copy), os.environ.get("PYTHONPATH", "")]))
    return copy, environment


def run_python(copy, environment, code):
    result = subprocess.run([sys.executable, "-c", code], cwd=copy, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


# ----------------------------------------------------------------------------
# Comparison rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("written, fresh, expected", [
    (105.01 * PICO, 100 * PICO, False),
    (104.99 * PICO, 100 * PICO, True),
    (94.99 * PICO,  100 * PICO, False),
    (95.01 * PICO,  100 * PICO, True),
    (-105.01 * PICO, -100 * PICO, False),
    (-95.01 * PICO,  -100 * PICO, True),
    (1.499 * PICO, 1 * PICO, True),
    (1.501 * PICO, 1 * PICO, False),
    (0.501 * PICO, 1 * PICO, True),
    (0.499 * PICO, 1 * PICO, False),
    (0.499 * PICO,  0.0, True),
    (-0.501 * PICO, 0.0, False),
])
def test_limit(written, fresh, expected):
    assert check.agrees(written, fresh) is expected
    assert (check.share(written, fresh) <= 1) is expected


def test_limit_parts():
    assert (check.RELATIVE_LIMIT, check.ABSOLUTE_LIMIT) == (0.05, 0.5e-12)
    assert check.limit(2 * PICO) == 0.5 * PICO
    assert check.limit(10 * PICO) == pytest.approx(0.5 * PICO, rel=1e-12, abs=0)
    assert check.limit(-40 * PICO) == pytest.approx(2 * PICO, rel=1e-12, abs=0)


# Relative part, both sides
@pytest.mark.parametrize("ratio, passed", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_relative_limit_in_cell(ratio, passed):
    plan = plan_of(case_text())
    figures = matching(plan)
    fresh = 100 * PICO / ratio
    plant(figures[LOW], "KAPWR", fresh)
    failures = failures_of(plan, figures)
    if passed:
        assert failures == []
        return
    assert len(failures) == 1
    line = failures[0].line()
    for word in (INVERTER, TYPICAL.name, "!A", "KAPWR", "liberty 1e-10 A", f"fresh {fresh:.6g} A"):
        assert word in line, line


# Floor, both sides
@pytest.mark.parametrize("fresh, passed", [(1.499, True), (1.501, False), (0.501, True), (0.499, False)])
def test_floor_in_cell(fresh, passed):
    plan = plan_of(case_text())
    figures = matching(plan)
    plant(figures[HIGH], "KAPWR", fresh * PICO)
    failures = failures_of(plan, figures)
    assert [(failure.when, failure.pg_pin) for failure in failures] == ([] if passed else [("A", "KAPWR")])


def test_worst_in_either_order():
    small = check.Comparison(INVERTER, TYPICAL.name, "A", "KAPWR", 1.0 * PICO, 1.2 * PICO, 1.2 * PICO, 1.2 * PICO)
    large = check.Comparison(INVERTER, TYPICAL.name, "!A", "VPB", 100 * PICO, 104 * PICO, 104 * PICO, 104 * PICO)
    assert small.share == pytest.approx(0.4, rel=1e-6, abs=0) and large.share == pytest.approx(4 / 5.2, rel=1e-6, abs=0)
    assert check.worst([small, large]) is large
    assert check.worst([large, small]) is large
    assert check.worst([]) is None


# ----------------------------------------------------------------------------
# Comparisons under the floor
# ----------------------------------------------------------------------------

# 5% of 10 pA is the floor: a fresh current under 10 pA either way leaves the limit to the floor
@pytest.mark.parametrize("fresh, under", [(9.999, True), (10.001, False), (-9.999, True), (-10.001, False),
                                          (0.0, True)])
def test_under_floor(fresh, under):
    assert check.under_floor(fresh * PICO) is under
    assert (check.limit(fresh * PICO) == check.ABSOLUTE_LIMIT) is under


@pytest.mark.parametrize("written, fresh, error", [
    (0.0,          0.3 * PICO,  1.0),
    (0.3 * PICO,   0.25 * PICO, 0.2),
    (0.2 * PICO,   0.25 * PICO, 0.2),
    (-0.2 * PICO, -0.25 * PICO, 0.2),
    (0.0,          0.0,         0.0),
    (0.1 * PICO,   0.0,         math.inf),
])
def test_relative_error_against_fresh(written, fresh, error):
    assert check.relative_error(written, fresh) == pytest.approx(error, rel=1e-12, abs=0)


def floor_comparison(when, written, fresh):
    return check.Comparison(INVERTER, TYPICAL.name, when, "VPB", written * PICO, fresh * PICO, fresh * PICO,
                            fresh * PICO)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_floor_largest_in_either_order(order):
    # the zeroed 20 pA group has the largest relative error, but its limit is 5% of 20 pA
    comparisons = [floor_comparison("!A", 0.2, 0.25), floor_comparison("A", 0.3, 0.2), floor_comparison("B", 0, 20)]
    floor = check.floor_of([comparisons[index] for index in order])
    assert (floor.under, floor.total, floor.largest) == (2, 3, comparisons[1])
    assert floor.largest_error == pytest.approx(0.5, rel=1e-6, abs=0)
    assert floor.text() == (f"2 of 3 comparisons under the 0.5 pA floor, largest relative error 50.00% "
                            f"({INVERTER} {TYPICAL.name} A VPB)")
    record = floor.record()
    assert (record["limit_A"], record["under"], record["of"], record["zeros_within_resolution"]) == (0.5e-12, 2, 3, 0)
    assert record["largest_relative_error"] == pytest.approx(0.5, rel=1e-6, abs=0) and record["largest"]["when"] == "A"


def test_floor_without_comparison_under_it():
    floor = check.floor_of([floor_comparison("A", 20, 20.5)])
    assert floor.text() == "0 of 1 comparisons under the 0.5 pA floor"
    assert floor.record() == {"limit_A": 0.5e-12, "under": 0, "of": 1, "zeros_within_resolution": 0,
                              "largest_relative_error": None, "largest": None}
    assert check.floor_of([]).text() == "0 of 0 comparisons under the 0.5 pA floor"


def test_floor_of_fresh_zero_is_infinite():
    floor = check.floor_of([floor_comparison("!A", 0.2, 0.25), floor_comparison("A", 0.1, 0)])
    assert floor.largest.when == "A" and floor.largest_error == math.inf
    assert floor.text().endswith("largest relative error infinite (" + floor.largest.place + ")")
    assert floor.record()["largest_relative_error"] is None and floor.record()["largest"]["relative_error"] is None


# A zero written for a gmin-free current of 1.8 fA or more at 1.8 V is a measured miss of 100%
@pytest.mark.parametrize("extrapolated, zeros", [(1.799e-15, 1), (1.801e-15, 0), (-1.799e-15, 1), (-1.801e-15, 0)])
def test_zero_within_resolution_counted_apart(extrapolated, zeros):
    zero = check.Comparison(INVERTER, TYPICAL.name, "A", "VPB", 0.0, 2e-15, 3e-15, extrapolated, 1.8)
    other = floor_comparison("!A", 0.2, 0.25)
    for comparisons in ([zero, other], [other, zero]):
        floor = check.floor_of(comparisons)
        assert (floor.under, floor.zeros) == (2, zeros) and zero.resolved_zero is bool(zeros)
        assert floor.largest is (other if zeros else zero)
        assert floor.largest_error == pytest.approx(0.2 if zeros else 1.0, rel=1e-6, abs=0)
        assert ("(1 written as 0 within the resolution)" in floor.text()) is bool(zeros)
        assert floor.record()["zeros_within_resolution"] == zeros


def test_written_value_is_no_zero_within_resolution():
    assert not check.Comparison(INVERTER, TYPICAL.name, "A", "VPB", 1e-15, 1e-15, 1e-15, 1e-15, 1.8).resolved_zero


# VPB of state A written as 10 pA, fresh just under and just over it
@pytest.mark.parametrize("fresh, under", [(9.999, 3), (10.001, 2)])
def test_floor_count_in_cell(fresh, under):
    plan = plan_of(edited(case_text(), group_text("A", "VPB", "0.036"), group_text("A", "VPB", "0.018")))
    figures = matching(plan)
    plant(figures[HIGH], "VPB", fresh * PICO, through="VNB")
    comparisons, failures = check.compare(plan, figures)
    assert failures == []
    floor = check.floor_of(comparisons)
    assert (floor.under, floor.total) == (under, 4)
    expected = [("A", "KAPWR"), ("!A", "VPB"), ("A", "VPB")][:under]
    assert [(entry.when, entry.pg_pin) for entry in comparisons if entry.floored] == expected


# ----------------------------------------------------------------------------
# Functions and output rails
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("volts, rail, expected", [
    (1.6201, 1.8, True),
    (1.6199, 1.8, False),
    (0.1799, 0.0, True),
    (0.1801, 0.0, False),
])
def test_output_held(volts, rail, expected):
    assert check.output_held(volts, rail, 1.8) is expected


def test_output_rails_follow_function():
    plan = plan_of(case_text())
    assert plan.output_rails(LOW) == {"Y": 1.8}
    assert plan.output_rails(HIGH) == {"Y": 0.0}


# ----------------------------------------------------------------------------
# Lost states
# ----------------------------------------------------------------------------

def test_matching_figures_pass():
    plan = plan_of(case_text())
    assert failures_of(plan, matching(plan)) == []


def wrong_level(fresh):
    fresh.volts["Y"] = 1.7


def wrong_level_fine(fresh):
    fresh.volts_fine["Y"] = 0.9


def moved_channel(fresh):
    plant(fresh, "KAPWR", 1.02 * PICO + 51e-15, points=("fine",))


def unbalanced(fresh):
    fresh.currents["A"] = 30e-15


@pytest.mark.parametrize("change, reason", [
    (wrong_level,      "Y is 1.7 V at gmin 1e-15, its function gives 0 V"),
    (wrong_level_fine, "Y is 0.9 V at gmin 1e-16"),
    (moved_channel,    "KAPWR moves from 1e-12 A"),
    (unbalanced,       "sources sum to 3e-14 A at gmin 1e-15"),
])
def test_lost_state(change, reason):
    plan = plan_of(case_text())
    figures = matching(plan)
    change(figures[HIGH])
    failures = failures_of(plan, figures)
    assert len(failures) == 1
    assert (failures[0].when, failures[0].pg_pin) == ("A", None)
    assert "state lost" in failures[0].reason and reason in failures[0].reason, failures[0].reason


def test_inside_gmin_and_balance_limits():
    plan = plan_of(case_text())
    figures = matching(plan)
    plant(figures[HIGH], "KAPWR", 1.01 * PICO + 49e-15, points=("fine",))
    figures[LOW].currents["A"] = 0.9e-15
    assert failures_of(plan, figures) == []


# ----------------------------------------------------------------------------
# Fresh figure at gmin 1e-16 and the check's own extrapolation (DR-23)
# ----------------------------------------------------------------------------

def test_own_extrapolation_by_hand():
    # 11.44 fA at gmin 1e-15 and 10.14 fA at 1e-16: 10.14 - 1.30 / 9 = 9.995556 fA at gmin 0.
    # A factor of 1 gives 8.84 fA or 10.14 fA, and a swapped pair 11.58 fA.
    fresh = check.Fresh({"VPWR": 11.44e-15}, {"VPWR": 10.14e-15}, {}, {})
    swapped = check.Fresh({"VPWR": 10.14e-15}, {"VPWR": 11.44e-15}, {}, {})
    assert fresh.extrapolated("VPWR") == pytest.approx(9.995556e-15, rel=1e-6, abs=0)
    assert swapped.extrapolated("VPWR") == pytest.approx(11.584444e-15, rel=1e-6, abs=0)


# VPB of state A is written as 20 pA; a fresh 21.1 pA or 19.0 pA lies past the 5% limit, 20.9 pA inside
@pytest.mark.parametrize("coarse, fine, passed", [
    (21.1 * PICO, 20.0 * PICO, True),
    (20.0 * PICO, 21.1 * PICO, False),
    (19.0 * PICO, 20.9 * PICO, True),
    (20.9 * PICO, 19.0 * PICO, False),
])
def test_held_against_gmin_fine_point(coarse, fine, passed):
    plan = plan_of(case_text())
    figures = matching(plan)
    plant(figures[HIGH], "VPB", coarse, through="VNB")
    plant(figures[HIGH], "VPB", fine, points=("fine",), through="VNB")
    comparisons, failures = check.compare(plan, figures)
    assert [(failure.when, failure.pg_pin) for failure in failures] == ([] if passed else [("A", "VPB")])

    record = next(entry.record() for entry in comparisons if (entry.when, entry.pg_pin) == ("A", "VPB"))
    assert (record["fresh_A"], record["fresh_gmin_1e-15_A"]) == (fine, coarse)
    assert record["extrapolated_A"] == pytest.approx(fine - (coarse - fine) / 9, rel=1e-9, abs=0)
    if not passed:
        assert f"fresh {fine:.6g} A at gmin 1e-16" in failures[0].reason, failures[0].reason


@pytest.mark.parametrize("share, lost", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("pin, value, through", [("KAPWR", "0.0018", "VGND"), ("VPB", "0.036", "VNB")])
def test_negative_extrapolation_loses_state(pin, value, through, share, lost):
    """1 fA at gmin 1e-15, and a gmin 1e-16 point whose line reaches -share of gmin times the rail at gmin 0."""
    plan = plan_of(edited(case_text(), group_text("A", pin, value), group_text("A", pin, "0")))
    figures = matching(plan)
    coarse, target = 1e-15, -share * GMIN * 1.8
    plant(figures[HIGH], pin, coarse, through=through)
    plant(figures[HIGH], pin, (9 * target + coarse) / 10, points=("fine",), through=through)
    assert figures[HIGH].extrapolated(pin) == pytest.approx(target, rel=1e-9, abs=0)
    failures = failures_of(plan, figures)
    if not lost:
        assert failures == []
        return
    assert [(failure.when, failure.pg_pin) for failure in failures] == [("A", None)]
    assert f"{pin} draws {target:.4g} A at gmin 0, negative past the 1.8e-15 A resolution" in failures[0].reason


@pytest.mark.parametrize("pin, through", [("VPWR", "VGND"), ("VNB", "VGND")])
def test_negative_current_without_group_is_no_loss(pin, through):
    plan = plan_of(case_text())
    figures = matching(plan)
    plant(figures[HIGH], pin, -1 * PICO, through=through)
    assert failures_of(plan, figures) == []


def test_bulk_move_is_no_loss():
    plan = plan_of(case_text())
    figures = matching(plan)
    plant(figures[HIGH], "VPB", 40 * PICO, points=("coarse",), through="VNB")
    assert failures_of(plan, figures) == []


def test_wrong_function_loses_every_state():
    figures = matching(plan_of(case_text()))
    wrong = plan_of(edited(case_text(), 'function : "!A";', 'function : "A";'))
    failures = failures_of(wrong, figures)
    assert sorted(failure.when for failure in failures) == ["!A", "A"]
    assert all("state lost" in failure.reason for failure in failures)


# ----------------------------------------------------------------------------
# Groups and states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, expected", [
    (group_text("A", "VPB", "0.036"), "",
     [("A", "VPB", "no leakage_power group")]),
    (group_text("A", "KAPWR", "0.0018"), "",
     [("A", "KAPWR", "no leakage_power group")]),
    (group_text("A", "KAPWR", "0.0018"), group_text("A", "KAPWR", "0.0018") * 2,
     [("A", "KAPWR", "2 groups for one state")]),
    (group_text("A", "KAPWR", "0.0018"), group_text("A", "KAPWR", "0.0018") + group_text("A", "VPWR", "0"),
     [("A", "VPWR", "reaches no device")]),
    (group_text("A", "KAPWR", "0.0018"), group_text("A", "KAPWR", "0.0018") + group_text("A", "VGND", "0"),
     [("A", "VGND", "pg_type primary_ground")]),
    (group_text("A", "KAPWR", "0.0018"), group_text("A", "KAPWR", "0.0018") + group_text("A", "VDDX", "0"),
     [("A", "VDDX", "names no pg_pin")]),
])
def test_group_failures(old, new, expected):
    plan = plan_of(edited(case_text(), old, new))
    found = [(failure.when, failure.pg_pin, failure.reason) for failure in check.group_failures(plan)]
    assert len(found) == len(expected), found
    for (when, pin, reason), (expected_when, expected_pin, expected_reason) in zip(found, expected):
        assert (when, pin) == (expected_when, expected_pin) and expected_reason in reason, found


def test_missing_state():
    text = case_text()
    for pin, value in (("KAPWR", "0.0018"), ("VPB", "0.036")):
        text = edited(text, group_text("A", pin, value), "")
    plan = plan_of(text)
    failures = check.group_failures(plan)
    assert [(failure.when, failure.pg_pin) for failure in failures] == [("A", None)]
    assert "state missing" in failures[0].reason
    assert [failure.when for failure in failures_of(plan, matching(plan))] == ["A"]


def test_when_with_spaces_names_its_state():
    plan = plan_of(edited(case_text(), 'when : "!A";', 'when : " !A ";'))
    assert check.group_failures(plan) == []


# ----------------------------------------------------------------------------
# When conditions, read by the check's own parser
# ----------------------------------------------------------------------------

ISOLATION = ["A", "SLEEP"]


@pytest.mark.parametrize("text, state", [
    ("A&!SLEEP",     {"A": 1, "SLEEP": 0}),
    ("(!A)&SLEEP",   {"A": 0, "SLEEP": 1}),
    ("A*!SLEEP",     {"A": 1, "SLEEP": 0}),
    (" SLEEP' !A ",  {"A": 0, "SLEEP": 0}),
    ("!(!A|!SLEEP)", {"A": 1, "SLEEP": 1}),
    ("!SLEEP&A&!X",  {"A": 1, "SLEEP": 0, "X": 0}),
])
def test_when_spellings_of_one_state(text, state):
    found = expression.when_state(text, ISOLATION, ["X"], "case")
    assert found == state and list(found) == list(state)


@pytest.mark.parametrize("text, message", [
    ("A&SLEEP&A",         "A is named twice"),
    ("A&!A&SLEEP&!SLEEP", "A, SLEEP are named twice"),
    ("A&SLEEP&B",         "B is no signal pin of the cell"),
    ("A&SLEEP&VPWR",      "VPWR is no signal pin of the cell"),
    ("A&&SLEEP",          "operand expected at '&'"),
    ("A&SLEEP)",          "unexpected ')'"),
    ("(A&SLEEP",          "a parenthesis is not closed"),
    ("A&SLEEP#",          "cannot read '#'"),
    ("A",                 "no value for SLEEP"),
    ("",                  "no value for A, SLEEP"),
    ("A|SLEEP",           "true in 3 of the 4 states of A, SLEEP, not in exactly one"),
    ("A^SLEEP",           "true in 2 of the 4 states of A, SLEEP"),
    ("A&(SLEEP|X)",       "true in 3 of the 8 states of A, SLEEP, X"),
    ("A&SLEEP&0",         "true in 0 of the 4 states"),
])
def test_when_of_no_single_state_stops(text, message):
    with pytest.raises(VerifyError, match=re.escape(f"case: when {text!r}: ") + ".*" + re.escape(message)):
        expression.when_state(text, ISOLATION, ["X"], "case")


def test_empty_when_of_cell_without_inputs():
    assert expression.when_state(" ", [], ["X"], "case") == {}


def test_state_printer_reads_back():
    assert expression.product_term({"A": 1, "SLEEP": 0}) == "A&!SLEEP"
    assert expression.product_term({}) == ""
    for values in ((0, 0), (0, 1), (1, 0), (1, 1)):
        state = dict(zip(ISOLATION, values))
        assert expression.when_state(expression.product_term(state), ISOLATION, [], "case") == state


@pytest.mark.parametrize("old, new, vector", [("!A", "(!A)", (0,)), ("!A", "A'", (0,)), ("A", "!!A", (1,)),
                                              ("A", "A''", (1,))])
def test_other_spelling_names_the_same_state(old, new, vector):
    plan = plan_of(edited(case_text(), f'when : "{old}";', f'when : "{new}";'))
    assert check.group_failures(plan) == []
    assert [group.vector for group in plan.groups if group.when == new] == [vector, vector]


def test_state_labels_hold_in_copy_with_inverted_when_printer(tmp_path):
    """The when_side_inverted fault prints the product's whens wrong; the check's own labels stay right."""
    copy, environment = patched_copy(tmp_path, FAULTS / "when_side_inverted.patch")
    code = (
        "import json\n"
        "from arc_ledger import corners, logic\n"
        "from arc_ledger.liberty.reader import read_library\n"
        "from arc_ledger.verify import kit_cell, leakage\n"
        "corner = corners.corner('tt_025C_1v80')\n"
        "name = 'sky130_fd_sc_hd__lpflow_inputisolatch_1'\n"
        "library = read_library(open('tests/cases/verify_leakage/latch.lib').read())\n"
        "plan = leakage.plan_cell(name, library['cells'][name], library['voltage_map'], corner,\n"
        "                         kit_cell.read_kit_cell(name, corner.name), 'case')\n"
        "print(json.dumps([logic.product_term({'A': 1, 'SLEEP': 0}), [plan.when(state) for state in plan.states()],\n"
        "                  [failure.line() for failure in leakage.group_failures(plan)]]))\n")
    product, labels, failures = run_python(copy, environment, code)
    assert product == "A&SLEEP"
    assert labels == ["!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q", "!D&SLEEP_B", "D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", "D&SLEEP_B"]
    assert failures == []


# ----------------------------------------------------------------------------
# Pins that need a group, from the kit itself (DR-20)
# ----------------------------------------------------------------------------

def test_subckt_scan_of_kit_inverter():
    ports, reached, internal = kit_cell.subckt_scan(kit_text(), "kit")
    assert ports == ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert reached == {"A", "KAPWR", "VGND", "VNB", "VPB", "Y"}
    assert internal == []
    plan = plan_of(case_text())
    assert (plan.required, plan.unconnected) == (["KAPWR", "VPB"], ["VPWR"])


def test_port_on_bulk_terminal_only_needs_groups():
    plan = plan_of(case_text(), subckt=(CASES / "bulk_only.spice").read_text())
    assert (plan.required, plan.unconnected) == (["KAPWR", "VPB", "VPWR"], [])
    found = [(failure.when, failure.pg_pin, failure.reason) for failure in check.group_failures(plan)]
    assert found == [("!A", "VPWR", "no leakage_power group"), ("A", "VPWR", "no leakage_power group")]


def test_subckt_scan_joins_continuation_lines():
    text = kit_text().replace(" w=", "\n+ w=").replace("X3 VGND A", "X3 VGND\n+ A")
    assert kit_cell.subckt_scan(text, "case") == kit_cell.subckt_scan(kit_text(), "case")


@pytest.mark.parametrize("old, new", [
    ("X3 VGND A Y VNB sky130_fd_pr__nfet_01v8", "R3 VGND Y 1k"),
    ("X3 VGND A Y VNB", "X3 VGND A Y"),
    ("X3 VGND A Y VNB sky130_fd_pr__nfet_01v8", "X3 VGND A Y VNB nfet_01v8"),
    (".ends", ""),
])
def test_garbled_subckt_stops_the_check(old, new):
    with pytest.raises(VerifyError, match="cannot read|closed by .ends"):
        kit_cell.subckt_scan(edited(kit_text(), old, new), "case")


def test_shipped_pg_pins():
    assert kit_cell.shipped_pg_types(kit.liberty_path("sky130_fd_sc_hd", TYPICAL.name), INVERTER) == SHIPPED
    assert kit_cell.read_kit_cell(INVERTER, SLOW.name).pg_types == SHIPPED


def test_shipped_pg_pins_from_gzip(tmp_path):
    path = tmp_path / "shipped.lib.gz"
    with gzip.open(path, "wt") as handle:
        handle.write(case_text())
    assert kit_cell.shipped_pg_types(path, INVERTER) == SHIPPED


@pytest.mark.parametrize("old, new, error, message", [
    (INVERTER,                   PREFIX + "lpflow_other_2", VerifyError,  "not in the shipped Liberty"),
    ('      pg_type : "nwell";\n', "",                      LibertyError, "missing pg_type"),
    ('pg_type : "nwell";',       "pg_type : ;",             VerifyError,  "unknown pg_type ';'"),
    ('pg_type : "nwell";',       'pg_type "nwell";',        LibertyError, "cannot be parsed"),
    ("  }\n}\n",                 "",                        VerifyError,  "not closed"),
    (PG_VPWR,                    PG_VPWR * 2,               VerifyError,  "given twice"),
])
def test_garbled_shipped_liberty_stops_the_check(tmp_path, old, new, error, message):
    path = tmp_path / "shipped.lib"
    path.write_text(edited(case_text(), old, new))
    with pytest.raises(error, match=message):
        kit_cell.shipped_pg_types(path, INVERTER)


def test_shipped_cell_without_pg_pins_or_file_stops_the_check(tmp_path):
    path = tmp_path / "shipped.lib"
    path.write_text(re.sub(r'    pg_pin \("\w+"\) \{.*?\n    \}\n', "", case_text(), flags=re.S))
    with pytest.raises(VerifyError, match="no pg_pin"):
        kit_cell.shipped_pg_types(path, INVERTER)
    with pytest.raises(VerifyError, match="cannot read the shipped Liberty"):
        kit_cell.shipped_pg_types(tmp_path / "none.lib", INVERTER)


# ----------------------------------------------------------------------------
# Inputs that stop the check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, error, message", [
    ("value : 0.036;",              "value : 0.0x36;",              LibertyError, "expected a number"),
    ("value : 0.036;",              "value : ;",                    LibertyError, "expected a number"),
    ('when : "A";',                 'when : "A&B";',                VerifyError,  "B is no signal pin of the cell"),
    ('when : "A";',                 'when : "A&!A";',               VerifyError,  "named twice"),
    ('when : "A";',                 'when : "";',                   VerifyError,  "no value for A"),
    ('function : "!A";',            'function : "!A&";',            VerifyError,  "ends early"),
    ('voltage_map ("KAPWR", 1.8);', 'voltage_map ("KAPWR", 1.6);',  VerifyError,  "1.6 V in the voltage_map"),
    ('direction : "input";',        'direction : "inout";',         VerifyError,  "neither input nor output"),
    ('pg_type : "backup_power";',   'pg_type : "primary_power";',   VerifyError,  "differ from the shipped"),
    ('pg_pin ("VPWR")',             'pg_pin ("VDDX")',              VerifyError,  "differ from the shipped"),
    (PG_VPWR,                       "",                             VerifyError,  "differ from the shipped"),
    (PG_VPWR,                       PG_VPWR + PG_VDDX,              VerifyError,  "differ from the shipped"),
])
def test_garbled_library_stops_the_check(tmp_path, old, new, error, message):
    install(tmp_path, edited(case_text(), old, new))
    with pytest.raises(error, match=re.escape(message)):
        check.main([INVERTER], [TYPICAL], tmp_path, 1)
    assert not (tmp_path / "runs").exists()


def test_library_of_other_corner_stops_the_check(tmp_path):
    install(tmp_path, case_text(), SLOW)
    with pytest.raises(VerifyError, match="1.44 V at ss_n40C_1v44"):
        check.main(None, [SLOW], tmp_path, 1)


def test_unknown_cell_and_missing_library(tmp_path):
    stale = check.report_path(tmp_path, TYPICAL)
    stale.parent.mkdir(parents=True)
    stale.write_text('{"verdict": "PASS"}\n')
    with pytest.raises(VerifyError, match="no Liberty for tt_025C_1v80"):
        check.main(None, [TYPICAL], tmp_path, 1)
    assert not stale.exists()
    install(tmp_path, case_text())
    with pytest.raises(VerifyError, match="no cell sky130_fd_sc_hd__lpflow_nocell_1"):
        check.main([INVERTER, "sky130_fd_sc_hd__lpflow_nocell_1"], [TYPICAL], tmp_path, 1)


def test_command_exits_two_on_garbled_value(tmp_path, capsys):
    install(tmp_path, edited(case_text(), "value : 0.036;", "value : 0.0x36;"))
    words = ["verify", "leakage", "--build", str(tmp_path), "--corner", TYPICAL.name, "--jobs", "1"]
    assert command(words) == 2
    assert "expected a number" in capsys.readouterr().err


def test_deck_holds_one_state_without_nodeset():
    plan = plan_of(case_text())
    deck = check.deck(plan, HIGH)
    assert deck.startswith(f"* arc-ledger verify leakage: {INVERTER} at {TYPICAL.name}, state A\n")
    for line in (".temp 25", "set num_threads=1", "option gmin=1e-16", "va a 0 1.8", "vkapwr kapwr 0 1.8",
                 "vvgnd vgnd 0 0", "vvpwr vpwr 0 1.8", f"xcell a kapwr vgnd vnb vpb vpwr y {INVERTER}"):
        assert line in deck.splitlines(), line
    assert ".nodeset" not in deck and ".ic" not in deck
    assert deck.count(".subckt") == 1


# ----------------------------------------------------------------------------
# Real runs against a library written by the project
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Leakage-only library of the inverter at tt_025C_1v80."""
    build = tmp_path_factory.mktemp("written")
    path, summary = flow.characterise([INVERTER], TYPICAL.name, build, JOBS, "test", leakage_only=True)
    assert summary["cells_written"] == [INVERTER]
    return path.read_text()


def test_real_run_passes(written, tmp_path, capsys):
    install(tmp_path, written)
    words = ["verify", "leakage", "--build", str(tmp_path), "--corner", TYPICAL.name, "--cell", INVERTER,
             "--jobs", str(JOBS)]
    assert command(words) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{TYPICAL.name} {INVERTER}: 4 groups, worst ") and lines[0].endswith(", PASS")
    assert lines[-1].startswith("verify leakage: 4 groups at 1 corner, worst ") and lines[-1].endswith(", PASS")
    corner = re.fullmatch(rf"{TYPICAL.name}: 4 groups, worst [0-9.e-]+ of limit \({INVERTER} {TYPICAL.name} \S+ \w+\), "
                          r"(\d) of 4 comparisons under the 0\.5 pA floor( \(\d written as 0 within the resolution\))?"
                          r"(, largest relative error [0-9.]+% \(.*\))?, PASS",
                          lines[-2])
    assert corner, lines[-2]

    report = json.loads((tmp_path / "report" / f"verify_leakage_{TYPICAL.name}.json").read_text())
    assert report["verdict"] == "PASS" and report["groups"] == 4 and report["fresh_gmin"] == 1e-16
    under = [entry for entry in report["comparisons"] if entry["under_floor"]]
    assert all((0.05 * abs(entry["fresh_A"]) < 0.5e-12) is entry["under_floor"] for entry in report["comparisons"])
    assert (report["floor"]["under"], report["floor"]["of"]) == (len(under), 4) == (int(corner.group(1)), 4)
    zeros = [entry for entry in under if entry["zero_within_resolution"]]
    assert zeros and all(entry["liberty_A"] == 0 for entry in zeros)
    assert report["floor"]["zeros_within_resolution"] == len(zeros)
    assert report["floor"]["largest_relative_error"] == max(entry["relative_error"] for entry in under
                                                            if entry not in zeros)
    pairs = {(entry["when"], entry["pg_pin"]) for entry in report["comparisons"]}
    assert pairs == {("A", "KAPWR"), ("!A", "KAPWR"), ("A", "VPB"), ("!A", "VPB")}

    # A group written as 0 must have a current under gmin times its rail without gmin
    for entry in report["comparisons"]:
        coarse, fine = entry["fresh_gmin_1e-15_A"], entry["fresh_A"]
        assert entry["extrapolated_A"] == pytest.approx(fine - (coarse - fine) / 9, rel=1e-9, abs=1e-24)
        if entry["liberty_A"] == 0:
            assert abs(entry["extrapolated_A"]) < GMIN * TYPICAL.vdd, entry
        else:
            assert entry["share_of_limit"] < 0.01, entry
    zeroed = [entry for entry in report["comparisons"] if entry["liberty_A"] == 0]
    assert 0 < len(zeroed) < len(report["comparisons"])

    folder = tmp_path / "runs" / "verify_leakage" / TYPICAL.name / INVERTER
    assert sorted(entry.name for entry in folder.iterdir()) == ["A0", "A1"]


LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


@pytest.mark.parametrize("corner", [TYPICAL, corners.corner("ss_n40C_1v44")], ids=lambda corner: corner.name)
def test_product_latch_passes_with_every_held_state(tmp_path, capsys, corner):
    """The product's leakage-only latch, seeded by .nodeset, against the check's own write through the pins."""
    path, summary = flow.characterise([LATCH], corner.name, tmp_path, JOBS, "test", leakage_only=True)
    assert summary["cells_written"] == [LATCH]
    install(tmp_path, path.read_text(), corner)
    words = ["verify", "leakage", "--build", str(tmp_path), "--corner", corner.name, "--cell", LATCH,
             "--jobs", str(JOBS)]
    assert command(words) == 0
    report = json.loads((tmp_path / "report" / f"verify_leakage_{corner.name}.json").read_text())
    assert report["verdict"] == "PASS" and report["groups"] == 12
    assert {entry["when"] for entry in report["comparisons"]} == {
        "D&SLEEP_B", "!D&SLEEP_B", "D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q"}


def test_copy_with_kapwr_on_no_device_fails(tmp_path):
    """A copy whose stage analysis lists KAPWR as reaching no device writes no KAPWR group, and the check says so."""
    copy, environment = patched_copy(tmp_path, CASES / "kapwr_no_device.patch")
    cell = ["--corner", TYPICAL.name, "--cell", INVERTER, "--jobs", "1"]

    def run(*words):
        return subprocess.run([sys.executable, "-m", "arc_ledger", *words, *cell], cwd=copy, env=environment,
                              capture_output=True, text=True)

    built = run("lib", "--leakage-only")
    assert built.returncode == 0, built.stderr
    library = read_library(flow.library_path(copy / "build", TYPICAL.name, untimed=True))
    assert {pin for _, pin, _ in library["cells"][INVERTER]["leakage"]} == {"VPB"}

    checked = run("verify", "leakage", "--leakage-only")
    assert checked.returncode == 1, checked.stdout + checked.stderr
    failures = [line for line in checked.stdout.splitlines() if line.startswith("FAIL ")]
    assert failures == [f"FAIL {INVERTER} {TYPICAL.name} {when} KAPWR: no leakage_power group" for when in ("!A", "A")]


def test_real_run_catches_value_and_lost_states(written, tmp_path, capsys):
    match = re.search(r'when : "A";\s*related_pg_pin : "VPB";\s*value : ([0-9.]+);', written)
    value = float(match.group(1))
    planted = written.replace(match.group(0), match.group(0).replace(match.group(1), f"{1.2 * value:.7g}"))
    planted = edited(planted, 'function : "!A";', 'function : "A";')
    install(tmp_path, planted)
    assert check.main([INVERTER], [TYPICAL], tmp_path, JOBS) == 1

    lines = capsys.readouterr().out.splitlines()
    failures = [line for line in lines if line.startswith("FAIL ")]
    assert len(failures) == 3, lines
    assert any(f"FAIL {INVERTER} {TYPICAL.name} A VPB: liberty " in line for line in failures), failures
    for when in ("A", "!A"):
        assert any(f"FAIL {INVERTER} {TYPICAL.name} {when} -: state lost: Y is" in line for line in failures), failures
    assert lines[-1].endswith(", FAIL")
    report = json.loads((tmp_path / "report" / f"verify_leakage_{TYPICAL.name}.json").read_text())
    assert report["verdict"] == "FAIL" and len(report["failures"]) == 3
