# ----------------------------------------------------------------------------
# test_temperature.py : swing, threshold, state rise and the temperature study
# ----------------------------------------------------------------------------

import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from arc_ledger import corners, temperature
from arc_ledger.devices import DeviceFigures
from arc_ledger.rank import RankError
from arc_ledger.temperature import (BODY_BIAS, COLD, CRITICAL, DRAIN_LOW, HOT, LEAST_POINTS, STEP, Curve,
                                    TemperatureError)


ROOT      = Path(__file__).resolve().parents[1]
CASE      = Path(__file__).parent / "cases" / "temperature" / "leakage.csv"
FIXTURE   = Path(__file__).parent / "fixtures" / "temperature" / "leakage_tt.csv"
INVERTER  = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
SUPPLIES  = {"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
             "VPWR": "primary_power"}
CELLS     = {INVERTER: (["!A", "A"], SUPPLIES)}
NFET      = "sky130_fd_pr__nfet_01v8"
PFET      = "sky130_fd_pr__pfet_01v8_hvt"
LEVEL     = 1e-7
LN10      = math.log(10)


def sweep_grid(start=0.0, stop=1.8, step=STEP):
    return [start + index * step for index in range(round((stop - start) / step) + 1)]


def knee_curve(vt, slope, level=LEVEL, gate=None):
    """level * 10^((Vgs - vt) / slope) below vt, and above it the tangent line, which rises ever slower in log."""
    gate = gate or sweep_grid()
    return gate, [level * 10 ** ((volts - vt) / slope) if volts <= vt else level * (1 + LN10 * (volts - vt) / slope)
                  for volts in gate]


def exponential(vt, slope, level=LEVEL, gate=None):
    gate = gate or sweep_grid()
    return gate, [level * 10 ** ((volts - vt) / slope) for volts in gate]


# ----------------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------------

def test_threshold_off_the_grid():
    # The level lies half a decade under the knee, inside the exponential part,
    # where interpolation in log Id is exact: vt - slope / 2 = 0.3812 V, between
    # the samples at 0.380 and 0.385 V.
    gate, current = knee_curve(0.4237, 0.085)
    assert temperature.threshold(gate, current, LEVEL / 10 ** 0.5) == pytest.approx(0.3812, rel=1e-12, abs=0)


def test_threshold_at_the_knee_interpolates_between_the_two_samples():
    gate, current = knee_curve(0.4237, 0.085)
    below, above = current[84], current[85]
    expected = 0.42 + 0.005 * (math.log10(LEVEL) - math.log10(below)) / (math.log10(above) - math.log10(below))
    assert (gate[84], gate[85]) == pytest.approx((0.42, 0.425), rel=1e-12, abs=0)
    assert temperature.threshold(gate, current, LEVEL) == pytest.approx(expected, rel=1e-12, abs=0)
    assert 0.4237 < expected < 0.425


def test_threshold_in_the_last_interval():
    gate, current = exponential(1.7968, 0.07)
    assert temperature.threshold(gate, current, LEVEL) == pytest.approx(1.7968, rel=1e-12, abs=0)


def test_threshold_at_the_last_sample_and_just_past_it():
    gate, current = exponential(1.7, 0.07)
    assert temperature.threshold(gate, current, current[-1]) == pytest.approx(1.8, rel=1e-12, abs=0)
    with pytest.raises(TemperatureError, match="never reaches the threshold current"):
        temperature.threshold(gate, current, current[-1] * 1.0001)


def test_threshold_on_a_sample():
    gate, current = exponential(0.5, 0.08)
    assert temperature.threshold(gate, current, current[100]) == pytest.approx(0.5, rel=1e-12, abs=0)


def test_curve_that_never_crosses_fails():
    gate, current = knee_curve(2.5, 0.085)
    for extract in (temperature.threshold, temperature.swing):
        with pytest.raises(TemperatureError, match="never reaches the threshold current 1e-07 A"):
            extract(gate, current, LEVEL)


