# ----------------------------------------------------------------------------
# temperature.py : leakage mechanisms of the devices from 25 C to 100 C
# ----------------------------------------------------------------------------

import csv
import io
import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_table
from . import devices, flow, rank, spice
from .devices import inner, polarity
from .outputs import Staged, pyplot, saved, writable
from .study import LEAKAGE_REPORT, analysed_cells, short, state_cells


COLD          = "tt_025C_1v80"
HOT           = "tt_100C_1v80"
SECTION       = "tt"
DRAIN_LOW     = 0.05        # V, drain bias of the linear sweep
BODY_BIAS     = 0.5         # V, source to body, reverse
CRITICAL      = 100e-9      # A a square, threshold current I_crit * W / L
STEP          = 0.005       # V, gate step of the sweep
LEAST_POINTS  = 10          # subthreshold samples a swing needs
BIASES        = ("low", "high", "body")
BULK          = "nwell"
PLOT_CURVES   = "temperature_curves.png"
PLOT_STATES   = "temperature_states.png"


class TemperatureError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    gate:    tuple          # V, gate to source magnitude
    current: tuple          # A, BSIM4 drain current magnitude


@dataclass(frozen=True)
class DeviceTemperature:
    model:          str
    width:          float   # um, one finger
    length:         float   # um
    corner:         str
    temperature:    float   # C
    vdd:            float   # V
    level:          float   # A, threshold current
    swing_low:      float   # mV/decade at the low drain bias
    swing_high:     float   # mV/decade at VDD
    vth_low:        float   # V
    vth_high:       float   # V
    vth_body:       float   # V, drain at VDD and body reverse-biased
    gidl_per_width: float   # A/um, off device at VDD

    @property
    def dibl(self):
        return 1e3 * (self.vth_low - self.vth_high)

    @property
    def dibl_per_volt(self):
        return self.dibl / (self.vdd - DRAIN_LOW)

    @property
    def body_shift(self):
        return 1e3 * (self.vth_body - self.vth_high)


@dataclass(frozen=True)
class StateRise:
    cell:      str
    when:      str
    cold:      float        # A from every raised pin at COLD
    hot:       float        # A at HOT
    cold_bulk: float        # A from the nwell pins at COLD
    hot_bulk:  float
    lost:      str = ""

    @property
    def rise(self):
        return None if self.lost else self.hot / self.cold

    @property
    def cold_share(self):
        return None if self.lost else self.cold_bulk / self.cold

    @property
    def hot_share(self):
        return None if self.lost else self.hot_bulk / self.hot


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def checked(gate, current):
    if len(gate) != len(current):
        raise TemperatureError(f"{len(gate)} gate voltages against {len(current)} currents")
    for index, (volts, amps) in enumerate(zip(gate, current)):
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise TemperatureError(f"sample {index} is not a number: {volts!r} V, {amps!r} A")
        if index and volts <= gate[index - 1]:
            raise TemperatureError(f"the gate voltage does not rise at sample {index} ({volts:g} V)")


def crossing(gate, current, level):
    """Index of the first sample at or above level."""
    checked(gate, current)
    for index, amps in enumerate(current):
        if amps >= level:
            if index == 0:
                raise TemperatureError(f"the current is {amps:.4g} A at {gate[0]:g} V, the start of the sweep, "
                                       f"already at the threshold current {level:.4g} A")
            return index
    raise TemperatureError(f"the current never reaches the threshold current {level:.4g} A; it ends at "
                           f"{current[-1]:.4g} A at {gate[-1]:g} V")


def threshold(gate, current, level):
    """Gate voltage at which the current first reaches level, interpolated linearly in log10 of the current."""
    above = crossing(gate, current, level)
    below = above - 1
    if current[below] <= 0.0:
        raise TemperatureError(f"the current is {current[below]:.4g} A at {gate[below]:g} V, below the crossing; "
                               f"its logarithm does not exist")
    share = (math.log10(level) - math.log10(current[below])) / \
            (math.log10(current[above]) - math.log10(current[below]))
    return gate[below] + share * (gate[above] - gate[below])


def subthreshold(gate, current, level):
    """The samples from the start of the sweep up to the last one below the threshold current."""
    end = crossing(gate, current, level)
    if end < LEAST_POINTS:
        raise TemperatureError(f"{end} samples lie below the threshold current {level:.4g} A, a swing needs "
                               f"{LEAST_POINTS}")
    for volts, amps in zip(gate[:end], current[:end]):
        if amps <= 0.0:
            raise TemperatureError(f"the current is {amps:.4g} A at {volts:g} V, not a positive current")
    return gate[:end], current[:end]


