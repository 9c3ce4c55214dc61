# ----------------------------------------------------------------------------
# test_verify_function.py : functions and attributes against the shipped cells
# ----------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import pytest

from arc_ledger import corners, kit
from arc_ledger.__main__ import main as command
from arc_ledger.verify import VerifyError, library_path
from arc_ledger.verify import function as check
from arc_ledger.verify.expression import evaluate, parse_function

ROOT     = Path(__file__).parents[1]
CASES    = Path(__file__).parent / "cases" / "verify_function"
SAMPLE   = ROOT / "lib" / "sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib"
TYPICAL  = corners.corner("tt_025C_1v80")
PREFIX   = "sky130_fd_sc_hd__"
AND      = PREFIX + "case_isoand_1"
INVERTER = PREFIX + "case_keepinv_1"
LATCH    = PREFIX + "case_isolatch_1"
CELLS    = [AND, INVERTER, LATCH]
VECTORS  = [(0, 0), (0, 1), (1, 0), (1, 1)]


def case_text(name):
    return (CASES / name).read_text()


def edited(text, cell, old, new):
    """The text with old replaced by new inside one cell group only."""
    start = text.index(f'  cell ("{cell}")')
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    assert old in text[start:end], f"{old!r} is not in cell {cell} of the case"
    return text[:start] + text[start:end].replace(old, new) + text[end:]


@pytest.fixture
def kit_file(tmp_path, monkeypatch):
    """The made-up shipped library in place of the kit's, at every corner."""
    path = tmp_path / "shipped.lib"
    path.write_text(case_text("shipped.lib"))
    monkeypatch.setattr(kit, "liberty_path", lambda library, corner: path)
    return path