def test_curve_already_above_at_the_start_fails():
    gate, current = knee_curve(-0.01, 0.085)
    with pytest.raises(TemperatureError,
                       match="at 0 V, the start of the sweep, already at the threshold current 1e-07 A"):
        temperature.threshold(gate, current, LEVEL)


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.0612, 0.085, 0.1123])
def test_swing_of_a_known_curve(slope):
    gate, current = knee_curve(0.6237, slope)
    assert temperature.swing(gate, current, LEVEL) == pytest.approx(slope * 1e3, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(0.09, 0.07), (0.07, 0.09)])
def test_swing_is_the_least_slope_in_both_orders(first, second):
    gate = sweep_grid()
    bend, start = 0.3, 1e-14
    current = [start * 10 ** (volts / first) if volts <= bend else
               start * 10 ** (bend / first + (volts - bend) / second) for volts in gate]
    level = start * 10 ** (bend / first + 0.3 / second)
    assert temperature.swing(gate, current, level) == pytest.approx(min(first, second) * 1e3, rel=1e-9, abs=0)


def test_swing_under_a_flat_floor():
    # A floor (GIDL-like) flattens the foot of the curve; the least slope lies
    # near the threshold, where the floor is 5 decades down.
    gate, current = knee_curve(0.6237, 0.085)
    current = [amps + 1e-12 for amps in current]
    assert temperature.swing(gate, current, LEVEL) == pytest.approx(85.0, rel=1e-4, abs=0)


@pytest.mark.parametrize("end, passes", [(LEAST_POINTS, True), (LEAST_POINTS - 1, False)])
def test_least_subthreshold_points(end, passes):
    # The first sample at the level is sample `end`, so `end` samples lie below it.
    gate = sweep_grid()
    vt = gate[end] - 0.4 * STEP
    gate, current = exponential(vt, 0.08, gate=gate)
    if passes:
        assert temperature.swing(gate, current, LEVEL) == pytest.approx(80.0, rel=1e-9, abs=0)
        return
    with pytest.raises(TemperatureError, match=f"{LEAST_POINTS - 1} samples lie below the threshold current "
                                               f"1e-07 A, a swing needs {LEAST_POINTS}"):
        temperature.swing(gate, current, LEVEL)


@pytest.mark.parametrize("change, message", [
    (lambda current: [0.0] + current[1:],                "the current is 0 A at 0 V, not a positive current"),
    (lambda current: [-1e-15] + current[1:],             "the current is -1e-15 A at 0 V"),
    (lambda current: current[:5] + [current[3]] + current[6:], "the current does not rise from 0.02 V to 0.025 V"),
    (lambda current: current[:5] + [math.nan] + current[6:], "sample 5 is not a number"),
])
def test_bad_subthreshold_curve_fails(change, message):
    gate, current = knee_curve(0.6237, 0.085)
    with pytest.raises(TemperatureError, match=message):
        temperature.swing(gate, change(current), LEVEL)


def test_gate_that_does_not_rise_fails():
    gate, current = knee_curve(0.6237, 0.085)
    gate = gate[:7] + [gate[5]] + gate[8:]
    with pytest.raises(TemperatureError, match="the gate voltage does not rise at sample 7"):
        temperature.threshold(gate, current, LEVEL)


# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------

