# ----------------------------------------------------------------------------
# test_constraints.py : latch setup, hold and pulse width searches
# ----------------------------------------------------------------------------

import concurrent.futures
import subprocess
import threading
from types import SimpleNamespace

import numpy as np
import pytest

from arc_ledger import constraints, corners, flow, kit, spice
from arc_ledger.constraints import (DELAY_LIMIT, EVALUATIONS, SWING_SHARE, ConstraintError, Lockstep,
                                    Outcome, Plan, Point, assemble, figure_value, measure, search, stopping_width,
                                    table_keys, timeline)
from arc_ledger.liberty.header import read_header
from arc_ledger.model import Table
from arc_ledger.timing import Thresholds

LATCH   = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER  = "tt_025C_1v80"
PS      = 1e-12
FF      = 1e-15

# a hand-made D-to-Q table whose entries all differ
SLEWS   = [10 * PS, 100 * PS, 700 * PS, 1500 * PS]
LOADS   = [0.5 * FF, 5 * FF, 50 * FF]
RISE    = [[90, 150, 600], [95, 160, 610], [120, 185, 640], [150, 220, 700]]
FALL    = [[210, 260, 700], [215, 270, 715], [260, 310, 760], [330, 380, 830]]
ENABLES = [10 * PS, 200 * PS, 900 * PS, 1500 * PS]


class Written:
    """An arc's written tables, as the flow hands them over."""

    def __init__(self, arc, index_1, rise, fall):
        self.arc, self.index_1, self.index_2 = arc, list(index_1), list(LOADS)
        self.rise, self.fall = np.array(rise) * PS, np.array(fall) * PS

    def tables(self):
        return {"cell_rise": Table(np.array(self.index_1), np.array(self.index_2), self.rise),
                "cell_fall": Table(np.array(self.index_1), np.array(self.index_2), self.fall)}


@pytest.fixture(scope="module")
def latch():
    header = read_header(kit.liberty_path("sky130_fd_sc_hd", CORNER))
    _, logic = flow.analyse(LATCH, header)
    data_arc = next(arc for arc in logic.arcs if arc.related == "D")
    enable_arc = next(arc for arc in logic.arcs if arc.related == "SLEEP_B")
    arcs = [Written(data_arc, SLEWS, RISE, FALL), Written(enable_arc, ENABLES, RISE, FALL)]
    corner = corners.corner(CORNER)
    plan = Plan(logic, corner, arcs[0], arcs[1], Thresholds.from_header(header.thresholds))
    # every table of the plan, whatever the corner's left-out tables are
    plan.left_out = {}
    return SimpleNamespace(logic=logic, corner=corner, arcs=arcs, plan=plan)


# ----------------------------------------------------------------------------
# Plan: slews, d and brackets
# ----------------------------------------------------------------------------

def test_axes_leave_out_the_second_slew(latch):
    assert latch.plan.data_slews == [10 * PS, 700 * PS, 1500 * PS]
    assert latch.plan.enable_slews == [10 * PS, 900 * PS, 1500 * PS]
    assert latch.plan.load == LOADS[0]


@pytest.mark.parametrize("index, axis", [
    ([10, 20.5, 41.9, 85.6, 175.2, 358.4, 733.2, 1500], [10, 41.9, 85.6, 175.2, 358.4, 733.2, 1500]),
    ([10, 20.5, 41.9, 85.6, 175.2, 358.4, 733.2, 1116.6, 1500], [10, 41.9, 85.6, 175.2, 358.4, 733.2, 1116.6, 1500]),
    ([10, 24.3, 5000], [10, 5000]),
])
def test_constraint_axis_is_the_index_without_its_second_slew(index, axis):
    assert constraints.constraint_axis([value * PS for value in index]) == pytest.approx([value * PS for value in axis],
                                                                                         rel=1e-9, abs=0)


def test_index_of_two_slews_has_no_axis():
    with pytest.raises(ConstraintError, match="leaves no constraint axis"):
        constraints.constraint_axis([1e-11, 1e-9])


