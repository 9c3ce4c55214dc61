# ----------------------------------------------------------------------------
# test_second_checks.py : timing figures against separate ngspice testbenches
# ----------------------------------------------------------------------------

import os
import re
import shutil
import string
import subprocess
from pathlib import Path

import pytest

from arc_ledger import flow, kit, logic, netlist, stages, timing
from arc_ledger.liberty.header import read_header
from arc_ledger.corners import corner as corner_named

CASES    = Path(__file__).parent / "cases" / "timing"
LIBRARY  = "sky130_fd_sc_hd"
CORNER   = corner_named("tt_025C_1v80")
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LIMIT    = 1.5e-9
FIGURE   = re.compile(r"^(\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")
POWER    = {"VPWR", "KAPWR", "VPB"}
GROUND   = {"VGND", "VNB"}


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_path(LIBRARY, CORNER.name))


@pytest.fixture(scope="module")
def analysed(header):
    found = {}

    def cell_logic(name):
        if name not in found:
            graph = netlist.kit_netlist(LIBRARY, name)
            view = stages.build(graph, [entry[0] for entry in header.voltage_map])
            found[name] = logic.analyse(view)
        return found[name]
    return cell_logic


def only_arc(cell_logic, related):
    arcs = [arc for arc in cell_logic.arcs if arc.related == related]
    assert len(arcs) == 1, f"{cell_logic.view.name}: expected one arc from {related}, found {len(arcs)}"
    return arcs[0]


# ----------------------------------------------------------------------------
# Testbench runs
# ----------------------------------------------------------------------------

def ports_of(cell):
    text = kit.subckt_text(LIBRARY, cell)
    return text.splitlines()[0].split()[2:]


def rails(cell):
    lines = []
    for port in ports_of(cell):
        if port in POWER:
            lines.append(f"v{port.lower()} {port.lower()} 0 {CORNER.vdd}")
        elif port in GROUND:
            lines.append(f"v{port.lower()} {port.lower()} 0 0")
    return "\n".join(lines)