def test_device_figures_from_hand_curves():
    size = (NFET, 0.42, 0.15)
    level = CRITICAL * 0.42 / 0.15
    chosen = [corners.corner(COLD)]
    shapes = {"low": (0.7013, 0.081), "high": (0.6077, 0.085), "body": (0.6931, 0.082)}
    # each knee lies a quarter decade above the threshold current, so every crossing is exact
    curves = {(COLD, size, bias): Curve(*knee_curve(vt + slope / 4, slope, level * 10 ** 0.25))
              for bias, (vt, slope) in shapes.items()}
    gidl = {(COLD, size): DeviceFigures(NFET, COLD, 0.42, 0.15, 1e-12, 1e-13, 0.63e-12)}
    [entry] = temperature.device_figures(curves, gidl, chosen, [size])
    assert entry.level == pytest.approx(2.8e-7, rel=1e-12, abs=0)
    assert (entry.vth_low, entry.vth_high, entry.vth_body) == pytest.approx((0.7013, 0.6077, 0.6931), rel=1e-12,
                                                                           abs=0)
    assert (entry.swing_low, entry.swing_high) == pytest.approx((81.0, 85.0), rel=1e-9, abs=0)
    assert entry.dibl == pytest.approx(93.6, rel=1e-9, abs=0)
    assert entry.dibl_per_volt == pytest.approx(93.6 / (1.8 - DRAIN_LOW), rel=1e-9, abs=0)
    assert entry.body_shift == pytest.approx(85.4, rel=1e-9, abs=0)
    assert entry.gidl_per_width == pytest.approx(1.5e-12, rel=1e-12, abs=0)


def test_device_figure_failure_names_size_corner_and_bias():
    size = (PFET, 1.0, 0.15)
    level = CRITICAL / 0.15
    curves = {(COLD, size, bias): Curve(*knee_curve(2.5 if bias == "body" else 0.8, 0.08, level))
              for bias in temperature.BIASES}
    gidl = {(COLD, size): DeviceFigures(PFET, COLD, 1.0, 0.15, 1e-15, 1e-16, 1.5e-12)}
    with pytest.raises(TemperatureError, match=f"{PFET} w=1 l=0.15 at {COLD}, drain bias body: the current never"):
        temperature.device_figures(curves, gidl, [corners.corner(COLD)], [size])


# ----------------------------------------------------------------------------
# Deck and sweep data
# ----------------------------------------------------------------------------

def test_deck_mirrors_the_pfet():
    chosen = [corners.corner(COLD), corners.corner(HOT)]
    text = temperature.deck("tt", chosen, [(NFET, 0.42, 0.15), (PFET, 1.0, 0.15)])
    lines = text.splitlines()
    for line in ["vd0low d0low 0 0.05", "vb0low b0low 0 0", "vb0body b0body 0 -0.5", "vd0high d0high 0 'vdd'",
                 f"x0high d0high gate s0high b0high {NFET} w=0.42 l=0.15",
                 "e1 gate1 rail gate 0 -1", "vd1low d1low 0 'vdd-0.05'", "vs1low s1low 0 'vdd'",
                 "vd1high d1high 0 0", "vb1body b1body 0 'vdd+0.5'",
                 f"x1body d1body gate1 s1body b1body {PFET} w=1 l=0.15",
                 "let id1body = @m.x1body.msky130_fd_pr__pfet_01v8_hvt[id]"]:
        assert line in lines
    assert BODY_BIAS == 0.5
    control = lines[lines.index(".control"):]
    assert [line for line in control if line.startswith(("option temp", "dc ", "wrdata"))] == [
        "option temp=25.0", "dc vgate 0 1.8 0.005",
        "wrdata sweep_tt_025C_1v80.txt id0low id0high id0body id1low id1high id1body",
        "option temp=100.0", "dc vgate 0 1.8 0.005",
        "wrdata sweep_tt_100C_1v80.txt id0low id0high id0body id1low id1high id1body"]


