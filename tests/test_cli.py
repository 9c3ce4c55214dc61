# ----------------------------------------------------------------------------
# test_cli.py : command line, pending list and miss listing
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from arc_ledger import flow, kit, pending, timing
from arc_ledger.__main__ import main
from arc_ledger.verify import paths


ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Bad input on the command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words, message", [
    (["--corner", "nocorner"],              "unknown corner nocorner"),
    (["--cell", "nokit__inv_1"],            "belongs to no kit library"),
    (["--cell", "sky130_fd_sc_hd__nocell_1"], "no .subckt sky130_fd_sc_hd__nocell_1"),
])
def test_bad_input_fails_with_message(words, message, tmp_path, capsys):
    assert main(["lib", "--build", str(tmp_path), *words]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("error", [flow.FlowError("cell x: analysis: no .subckt"), timing.TimingError("no crossing")])
def test_verify_names_flow_and_timing_errors(error, tmp_path, monkeypatch, capsys):
    def stopped(*arguments):
        raise error
    monkeypatch.setattr(paths, "main", stopped)
    assert main(["verify", "paths", "--build", str(tmp_path), "--corner", "tt_025C_1v80"]) == 2
    assert capsys.readouterr().err == f"error: verify paths: {error}\n"


@pytest.mark.parametrize("check", ["power", "paths", "mapping"])
def test_only_verify_leakage_takes_leakage_only(check, tmp_path, capsys):
    assert main(["verify", check, "--leakage-only", "--build", str(tmp_path), "--corner", "tt_025C_1v80"]) == 2
    assert f"verify {check} checks the timed library; only verify leakage takes --leakage-only" in capsys.readouterr().err


def test_verify_leakage_only_needs_its_own_library(tmp_path, capsys):
    timed = flow.library_path(tmp_path, "tt_025C_1v80")
    timed.parent.mkdir(parents=True)
    timed.write_text("/* timed */\n")
    assert main(["verify", "leakage", "--leakage-only", "--build", str(tmp_path), "--corner", "tt_025C_1v80"]) == 2
    error = capsys.readouterr().err
    assert "sky130_fd_sc_hd_lpflow__tt_025C_1v80_untimed.lib: no Liberty for tt_025C_1v80" in error
    assert "run lib --leakage-only at that corner first" in error


def test_nokit_library():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.library_folder("nokit")


def test_module_runs_from_root():
    result = subprocess.run([sys.executable, "-m", "arc_ledger", "--help"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "lib" in result.stdout


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def summary(tmp_path, keys):
    misses = [{"key": key, "reason": "measured miss"} for key in keys]
    return write(tmp_path / "summary.json", json.dumps({"misses": misses}))


def test_committed_list_reads():
    rows = pending.rows(ROOT / "signoff" / "pending")
    assert "plan:predict" in rows
    assert all(len(reason.split()) >= 3 for reason in rows.values())


def test_listed_miss_passes(tmp_path):
    listing = write(tmp_path / "pending", "arc:tt_025C_1v80:*  left out with its measured error\n")
    assert pending.unlisted(summary(tmp_path, ["arc:tt_025C_1v80:cell:A-X@!SLEEP"]), listing) == []


def test_unlisted_miss_is_reported(tmp_path):
    listing = write(tmp_path / "pending", "arc:tt_100C_1v80:*  left out with its measured error\n")
    missing = pending.unlisted(summary(tmp_path, ["arc:tt_025C_1v80:cell:A-X@!SLEEP"]), listing)
    assert [miss["key"] for miss in missing] == ["arc:tt_025C_1v80:cell:A-X@!SLEEP"]


def test_unlisted_command_fails(tmp_path):
    listing = write(tmp_path / "pending", "plan:other  a row with reason\n")
    assert main(["listed", "--summary", str(summary(tmp_path, ["arc:x"])), "--pending", str(listing)]) == 1
    assert main(["listed", "--summary", str(summary(tmp_path, [])), "--pending", str(listing)]) == 0


@pytest.mark.parametrize("text, message", [
    ("plan:row\n",                         "needs a reason"),
    ("plan:row  two words\n",              "needs a reason"),
    ("plan:row  one two three\nplan:row  one two three\n", "listed twice"),
])
def test_bad_rows_fail(tmp_path, text, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.rows(write(tmp_path / "pending", text))


def test_missing_files_fail(tmp_path):
    listing = write(tmp_path / "pending", "plan:row  one two three\n")
    with pytest.raises(pending.PendingError, match="no list"):
        pending.rows(tmp_path / "absent")
    with pytest.raises(pending.PendingError, match="no characterisation summary"):
        pending.unlisted(tmp_path / "absent.json", listing)
    with pytest.raises(pending.PendingError, match="unreadable summary"):
        pending.unlisted(write(tmp_path / "bad.json", "{not json"), listing)
