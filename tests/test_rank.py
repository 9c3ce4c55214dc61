# ----------------------------------------------------------------------------
# test_rank.py : rank figures, leakage CSV reading and the rank gate
# ----------------------------------------------------------------------------

import csv
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from arc_ledger import rank
from arc_ledger.rank import POOLED, Figure, Measured, RankError


ROOT      = Path(__file__).resolve().parents[1]
LEAKAGE   = Path(__file__).parent / "fixtures" / "rank" / "leakage_tt_025C_1v80.csv"
CORNER    = "tt_025C_1v80"
INVERTER  = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
SUPPLIES  = {"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
             "VPWR": "primary_power"}
CELLS     = {INVERTER: (["!A", "A"], SUPPLIES)}
FIGURES   = object()
REASON    = "held open for the rank study"


@dataclass(frozen=True)
class State:
    when:  str
    stack: float
    gidl:  float

    def stack_current(self, figures):
        assert figures is FIGURES
        return self.stack

    def gidl_current(self, figures):
        assert figures is FIGURES
        return self.gidl


def states(stack, gidl=None):
    return [State(f"S{index}", value, (gidl or stack)[index]) for index, value in enumerate(stack)]


# ----------------------------------------------------------------------------
# Spearman near the bound
# ----------------------------------------------------------------------------

# Ten states without ties give 1 - 6 D / 990 = 1 - D / 165 for a rank distance D.
# Swapping ranks 1 and 5 gives D = 32, and one more adjacent swap D = 34.
TEN = list(range(1, 11))


@pytest.mark.parametrize("predicted, measured, value, miss", [
    ([1, 2, 4, 3],                      [1, 2, 3, 4], 0.8,          False),
    ([2, 1, 3, 4, 5],                   [1, 2, 3, 4, 5], 0.9,       False),
    ([5, 2, 3, 4, 1, 6, 7, 8, 9, 10],   TEN,          1 - 32 / 165, False),
    ([5, 2, 3, 4, 1, 6, 8, 7, 9, 10],   TEN,          1 - 34 / 165, True),
    ([4, 3, 2, 1],                      [1, 2, 3, 4], -1.0,         True),
])
def test_spearman_near_the_bound(predicted, measured, value, miss):
    figure, reason = rank.spearman(predicted, measured)
    assert figure == round(value, rank.DIGITS) and reason == ""
    assert Figure(CORNER, INVERTER, "stack", len(predicted), figure).miss is miss


def test_spearman_is_on_ranks_not_values():
    assert rank.spearman([1e-15, 2e-15, 9e-9, 3e-15], [1e-12, 2e-12, 3e-12, 4e-12])[0] == 0.8


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

# Pearson of the average ranks, worked out. Ranks (1, 2.5, 2.5, 4) against (1, 3, 2, 4)
# give 4.5 / sqrt(4.5 * 5) = sqrt(0.9), where the tie-free formula would give 0.95.
# Ranks (2, 2, 2, 4, 5) against (1, 2, 3, 5, 4) give 7 / sqrt(8 * 10), a miss, where
# the tie-free formula would give exactly 0.8, a pass.
@pytest.mark.parametrize("predicted, measured, value, miss", [
    ([1, 2, 2, 3],    [1, 3, 2, 4],    math.sqrt(0.9),      False),
    ([1, 1, 1, 2, 3], [1, 2, 3, 5, 4], 7 / math.sqrt(80),   True),
    ([1, 2, 3, 4],    [5, 5, 6, 6],    math.sqrt(0.8),      False),
])
def test_ties_take_average_ranks(predicted, measured, value, miss):
    figure, _ = rank.spearman(predicted, measured)
    assert figure == round(value, rank.DIGITS)
    assert Figure(CORNER, INVERTER, "gidl", len(predicted), figure).miss is miss


