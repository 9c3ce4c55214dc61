# ----------------------------------------------------------------------------
# test_verify_power.py : OpenSTA leakage figures against the Liberty
# ----------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import pytest

from arc_ledger import corners
from arc_ledger.verify import VerifyError, library_path, power
from test_verify_leakage import FAULTS, patched_copy, run_python

CASES     = Path(__file__).parent / "cases" / "verify_power"
LIBRARY   = CASES / "mixed_kapwr.lib"
LATCH     = CASES / "latch.lib"
CORNER    = corners.corner("tt_025C_1v80")
NANOWATT  = 1e-9
INSIDE    = 0.00099
PAST      = 0.00101
EDGES     = [(+INSIDE, True), (+PAST, False), (-INSIDE, True), (-PAST, False)]

PG_TYPES = {
    "VPWR":  "primary_power",
    "KAPWR": "backup_power",
    "VPB":   "nwell",
    "VGND":  "primary_ground",
}

# figures of the case library in nW, state order !A&!B, !A&B, A&!B, A&B
MIXED_VPWR  = [0.0111, 0.0123, 0.0137, 0.0149]
MIXED_VPB   = [0.0211, 0.0223, 0.0239, 0.0251]
MIXED_KAPWR = [0.0313, 0.0327, 0.0331, 0.0347]
MIXED_FLAT  = 0.0599
KAPWR_KAPWR = [0.0419, 0.0433]
KAPWR_VPB   = [0.0521, 0.0547]
KAPWR_FLAT  = 0.0613

# figures of the case latch in nW by state
LATCH_VPWR = {"!D&!SLEEP_B&!Q": 0.0107, "!D&!SLEEP_B&Q": 0.0109, "!D&SLEEP_B": 0.0101,
              "D&!SLEEP_B&!Q":  0.0113, "D&!SLEEP_B&Q":  0.0127, "D&SLEEP_B":  0.0103}
LATCH_VPB  = {"!D&!SLEEP_B&!Q": 0.0197, "!D&!SLEEP_B&Q": 0.0229, "!D&SLEEP_B": 0.0211,
              "D&!SLEEP_B&!Q":  0.0233, "D&!SLEEP_B&Q":  0.0191, "D&SLEEP_B":  0.0223}


def cell_dict(inputs, groups, flat=None, latch=None, output="X"):
    """Parsed-Liberty shape of a cell; groups are (when, pg_pin, W)."""
    pins = {pin: {"direction": "input"} for pin in inputs}
    pins[output] = {"direction": "output"}
    pg_pins = {pin: {"pg_type": kind, "voltage_name": pin} for pin, kind in PG_TYPES.items()}
    return {"leakage": list(groups), "cell_leakage_power": flat, "pg_pins": pg_pins, "pins": pins, "latch": latch}


def latch_cell(whens, latch={"enable": "SLEEP_B", "data_in": "D"}):
    groups = [(when, "VPWR", 1e-13) for when in sorted(whens)]
    return power.cell_power("latch", cell_dict(["D", "SLEEP_B"], groups, latch=latch, output="Q"), "cell0")


def inverter(vpwr, vpb, flat=None, kapwr=None):
    """One-input cell with groups for states !A and A."""
    groups = [(when, "VPB", value) for when, value in zip(("!A", "A"), vpb)]
    groups += [(when, "VPWR", value) for when, value in zip(("!A", "A"), vpwr or [])]
    groups += [(when, "KAPWR", value) for when, value in zip(("!A", "A"), kapwr or [])]
    return power.cell_power("inv", cell_dict(["A"], groups, flat), "cell0")


def report_text(rounds, end=None):
    """Script output in OpenSTA's own form; rounds are {instance: W}."""
    lines = []
    for index, figures in enumerate(rounds):
        entries = [{"name": name, "internal": 0.0, "switching": 0.0, "leakage": value, "total": value}
                   for name, value in figures.items()]
        lines.append(f"round {index}")
        lines.append(json.dumps(entries, indent=2))
    lines.append(f"end {len(rounds) if end is None else end}")
    return "\n".join(lines) + "\n"


def placed(tmp_path, text=None):
    """A build folder holding the case library as the written tt_025C_1v80 Liberty."""
    path = library_path(tmp_path, CORNER.name)
    path.parent.mkdir(parents=True)
    path.write_text(text if text is not None else LIBRARY.read_text())
    return tmp_path