def test_given_axes_take_d_straight_between_index_slews(latch):
    plan = Plan(latch.logic, latch.corner, latch.arcs[0], latch.arcs[1], axes=([10 * PS, 555 * PS], [400 * PS, 1100 * PS]))
    assert plan.enable_slews == [10 * PS, 555 * PS] and plan.data_slews == [400 * PS, 1100 * PS]
    # 400 ps lies halfway from 100 ps to 700 ps, 1100 ps halfway from 700 ps to 1500 ps
    assert plan.delay(Point("setup", "rise", 10 * PS, 400 * PS)) == pytest.approx(107.5 * PS, rel=1e-9, abs=0)
    assert plan.delay(Point("setup", "fall", 10 * PS, 1100 * PS)) == pytest.approx(295 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("slew", [9 * PS, 1501 * PS])
def test_given_axes_outside_the_index_fail(latch, slew):
    with pytest.raises(ConstraintError, match="outside the D-to-Q index"):
        Plan(latch.logic, latch.corner, latch.arcs[0], latch.arcs[1], axes=([10 * PS], [100 * PS, slew]))


def test_d_is_the_written_delay_at_the_smallest_load(latch):
    plan = latch.plan
    assert plan.delay(Point("setup", "rise", ENABLES[0], 700 * PS)) == pytest.approx(120 * PS, rel=1e-6, abs=0)
    assert plan.delay(Point("hold", "fall", ENABLES[0], 1500 * PS)) == pytest.approx(330 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("enable, data", [(10 * PS, 10 * PS), (1500 * PS, 1500 * PS), (10 * PS, 1500 * PS),
                                          (1500 * PS, 10 * PS)])
def test_bracket_from_the_point_ramps_at_both_ends_of_the_axes(latch, enable, data):
    plan = latch.plan
    ramp = lambda slew: slew / 0.6
    for edge, table in (("rise", RISE), ("fall", FALL)):
        d = table[SLEWS.index(data)][0] * PS
        reach = ramp(data) + ramp(enable) + 2 * d
        for figure in ("setup", "hold"):
            low, high = plan.bracket(Point(figure, edge, enable, data))
            assert (low, high) == (pytest.approx(-reach, rel=1e-6, abs=0), pytest.approx(reach, rel=1e-6, abs=0))
    pulse = plan.bracket(Point("pulse", "fall", enable, SLEWS[0]))
    assert pulse == (0.0, pytest.approx(ramp(enable) + 4 * FALL[0][0] * PS, rel=1e-6, abs=0))


def test_points_cover_the_tables(latch):
    points = latch.plan.points()
    assert len(points) == 42
    assert sum(point.figure == "pulse" for point in points) == 6


def test_a_left_out_pulse_width_is_not_searched_and_stands_as_a_miss(latch, monkeypatch):
    monkeypatch.setattr(constraints, "LEFT_OUT", {(CORNER, "pulse", None): "measured miss 9.9 ps"})
    plan = Plan(latch.logic, latch.corner, latch.arcs[0], latch.arcs[1])
    points = plan.points()
    assert len(points) == 42 - 6 and all(point.figure != "pulse" for point in points)
    outcomes = {point: Outcome(point, plan.bracket(point)) for point in points}
    for outcome in outcomes.values():
        outcome.value = 10 * PS
    groups, misses = assemble(plan, outcomes, table_keys(latch.logic, CORNER))
    assert misses == [(table_keys(latch.logic, CORNER)[("pulse", None)], "left out: measured miss 9.9 ps")]
    assert sorted(group.timing_type for _, group in groups) == ["hold_falling", "setup_falling"]


@pytest.mark.parametrize("left_out", [("setup", "rise"), ("hold", "fall")])
def test_a_left_out_table_is_not_searched_and_stands_as_a_miss(latch, monkeypatch, left_out):
    monkeypatch.setattr(constraints, "LEFT_OUT", {(CORNER, *left_out): "measured miss 9.9 ps",
                                                  ("tt_100C_1v80", "pulse", None): "another corner"})
    plan = Plan(latch.logic, latch.corner, latch.arcs[0], latch.arcs[1])
    points = plan.points()
    assert len(points) == 42 - 9
    assert not any((point.figure, point.edge) == left_out for point in points)
    outcomes = {point: Outcome(point, plan.bracket(point)) for point in points}
    for outcome in outcomes.values():
        outcome.value = 10 * PS
    groups, misses = assemble(plan, outcomes, table_keys(latch.logic, CORNER))
    assert misses == [(table_keys(latch.logic, CORNER)[left_out], "left out: measured miss 9.9 ps")]
    kinds = {group.timing_type: group for _, group in groups}
    table_name = "rise_constraint" if left_out[1] == "rise" else "fall_constraint"
    other = "fall_constraint" if left_out[1] == "rise" else "rise_constraint"
    written = kinds[f"{left_out[0]}_falling"]
    assert getattr(written, table_name) is None and getattr(written, other) is not None
    assert kinds["min_pulse_width"].rise_constraint is not None


def test_table_keys_name_pin_type_and_table(latch):
    keys = table_keys(latch.logic, CORNER)
    assert keys[("setup", "rise")] == f"constraint:{CORNER}:{LATCH}:setup_falling:D:rise_constraint"
    assert keys[("hold", "fall")] == f"constraint:{CORNER}:{LATCH}:hold_falling:D:fall_constraint"
    assert keys[("pulse", None)] == f"constraint:{CORNER}:{LATCH}:min_pulse_width:SLEEP_B:rise_constraint"


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_waveform_times_rise_at_both_bracket_ends(latch):
    plan = latch.plan
    for point in plan.points():
        low, high = plan.bracket(point)
        for offset in (low, (low + high) / 2, high):
            instance = timeline(plan, point, offset)
            for wave in (instance.enable, instance.data):
                times = [moment for moment, _ in wave]
                assert times[0] == 0 and all(later > earlier for earlier, later in zip(times, times[1:]))
            assert instance.close < instance.settle <= instance.stop


@pytest.mark.parametrize("figure", ["setup", "hold", "pulse"])
def test_written_figure_is_the_offset_from_the_close(latch, figure):
    point = next(point for point in latch.plan.points() if point.figure == figure and point.edge == "rise")
    for offset in (-37 * PS, 0.0, 81 * PS):
        if figure == "pulse" and offset < 0:
            continue
        assert figure_value(timeline(latch.plan, point, offset)) == pytest.approx(offset, abs=1e-18)


def test_setup_moves_data_before_the_falling_enable(latch):
    point = Point("setup", "rise", 200 * PS, 10 * PS)
    instance = timeline(latch.plan, point, 50 * PS)
    closing = [(moment, level) for moment, level in instance.enable[-2:]]
    assert closing[0][1] > closing[1][1]
    assert instance.moved == pytest.approx((closing[0][0] + closing[1][0]) / 2 - 50 * PS, rel=1e-6, abs=0)


def test_pulse_shorter_than_its_ramp_is_a_triangle(latch):
    point = Point("pulse", "rise", 1500 * PS, 10 * PS)
    instance = timeline(latch.plan, point, 100 * PS)
    start, apex, end = instance.enable[-3:]
    assert end[0] - start[0] == pytest.approx(1500 * PS / 0.6 + 100 * PS, rel=1e-6, abs=0)
    assert apex[1] == pytest.approx(1.8 * (1500 / 0.6 + 100) / (2 * 1500 / 0.6), rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Measures on canned figures
# ----------------------------------------------------------------------------

def block_of(latch, instance, share=0.0, q_share=0.0, crossing_after=None):
    """Figures of a settled instance; share moves loop net l1 off its rail at the settle time."""
    plan = latch.plan
    rails = constraints.levels(plan, instance.stored if instance.point.figure == "hold" else instance.new)
    away = lambda rail, moved: rail + moved if rail == 0 else rail - moved
    block = {f"i0_{label}s": rail for label, rail in rails.items()}
    block["i0_l1s"] = away(rails["l1"], share * plan.vdd)
    block["i0_qhi"] = block["i0_qlo"] = rails["q"]
    block["i0_qlo" if rails["q"] else "i0_qhi"] = away(rails["q"], q_share * plan.vdd)
    if crossing_after is not None:
        block["i0_cross"] = instance.moved + crossing_after
    return block


def test_setup_measure_is_the_delay_less_its_limit(latch):
    instance = timeline(latch.plan, Point("setup", "rise", 200 * PS, 10 * PS), 80 * PS)
    d = latch.plan.delay(instance.point)
    value = measure(latch.plan, instance, block_of(latch, instance, crossing_after=0.9 * d), 0, "canned")
    assert value == pytest.approx(0.9 * d - DELAY_LIMIT * d, rel=1e-6, abs=0)
    late = measure(latch.plan, instance, block_of(latch, instance, crossing_after=1.15 * d), 0, "canned")
    assert late > 0


def test_setup_without_crossing_fails(latch):
    instance = timeline(latch.plan, Point("setup", "fall", 200 * PS, 10 * PS), -80 * PS)
    assert measure(latch.plan, instance, block_of(latch, instance), 0, "canned") > 0


@pytest.mark.parametrize("figure", ["setup", "hold", "pulse"])
def test_unsettled_point_fails(latch, figure):
    point = next(point for point in latch.plan.points() if point.figure == figure)
    instance = timeline(latch.plan, point, 60 * PS)
    crossing = 0.5 * latch.plan.delay(point) if figure == "setup" else None
    passing = block_of(latch, instance, share=SWING_SHARE - 0.005, crossing_after=crossing)
    failing = block_of(latch, instance, share=SWING_SHARE + 0.005, crossing_after=crossing)
    assert measure(latch.plan, instance, passing, 0, "canned") <= 0
    assert measure(latch.plan, instance, failing, 0, "canned") > 0


def test_hold_excursion_just_past_the_limit_fails(latch):
    instance = timeline(latch.plan, Point("hold", "rise", 200 * PS, 10 * PS), 20 * PS)
    inside = measure(latch.plan, instance, block_of(latch, instance, q_share=SWING_SHARE - 0.005), 0, "canned")
    outside = measure(latch.plan, instance, block_of(latch, instance, q_share=SWING_SHARE + 0.005), 0, "canned")
    assert inside == pytest.approx(-0.005 * latch.plan.vdd, rel=1e-6, abs=0)
    assert outside == pytest.approx(0.005 * latch.plan.vdd, rel=1e-6, abs=0)


@pytest.mark.parametrize("missing", ["i0_qhi", "i0_l0s", "i0_qs"])
def test_missing_figure_fails(latch, missing):
    instance = timeline(latch.plan, Point("hold", "rise", 200 * PS, 10 * PS), 20 * PS)
    block = block_of(latch, instance)
    del block[missing]
    with pytest.raises(ConstraintError, match=missing):
        measure(latch.plan, instance, block, 0, "canned")


def test_garbled_figure_fails(latch):
    instance = timeline(latch.plan, Point("setup", "rise", 200 * PS, 10 * PS), 20 * PS)
    block = block_of(latch, instance, crossing_after=float("nan"))
    with pytest.raises(ConstraintError, match="cross"):
        measure(latch.plan, instance, block, 0, "canned")


def test_garbled_deck_output_fails():
    with pytest.raises(spice.SpiceError, match="unreadable line"):
        spice.parse("@figures i0\ni0_qhi = 1.8\ni0_qlo = garbled\n@end\n")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def linear(root, slope=1.0):
    """Measure passing at and above root; evaluate takes a list of offsets."""
    calls = []

    def evaluate(offsets):
        calls.append(list(offsets))
        return [slope * (root - offset) for offset in offsets]
    return evaluate, calls


@pytest.mark.parametrize("root", [123.4 * PS, -56.7 * PS, 2.5 * PS])
def test_search_finds_a_known_root_on_its_passing_side(root):
    evaluate, calls = linear(root)
    outcome = search(Outcome(Point("setup", "rise", 0, 0), (-1e-9, 1e-9)), evaluate)
    assert outcome.miss is None
    assert root <= outcome.value <= root + stopping_width(outcome.value)
    assert outcome.failing < root
    assert outcome.value - outcome.failing <= stopping_width(outcome.value)
    assert calls[0] == [-1e-9, 1e-9]
    assert len(outcome.evaluations) <= EVALUATIONS


def test_search_on_a_step_stays_within_the_count():
    def evaluate(offsets):
        return [-0.1 if offset >= 37.3 * PS else 0.1 for offset in offsets]
    outcome = search(Outcome(Point("hold", "rise", 0, 0), (-5e-9, 5e-9)), evaluate)
    assert outcome.miss is None and 37.3 * PS <= outcome.value <= 38.3 * PS


@pytest.mark.parametrize("value, word", [(-1.0, "passes"), (1.0, "fails")])
def test_bracket_that_does_not_bracket_is_a_miss(value, word):
    outcome = search(Outcome(Point("hold", "rise", 0, 0), (-1e-9, 1e-9)), lambda offsets: [value] * len(offsets))
    assert outcome.value is None
    assert "does not bracket" in outcome.miss and word in outcome.miss
    assert "-1000.0 ps .. 1000.0 ps" in outcome.miss
    assert f"measure {value * 1e3:.1f} mV" in outcome.miss
    assert len(outcome.evaluations) == 2


def test_reversed_bracket_is_a_miss():
    evaluate, _ = linear(0.0, slope=-1.0)
    outcome = search(Outcome(Point("setup", "rise", 0, 0), (-1e-9, 1e-9)), evaluate)
    assert outcome.value is None and "does not bracket" in outcome.miss


def test_point_one_evaluation_short_of_the_count_is_a_miss(monkeypatch):
    evaluate, _ = linear(311.1 * PS)
    needed = len(search(Outcome(Point("pulse", "rise", 0, 0), (0.0, 2e-9)), evaluate).evaluations)
    monkeypatch.setattr(constraints, "EVALUATIONS", needed)
    assert search(Outcome(Point("pulse", "rise", 0, 0), (0.0, 2e-9)), evaluate).miss is None
    monkeypatch.setattr(constraints, "EVALUATIONS", needed - 1)
    outcome = search(Outcome(Point("pulse", "rise", 0, 0), (0.0, 2e-9)), evaluate)
    assert outcome.value is None and f"not resolved in {needed - 1} evaluations" in outcome.miss
    assert len(outcome.evaluations) == needed - 1


def test_stopping_width_is_the_larger_of_1_ps_and_1_percent():
    assert stopping_width(50 * PS) == pytest.approx(1 * PS, rel=1e-6, abs=0)
    assert stopping_width(-300 * PS) == pytest.approx(3 * PS, rel=1e-6, abs=0)
    assert stopping_width(101 * PS) == pytest.approx(1.01 * PS, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def resolved(latch, values):
    """Outcomes of every point of the plan, resolved at values(point)."""
    outcomes = {}
    for point in latch.plan.points():
        outcome = Outcome(point, latch.plan.bracket(point))
        outcome.value = values(point)
        outcomes[point] = outcome
    return outcomes


@pytest.mark.parametrize("longer", ["rise", "fall"])
def test_pulse_width_is_the_longer_of_the_two_edges(latch, longer):
    plan = latch.plan
    widths = {(edge, enable): (300 if edge == longer else 200) * PS + number * 10 * PS
              for number, enable in enumerate(plan.enable_slews) for edge in ("rise", "fall")}
    outcomes = resolved(latch, lambda point: widths.get((point.edge, point.enable_slew), 50 * PS))
    groups, misses = assemble(plan, outcomes, table_keys(latch.logic, CORNER))
    assert not misses
    pin, group = groups[-1]
    assert (pin, group.timing_type) == ("SLEEP_B", "min_pulse_width")
    assert group.fall_constraint is None and group.rise_constraint.index_2 is None
    assert group.rise_constraint.values == pytest.approx([300 * PS, 310 * PS, 320 * PS], rel=1e-6, abs=0)


def test_axis_order_is_enable_slew_then_data_slew(latch):
    plan = latch.plan
    outcomes = resolved(latch, lambda point: point.enable_slew + 2 * point.data_slew)
    groups, _ = assemble(plan, outcomes, table_keys(latch.logic, CORNER))
    setup = dict((group.timing_type, group) for _, group in groups)["setup_falling"]
    table = setup.rise_constraint
    assert list(table.index_1) == plan.enable_slews and list(table.index_2) == plan.data_slews
    assert table.values[2][0] == pytest.approx(plan.enable_slews[2] + 2 * plan.data_slews[0], rel=1e-6, abs=0)


def test_a_missed_point_leaves_its_table_out_and_names_it(latch):
    plan = latch.plan
    outcomes = resolved(latch, lambda point: 10 * PS)
    lost = Point("hold", "fall", plan.enable_slews[1], plan.data_slews[2])
    outcomes[lost].value, outcomes[lost].miss = None, "bracket -1.0 ps .. 1.0 ps does not bracket"
    groups, misses = assemble(plan, outcomes, table_keys(latch.logic, CORNER))
    hold = dict((group.timing_type, group) for _, group in groups)["hold_falling"]
    assert hold.fall_constraint is None and hold.rise_constraint is not None
    assert len(misses) == 1
    key, reason = misses[0]
    assert key.endswith("hold_falling:D:fall_constraint")
    assert "hold D fall at SLEEP_B 900.0 ps, D 1500.0 ps" in reason and "does not bracket" in reason


# ----------------------------------------------------------------------------
# Lockstep
# ----------------------------------------------------------------------------

def test_lockstep_gathers_each_step_into_decks_in_key_order():
    decks = []

    def run_decks(requests):
        decks.append([key for key, _ in requests])
        return [1e-10 - offset for _, offset in requests]

    def job(evaluate):
        first = evaluate([0.0, 1.0])
        second = evaluate([2.0])
        return first + second

    keys = [f"point{number:02d}" for number in range(8)]
    outcomes = Lockstep(run_decks).run({key: job for key in reversed(keys)})
    assert sorted(outcomes) == keys
    assert decks[0] == [key for key in keys for _ in range(2)]
    assert decks[1] == keys and len(decks) == 2


def test_lockstep_stops_every_search_on_a_deck_error():
    started = threading.Event()

    def run_decks(requests):
        started.set()
        raise spice.SpiceError("deck failed")

    def job(evaluate):
        return evaluate([0.0])

    with pytest.raises(spice.SpiceError, match="deck failed"):
        Lockstep(run_decks).run({number: job for number in range(5)})
    assert started.is_set()
    assert threading.active_count() < 5


# ----------------------------------------------------------------------------
# Second figure: a plain bisection over ngspice runs of the test's own deck
# ----------------------------------------------------------------------------

HAND_DECK = """* hand bisection of the latch setup
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9 gmin={gmin}
.temp {temperature}
{models}
{cell}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0
x1 d s vgnd vnb vpb vpwr q {name}
vs s 0 pwl(0 {vdd} {close_start} {vdd} {close_end} 0)
vd d 0 pwl(0 0 {data_start} 0 {data_end} {vdd} {back_start} {vdd} {back_end} 0)
cq q 0 {load}
.control
tran 1p {stop}
meas tran cross when v(q)={half} rise=1 td={data_start}
meas tran low min v(q) from={back_start} to={stop}
meas tran settled find v(q) at={settle}
meas tran inner find v(x1.a_476_47#) at={settle}
meas tran outer find v(x1.a_629_21#) at={settle}
quit
.endc
.end
"""


def hand_passes(latch, folder, enable_slew, data_slew, setup, d, run):
    """Whether D rising setup before SLEEP_B's falling 50% point is stored, the latch open at its operating point.

    Q must rise through 50% within 1.1 d of D's 50% point, stay above 90% of the supply while D
    falls back 2 d after the close, and Q and the two loop nets must lie within 10% of their
    rails at 3 (r_S + d) after the close.
    """
    vdd = latch.corner.vdd
    r_enable, r_data = enable_slew / 0.6, data_slew / 0.6
    close = 3e-9
    data_middle = close - setup
    back = max(data_middle + r_data / 2, close + r_enable / 2) + 2 * d
    settle = close + 3 * (r_enable + d)
    stop = max(settle, back + r_data) + 3 * d
    text = HAND_DECK.format(temperature=latch.corner.temperature, models=kit.model_lines(latch.corner.section),
                            cell=kit.subckt_text("sky130_fd_sc_hd", LATCH), vdd=vdd, name=LATCH,
                            gmin=f"{constraints.GMIN:g}", close_start=f"{close - r_enable / 2:.6g}",
                            close_end=f"{close + r_enable / 2:.6g}", data_start=f"{data_middle - r_data / 2:.6g}",
                            data_end=f"{data_middle + r_data / 2:.6g}", back_start=f"{back:.6g}",
                            back_end=f"{back + r_data:.6g}", load=f"{latch.plan.load:.6g}", stop=f"{stop:.6g}",
                            half=f"{vdd / 2:.6g}", settle=f"{settle:.6g}")
    deck = folder / f"hand{run}.sp"
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in output.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("cross", "low", "settled", "inner", "outer"):
            figures[words[0]] = float(words[2])
    assert {"low", "settled", "inner", "outer"} <= set(figures), output.stdout + output.stderr
    if "cross" not in figures:
        assert "out of interval" in output.stderr, output.stderr
        return False
    return (figures["cross"] - data_middle <= DELAY_LIMIT * d and figures["low"] >= 0.9 * vdd
            and figures["settled"] >= 0.9 * vdd and figures["inner"] <= 0.1 * vdd and figures["outer"] >= 0.9 * vdd)


def searched(plan, point, pool, folder):
    """(outcome, written figure) of the product's search of one point alone."""
    runner = constraints.Runner(plan, folder, pool)
    outcome = Lockstep(runner).run({point: lambda evaluate: search(Outcome(point, plan.bracket(point)),
                                                                  evaluate)})[point]
    assert outcome.miss is None
    return outcome, figure_value(timeline(plan, point, outcome.value))


def test_setup_against_a_hand_bisection(latch, tmp_path):
    plan = latch.plan
    point = Point("setup", "rise", plan.enable_slews[0], plan.data_slews[0])
    d = plan.delay(point)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        _, written = searched(plan, point, pool, tmp_path / "search")

    failing, passing = -300 * PS, 300 * PS
    assert hand_passes(latch, tmp_path, point.enable_slew, point.data_slew, passing, d, "p")
    assert not hand_passes(latch, tmp_path, point.enable_slew, point.data_slew, failing, d, "f")
    run = 0
    while passing - failing > 0.5 * PS:
        middle = (passing + failing) / 2
        if hand_passes(latch, tmp_path, point.enable_slew, point.data_slew, middle, d, run):
            passing = middle
        else:
            failing = middle
        run += 1
    assert written == pytest.approx(passing, abs=2 * PS)


def test_a_tenfold_lower_gmin_moves_the_setup_by_under_a_tenth_of_its_bound(latch, tmp_path, monkeypatch):
    # the setup of D falling at SLEEP_B 1.5 ns and D 10 ps (d = 210 ps), where the flat
    # push-out of a slow close makes the figure lean on gmin: searched to 0.02 ps at GMIN,
    # then run a tenth of its bound either side at GMIN / 10, and at 1e-13 S, where the latch
    # at rest needs some 0.5 ps less setup
    plan = Plan(latch.logic, latch.corner, latch.arcs[0], latch.arcs[1], axes=([1500 * PS], [10 * PS]))
    point = Point("setup", "fall", 1500 * PS, 10 * PS)
    monkeypatch.setattr(constraints, "ABSOLUTE_STOP", 0.02 * PS)
    monkeypatch.setattr(constraints, "RELATIVE_STOP", 0.0)
    monkeypatch.setattr(constraints, "EVALUATIONS", 40)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        outcome, written = searched(plan, point, pool, tmp_path / "search")
        assert 30 * PS < written < 50 * PS
        tenth = 0.1 * max(0.05 * abs(written), 2 * PS)

        def passes(gmin):
            monkeypatch.setattr(constraints, "GMIN", gmin)
            values = constraints.Runner(plan, tmp_path / f"gmin{gmin:g}", pool)([(point, outcome.value + tenth),
                                                                               (point, outcome.value - tenth)])
            return [value <= 0 for value in values]

        assert passes(constraints.GMIN / 10) == [True, False]
        assert passes(1e-13) == [True, True]


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def test_setup_fault_takes_the_open_time(tmp_path):
    from test_verify_leakage import FAULTS, patched_copy, run_python
    copy, environment = patched_copy(tmp_path, FAULTS / "setup_from_opening.patch")
    script = ("import json; from types import SimpleNamespace as S; from arc_ledger.constraints import figure_value; "
              "print(json.dumps(figure_value(S(point=S(figure='setup'), open=1e-9, close=4e-9, moved=3.9e-9))))")
    assert run_python(copy, environment, script) == pytest.approx(1e-9 - 3.9e-9, rel=1e-6, abs=0)
    clean = figure_value(SimpleNamespace(point=SimpleNamespace(figure="setup"), open=1e-9, close=4e-9, moved=3.9e-9))
    assert clean == pytest.approx(0.1e-9, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def test_flow_lists_the_misses_and_counts_the_runs(latch, monkeypatch, tmp_path):
    key = table_keys(latch.logic, CORNER)[("hold", "rise")]
    outcomes = {Point("setup", "rise", 0, 0): Outcome(Point("setup", "rise", 0, 0), (0, 1), [(0, 1)] * 13)}
    run = constraints.ConstraintRun(outcomes=outcomes, misses=[(key, "left out: bracket does not bracket")],
                                    transients=517, decks=90, core_seconds=201.04)
    calls = []
    monkeypatch.setattr(flow.constraints, "characterise", lambda *args: calls.append(args) or run)
    header = read_header(kit.liberty_path("sky130_fd_sc_hd", CORNER))
    latched = flow.CellResult(LATCH, view=latch.logic.view, logic=latch.logic)
    other = flow.CellResult("sky130_fd_sc_hd__lpflow_inputiso1p_1", logic=SimpleNamespace(latch=None))
    flow.time_constraints([latched, other], latch.corner, header, tmp_path, pool=None)
    assert len(calls) == 1 and calls[0][0] is latch.logic
    assert [(miss.key, miss.reason) for miss in latched.misses] == [(key, "left out: bracket does not bracket")]

    summary = flow.run_summary({LATCH: latched}, latch.corner, 1.0, 2, None, 0)
    assert (summary["constraint_points"], summary["constraint_transients"], summary["constraint_decks"],
            summary["constraint_core_seconds"], summary["constraint_most_evaluations"]) == (1, 517, 90, 201.0, 13)
    assert {"key": key, "reason": "left out: bracket does not bracket"} in summary["misses"]


def test_report_gives_every_point_with_its_figure_or_miss():
    found = Point("setup", "rise", 10 * PS, 700 * PS)
    lost = Point("pulse", "fall", 1500 * PS, 10 * PS)
    outcomes = {found: Outcome(found, (-1e-9, 1e-9), [(0, 1)] * 12, value=41 * PS, failing=40.5 * PS),
                lost: Outcome(lost, (0.0, 3e-9), [(0, -1), (3e-9, -1)], miss="bracket does not bracket")}
    run = constraints.ConstraintRun(outcomes=outcomes, written={found: 41 * PS})
    rows = [line.split(",") for line in constraints.report_text(CORNER, {LATCH: run}).splitlines()]
    assert rows[0][:4] == ["corner", "cell", "figure", "d_edge"] and len(rows) == 3
    pulse, setup = rows[1], rows[2]
    assert pulse[2:4] == ["pulse", "fall"] and pulse[5] == "" and pulse[8] == "2" and pulse[-1] == "bracket does not bracket"
    assert setup[2:6] == ["setup", "rise", "1e-11", "7e-10"] and setup[8:11] == ["12", "4.05e-11", "4.1e-11"]
