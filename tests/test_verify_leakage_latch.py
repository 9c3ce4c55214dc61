# ----------------------------------------------------------------------------
# test_verify_leakage_latch.py : latch states, their groups and the write
# ----------------------------------------------------------------------------

import json
import re

import pytest

from arc_ledger import corners, spice
from arc_ledger.liberty import LibertyError
from arc_ledger.liberty.reader import read_library
from arc_ledger.verify import VerifyError, library_path
from arc_ledger.verify import kit_cell
from arc_ledger.verify import leakage as check
from test_verify_leakage import CASES, INVERTER, case_text, edited, failures_of, install, matching, plan_of

TYPICAL = corners.corner("tt_025C_1v80")
SLOW    = corners.corner("ss_n40C_1v44")
HOT     = corners.corner("tt_100C_1v80")
LATCH   = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
JOBS    = 2
SHARE   = 0.10
STATES  = ["!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q", "!D&SLEEP_B", "D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", "D&SLEEP_B"]
HELD    = [when for when in STATES if "!SLEEP_B" in when]


def latch_text():
    return (CASES / "latch.lib").read_text()


def latch_plan(text=None, corner=TYPICAL):
    text = latch_text() if text is None else text
    text = re.sub(r'(voltage_map \("VP\w+", *)1\.8\)', rf"\g<1>{corner.vdd:g})", text)
    library = read_library(text)
    return check.plan_cell(LATCH, library["cells"][LATCH], library["voltage_map"], corner,
                           kit_cell.read_kit_cell(LATCH, corner.name), "case")


def state_named(plan, when):
    return next(state for state in plan.states() if plan.when(state) == when)


def without_state(text, when):
    return re.sub(rf'    leakage_power \(\) {{\n      when : "{re.escape(when)}";\n.*?\n    }}\n', "", text,
                  flags=re.S)


def on_rail(volts, rail, vdd):
    return abs(volts - rail) <= SHARE * vdd


# ----------------------------------------------------------------------------
# States from the latch group
# ----------------------------------------------------------------------------

def test_six_states():
    plan = latch_plan()
    assert [plan.when(state) for state in plan.states()] == STATES
    assert [plan.label(state) for state in plan.states()] == [
        "D0-SLEEP_B0-IQ1", "D0-SLEEP_B0-IQ0", "D0-SLEEP_B1", "D1-SLEEP_B0-IQ1", "D1-SLEEP_B0-IQ0", "D1-SLEEP_B1"]
    assert [plan.output_rails(state)["Q"] for state in plan.states()] == [1.8, 0.0, 0.0, 1.8, 0.0, 1.8]
    assert (plan.latch.output, plan.latch.inverted) == ("Q", False)


def test_matching_latch_passes():
    plan = latch_plan()
    assert check.group_failures(plan) == []
    assert failures_of(plan, matching(plan)) == []
    assert len(check.compare(plan, matching(plan))[0]) == 12


def test_inverted_output_names_the_other_value():
    """With Q = IQ_N, Q in a held when means IQ = 0, and a transparent Q is !D."""
    plan = latch_plan(edited(latch_text(), 'function : "IQ";', 'function : "IQ_N";'))
    assert plan.latch.inverted
    assert plan.when(check.State((1, 0), 0)) == "D&!SLEEP_B&Q"
    assert plan.when(check.State((1, 0), 1)) == "D&!SLEEP_B&!Q"
    assert [plan.output_rails(state)["Q"] for state in plan.states()] == [0.0, 1.8, 1.8, 0.0, 1.8, 0.0]
    group = next(group for group in plan.groups if group.when == "D&!SLEEP_B&Q")
    assert plan.state_of(group) == (check.State((1, 0), 0), None)
    assert check.group_failures(plan) == []


def test_active_low_enable_opens_at_zero():
    plan = latch_plan(edited(latch_text(), 'enable : "SLEEP_B";', 'enable : "!SLEEP_B";'))
    assert [plan.when(state) for state in plan.states()] == [
        "!D&!SLEEP_B", "!D&SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B", "D&SLEEP_B&Q", "D&SLEEP_B&!Q"]
    assert plan.write_vectors(check.State((0, 1), 1)) == (
        {"D": 1, "SLEEP_B": 0}, {"D": 1, "SLEEP_B": 1}, {"D": 0, "SLEEP_B": 1})