def faked(monkeypatch, factor=1.0, drop_round=None):
    """OpenSTA stand-in: the case figures, the mixed cell's first state scaled by factor."""
    kapwr = KAPWR_FLAT * NANOWATT
    rounds = [{"cell0": kapwr, "cell1": MIXED_VPWR[0] * NANOWATT * factor},
              {"cell0": kapwr, "cell1": MIXED_VPWR[1] * NANOWATT},
              {"cell1": MIXED_VPWR[2] * NANOWATT},
              {"cell1": MIXED_VPWR[3] * NANOWATT}]
    if drop_round is not None:
        del rounds[drop_round]
    monkeypatch.setattr(power, "sta_tool", lambda: "sta")
    monkeypatch.setattr(power, "run_sta", lambda *arguments: report_text(rounds))


# ----------------------------------------------------------------------------
# Bound of 0.1% on each side
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, passes", EDGES)
def test_bound_primary_power(offset, passes):
    cell = inverter(vpwr=[2e-13, 3e-13], vpb=[5e-12, 7e-12], flat=9e-12)
    summary = power.assess(cell, {0: 2e-13, 1: 3e-13 * (1 + offset)})
    assert summary["basis"] == "primary_power"
    assert summary["pass"] is passes
    assert summary["worst_state"] == "A"
    assert summary["worst_error"] == pytest.approx(offset, rel=1e-6, abs=0)


@pytest.mark.parametrize("offset, passes", EDGES)
def test_bound_fallback(offset, passes):
    cell = inverter(vpwr=None, vpb=[5e-12, 7e-12], flat=4e-12, kapwr=[1e-13, 2e-13])
    summary = power.assess(cell, {0: 4e-12 * (1 + offset), 1: 4e-12})
    assert summary["basis"] == "cell_leakage_power"
    assert summary["pass"] is passes
    assert summary["worst_state"] == "!A"


def test_fallback_without_flat_figure_stops():
    cell = inverter(vpwr=None, vpb=[5e-12, 7e-12], kapwr=[1e-13, 2e-13])
    with pytest.raises(VerifyError, match="no primary_power group and no cell_leakage_power"):
        power.assess(cell, {0: 0.0, 1: 0.0})


# ----------------------------------------------------------------------------
# Largest drop in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_picks_greater(order):
    records = [{"when": "small", "value": 1.0}, {"when": "large", "value": 2.0}]
    picked = power.largest([records[index] for index in order], lambda record: record["value"])
    assert picked["when"] == "large"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_cell_over_corners_either_order(order):
    cells = [("tt_025C_1v80", "small", {"worst_error": -0.0004}), ("ff_100C_1v95", "large", {"worst_error": -0.0009})]
    reports = [{"corner": cells[index][0], "cells": {cells[index][1]: cells[index][2]}} for index in order]
    assert power.worst_cell(reports)[:2] == ("ff_100C_1v95", "large")


def test_worst_cell_without_figure_is_worst():
    reports = [{"corner": "tt_025C_1v80", "cells": {"large": {"worst_error": 0.5}, "none": {"worst_error": None}}}]
    assert power.worst_cell(reports)[1] == "none"


@pytest.mark.parametrize("vpb", [[4e-12, 9e-12], [9e-12, 4e-12]])
def test_largest_drop_either_order(vpb):
    # the larger nwell group by watts is not the larger by share
    vpwr = [1e-13, 5e-12] if vpb[0] < vpb[1] else [5e-12, 1e-13]
    cell = inverter(vpwr=vpwr, vpb=vpb)
    summary = power.assess(cell, {0: vpwr[0], 1: vpwr[1]})
    big = vpb.index(9e-12)
    small = 1 - big
    dropped = summary["dropped"]["VPB"]
    assert dropped["pg_type"] == "nwell"
    assert dropped["watts"] == 9e-12
    assert dropped["watts_state"] == ("!A", "A")[big]
    assert dropped["share"] == pytest.approx(4e-12 / 4.1e-12, rel=1e-6, abs=0)
    assert dropped["share_state"] == ("!A", "A")[small]


