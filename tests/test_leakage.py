# ----------------------------------------------------------------------------
# test_leakage.py : state leakage, held-state rules and hand checks
# ----------------------------------------------------------------------------

import csv
import json
import string
from pathlib import Path

import pytest

from arc_ledger import corners, flow, kit, leakage, logic, netlist, spice, stages, switch
from arc_ledger.liberty.reader import read_library
from arc_ledger.switch import Level

CASES      = Path(__file__).parent / "cases" / "leakage"
LIBRARY    = "sky130_fd_sc_hd"
PREFIX     = "sky130_fd_sc_hd__"
SUPPLIES   = ["VPWR", "KAPWR", "VGND", "VPB", "VNB"]
TYPICAL    = "tt_025C_1v80"
SLOW       = "ss_n40C_1v44"
VDD        = 1.8
GMIN       = 1e-15
HAND_RTOL  = 0.10
STEP       = 10 / 9
RESOLUTION = GMIN * VDD
UNDER      = 0.999 * RESOLUTION
OVER       = 1.001 * RESOLUTION

ISO_HIGH   = PREFIX + "lpflow_inputiso1p_1"
ISO_LOW    = PREFIX + "lpflow_inputiso0n_1"
INVERTER   = PREFIX + "lpflow_clkinvkapwr_2"
BUFFER     = PREFIX + "lpflow_clkbufkapwr_8"
CELLS      = (ISO_HIGH, ISO_LOW, INVERTER, BUFFER)


def analysed(name):
    view = stages.build(netlist.kit_netlist(LIBRARY, name), SUPPLIES)
    return logic.analyse(view)


