# ----------------------------------------------------------------------------
# test_pending.py : accuracy rows in the list of open items
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from arc_ledger import corners, pending
from arc_ledger.__main__ import main
from arc_ledger.pending import ARCS, LEAKAGE, MEDIAN, PATHS, TABLES


ROOT    = Path(__file__).resolve().parents[1]
REASON  = "held open with a reason"
EVERY   = list(corners.CORNERS)


def run_listed(tmp_path, keys, misses=()):
    listing = tmp_path / "pending"
    listing.write_text("".join(f"{key}  {REASON}\n" for key in keys))
    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({"misses": [{"key": key, "reason": "measured miss"} for key in misses]}))
    return main(["listed", "--summary", str(summary), "--pending", str(listing)])


# ----------------------------------------------------------------------------
# Rows that fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, check", [
    ("plan:verify:leakage",                                              LEAKAGE),
    ("verify:leakage:sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80", LEAKAGE),
    ("plan:verify:paths",                                                PATHS),
    ("verify:paths:*",                                                   PATHS),
    ("paths:iso_ctrl:tt_025C_1v80",                                      PATHS),
    ("arc_ledger:reference",                                             MEDIAN),
    ("arc_ledger:reference:tt_025C_1v80",                                MEDIAN),
    ("arc_ledger:goals:kit_median_error_tt_025C_1v80_plain_pct",         MEDIAN),
    ("arc_ledger:arcs",                                                  ARCS),
    ("arc_ledger:arcs:tt_025C_1v80",                                     ARCS),
    ("*",                                                                LEAKAGE),
    ("arc_ledger:*",                                                     MEDIAN),
    ("arc_ledger:goals:*",                                               MEDIAN),
    ("arc_ledger:goals:kit*",                                            MEDIAN),
    ("arc_ledger:arcs*",                                                 ARCS),
    ("arc_ledger:a*",                                                    ARCS),
    ("plan:verify:*",                                                    LEAKAGE),
    ("plan:verify:p*",                                                   PATHS),
    ("verify:*",                                                         LEAKAGE),
    ("plan:verify:constraints",                                          TABLES),
    ("verify:constraints:tt_025C_1v80",                                  TABLES),
    ("verify:c*",                                                        TABLES),
])
def test_accuracy_row_fails(tmp_path, capsys, key, check):
    assert pending.accuracy_rows([key]) == [(key, check)]
    assert run_listed(tmp_path, [key]) == 1
    error = capsys.readouterr().err
    assert f"accuracy check on the list: {key} ({check}): an accuracy check fails CI" in error
    assert f"never stands in {tmp_path / 'pending'}" in error


# ----------------------------------------------------------------------------
# Rows that may stand
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", [
    "arc_ledger:liberty:sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v28/present",
    "arc_ledger:liberty:ss_n40C_1v28/present",
    "arc:tt_025C_1v80:sky130_fd_sc_hd__lpflow_inputiso1p_1:A-X@SLEEP",
    "power:dropped:sky130_fd_sc_hd__lpflow_inputiso1p_1/*",
    "plan:predict",
    "plan:corner:ss_n40C_1v28",
    "plan:verify:function",
    "plan:verify:mapping:latch",
    "constraint:tt_025C_1v80:sky130_fd_sc_hd__lpflow_inputisolatch_1:setup_falling:D:rise_constraint",
    "constraint:*:sky130_fd_sc_hd__lpflow_inputisolatch_1:hold_falling:D:rise_constraint",
])
def test_allowed_row_passes(tmp_path, capsys, key):
    assert pending.accuracy_rows([key]) == []
    assert run_listed(tmp_path, [key]) == 0
    assert capsys.readouterr().err == ""


def test_study_figure_may_stand(tmp_path):
    keys = ["plan:study:rank", "study:rank:sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80",
            "study:shipped:tt_025C_1v80"]
    assert pending.accuracy_rows(keys) == []
    assert run_listed(tmp_path, keys) == 0


@pytest.mark.parametrize("corner", EVERY)
@pytest.mark.parametrize("form, check", [
    ("arc_ledger:reference:{corner}*",                   MEDIAN),
    ("arc_ledger:goals:*{corner}*",                      MEDIAN),
    ("arc_ledger:*:*/{corner}/*",                        ARCS),
    ("arc_ledger:*:sky130_fd_sc_hd__lpflow_clkbufkapwr_8/{corner}*", ARCS),
    ("*:{corner}",                                       LEAKAGE),
    ("p*:{corner}",                                      PATHS),
])
def test_wildcard_row_fails_at_every_corner(tmp_path, corner, form, check):
    key = form.format(corner=corner)
    assert pending.accuracy_rows([key]) == [(key, check)]
    assert run_listed(tmp_path, [key]) == 1


