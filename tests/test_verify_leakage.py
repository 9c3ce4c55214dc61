# ----------------------------------------------------------------------------
# test_verify_leakage.py : fresh leakage check, its rules and real runs
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from arc_ledger import corners, flow, liberty
from arc_ledger.__main__ import main as command
from arc_ledger.liberty import LibertyError
from arc_ledger.verify import VerifyError, library_path
from arc_ledger.verify import leakage as check

CASES    = Path(__file__).parent / "cases" / "verify_leakage"
TYPICAL  = corners.corner("tt_025C_1v80")
SLOW     = corners.corner("ss_n40C_1v44")
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
PICO     = 1e-12
JOBS     = 2
HIGH     = (1,)
LOW      = (0,)


def case_text():
    return (CASES / "inverter.lib").read_text()


def group_text(when, pin, value):
    return (f'    leakage_power () {{\n      when : "{when}";\n      related_pg_pin : "{pin}";\n'
            f'      value : {value};\n    }}\n')


def edited(text, old, new):
    assert old in text, f"{old!r} is not in the case"
    return text.replace(old, new)


def plan_of(text, corner=TYPICAL):
    library = liberty.read_library(text)
    view = check.kit_view(INVERTER, tuple(sorted(library["voltage_map"])))
    return check.plan_cell(INVERTER, library["cells"][INVERTER], library["voltage_map"], corner, view, "case")


def matching(plan):
    """Fresh figures that agree exactly with every group and hold every state."""
    figures = {}
    for vector in plan.vectors():
        currents = {pin: 0.0 for pin in [*plan.rails, *plan.inputs]}
        for group in plan.groups:
            if group.vector == vector:
                currents[group.pg_pin] = group.watts / plan.rails[group.pg_pin]
        currents["VGND"] = -sum(currents.values())
        volts = plan.output_rails(vector)
        figures[vector] = check.Fresh(dict(currents), dict(currents), dict(volts), dict(volts))
    return figures


def plant(fresh, pin, value, fine_only=False, through="VGND"):
    """Set one source current and return its difference through another, so the sum stays zero."""
    for currents in (fresh.currents_fine,) if fine_only else (fresh.currents, fresh.currents_fine):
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
    assert check.limit(10 * PICO) == pytest.approx(0.5 * PICO, rel=1e-12)
    assert check.limit(-40 * PICO) == pytest.approx(2 * PICO, rel=1e-12)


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
    small = check.Comparison(INVERTER, TYPICAL.name, "A", "KAPWR", 1.0 * PICO, 1.2 * PICO)
    large = check.Comparison(INVERTER, TYPICAL.name, "!A", "VPB", 100 * PICO, 104 * PICO)
    assert small.share == pytest.approx(0.4) and large.share == pytest.approx(4 / 5.2)
    assert check.worst([small, large]) is large
    assert check.worst([large, small]) is large
    assert check.worst([]) is None


# ----------------------------------------------------------------------------
# Functions and output rails
# ----------------------------------------------------------------------------

VECTORS = [(0, 0), (0, 1), (1, 0), (1, 1)]


@pytest.mark.parametrize("text, ones", [
    ("!A",         [(0, 0), (0, 1)]),
    ("A'",         [(0, 0), (0, 1)]),
    ("!!A",        [(1, 0), (1, 1)]),
    ("A&B",        [(1, 1)]),
    ("A B",        [(1, 1)]),
    ("A*B",        [(1, 1)]),
    ("A|B",        [(0, 1), (1, 0), (1, 1)]),
    ("A+B",        [(0, 1), (1, 0), (1, 1)]),
    ("A^B",        [(0, 1), (1, 0)]),
    ("!A&B",       [(0, 1)]),
    ("!(A&B)",     [(0, 0), (0, 1), (1, 0)]),
    ("(!A|B)&A",   [(1, 1)]),
    ("A|B&!A",     [(0, 1), (1, 0), (1, 1)]),
    ("(B&!A) | 0", [(0, 1)]),
    ("A&1",        [(1, 0), (1, 1)]),
])
def test_function(text, ones):
    tree = check.parse_function(text, ["A", "B"])
    assert [vector for vector in VECTORS if check.evaluate(tree, dict(zip("AB", vector)))] == ones


@pytest.mark.parametrize("text, message", [
    ("",       "empty"),
    ("A&",     "ends early"),
    ("(A|B",   "not closed"),
    ("A)",     "unexpected"),
    ("A&&B",   "operand expected"),
    ("C",      "no input pin"),
    ("A$B",    "cannot read"),
    ("10",     "cannot read"),
])
def test_garbled_function(text, message):
    with pytest.raises(VerifyError, match=message):
        check.parse_function(text, ["A", "B"])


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
    plant(fresh, "KAPWR", 1.02 * PICO + 51e-15, fine_only=True)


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
    plant(figures[HIGH], "KAPWR", 1.01 * PICO + 49e-15, fine_only=True)
    figures[LOW].currents["A"] = 0.9e-15
    assert failures_of(plan, figures) == []


def test_bulk_move_is_no_loss():
    plan = plan_of(case_text())
    figures = matching(plan)
    plant(figures[HIGH], "VPB", 40 * PICO, fine_only=True, through="VNB")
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
# Inputs that stop the check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, error, message", [
    ("value : 0.036;",              "value : 0.0x36;",              LibertyError, "expected a number"),
    ("value : 0.036;",              "value : ;",                    LibertyError, "expected a number"),
    ('when : "A";',                 'when : "A&B";',                VerifyError,  "'B' is no pin"),
    ('when : "A";',                 'when : "A&!A";',               VerifyError,  "named twice"),
    ('when : "A";',                 'when : "";',                   VerifyError,  "no value for A"),
    ('function : "!A";',            'function : "!A&";',            VerifyError,  "ends early"),
    ('voltage_map ("KAPWR", 1.8);', 'voltage_map ("KAPWR", 1.6);',  VerifyError,  "1.6 V in the voltage_map"),
    ('direction : "input";',        'direction : "inout";',         VerifyError,  "neither input nor output"),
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

    report = json.loads((tmp_path / "report" / f"verify_leakage_{TYPICAL.name}.json").read_text())
    assert report["verdict"] == "PASS" and report["groups"] == 4
    pairs = {(entry["when"], entry["pg_pin"]) for entry in report["comparisons"]}
    assert pairs == {("A", "KAPWR"), ("!A", "KAPWR"), ("A", "VPB"), ("!A", "VPB")}
    # a group written as 0 under the 50 fA resolution differs by its fresh current, at most 0.1 of the 0.5 pA floor
    for entry in report["comparisons"]:
        if entry["liberty_A"] == 0:
            assert abs(entry["fresh_A"]) < 50e-15 and entry["share_of_limit"] < 0.1, entry
        else:
            assert entry["share_of_limit"] < 0.01, entry
    assert any(entry["liberty_A"] != 0 for entry in report["comparisons"])

    folder = tmp_path / "runs" / "verify_leakage" / TYPICAL.name / INVERTER
    assert sorted(entry.name for entry in folder.iterdir()) == ["A0", "A1"]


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
