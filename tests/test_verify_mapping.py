# ----------------------------------------------------------------------------
# test_verify_mapping.py : ABC mapping and its proof on small libraries
# ----------------------------------------------------------------------------

import collections
import json
import re
import shutil
from pathlib import Path

import pytest

from arc_ledger import corners
from arc_ledger.flow import SCOPE_CELLS
from arc_ledger.verify import VerifyError, library_path, mapping, primitives, save_report
from test_verify_paths import without

ROOT     = Path(__file__).resolve().parents[1]
CASES    = Path(__file__).parent / "cases" / "verify_mapping"
GATES    = (CASES / "gates.lib").read_text()
MODELS   = CASES / "gates.v"
TABLES   = CASES / "primitives.v"
DESIGNS  = CASES / "designs"
SAMPLE   = (ROOT / "lib" / "sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib").read_text()
CORNER   = corners.corner("tt_025C_1v80")
SECOND   = corners.corner("tt_100C_1v80")
CELLS    = {"case_inv", "case_buf", "case_and2", "case_or2"}
GRID     = '    index_1 ("0.01, 0.5");\n    index_2 ("0.001, 0.1");\n'
PROOF    = "Induction step proven: SUCCESS!\n"
FAILED   = ("ERROR: Called with -verify and proof did fail!\n"
            "SAT temporal induction proof finished - model found for base case: FAIL!\n")
ISO1P    = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER   = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
DESIGN_NAMES = ["bus_high", "bus_hold", "bus_low", "handshake"]


def placed(tmp_path, text=GATES):
    """A build folder holding the text as the written tt_025C_1v80 Liberty."""
    path = library_path(tmp_path, CORNER.name)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def without_cell(name):
    return "  cell (".join(part for part in GATES.split("  cell (") if not part.startswith(f'"{name}"'))


def with_cell(text, path):
    """Library text with the cell group of a case file added before its closing brace."""
    cell = path.read_text()
    cell = cell[cell.index("  cell ("):]
    return text[:text.rstrip().rindex("}")] + cell + "}\n"


# The committed sample may predate the latch, so the tests add a case latch cell where it lacks one.
SAMPLE_LATCH = SAMPLE if f'cell ("{LATCH}")' in SAMPLE else with_cell(SAMPLE, CASES / "inputisolatch.lib")
GATES_LATCH  = with_cell(GATES, CASES / "latch_cell.lib")


def stat_text(by_type, total=None, module="\\case_ctrl"):
    total = sum(by_type.values()) if total is None else total
    return json.dumps({"modules": {module: {"num_cells": total, "num_cells_by_type": by_type}}})


def instances(build):
    """Cell count by type in the mapped netlist of the run."""
    text = (mapping.run_folder(build, CORNER, mapping.read_design(DESIGNS / "case_ctrl.v")) / "mapped.v").read_text()
    return collections.Counter(re.findall(r"^  (\w+) \w+ \($", text, re.MULTILINE))


def report(build):
    return json.loads(mapping.report_path(build, CORNER).read_text())


@pytest.fixture
def case_models(monkeypatch):
    monkeypatch.setattr(mapping, "model_files", lambda names: [MODELS])
    monkeypatch.setattr(mapping, "primitive_files", lambda names: [TABLES])
    monkeypatch.setattr(mapping, "DESIGNS", DESIGNS)


def design_folder(tmp_path, name, text=None):
    """A folder holding one design, the committed one of that name unless text is given."""
    folder = tmp_path / "designs"
    folder.mkdir()
    (folder / f"{name}.v").write_text(text or (mapping.DESIGNS / f"{name}.v").read_text())
    return folder


def design_report(build, name):
    return report(build)["designs"][name]


# ----------------------------------------------------------------------------
# Yosys runs
# ----------------------------------------------------------------------------

def test_gates_map_and_prove(tmp_path, case_models, capsys):
    build = placed(tmp_path)
    assert mapping.main(None, [CORNER], build, 1) == 0
    assert report(build)["status"] == "PASS" and report(build)["not_mapped"] == {}
    result = design_report(build, "case_ctrl")
    assert result["status"] == "PASS" and result["proof"] == "proved"
    assert result["cells"] == {name: instances(build)[name] for name in sorted(CELLS)}
    assert all(count > 0 for count in result["cells"].values())
    assert re.search(r"tt_025C_1v80\s+case_ctrl\s+case_inv\s+\d+\s+proved", capsys.readouterr().out)


