# ----------------------------------------------------------------------------
# test_cli.py : command line, pending list and miss listing
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from arc_ledger import flow, kit, pending, timing
from arc_ledger.__main__ import bad_option, corner_names, main, parser
from arc_ledger.verify import paths


ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Bad input on the command line
# ----------------------------------------------------------------------------

KIT_CELL   = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
HDLL_CELL  = "sky130_fd_sc_hdll__inputiso1p_1"
NETLIST    = "sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.mark.parametrize("words, message", [
    (["lib", "--corner", "nocorner"],                   "error: --corner nocorner: unknown corner nocorner; the kit "),
    (["lib", "--corner", "tt_025C_1v80", "--corner", "tt_025C_1v81"], "error: --corner tt_025C_1v81: unknown corner"),
    (["lib", "--sample", "--corner", "tt_025C_1v80"],   "error: --sample and --corner exclude each other"),
    (["lib", "--cell", "nokit__inv_1"],                 "error: --cell nokit__inv_1: cell 'nokit__inv_1' belongs to no kit"),
    (["lib", "--cell", "sky130_fd_sc_hd__nocell_1"],    f"error: --cell sky130_fd_sc_hd__nocell_1: no .subckt "
                                                        f"sky130_fd_sc_hd__nocell_1 in {kit.pdk_root()}"),
    (["lib", "--cell", KIT_CELL + "x"],                 f"no .subckt {KIT_CELL}x in"),
    (["lib", "--cell", KIT_CELL, "--cell", HDLL_CELL],  "error: --cell: one run serves one kit library, got "
                                                        "sky130_fd_sc_hd, sky130_fd_sc_hdll"),
    (["leakage", "--cell", "sky130_fd_sc_hd__nocell_1"], "no .subckt sky130_fd_sc_hd__nocell_1"),
    (["leakage", "--cell", "nokit__inv_1"],             "belongs to no kit library"),
])
def test_bad_option_exits_2(words, message, tmp_path, capsys):
    assert main([*words, "--build", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("words", [
    ["lib"],
    ["lib", "--sample"],
    ["lib", "--corner", "ss_100C_1v60", "--corner", "tt_025C_1v80"],
    ["lib", "--cell", KIT_CELL],
    ["leakage", "--cell", KIT_CELL],
])
def test_good_options_pass_the_option_check(words):
    arguments = parser().parse_args(words)
    assert bad_option(arguments, arguments.cells or list(flow.DEFAULT_CELLS)) is None


@pytest.mark.parametrize("check", ["leakage", "power", "function", "paths", "mapping"])
def test_verify_unknown_corner_exits_2(check, tmp_path, capsys):
    assert main(["verify", check, "--corner", "nocorner", "--build", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith(f"error: verify {check}: unknown corner nocorner; the kit ships ")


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


def test_verify_after_one_corner_needs_that_corner_named(tmp_path, capsys):
    build = tmp_path / "build"
    target = flow.library_path(build, "tt_025C_1v80")
    target.parent.mkdir(parents=True)
    target.write_text((ROOT / "lib" / target.name).read_text())
    assert main(["verify", "function", "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert "no Liberty for tt_100C_1v80; run lib at that corner first, or name the corners to check with --corner" in error
    assert main(["verify", "function", "--build", str(build), "--corner", "tt_025C_1v80"]) == 0


def test_nokit_library():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.library_folder("nokit")


def test_kit_root_without_sky130a_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    (tmp_path / "nokit").mkdir()
    message = f"kit folder {tmp_path / 'nokit' / 'sky130A'} not found; PDK_ROOT must name the folder that holds sky130A"
    with pytest.raises(kit.KitError) as raised:
        kit.netlist_path("sky130_fd_sc_hd")
    assert str(raised.value) == message
    assert main(["lib", "--cell", KIT_CELL, "--build", str(tmp_path / "build")]) == 1
    assert capsys.readouterr().err == f"error: {message}\n"
    assert main(["verify", "mapping", "--corner", "tt_025C_1v80", "--build", str(ROOT / "lib")]) == 2


def test_sky130a_as_a_file_is_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A").write_text("")
    with pytest.raises(kit.KitError, match=f"kit folder {tmp_path / 'sky130A'} not found"):
        kit.pdk_root()
    (tmp_path / "sky130A").unlink()
    (tmp_path / "sky130A").mkdir()
    assert kit.pdk_root() == tmp_path


def test_missing_cell_library_folder_is_named(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.ref").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    inside = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    with pytest.raises(kit.KitError) as raised:
        kit.netlist_path("sky130_fd_sc_hd")
    assert str(raised.value) == (f"kit folder of sky130_fd_sc_hd not found: neither {inside} nor "
                                 f"{tmp_path / 'sky130_fd_sc_hd'}")
    (inside / "spice").mkdir(parents=True)
    with pytest.raises(kit.KitError, match=f"spice netlist of sky130_fd_sc_hd not found: {inside / 'spice'}"):
        kit.netlist_path("sky130_fd_sc_hd")


def test_module_runs_from_root():
    result = subprocess.run([sys.executable, "-m", "arc_ledger", "--help"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "lib" in result.stdout


# ----------------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------------

def make_commands(target, *settings):
    """The tool's command lines that make would run for a target, as word lists."""
    result = subprocess.run(["make", "-n", "-C", str(ROOT), target, *settings], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line.split() for line in result.stdout.splitlines() if " -m arc_ledger " in line]


def corner_words(words):
    return [words[index + 1] for index, word in enumerate(words) if word == "--corner"]


@pytest.mark.parametrize("setting, chosen", [
    ([],                                          []),
    (["CORNER=tt_100C_1v80"],                     ["tt_100C_1v80"]),
    (["CORNER=tt_100C_1v80 ss_n40C_1v44"],        ["tt_100C_1v80", "ss_n40C_1v44"]),
])
def test_make_verify_takes_corner(setting, chosen):
    commands = make_commands("verify", *setting, "JOBS=2")
    assert [words[4] for words in commands] == ["leakage", "power", "function", "paths", "constraints", "mapping"]
    assert all(words[3] == "verify" and corner_words(words) == chosen for words in commands)
    assert all(words[-2:] == ["--jobs", "2"] for words in commands)


@pytest.mark.parametrize("setting, chosen", [
    ([],                                          []),
    (["CORNER=ss_n40C_1v44"],                     ["ss_n40C_1v44"]),
    (["CORNER=tt_100C_1v80 ss_n40C_1v44"],        ["tt_100C_1v80", "ss_n40C_1v44"]),
])
def test_make_lib_takes_corner(setting, chosen):
    [words] = make_commands("lib", *setting)
    assert words[3] == "lib" and corner_words(words) == chosen


def test_lib_without_corner_writes_the_default_corner():
    arguments = parser().parse_args(["lib"])
    assert corner_names(arguments) == ["tt_025C_1v80"]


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
    assert "plan:release" in rows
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


def listed_run(tmp_path, listing_bytes, summary_bytes):
    listing = tmp_path / "pending"
    listing.write_bytes(listing_bytes)
    summary_path = tmp_path / "summary.json"
    summary_path.write_bytes(summary_bytes)
    return main(["listed", "--summary", str(summary_path), "--pending", str(listing)])


BINARY = bytes(range(256))


@pytest.mark.parametrize("listing, summary_bytes, message", [
    (BINARY,                              b'{"misses": []}', "pending: unreadable list of open items ('utf-8' codec"),
    (b"plan:row  one two three\n",        BINARY,           "summary.json: unreadable summary ('utf-8' codec"),
    (b"plan:row  one two three\n\xff\n", b'{"misses": []}', "pending: unreadable list of open items"),
])
def test_listed_on_a_binary_file_exits_2(tmp_path, capsys, listing, summary_bytes, message):
    assert listed_run(tmp_path, listing, summary_bytes) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ") and message in error and "Traceback" not in error


def test_listed_on_text_files_runs(tmp_path, capsys):
    assert listed_run(tmp_path, "plan:row  one two three \u00b5\n".encode(), b'{"misses": []}') == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("which", ["pending", "summary"])
def test_listed_on_a_missing_file_exits_2(tmp_path, capsys, which):
    listing = write(tmp_path / "pending", "plan:row  one two three\n")
    summary_path = summary(tmp_path, [])
    (listing if which == "pending" else summary_path).unlink()
    assert main(["listed", "--summary", str(summary_path), "--pending", str(listing)]) == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_missing_files_fail(tmp_path):
    listing = write(tmp_path / "pending", "plan:row  one two three\n")
    with pytest.raises(pending.PendingError, match="no list"):
        pending.rows(tmp_path / "absent")
    with pytest.raises(pending.PendingError, match="no characterisation summary"):
        pending.unlisted(tmp_path / "absent.json", listing)
    with pytest.raises(pending.PendingError, match="unreadable summary"):
        pending.unlisted(write(tmp_path / "bad.json", "{not json"), listing)