def state_of(cell_leakage, when):
    return next(state for state in cell_leakage.states if state.when == when)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Leakage of the four cells at a corner, one characterise call a corner."""
    cache = {}

    def measure(corner_name):
        if corner_name not in cache:
            corner = corners.corner(corner_name)
            folder = tmp_path_factory.mktemp(corner_name)
            cells = [analysed(name) for name in CELLS]
            figures = leakage.characterise(corner.section, [corner], cells, folder)
            cache[corner_name] = ({cell.view.name: cell for cell in cells},
                                  {name: figures[(corner_name, name)] for name in CELLS})
        return cache[corner_name]

    return measure


# ----------------------------------------------------------------------------
# Held states (DR-01, DR-02)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", [TYPICAL, SLOW])
def test_every_state_held(measured, corner_name):
    cells, figures = measured(corner_name)
    for name in CELLS:
        count = 2 ** len(cells[name].view.inputs)
        assert len(figures[name].states) == count, f"{name}: {len(figures[name].states)} states, expected {count}"
        lost = [(state.when, state.lost) for state in figures[name].lost]
        assert not lost, f"{name} at {corner_name} loses {lost}"


def test_weak_nets_held_on_their_side(measured):
    cells, figures = measured(TYPICAL)
    cases = [(ISO_HIGH, "!A&SLEEP", "a_150_297#", Level(0, False), 0.18, 0.9),
             (ISO_LOW, "A&!SLEEP_B", "a_145_75#", Level(1, False), 0.9, 1.62)]
    for name, when, net, level, low, high in cases:
        state = state_of(figures[name], when)
        evaluation = next(entry.evaluation for entry in cells[name].states if entry.when == when)
        assert evaluation.values[net] == level, f"{name} {when}: {net} is {evaluation.values[net]}"

        # Past the strong limit, inside the weak one
        assert low < state.volts[net] < high, f"{name} {when}: {net} at {state.volts[net]:.4g} V"
        assert state.lost is None


# ----------------------------------------------------------------------------
# Latch: stored value seeded from switch level and held
# ----------------------------------------------------------------------------

LATCH = PREFIX + "lpflow_inputisolatch_1"


def stored_value(state):
    return state.store.get("Q", state.vector["D"])


def test_latch_deck_seeds_both_loop_nets():
    cell = analysed(LATCH)
    text = leakage.deck("tt", [corners.corner(TYPICAL)], [cell])
    assert len(cell.states) == 6
    for index, state in enumerate(cell.states):
        stored = stored_value(state)
        assert f".nodeset v(xs{index}.xc.a_629_21#)={VDD * stored:g}" in text
        assert f".nodeset v(xs{index}.xc.a_476_47#)={VDD * (1 - stored):g}" in text
        assert f".nodeset v(xs{index}.q)={VDD * stored:g}" in text


@pytest.mark.parametrize("corner_name", [TYPICAL, SLOW])
def test_latch_states_keep_their_stored_value(tmp_path, corner_name):
    corner = corners.corner(corner_name)
    cell = analysed(LATCH)
    result = leakage.characterise(corner.section, [corner], [cell], tmp_path)[(corner_name, LATCH)]
    assert [state.when for state in result.states] == [
        "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B"]
    assert result.lost == []
    for figure, state in zip(result.states, cell.states):
        stored = stored_value(state)
        for net in ("a_629_21#", "Q"):
            assert abs(figure.volts[net] - corner.vdd * stored) < 0.1 * corner.vdd, f"{figure.when}: {net}"


# ----------------------------------------------------------------------------
# Leakage groups
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, pins, absent", [
    (INVERTER, {"KAPWR", "VPB"}, {"VPWR", "VGND", "VNB"}),
    (ISO_HIGH, {"VPWR", "VPB"}, {"KAPWR", "VGND", "VNB"}),
])
def test_groups(measured, name, pins, absent):
    cells, figures = measured(TYPICAL)
    view, result = cells[name].view, figures[name]
    groups = result.groups(view)
    assert {group.related_pg_pin for group in groups} == pins
    assert not {group.related_pg_pin for group in groups} & absent

    keys = [(group.when, group.related_pg_pin) for group in groups]
    assert len(keys) == len(set(keys)) == len(result.states) * len(pins)
    assert set(keys) == {(state.when, pin) for state in result.states for pin in pins}
    for group in groups:
        state = state_of(result, group.when)
        coarse, fine = state.currents[group.related_pg_pin], state.fine[group.related_pg_pin]
        free = coarse - STEP * (coarse - fine)
        expected = VDD * free if abs(free) >= RESOLUTION else 0.0
        assert group.value == pytest.approx(expected, rel=1e-9, abs=0)

    totals = [sum(group.value for group in groups if group.when == state.when) for state in result.states]
    mean = sum(totals) / len(totals)
    assert result.cell_leakage_power(view) == pytest.approx(mean, rel=1e-12, abs=0)
    assert mean > 0


def test_inverter_vpwr_reaches_no_device(measured):
    cells, _ = measured(TYPICAL)
    assert cells[INVERTER].view.unconnected == ["VPWR"]


# ----------------------------------------------------------------------------
# Rules at their limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level, volts, expected", [
    (Level(1, True),  1.6201, True),
    (Level(1, True),  1.6199, False),
    (Level(0, True),  0.1799, True),
    (Level(0, True),  0.1801, False),
    (Level(1, False), 0.9001, True),
    (Level(1, False), 0.9,    False),
    (Level(1, False), 0.8999, False),
    (Level(0, False), 0.8999, True),
    (Level(0, False), 0.9,    False),
    (Level(0, False), 0.9001, False),
    (Level(switch.X, False), 0.0, True),
    (Level(switch.X, False), 0.9, True),
    (Level(switch.X, True),  1.8, True),
])
def test_held_limits(level, volts, expected):
    assert leakage.held(level, volts, VDD) is expected


@pytest.mark.parametrize("coarse, fine, expected", [
    (1.0e-12, 1.0e-12 - 59.9e-15, False),
    (1.0e-12, 1.0e-12 - 60.1e-15, True),
    (1.0e-12, 1.0e-12 + 60.5e-15, False),
    (1.0e-12, 1.0e-12 + 60.7e-15, True),
    (-1.0e-12, -1.0e-12 + 59.9e-15, False),
    (-1.0e-12, -1.0e-12 + 60.1e-15, True),
    (0.0, 50.4e-15, False),
    (0.0, 50.6e-15, True),
])
def test_gmin_moved_limits(coarse, fine, expected):
    assert leakage.gmin_moved(coarse, fine) is expected
    assert leakage.gmin_moved(fine, coarse) is expected


@pytest.mark.parametrize("residual, expected", [(1.99e-15, True), (2.01e-15, False),
                                                (-1.99e-15, True), (-2.01e-15, False)])
@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_balanced_limits(residual, expected, position, sign):
    largest = sign * 1e-12
    others = [-largest * 0.7, -largest * 0.3 + residual]
    values = others[:position] + [largest] + others[position:]
    currents = dict(zip(["VPWR", "VGND", "VPB"], values))
    assert leakage.balanced(currents) is expected


def test_balanced_needs_currents():
    with pytest.raises(ValueError):
        leakage.balanced({})


# ----------------------------------------------------------------------------
# Group currents at the gmin resolution
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter():
    return analysed(INVERTER)


def hand_state(view, when, currents, lost=None, fine=None):
    """An inverter state from supply currents in A, 0 where none is given; fine overrides gmin 1e-16."""
    currents = {pin: 0.0 for pin in view.supplies} | {"A": 0.0} | currents
    rails = leakage.rail_volts(view, VDD)
    return leakage.StateLeakage(view.name, TYPICAL, when, {"A": int(when == "A")}, dict(rails), currents,
                                dict(currents) | (fine or {}), rails, lost=lost)


def hand_figures(currents):
    """ngspice figures of inverter state A (Y low); VGND returns what the others draw."""
    currents = {"KAPWR": 1e-12, "VPB": 0.0, "VNB": 0.0, "VPWR": 0.0} | currents
    currents["VGND"] = -sum(currents.values())
    figures = {f"i(v.xs0.v{spice.node(pin)})": -value for pin, value in currents.items()}
    figures["i(v.xs0.va)"] = 0.0
    figures["v(xs0.y)"] = 0.0
    return figures


def read_hand_state(cell, currents, fine=None):
    state = next(entry for entry in cell.states if entry.when == "A")
    blocks = {f"{TYPICAL}/coarse": hand_figures(currents), f"{TYPICAL}/fine": hand_figures(currents | (fine or {}))}
    return leakage.read_state(blocks, corners.corner(TYPICAL), 0, cell, state, "hand")


def test_group_pins(inverter):
    assert leakage.group_pins(inverter.view) == ["KAPWR", "VPB"]


@pytest.mark.parametrize("current, written", [
    (UNDER,  0.0),
    (-UNDER, 0.0),
    (RESOLUTION,  RESOLUTION),
    (OVER,  OVER),
    (0.0,       0.0),
    (2e-12,     2e-12),
])
def test_resolution_limits(current, written):
    assert leakage.resolved(current, VDD) == written
    assert leakage.under_resolution(current, VDD) is (written == 0.0)


@pytest.mark.parametrize("volts", [1.44, 1.95])
def test_resolution_follows_the_rail(volts):
    assert leakage.resolution(volts) == GMIN * volts
    assert leakage.resolved(0.999 * GMIN * volts, volts) == 0.0
    assert leakage.resolved(1.001 * GMIN * volts, volts) == 1.001 * GMIN * volts


# ----------------------------------------------------------------------------
# Current without gmin (DR-26)
# ----------------------------------------------------------------------------

def test_gmin_free_by_hand():
    # 11.44 fA at gmin 1e-15 and 10.14 fA at 1e-16: 11.44 - (10/9)(1.30) = 9.995556 fA.
    # A factor of 1 gives 10.14 fA and a swapped pair 11.58 fA, both far outside 1e-6.
    assert leakage.gmin_free(11.44e-15, 10.14e-15) == pytest.approx(9.995556e-15, rel=1e-6, abs=0)
    assert leakage.gmin_free(10.14e-15, 11.44e-15) == pytest.approx(11.584444e-15, rel=1e-6, abs=0)
    assert leakage.gmin_free(2e-12, 2e-12) == 2e-12


def test_written_group_is_gmin_free_by_hand(measured):
    """VPWR of lpflow_inputiso0n_1 at ss_n40C_1v44, state !A&!SLEEP_B, against the formula worked here."""
    _, figures = measured(SLOW)
    state = state_of(figures[ISO_LOW], "!A&!SLEEP_B")
    coarse, fine, rail = state.currents["VPWR"], state.fine["VPWR"], state.rails["VPWR"]
    hand = coarse - STEP * (coarse - fine)
    print(f"\nVPWR: {coarse:.4g} A at gmin 1e-15, {fine:.4g} A at 1e-16, {hand:.4g} A without gmin")

    # The gmin term must stand well clear of the tolerance, or a factor of 1 or a swapped pair would pass
    assert coarse - fine > 0.05 * coarse and hand > GMIN * rail
    assert state.written("VPWR") == pytest.approx(rail * hand, rel=1e-6, abs=0)
    assert state.written("VPWR") != pytest.approx(rail * fine, rel=0.01, abs=0)
    assert state.written("VPWR") != pytest.approx(rail * (fine - STEP * (fine - coarse)), rel=0.01, abs=0)


@pytest.mark.parametrize("corner_name", [TYPICAL, SLOW])
def test_zeroed_groups_lie_under_resolution(measured, corner_name):
    """A group is written as 0 exactly when its gmin-free current lies under gmin times its rail."""
    cells, figures = measured(corner_name)
    zeroed = 0
    for name in CELLS:
        result = figures[name]
        for group in result.groups(cells[name].view):
            state = state_of(result, group.when)
            pin = group.related_pg_pin
            rail = state.rails[pin]
            free = state.currents[pin] - STEP * (state.currents[pin] - state.fine[pin])
            if group.value == 0:
                zeroed += 1
                assert abs(free) < GMIN * rail, (name, group.when, pin, free)
            else:
                assert abs(free) >= GMIN * rail and group.value == pytest.approx(rail * free, rel=1e-9, abs=0)
    assert zeroed > 0


def fine_for(free, coarse):
    """Current at gmin 1e-16 that puts the gmin-free current at free."""
    return coarse - (coarse - free) / STEP


@pytest.mark.parametrize("current", [UNDER, -UNDER, RESOLUTION, OVER])
@pytest.mark.parametrize("pin", ["KAPWR", "VPB"])
def test_group_pin_read_as_held(inverter, pin, current):
    state = read_hand_state(inverter, {pin: current})
    assert state.lost is None, state.lost
    assert state.currents[pin] == current
    assert state.written(pin) == (0.0 if abs(current) < RESOLUTION else VDD * current)


@pytest.mark.parametrize("current", [-RESOLUTION, -OVER, -1e-12])
@pytest.mark.parametrize("pin", ["KAPWR", "VPB"])
def test_negative_group_pin_loses_state(inverter, pin, current):
    state = read_hand_state(inverter, {pin: current})
    assert state.lost is not None
    assert f"{pin} draws {current:.4g} A" in state.lost, state.lost


@pytest.mark.parametrize("free, lost", [(-OVER, True), (-1e-12, True), (-UNDER, False), (UNDER, False)])
@pytest.mark.parametrize("coarse", [3e-15, -3e-15])
@pytest.mark.parametrize("pin", ["KAPWR", "VPB"])
def test_sign_rule_on_gmin_free_current(inverter, pin, coarse, free, lost):
    """The measured current at gmin 1e-15 lies on the other side or further out; the gmin-free one decides."""
    state = read_hand_state(inverter, {pin: coarse}, fine={pin: fine_for(free, coarse)})
    assert state.free(pin) == pytest.approx(free, rel=1e-9, abs=0)
    if not lost:
        assert state.lost is None, state.lost
        assert state.written(pin) == 0.0
        return
    assert state.lost is not None and f"{pin} draws {state.free(pin):.4g} A without gmin" in state.lost, state.lost


@pytest.mark.parametrize("pin", ["VNB", "VPWR"])
def test_negative_report_pin_keeps_state(inverter, pin):
    """pwell and a pin that reaches no device carry no group, so their sign is only reported."""
    state = read_hand_state(inverter, {pin: -0.5e-12})
    assert state.lost is None, state.lost
    assert state.currents["VGND"] < -RESOLUTION


def test_groups_written_zero(inverter):
    view = inverter.view
    states = [hand_state(view, "!A", {"KAPWR": 2e-12, "VPB": UNDER}),
              hand_state(view, "A", {"KAPWR": 3e-12, "VPB": -UNDER})]
    result = leakage.CellLeakage(INVERTER, TYPICAL, states)
    groups = {(group.when, group.related_pg_pin): group.value for group in result.groups(view)}
    assert groups == {("!A", "KAPWR"): VDD * 2e-12, ("!A", "VPB"): 0.0,
                      ("A", "KAPWR"): VDD * 3e-12, ("A", "VPB"): 0.0}


def test_cell_leakage_power_follows_zeroed_groups(inverter):
    view = inverter.view
    states = [hand_state(view, "!A", {"KAPWR": 2e-12, "VPB": UNDER}),
              hand_state(view, "A", {"KAPWR": 3e-12, "VPB": 0.5 * RESOLUTION})]
    result = leakage.CellLeakage(INVERTER, TYPICAL, states)
    written = VDD * (2e-12 + 3e-12) / 2
    measured = VDD * (2e-12 + UNDER + 3e-12 + 0.5 * RESOLUTION) / 2
    assert result.cell_leakage_power(view) == pytest.approx(written, rel=1e-12, abs=0)
    assert result.cell_leakage_power(view) != pytest.approx(measured, rel=1e-6, abs=0)


def test_lost_cell_writes_no_group(inverter):
    view = inverter.view
    states = [hand_state(view, "!A", {"KAPWR": 2e-12}),
              hand_state(view, "A", {"KAPWR": 3e-12, "VPB": -60e-15}, lost="VPB draws -6e-14 A")]
    result = leakage.CellLeakage(INVERTER, TYPICAL, states)
    with pytest.raises(leakage.LeakageError, match="state A lost"):
        result.groups(view)
    with pytest.raises(leakage.LeakageError, match="state A lost"):
        result.cell_leakage_power(view)


def test_report_flags_zeroed_groups(inverter, tmp_path):
    view = inverter.view
    held = [hand_state(view, "!A", {"KAPWR": 2e-12, "VPB": UNDER, "VNB": -1e-17, "VGND": -2.0499e-12}),
            hand_state(view, "A", {"KAPWR": 3e-12, "VPB": OVER, "VGND": -3.0501e-12},
                       fine={"KAPWR": fine_for(2.9e-12, 3e-12)})]
    lost = [hand_state(view, "!A", {"KAPWR": 2e-12, "VPB": 10e-15}),
            hand_state(view, "A", {"KAPWR": 3e-12, "VPB": -60e-15}, lost="VPB draws -6e-14 A")]
    results = {(TYPICAL, INVERTER): leakage.CellLeakage(INVERTER, TYPICAL, held),
               (SLOW, INVERTER): leakage.CellLeakage(INVERTER, SLOW, lost)}
    path = tmp_path / "leakage.csv"
    path.write_text(leakage.report_text(results, {INVERTER: view}))

    with open(path) as handle:
        reader = csv.DictReader(handle)
        rows = {(row["corner"], row["when"], row["pg_pin"]): row for row in reader}
    assert reader.fieldnames == ["corner", "cell", "when", "pg_pin", "pg_type", "current_A", "current_gmin_1e-16_A",
                                 "current_gmin_free_A", "power_W", "bulk_gmin_A", "lost", "group_W", "zeroed"]

    # Both operating points and the gmin-free current, which alone is written
    moved = rows[(TYPICAL, "A", "KAPWR")]
    assert float(moved["current_A"]) == 3e-12
    assert float(moved["current_gmin_1e-16_A"]) == pytest.approx(fine_for(2.9e-12, 3e-12), rel=1e-6, abs=0)
    assert float(moved["current_gmin_free_A"]) == pytest.approx(2.9e-12, rel=1e-6, abs=0)
    assert float(moved["power_W"]) == pytest.approx(VDD * 3e-12, rel=1e-6, abs=0)
    assert float(moved["group_W"]) == pytest.approx(VDD * 2.9e-12, rel=1e-6, abs=0)

    # Measured figures kept beside the written ones
    zeroed = rows[(TYPICAL, "!A", "VPB")]
    assert float(zeroed["current_A"]) == UNDER
    assert float(zeroed["power_W"]) == pytest.approx(VDD * UNDER, rel=1e-6, abs=0)
    assert (zeroed["group_W"], zeroed["zeroed"]) == ("0", "yes")
    kept = rows[(TYPICAL, "A", "VPB")]
    assert float(kept["group_W"]) == pytest.approx(VDD * OVER, rel=1e-6, abs=0) and kept["zeroed"] == ""
    assert float(rows[(TYPICAL, "!A", "KAPWR")]["group_W"]) == pytest.approx(VDD * 2e-12, rel=1e-6, abs=0)
    flagged = {key for key, row in rows.items() if row["zeroed"]}
    assert flagged == {(TYPICAL, "!A", "VPB")}

    # Report pins and a lost cell carry no group
    for pin in ("VPWR", "VGND", "VNB"):
        assert rows[(TYPICAL, "!A", pin)]["group_W"] == ""
    assert float(rows[(TYPICAL, "!A", "VNB")]["current_A"]) == -1e-17
    for key, row in rows.items():
        if key[0] == SLOW:
            assert (row["group_W"], row["zeroed"]) == ("", ""), key
    assert rows[(SLOW, "A", "VPB")]["lost"] == "VPB draws -6e-14 A"


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        leakage.characterise("tt", [corners.corner(TYPICAL)], [analysed(INVERTER)], tmp_path / "run")


def test_corner_of_other_section_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match=SLOW):
        leakage.characterise("tt", [corners.corner(SLOW)], [analysed(INVERTER)], tmp_path)


def test_missing_figure_names_log():
    cell = analysed(INVERTER)
    blocks = {f"{TYPICAL}/coarse": {}, f"{TYPICAL}/fine": {}}
    with pytest.raises(spice.SpiceError, match=r"leakage_tt\.log.*i\(v\.xs0\."):
        leakage.read_state(blocks, corners.corner(TYPICAL), 0, cell, cell.states[0], "run/leakage_tt.log")


# ----------------------------------------------------------------------------
# Lost states
# ----------------------------------------------------------------------------

def claim(cell, when, net, level):
    state = next(entry for entry in cell.states if entry.when == when)
    state.evaluation.values[net] = level


def test_forced_states_lost(tmp_path):
    high, low = analysed(ISO_HIGH), analysed(ISO_LOW)

    # Wrong value, then right value claimed strong on a weak net
    claim(high, "A&!SLEEP", "a_68_297#", Level(1, True))
    claim(high, "!A&SLEEP", "a_150_297#", Level(0, True))
    claim(low, "A&!SLEEP_B", "a_145_75#", Level(1, True))

    figures = leakage.characterise("tt", [corners.corner(TYPICAL)], [high, low], tmp_path)
    expected = {ISO_HIGH: {"A&!SLEEP": "a_68_297#", "!A&SLEEP": "a_150_297#"},
                ISO_LOW:  {"A&!SLEEP_B": "a_145_75#"}}
    for name, lost in expected.items():
        result = figures[(TYPICAL, name)]
        assert {state.when for state in result.lost} == set(lost)
        for state in result.lost:
            assert lost[state.when] in state.lost, state.lost


def test_lost_state_leaves_cell_out(tmp_path, monkeypatch):
    original = switch.evaluate
    timed = []

    def wrong(view, vector, start=None):
        evaluation = original(view, vector, start)
        if view.name == ISO_HIGH and vector == {"A": 1, "SLEEP": 0}:
            evaluation.values["a_68_297#"] = Level(1, True)
        return evaluation

    monkeypatch.setattr(switch, "evaluate", wrong)
    monkeypatch.setattr(flow, "time_cell", lambda result, *rest: timed.append(result.name))
    with pytest.raises(flow.FlowError, match="no cell passed"):
        flow.characterise([ISO_HIGH], TYPICAL, tmp_path, jobs=1)

    assert timed == []
    summary = json.loads((tmp_path / "report" / f"summary_{TYPICAL}.json").read_text())
    assert summary["cells_written"] == []
    misses = {miss["key"]: miss["reason"] for miss in summary["misses"]}
    key = f"arc_ledger:liberty:{ISO_HIGH}/{TYPICAL}/present"
    assert key in misses, sorted(misses)
    assert "A&!SLEEP" in misses[key] and "a_68_297#" in misses[key]
    assert not flow.library_path(tmp_path, TYPICAL).exists()

    with open(tmp_path / "report" / f"leakage_{TYPICAL}.csv") as handle:
        rows = list(csv.DictReader(handle))
    marked = {row["when"] for row in rows if row["lost"]}
    assert marked == {"A&!SLEEP"}


# ----------------------------------------------------------------------------
# Bulk gmin column
# ----------------------------------------------------------------------------

def junction_count(name, bulk, volts):
    """Junctions on one bulk reverse-biased past half the supply, read from the kit lines."""
    count, reverse = 0, 0.0
    for line in kit.subckt_text(LIBRARY, name).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[4] != bulk:
            continue
        drain, source, model = words[1], words[3], words[5]
        for net in (drain, source):
            bias = volts[bulk] - volts[net] if "pfet" in model else volts[net] - volts[bulk]
            if bias > VDD / 2:
                count += 1
                reverse += bias
    return count, reverse


@pytest.mark.parametrize("name, when, counts", [
    (INVERTER, "A",  {"VPB": 3, "VNB": 0}),
    (INVERTER, "!A", {"VPB": 0, "VNB": 2}),
    (BUFFER,   "!A", {"VPB": 8, "VNB": 2}),
    (BUFFER,   "A",  {"VPB": 2, "VNB": 8}),
])
def test_bulk_gmin(measured, name, when, counts):
    """The gmin column is the count of reverse-biased junctions times gmin times V."""
    _, figures = measured(TYPICAL)
    state = state_of(figures[name], when)
    for bulk, junctions in counts.items():
        count, reverse = junction_count(name, bulk, state.volts)
        assert count == junctions, f"{name} {when} {bulk}: {count} junctions"
        assert reverse == pytest.approx(junctions * VDD, rel=1e-6, abs=1e-9)
        assert state.bulk_gmin[bulk] == pytest.approx(junctions * GMIN * VDD, rel=1e-4, abs=1e-20)

        # ngspice's own shift from gmin 1e-15 to 1e-16 is 0.9 of the column
        shift = abs(state.currents[bulk] - state.fine[bulk])
        assert shift == pytest.approx(0.9 * state.bulk_gmin[bulk], rel=0.05, abs=0.05e-15), \
            f"{name} {when} {bulk}: shift {shift:.4g} A, column {state.bulk_gmin[bulk]:.4g} A"


# ----------------------------------------------------------------------------
# Single-device hand check
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def single_device(tmp_path_factory):
    """Currents drawn from each terminal source of one off pfet and one off nfet."""
    template = string.Template((CASES / "single_device.sp").read_text())
    deck = template.substitute(models=kit.model_lines("tt"), vdd=f"{VDD:g}")
    blocks = spice.run(deck, tmp_path_factory.mktemp("single"), "single_device")
    terminals = ("drain", "gate", "source", "bulk")
    return {(kind, terminal): -spice.need(blocks, "single", f"i(v{kind}{terminal})")
            for kind in ("p", "n") for terminal in terminals}


def near(measured_value, expected, label):
    error = abs(measured_value - expected) / abs(expected)
    assert error <= HAND_RTOL, (f"{label}: cell {measured_value:.5g} A, devices {expected:.5g} A, "
                                f"off by {100 * error:.1f}%")


def test_hand_check_pfets_off(measured, single_device):
    _, figures = measured(TYPICAL)
    state = state_of(figures[INVERTER], "A")
    channel, bulk = single_device[("p", "source")], single_device[("p", "bulk")]
    assert abs(bulk) > 2 * abs(channel), f"pfet source {channel:.4g} A, bulk {bulk:.4g} A"

    near(state.currents["KAPWR"], 3 * channel, "KAPWR, state A, 3 pfet sources")
    near(state.currents["VPB"], 3 * bulk, "VPB, state A, 3 pfet bulks")

    # A swap of KAPWR and VPB must miss
    assert abs(state.currents["KAPWR"] - 3 * bulk) > HAND_RTOL * abs(3 * bulk), \
        f"KAPWR {state.currents['KAPWR']:.4g} A sits on the bulk figure {3 * bulk:.4g} A"
    assert abs(state.currents["VPB"] - 3 * channel) > HAND_RTOL * abs(3 * channel), \
        f"VPB {state.currents['VPB']:.4g} A sits on the source figure {3 * channel:.4g} A"


def test_hand_check_nfets_off(measured, single_device):
    _, figures = measured(TYPICAL)
    state = state_of(figures[INVERTER], "!A")
    channel, bulk = single_device[("n", "source")], single_device[("n", "bulk")]
    drain = single_device[("n", "drain")]

    near(state.currents["VGND"], 2 * channel, "VGND, state !A, 2 nfet sources")
    near(state.currents["VNB"], 2 * bulk, "VNB, state !A, 2 nfet bulks")
    near(state.currents["KAPWR"], 2 * drain, "KAPWR, state !A, 2 nfet drains")
    assert abs(state.currents["VGND"] - 2 * bulk) > HAND_RTOL * abs(2 * bulk), \
        f"VGND {state.currents['VGND']:.4g} A sits on the bulk figure {2 * bulk:.4g} A"


# ----------------------------------------------------------------------------
# Leakage-only library
# ----------------------------------------------------------------------------

def test_leakage_only_library(tmp_path):
    path, summary = flow.characterise([INVERTER], TYPICAL, tmp_path, jobs=1, command="test", leakage_only=True)
    written = read_library(path)["cells"][INVERTER]
    assert "leakage only, no timing" in path.read_text().splitlines()[0]
    assert summary["arcs_written"] == 0 and summary["transients"] == 0
    assert {(when, pin) for when, pin, _ in written["leakage"]} == {(when, pin) for when in ("A", "!A")
                                                                    for pin in ("KAPWR", "VPB")}
    assert written["pins"]["Y"]["function"] == "!A" and written["pins"]["Y"]["timing"] == []
    assert written["pins"]["A"]["capacitance"] is None
    runs = tmp_path / "runs" / f"{TYPICAL}_untimed"
    assert list(runs.iterdir()) == [runs / "leakage"]