def test_long_path_without_terminal_type(tmp_path, case_models, monkeypatch):
    # ABC's commands name the temporary folder; past 80 columns on a terminal type
    # without margins they once made Yosys and ABC wait on each other
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.delenv("COLUMNS", raising=False)
    build = placed(tmp_path / ("deep" * 30))
    assert len(str(build)) > 120
    assert mapping.main(None, [CORNER], build, 1) == 0
    assert design_report(build, "case_ctrl")["proof"] == "proved"


def test_wrong_function_fails_proof(tmp_path, case_models, capsys):
    build = placed(tmp_path, GATES.replace('"(A&B)"', '"(A|B)"'))
    assert mapping.main(None, [CORNER], build, 1) == 1
    assert design_report(build, "case_ctrl")["proof"] == "disproved"
    assert "the mapped netlist differs from the design" in capsys.readouterr().out


def test_latch_design_maps_and_proves(tmp_path, case_models, monkeypatch):
    monkeypatch.setattr(mapping, "DESIGNS", design_folder(tmp_path, "case_hold", (CASES / "case_hold.v").read_text()))
    build = placed(tmp_path / "build", GATES_LATCH)
    assert mapping.main(None, [CORNER], build, 1) == 0
    result = design_report(build, "case_hold")
    assert result["proof"] == "proved" and result["failures"] == []
    assert result["cells"]["case_latch"] == 4 and result["unmapped"] == {}
    assert "\\$_DLATCH_P_ latch (.E(enable), .D(data), .Q(Q));" in (Path(result["run"]) / "primitives.v").read_text()


def test_wrong_latch_enable_fails_proof(tmp_path, case_models, monkeypatch, capsys):
    # the Liberty claims an active-low enable, the model's table is active high
    monkeypatch.setattr(mapping, "DESIGNS", design_folder(tmp_path, "case_hold", (CASES / "case_hold.v").read_text()))
    build = placed(tmp_path / "build", GATES_LATCH.replace('enable : "G";', 'enable : "!G";'))
    assert mapping.main(None, [CORNER], build, 1) == 1
    assert design_report(build, "case_hold")["proof"] == "disproved"
    assert "case_hold: the mapped netlist differs from the design" in capsys.readouterr().out


def test_latch_cell_without_latch_group_stops(tmp_path, case_models, monkeypatch):
    monkeypatch.setattr(mapping, "DESIGNS", design_folder(tmp_path, "case_hold", (CASES / "case_hold.v").read_text()))
    text = re.sub(r'    latch \("IQ", "IQ_N"\) \{[^}]*\}\n', "", GATES_LATCH).replace('function : "IQ";', "")
    assert 'latch ("IQ"' not in text
    with pytest.raises(VerifyError, match="D latches are not supported"):
        mapping.main(None, [CORNER], placed(tmp_path / "build", text), 1)


@pytest.mark.parametrize("text", [
    GATES.replace(GRID, "").replace("{ values (", '{ index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); values ('),
    without_cell("case_inv"),
], ids=["templates without index", "no inverter"])
def test_abc_failure_stops(tmp_path, case_models, monkeypatch, text):
    # the design leaves the inverter off its needs, so ABC meets a library without one
    design = (DESIGNS / "case_ctrl.v").read_text().replace("needs: case_inv ", "needs: ")
    monkeypatch.setattr(mapping, "DESIGNS", design_folder(tmp_path, "case_ctrl", design))
    build = placed(tmp_path / "build", text)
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
    assert report(build)["failures"] == [f"case_ctrl: {failure}"]


def test_stat_counts():
    counts, unmapped = mapping.cell_counts(stat_text({"case_inv": 3, "$_OR_": 1}), "case_ctrl", CELLS, "stat")
    assert counts == {"case_and2": 0, "case_buf": 0, "case_inv": 3, "case_or2": 0}
    assert unmapped == {"$_OR_": 1}


@pytest.mark.parametrize("text, message", [
    ('{"modules": {"\\\\case_ctrl": ', "cannot be read"),
    (stat_text({"case_inv": 3}, module="\\other"), "exactly the module"),
    (stat_text({"case_inv": 3}, total=4), "add up to 3"),
    (stat_text({"case_inv": "3"}, total=3), "no positive whole number"),
])
def test_stat_refused(text, message):
    with pytest.raises(VerifyError, match=message):
        mapping.cell_counts(text, "case_ctrl", CELLS, "stat")