# ----------------------------------------------------------------------------
# Constant sides
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, measured, side", [
    ([2e-12, 2e-12, 2e-12], [1e-12, 2e-12, 3e-12], "predicted"),
    ([1e-12, 2e-12, 3e-12], [4e-12, 4e-12, 4e-12], "ngspice"),
    ([0.0, 0.0, 0.0],       [0.0, 0.0, 0.0],       "predicted"),
])
def test_constant_side_is_undefined_and_a_miss(predicted, measured, side):
    assert rank.spearman(predicted, measured) == (None, f"the {side} side is constant")
    measured = {(CORNER, INVERTER, f"S{index}"): Measured(value, "") for index, value in enumerate(measured)}
    found = rank.corner_figures(CORNER, [INVERTER], {INVERTER: states(predicted)}, measured, FIGURES)
    cell = found[0]
    assert (cell.subject, cell.predictor, cell.value) == (INVERTER, "stack", None)
    assert cell.miss
    assert cell.text() == f"undefined over 3 states (the {side} side is constant)"


def test_single_state_is_undefined():
    assert rank.spearman([1.0], [2.0]) == (None, "1 state")
    with pytest.raises(RankError, match="2 predicted against 3 measured states"):
        rank.spearman([1.0, 2.0], [1.0, 2.0, 3.0])


# ----------------------------------------------------------------------------
# Figures of a corner
# ----------------------------------------------------------------------------

def test_corner_figures_per_cell_and_pooled():
    predictions = {"cell_a": states([1, 2, 3], [1, 3, 2]), "cell_b": states([3, 1, 2, 4])}
    measured = {(CORNER, "cell_a", f"S{index}"): Measured(value, "") for index, value in enumerate([10, 20, 30])}
    measured |= {(CORNER, "cell_b", f"S{index}"): Measured(value, "") for index, value in enumerate([40, 5, 6, 50])}
    found = rank.corner_figures(CORNER, ["cell_a", "cell_b"], predictions, measured, FIGURES)
    table = {(figure.subject, figure.predictor): (figure.states, figure.value) for figure in found}
    assert table == {
        ("cell_a", "stack"): (3, 1.0),
        ("cell_a", "gidl"):  (3, 0.5),
        ("cell_b", "stack"): (4, 1.0),
        ("cell_b", "gidl"):  (4, 1.0),
        (POOLED, "stack"):   (7, rank.spearman([1, 2, 3, 3, 1, 2, 4], [10, 20, 30, 40, 5, 6, 50])[0]),
        (POOLED, "gidl"):    (7, rank.spearman([1, 3, 2, 3, 1, 2, 4], [10, 20, 30, 40, 5, 6, 50])[0]),
    }
    assert [figure.key for figure in found][-1] == f"rank:{CORNER}:pooled:gidl"


def test_lost_state_leaves_the_cell_out_of_the_pool():
    predictions = {"cell_a": states([1, 2, 3]), "cell_b": states([1, 2, 3, 4])}
    measured = {(CORNER, "cell_a", f"S{index}"): Measured(value, "") for index, value in enumerate([1, 2, 3])}
    measured |= {(CORNER, "cell_b", f"S{index}"): Measured(value, "") for index, value in enumerate([1, 2, 3, 4])}
    measured[(CORNER, "cell_b", "S2")] = Measured(3, "no operating point")
    found = rank.corner_figures(CORNER, ["cell_a", "cell_b"], predictions, measured, FIGURES)
    lost = [figure for figure in found if figure.subject == "cell_b"]
    assert [figure.predictor for figure in lost] == ["stack", "gidl"]
    for figure in lost:
        assert figure.value is None and figure.miss and figure.states == 4
        assert figure.reason == "state lost, S2: no operating point"
    pooled = [figure for figure in found if figure.subject == POOLED]
    assert [(figure.states, figure.value) for figure in pooled] == [(3, 1.0), (3, 1.0)]


# ----------------------------------------------------------------------------
# Lowest cell figure
# ----------------------------------------------------------------------------

def figure(subject, value, predictor="stack", corner=CORNER):
    return Figure(corner, subject, predictor, 4, value, "" if value is not None else "the predicted side is constant")