def simulate(folder, cell, purpose, stimulus, measures, step, stop):
    """Run drive.sp for one cell; return {name: value} of the printed measures, every one present."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    deck = string.Template((CASES / "drive.sp").read_text()).substitute(
        purpose=purpose, cell=cell, corner=CORNER.name, temperature=f"{CORNER.temperature:g}",
        models=kit.model_lines(CORNER.section), cell_text=kit.subckt_text(LIBRARY, cell),
        ports=" ".join(port.lower() for port in ports_of(cell)), rails=rails(cell),
        stimulus="\n".join(stimulus), step=f"{step:g}", stop=f"{stop:g}",
        measures="\n".join(measures + [f"print {line.split()[2]}" for line in measures]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "check.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "check.log").write_text(result.stdout)
    assert result.returncode == 0, f"ngspice exited {result.returncode}; see {folder / 'check.log'}"
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    names = [line.split()[2].lower() for line in measures]
    absent = [name for name in names if name not in figures]
    assert not absent, f"{folder / 'check.log'}: no figure for {', '.join(absent)}"
    return {name: figures[name] for name in names}


def held(side):
    return [f"v{pin.lower()} {pin.lower()} 0 {CORNER.vdd * value}" for pin, value in side.items()]


def ramp_pulse(pin, slew, first, second):
    """Rising ramp at first and falling ramp at second, each slew / 0.6 from rail to rail."""
    full = slew / 0.6
    vdd = CORNER.vdd
    return (f"v{pin} {pin} 0 pwl(0 0 {first:g} 0 {first + full:g} {vdd} "
            f"{second:g} {vdd} {second + full:g} 0)")


def crossing(name, node, fraction, edge, count=1):
    return f"meas tran {name} when v({node})={fraction * CORNER.vdd:g} {edge}={count}"


# ----------------------------------------------------------------------------
# max_capacitance against a transient at that load
# ----------------------------------------------------------------------------

def test_max_capacitance_reaches_limit_at_its_load(analysed, tmp_path):
    cell_logic = analysed(INVERTER)
    loads, _, _ = timing.max_capacitance(cell_logic, CORNER, cell_logic.arcs, LIMIT, tmp_path / "maxcap")
    load = loads["Y"]
    assert 100e-15 < load < 2e-12

    first, second = 100e-12, 15e-9
    figures = simulate(tmp_path / "bench", INVERTER, f"output transition at {load:.4g} F",
                       [ramp_pulse("a", timing.FIRST_SLEW, first, second), f"cy y 0 {load:g}"],
                       [crossing("fall_high", "y", 0.8, "fall"), crossing("fall_low", "y", 0.2, "fall"),
                        crossing("rise_low", "y", 0.2, "rise"), crossing("rise_high", "y", 0.8, "rise")],
                       5e-12, 30e-9)
    fall = figures["fall_low"] - figures["fall_high"]
    rise = figures["rise_high"] - figures["rise_low"]
    assert first < figures["fall_high"] < second < figures["rise_low"]
    print(f"\nmax_capacitance {load * 1e15:.2f} fF: output fall {fall * 1e12:.1f} ps, rise {rise * 1e12:.1f} ps")
    assert max(fall, rise) == pytest.approx(LIMIT, rel=0.03, abs=0)


# ----------------------------------------------------------------------------
# Input capacitance against a resistor-driven step
# ----------------------------------------------------------------------------

INPUTS = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1":  ("A", "SLEEP"),
    "sky130_fd_sc_hd__lpflow_inputiso0n_1":  ("A", "SLEEP_B"),
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": ("A",),
    "sky130_fd_sc_hd__lpflow_isobufsrc_4":   ("A", "SLEEP"),
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": ("A",),
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": ("D", "SLEEP_B"),
}
RESISTOR = 20e3
EDGE     = 1e-12
SETTLE   = 3e-9
TAIL     = 1e-9
BOUND    = 0.05


def capacitance_cases():
    return [pytest.param(cell, pin, id=f"{cell.split('__')[1]}-{pin}") for cell in INPUTS for pin in INPUTS[cell]]


@pytest.fixture(scope="module")
def product_capacitance(analysed, tmp_path_factory):
    found = {}

    def measured(cell):
        if cell not in found:
            cell_logic = analysed(cell)
            folder = tmp_path_factory.mktemp("capacitance")
            found[cell], _ = timing.capacitance(cell_logic, CORNER, cell_logic.arcs, folder)
        return found[cell]
    return measured


def step_charges(folder, cell_logic, pin):
    """(rise, fall) charge over swing / VDD at pin, from a step through RESISTOR, settled at each edge."""
    arc = next(arc for arc in cell_logic.arcs if arc.related == pin)
    # the enable only drives an inverter, so the stored value does not reach its charge
    side = {cell_logic.latch.data: 0} if arc.edge else arc.side
    node = pin.lower()
    vdd = CORNER.vdd
    rise, fall = 0.5e-9, 0.5e-9 + SETTLE
    stop = fall + SETTLE
    stimulus = [f"vstep step 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {vdd} {fall:g} {vdd} {fall + EDGE:g} 0)",
                f"rstep step {node} {RESISTOR:g}", *held(side),
                *[f"c{output.lower()} {output.lower()} 0 {timing.FIRST_LOAD:g}" for output in cell_logic.view.outputs]]
    measures = [f"meas tran q_rise integ i(vstep) from={rise:g} to={fall:g}",
                f"meas tran q_fall integ i(vstep) from={fall:g} to={stop:g}",
                f"meas tran tail_rise integ i(vstep) from={fall - TAIL:g} to={fall:g}",
                f"meas tran tail_fall integ i(vstep) from={stop - TAIL:g} to={stop:g}",
                f"meas tran v_rise find v({node}) at={fall:g}",
                f"meas tran v_fall find v({node}) at={stop:g}"]
    bench = simulate(folder, cell_logic.view.name, f"input capacitance of {pin}, step through {RESISTOR:g} ohm",
                     stimulus, measures, 2e-12, stop)

    # Current leaves the step source on the rising edge, and i(vstep) integrates negative there.
    assert bench["q_rise"] < 0 < bench["q_fall"], f"{pin}: charge signs {bench['q_rise']:g}, {bench['q_fall']:g}"
    assert bench["v_rise"] == pytest.approx(vdd, abs=1e-4 * vdd)
    assert bench["v_fall"] == pytest.approx(0, abs=1e-4 * vdd)
    assert abs(bench["tail_rise"]) < 1e-3 * abs(bench["q_rise"])
    assert abs(bench["tail_fall"]) < 1e-3 * abs(bench["q_fall"])
    return -bench["q_rise"] / vdd, bench["q_fall"] / vdd


def test_capacitance_cases_cover_every_written_cell():
    assert set(INPUTS) == set(flow.DEFAULT_CELLS)


@pytest.mark.parametrize("cell, pin", capacitance_cases())
def test_input_capacitance_against_step_charge(analysed, product_capacitance, tmp_path, cell, pin):
    cell_logic = analysed(cell)
    measured = product_capacitance(cell)
    assert set(measured) == set(cell_logic.view.inputs) == set(INPUTS[cell])

    product = measured[pin]
    bench = step_charges(tmp_path / "bench", cell_logic, pin)
    errors = [abs(value / reference - 1) for value, reference in zip(product, bench)]
    print(f"\n{cell} {pin}: product rise {product[0] * 1e15:.4f} fF, fall {product[1] * 1e15:.4f} fF; "
          f"bench rise {bench[0] * 1e15:.4f} fF, fall {bench[1] * 1e15:.4f} fF; "
          f"error rise {errors[0] * 100:.2f}%, fall {errors[1] * 100:.2f}%")

    # Charge over the whole swing depends only on the settled states at either end, and rise and fall
    # agree within about 1%. A swapped edge would still pass, as would a swapped pin on inputiso1p_1
    # and inputiso0n_1, whose two inputs lie within 3% of each other. Each edge is held to its own anyway.
    assert product[0] == pytest.approx(bench[0], rel=BOUND, abs=0)
    assert product[1] == pytest.approx(bench[1], rel=BOUND, abs=0)


# ----------------------------------------------------------------------------
# Window doubling of the delay deck
# ----------------------------------------------------------------------------

SLEW = 100e-12
LOAD = 5e-15


def test_doubled_window_gives_same_point(analysed, tmp_path, monkeypatch):
    cell_logic = analysed(INVERTER)
    arc = only_arc(cell_logic, "A")
    point = ("rise", SLEW, LOAD)
    first, runs = timing.measure_points(cell_logic, CORNER, arc, [point], {}, tmp_path / "first", "first")
    assert runs == 1

    # windows of 25, 50 and 100 ps end before the output reaches half swing, so only the third doubling crosses
    monkeypatch.setattr(timing, "window_for", lambda point, measured, fixture: 25e-12)
    doubled, runs = timing.measure_points(cell_logic, CORNER, arc, [point], {}, tmp_path / "short", "short")
    assert runs == 4
    print(f"\nfirst window: delay {first[point].delay * 1e12:.3f} ps, transition {first[point].transition * 1e12:.3f} ps; "
          f"after doublings: delay {doubled[point].delay * 1e12:.3f} ps, transition {doubled[point].transition * 1e12:.3f} ps")

    # The time step follows the stop time, so the two transients differ by a few tenths of a percent.
    assert doubled[point].delay == pytest.approx(first[point].delay, rel=0.01, abs=0)
    assert doubled[point].transition == pytest.approx(first[point].transition, rel=0.01, abs=0)