def build_with(tmp_path, text):
    build = tmp_path / "build"
    target = library_path(build, TYPICAL.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return build


def run(tmp_path, capsys, written=None, cells=None):
    build = build_with(tmp_path, written or case_text("written.lib"))
    code = check.main(cells, [TYPICAL], build, 1)
    out = capsys.readouterr().out
    report = check.report_path(build, TYPICAL)
    return code, out.splitlines(), json.loads(report.read_text()) if report.is_file() else None


def fail_lines(lines):
    return [line for line in lines if line.startswith("FAIL ")]


def failure(cell, reason):
    return f"FAIL {TYPICAL.name} {cell}: {reason}"


def verdicts(lines):
    """{cell: PASS or FAIL} from the closing line of each cell."""
    found = {}
    for line in lines:
        match = re.fullmatch(rf"{TYPICAL.name} (\S+): .*, (PASS|FAIL)", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


# ----------------------------------------------------------------------------
# Function text
# ----------------------------------------------------------------------------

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
    tree = parse_function(text, ["A", "B"])
    assert [vector for vector in VECTORS if evaluate(tree, dict(zip("AB", vector)))] == ones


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
        parse_function(text, ["A", "B"])


def test_vectors_hold_the_stored_value_last():
    assert check.vectors(["A", "B"], False) == VECTORS
    assert check.vectors(["D"], True) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert len(check.vectors(["D", "SLEEP_B"], True)) == 8
    assert check.vectors([], False) == [()]


def test_latch_inverse_takes_the_other_value():
    latch = {"names": ("IQ", "IQ_N")}
    every = check.vectors(["D"], True)
    assert check.table(parse_function("IQ", ["D", "IQ", "IQ_N"]), ["D"], latch, every) == [0, 1, 0, 1]
    assert check.table(parse_function("IQ_N", ["D", "IQ", "IQ_N"]), ["D"], latch, every) == [1, 0, 1, 0]
    assert check.table(parse_function("IQ", ["D", "IQ"]), ["D"], {"names": ("IQ", None)}, every) == [0, 1, 0, 1]


# ----------------------------------------------------------------------------
# Equal cells
# ----------------------------------------------------------------------------

def test_equal_cells_pass(tmp_path, capsys, kit_file):
    code, lines, report = run(tmp_path, capsys)
    assert code == 0
    assert fail_lines(lines) == []
    assert verdicts(lines) == dict.fromkeys(CELLS, "PASS")
    assert (f"{TYPICAL.name} {LATCH}: 1 function over 8 vectors, latch enable and data_in compared, 3 pins, "
            f"4 pg_pins, PASS") in lines
    assert f"{TYPICAL.name} {INVERTER}: 1 function over 2 vectors, no latch, 2 pins, 5 pg_pins, PASS" in lines
    assert lines[-1] == ("verify function: 3 cells at 1 corner, 3 functions over 14 vectors, "
                         "0 of 3 cell comparisons failed, PASS")

    assert report["verdict"] == "PASS" and report["failures"] == []
    latch = report["cells"][LATCH]
    assert latch["shipped"] == str(kit_file)
    assert latch["functions"]["Q"] == {"written": "IQ", "shipped": "IQ", "vectors": 8, "differing": 0}
    assert latch["latch"]["written"] == latch["latch"]["shipped"] == "(IQ, IQ_N)"
    assert latch["latch"]["enable"]["vectors"] == latch["latch"]["data_in"]["vectors"] == 4
    assert report["cells"][AND]["functions"]["X"]["shipped"] == "(A&!SLEEP)"


@pytest.mark.parametrize("text", ["(A&!SLEEP)", "A&!SLEEP", "(!SLEEP*A)", "A !SLEEP", "!(!A+SLEEP)", "A&SLEEP'",
                                  "(A^SLEEP)&A", "A&!SLEEP|0"])
def test_equal_functions_written_differently_pass(tmp_path, capsys, kit_file, text):
    written = edited(case_text("written.lib"), AND, '"(!SLEEP&A)"', f'"{text}"')
    code, lines, _ = run(tmp_path, capsys, written)
    assert code == 0 and fail_lines(lines) == []


def test_latch_variables_named_otherwise_pass(tmp_path, capsys, kit_file):
    written = edited(case_text("written.lib"), LATCH, 'latch ("IQ","IQ_N")', 'latch ("S","S_N")')
    written = edited(written, LATCH, 'function : "IQ";', 'function : "!S_N";')
    code, lines, _ = run(tmp_path, capsys, written)
    assert code == 0 and fail_lines(lines) == []


# ----------------------------------------------------------------------------
# Differences
# ----------------------------------------------------------------------------

LATCH_GROUP = '    latch ("IQ","IQ_N") {\n      enable : "SLEEP_B";\n      data_in : "D";\n    }\n'
KIT_LATCH   = '    latch ("IQ","IQ_N") {\n      data_in : "D";\n      enable : "SLEEP_B";\n    }\n'
VPWR_GROUP  = '    pg_pin ("VPWR") {\n      pg_type : "primary_power";\n      voltage_name : "VPWR";\n    }\n'
KAPWR_GROUP = '    pg_pin ("KAPWR") {\n      pg_type : "backup_power";\n      voltage_name : "KAPWR";\n    }\n'

DIFFERENCES = [
    # function
    ("written.lib", AND, '"(!SLEEP&A)"', '"(!SLEEP|A)"',
     "pin X function: written '(!SLEEP|A)' gives 1 and shipped '(A&!SLEEP)' gives 0 at A=0 SLEEP=0 "
     "(2 of 4 vectors differ)"),
    ("shipped.lib", AND, '"(A&!SLEEP)"', '"(A&SLEEP)"',
     "pin X function: written '(!SLEEP&A)' gives 1 and shipped '(A&SLEEP)' gives 0 at A=1 SLEEP=0 "
     "(2 of 4 vectors differ)"),
    ("written.lib", LATCH, 'function : "IQ";', 'function : "IQ_N";',
     "pin Q function: written 'IQ_N' gives 1 and shipped 'IQ' gives 0 at D=0 SLEEP_B=0 IQ=0 (8 of 8 vectors differ)"),
    ("shipped.lib", LATCH, 'function : "IQ";', 'function : "IQ&SLEEP_B";',
     "pin Q function: written 'IQ' gives 1 and shipped 'IQ&SLEEP_B' gives 0 at D=0 SLEEP_B=0 IQ=1 "
     "(2 of 8 vectors differ)"),
    # latch enable and data_in
    ("written.lib", LATCH, 'enable : "SLEEP_B";', 'enable : "!SLEEP_B";',
     "latch enable: written '!SLEEP_B' gives 1 and shipped 'SLEEP_B' gives 0 at D=0 SLEEP_B=0 (4 of 4 vectors differ)"),
    ("shipped.lib", LATCH, 'enable : "SLEEP_B";', 'enable : "SLEEP_B&D";',
     "latch enable: written 'SLEEP_B' gives 1 and shipped 'SLEEP_B&D' gives 0 at D=0 SLEEP_B=1 "
     "(1 of 4 vectors differ)"),
    ("written.lib", LATCH, 'data_in : "D";', 'data_in : "!D";',
     "latch data_in: written '!D' gives 1 and shipped 'D' gives 0 at D=0 SLEEP_B=0 (4 of 4 vectors differ)"),
    ("shipped.lib", LATCH, 'data_in : "D";', 'data_in : "SLEEP_B";',
     "latch data_in: written 'D' gives 0 and shipped 'SLEEP_B' gives 1 at D=0 SLEEP_B=1 (2 of 4 vectors differ)"),
    ("written.lib", LATCH, 'latch ("IQ","IQ_N")', 'latch ("D","IQ_N")',
     "latch variable D of the written cell is also a pin name"),
    # latch on one side only
    ("written.lib", LATCH, LATCH_GROUP, "", "latch: written none, shipped (IQ, IQ_N)"),
    ("shipped.lib", LATCH, KIT_LATCH, "", "latch: written (IQ, IQ_N), shipped none"),
    # isolation attributes
    ("written.lib", AND, "    is_isolation_cell : true;\n", "", "is_isolation_cell: written false, shipped true"),
    ("shipped.lib", AND, 'is_isolation_cell : "true";', 'is_isolation_cell : "false";',
     "is_isolation_cell: written true, shipped false"),
    ("written.lib", AND, "      isolation_cell_enable_pin : true;\n", "",
     "pin SLEEP isolation_cell_enable_pin: written false, shipped true"),
    ("shipped.lib", LATCH, 'isolation_cell_data_pin : "true";',
     'isolation_cell_data_pin : "true";\n      isolation_cell_enable_pin : "true";',
     "pin D isolation_cell_enable_pin: written false, shipped true"),
    ("written.lib", LATCH, "      isolation_cell_data_pin : true;\n", "",
     "pin D isolation_cell_data_pin: written false, shipped true"),
    ("shipped.lib", AND, 'isolation_cell_data_pin : "true";', 'isolation_cell_data_pin : "false";',
     "pin A isolation_cell_data_pin: written true, shipped false"),
    # always_on
    ("written.lib", INVERTER, "    always_on : true;\n", "", "always_on: written false, shipped true"),
    ("shipped.lib", AND, 'is_isolation_cell : "true";', 'is_isolation_cell : "true";\n    always_on : "true";',
     "always_on: written false, shipped true"),
    # pg_pins
    ("written.lib", INVERTER, 'pg_type : "backup_power";', 'pg_type : "primary_power";',
     "pg_pin KAPWR pg_type: written primary_power, shipped backup_power"),
    ("shipped.lib", AND, 'pg_type : "nwell";', 'pg_type : "pwell";',
     "pg_pin VPB pg_type: written nwell, shipped pwell"),
    ("written.lib", INVERTER, VPWR_GROUP, "", "pg_pin VPWR: in the shipped cell only"),
    ("shipped.lib", INVERTER, KAPWR_GROUP, "", "pg_pin KAPWR: in the written cell only"),
    # signal pins
    ("written.lib", AND, 'pin ("A") {\n      direction : "input";', 'pin ("A") {\n      direction : "output";',
     "pin A direction: written output, shipped input"),
    ("shipped.lib", INVERTER, 'direction : "output";', 'direction : "inout";',
     "pin Y direction: written output, shipped inout"),
    ("written.lib", AND, 'pin ("SLEEP")', 'pin ("SLEEP_B")', "pin SLEEP: in the shipped cell only"),
]


@pytest.mark.parametrize("case, cell, old, new, reason", DIFFERENCES)
def test_difference_fails(tmp_path, capsys, kit_file, case, cell, old, new, reason):
    written = case_text("written.lib")
    if case == "written.lib":
        written = edited(written, cell, old, new)
    else:
        kit_file.write_text(edited(case_text("shipped.lib"), cell, old, new))
    code, lines, report = run(tmp_path, capsys, written)

    assert code == 1
    assert failure(cell, reason) in lines
    assert verdicts(lines) == {name: "FAIL" if name == cell else "PASS" for name in CELLS}
    assert lines[-1].endswith("1 of 3 cell comparisons failed, FAIL")
    assert report["verdict"] == "FAIL"
    assert reason in report["cells"][cell]["differences"]
    assert not report["cells"][cell]["pass"]


def test_pin_difference_stops_the_function_comparison(tmp_path, capsys, kit_file):
    written = edited(case_text("written.lib"), AND, 'pin ("SLEEP")', 'pin ("SLEEP_B")')
    code, lines, report = run(tmp_path, capsys, written)
    assert code == 1
    assert fail_lines(lines) == [failure(AND, "pin SLEEP: in the shipped cell only"),
                                 failure(AND, "pin SLEEP_B: in the written cell only"),
                                 failure(AND, "functions not compared, because the signal pins differ")]
    assert report["cells"][AND]["functions"] == {}
    assert f"{TYPICAL.name} {AND}: 0 functions over 0 vectors, no latch, 4 pins, 4 pg_pins, FAIL" in lines


UNCOMPARED = "latch not compared, because the signal pins differ: "


@pytest.mark.parametrize("changes, pins, reason", [
    # shipped enable pin named as a kit D latch names it
    ([('pin ("SLEEP_B")', 'pin ("GATE")'), ('enable : "SLEEP_B";', 'enable : "GATE";')], ["GATE", "SLEEP_B"],
     UNCOMPARED + "enable written 'SLEEP_B', shipped 'GATE'"),
    ([('pin ("SLEEP_B")', 'pin ("GATE")'), ('enable : "SLEEP_B";', 'enable : "GATE";'),
      ('latch ("IQ","IQ_N")', 'latch ("Q_int")')], ["GATE", "SLEEP_B"],
     UNCOMPARED + "names written (IQ, IQ_N), shipped (Q_int); enable written 'SLEEP_B', shipped 'GATE'"),
    ([('pin ("D")', 'pin ("DATA")'), ('data_in : "D";', 'data_in : "DATA";')], ["D", "DATA"],
     UNCOMPARED + "data_in written 'D', shipped 'DATA'"),
    ([('pin ("Q")', 'pin ("QN")')], ["Q", "QN"],
     UNCOMPARED + "enable 'SLEEP_B' and data_in 'D' on both sides"),
    ([('pin ("Q")', 'pin ("QN")'), (KIT_LATCH, "")], ["Q", "QN"], "latch: written (IQ, IQ_N), shipped none"),
], ids=["enable", "names and enable", "data_in", "same latch", "shipped without latch"])
def test_latch_of_other_pins_names_what_differs(tmp_path, capsys, kit_file, changes, pins, reason):
    text = case_text("shipped.lib")
    for old, new in changes:
        text = edited(text, LATCH, old, new)
    kit_file.write_text(text)
    code, lines, report = run(tmp_path, capsys)
    assert code == 1
    assert [line for line in fail_lines(lines) if ": pin " in line and "cell only" in line] == [
        failure(LATCH, f"pin {name}: in the {'written' if name in ('D', 'Q', 'SLEEP_B') else 'shipped'} cell only")
        for name in pins]
    assert fail_lines(lines)[-2:] == [failure(LATCH, "functions not compared, because the signal pins differ"),
                                      failure(LATCH, reason)]
    assert f"{TYPICAL.name} {LATCH}: 0 functions over 0 vectors, latch not compared, 4 pins, 4 pg_pins, FAIL" in lines
    assert report["cells"][LATCH]["latch"]["written"] == "(IQ, IQ_N)"


def test_every_difference_of_a_cell_is_listed(tmp_path, capsys, kit_file):
    written = edited(case_text("written.lib"), LATCH, 'enable : "SLEEP_B";', 'enable : "!SLEEP_B";')
    written = edited(written, LATCH, 'data_in : "D";', 'data_in : "!D";')
    written = edited(written, LATCH, "    is_isolation_cell : true;\n", "")
    code, lines, _ = run(tmp_path, capsys, written)
    assert code == 1
    assert [line.split(": ")[1] for line in fail_lines(lines)] == ["is_isolation_cell", "latch enable", "latch data_in"]


# ----------------------------------------------------------------------------
# Missing cells and functions
# ----------------------------------------------------------------------------

def test_cell_missing_from_the_written_library_fails(tmp_path, capsys, kit_file):
    missing = PREFIX + "case_nand_1"
    code, lines, report = run(tmp_path, capsys, cells=[AND, missing])
    assert code == 1
    path = library_path(tmp_path / "build", TYPICAL.name)
    assert fail_lines(lines) == [failure(missing, f"not in the written library {path}")]
    assert verdicts(lines) == {AND: "PASS", missing: "FAIL"}
    assert list(report["cells"]) == [AND, missing]


def test_cell_missing_from_the_shipped_library_fails(tmp_path, capsys, kit_file):
    kit_file.write_text(case_text("shipped.lib").replace(f'cell ("{INVERTER}")', f'cell ("{INVERTER}x")'))
    code, lines, _ = run(tmp_path, capsys)
    assert code == 1
    assert fail_lines(lines) == [failure(INVERTER, f"not in the shipped Liberty {kit_file}")]
    assert verdicts(lines)[INVERTER] == "FAIL"


def test_cell_of_no_kit_library_fails(tmp_path, capsys, kit_file):
    other = "other_lib__case_keepinv_1"
    written = case_text("written.lib").replace(f'cell ("{INVERTER}")', f'cell ("{other}")')
    code, lines, _ = run(tmp_path, capsys, written)
    assert code == 1
    assert fail_lines(lines) == [failure(other, "belongs to no kit library, so no shipped Liberty holds it")]


def test_narrowed_run_checks_the_named_cell_only(tmp_path, capsys, kit_file):
    written = edited(case_text("written.lib"), AND, '"(!SLEEP&A)"', '"A"')
    code, lines, report = run(tmp_path, capsys, written, cells=[LATCH])
    assert code == 0
    assert verdicts(lines) == {LATCH: "PASS"}
    assert list(report["cells"]) == [LATCH]


@pytest.mark.parametrize("case, cell, old, new, message", [
    ("written.lib", AND,   '"(!SLEEP&A)"',       '"(!SLEEP&A"',  "a parenthesis is not closed"),
    ("written.lib", AND,   '"(!SLEEP&A)"',       '"!SLEEP&B"',   "B is no input pin of the cell"),
    ("written.lib", LATCH, 'function : "IQ";',   'function : "IQN";', "IQN is no input pin of the cell"),
    ("written.lib", LATCH, 'enable : "SLEEP_B";', 'enable : "IQ";',  "IQ is no input pin of the cell"),
    ("shipped.lib", AND,   '"(A&!SLEEP)"',       '"A&&!SLEEP"',  "operand expected at '&'"),
    ("shipped.lib", LATCH, 'data_in : "D";',     'data_in : "D$";', "cannot read '$'"),
])
def test_garbled_function_fails(tmp_path, capsys, kit_file, case, cell, old, new, message):
    written = case_text("written.lib")
    if case == "written.lib":
        written = edited(written, cell, old, new)
    else:
        kit_file.write_text(edited(case_text("shipped.lib"), cell, old, new))
    code, lines, _ = run(tmp_path, capsys, written)
    assert code == 1
    failed = fail_lines(lines)
    assert len(failed) == 1 and "cannot be parsed" in failed[0] and message in failed[0]
    place = library_path(tmp_path / "build", TYPICAL.name) if case == "written.lib" else kit_file
    assert f"{place}: cell {cell}" in failed[0]


@pytest.mark.parametrize("case, missing", [("written.lib", "written"), ("shipped.lib", "shipped")])
def test_output_without_function_fails(tmp_path, capsys, kit_file, case, missing):
    old = '      function : "!A";\n' if case == "written.lib" else '      function : "(!A)";\n'
    written = case_text("written.lib")
    if case == "written.lib":
        written = edited(written, INVERTER, old, "")
    else:
        kit_file.write_text(edited(case_text("shipped.lib"), INVERTER, old, ""))
    code, lines, _ = run(tmp_path, capsys, written)
    assert code == 1
    assert fail_lines(lines) == [failure(INVERTER, f"pin Y function: none in the {missing} cell")]


# ----------------------------------------------------------------------------
# Inputs that stop the check
# ----------------------------------------------------------------------------

def stopped(tmp_path, capsys, written=None):
    build = build_with(tmp_path, written or case_text("written.lib"))
    code = command(["verify", "function", "--build", str(build), "--corner", TYPICAL.name])
    return code, capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("  }\n}\n",                   "",                               "the cell group is not closed"),
    ('data_in : "D";',             'data_in : "D";\n      clear : "D";', "clear cannot be compared"),
    ('always_on : "true";',        'always_on : "maybe";',           "expected true or false"),
    ('      direction : "input";\n      isolation_cell_data_pin', '      isolation_cell_data_pin',
     "missing direction"),
    ('latch ("IQ","IQ_N")',        "latch ()",                       "one or two variable names"),
])
def test_garbled_shipped_cell_stops_the_check(tmp_path, capsys, kit_file, old, new, message):
    text = case_text("shipped.lib")
    assert old in text
    kit_file.write_text(text.replace(old, new))
    code, error = stopped(tmp_path, capsys)
    assert code == 2
    assert error.startswith("error: verify function: ") and message in error