@pytest.mark.parametrize("first, second, lowest", [
    (("cell_a", 0.5), ("cell_b", 0.7), "cell_a"),
    (("cell_b", 0.7), ("cell_a", 0.5), "cell_a"),
    (("cell_a", 0.7), ("cell_b", 0.5), "cell_b"),
    (("cell_b", 0.5), ("cell_a", 0.7), "cell_b"),
    (("cell_a", None), ("cell_b", -1.0), "cell_a"),
    (("cell_b", -1.0), ("cell_a", None), "cell_a"),
    (("cell_a", -1.0), ("cell_b", None), "cell_b"),
    (("cell_b", None), ("cell_a", -1.0), "cell_b"),
])
def test_lowest_cell_figure_in_both_orders(first, second, lowest):
    found = rank.lowest([figure(*first), figure(POOLED, -1.0), figure(*second)])
    assert list(found) == [(CORNER, "stack")]
    assert found[(CORNER, "stack")].subject == lowest


def test_lowest_is_per_corner_and_predictor():
    figures = [figure("cell_a", 0.5), figure("cell_b", 0.9, "gidl"), figure("cell_c", 0.1, corner="ff_100C_1v95"),
               figure("cell_a", 0.2, "gidl")]
    found = rank.lowest(figures)
    assert {place: low.subject for place, low in found.items()} == {
        (CORNER, "stack"): "cell_a", (CORNER, "gidl"): "cell_a", ("ff_100C_1v95", "stack"): "cell_c"}


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

GATED = [figure("cell_a", 0.4), figure("cell_a", 0.9, "gidl"), figure("cell_b", None),
         figure("cell_b", 0.8, "gidl"), figure(POOLED, 0.79)]


@pytest.mark.parametrize("rows, left", [
    ([],                                                 ["cell_a:stack", "cell_b:stack", "pooled:stack"]),
    ([f"rank:{CORNER}:cell_a:stack"],                    ["cell_b:stack", "pooled:stack"]),
    ([f"rank:{CORNER}:*:stack"],                         []),
    ([f"rank:{CORNER}:cell_b:*", f"rank:*:pooled:*"],    ["cell_a:stack"]),
    (["rank:ff_100C_1v95:*", f"rank:{CORNER}:cell_a"],   ["cell_a:stack", "cell_b:stack", "pooled:stack"]),
])
def test_unlisted_misses(rows, left):
    assert [figure.key for figure in rank.unlisted(GATED, rows)] == [f"rank:{CORNER}:{key}" for key in left]


@pytest.mark.parametrize("row, complete, why", [
    (f"rank:{CORNER}:cell_a:gidl",  False, f"covers rank:{CORNER}:cell_a:gidl, which passes at 0.900 over 4 states"),
    (f"rank:{CORNER}:cell_b:*",     False, f"covers rank:{CORNER}:cell_b:gidl, which passes at 0.800 over 4 states"),
    (f"rank:{CORNER}:*",            True,  f"covers rank:{CORNER}:cell_a:gidl, which passes at 0.900 over 4 states"),
    ("rank:ff_100C_1v95:*",         True,  "covers no figure of the study"),
    ("rank:ff_100C_1v95:*",         False, None),
    (f"rank:{CORNER}:*:stack",      True,  None),
    (f"rank:{CORNER}:cell_b:stack", False, None),
])
def test_wrong_rows(row, complete, why):
    assert rank.wrong_rows(GATED, [row], complete) == ([(row, why)] if why else [])