def swing(gate, current, level):
    """Subthreshold swing in mV/decade: the least dVgs/dlog10(Id) between neighbouring subthreshold samples."""
    volts, amps = subthreshold(gate, current, level)
    slopes = []
    for index in range(len(volts) - 1):
        decades = math.log10(amps[index + 1]) - math.log10(amps[index])
        if decades <= 0.0:
            raise TemperatureError(f"the current does not rise from {volts[index]:g} V to {volts[index + 1]:g} V "
                                   f"({amps[index]:.4g} A to {amps[index + 1]:.4g} A)")
        slopes.append((volts[index + 1] - volts[index]) / decades)
    return 1e3 * min(slopes)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def grid(vdd):
    return [index * STEP for index in range(round(vdd / STEP) + 1)]


def curve_name(index, bias):
    return f"id{index}{bias}"


def data_name(corner):
    return f"sweep_{corner.name}.txt"


def bench_lines(index, size):
    """Three benches of one size on the swept gate: drain at DRAIN_LOW, at VDD, and at VDD with the body reverse-biased.

    A pfet is the mirror: its source sits at vdd and its gate follows vdd less the sweep.
    """
    model, width, length = size
    geometry = f"w={width:g} l={length:g}"
    if polarity(model) == "n":
        gate, source, lines = "gate", "0", []
        levels = {"low": (f"{DRAIN_LOW:g}", "0"), "high": ("'vdd'", "0"), "body": ("'vdd'", f"{-BODY_BIAS:g}")}
    else:
        gate, source = f"gate{index}", "'vdd'"
        lines = [f"e{index} {gate} rail gate 0 -1"]
        levels = {"low": (f"'vdd-{DRAIN_LOW:g}'", "'vdd'"), "high": ("0", "'vdd'"),
                  "body": ("0", f"'vdd+{BODY_BIAS:g}'")}
    lines.insert(0, f"* {model} {geometry}")
    for bias in BIASES:
        drain, bulk = levels[bias]
        name = f"{index}{bias}"
        lines += [f"vd{name} d{name} 0 {drain}", f"vs{name} s{name} 0 {source}", f"vb{name} b{name} 0 {bulk}",
                  f"x{name} d{name} {gate} s{name} b{name} {model} {geometry}"]
    return lines


def deck(section, corners, sizes):
    vdd = corners[0].vdd
    benches, saves, names = [], [], []
    for index, size in enumerate(sizes):
        benches += bench_lines(index, size)
        for bias in BIASES:
            saves.append(f"{inner(f'x{index}{bias}', size[0])}[id]")
            names.append(curve_name(index, bias))
    sweeps = []
    for corner in corners:
        sweeps += [f"option temp={corner.temperature}", f"dc vgate 0 {vdd:g} {STEP:g}",
                   *(f"let {name} = {vector}" for name, vector in zip(names, saves)),
                   f"wrdata {data_name(corner)} {' '.join(names)}"]
    return spice.template("sweep.sp", section=section, vdd=f"{vdd:g}", models=spice.models(section),
                          benches="\n".join(benches), saves=" ".join(saves), sweeps="\n".join(sweeps))


# ----------------------------------------------------------------------------
# Sweep run
# ----------------------------------------------------------------------------

def read_sweep(path, names, volts):
    """{name: currents} from a wrdata file with one scale column and a column a name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TemperatureError(f"{path}: no sweep data ({error})") from None
    header = ["v-sweep", *names]
    if not lines or lines[0].split() != header:
        raise TemperatureError(f"{path}: the header is not {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise TemperatureError(f"{path}:{number}: {len(words)} columns, the header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(value) for value in values):
            raise TemperatureError(f"{path}:{number}: garbled value in {line.strip()!r}")
        rows.append(values)
    if len(rows) != len(volts):
        raise TemperatureError(f"{path}: {len(rows)} points, the sweep has {len(volts)}")
    for number, (row, expected) in enumerate(zip(rows, volts), 2):
        if abs(row[0] - expected) > 1e-9:
            raise TemperatureError(f"{path}:{number}: gate at {row[0]:g} V, the sweep puts it at {expected:g} V")
    return {name: tuple(row[column] for row in rows) for column, name in enumerate(names, 1)}


def sweep(corners, sizes, folder):
    """{(corner, size, bias): Curve} of every finger size at every corner, in one ngspice run."""
    if not sizes:
        raise TemperatureError("no device model to sweep")
    if not corners:
        raise TemperatureError("no corner to sweep")
    for corner in corners:
        if corner.section != corners[0].section or corner.vdd != corners[0].vdd:
            raise TemperatureError(f"one sweep serves one process section and supply; {corner.name} differs from "
                                   f"{corners[0].name}")
    folder = Path(folder)
    for corner in corners:
        (folder / data_name(corner)).unlink(missing_ok=True)
    spice.run(deck(corners[0].section, corners, sizes), folder, "sweep")

    volts = grid(corners[0].vdd)
    names = [curve_name(index, bias) for index in range(len(sizes)) for bias in BIASES]
    curves = {}
    for corner in corners:
        data = read_sweep(folder / data_name(corner), names, volts)
        for index, size in enumerate(sizes):
            for bias in BIASES:
                curves[(corner.name, size, bias)] = Curve(tuple(volts), data[curve_name(index, bias)])
    return curves


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def device_figures(curves, gidl, corners, sizes):
    """[DeviceTemperature] of every size at every corner; gidl holds the device run's DeviceFigures."""
    found = []
    for size in sizes:
        model, width, length = size
        level = CRITICAL * width / length
        for corner in corners:
            values = {}
            for bias in BIASES:
                curve = curves[(corner.name, size, bias)]
                try:
                    values[bias] = (threshold(curve.gate, curve.current, level),
                                    swing(curve.gate, curve.current, level))
                except TemperatureError as error:
                    raise TemperatureError(f"{model} w={width:g} l={length:g} at {corner.name}, drain bias "
                                           f"{bias}: {error}") from None
            found.append(DeviceTemperature(model, width, length, corner.name, corner.temperature, corner.vdd, level,
                                           values["low"][1], values["high"][1], values["low"][0],
                                           values["high"][0], values["body"][0],
                                           gidl[(corner.name, size)].gidl_per_width))
    return found