def test_write_vectors_open_close_then_set():
    plan = latch_plan()
    assert plan.write_vectors(check.State((1, 0), 0)) == (
        {"D": 0, "SLEEP_B": 1}, {"D": 0, "SLEEP_B": 0}, {"D": 1, "SLEEP_B": 0})
    assert plan.write_vectors(check.State((0, 0), 0)) == (
        {"D": 0, "SLEEP_B": 1}, {"D": 0, "SLEEP_B": 0}, {"D": 0, "SLEEP_B": 0})


def test_when_order_and_spaces_name_the_state():
    text = edited(latch_text(), 'when : "D&!SLEEP_B&!Q";', 'when : " !Q & !SLEEP_B&D ";')
    assert check.group_failures(latch_plan(text)) == []


@pytest.mark.parametrize("old, new, state", [
    ("D&!SLEEP_B&Q",  "D*SLEEP_B'*Q",      check.State((1, 0), 1)),
    ("!D&!SLEEP_B&!Q", "!(D|SLEEP_B|Q)",   check.State((0, 0), 0)),
    ("!D&SLEEP_B",    "(!D)&SLEEP_B",      check.State((0, 1))),
    ("D&SLEEP_B",     "!(!D|!SLEEP_B)",    check.State((1, 1))),
])
def test_other_spelling_names_the_same_latch_state(old, new, state):
    plan = latch_plan(edited(latch_text(), f'when : "{old}";', f'when : "{new}";'))
    assert check.group_failures(plan) == []
    assert [plan.state_of(group) for group in plan.groups if group.when == new] == [(state, None)] * 2


# ----------------------------------------------------------------------------
# Groups of the states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, expected", [
    (lambda text: without_state(text, "D&!SLEEP_B&!Q"),
     [("D&!SLEEP_B&!Q", None, "state missing")]),
    (lambda text: edited(text, 'when : "D&!SLEEP_B&Q";', 'when : "D&!SLEEP_B";'),
     [("D&!SLEEP_B", "VPB", "held state does not name the stored value through Q"),
      ("D&!SLEEP_B", "VPWR", "held state does not name the stored value through Q"),
      ("D&!SLEEP_B&Q", None, "state missing")]),
    (lambda text: edited(text, 'when : "D&SLEEP_B";', 'when : "D&SLEEP_B&Q";'),
     [("D&SLEEP_B&Q", "VPB", "transparent state names output Q"),
      ("D&SLEEP_B&Q", "VPWR", "transparent state names output Q"),
      ("D&SLEEP_B", None, "state missing")]),
    (lambda text: edited(text, 'when : "!D&!SLEEP_B&Q";\n      related_pg_pin : "VPWR";',
                         'when : "!D&!SLEEP_B&!Q";\n      related_pg_pin : "VPWR";'),
     [("!D&!SLEEP_B&!Q", "VPWR", "2 groups for one state"),
      ("!D&!SLEEP_B&Q", "VPWR", "no leakage_power group")]),
])
def test_latch_group_failures(change, expected):
    plan = latch_plan(change(latch_text()))
    found = [(failure.when, failure.pg_pin, failure.reason) for failure in check.group_failures(plan)]
    assert len(found) == len(expected), found
    for (when, pin, reason), (expected_when, expected_pin, expected_reason) in zip(found, expected):
        assert (when, pin) == (expected_when, expected_pin) and expected_reason in reason, found


def test_when_naming_output_of_combinational_cell_fails():
    plan = plan_of(edited(case_text(), 'when : "A";', 'when : "A&!Y";'))
    found = [(failure.when, failure.pg_pin, failure.reason) for failure in check.group_failures(plan)]
    reason = "when names output Y, and the inputs alone set the state of a combinational cell"
    assert found == [("A&!Y", "KAPWR", reason), ("A&!Y", "VPB", reason),
                     ("A", None, "state missing: no leakage_power group on any pg_pin")]