def data_lines():
    volts = sweep_grid(0.0, 0.02)
    return ["v-sweep idlow idhigh"] + [f"{value:.10e} {1e-12 * (index + 1):.10e} {2e-12 * (index + 1):.10e}"
                                       for index, value in enumerate(volts)]


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(data_lines()) + "\n")
    found = temperature.read_sweep(path, ["idlow", "idhigh"], sweep_grid(0.0, 0.02))
    assert found["idhigh"] == pytest.approx((2e-12, 4e-12, 6e-12, 8e-12, 10e-12), rel=1e-12, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5],                                      "4 points, the sweep has 5"),
    (lambda lines: ["v-sweep idlow idother"] + lines[1:],          "the header is not v-sweep idlow idhigh"),
    (lambda lines: lines[:2] + [lines[2].replace("e-12", "x-12", 1)] + lines[3:], ":3: garbled value"),
    (lambda lines: lines[:2] + [lines[2] + " nan"] + lines[3:],    ":3: 4 columns, the header names 3"),
    (lambda lines: lines[:3] + [lines[3].replace("1.0000000000e-02", "1.1000000000e-02")] + lines[4:],
                                                                   ":4: gate at 0.011 V, the sweep puts it at 0.01 V"),
    (lambda lines: [],                                             "the header is not"),
])
def test_garbled_sweep_data_fails(tmp_path, change, message):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(change(data_lines())) + "\n")
    with pytest.raises(TemperatureError, match=message):
        temperature.read_sweep(path, ["idlow", "idhigh"], sweep_grid(0.0, 0.02))


def test_missing_sweep_data_fails(tmp_path):
    with pytest.raises(TemperatureError, match="no sweep data"):
        temperature.read_sweep(tmp_path / "sweep.txt", ["idlow"], sweep_grid(0.0, 0.02))


def test_sweep_of_one_size_against_the_printed_curve(tmp_path):
    """One nfet at both temperatures; the product's figures are held against the data file read here."""
    size = (NFET, 0.42, 0.15)
    chosen = [corners.corner(COLD), corners.corner(HOT)]
    curves = temperature.sweep(chosen, [size], tmp_path)
    level = CRITICAL * 0.42 / 0.15
    figures = {}
    for corner in chosen:
        rows = [[float(word) for word in line.split()]
                for line in (tmp_path / f"sweep_{corner.name}.txt").read_text().splitlines()[1:]]
        assert len(rows) == 361
        gate, low = [row[0] for row in rows], [row[1] for row in rows]
        assert curves[(corner.name, size, "low")].current == tuple(low)

        swing = temperature.swing(gate, low, level)
        vth = temperature.threshold(gate, low, level)
        figures[corner.name] = (swing, vth)

        # second estimate: two samples 100 mV apart at the start, and the first printed sample at the level
        two_point = 0.1e3 / (math.log10(low[20]) - math.log10(low[0]))
        first = next(index for index, amps in enumerate(low) if amps >= level)
        thermal = 1e3 * 8.617333e-5 * (corner.temperature + 273.15) * math.log(10)
        assert thermal < swing < 120.0
        assert swing <= two_point < 1.01 * swing
        assert gate[first - 1] < vth <= gate[first]
        assert 0.3 < vth < 0.9
    assert figures[HOT][0] > figures[COLD][0]
    assert figures[HOT][1] < figures[COLD][1]


# ----------------------------------------------------------------------------
# State rise
# ----------------------------------------------------------------------------

def rises(tmp_path, lines):
    path = tmp_path / "leakage.csv"
    path.write_text("\n".join(lines) + "\n")
    return {entry.when: entry for entry in temperature.state_rises(path, CELLS)}


def test_state_rise_and_bulk_share(tmp_path):
    found = rises(tmp_path, CASE.read_text().splitlines())
    # !A: 4 pA at 25 C, 3 pA of it on VPB; 40 pA at 100 C, 10 pA on VPB
    # A: 5 pA at 25 C, 4.6 pA on VPB; 25 pA at 100 C, 5 pA on VPB
    assert (found["!A"].cold, found["!A"].hot) == pytest.approx((4e-12, 4e-11), rel=1e-12, abs=0)
    assert (found["!A"].rise, found["!A"].cold_share, found["!A"].hot_share) == \
        pytest.approx((10.0, 0.75, 0.25), rel=1e-12, abs=0)
    assert (found["A"].rise, found["A"].cold_share, found["A"].hot_share) == \
        pytest.approx((5.0, 0.92, 0.2), rel=1e-12, abs=0)


def edited(lines, number, column, value):
    fields = lines[number].split(",")
    fields[lines[0].split(",").index(column)] = value
    return lines[:number] + [",".join(fields)] + lines[number + 1:]