def test_rank_rows_keep_rank_keys_only(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text(f"plan:predict  {REASON}\nrank:{CORNER}:*:stack  {REASON}\n")
    assert rank.rank_rows(listing) == {f"rank:{CORNER}:*:stack": REASON}


# ----------------------------------------------------------------------------
# Leakage CSV
# ----------------------------------------------------------------------------

def inverter_lines():
    lines = LEAKAGE.read_text().splitlines()
    return [lines[0]] + [line for line in lines[1:] if f",{INVERTER}," in line]


def edited(lines, number, column, value):
    fields = lines[number].split(",")
    fields[lines[0].split(",").index(column)] = value
    return lines[:number] + [",".join(fields)] + lines[number + 1:]


def without_column(lines, column):
    rows = list(csv.reader(lines))
    place = rows[0].index(column)
    return [",".join(row[:place] + row[place + 1:]) for row in rows]


def read(tmp_path, lines, corners=(CORNER,)):
    path = tmp_path / "leakage_corners.csv"
    path.write_text("\n".join(lines) + "\n")
    return rank.read_leakage(path, CELLS, list(corners))


def test_leakage_sums_every_raised_pin(tmp_path):
    lines = edited(inverter_lines(), 9, "lost", "no operating point")
    found = read(tmp_path, lines)
    assert set(found) == {(CORNER, INVERTER, "!A"), (CORNER, INVERTER, "A")}
    assert found[(CORNER, INVERTER, "!A")].current == pytest.approx(8.042072e-14 + 4.163336e-17, rel=1e-12, abs=0)
    assert found[(CORNER, INVERTER, "A")].current == pytest.approx(1.371395e-14 + 4.52733e-12, rel=1e-12, abs=0)
    assert (found[(CORNER, INVERTER, "!A")].lost, found[(CORNER, INVERTER, "A")].lost) == ("", "no operating point")


# Rows 1 to 5 are state !A, rows 6 to 10 state A, each KAPWR VGND VNB VPB VPWR.
@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if f",{INVERTER},A," not in line],
                                                    f"no row for {CORNER} {INVERTER} A KAPWR"),
    (lambda lines: lines[:9] + lines[10:],          f"no row for {CORNER} {INVERTER} A VPB"),
    (lambda lines: lines[:2] + lines[3:],           f"no row for {CORNER} {INVERTER} !A VGND"),
    (lambda lines: edited(lines, 9, "current_gmin_free_A", "abc"), "garbled current 'abc'"),
    (lambda lines: edited(lines, 9, "current_gmin_free_A", "nan"), "garbled current 'nan'"),
    (lambda lines: edited(lines, 9, "current_gmin_free_A", "inf"), "garbled current 'inf'"),
    (lambda lines: edited(lines, 9, "current_gmin_free_A", "-inf"), "garbled current '-inf'"),
    (lambda lines: edited(lines, 9, "current_gmin_free_A", ""), "garbled current ''"),
    (lambda lines: lines[:9] + [lines[9].rsplit(",", 1)[0]] + lines[10:], ":10: row has 12 fields, the header names 13"),
    (lambda lines: lines[:9] + [lines[9].rsplit(",", 5)[0]] + lines[10:], ":10: row has 8 fields, the header names 13"),
    (lambda lines: lines[:9] + [lines[9] + ",yes"] + lines[10:], ":10: row has 14 fields, the header names 13"),
    (lambda lines: lines + [lines[4]],              f"{CORNER} {INVERTER} !A VPB is given twice"),
    (lambda lines: edited(lines, 3, "cell", "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"),
                                                    "cell 'sky130_fd_sc_hd__lpflow_clkinvkapwr_4' is not among"),
    (lambda lines: edited(lines, 3, "when", "B"),  f"{INVERTER} has no state 'B'"),
    (lambda lines: edited(lines, 3, "corner", "nokit_025C_1v80"), ":4: unknown corner 'nokit_025C_1v80'"),
    (lambda lines: lines[:3] + ["", lines[3].replace(",-", ",x")] + lines[4:], ":5: garbled current"),
    (lambda lines: edited(lines, 4, "pg_type", "pwell"),
                                                    f"{INVERTER} pg_pin 'VPB' of pg_type 'pwell' is not a pin"),
    (lambda lines: edited(lines, 5, "pg_pin", "VPWRIN"),
                                                    f"{INVERTER} pg_pin 'VPWRIN' of pg_type 'primary_power' is not"),
    (lambda lines: without_column(lines, "current_gmin_free_A"), "no column current_gmin_free_A"),
    (lambda lines: without_column(lines, "lost"),   "no column lost"),
    (lambda lines: [],                              "no column corner, cell, when, pg_pin, pg_type, current_gmin"),
])
def test_garbled_leakage_fails(tmp_path, change, message):
    with pytest.raises(RankError, match=message.replace("(", r"\(")):
        read(tmp_path, list(change(inverter_lines())))


