# ----------------------------------------------------------------------------
# test_shipped.py : state leakage against the shipped Liberty
# ----------------------------------------------------------------------------

import statistics

import pytest

from arc_ledger import corners, flow, kit, liberty, rank, shipped
from arc_ledger.liberty.header import read_header
from arc_ledger.shipped import CornerFigure, ShippedError, StateError


ISO0N   = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
LATCH   = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
TYPICAL = corners.corner("tt_025C_1v80")
NANO    = 1e-9


@pytest.fixture(scope="module")
def analysed():
    header = read_header(kit.liberty_path("sky130_fd_sc_hd", TYPICAL.name))
    return {name: flow.analyse(name, header) for name in (ISO0N, LATCH)}


def states(errors, cell="cell"):
    """StateErrors whose measured power lies above 1 W by each error."""
    return [StateError("tt_025C_1v80", f"{cell}{index}", "A", 1.0, 1.0 + error) for index, error in enumerate(errors)]


def group(body):
    text = f'library (shipped) {{\n cell ("{ISO0N}") {{\n{body}\n }}\n}}\n'
    return liberty.parse_text(text, "test").get_groups("cell")[0]


def leakage_groups(pairs):
    return "\n".join(f'  leakage_power () {{ value : {value}; when : "{when}"; }}' for when, value in pairs)


# The kit's own spelling of lpflow_inputiso0n_1, and one nW apart
KIT_SPELLING = [("!SLEEP_B&A", 1.0), ("!SLEEP_B&!A", 2.0), ("SLEEP_B&A", 3.0), ("SLEEP_B&!A", 4.0)]


# ----------------------------------------------------------------------------
# Median and bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, miss", [
    ([0.2, 0.499, 0.9],        False),
    ([0.2, 0.501, 0.9],        True),
    ([0.1, 0.2, 0.8, 0.9],     False),     # median 0.5 exactly passes
    ([0.1, 0.2, 0.8001, 0.9],  True),
])
def test_median_just_under_and_over_the_bound(errors, miss):
    figure = CornerFigure("tt_025C_1v80", "written", states(errors), [])
    assert figure.median == pytest.approx(statistics.median(errors), rel=1e-12, abs=0)
    assert figure.miss is miss


def test_study_run_is_never_a_miss():
    assert not CornerFigure("tt_025C_1v80", "study", states([0.9, 0.95, 0.99]), []).miss


def test_median_of_three_states_by_hand():
    # shipped 2, 4 and 10 against 3, 1 and 10.5: errors 0.5, 0.75 and 0.05
    figure = CornerFigure("tt_025C_1v80", "written", [
        StateError("tt_025C_1v80", "one", "A", 2.0, 3.0),
        StateError("tt_025C_1v80", "two", "A", 4.0, 1.0),
        StateError("tt_025C_1v80", "three", "A", 10.0, 10.5)], [])
    assert figure.median == pytest.approx(0.5, rel=1e-12, abs=0)
    assert figure.higher == 1
    assert figure.miss is False


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_cells_in_both_orders(first, second):
    figure = CornerFigure("tt_025C_1v80", "written", [
        StateError("tt_025C_1v80", "alpha", "A", 1.0, 1.0 + first),
        StateError("tt_025C_1v80", "alpha", "!A", 1.0, 1.05),
        StateError("tt_025C_1v80", "beta", "A", 1.0, 1.0 + second)], [])
    worst = figure.worst_cells()
    assert [cell for cell, _ in worst] == (["beta", "alpha"] if second > first else ["alpha", "beta"])
    assert worst[0][1] == pytest.approx(max(first, second), rel=1e-12, abs=0)


def test_direction_counts_shipped_higher():
    figure = CornerFigure("tt_025C_1v80", "written", [
        StateError("tt_025C_1v80", "a", "A", 2.0, 1.0), StateError("tt_025C_1v80", "a", "!A", 1.0, 2.0)], [])
    assert figure.higher == 1


# ----------------------------------------------------------------------------
# Shipped groups
# ----------------------------------------------------------------------------

def test_kit_spelling_is_matched(analysed):
    view, cell_logic = analysed[ISO0N]
    found = shipped.cell_states(group(leakage_groups(KIT_SPELLING)), view, cell_logic, NANO, "test")
    assert found == {"A&SLEEP_B": 3 * NANO, "!A&SLEEP_B": 4 * NANO, "A&!SLEEP_B": 1 * NANO, "!A&!SLEEP_B": 2 * NANO}


