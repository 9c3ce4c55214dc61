# ----------------------------------------------------------------------------
# test_timing.py : window, refinement and bisection on model cells
# ----------------------------------------------------------------------------

import math
import re
from types import SimpleNamespace

import pytest

from arc_ledger import timing
from arc_ledger.timing import (AXIS_CAP, BISECTION_RATIO, CENTRE_ABSOLUTE, CENTRE_RELATIVE,
                               FIRST_LOAD, FIRST_SLEW, GRID_POINTS, PILOT_WINDOW,
                               START_DELAY, WINDOW_DOUBLINGS, ArcTiming, Fixture, Measured,
                               TimingError)

# 20 to 80% of a straight ramp with derate 1
SLEW_SHARE = 0.6

VDD     = 1.8
LIMIT   = 1.5e-9
MAX_CAP = 400e-15
LOGIC   = SimpleNamespace(view=SimpleNamespace(name="model_inv", inputs=["A"], outputs=["Y"]))
CORNER  = SimpleNamespace(name="tt_025C_1v80", vdd=VDD)
ARC     = SimpleNamespace(related="A", output="Y", sense="negative_unate", side={}, store={}, edge=False,
                          timing_type="combinational", name="A->Y when always")


def plain(edge, slew, load):
    """Delay and transition of a model inverter, bilinear in slew and load."""
    scale = 1.0 if edge == "rise" else 0.8
    return Measured(scale * (15e-12 + 0.35 * slew + 2.5e3 * load + 1.0e12 * slew * load),
                    scale * (8e-12 + 0.12 * slew + 3.5e3 * load))


# ----------------------------------------------------------------------------
# Deck reading for a model run_deck
# ----------------------------------------------------------------------------

RAMP    = re.compile(r"^alter @va\[pwl\] = \[ 0 (\S+) (\S+) \S+ (\S+) (\S+) \]$")
LOAD    = re.compile(r"^alter cy = (\S+)$")
TRAN    = re.compile(r"^tran \S+ (\S+)$")
FIGURES = re.compile(r"^echo @figures (\w+)$")


def transients(fixture):
    """[(name, input edge, slew, load, window)] read back from a fixture's deck lines."""
    found, current = [], {}
    for line in fixture.runs:
        if match := RAMP.match(line):
            low, start, end, high = (float(value) for value in match.groups())
            current["edge"] = "rise" if high > low else "fall"
            current["slew"] = (end - start) * SLEW_SHARE
        elif match := LOAD.match(line):
            current["load"] = float(match.group(1))
        elif match := TRAN.match(line):
            current["window"] = float(match.group(1)) - START_DELAY
        elif match := FIGURES.match(line):
            found.append((match.group(1), current["edge"], current["slew"], current["load"], current["window"]))
            current = {}
    return found


class ModelDeck:
    """Stands in for run_deck: a transient crosses once its window reaches what the point needs."""

    def __init__(self, needed, figures="none"):
        self.needed, self.figures = needed, figures
        self.decks = []

    def __call__(self, fixture, folder, stem, purpose):
        runs = transients(fixture)
        self.decks.append(runs)
        blocks = {}
        for name, edge, slew, load, window in runs:
            value = plain(edge, slew, load)
            if window < self.needed(edge, slew, load):
                blocks[name] = self.short(name, value)
            else:
                blocks[name] = {f"d_{name}": value.delay, f"t_{name}": value.transition}
        return blocks, f"{folder}/{stem}.log"

    def short(self, name, value):
        if self.figures == "none":
            return {}
        if self.figures == "delay":
            return {f"d_{name}": value.delay}
        return {f"d_{name}": value.delay, f"t_{name}": 0.0}


def close(first, second, tolerance=1e-5):
    return math.isclose(first, second, rel_tol=tolerance)


# ----------------------------------------------------------------------------
# Window of a point
# ----------------------------------------------------------------------------

def fixture():
    return Fixture(LOGIC, CORNER)


def expected_window(slew, value):
    return slew / SLEW_SHARE + 2 * (value.delay + value.transition)