def test_leakage_of_a_corner_left_out_fails(tmp_path):
    with pytest.raises(RankError, match=f"no row for ss_n40C_1v44 {INVERTER} !A KAPWR"):
        read(tmp_path, inverter_lines(), [CORNER, "ss_n40C_1v44"])


def test_missing_leakage_file_fails(tmp_path):
    with pytest.raises(RankError, match="no leakage report; run the leakage characterisation first"):
        rank.read_leakage(tmp_path / "leakage_corners.csv", CELLS, [CORNER])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def study(build, pending, *words):
    command = [sys.executable, "-m", "arc_ledger", "study", "rank", "--corner", CORNER, "--jobs", "1",
               "--build", str(build), "--pending", str(pending), *words]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def listing(path, keys):
    path.write_text("".join(f"{key}  {REASON}\n" for key in keys))
    return path


@pytest.fixture(scope="module")
def first_run(tmp_path_factory):
    """Build folder and figures of one run without the gate."""
    build = tmp_path_factory.mktemp("rank") / "build"
    (build / "report").mkdir(parents=True)
    (build / "report" / "leakage_corners.csv").write_text(LEAKAGE.read_text())
    result = study(build, listing(build.parent / "pending", []))
    assert result.returncode == 0, result.stderr
    with open(build / "study" / "rank.csv", newline="") as handle:
        figures = list(csv.DictReader(handle))
    assert len(figures) == 14
    return build, figures


def misses(figures):
    return [f"rank:{row['corner']}:{row['subject']}:{row['predictor']}" for row in figures if row["miss"] == "yes"]


@pytest.mark.parametrize("words, message", [
    (["--corner", "tt_999C_9v99"], "error: study rank: unknown corner tt_999C_9v99; the kit ships"),
    (["--leakage", "garbled"],     "garbled current 'abc'"),
])
def test_command_line_input_error_exits_2(tmp_path, words, message):
    lines = LEAKAGE.read_text().splitlines()
    (tmp_path / "garbled").write_text("\n".join(edited(lines, 40, "current_gmin_free_A", "abc")) + "\n")
    words = [str(tmp_path / word) if word == "garbled" else word for word in words]
    result = study(tmp_path / "build", listing(tmp_path / "pending", []), *words)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "build" / "study").exists()


def test_gate_fails_on_an_unlisted_miss(first_run, tmp_path):
    build, figures = first_run
    keys = misses(figures)
    assert keys
    result = study(build, listing(tmp_path / "pending", keys[1:]), "--gate")
    assert result.returncode == 1
    assert f"unlisted rank figure {keys[0]}: " in result.stdout
    assert result.stdout.count("unlisted rank figure") == 1


def test_gate_fails_on_a_row_over_a_passing_figure(first_run, tmp_path):
    build, figures = first_run
    passing = next(f"rank:{row['corner']}:{row['subject']}:{row['predictor']}" for row in figures if not row["miss"])
    result = study(build, listing(tmp_path / "pending", [*misses(figures), passing]), "--gate")
    assert result.returncode == 1
    assert f"rank row {passing} in {tmp_path / 'pending'}: covers {passing}, which passes at " in result.stdout


def test_gate_passes_when_every_miss_is_listed(first_run, tmp_path):
    build, figures = first_run
    keys = misses(figures)
    result = study(build, listing(tmp_path / "pending", keys), "--gate")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{len(keys)} under 0.8 or undefined and listed, 0 not listed" in result.stdout
    with open(build / "study" / "rank.csv", newline="") as handle:
        assert list(csv.DictReader(handle)) == figures