def test_latch_states_of_the_kit(analysed):
    view, cell_logic = analysed[LATCH]
    path = kit.liberty_path("sky130_fd_sc_hd", TYPICAL.name)
    found = shipped.shipped_states(TYPICAL.name, {LATCH: analysed[LATCH]})
    assert sorted(when for _, when in found) == sorted(state.when for state in cell_logic.states)
    assert all(value > 0 for value in found.values()) and path.is_file()


@pytest.mark.parametrize("pairs, message", [
    (KIT_SPELLING[:3],                              "matches 0 leakage_power groups"),
    (KIT_SPELLING + [("A", 5.0)],                   "matches 2 leakage_power groups"),
    (KIT_SPELLING[:3] + [("SLEEP_B&!A", "abc")],    "expected a number, found 'abc'"),
    (KIT_SPELLING[:3] + [("SLEEP_B&!A", 0.0)],      "not a positive power"),
    (KIT_SPELLING[:3] + [("SLEEP_B&!A", -1.0)],     "not a positive power"),
    (KIT_SPELLING[:3] + [("SLEEP_B&!B", 1.0)],      "B"),
])
def test_shipped_state_missing_or_garbled_fails(analysed, pairs, message):
    view, cell_logic = analysed[ISO0N]
    with pytest.raises(ShippedError, match=message):
        shipped.cell_states(group(leakage_groups(pairs)), view, cell_logic, NANO, "test")


def test_shipped_group_without_a_state_fails(analysed):
    view, cell_logic = analysed[ISO0N]
    pairs = KIT_SPELLING + [("A&!A", 5.0)]
    with pytest.raises(ShippedError, match="A&!A do not pair one to one"):
        shipped.cell_states(group(leakage_groups(pairs)), view, cell_logic, NANO, "test")


# ----------------------------------------------------------------------------
# Corner figures
# ----------------------------------------------------------------------------

def measured(values, lost=""):
    return {("tt_025C_1v80", "c", when): rank.Measured(value, lost) for when, value in values.items()}


def test_corner_figure_in_watts():
    figure = shipped.corner_figure(TYPICAL, "written", measured({"A": 1e-12, "!A": 3e-12}),
                                   {("c", "A"): 1.8e-12, ("c", "!A"): 2.7e-12}, {"c": ["A", "!A"]})
    assert [state.error for state in figure.states] == [pytest.approx(0.0, rel=0, abs=1e-12),
                                                        pytest.approx(1.0, rel=1e-9, abs=0)]


def test_corner_figure_state_missing_fails():
    with pytest.raises(ShippedError, match="c !A has no shipped value"):
        shipped.corner_figure(TYPICAL, "written", measured({"A": 1e-12, "!A": 3e-12}), {("c", "A"): 1.8e-12},
                              {"c": ["A", "!A"]})
    with pytest.raises(ShippedError, match="c !A has no value of the study run"):
        shipped.corner_figure(TYPICAL, "study", measured({"A": 1e-12}), {("c", "A"): 1.8e-12, ("c", "!A"): 1e-12},
                              {"c": ["A", "!A"]})


def test_lost_state_leaves_the_cell_out():
    values = measured({"A": 1e-12, "!A": 3e-12}, lost="no operating point")
    values[("tt_025C_1v80", "d", "A")] = rank.Measured(1e-12, "")
    figure = shipped.corner_figure(TYPICAL, "written", values, {("c", "A"): 1.0, ("c", "!A"): 1.0, ("d", "A"): 1.8e-12},
                                   {"c": ["A", "!A"], "d": ["A"]})
    assert figure.left_out == ["c"] and [state.cell for state in figure.states] == ["d"]


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

def figures():
    return [CornerFigure("tt_025C_1v80", "written", states([0.6, 0.7, 0.8]), []),
            CornerFigure("tt_100C_1v80", "written", states([0.1, 0.2, 0.3]), []),
            CornerFigure("tt_025C_1v80", "study", states([0.6, 0.7, 0.8]), [])]


