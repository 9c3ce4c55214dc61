# ----------------------------------------------------------------------------
# test_verify_mapping.py : ABC mapping and its proof on small libraries
# ----------------------------------------------------------------------------

import collections
import json
import re
from pathlib import Path

import pytest

from arc_ledger import corners
from arc_ledger.verify import VerifyError, library_path, mapping

CASES  = Path(__file__).parent / "cases" / "verify_mapping"
GATES  = (CASES / "gates.lib").read_text()
MODELS = CASES / "gates.v"
CORNER = corners.corner("tt_025C_1v80")
CELLS  = {"case_inv", "case_buf", "case_and2", "case_or2"}
GRID   = '    index_1 ("0.01, 0.5");\n    index_2 ("0.001, 0.1");\n'
PROOF  = "SAT proof finished - no model found: SUCCESS!\n"


def placed(tmp_path, text=GATES):
    """A build folder holding the text as the written tt_025C_1v80 Liberty."""
    path = library_path(tmp_path, CORNER.name)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def without_cell(name):
    return "  cell (".join(part for part in GATES.split("  cell (") if not part.startswith(f'"{name}"'))


def stat_text(by_type, total=None, module="\\iso_ctrl"):
    total = sum(by_type.values()) if total is None else total
    return json.dumps({"modules": {module: {"num_cells": total, "num_cells_by_type": by_type}}})


def instances(build):
    """Cell count by type in the mapped netlist of the run."""
    text = (mapping.run_folder(build, CORNER) / "mapped.v").read_text()
    return collections.Counter(re.findall(r"^  (\w+) \w+ \($", text, re.MULTILINE))


def report(build):
    return json.loads(mapping.report_path(build, CORNER).read_text())


@pytest.fixture
def case_models(monkeypatch):
    monkeypatch.setattr(mapping, "model_files", lambda names: [MODELS])


# ----------------------------------------------------------------------------
# Yosys runs
# ----------------------------------------------------------------------------

def test_gates_map_and_prove(tmp_path, case_models, capsys):
    build = placed(tmp_path)
    assert mapping.main(None, [CORNER], build, 1) == 0
    result = report(build)
    assert result["status"] == "PASS" and result["proof"] == "proved"
    assert result["cells"] == {name: instances(build)[name] for name in sorted(CELLS)}
    assert all(count > 0 for count in result["cells"].values())
    assert re.search(r"tt_025C_1v80\s+case_inv\s+\d+\s+proved", capsys.readouterr().out)


def test_long_path_without_terminal_type(tmp_path, case_models, monkeypatch):
    # ABC's commands name the temporary folder; past 80 columns on a terminal type
    # without margins they once made Yosys and ABC wait on each other
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.delenv("COLUMNS", raising=False)
    build = placed(tmp_path / ("deep" * 30))
    assert len(str(mapping.run_folder(build, CORNER))) > 120
    assert mapping.main(None, [CORNER], build, 1) == 0
    assert report(build)["proof"] == "proved"


def test_wrong_function_fails_proof(tmp_path, case_models, capsys):
    build = placed(tmp_path, GATES.replace('"(A&B)"', '"(A|B)"'))
    assert mapping.main(None, [CORNER], build, 1) == 1
    assert report(build)["proof"] == "disproved"
    assert "the mapped netlist differs from the design" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    GATES.replace(GRID, "").replace("{ values (", '{ index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); values ('),
    without_cell("case_inv"),
], ids=["templates without index", "no inverter"])
def test_abc_failure_stops(tmp_path, case_models, text):
    build = placed(tmp_path, text)
    with pytest.raises(VerifyError, match="yosys exited with 1: ERROR: ABC"):
        mapping.main(None, [CORNER], build, 1)
    assert not mapping.report_path(build, CORNER).exists()


# ----------------------------------------------------------------------------
# Failures found in the output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("by_type, log, failure", [
    ({"case_inv": 2, "$_AND_": 1}, PROOF, "unmapped cell $_AND_ (1)"),
    ({"case_inv": 2}, "ABC: Warning: The network is combinational.\n" + PROOF,
     "warning: ABC: Warning: The network is combinational."),
])
def test_output_failures(tmp_path, case_models, monkeypatch, by_type, log, failure):
    def fake(tool, folder):
        (folder / "stat.json").write_text(stat_text(by_type))
        return 0, log
    monkeypatch.setattr(mapping, "run_yosys", fake)
    build = placed(tmp_path)
    assert mapping.main(None, [CORNER], build, 1) == 1
    assert report(build)["failures"] == [failure]


def test_stat_counts():
    counts, unmapped = mapping.cell_counts(stat_text({"case_inv": 3, "$_OR_": 1}), CELLS, "stat")
    assert counts == {"case_and2": 0, "case_buf": 0, "case_inv": 3, "case_or2": 0}
    assert unmapped == {"$_OR_": 1}


@pytest.mark.parametrize("text, message", [
    ('{"modules": {"\\\\iso_ctrl": ', "cannot be read"),
    (stat_text({"case_inv": 3}, module="\\other"), "exactly the module"),
    (stat_text({"case_inv": 3}, total=4), "add up to 3"),
    (stat_text({"case_inv": "3"}, total=3), "no positive whole number"),
])
def test_stat_refused(text, message):
    with pytest.raises(VerifyError, match=message):
        mapping.cell_counts(text, CELLS, "stat")


@pytest.mark.parametrize("log, returncode, result", [
    (PROOF, 0, "proved"),
    ("SAT proof finished - model found: FAIL!\nERROR: Called with -verify and proof did fail!\n", 1, "disproved"),
])
def test_proof_result(log, returncode, result):
    assert mapping.proof_result(log, returncode, "yosys") == result


@pytest.mark.parametrize("log, returncode, message", [
    ("End of script.\n", 0, "no result"),
    ("ERROR: ABC failed with status B\n", 1, "exited with 1"),
    (PROOF, 139, "exited with 139"),
])
def test_proof_undecided_stops(log, returncode, message):
    with pytest.raises(VerifyError, match=message):
        mapping.proof_result(log, returncode, "yosys")


def test_path_naming_warnings_is_no_warning():
    log = "Executing Liberty frontend: /tmp/warnings/gates.lib\nWarning: Replacing memory.\n"
    assert mapping.warning_lines(log) == ["Warning: Replacing memory."]


# ----------------------------------------------------------------------------
# Inputs that stop the check
# ----------------------------------------------------------------------------

def test_missing_yosys_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VerifyError, match="no yosys"):
        mapping.main(None, [CORNER], placed(tmp_path), 1)


def test_missing_liberty_stops(tmp_path):
    with pytest.raises(VerifyError, match="no Liberty"):
        mapping.main(None, [CORNER], tmp_path, 1)


def test_unknown_cell_stops(tmp_path, case_models):
    with pytest.raises(VerifyError, match="no cell case_none"):
        mapping.main(["case_none"], [CORNER], placed(tmp_path), 1)