@pytest.mark.parametrize("old, new, error, message", [
    ('enable : "SLEEP_B";',   'enable : "SLEEP";',          VerifyError,  "SLEEP is no input pin"),
    ('enable : "SLEEP_B";',   'enable : "Q";',              VerifyError,  "Q is no input pin"),
    ('enable : "SLEEP_B";',   'enable : "IQ";',             VerifyError,  "IQ is no input pin"),
    ('enable : "SLEEP_B";',   'enable : "SLEEP_B&";',       VerifyError,  "ends early"),
    ('enable : "SLEEP_B";',   'enable : "1";',              VerifyError,  "'1' is always active"),
    ('enable : "SLEEP_B";',   'enable : "SLEEP_B&!SLEEP_B";', VerifyError, "is never active"),
    ('      data_in : "D";\n', "",                          LibertyError, "data_in"),
    ('      enable : "SLEEP_B";\n', "",                     LibertyError, "enable"),
    ('data_in : "D";',        'data_in : "D&SLEEP_B";',     VerifyError,  "enable and data_in both read SLEEP_B"),
    ('data_in : "D";',        'data_in : "0";',             VerifyError,  "cannot take both values"),
    ('function : "IQ";',      'function : "IQ&D";',         VerifyError,  "no output with function IQ or IQ_N"),
    ('function : "IQ";',      'function : "IQX";',          VerifyError,  "IQX is no input pin"),
    ('when : "D&!SLEEP_B&Q";', 'when : "D&!SLEEP_B&Q&!Q";', VerifyError,  "Q is named twice"),
    ('when : "D&SLEEP_B";',   'when : "D&SLEEP_B&IQ";',     VerifyError,  "IQ is no signal pin of the cell"),
    ('when : "D&SLEEP_B";',   'when : "D&SLEEP_B&VPWR";',   VerifyError,  "VPWR is no signal pin of the cell"),
    ('when : "D&!SLEEP_B&Q";', 'when : "D&!SLEEP_B&Q&D";',  VerifyError,  "D is named twice"),
    ('when : "D&SLEEP_B";',   'when : "D&&SLEEP_B";',       VerifyError,  "operand expected at '&'"),
    ('when : "D&SLEEP_B";',   'when : "D&SLEEP_B)";',       VerifyError,  "unexpected ')'"),
    ('when : "D&SLEEP_B";',   'when : "SLEEP_B";',          VerifyError,  "no value for D"),
    ('when : "D&SLEEP_B";',   'when : "D|SLEEP_B";',        VerifyError,
     "true in 3 of the 4 states of D, SLEEP_B, not in exactly one"),
    ('when : "D&!SLEEP_B&Q";', 'when : "D&(!SLEEP_B|Q)";',  VerifyError,
     "true in 3 of the 8 states of D, SLEEP_B, Q, not in exactly one"),
])
def test_garbled_latch_stops_the_check(tmp_path, old, new, error, message):
    install(tmp_path, edited(latch_text(), old, new))
    with pytest.raises(error, match=re.escape(message)):
        check.main([LATCH], [TYPICAL], tmp_path, 1)
    assert not (tmp_path / "runs").exists()


def test_stored_value_without_latch_group_stops_the_check():
    with pytest.raises(VerifyError, match="IQ is no input pin"):
        plan_of(edited(case_text(), 'function : "!A";', 'function : "IQ";'))
    text = re.sub(r'    latch \("IQ","IQ_N"\) \{.*?\n    \}\n', "", latch_text(), flags=re.S)
    with pytest.raises(VerifyError, match="IQ is no input pin"):
        latch_plan(text)


# ----------------------------------------------------------------------------
# Lost held states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("volts, lost", [(0.1799, False), (0.1801, True)])
@pytest.mark.parametrize("stage", ["written", "volts", "volts_fine"])
def test_held_state_on_the_wrong_rail_is_lost(stage, volts, lost):
    plan = latch_plan()
    figures = matching(plan)
    state = state_named(plan, "D&!SLEEP_B&!Q")
    getattr(figures[state], stage)["Q"] = volts
    failures = failures_of(plan, figures)
    if not lost:
        assert failures == []
        return
    assert [(failure.when, failure.pg_pin) for failure in failures] == [("D&!SLEEP_B&!Q", None)]
    words = "after the write" if stage == "written" else "at gmin"
    assert f"Q is 0.1801 V {words}" in failures[0].reason and "its function gives 0 V" in failures[0].reason


