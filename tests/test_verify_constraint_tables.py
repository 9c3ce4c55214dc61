# ----------------------------------------------------------------------------
# test_verify_constraint_tables.py : verify constraints, the latch tables between their grid points
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from arc_ledger import corners, table, timing
from arc_ledger.__main__ import main as cli
from arc_ledger.liberty.reader import read_library
from arc_ledger.outputs import library_path
from arc_ledger.verify import VerifyError
from arc_ledger.verify import constraints as check
from arc_ledger.verify.kit_cell import read_kit_cell

CASES   = Path(__file__).resolve().parent / "cases"
HAND    = CASES / "verify_paths" / "latch_constraints.lib"
SAMPLE  = CASES / "verify_constraints" / "latch_3x3_tt_025C_1v80.lib"
OPENED  = CASES / "verify_constraints" / "latch_7x7_tt_025C_1v80.lib"
WRITTEN = Path(__file__).resolve().parents[1] / "lib" / "sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib"
CORNER  = corners.corner("tt_025C_1v80")
LATCH   = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
PS, NS  = 1e-12, 1e-9


# ----------------------------------------------------------------------------
# Slews and bounds
# ----------------------------------------------------------------------------

def test_between_takes_middles_and_the_index_slews_left_out():
    index = [10 * PS, 40 * PS, 200 * PS]
    delay_index = [10 * PS, 20 * PS, 40 * PS * (1 + 1e-12), 100 * PS, 200 * PS, 400 * PS]
    assert check.between(index, delay_index) == pytest.approx([20 * PS, 25 * PS, 100 * PS, 120 * PS], rel=1e-9, abs=0)


def test_off_grid_pairs_cover_both_axes_and_the_last_interval():
    pairs = check.off_grid([10 * PS, 100 * PS, 1000 * PS], [10 * PS, 500 * PS], [], [])
    enables = {round(enable / PS, 3) for enable, _ in pairs}
    datas = {round(data / PS, 3) for _, data in pairs}
    assert enables == {10, 55, 100, 550, 1000} and datas == {10, 255, 500}
    # no pair lies on the grid, and the last interval of each axis is read with the other on and off the grid
    assert not any(round(enable / PS, 3) in (10, 100, 1000) and round(data / PS, 3) in (10, 500)
                   for enable, data in pairs)
    for pair in ((550, 10), (550, 500), (550, 255), (1000, 255), (10, 255)):
        assert any((round(enable / PS, 3), round(data / PS, 3)) == pair for enable, data in pairs)
    assert len(pairs) == 2 * (2 + 1) + 3 * 1


@pytest.mark.parametrize("value, size", [(40 * PS, 2 * PS), (-40 * PS, 2 * PS), (40.2 * PS, 2.01 * PS),
                                         (-40.2 * PS, 2.01 * PS), (0.0, 2 * PS), (1 * NS, 50 * PS)])
def test_bound_is_five_percent_or_two_ps(value, size):
    assert check.bound(value) == pytest.approx(size, rel=1e-9, abs=0)


def test_pulse_width_is_never_asked_below_zero():
    case = {"check": "pulse", "written": 1 * PS, "bound": 2 * PS}
    assert check.offsets(case) == {"plus": pytest.approx(3 * PS, rel=1e-9, abs=0), "minus": 0.0}
    case["check"] = "hold"
    assert check.offsets(case)["minus"] == pytest.approx(-1 * PS, rel=1e-9, abs=0)


def test_setup_moves_data_before_the_close():
    assert check.shift_of("setup", 30 * PS) == -30 * PS
    assert check.shift_of("hold", 30 * PS) == 30 * PS
    assert check.shift_of("pulse", 30 * PS) == 30 * PS


# ----------------------------------------------------------------------------
# One-axis lookup
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [
    (0.0,    100.0),      # on the first point
    (5.0,    125.0),      # inside the first interval
    (40.0,   135.0),      # inside the last interval
    (50.0,   130.0),      # on the last point
    (60.0,   125.0),      # past the last point, the last interval extended
    (-10.0,  50.0),       # before the first point, the first interval extended
])
def test_linear_lookup_off_the_grid_and_in_the_last_interval(value, expected):
    assert table.linear([0.0, 10.0, 50.0], [100.0, 150.0, 130.0], value) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("index, values", [([0.0, 10.0], [1.0, 2.0, 3.0]), ([0.0], [1.0]), ([0.0, 0.0], [1.0, 2.0])])