@pytest.mark.parametrize("kapwr", [[1e-13, 3e-12], [3e-12, 1e-13]])
def test_largest_offset_either_order(kapwr):
    cell = inverter(vpwr=None, vpb=[1e-12, 1e-12], flat=2e-12, kapwr=kapwr)
    summary = power.assess(cell, {0: 2e-12, 1: 2e-12})
    low = kapwr.index(1e-13)
    offset = summary["offset"]
    assert offset["watts"] == pytest.approx(2e-12 - 4e-12, rel=1e-6, abs=0)
    assert offset["watts_state"] == ("!A", "A")[1 - low]
    assert offset["share"] == pytest.approx(2e-12 / 1.1e-12 - 1, rel=1e-6, abs=0)
    assert offset["share_state"] == ("!A", "A")[low]
    assert summary["dropped"]["KAPWR"]["watts"] == 3e-12


@pytest.mark.parametrize("errors", [(0.0004, -0.0008), (-0.0008, 0.0004)])
def test_worst_error_either_order(errors):
    cell = inverter(vpwr=[2e-13, 3e-13], vpb=[5e-12, 7e-12])
    summary = power.assess(cell, {0: 2e-13 * (1 + errors[0]), 1: 3e-13 * (1 + errors[1])})
    assert summary["worst_error"] == pytest.approx(-0.0008, rel=1e-6, abs=0)
    assert summary["worst_state"] == ("!A", "A")[errors.index(-0.0008)]


# ----------------------------------------------------------------------------
# States of the Liberty
# ----------------------------------------------------------------------------

def test_missing_state_in_liberty_stops():
    groups = [("!A&!B", "VPWR", 1e-13), ("!A&B", "VPWR", 1e-13), ("A&B", "VPWR", 1e-13)]
    with pytest.raises(VerifyError, match="no leakage_power group for state A&!B"):
        power.cell_power("gate", cell_dict(["A", "B"], groups), "cell0")


def test_group_on_unknown_pg_pin_stops():
    groups = [("!A", "VPWR", 1e-13), ("A", "VDDX", 1e-13)]
    with pytest.raises(VerifyError, match="VDDX, which is no pg_pin"):
        power.cell_power("inv", cell_dict(["A"], groups), "cell0")


def test_state_without_figure_stops():
    cell = inverter(vpwr=[2e-13, 3e-13], vpb=[5e-12, 7e-12])
    with pytest.raises(VerifyError, match="no figure for state A"):
        power.assess(cell, {0: 2e-13})


def test_rounds_hold_each_state_once():
    two = inverter(vpwr=[1e-13, 1e-13], vpb=[1e-13, 1e-13])
    groups = [(when, "VPWR", 1e-13) for when in ("!A&!B", "!A&B", "A&!B", "A&B")]
    four = power.cell_power("gate", cell_dict(["A", "B"], groups), "cell1")
    lines = power.states_text([two, four]).splitlines()
    assert lines == ["0 {cell0 cell1} {cell0_A 0 cell1_A 0 cell1_B 0}",
                     "1 {cell0 cell1} {cell0_A 1 cell1_A 0 cell1_B 1}",
                     "2 {cell1} {cell1_A 1 cell1_B 0}",
                     "3 {cell1} {cell1_A 1 cell1_B 1}"]
    assert "  gate cell1 (.A(cell1_A), .B(cell1_B), .X(cell1_X));" in power.netlist_text([two, four])


def test_latch_states_set_stored_value_on_instance_pin():
    cell = latch_cell(LATCH_VPWR)
    assert [state.when for state in cell.states] == ["!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B",
                                                     "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B"]
    lines = power.states_text([cell]).splitlines()
    assert lines[1] == "1 {cell0} {cell0_D 0 cell0_SLEEP_B 0 cell0/Q 1}"
    assert lines[2] == "2 {cell0} {cell0_D 0 cell0_SLEEP_B 1}"