def test_lost_state_has_no_rise(tmp_path):
    found = rises(tmp_path, edited(CASE.read_text().splitlines(), 14, "lost", "no operating point"))
    assert found["!A"].lost == f"{HOT}: no operating point"
    assert (found["!A"].rise, found["!A"].cold_share, found["!A"].hot_share) == (None, None, None)
    assert found["A"].rise == pytest.approx(5.0, rel=1e-12, abs=0)


# Rows 1 to 10 are tt_025C_1v80, 11 to 20 tt_100C_1v80; each state KAPWR VGND VNB VPB VPWR.
@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:14] + lines[15:],                      f"no row for {HOT} {INVERTER} !A VPB"),
    (lambda lines: lines[:1] + lines[2:],                        f"no row for {COLD} {INVERTER} !A KAPWR"),
    (lambda lines: edited(lines, 4, "current_gmin_free_A", "3e-1x2"), ":5: garbled current '3e-1x2'"),
    (lambda lines: edited(lines, 4, "current_gmin_free_A", "nan"), ":5: garbled current 'nan'"),
    (lambda lines: lines[:4] + [lines[4].rsplit(",", 2)[0]] + lines[5:], ":5: row has 5 fields, the header names 7"),
])
def test_missing_or_garbled_leakage_fails(tmp_path, change, message):
    with pytest.raises(RankError, match=message):
        rises(tmp_path, list(change(CASE.read_text().splitlines())))


def test_state_without_a_positive_current_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    for number in (1, 4):
        lines = edited(lines, number, "current_gmin_free_A", "0")
    with pytest.raises(TemperatureError, match=f"{INVERTER} !A draws 0 A from its raised pins at {COLD}"):
        rises(tmp_path, lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def study(build, *words):
    command = [sys.executable, "-m", "arc_ledger", "study", "temperature", "--jobs", "2", "--build", str(build),
               *words]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("words, message", [
    (["--gate"],                        "--gate: the temperature study runs at tt_025C_1v80 and tt_100C_1v80"),
    (["--corner", COLD],                "--corner: the temperature study"),
    (["--pending", "signoff/pending"],  "--pending: the temperature study"),
    (["--leakage", "missing.csv"],      "missing.csv: no leakage report"),
    (["--leakage", "garbled"],          "garbled current 'abc'"),
    (["--leakage", "short"],            f"no row for {HOT} sky130_fd_sc_hd__lpflow_inputiso1p_1 !A&!SLEEP VGND"),
])
def test_command_line_input_error_exits_2(tmp_path, words, message):
    lines = FIXTURE.read_text().splitlines()
    (tmp_path / "garbled").write_text("\n".join(edited(lines, 40, "current_gmin_free_A", "abc")) + "\n")
    (tmp_path / "short").write_text("\n".join(line for line in lines if not line.startswith(HOT)) + "\n")
    words = [str(tmp_path / word) if word in ("garbled", "short", "missing.csv") else word for word in words]
    result = study(tmp_path / "build", *words)
    assert result.returncode == 2
    assert f"error: study temperature: " in result.stderr
    assert message in result.stderr
    assert not (tmp_path / "build" / "study").exists()


def test_command_writes_both_reports_and_plots(tmp_path):
    build = tmp_path / "build"
    result = study(build, "--leakage", str(FIXTURE))
    assert result.returncode == 0, result.stderr
    with open(build / "study" / "temperature_devices.csv", newline="") as handle:
        devices = list(csv.DictReader(handle))
    with open(build / "study" / "temperature_states.csv", newline="") as handle:
        states = list(csv.DictReader(handle))
    assert len(devices) == 14 and len(states) == 22
    assert {row["corner"] for row in devices} == {COLD, HOT}
    assert all(float(row["rise"]) > 1.0 for row in states)
    for name in (temperature.PLOT_CURVES, temperature.PLOT_STATES):
        assert (build / "study" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "temperature study: 7 finger sizes and 22 states" in result.stdout