def test_window_without_measured_point_is_ramp_plus_pilot():
    point = ("rise", 100e-12, 5e-15)
    other_edge = {("fall", 100e-12, 5e-15): Measured(30e-12, 40e-12)}
    assert timing.window_for(point, {}, fixture()) == pytest.approx(100e-12 / SLEW_SHARE + PILOT_WINDOW, rel=1e-6, abs=0)
    assert timing.window_for(point, other_edge, fixture()) == pytest.approx(100e-12 / SLEW_SHARE + PILOT_WINDOW, rel=1e-6, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_window_takes_nearest_in_log_space(reverse):
    # 50 fF is farther from 10 fF in farads but nearer in log space than 1 fF
    near, far = ("rise", 100e-12, 50e-15), ("rise", 100e-12, 1e-15)
    measured = {near: Measured(200e-12, 300e-12), far: Measured(20e-12, 30e-12)}
    if reverse:
        measured = dict(reversed(list(measured.items())))
    window = timing.window_for(("rise", 100e-12, 10e-15), measured, fixture())
    assert window == pytest.approx(expected_window(100e-12, measured[near]), rel=1e-6, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("slews, nearest", [((200e-12, 100e-12 / 3), 0), ((300e-12, 50e-12), 1)])
def test_window_takes_nearest_of_unequal_distances(reverse, slews, nearest):
    # slew ratios of 2 and 3 from the point, on either side of it
    candidates = [("fall", slew, 5e-15) for slew in slews]
    measured = {candidates[0]: Measured(40e-12, 60e-12), candidates[1]: Measured(400e-12, 600e-12),
                ("rise", 100e-12, 5e-15): Measured(1e-9, 1e-9)}
    if reverse:
        measured = dict(reversed(list(measured.items())))
    window = timing.window_for(("fall", 100e-12, 5e-15), measured, fixture())
    assert window == pytest.approx(expected_window(100e-12, measured[candidates[nearest]]), rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Window doubling
# ----------------------------------------------------------------------------

SLOW  = ("rise", 100e-12, 50e-15)
QUICK = ("fall", 100e-12, 5e-15)
FIRST = 100e-12 / SLEW_SHARE + PILOT_WINDOW


def windows_of(deck, point):
    return [window for runs in deck.decks for _, edge, slew, load, window in runs
            if edge == point[0] and close(slew, point[1]) and close(load, point[2])]


@pytest.mark.parametrize("doublings", [1, 2, 3])
@pytest.mark.parametrize("figures", ["none", "delay", "zero"])
def test_point_crosses_after_doublings(monkeypatch, doublings, figures):
    needed = FIRST * 2 ** (doublings - 1) * 1.5
    deck = ModelDeck(lambda edge, slew, load: needed if (edge, load) == (SLOW[0], SLOW[2]) else 0.0, figures)
    monkeypatch.setattr(timing, "run_deck", deck)
    results, runs = timing.measure_points(LOGIC, CORNER, ARC, [QUICK, SLOW], {}, "runs", "unit")

    assert len(deck.decks) == doublings + 1
    assert [len(runs_of_deck) for runs_of_deck in deck.decks] == [2] + [1] * doublings
    assert runs == 2 + doublings
    seen = windows_of(deck, SLOW)
    assert all(close(window, FIRST * 2 ** step) for step, window in enumerate(seen))
    assert len(seen) == doublings + 1
    for point in (QUICK, SLOW):
        assert close(results[point].delay, plain(*point).delay)
        assert close(results[point].transition, plain(*point).transition)


@pytest.mark.parametrize("figures", ["none", "delay", "zero"])
def test_point_that_never_crosses_fails(monkeypatch, figures):
    deck = ModelDeck(lambda edge, slew, load: math.inf if (edge, load) == (SLOW[0], SLOW[2]) else 0.0, figures)
    monkeypatch.setattr(timing, "run_deck", deck)
    measured = {("rise", 10e-12, 40e-15): Measured(100e-12, 150e-12)}
    before = dict(measured)
    with pytest.raises(timing.MeasuredMiss, match=rf"A->Y when always: no crossing at 1 points after "
                                                  rf"{WINDOW_DOUBLINGS} window doublings"):
        timing.measure_points(LOGIC, CORNER, ARC, [QUICK, SLOW], measured, "runs", "unit")

    assert len(deck.decks) == WINDOW_DOUBLINGS + 1
    first = expected_window(100e-12, measured[("rise", 10e-12, 40e-15)])
    assert [round(window / first, 4) for window in windows_of(deck, SLOW)] == [1, 2, 4, 8]
    assert measured == before


# ----------------------------------------------------------------------------
# Centre misses
# ----------------------------------------------------------------------------

SLEWS = [10e-12, 30e-12, 90e-12]
LOADS = [1e-15, 3e-15, 9e-15]


def flat_timing(delay, transition):
    """A 3x3 grid of one value, so the bilinear guess at every centre is that value."""
    arc_timing = ArcTiming(ARC, SLEWS, LOADS)
    for slew in SLEWS:
        for load in LOADS:
            arc_timing.points[("rise", slew, load)] = Measured(delay, transition)
    return arc_timing


def centre_run(attribute, guess, actual):
    guesses = {"delay": 50e-12, "transition": 50e-12, attribute: guess}
    runs    = {"delay": 50e-12, "transition": 50e-12, attribute: actual}
    arc_timing = flat_timing(guesses["delay"], guesses["transition"])
    return timing.centre_misses(arc_timing, {(1, 0): {"rise": Measured(runs["delay"], runs["transition"])}})


@pytest.mark.parametrize("attribute", ["delay", "transition"])
@pytest.mark.parametrize("share, missed", [(0.0249, False), (0.0251, True), (-0.0249, False), (-0.0251, True)])
def test_centre_relative_limit(attribute, share, missed):
    # 2.5% of 1 ns is 25 ps, far above the 1 ps floor
    guess = 1e-9
    actual = guess / (1 + share)
    misses, worst = centre_run(attribute, guess, actual)
    assert worst == pytest.approx(abs(share), rel=1e-9, abs=0)
    assert misses == ([(pytest.approx(abs(share), rel=1e-9, abs=0), 1, 0)] if missed else [])


@pytest.mark.parametrize("attribute", ["delay", "transition"])
@pytest.mark.parametrize("error, missed", [(0.99e-12, False), (1.01e-12, True), (-0.99e-12, False), (-1.01e-12, True)])
def test_centre_absolute_limit(attribute, error, missed):
    # 2.5% of 10 ps is 0.25 ps, under the 1 ps floor
    guess = 10e-12
    actual = guess - error
    misses, worst = centre_run(attribute, guess, actual)
    assert CENTRE_RELATIVE * actual < CENTRE_ABSOLUTE
    assert worst == pytest.approx(abs(error) / actual, rel=1e-9, abs=0)
    assert [(row, column) for _, row, column in misses] == ([(1, 0)] if missed else [])


def test_centre_guess_is_bilinear_in_cell():
    arc_timing = ArcTiming(ARC, SLEWS, LOADS)
    for slew in SLEWS:
        for load in LOADS:
            arc_timing.points[("fall", slew, load)] = plain("fall", slew, load)
    centres = {(row, column): {"fall": plain("fall", (SLEWS[row] + SLEWS[row + 1]) / 2, (LOADS[column] + LOADS[column + 1]) / 2)}
               for row in range(2) for column in range(2)}
    misses, worst = timing.centre_misses(arc_timing, centres)
    assert misses == []
    assert worst < 1e-12


# ----------------------------------------------------------------------------
# max_capacitance
# ----------------------------------------------------------------------------

def linear_arc(output, rise_slope, fall_slope):
    """An arc whose output transition grows by slope seconds a farad."""
    return SimpleNamespace(related="A", output=output, sense="negative_unate", side={},
                           name=f"A->{output}", slopes={"rise": rise_slope, "fall": fall_slope})


class ModelPoints:
    """Stands in for measure_points, with a transition linear in load."""

    def __init__(self, offset=5e-12):
        self.offset = offset
        self.calls = []

    def __call__(self, logic, corner, arc, points, measured, folder, stem, thresholds=None):
        self.calls.append((arc.name, list(points), stem))
        return {point: Measured(0.7 * self.transition(arc, point), self.transition(arc, point))
                for point in points}, len(points)

    def arcs(self, logic, corner, work, measured, folder, stem, thresholds=None):
        self.calls.append(("batch", [point for _, point in work], stem))
        return {(id(arc), point): Measured(0.7 * self.transition(arc, point), self.transition(arc, point))
                for arc, point in work}, len(work)

    def transition(self, arc, point):
        edge, _, load = point
        return self.offset + arc.slopes[edge] * load


def exact_load(slope, offset=5e-12):
    return (LIMIT - offset) / slope


@pytest.mark.parametrize("slopes", [(3.0e3, 3.5e3), (3.5e3, 3.0e3)], ids=["fall_steeper", "rise_steeper"])
def test_max_capacitance_brackets_exact_load(monkeypatch, slopes):
    points = ModelPoints()
    monkeypatch.setattr(timing, "measure_arcs", points.arcs)
    arc = linear_arc("Y", *slopes)
    low, measured, runs = timing.max_capacitance(LOGIC, CORNER, [arc], LIMIT, "runs")

    exact = exact_load(3.5e3)
    assert low["Y"] <= exact <= low["Y"] * BISECTION_RATIO
    assert all(slew == FIRST_SLEW for _, call, _ in points.calls for _, slew, _ in call)
    assert runs == sum(len(call) for _, call, _ in points.calls)
    assert set(measured[id(arc)]) == {point for _, call, _ in points.calls for point in call}


@pytest.mark.parametrize("reverse", [False, True])
def test_max_capacitance_worst_arc_sets_limit(monkeypatch, reverse):
    monkeypatch.setattr(timing, "measure_arcs", ModelPoints().arcs)
    gentle, steep = linear_arc("Y", 2.0e3, 2.2e3), linear_arc("Y", 4.1e3, 3.9e3)
    arcs = [steep, gentle] if reverse else [gentle, steep]
    low, _, _ = timing.max_capacitance(LOGIC, CORNER, arcs, LIMIT, "runs")
    exact = exact_load(4.1e3)
    assert low["Y"] <= exact <= low["Y"] * BISECTION_RATIO


def test_max_capacitance_per_output(monkeypatch):
    monkeypatch.setattr(timing, "measure_arcs", ModelPoints().arcs)
    arcs = [linear_arc("X", 2.0e3, 2.0e3), linear_arc("Y", 5.0e3, 5.0e3)]
    low, _, _ = timing.max_capacitance(LOGIC, CORNER, arcs, LIMIT, "runs")
    for output, slope in (("X", 2.0e3), ("Y", 5.0e3)):
        assert low[output] <= exact_load(slope) <= low[output] * BISECTION_RATIO


def test_max_capacitance_under_limit_at_every_load_fails(monkeypatch):
    monkeypatch.setattr(timing, "measure_arcs", ModelPoints().arcs)
    with pytest.raises(TimingError, match=r"model_inv: Y stays under 1\.5e-09 s up to"):
        timing.max_capacitance(LOGIC, CORNER, [linear_arc("Y", 1e-3, 1e-3)], LIMIT, "runs")


def test_max_capacitance_over_limit_at_every_load_fails(monkeypatch):
    monkeypatch.setattr(timing, "measure_arcs", ModelPoints(offset=1.6e-9).arcs)
    with pytest.raises(TimingError, match=r"model_inv: Y passes 1\.5e-09 s at every load down to"):
        timing.max_capacitance(LOGIC, CORNER, [linear_arc("Y", 3.0e3, 3.0e3)], LIMIT, "runs")


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

def steady_transition(slew, load):
    return 8e-12 + 0.12 * slew + 3.5e3 * load


def root_in_load(edge, slew, load):
    return Measured(20e-12 + 0.3 * slew + 100e-12 * math.sqrt(load / FIRST_LOAD), steady_transition(slew, load))


def kink_in_slew(edge, slew, load):
    return Measured(20e-12 + 0.3 * slew + 2.5e3 * load + 0.5 * abs(slew - 77e-12), steady_transition(slew, load))


def power_in_slew(power):
    def model(edge, slew, load):
        return Measured(100e-12 * (slew / FIRST_SLEW) ** power + 2.5e3 * load, steady_transition(slew, load))
    return model


def power_in_load(power):
    def model(edge, slew, load):
        return Measured(20e-12 + 0.3 * slew + 100e-12 * (load / FIRST_LOAD) ** power, steady_transition(slew, load))
    return model


def sharp_kink_in_load(edge, slew, load):
    return Measured(20e-12 + 0.3 * slew + 2.5e3 * load + 2e4 * abs(load - 37e-15), steady_transition(slew, load))


class GridPoints:
    """Stands in for measure_points with a model of delay and transition."""

    def __init__(self, model):
        self.model = model
        self.calls = []

    def __call__(self, logic, corner, arc, points, measured, folder, stem, thresholds=None):
        self.calls.append(list(points))
        return {point: self.model(*point) for point in points}, len(points)


def refine(monkeypatch, model):
    points = GridPoints(model)
    monkeypatch.setattr(timing, "measure_points", points)
    slews, loads = timing.grid(CORNER, LIMIT, MAX_CAP)
    return timing.characterise_arc(LOGIC, CORNER, ARC, slews, loads, {}, "runs"), points


def final_centres(arc_timing, model):
    """Centre misses over the whole final grid, every cell run again."""
    index_1, index_2 = arc_timing.index_1, arc_timing.index_2
    centres = {(row, column): {edge: model(edge, (index_1[row] + index_1[row + 1]) / 2, (index_2[column] + index_2[column + 1]) / 2)
                               for edge in ("rise", "fall")}
               for row in range(len(index_1) - 1) for column in range(len(index_2) - 1)}
    return timing.centre_misses(arc_timing, centres)


def test_bilinear_model_needs_one_round(monkeypatch):
    arc_timing, points = refine(monkeypatch, plain)
    assert arc_timing.missing is None
    assert (arc_timing.rounds, len(points.calls)) == (1, 1)
    assert (len(arc_timing.index_1), len(arc_timing.index_2)) == (GRID_POINTS, GRID_POINTS)
    assert arc_timing.index_1[0] == pytest.approx(FIRST_SLEW, rel=1e-6, abs=0) and arc_timing.index_1[-1] == pytest.approx(LIMIT, rel=1e-6, abs=0)
    assert arc_timing.index_2[0] == pytest.approx(FIRST_LOAD, rel=1e-6, abs=0) and arc_timing.index_2[-1] == pytest.approx(MAX_CAP, rel=1e-6, abs=0)
    assert len(arc_timing.points) == 2 * GRID_POINTS ** 2
    assert arc_timing.worst < 1e-9


@pytest.mark.parametrize("model, split_axis", [(root_in_load, 2), (kink_in_slew, 1)], ids=["load_root", "slew_kink"])
def test_curved_model_splits_its_curved_axis(monkeypatch, model, split_axis):
    arc_timing, _ = refine(monkeypatch, model)
    slews, loads = timing.grid(CORNER, LIMIT, MAX_CAP)
    grids = {1: (arc_timing.index_1, slews), 2: (arc_timing.index_2, loads)}
    split, kept = grids[split_axis], grids[3 - split_axis]
    assert arc_timing.missing is None
    assert 1 < arc_timing.rounds <= timing.ROUNDS
    assert GRID_POINTS < len(split[0]) <= AXIS_CAP
    assert split[0] == sorted(split[0]) and set(split[1]) <= set(split[0])
    assert kept[0] == kept[1]
    misses, _ = final_centres(arc_timing, model)
    assert misses == []
    assert len(arc_timing.points) == 2 * len(arc_timing.index_1) * len(arc_timing.index_2)


@pytest.mark.parametrize("model, capped", [(power_in_slew(2.0), 1), (power_in_slew(1.5), 1), (power_in_load(1.3), 2)],
                         ids=["slew_squared", "slew_power_1.5", "load_power_1.3"])
def test_model_unmet_at_axis_cap_is_missing(monkeypatch, model, capped):
    # power 1.5 misses in all seven slew rows, one more than the cap leaves room for
    arc_timing, _ = refine(monkeypatch, model)
    axes = {1: arc_timing.index_1, 2: arc_timing.index_2}
    assert len(axes[capped]) == AXIS_CAP and len(axes[3 - capped]) == GRID_POINTS
    assert arc_timing.missing == (f"centre error {100 * arc_timing.worst:.2f}% with {len(arc_timing.index_1)}x"
                                  f"{len(arc_timing.index_2)} points, no room to split")
    misses, worst = final_centres(arc_timing, model)
    assert misses
    assert arc_timing.worst == pytest.approx(worst, rel=1e-6, abs=0) and arc_timing.worst > CENTRE_RELATIVE


def test_model_unmet_after_last_round_is_missing(monkeypatch):
    arc_timing, points = refine(monkeypatch, sharp_kink_in_load)
    assert arc_timing.rounds == timing.ROUNDS == len(points.calls)
    assert len(arc_timing.index_1) <= AXIS_CAP and len(arc_timing.index_2) <= AXIS_CAP
    assert arc_timing.missing == (f"centre error {100 * arc_timing.worst:.2f}% after {timing.ROUNDS} rounds, "
                                  f"{len(arc_timing.index_1)}x{len(arc_timing.index_2)} points")
    assert arc_timing.worst > CENTRE_RELATIVE


def test_no_crossing_in_refinement_leaves_arc_out(monkeypatch):
    def never(*arguments):
        raise timing.MeasuredMiss("A->Y when always: no crossing at 1 points after 3 window doublings")
    monkeypatch.setattr(timing, "measure_points", never)
    slews, loads = timing.grid(CORNER, LIMIT, MAX_CAP)
    arc_timing = timing.characterise_arc(LOGIC, CORNER, ARC, slews, loads, {}, "runs")
    assert arc_timing.missing == "round 1: A->Y when always: no crossing at 1 points after 3 window doublings"
    assert arc_timing.points == {}


# ----------------------------------------------------------------------------
# Centre error of the final grid
# ----------------------------------------------------------------------------

def checked(index_1, index_2, ratios):
    arc_timing = timing.ArcTiming(ARC, index_1, index_2)
    arc_timing.ratios = dict(ratios)
    return arc_timing


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_limit_ratio_takes_worst_cell_of_final_grid(first, second):
    # the cell (1, 3) was split into (1, 2) and (2, 3); its ratio of 3 no longer counts
    ratios = {(1, 2, 10, 20): first, (2, 3, 10, 20): second, (1, 3, 10, 20): 3.0}
    assert timing.limit_ratio(checked([1, 2, 3], [10, 20], ratios)) == 0.9


def test_limit_ratio_over_one_is_reported():
    ratios = {(1, 2, 10, 20): 1.0001, (1, 2, 20, 40): 0.2}
    assert timing.limit_ratio(checked([1, 2], [10, 20, 40], ratios)) == 1.0001


@pytest.mark.parametrize("ratios", [{}, {(1, 2, 10, 20): 0.5}], ids=["none", "one_cell_missing"])
def test_limit_ratio_without_every_cell_fails(ratios):
    with pytest.raises(TimingError, match="grid cells have no centre run"):
        timing.limit_ratio(checked([1, 2, 3], [10, 20], ratios))


def test_limit_ratio_of_refined_model(monkeypatch):
    arc_timing, _ = refine(monkeypatch, root_in_load)
    assert 0 < timing.limit_ratio(arc_timing) <= 1


# ----------------------------------------------------------------------------
# Tables by output edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sense, rise_from", [("negative_unate", "fall"), ("positive_unate", "rise")])
def test_tables_take_output_edge_from_sense(sense, rise_from):
    arc_timing = ArcTiming(SimpleNamespace(**{**vars(ARC), "sense": sense}), SLEWS, LOADS)
    for edge in ("rise", "fall"):
        for slew in SLEWS:
            for load in LOADS:
                arc_timing.points[(edge, slew, load)] = plain(edge, slew, load)
    tables = arc_timing.tables()
    fall_from = "rise" if rise_from == "fall" else "fall"
    for name, edge, attribute in (("cell_rise", rise_from, "delay"), ("rise_transition", rise_from, "transition"),
                                  ("cell_fall", fall_from, "delay"), ("fall_transition", fall_from, "transition")):
        expected = [[getattr(plain(edge, slew, load), attribute) for load in LOADS] for slew in SLEWS]
        assert tables[name].values.tolist() == expected
        assert tables[name].index_1.tolist() == SLEWS and tables[name].index_2.tolist() == LOADS


# ----------------------------------------------------------------------------
# Thresholds from the header
# ----------------------------------------------------------------------------

def header_thresholds(**changes):
    values = {f"{name}_{edge}": value for name, value in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                                          ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
              for edge in ("rise", "fall")}
    values["slew_derate_from_library"] = 1.0
    values.update(changes)
    return values


def test_ramp_follows_thresholds_and_derate():
    plain_ramp = Fixture(LOGIC, CORNER, timing.Thresholds.from_header(header_thresholds())).ramp(100e-12)
    levels = timing.Thresholds.from_header(header_thresholds(
        slew_lower_threshold_pct_rise=30.0, slew_lower_threshold_pct_fall=30.0,
        slew_upper_threshold_pct_rise=70.0, slew_upper_threshold_pct_fall=70.0, slew_derate_from_library=0.75))
    assert close(plain_ramp, 100e-12 / 0.6)
    assert close(Fixture(LOGIC, CORNER, levels).ramp(100e-12), 100e-12 * 0.75 / 0.4)


def test_measures_use_absolute_thresholds():
    levels = timing.Thresholds.from_header(header_thresholds(
        input_threshold_pct_rise=40.0, input_threshold_pct_fall=40.0,
        output_threshold_pct_rise=60.0, output_threshold_pct_fall=60.0))
    lines = Fixture(LOGIC, CORNER, levels).delay_measures("p0", "A", "Y", "fall", "rise")
    assert f"val={0.4 * VDD:.6g} fall=1" in lines[0]
    assert f"val={0.6 * VDD:.6g} rise=1" in lines[0]
    assert f"val={0.2 * VDD:.6g} rise=1 targ v(y) val={0.8 * VDD:.6g} rise=1" in lines[1]


def test_transition_divided_by_derate(monkeypatch):
    monkeypatch.setattr(timing, "run_deck", ModelDeck(lambda *point: 0.0))
    levels = timing.Thresholds.from_header(header_thresholds(slew_derate_from_library=0.75))
    point = ("rise", 100e-12, 5e-15)
    results, _ = timing.measure_points(LOGIC, CORNER, ARC, [point], {}, "runs", "unit", levels)
    assert close(results[point].transition, plain("rise", 100e-12 * 0.75 / 0.6 * SLEW_SHARE, 5e-15).transition / 0.75)


@pytest.mark.parametrize("changes, message", [
    ({"input_threshold_pct_fall": 40.0},                                  "differ"),
    ({"slew_derate_from_library": 0.0},                                   "not usable"),
    ({"slew_derate_from_library": 1.01},                                  "not usable"),
    ({"slew_lower_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_fall": 80.0}, "not usable"),
])
def test_unusable_thresholds_fail(changes, message):
    with pytest.raises(TimingError, match=message):
        timing.Thresholds.from_header(header_thresholds(**changes))


def test_missing_threshold_fails():
    values = header_thresholds()
    del values["output_threshold_pct_rise"]
    with pytest.raises(TimingError, match="output_threshold_pct_rise"):
        timing.Thresholds.from_header(values)


# ----------------------------------------------------------------------------
# Real decks: only a measure without a crossing is a measured miss
# ----------------------------------------------------------------------------

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


@pytest.fixture(scope="module")
def inverter():
    from arc_ledger import corners, flow, kit
    from arc_ledger.liberty.header import read_header
    header = read_header(kit.liberty_path("sky130_fd_sc_hd", "tt_025C_1v80"))
    _, cell_logic = flow.analyse(INVERTER, header)
    return cell_logic, corners.corner("tt_025C_1v80")


def test_misnamed_node_in_delay_measure_stops_the_run(monkeypatch, tmp_path, inverter):
    cell_logic, corner = inverter
    measures = Fixture.delay_measures

    def misnamed(self, name, related, output, input_edge, output_edge, after=None):
        return [line.replace(f"v({output.lower()})", "v(nosuch)") for line in
                measures(self, name, related, output, input_edge, output_edge, after)]

    monkeypatch.setattr(Fixture, "delay_measures", misnamed)
    with pytest.raises(timing.spice.SpiceError, match=r"no such vector as 'v\(nosuch\)'"):
        timing.measure_points(cell_logic, corner, cell_logic.arcs[0], [("rise", 50e-12, 5e-15)], {}, tmp_path, "p")


def test_unreached_level_in_delay_measure_is_a_measured_miss(monkeypatch, tmp_path, inverter):
    cell_logic, corner = inverter
    measures = Fixture.delay_measures

    def unreached(self, name, related, output, input_edge, output_edge, after=None):
        lines = measures(self, name, related, output, input_edge, output_edge, after)
        return [lines[0].rsplit(" val=", 1)[0] + f" val={2 * corner.vdd:g} {output_edge}=1", lines[1]]

    monkeypatch.setattr(Fixture, "delay_measures", unreached)
    with pytest.raises(timing.MeasuredMiss, match=rf"no crossing at 1 points after {WINDOW_DOUBLINGS} window doublings"):
        timing.measure_points(cell_logic, corner, cell_logic.arcs[0], [("rise", 50e-12, 5e-15)], {}, tmp_path, "p")
    assert len(list(tmp_path.glob("p_*.sp"))) == WINDOW_DOUBLINGS + 1


# ----------------------------------------------------------------------------
# Latch transients: the stored value is written through the pins first
# ----------------------------------------------------------------------------

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


@pytest.fixture(scope="module")
def latch():
    from arc_ledger import corners, flow, kit
    from arc_ledger.liberty.header import read_header
    header = read_header(kit.liberty_path("sky130_fd_sc_hd", "tt_025C_1v80"))
    _, cell_logic = flow.analyse(LATCH, header)
    return cell_logic, corners.corner("tt_025C_1v80")


def waveforms(fixture):
    """{pin: [(time, volts)]} of every pwl alter in the fixture's runs."""
    found = {}
    for line in fixture.runs:
        match = re.match(r"^alter @v(\w+)\[pwl\] = \[ (.*) \]$", line)
        if match:
            found[match.group(1)] = [float(word) for word in match.group(2).split()]
    return found


def flat(points):
    return [value for point in points for value in point]


@pytest.mark.parametrize("label, stored, data", [("rise", 0, 1), ("fall", 1, 0)])
def test_enable_edge_after_hold_phase(latch, label, stored, data):
    cell_logic, corner = latch
    arc = next(arc for arc in cell_logic.arcs if arc.edge)
    fixture = Fixture(cell_logic, corner)
    slew = 200e-12
    measures = fixture.delay_measures("p0", arc.related, arc.output, timing.input_edge_of(arc, label),
                                      timing.arc_output_edge(arc, label), fixture.start_of(arc))
    fixture.arc_transient("p0", arc, label, slew, 5e-15, 1e-9, measures)
    start = fixture.start_of(arc)
    ramp = fixture.ramp(timing.PREPARE_SLEW)
    assert start == pytest.approx(START_DELAY + 2 * (ramp + timing.HOLD_SETTLE), rel=1e-6, abs=0)

    # open with D at the stored value, close, move D, then open at start
    pins = waveforms(fixture)
    assert pins["sleep_b"] == pytest.approx(flat([(0, VDD), (START_DELAY, VDD), (START_DELAY + ramp, 0), (start, 0),
                                             (start + slew / SLEW_SHARE, VDD)]), rel=1e-5, abs=0)
    moved = START_DELAY + ramp + timing.HOLD_SETTLE
    assert pins["d"] == pytest.approx(flat([(0, VDD * stored), (moved, VDD * stored), (moved + ramp, VDD * data)]), rel=1e-5, abs=0)

    # crossings of the hold phase are skipped, and the stop is counted from start
    delay = next(line for line in fixture.runs if line.startswith("meas tran d_p0"))
    assert delay.endswith(f"td={start:.6g} rise=1 targ v(q) val=0.9 td={start:.6g} {label}=1")
    assert f"tran {1e-9 / 200:.6g} {start + 1e-9:.6g}" in fixture.runs


@pytest.mark.parametrize("label, before", [("rise", 0), ("fall", 1)])
def test_data_edge_in_hold_keeps_stored_value(latch, label, before):
    cell_logic, corner = latch
    arc = next(arc for arc in cell_logic.blocked if arc.store == {"Q": 1})
    fixture = Fixture(cell_logic, corner)
    fixture.arc_transient("c0", arc, label, 100e-12, 5e-15, 1e-9, [])
    pins = waveforms(fixture)
    start, ramp = fixture.start_of(arc), fixture.ramp(timing.PREPARE_SLEW)
    moved = START_DELAY + ramp + timing.HOLD_SETTLE
    assert pins["sleep_b"] == pytest.approx(flat([(0, VDD), (START_DELAY, VDD), (START_DELAY + ramp, 0)]), rel=1e-5, abs=0)
    assert pins["d"] == pytest.approx(flat([(0, VDD), (moved, VDD), (moved + ramp, VDD * before), (start, VDD * before),
                                       (start + 100e-12 / SLEW_SHARE, VDD * (1 - before))]), rel=1e-5, abs=0)


def test_combinational_arc_keeps_plain_transient(latch):
    cell_logic, corner = latch
    arc = next(arc for arc in cell_logic.arcs if not arc.edge)
    fixture = Fixture(cell_logic, corner)
    assert fixture.start_of(arc) == START_DELAY
    fixture.arc_transient("p0", arc, "fall", 100e-12, 5e-15, 1e-9, [])
    pins = waveforms(fixture)
    assert pins["sleep_b"] == flat([(0, VDD), (1, VDD)])
    assert pins["d"] == pytest.approx(flat([(0, VDD), (START_DELAY, VDD), (START_DELAY + 100e-12 / SLEW_SHARE, 0)]), rel=1e-5, abs=0)


def test_enable_arc_tables_take_output_edge_from_label(latch):
    cell_logic, _ = latch
    arc = next(arc for arc in cell_logic.arcs if arc.edge)
    assert [timing.input_edge_of(arc, label) for label in ("rise", "fall")] == ["rise", "rise"]
    arc_timing = ArcTiming(arc, SLEWS, LOADS)
    for label in ("rise", "fall"):
        for slew in SLEWS:
            for load in LOADS:
                arc_timing.points[(label, slew, load)] = plain(label, slew, load)
    tables = arc_timing.tables()
    assert tables["cell_rise"].values[0][0] == plain("rise", SLEWS[0], LOADS[0]).delay
    assert tables["cell_fall"].values[0][0] == plain("fall", SLEWS[0], LOADS[0]).delay