@pytest.mark.parametrize("change, message", [
    (lambda whens: whens - {"D&!SLEEP_B&Q"},                    "no leakage_power group for state D&!SLEEP_B&Q"),
    (lambda whens: whens - {"!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q"}, "no leakage_power group for state !D&!SLEEP_B"),
    (lambda whens: whens | {"D&!SLEEP_B"},                      "states D&!SLEEP_B and D&!SLEEP_B&!Q overlap"),
    (lambda whens: whens | {"D&SLEEP_B&Q"},                     "states D&SLEEP_B and D&SLEEP_B&Q overlap"),
    (lambda whens: whens - {"!D&SLEEP_B"} | {"!D&SLEEP_B&Q&Q"}, "Q is named twice"),
])
def test_latch_state_set_refused(change, message):
    with pytest.raises(VerifyError, match=message):
        latch_cell(change(set(LATCH_VPWR)))


def test_output_in_when_without_latch_group_stops():
    with pytest.raises(VerifyError, match="names output Q, and the cell holds no latch group"):
        latch_cell(LATCH_VPWR, latch=None)


# isolation gate states, each when spelled another way
SPELLINGS = {"(!A)&!SLEEP": {"A": 0, "SLEEP": 0}, "!A*SLEEP": {"A": 0, "SLEEP": 1},
             "SLEEP' A":    {"A": 1, "SLEEP": 0}, "!(!A|!SLEEP)": {"A": 1, "SLEEP": 1}}


def test_when_spellings_name_their_states():
    groups = [(when, "VPWR", 1e-13) for when in SPELLINGS]
    cell = power.cell_power("gate", cell_dict(["A", "SLEEP"], groups), "cell0")
    assert {state.when: state.vector for state in cell.states} == SPELLINGS
    assert power.states_text([cell]).splitlines()[2] == "2 {cell0} {cell0_A 1 cell0_SLEEP 0}"


@pytest.mark.parametrize("when, message", [
    ("A&!SLEEP&A", "A is named twice"),
    ("A&!SLEEP&B", "B is no signal pin of the cell"),
    ("A&!SLEEP&",  "ends early"),
    ("A&(!SLEEP",  "a parenthesis is not closed"),
    ("A",          "no value for SLEEP"),
    ("A|!SLEEP",   "true in 3 of the 4 states of A, SLEEP, not in exactly one"),
])
def test_when_of_no_single_state_stops(when, message):
    groups = [(other, "VPWR", 1e-13) for other in ("!A&!SLEEP", "!A&SLEEP", "A&SLEEP", when)]
    with pytest.raises(VerifyError, match=re.escape(f"gate: when {when!r}: ") + ".*" + re.escape(message)):
        power.cell_power("gate", cell_dict(["A", "SLEEP"], groups), "cell0")


def test_missing_state_named_right_in_copy_with_inverted_when_printer(tmp_path):
    """The when_side_inverted fault prints the product's whens wrong; the check names a missing state right."""
    copy, environment = patched_copy(tmp_path, FAULTS / "when_side_inverted.patch")
    code = (
        "import json\n"
        "from arc_ledger import logic\n"
        "from arc_ledger.verify import VerifyError, power\n"
        "pins = {'D': {'direction': 'input'}, 'SLEEP_B': {'direction': 'input'}, 'Q': {'direction': 'output'}}\n"
        "whens = ['!D&!SLEEP_B&!Q', '!D&!SLEEP_B&Q', '!D&SLEEP_B', 'D&!SLEEP_B&!Q', 'D&SLEEP_B']\n"
        "cell = {'leakage': [(when, 'VPWR', 1e-13) for when in whens], 'cell_leakage_power': None,\n"
        "        'pg_pins': {'VPWR': {'pg_type': 'primary_power', 'voltage_name': 'VPWR'}}, 'pins': pins,\n"
        "        'latch': {'enable': 'SLEEP_B', 'data_in': 'D'}}\n"
        "try:\n"
        "    power.cell_power('latch', cell, 'cell0')\n"
        "    message = None\n"
        "except VerifyError as error:\n"
        "    message = str(error)\n"
        "print(json.dumps([logic.product_term({'A': 1, 'SLEEP': 0}), message]))\n")
    product, message = run_python(copy, environment, code)
    assert product == "A&SLEEP"
    assert message == "latch: no leakage_power group for state D&!SLEEP_B&Q"


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

ROUNDS = [["cell0", "cell1"], ["cell0"]]