def state_rises(path, cells):
    """[StateRise] of every state of cells from the leakage CSV's rows at COLD and HOT."""
    rows = rank.state_rows(path, cells, [COLD, HOT])
    found = []
    for cell, (whens, _) in cells.items():
        for when in whens:
            totals, lost = {}, set()
            for corner in (COLD, HOT):
                entries = rows[(corner, cell, when)]
                total = math.fsum(current for current, kind, _ in entries.values() if kind in rank.RAISED)
                bulk = math.fsum(current for current, kind, _ in entries.values() if kind == BULK)
                lost |= {f"{corner}: {reason}" for *_, reason in entries.values() if reason}
                if total <= 0.0 and not lost:
                    raise TemperatureError(f"{path}: {cell} {when} draws {total:.4g} A from its raised pins at "
                                           f"{corner}; a rise needs a positive current")
                totals[corner] = (total, bulk)
            found.append(StateRise(cell, when, totals[COLD][0], totals[HOT][0], totals[COLD][1], totals[HOT][1],
                                   "; ".join(sorted(lost))))
    return found


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def devices_text(figures):
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["model", "w_um", "l_um", "corner", "temperature_C", "threshold_current_A",
                         "swing_low_mV_per_decade", "swing_high_mV_per_decade", "vth_low_V", "vth_high_V",
                         "vth_body_V", "dibl_mV", "dibl_mV_per_V", "body_shift_mV", "gidl_per_um_A"])
        for entry in figures:
            writer.writerow([entry.model, f"{entry.width:g}", f"{entry.length:g}", entry.corner,
                             f"{entry.temperature:g}", f"{entry.level:.7g}", f"{entry.swing_low:.7g}",
                             f"{entry.swing_high:.7g}", f"{entry.vth_low:.7g}", f"{entry.vth_high:.7g}",
                             f"{entry.vth_body:.7g}", f"{entry.dibl:.7g}", f"{entry.dibl_per_volt:.7g}",
                             f"{entry.body_shift:.7g}", f"{entry.gidl_per_width:.7g}"])
        return handle.getvalue()


def states_text(rises):
    def figure(value):
        return "" if value is None else f"{value:.7g}"

    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "when", f"current_{COLD}_A", f"current_{HOT}_A", "rise", f"bulk_share_{COLD}",
                         f"bulk_share_{HOT}", "lost"])
        for entry in rises:
            writer.writerow([entry.cell, entry.when, f"{entry.cold:.7g}", f"{entry.hot:.7g}", figure(entry.rise),
                             figure(entry.cold_share), figure(entry.hot_share), entry.lost])
        return handle.getvalue()