def test_items_at_each_corner_and_cell():
    items = pending.accuracy_items([corners.corner("tt_025C_1v80"), corners.corner("ff_100C_1v95")], ["cell_a", "cell_b"])
    keys = [key for _, key in items]
    assert "arc_ledger:goals:kit_median_error_ff_100C_1v95_plain_pct" in keys
    assert "arc_ledger:arcs:cell_b/tt_025C_1v80/leakage/mean" in keys
    assert "verify:leakage:cell_a/ff_100C_1v95" in keys
    assert "verify:constraints:cell_b/ff_100C_1v95" in keys
    assert len(keys) == len(set(keys)) == 1 + 2 + 4 + 1 + 2 + 2 + 1 + 2 + 4 + 1 + 2 + 2 + 1 + 4


@pytest.mark.parametrize("form, corner, check", [
    ("arc_ledger:goals:*{corner}*", "ss_n40C_1v60", MEDIAN),
    ("arc_ledger:*:*/{corner}/*",   "ss_100C_1v60", ARCS),
    ("verify:*:{corner}",           "ss_100C_1v60", LEAKAGE),
])
def test_wildcard_at_a_corner_not_written_fails(tmp_path, form, corner, check):
    assert not corners.corner(corner).written
    key = form.format(corner=corner)
    assert pending.accuracy_rows([key]) == [(key, check)]
    assert run_listed(tmp_path, [key]) == 1


@pytest.mark.parametrize("key", [
    "arc_ledger:goals:*ss_n40C_1v61*",
    "arc_ledger:*:*/ss_100C_1v61/*",
    "verify:*:ss_100C_1v61",
])
def test_wildcard_at_a_name_outside_the_table_may_stand(tmp_path, key):
    assert pending.accuracy_rows([key]) == []
    assert run_listed(tmp_path, [key]) == 0


@pytest.mark.parametrize("key", [
    "plan:verify:leakagex",
    "arcs:foo",
    "x:y:reference",
    "plan:verify:f*",
    "arc_ledger:liberty:*",
    "power:dropped:*",
])
def test_lookalike_row_not_caught(tmp_path, key):
    assert pending.accuracy_rows([key]) == []
    assert run_listed(tmp_path, [key]) == 0


# ----------------------------------------------------------------------------
# Reporting
# ----------------------------------------------------------------------------

def test_accuracy_row_and_unlisted_miss_both_reported(tmp_path, capsys):
    assert run_listed(tmp_path, ["arc_ledger:arcs"], misses=["arc:tt_025C_1v80:cell:A-X@SLEEP"]) == 1
    output = capsys.readouterr()
    assert "accuracy check on the list: arc_ledger:arcs" in output.err
    assert "unlisted miss arc:tt_025C_1v80:cell:A-X@SLEEP" in output.err
    assert "1 measured misses without a row, 1 accuracy rows" in output.out


def test_bad_list_gives_error(tmp_path, capsys):
    listing = tmp_path / "pending"
    listing.write_text("arc_ledger:arcs\n")
    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({"misses": []}))
    assert main(["listed", "--summary", str(summary), "--pending", str(listing)]) == 2
    assert "needs a reason" in capsys.readouterr().err


def test_committed_list_holds_no_accuracy_row():
    assert pending.accuracy_rows(pending.rows(ROOT / "signoff" / "pending")) == []


@pytest.mark.parametrize("text, message", [
    ("{not json",                                   "unreadable summary"),
    ('{"misses": [{"key": "arc:x"}]}',              "unreadable summary"),
    ('{"misses": [{"key": "arc:x", "reason": 3}]}', "a miss key or reason is no text"),
])
def test_garbled_summary_gives_error(tmp_path, capsys, text, message):
    listing = tmp_path / "pending"
    listing.write_text(f"plan:predict  {REASON}\n")
    summary = tmp_path / "summary.json"
    summary.write_text(text)
    assert main(["listed", "--summary", str(summary), "--pending", str(listing)]) == 2
    assert message in capsys.readouterr().err