def test_unlisted_and_wrong_rows():
    assert [figure.key for figure in shipped.unlisted(figures(), {})] == ["shipped:tt_025C_1v80"]
    assert shipped.unlisted(figures(), {"shipped:tt_025C*": "listed"}) == []
    assert shipped.wrong_rows(figures(), {"shipped:tt_*": "too wide"}, False)[0][1].startswith(
        "covers shipped:tt_100C_1v80, which passes at median 20.0%")
    assert shipped.wrong_rows(figures(), {"shipped:ss_*": "none"}, False) == []
    assert shipped.wrong_rows(figures(), {"shipped:ss_*": "none"}, True) == [("shipped:ss_*", "covers no figure of the study")]
    assert shipped.wrong_rows(figures(), {"shipped:tt_025C_1v80": "exact"}, True) == []


def test_histogram_is_drawn(tmp_path):
    path = tmp_path / "shipped_tt_025C_1v80.png"
    shipped.histogram(figures()[::2], path)
    assert path.stat().st_size > 1000


def test_three_states_of_the_kit_by_hand(analysed):
    """Errors of three tt_025C_1v80 states from the leakage fixture and the kit's text, read here with csv and re."""
    import csv
    import re
    from pathlib import Path

    fixture = Path(__file__).parent / "fixtures" / "rank" / "leakage_tt_025C_1v80.csv"
    chosen = ["A&SLEEP_B", "!A&SLEEP_B", "A&!SLEEP_B"]
    drawn = {}
    for row in csv.DictReader(fixture.open()):
        if row["cell"] == ISO0N and row["pg_pin"] in ("VPWR", "VPB"):
            drawn[row["when"]] = drawn.get(row["when"], 0.0) + float(row["current_gmin_free_A"])
    text = kit.liberty_path("sky130_fd_sc_hd", TYPICAL.name).read_text()
    cell = text[text.index(f'cell ("{ISO0N}")'):]
    cell = cell[:cell.index("cell_leakage_power")]
    kit_values = {when: float(value) * NANO for value, when in
                  re.findall(r'value : ([0-9.eE+-]+);\s*when : "([^"]+)"', cell)}
    spelled = {"A&SLEEP_B": "SLEEP_B&A", "!A&SLEEP_B": "SLEEP_B&!A", "A&!SLEEP_B": "!SLEEP_B&A"}
    by_hand = [abs(1.8 * drawn[when] - kit_values[spelled[when]]) / kit_values[spelled[when]] for when in chosen]

    view, cell_logic = analysed[ISO0N]
    whens = [state.when for state in cell_logic.states]
    measured = rank.read_leakage(fixture, {ISO0N: (whens, dict(view.supplies))} |
                                 {name: ([state.when for state in logic.states], dict(other.supplies))
                                  for name, (other, logic) in flow_cells().items()}, [TYPICAL.name])
    values = shipped.shipped_states(TYPICAL.name, {ISO0N: analysed[ISO0N]})
    figure = shipped.corner_figure(TYPICAL, "written", measured, values, {ISO0N: chosen})
    assert [state.error for state in figure.states] == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert figure.median == pytest.approx(sorted(by_hand)[1], rel=1e-9, abs=0)


def flow_cells():
    header = read_header(kit.liberty_path("sky130_fd_sc_hd", TYPICAL.name))
    return {name: flow.analyse(name, header) for name in flow.DEFAULT_CELLS if name != ISO0N}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words, message", [
    (["--corner", "tt_999C_9v99"], "error: study shipped: unknown corner tt_999C_9v99; the kit ships"),
    (["--leakage", "garbled"],     "garbled current 'abc'"),
    (["--leakage", "missing"],     "no leakage report"),
])
def test_command_line_input_error_exits_2(tmp_path, words, message):
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).parent.parent
    lines = (Path(__file__).parent / "fixtures" / "rank" / "leakage_tt_025C_1v80.csv").read_text().splitlines()
    fields = lines[40].split(",")
    fields[lines[0].split(",").index("current_gmin_free_A")] = "abc"
    (tmp_path / "garbled").write_text("\n".join(lines[:40] + [",".join(fields)] + lines[41:]) + "\n")
    (tmp_path / "pending").write_text("plan:other  a row with its reason\n")
    words = [str(tmp_path / word) if word in ("garbled", "missing") else word for word in words]
    command = [sys.executable, "-m", "arc_ledger", "study", "shipped", "--corner", TYPICAL.name, "--jobs", "1",
               "--build", str(tmp_path / "build"), "--pending", str(tmp_path / "pending"), *words]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "build" / "study").exists()