def test_linear_lookup_of_a_garbled_table_fails(index, values):
    with pytest.raises(table.TableError):
        table.linear(index, values, 1.0)


# ----------------------------------------------------------------------------
# Cases of a written latch
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand():
    return read_library(HAND)


def test_hand_latch_cases(hand):
    cases, tables, absent, pins = check.plan_cell(hand, LATCH, CORNER, {})
    assert absent == [] and pins[:3] == ("D", "SLEEP_B", "Q")
    assert set(tables) == {"setup_falling D rise_constraint", "setup_falling D fall_constraint",
                           "hold_falling D rise_constraint", "hold_falling D fall_constraint",
                           "min_pulse_width SLEEP_B rise_constraint"}
    # 3 by 3 tables; the delay indices 0.01, 0.5 ns add 0.5 ns between the slews of both axes
    setup = [case for case in cases if case["label"] == "setup_falling D rise_constraint"]
    assert len(setup) == 3 * (3 + 3) + 3 * 3
    at = {(round(case["enable_slew"] / PS, 3), round(case["data_slew"] / PS, 3)): case for case in setup}
    assert at[(500, 100)]["written"] == pytest.approx(
        table.bilinear([10 * PS, 200 * PS, 1500 * PS], [10 * PS, 100 * PS, 800 * PS],
                       np.array([[0.1, 0.15, 0.4], [0.12, 0.18, 0.45], [0.2, 0.26, 0.6]]) * NS, 500 * PS, 100 * PS),
        rel=1e-9, abs=0)
    # d: the written D-to-Q rise at the data slew and the smallest load, 0.1 ns at 10 ps and 0.2 ns at 500 ps
    assert at[(105, 450)]["delay"] == pytest.approx((0.1 + 0.1 * 440 / 490) * NS, rel=1e-9, abs=0)
    pulses = [case for case in cases if case["check"] == "pulse"]
    assert sorted({round(case["enable_slew"] / PS, 3) for case in pulses}) == [105, 500, 850]
    assert {case["edge"] for case in pulses} == {"rise", "fall"}
    assert all(case["data_slew"] == pytest.approx(10 * PS, rel=1e-9, abs=0) for case in pulses)


def test_absent_table_needs_its_miss():
    library = read_library(HAND)
    cell = library["cells"][LATCH]
    cell["pins"]["D"]["constraints"] = [group for group in cell["pins"]["D"]["constraints"]
                                        if group["timing_type"] != "hold_falling"]
    key = f"constraint:{CORNER.name}:{LATCH}:hold_falling:D:rise_constraint"
    _, _, absent, _ = check.plan_cell(library, LATCH, CORNER, {key: "left out: measured miss"})
    assert len(absent) == 2
    explained = [found for found in absent if "miss" in found]
    assert [found["miss"]["key"] for found in explained] == [key]


def test_group_on_the_wrong_pin_fails():
    library = read_library(HAND)
    cell = library["cells"][LATCH]
    moved = [group for group in cell["pins"]["D"]["constraints"] if group["timing_type"] == "setup_falling"]
    cell["pins"]["SLEEP_B"]["constraints"] += moved
    with pytest.raises(VerifyError, match="not on the data pin D"):
        check.plan_cell(library, LATCH, CORNER, {})


def test_garbled_index_fails():
    library = read_library(HAND)
    group = next(group for group in library["cells"][LATCH]["pins"]["D"]["constraints"]
                 if group["timing_type"] == "setup_falling")
    group["rise_constraint"].index_1[1] = group["rise_constraint"].index_1[0]
    with pytest.raises(VerifyError, match="is not two or more rising slews"):
        check.plan_cell(library, LATCH, CORNER, {})


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def verdict(passed):
    return {"pass": passed, "reasons": [] if passed else ["Q does not cross to the new value"]}


@pytest.mark.parametrize("plus, minus, holds", [(True, False, True), (True, True, False), (False, False, False),
                                                (False, True, False)])
def test_case_holds_when_plus_passes_and_minus_fails(plus, minus, holds):
    case = {"check": "setup", "written": 20 * PS, "bound": 2 * PS}
    record = check.case_record(case, {"plus": verdict(plus), "minus": verdict(minus)})
    assert record["pass"] == holds
    assert record["runs"]["plus"]["figure"] == pytest.approx(22 * PS, rel=1e-9, abs=0)