def test_report_reads():
    text = report_text([{"cell0": 1e-12, "cell1": 2e-12}, {"cell0": 3e-12}])
    assert power.parse_report(text, ROUNDS) == {("cell0", 0): 1e-12, ("cell1", 0): 2e-12, ("cell0", 1): 3e-12}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('"name": "cell1"', '"name": "cell9"'),  "no report line for cell1"),
    (lambda text: text.replace('"leakage": 2e-12', '"leakage": "2e-12"'), "no finite number"),
    (lambda text: text.replace('"leakage": 2e-12,', '"leakage": 2e-12'),  "cannot be read"),
    (lambda text: text.replace('"total"', '"totl"'),                      "does not hold exactly"),
    (lambda text: "Warning 1294: top.v line 3, port Q not found.\n" + text, "Warning 1294"),
    (lambda text: text.replace("round 1\n", "round 1\nError: no power\n"), "Error: no power"),
    (lambda text: "leakage 1e-12 cell0\n" + text,                        "line 1 cannot be read"),
    (lambda text: text.replace("end 2\n", ""),                           "stops before its end"),
    (lambda text: text + "leakage 1e-12 cell0\n",                        "after the end"),
])
def test_report_refuses(change, message):
    text = change(report_text([{"cell0": 1e-12, "cell1": 2e-12}, {"cell0": 3e-12}]))
    with pytest.raises(VerifyError, match=message):
        power.parse_report(text, ROUNDS)


def test_report_missing_state_stops():
    text = report_text([{"cell0": 1e-12, "cell1": 2e-12}])
    with pytest.raises(VerifyError, match="1 rounds reported, 2 run"):
        power.parse_report(text, ROUNDS)


# ----------------------------------------------------------------------------
# Whole check without the tool
# ----------------------------------------------------------------------------

def test_missing_sta_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VerifyError, match="no sta"):
        power.main(None, [CORNER], placed(tmp_path), 1)


def test_old_reports_cleared_before_the_run(tmp_path, monkeypatch):
    # the run stops on the missing tool before it reaches either corner
    monkeypatch.setenv("PATH", str(tmp_path))
    second = corners.corner("tt_100C_1v80")
    old = [power.report_path(tmp_path, corner) for corner in (CORNER, second)]
    old[0].parent.mkdir(parents=True)
    for path in old:
        path.write_text('{"status": "PASS"}\n')
    with pytest.raises(VerifyError, match="no sta"):
        power.main(None, [CORNER, second], placed(tmp_path), 1)
    assert not any(path.exists() for path in old)


def test_missing_liberty_stops(tmp_path, monkeypatch):
    faked(monkeypatch)
    with pytest.raises(VerifyError, match="no Liberty for tt_025C_1v80"):
        power.main(None, [CORNER], tmp_path, 1)


def test_unknown_cell_stops(tmp_path, monkeypatch):
    faked(monkeypatch)
    with pytest.raises(VerifyError, match="no cell case_none"):
        power.main(["case_none"], [CORNER], placed(tmp_path), 1)


def test_miss_fails_with_line(tmp_path, monkeypatch, capsys):
    faked(monkeypatch, factor=1 + PAST)
    assert power.main(None, [CORNER], placed(tmp_path), 1) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("verify power: ") and lines[-1].endswith("FAIL")
    miss = next(line for line in lines if line.startswith("miss "))
    assert miss.startswith("miss tt_025C_1v80 case_mixed state !A&!B: OpenSTA 1.1111e-11 W, Liberty 1.1100e-11 W")
    assert "+0.101%" in miss
    report = json.loads((tmp_path / "report" / "verify_power_tt_025C_1v80.json").read_text())
    assert report["status"] == "FAIL"
    assert [entry["when"] for entry in report["failures"]] == ["!A&!B"]


def test_report_without_state_stops(tmp_path, monkeypatch):
    faked(monkeypatch, drop_round=3)
    with pytest.raises(VerifyError, match="3 rounds reported, 4 run"):
        power.main(None, [CORNER], placed(tmp_path), 1)


# ----------------------------------------------------------------------------
# OpenSTA itself
# ----------------------------------------------------------------------------