def test_swapped_held_figures_lose_both_states():
    plan = latch_plan()
    figures = matching(plan)
    one, zero = state_named(plan, "!D&!SLEEP_B&Q"), state_named(plan, "!D&!SLEEP_B&!Q")
    figures[one], figures[zero] = figures[zero], figures[one]
    lost = [failure.when for failure in failures_of(plan, figures) if "state lost" in failure.reason]
    assert lost == ["!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_write_deck_opens_closes_and_sets():
    plan = latch_plan(corner=SLOW)
    deck = check.write_deck(plan, check.State((1, 0), 0))
    lines = deck.splitlines()
    assert lines[0] == f"* arc-ledger verify leakage: {LATCH} at {SLOW.name}, state D&!SLEEP_B&!Q, stored value written"
    for line in (".temp -40", "option temp=-40", "tran 1e-11 1.5e-08", "vvpwr vpwr 0 1.44",
                 "vd d 0 pwl(0 0 5e-09 0 5.1e-09 0 1e-08 0 1.01e-08 1.44 1.5e-08 1.44)",
                 "vsleep_b sleep_b 0 pwl(0 1.44 5e-09 1.44 5.1e-09 0 1e-08 0 1.01e-08 0 1.5e-08 0)",
                 "print v(xcell.a_476_47#)[last]", "print v(xcell.a_629_21#)[last]", "print v(q)[last]",
                 f"xcell d sleep_b vgnd vnb vpb vpwr q {LATCH}"):
        assert line in lines, line
    assert len([line for line in lines if line.startswith("print ")]) == len(plan.internal) + 1 == 9


def test_seeded_deck_holds_nodesets():
    plan = latch_plan()
    held = check.deck(plan, check.State((1, 0), 0), {"xcell.a_629_21#": 0.0, "q": 1e-9})
    for line in (".temp 25", "vd d 0 1.8", "vsleep_b sleep_b 0 0", ".nodeset v(xcell.a_629_21#)=0",
                 ".nodeset v(q)=1e-09"):
        assert line in held.splitlines(), line
    transparent = check.deck(plan, check.State((1, 1)))
    assert ".nodeset" not in transparent and "tran" not in transparent


# ----------------------------------------------------------------------------
# Real runs on the kit netlist
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=lambda corner: corner.name)
@pytest.mark.parametrize("when", HELD)
def test_write_stores_the_when(tmp_path, corner, when):
    """After the write and in the seeded op, the loop and Q hold the value the when names."""
    plan = latch_plan(corner=corner)
    state = state_named(plan, when)
    fresh = check.measure(plan, state, tmp_path)
    rail = corner.vdd if when.endswith("&Q") else 0.0
    for volts in (fresh.written["Q"], fresh.volts["Q"], fresh.volts_fine["Q"]):
        assert on_rail(volts, rail, corner.vdd), (when, volts)

    # a_629_21# is IQ and a_476_47# its inverse
    folder = check.cell_folder(tmp_path, plan) / plan.label(state)
    final = spice.parse((folder / f"{check.WRITE_STEM}.log").read_text())["final"]
    assert on_rail(final["v(xcell.a_629_21#)[last]"], corner.vdd * state.stored, corner.vdd)
    assert on_rail(final["v(xcell.a_476_47#)[last]"], corner.vdd * (1 - state.stored), corner.vdd)


def test_nodeset_on_q_alone_loses_a_held_state(tmp_path):
    """A .nodeset on Q does not reach the a_476_47# and a_629_21# loop (DR-08)."""
    plan = latch_plan()
    lost = []
    for when in HELD:
        state = state_named(plan, when)
        rail = plan.output_rails(state)["Q"]
        blocks = spice.run(check.deck(plan, state, {"q": rail}), tmp_path / plan.label(state), check.STEM)
        fresh = check.read_fresh(blocks, plan, "case")
        if not on_rail(fresh.volts_fine["Q"], rail, TYPICAL.vdd):
            lost.append(when)
    assert lost, "every held state kept its value with a .nodeset on Q alone"