def pulse_case(edge, plus, minus):
    case = {"check": "pulse", "label": "min_pulse_width SLEEP_B rise_constraint", "pin": "SLEEP_B", "edge": edge,
            "enable_slew": 100 * PS, "data_slew": 10 * PS, "written": 150 * PS, "bound": 7.5 * PS}
    return check.case_record(case, {"plus": verdict(plus), "minus": verdict(minus)})


@pytest.mark.parametrize("rise, fall, holds", [
    ((True, False), (True, True),  True),     # the rise edge sets the width
    ((True, True),  (True, False), True),     # the fall edge sets it
    ((True, True),  (True, True),  False),    # both store below the written width
    ((True, False), (False, False), False),   # the fall edge needs more than the written width
])
def test_pulse_holds_on_the_longer_edge_in_either_order(rise, fall, holds):
    pair = [pulse_case("rise", *rise), pulse_case("fall", *fall)]
    for order in (pair, pair[::-1]):
        assert check.pulse_record(order)["pass"] == holds


def test_pulse_pair_of_two_slews_fails():
    first, second = pulse_case("rise", True, False), pulse_case("fall", True, False)
    second["enable_slew"] = 200 * PS
    with pytest.raises(VerifyError, match="do not pair"):
        check.pulse_record([first, second])


# ----------------------------------------------------------------------------
# ngspice on the kit latch
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sample():
    return read_library(SAMPLE)


def sample_case(sample, label, enable, data):
    cases, _, _, pins = check.plan_cell(sample, LATCH, CORNER, {})
    found = [case for case in cases if case["label"] == label and round(case["enable_slew"] / PS, 1) == enable
             and round(case["data_slew"] / PS, 1) == data]
    assert len(found) == 1
    return found[0], pins


def judged(case, pins, tmp_path):
    data, enable, output, kit_of = pins
    verdicts, _ = check.simulate([case], (data, enable, output), LATCH, CORNER, kit_of, timing.Thresholds(), tmp_path,
                                 2)
    return check.case_record(case, {offset: verdicts[(0, offset)] for offset in ("plus", "minus")})


def test_three_slew_setup_table_misses_between_its_points(sample, tmp_path):
    # the tables written with three slews an axis: setup of D rising at SLEEP_B 358.4 ps and
    # D 733.2 ps, a slew of the delay index that the axis left out, reads -16.9 ps, while the
    # latch stores only from about -1.4 ps on
    case, pins = sample_case(sample, "setup_falling D rise_constraint", 358.4, 733.2)
    assert case["written"] == pytest.approx(-16.9 * PS, abs=0.1 * PS)
    record = judged(case, pins, tmp_path)
    assert not record["runs"]["plus"]["pass"] and not record["runs"]["minus"]["pass"]
    assert not record["pass"]


def test_tables_of_a_latch_opened_from_closed_miss_at_rest(tmp_path):
    # the 7 x 7 tables of commit db69864, whose search opened each latch from closed shortly
    # before the close: a latch at rest needs more setup of D falling at SLEEP_B 1.5 ns, so
    # its Q comes later than 1.1 d even 2 ps above the lookup of 37.5 ps
    case, pins = sample_case(read_library(OPENED), "setup_falling D fall_constraint", 1500.0, 25.9)
    assert case["written"] == pytest.approx(37.5 * PS, abs=0.05 * PS)
    record = judged(case, pins, tmp_path)
    assert not record["runs"]["plus"]["pass"]
    assert any("over 1.1 d" in reason for reason in record["runs"]["plus"]["reasons"])
    assert not record["pass"]


def test_grid_point_of_the_search_holds_in_this_deck(tmp_path):
    # the written figure at a grid point of the committed sample came from the product's
    # search; this check's own deck must pass 2 ps above it and fail 2 ps below it
    written_library = read_library(WRITTEN)
    _, pins = sample_case(written_library, "setup_falling D fall_constraint", 1500.0, 25.9)
    group = next(group for group in written_library["cells"][LATCH]["pins"]["D"]["constraints"]
                 if group["timing_type"] == "setup_falling")
    lookup = group["fall_constraint"]
    assert float(lookup.index_1[-1]) == pytest.approx(1500 * PS) and float(lookup.index_2[0]) == pytest.approx(10 * PS)
    written = float(lookup.values[-1][0])
    oe, delay, load = check.output_delay(check.data_arc(written_library["cells"][LATCH], "D", "Q", "case"), "fall",
                                         float(lookup.index_2[0]))
    case = {"check": "setup", "edge": "fall", "output_edge": oe, "enable_slew": float(lookup.index_1[-1]),
            "data_slew": float(lookup.index_2[0]), "written": written, "bound": check.bound(written), "delay": delay,
            "load": load, "label": "grid"}
    assert judged(case, pins, tmp_path)["pass"]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def build_with(tmp_path, source):
    target = library_path(tmp_path, CORNER.name)
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    return tmp_path