def test_missing_files_stop_the_check(tmp_path, capsys, kit_file):
    kit_file.unlink()
    code, error = stopped(tmp_path, capsys)
    assert code == 2 and "cannot read the shipped Liberty" in error

    build = tmp_path / "empty"
    code = command(["verify", "function", "--build", str(build), "--corner", TYPICAL.name])
    assert code == 2 and "no Liberty for tt_025C_1v80" in capsys.readouterr().err


def test_stopped_run_leaves_no_earlier_report(tmp_path, capsys, kit_file):
    code, _, report = run(tmp_path, capsys)
    assert code == 0 and report is not None
    kit_file.unlink()
    code, _ = stopped(tmp_path, capsys)
    assert code == 2
    assert not check.report_path(tmp_path / "build", TYPICAL).exists()


# ----------------------------------------------------------------------------
# Committed sample against the kit
# ----------------------------------------------------------------------------

def test_committed_sample_matches_the_kit(tmp_path, capsys):
    build = tmp_path / "build"
    target = library_path(build, TYPICAL.name)
    target.parent.mkdir(parents=True)
    shutil.copyfile(SAMPLE, target)
    assert command(["verify", "function", "--build", str(build), "--corner", TYPICAL.name]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert fail_lines(lines) == []
    assert len(verdicts(lines)) == 6 and set(verdicts(lines).values()) == {"PASS"}
    report = json.loads(check.report_path(build, TYPICAL).read_text())
    assert report["cells"][PREFIX + "lpflow_isobufsrc_4"]["functions"]["X"]["shipped"] == "(A&!SLEEP)"
    latch = report["cells"][PREFIX + "lpflow_inputisolatch_1"]
    assert latch["functions"]["Q"]["written"] == latch["functions"]["Q"]["shipped"] == "IQ"


def test_latch_renamed_to_another_kit_latch_names_what_differs(tmp_path, capsys):
    renamed = PREFIX + "dlxtp_1"
    build = tmp_path / "build"
    target = library_path(build, TYPICAL.name)
    target.parent.mkdir(parents=True)
    target.write_text(SAMPLE.read_text().replace(PREFIX + "lpflow_inputisolatch_1", renamed))
    assert command(["verify", "function", "--build", str(build), "--corner", TYPICAL.name, "--cell", renamed]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert failure(renamed, "pin GATE: in the shipped cell only") in lines
    assert failure(renamed, "pin SLEEP_B: in the written cell only") in lines
    assert failure(renamed, "latch not compared, because the signal pins differ: enable written 'SLEEP_B', "
                            "shipped 'GATE'") in lines
    assert f"{TYPICAL.name} {renamed}: 0 functions over 0 vectors, latch not compared, 4 pins, 4 pg_pins, FAIL" in lines