def test_real_run_of_latch_holds_every_state(tmp_path, capsys):
    """Hand-made values miss, but every state is held: each failure is a value, none a lost state."""
    install(tmp_path, latch_text())
    assert check.main([LATCH], [TYPICAL], tmp_path, JOBS) == 1
    lines = capsys.readouterr().out.splitlines()
    failures = [line for line in lines if line.startswith("FAIL ")]
    assert failures and not [line for line in failures if "state lost" in line or "missing" in line], failures
    assert lines[-1].startswith("verify leakage: 12 groups at 1 corner") and lines[-1].endswith(", FAIL")

    report = json.loads((tmp_path / "report" / f"verify_leakage_{TYPICAL.name}.json").read_text())
    assert {(entry["when"], entry["pg_pin"]) for entry in report["comparisons"]} == {
        (when, pin) for when in STATES for pin in ("VPB", "VPWR")}
    folder = tmp_path / "runs" / "verify_leakage" / TYPICAL.name / LATCH
    assert sorted(entry.name for entry in folder.iterdir()) == sorted(
        ["D0-SLEEP_B0-IQ1", "D0-SLEEP_B0-IQ0", "D0-SLEEP_B1", "D1-SLEEP_B0-IQ1", "D1-SLEEP_B0-IQ0", "D1-SLEEP_B1"])
    assert (folder / "D1-SLEEP_B0-IQ0" / f"{check.WRITE_STEM}.log").is_file()
    assert not (folder / "D1-SLEEP_B1" / f"{check.WRITE_STEM}.sp").exists()


# ----------------------------------------------------------------------------
# Groups that pass on the floor alone
# ----------------------------------------------------------------------------

def product_latch(corner):
    """The product's leakage-only library of the latch at a corner, as its first line's command writes it."""
    return (CASES / f"latch_{corner.name}.lib").read_text()


def zeroed(text, pins):
    """Copy of a library with every group on the named pg_pins written as 0."""
    names = "|".join(pins)
    text, count = re.subn(rf'(related_pg_pin : "(?:{names})";\s*value : )[-+0-9.eE]+;', r"\g<1>0;", text)
    assert count == 6 * len(pins)
    return text


# At ss_n40C_1v44 every group, and at tt_025C_1v80 every VPWR group, lies under 0.3 pA, so
# a library that writes them all as 0 stays within the floor. At tt_100C_1v80 the VPWR groups
# lie between 22 and 29 pA, and the same zeroed copy fails on all six.
@pytest.mark.parametrize("corner, pins, passed, worst, under", [
    (SLOW,    ("VPB", "VPWR"), True,  0.579, 12),
    (TYPICAL, ("VPWR",),       True,  0.594, 12),
    (HOT,     ("VPWR",),       False, 20.0,  6),
], ids=[SLOW.name, TYPICAL.name, HOT.name])
def test_zeroed_latch_groups(tmp_path, capsys, corner, pins, passed, worst, under):
    path = library_path(tmp_path, corner.name, untimed=True)
    path.parent.mkdir(parents=True)
    path.write_text(zeroed(product_latch(corner), pins))
    assert check.main([LATCH], [corner], tmp_path, JOBS, untimed=True) == (0 if passed else 1)

    report = json.loads(check.report_path(tmp_path, corner, untimed=True).read_text())
    assert report["verdict"] == ("PASS" if passed else "FAIL") and report["groups"] == 12
    assert report["worst"]["share_of_limit"] == pytest.approx(worst, rel=0.01, abs=0)
    floor = report["floor"]
    assert (floor["under"], floor["of"], floor["zeros_within_resolution"]) == (under, 12, 0)
    lines = capsys.readouterr().out.splitlines()
    assert f"{under} of 12 comparisons under the 0.5 pA floor, largest relative error " in lines[-2], lines[-2]

    if passed:
        # every zeroed group is under the floor and 100% off its fresh current
        assert floor["largest_relative_error"] == 1.0 and floor["largest"]["pg_pin"] in pins
        assert lines[-2].startswith(f"{corner.name}: 12 groups, worst ") and lines[-2].endswith(", PASS")
        return

    # the six zeroed groups fail on their value, and the VPB groups under the floor agree
    failed = [entry for entry in report["comparisons"] if not entry["passed"]]
    assert sorted(entry["when"] for entry in failed) == sorted(STATES)
    assert {entry["pg_pin"] for entry in failed} == {"VPWR"} and not any(entry["under_floor"] for entry in failed)
    assert len(report["failures"]) == 6 and not [line for line in report["failures"] if "state lost" in line]
    assert floor["largest"]["pg_pin"] == "VPB" and floor["largest_relative_error"] < 0.01