def test_opensta_counts_primary_power_only(tmp_path, capsys):
    """OpenSTA sums the primary_power groups of a state and drops nwell and
    backup_power; a cell without a primary_power group gets its flat
    cell_leakage_power in every state."""
    assert power.main(None, [CORNER], placed(tmp_path), 1) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith("PASS")
    report = json.loads((tmp_path / "report" / "verify_power_tt_025C_1v80.json").read_text())

    mixed = report["cells"]["case_mixed"]
    assert mixed["basis"] == "primary_power"
    for index, record in enumerate(mixed["states"]):
        assert record["opensta"] == pytest.approx(MIXED_VPWR[index] * NANOWATT, rel=1e-6, abs=0)
        total = MIXED_VPWR[index] + MIXED_VPB[index] + MIXED_KAPWR[index]
        assert record["total"] == pytest.approx(total * NANOWATT, rel=1e-6, abs=0)
        assert record["dropped"] == pytest.approx({"KAPWR": MIXED_KAPWR[index] * NANOWATT,
                                                   "VPB":   MIXED_VPB[index] * NANOWATT}, rel=1e-6, abs=0)
    assert MIXED_FLAT * NANOWATT not in [record["opensta"] for record in mixed["states"]]

    flat = report["cells"]["case_kapwr"]
    assert flat["basis"] == "cell_leakage_power"
    for index, record in enumerate(flat["states"]):
        assert record["opensta"] == pytest.approx(KAPWR_FLAT * NANOWATT, rel=1e-6, abs=0)
        assert record["total"] == pytest.approx((KAPWR_KAPWR[index] + KAPWR_VPB[index]) * NANOWATT, rel=1e-6, abs=0)
    assert flat["offset"]["watts_state"] == "A"
    assert flat["offset"]["watts"] == pytest.approx((KAPWR_FLAT - 0.0433 - 0.0547) * NANOWATT, rel=1e-6, abs=0)

    assert sorted(miss["key"] for miss in report["misses"]) == [
        "power:dropped:case_kapwr/tt_025C_1v80", "power:dropped:case_mixed/tt_025C_1v80"]


def test_opensta_warning_stops(tmp_path):
    text = LIBRARY.read_text().replace('function : "!A";', 'function : "!A";\n      timing () { related_pin : "Q"; }')
    with pytest.raises(VerifyError, match="Warning"):
        power.main(None, [CORNER], placed(tmp_path, text), 1)


def test_opensta_takes_each_latch_state_from_case_on_q(tmp_path):
    """With the stored value set on the instance's Q pin, OpenSTA takes the
    VPWR group of each of the six latch states alone."""
    assert power.main(None, [CORNER], placed(tmp_path, LATCH.read_text()), 1) == 0
    report = json.loads((tmp_path / "report" / "verify_power_tt_025C_1v80.json").read_text())
    latch = report["cells"]["case_latch"]
    assert latch["basis"] == "primary_power"
    assert {record["when"]: record["opensta"] / NANOWATT for record in latch["states"]} == pytest.approx(
        LATCH_VPWR, rel=1e-6, abs=0)
    assert latch["dropped"]["VPB"]["watts"] == pytest.approx(0.0233 * NANOWATT, rel=1e-6, abs=0)
    assert [miss["key"] for miss in report["misses"]] == ["power:dropped:case_latch/tt_025C_1v80"]


def test_opensta_without_case_on_q_misses_held_states(tmp_path, monkeypatch, capsys):
    """A case on the output port leaves Q unknown to OpenSTA. It then gives every
    held state the mean of all six groups at its default duty of 0.5 a pin, and
    the check fails on each held state."""
    monkeypatch.setattr(power, "case_pin", power.port)
    assert power.main(None, [CORNER], placed(tmp_path, LATCH.read_text()), 1) == 1
    report = json.loads((tmp_path / "report" / "verify_power_tt_025C_1v80.json").read_text())
    held = [when for when in LATCH_VPWR if "&Q" in when or "&!Q" in when]
    assert sorted(failure["when"] for failure in report["failures"]) == sorted(held)
    mean = (sum(LATCH_VPWR[when] for when in held) / 8 + (LATCH_VPWR["!D&SLEEP_B"] + LATCH_VPWR["D&SLEEP_B"]) / 4)
    for failure in report["failures"]:
        assert failure["opensta"] == pytest.approx(mean * NANOWATT, rel=1e-6, abs=0)
    assert "miss tt_025C_1v80 case_latch state D&!SLEEP_B&Q: OpenSTA 1.0800e-11 W" in capsys.readouterr().out