def report(figures, rises):
    print(f"{'model':22} {'w/l um':>10} {'T C':>4} {'swing mV/dec':>13} {'Vth V':>13} {'DIBL':>14} "
          f"{'body mV':>8} {'GIDL pA/um':>10}")
    print(f"{'':22} {'':>10} {'':>4} {'low':>6} {'high':>6} {'low':>6} {'high':>6} {'mV':>6} {'mV/V':>7} "
          f"{BODY_BIAS:>6g} V {'':>10}")
    for entry in figures:
        print(f"{short(entry.model):22} {f'{entry.width:g}/{entry.length:g}':>10} {entry.temperature:>4g} "
              f"{entry.swing_low:6.1f} {entry.swing_high:6.1f} {entry.vth_low:6.3f} {entry.vth_high:6.3f} "
              f"{entry.dibl:6.1f} {entry.dibl_per_volt:7.1f} {entry.body_shift:8.1f} "
              f"{entry.gidl_per_width * 1e12:10.3f}")
    print()
    print(f"{'cell':22} {'state':18} {'25 C pA':>9} {'100 C pA':>9} {'rise':>7} {'bulk 25 C':>9} {'bulk 100 C':>10}")
    for entry in rises:
        if entry.lost:
            print(f"{short(entry.cell):22} {entry.when:18} lost: {entry.lost}")
            continue
        print(f"{short(entry.cell):22} {entry.when:18} {entry.cold * 1e12:9.3f} {entry.hot * 1e12:9.1f} "
              f"{entry.rise:7.1f} {entry.cold_share:9.1%} {entry.hot_share:10.1%}")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_curves(curves, figures, path):
    plt = pyplot()
    sizes = list(dict.fromkeys((entry.model, entry.width, entry.length) for entry in figures))
    levels = {(entry.model, entry.width, entry.length): entry.level for entry in figures}
    columns = 4
    rows = -(-len(sizes) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(4 * columns, 3.4 * rows), squeeze=False)
    styles = {COLD: "tab:blue", HOT: "tab:red"}
    for place, size in zip(axes.flat, sizes):
        for corner, colour in styles.items():
            for bias, line in (("low", ":"), ("high", "-")):
                curve = curves[(corner, size, bias)]
                label = f"{corner_table.corner(corner).temperature:g} C, Vds {DRAIN_LOW:g} V" if bias == "low" \
                    else f"{corner_table.corner(corner).temperature:g} C, Vds VDD"
                place.semilogy(curve.gate, [max(amps, 1e-18) for amps in curve.current], line, color=colour,
                               label=label)
        place.axhline(levels[size], color="grey", linewidth=0.6)
        place.set_title(f"{short(size[0])} {size[1]:g}/{size[2]:g}", fontsize=9)
        place.set_xlabel("|Vgs| (V)")
        place.set_ylabel("|Id| (A)")
        place.grid(True, which="major", linewidth=0.3)
    for place in list(axes.flat)[len(sizes):]:
        place.axis("off")
    axes.flat[0].legend(fontsize=7)
    figure.tight_layout()
    saved(figure, path)
    plt.close(figure)


def plot_states(rises, path):
    plt = pyplot()
    kept = [entry for entry in rises if not entry.lost]
    figure, place = plt.subplots(figsize=(6.5, 4.5))
    for entry in kept:
        place.plot([entry.cold_share * 100, entry.hot_share * 100], [entry.rise, entry.rise], color="grey",
                   linewidth=0.5)
    place.scatter([entry.cold_share * 100 for entry in kept], [entry.rise for entry in kept], color="tab:blue",
                  label="bulk share at 25 C")
    place.scatter([entry.hot_share * 100 for entry in kept], [entry.rise for entry in kept], color="tab:red",
                  marker="x", label="bulk share at 100 C")
    place.set_yscale("log")
    place.set_xlabel("nwell pins' share of the state current (%)")
    place.set_ylabel(f"leakage rise, {HOT} / {COLD}")
    place.grid(True, linewidth=0.3)
    place.legend(fontsize=8)
    figure.tight_layout()
    saved(figure, path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(build, jobs=None, leakage_path=None):
    """Device figures and state rises at COLD and HOT; returns the exit status."""
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    build = Path(build)
    leakage_path = Path(leakage_path) if leakage_path else build / LEAKAGE_REPORT
    chosen = [corner_table.corner(COLD), corner_table.corner(HOT)]

    analysed = analysed_cells()
    rises = state_rises(leakage_path, state_cells(analysed))
    sizes = devices.finger_sizes([view for view, _ in analysed.values()])

    writable([build / "study", build / "runs"])
    folder = build / "runs" / "temperature"
    if folder.exists():
        shutil.rmtree(folder)
    with flow.worker_pool(min(jobs, 2)) as pool:
        swept = pool.submit(sweep, chosen, sizes, folder / "sweep")
        measured = pool.submit(devices.characterise, SECTION, chosen, sizes, folder / "devices")
        curves, gidl = swept.result(), measured.result()
    figures = device_figures(curves, gidl, chosen, sizes)

    with Staged() as staged:
        staged.write(build / "study" / "temperature_devices.csv", devices_text(figures))
        staged.write(build / "study" / "temperature_states.csv", states_text(rises))
        staged.commit()
    plot_curves(curves, figures, build / "study" / PLOT_CURVES)
    plot_states(rises, build / "study" / PLOT_STATES)

    report(figures, rises)
    print(f"temperature study: {len(sizes)} finger sizes and {len(rises)} states at {COLD} and {HOT}, "
          f"body bias {BODY_BIAS:g} V, threshold current {CRITICAL * 1e9:g} nA * W / L; reports in "
          f"{build / 'study'}")
    return 0