def test_missing_library_is_an_error(tmp_path, capsys):
    assert cli(["verify", "constraints", "--corner", CORNER.name, "--build", str(tmp_path)]) == 2
    assert "no Liberty for tt_025C_1v80" in capsys.readouterr().err


def bare_latch(tmp_path):
    """A build whose written latch holds no constraint table."""
    text = HAND.read_text()
    start = text.index('      timing () {\n        related_pin : "SLEEP_B";\n        timing_type : "setup_falling"')
    end = text.index('    pin ("SLEEP_B")')
    text = text[:start] + "    }\n" + text[end:]
    start = text.index('      timing () {\n        related_pin : "SLEEP_B";\n        timing_type : "min_pulse_width"')
    end = text.index('    pin ("Q")')
    text = text[:start] + "    }\n" + text[end:]
    source = tmp_path / "bare.lib"
    source.write_text(text)
    return build_with(tmp_path / "build", source)


def test_latch_without_tables_or_misses_fails(tmp_path, capsys):
    build = bare_latch(tmp_path)
    assert read_kit_cell(LATCH, CORNER.name).storage
    assert cli(["verify", "constraints", "--corner", CORNER.name, "--build", str(build)]) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL: no miss in the summary") == 5
    report = json.loads((build / "report" / f"verify_constraints_{CORNER.name}.json").read_text())
    assert report["status"] == "FAIL" and len(report["without_miss"]) == 5


@pytest.mark.parametrize("listed, status", [(5, 0), (4, 1)])
def test_latch_whose_tables_all_stand_as_misses(tmp_path, capsys, listed, status):
    build = bare_latch(tmp_path)
    cases = check.expected_keys(CORNER, LATCH, "D", "SLEEP_B")
    misses = [{"key": key, "reason": "left out: measured miss"} for key in list(cases.values())[:listed]]
    (build / "report").mkdir()
    (build / "report" / f"summary_{CORNER.name}.json").write_text(json.dumps({"misses": misses}))
    assert cli(["verify", "constraints", "--corner", CORNER.name, "--build", str(build)]) == status
    assert capsys.readouterr().out.count("FAIL: no miss in the summary") == 5 - listed


def test_library_without_a_latch_fails(tmp_path, capsys):
    text = HAND.read_text().replace("sky130_fd_sc_hd__lpflow_inputisolatch_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    source = tmp_path / "other.lib"
    source.write_text(text)
    build = build_with(tmp_path / "build", source)
    assert not read_kit_cell("sky130_fd_sc_hd__lpflow_inputiso1p_1", CORNER.name).storage
    assert cli(["verify", "constraints", "--corner", CORNER.name, "--build", str(build)]) == 1
    assert "no latch in the written library" in capsys.readouterr().out


def test_pulse_of_0_ps_is_judged_without_its_clock_crossings(sample, tmp_path):
    # a written width of 1 ps: the minus run is a pulse of 0 ps, a triangle that only
    # touches the threshold, and both runs are far too short to store D
    cases, _, _, (data, enable, output, kit_of) = check.plan_cell(sample, LATCH, CORNER, {})
    pair = [dict(case, written=1 * PS, bound=2 * PS) for case in cases if case["check"] == "pulse"][:2]
    assert {case["edge"] for case in pair} == {"rise", "fall"}
    verdicts, _ = check.simulate(pair, (data, enable, output), LATCH, CORNER, kit_of, timing.Thresholds(), tmp_path, 2)
    records = [check.case_record(case, {offset: verdicts[(number, offset)] for offset in ("plus", "minus")})
               for number, case in enumerate(pair)]
    assert all(not record["runs"][offset]["pass"] for record in records for offset in ("plus", "minus"))
    assert not check.pulse_record(records)["pass"]