@pytest.mark.parametrize("log, returncode, result", [
    ("Induction step failed. Incrementing induction length.\n" + PROOF, 0, "proved"),
    (FAILED, 1, "disproved"),
])
def test_proof_result(log, returncode, result):
    assert mapping.proof_result(log, returncode, "yosys") == result


@pytest.mark.parametrize("log, returncode, message", [
    ("End of script.\n", 0, "no result"),
    ("ERROR: ABC failed with status B\n", 1, "exited with 1"),
    (PROOF, 139, "exited with 139"),
    ("ERROR: Called with -verify and proof did fail!\nReached maximum number of time steps -> proof failed.\n", 1,
     "reached 8 steps without a result"),
    (PROOF + PROOF, 0, "no result"),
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


@pytest.mark.parametrize("cells", [["case_inv"], ["case_none"]])
def test_cell_is_refused(tmp_path, case_models, cells):
    with pytest.raises(VerifyError, match="maps each design on the whole written library and takes no --cell"):
        mapping.main(cells, [CORNER], placed(tmp_path), 1)
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------------
# Designs and the cells they need
# ----------------------------------------------------------------------------

def test_committed_designs_read():
    chosen = mapping.designs(mapping.DESIGNS)
    assert [design.name for design in chosen] == DESIGN_NAMES
    assert all(design.needs[:2] == [INVERTER, BUFFER] for design in chosen)
    assert {name for design in chosen for name in design.needs} == set(SCOPE_CELLS) - {
        "sky130_fd_sc_hd__lpflow_isobufsrc_4"}
    assert [design.name for design in chosen if LATCH in design.needs] == ["bus_hold"]


@pytest.mark.parametrize("name", DESIGN_NAMES)
def test_design_maps_on_its_needs_alone(tmp_path, monkeypatch, name):
    monkeypatch.setattr(mapping, "DESIGNS", design_folder(tmp_path, name))
    needs = mapping.read_design(mapping.DESIGNS / f"{name}.v").needs
    text = SAMPLE_LATCH
    for cell in set(re.findall(r'cell \("(\w+)"\)', SAMPLE_LATCH)) - set(needs):
        text = without(text, cell)
    build = placed(tmp_path / "build", text)
    assert mapping.main(None, [CORNER], build, 1) == 0
    result = design_report(build, name)
    assert result["proof"] == "proved" and result["failures"] == []
    assert sorted(result["cells"]) == sorted(needs)


def test_left_out_cell_leaves_only_its_designs_unmapped(tmp_path, capsys):
    build = placed(tmp_path, without(SAMPLE_LATCH, ISO1P))
    (build / "report").mkdir()
    shutil.copy(CASES / "summary_tt_025C_1v80.json", build / "report")
    assert mapping.main(None, [CORNER], build, 3) == 0

    result = report(build)
    assert result["status"] == "PASS"
    assert sorted(result["designs"]) == ["bus_hold", "bus_low"]
    assert all(entry["proof"] == "proved" and entry["failures"] == [] for entry in result["designs"].values())
    reason = {"reason": f"{ISO1P} is not in the written library",
              "miss": {"key": f"arc_ledger:liberty:{ISO1P}/tt_025C_1v80/present",
                       "reason": "case miss: cell left out for the mapping tests"}}
    assert result["not_mapped"] == {"bus_high": [reason], "handshake": [reason]}
    out = capsys.readouterr().out
    assert f"handshake  not mapped: {ISO1P} is not in the written library (miss arc_ledger:liberty:" in out
    assert "2 of 4 designs mapped" in out.splitlines()[-1] and "PASS" in out.splitlines()[-1]


def test_left_out_latch_leaves_only_latch_design_unmapped(tmp_path, capsys):
    build = placed(tmp_path, without(SAMPLE_LATCH, LATCH))
    (build / "report").mkdir()
    shutil.copy(CASES / "summary_tt_025C_1v80.json", build / "report")
    assert mapping.main(None, [CORNER], build, 3) == 0

    result = report(build)
    assert sorted(result["designs"]) == ["bus_high", "bus_low", "handshake"]
    assert all(entry["proof"] == "proved" and entry["failures"] == [] for entry in result["designs"].values())
    assert result["not_mapped"] == {"bus_hold": [{
        "reason": f"{LATCH} is not in the written library",
        "miss": {"key": f"arc_ledger:liberty:{LATCH}/tt_025C_1v80/present",
                 "reason": "case miss: latch left out for the mapping tests"}}]}
    last = capsys.readouterr().out.splitlines()[-1]
    assert "3 of 4 designs mapped" in last and last.endswith("PASS")


def only(text, kept):
    """Library text holding the named cells alone."""
    for cell in set(re.findall(r'cell \("(\w+)"\)', text)) - set(kept):
        text = without(text, cell)
    return text


def summary(build, cells, corner=CORNER.name, owner=CORNER.name):
    """The owner corner's characterisation summary, with a present miss at the corner for each cell."""
    path = build / "report" / f"summary_{owner}.json"
    path.parent.mkdir(exist_ok=True)
    misses = [{"key": f"arc_ledger:liberty:{cell}/{corner}/present", "reason": "case miss of the mapping tests"}
              for cell in cells]
    path.write_text(json.dumps({"corner": owner, "misses": misses}))


@pytest.mark.parametrize("text", [without(SAMPLE_LATCH, INVERTER), without(SAMPLE_LATCH, BUFFER),
                                  only(SAMPLE_LATCH, [LATCH])], ids=["no inverter", "no buffer", "latch alone"])
def test_inverter_or_buffer_left_out_without_miss_fails(tmp_path, capsys, text):
    build = placed(tmp_path, text)
    assert mapping.main(None, [CORNER], build, 1) == 1
    result = report(build)
    assert result["status"] == "FAIL" and result["designs"] == {} and len(result["not_mapped"]) == 4
    assert all("miss" not in reason for reasons in result["not_mapped"].values() for reason in reasons)
    lacking = sum(len(reasons) for reasons in result["not_mapped"].values())
    assert lacking >= 4 and len(result["failures"]) == lacking + 1
    assert all("holds no miss arc_ledger:liberty:" in failure for failure in result["failures"][:-1])
    assert result["failures"][-1] == f"no design maps on {library_path(build, CORNER.name)}"
    last = capsys.readouterr().out.splitlines()[-1]
    assert "0 of 4 designs mapped" in last and last.endswith("FAIL")


@pytest.mark.parametrize("held", [None, [], [LATCH], [ISO1P.replace("1p", "0n")]],
                         ids=["no summary", "no miss", "miss of another cell", "miss of a cell handshake also needs"])
def test_left_out_cell_without_its_miss_fails(tmp_path, capsys, held):
    build = placed(tmp_path, without(SAMPLE_LATCH, ISO1P))
    if held is not None:
        summary(build, held)
    assert mapping.main(None, [CORNER], build, 2) == 1

    result = report(build)
    assert result["status"] == "FAIL" and sorted(result["designs"]) == ["bus_hold", "bus_low"]
    assert all(entry["proof"] == "proved" and entry["failures"] == [] for entry in result["designs"].values())
    assert result["failures"] == [
        f"{name}: {ISO1P} is not in the written library, and {build / 'report' / 'summary_tt_025C_1v80.json'} "
        f"holds no miss arc_ledger:liberty:{ISO1P}/tt_025C_1v80/present" for name in ("bus_high", "handshake")]
    last = capsys.readouterr().out.splitlines()[-1]
    assert "2 of 4 designs mapped" in last and last.endswith("FAIL")


def test_left_out_cell_with_miss_at_another_corner_fails(tmp_path):
    build = placed(tmp_path, without(SAMPLE_LATCH, ISO1P))
    summary(build, [ISO1P], corner=SECOND.name)
    assert mapping.main(None, [CORNER], build, 2) == 1
    assert [failure.split(":")[0] for failure in report(build)["failures"]] == ["bus_high", "handshake"]


@pytest.mark.parametrize("text, held", [
    (without(SAMPLE_LATCH, INVERTER), [INVERTER]),
    (only(SAMPLE_LATCH, [LATCH]), [INVERTER, BUFFER, ISO1P, ISO1P.replace("1p", "0n")]),
], ids=["no inverter", "latch alone"])
def test_corner_where_no_design_maps_fails(tmp_path, capsys, text, held):
    build = placed(tmp_path, text)
    summary(build, held)
    assert mapping.main(None, [CORNER], build, 1) == 1
    result = report(build)
    assert result["designs"] == {} and len(result["not_mapped"]) == 4
    assert all("miss" in reason for reasons in result["not_mapped"].values() for reason in reasons)
    assert result["failures"] == [f"no design maps on {library_path(build, CORNER.name)}"]
    last = capsys.readouterr().out.splitlines()[-1]
    assert "0 of 4 designs mapped" in last and last.endswith("FAIL")


def test_one_corner_where_no_design_maps_fails_the_run(tmp_path, capsys):
    build = placed(tmp_path, SAMPLE_LATCH)
    second = library_path(build, SECOND.name)
    second.parent.mkdir(parents=True)
    second.write_text(without(SAMPLE_LATCH, INVERTER).replace(CORNER.name, SECOND.name))
    summary(build, [INVERTER], corner=SECOND.name, owner=SECOND.name)
    assert mapping.main(None, [CORNER, SECOND], build, 2) == 1
    assert report(build)["status"] == "PASS" and len(report(build)["designs"]) == 4
    assert json.loads(mapping.report_path(build, SECOND).read_text())["failures"] == [f"no design maps on {second}"]
    last = capsys.readouterr().out.splitlines()[-1]
    assert "4 of 8 designs mapped at 2 corners" in last and last.endswith("FAIL")


def test_corner_where_one_design_maps_passes(tmp_path, capsys):
    build = placed(tmp_path, without(without(SAMPLE_LATCH, ISO1P), LATCH))
    summary(build, [ISO1P, LATCH])
    assert mapping.main(None, [CORNER], build, 1) == 0
    result = report(build)
    assert result["status"] == "PASS" and list(result["designs"]) == ["bus_low"]
    assert sorted(result["not_mapped"]) == ["bus_high", "bus_hold", "handshake"]
    last = capsys.readouterr().out.splitlines()[-1]
    assert "1 of 4 designs mapped" in last and last.endswith("PASS")


@pytest.mark.parametrize("old, new, message", [
    ("// needs: case_inv case_buf case_and2 case_or2\n", "", "0 '// needs:' lines"),
    ("// needs: case_inv case_buf case_and2 case_or2\n",
     "// needs: case_inv case_buf case_and2 case_or2\n// needs: case_inv\n", "2 '// needs:' lines"),
    ("needs: case_inv case_buf", "needs: case_inv, case_buf", "is not '// needs: CELL CELL ...'"),
    ("needs: case_inv case_buf case_and2 case_or2", "needs:", "is not '// needs: CELL CELL ...'"),
    ("needs: case_inv case_buf", "needs case_inv case_buf", "is not '// needs: CELL CELL ...'"),
    ("needs: case_inv case_buf", "needs: case_inv case_inv", "named twice"),
    ("module case_ctrl (", "module other_ctrl (", "named case_ctrl as its file"),
])
def test_garbled_design_stops(tmp_path, old, new, message):
    text = (DESIGNS / "case_ctrl.v").read_text()
    assert old in text
    path = tmp_path / "case_ctrl.v"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(VerifyError, match=message):
        mapping.read_design(path)


def test_need_without_model_stops(tmp_path, case_models, monkeypatch):
    design = (DESIGNS / "case_ctrl.v").read_text().replace("needs: case_inv", "needs: case_nand2 case_inv")
    monkeypatch.setattr(mapping, "DESIGNS", design_folder(tmp_path, "case_ctrl", design))
    with pytest.raises(VerifyError, match="needed cells case_nand2 have no kit model"):
        mapping.main(None, [CORNER], placed(tmp_path / "build"), 1)


def test_missing_design_folder_stops(tmp_path, case_models, monkeypatch):
    monkeypatch.setattr(mapping, "DESIGNS", tmp_path / "none")
    with pytest.raises(VerifyError, match="no design"):
        mapping.main(None, [CORNER], placed(tmp_path), 1)


def test_old_reports_cleared_before_the_run(tmp_path, case_models):
    # tt_025C_1v80 has no Liberty, so the run stops before it reaches tt_100C_1v80
    old = mapping.report_path(tmp_path, SECOND)
    old.parent.mkdir(parents=True)
    old.write_text('{"status": "PASS"}\n')
    library_path(tmp_path, SECOND.name).parent.mkdir(parents=True)
    library_path(tmp_path, SECOND.name).write_text(GATES)
    with pytest.raises(VerifyError, match="no Liberty"):
        mapping.main(None, [CORNER, SECOND], tmp_path, 1)
    assert not old.exists()


def test_report_that_cannot_be_written_leaves_no_part(tmp_path):
    target = mapping.report_path(tmp_path, CORNER)
    target.parent.mkdir(parents=True)
    target.with_name(target.name + ".partial").mkdir()
    with pytest.raises(OSError):
        save_report(target, {"status": "PASS"})
    assert not target.exists()

    target.with_name(target.name + ".partial").rmdir()
    save_report(target, {"status": "PASS"})
    assert json.loads(target.read_text()) == {"status": "PASS"}
    assert [path.name for path in target.parent.iterdir()] == [target.name]
