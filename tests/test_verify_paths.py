# ----------------------------------------------------------------------------
# test_verify_paths.py : whole timed paths, OpenSTA against ngspice
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arc_ledger import constraints, corners, flow, spice, timing
from arc_ledger.liberty.header import read_header
from arc_ledger.liberty.reader import read_library
from arc_ledger.verify import VerifyError, largest, library_path, path_chains, path_deck, path_files, path_sta, paths
from arc_ledger.verify.kit_cell import KitCell
from test_verify_leakage import patched_copy

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).parent / "cases" / "verify_paths"
SAMPLE    = ROOT / "lib" / "sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib"
CORNER    = corners.corner("tt_025C_1v80")
SECOND    = corners.corner("tt_100C_1v80")
DATA      = path_files.PATHS / "data_chain.v"
MIXED     = ["data_chain", "sleep_chain", "slow_chain"]
ISO0N     = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
ISO1P     = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ISOBUF    = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
CLKBUF    = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
INVERTER  = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LATCH     = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LATCH_LIB = CASES / "latch.lib"
D_CHAIN   = path_files.PATHS / "inputisolatch_d_chain.v"
EN_CHAIN  = path_files.PATHS / "inputisolatch_sleep_b_chain.v"
LATCH_PATH = "inputisolatch_setup"
TABLE_MISSES = [f"constraint:{CORNER.name}:{LATCH}:{kind}:D:{table}" for kind in ("setup_falling", "hold_falling")
                for table in ("rise_constraint", "fall_constraint")]
EDGES     = [(+0.0999, True), (+0.1001, False), (-0.0999, True), (-0.1001, False)]
TABLE     = [(+0.0099, True), (+0.0101, False), (-0.0099, True), (-0.0101, False)]


@pytest.fixture(scope="module")
def library():
    return read_library(SAMPLE)


@pytest.fixture(scope="module")
def header():
    return read_header(SAMPLE)


def chain_of(path, library, header):
    design = path_files.read_design(path)
    return path_chains.chain(design, library, path_chains.kit_cells([design], CORNER))


@pytest.fixture(scope="module")
def data_chain(library, header):
    return path_files.read_design(DATA), chain_of(DATA, library, header)


def report_text():
    lines = (CASES / "data_chain_report.txt").read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith("#")) + "\n"


def without_timing_groups(text, kinds):
    """Liberty text less every timing group whose timing_type is one of the kinds."""
    start = 0
    while True:
        found = [text.find(f'timing_type : "{kind}";', start) for kind in kinds]
        found = [position for position in found if position >= 0]
        if not found:
            return text
        first, past = group_span(text, "timing () {", text.rindex("timing () {", 0, min(found)))
        text, start = text[:first] + text[past:], first


def sample_build(tmp_path, text=None, summary=False):
    """A build holding the text (the tt sample when None) as the tt Liberty, and a summary.

    The chain tests take the latch's setup and hold tables out and keep their
    misses in the summary, beside the case misses where summary is asked.
    """
    target = library_path(tmp_path, CORNER.name)
    target.parent.mkdir(parents=True)
    target.write_text(without_timing_groups(text or SAMPLE.read_text(), ("setup_falling", "hold_falling")))
    misses = json.loads((CASES / "summary_tt_025C_1v80.json").read_text())["misses"] if summary else []
    summary_with(tmp_path, [], misses)
    return tmp_path


def summary_with(build, keys, misses=()):
    """A summary of the tt corner holding a case miss under each key, beside the misses of the latch's tables."""
    folder = build / "report"
    folder.mkdir(exist_ok=True)
    misses = list(misses) + [{"key": key, "reason": "case miss"} for key in list(keys) + TABLE_MISSES]
    (folder / f"summary_{CORNER.name}.json").write_text(json.dumps({"corner": CORNER.name, "misses": misses}))


def chain_designs():
    return [design for design in path_files.designs() if isinstance(design, path_files.Design)]


def cell_key(cell):
    return f"arc_ledger:liberty:{cell}/{CORNER.name}/present"


def group_span(text, opener, start=0):
    """(first, past) of the group that opener starts, from its line to the line of its closing brace."""
    first = text.rindex("\n", 0, text.index(opener, start)) + 1
    depth = 0
    for position in range(text.index("{", first), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return first, text.index("\n", position) + 1
    raise ValueError(f"{opener} is not closed")


def without(text, cell, related=None):
    """Liberty text less a cell, or less the cell's arc from the related pin."""
    first, past = group_span(text, f'cell ("{cell}")')
    if related is not None:
        pin = text.index(f'related_pin : "{related}";', first, past)
        first, past = group_span(text, "timing () {", text.rindex("timing () {", first, pin))
    return text[:first] + text[past:]


def absent_chains(library):
    """Committed chains through a cell that the library does not hold."""
    return {design.name for design in chain_designs()
            if any(instance.cell not in library["cells"] for instance in design.instances)}


def read_report(build, corner=CORNER):
    return json.loads(paths.report_path(build, corner).read_text())


def timed_arcs(report):
    return {stage.split(None, 1)[1] for result in report["paths"].values() for stage in result["stages"]}


def written_arcs(library_text, tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(library_text)
    cells = read_library(path)["cells"]
    return {f"{name} {arc['related_pin']}->{output}" for name, cell in cells.items()
            for output, entry in cell["pins"].items() for arc in entry["timing"]}


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, passes", EDGES)
def test_path_bound_each_side(offset, passes):
    error = paths.relative_error(1e-9 * (1 + offset), 1e-9)
    assert paths.within(error) is passes


def path_figures(arrival, parts):
    stages = [{"instance": f"u{number}", "edge": "rise", "slew": 1e-11, "load": 1e-15, "delay": part,
               "transition": 1e-11, "arrival": 0.0} for number, part in enumerate(parts)]
    return {"launch": "rise", "first": "rise", "capture": "rise", "arrival": arrival, "transition": 1e-11,
            "stages": stages}


@pytest.mark.parametrize("offset, passes", EDGES)
def test_launch_record_path_bound(offset, passes):
    parts = [1e-10, 2e-10, 3e-10]
    record = paths.launch_record(path_figures(6e-10, parts), 6e-10 / (1 + offset), "rise", [1e-10, 3e-10, 6e-10],
                                 parts)
    assert record["pass"] is passes


@pytest.mark.parametrize("offset, passes", TABLE)
def test_launch_record_table_bound(offset, passes):
    parts = [1e-10, 2e-10, 3e-10]
    record = paths.launch_record(path_figures(6e-10 * (1 + offset), parts), 6e-10 * (1 + offset), "rise",
                                 [1e-10, 3e-10, 6e-10], parts)
    assert record["error"] == pytest.approx(0.0, rel=1e-6, abs=0)
    assert record["pass"] is passes


def test_launch_record_capture_edge_differs():
    parts = [1e-10, 2e-10, 3e-10]
    record = paths.launch_record(path_figures(6e-10, parts), 6e-10, "fall", [1e-10, 3e-10, 6e-10], parts)
    assert record["error"] == pytest.approx(0.0, rel=1e-6, abs=0)
    assert record["pass"] is False


def test_non_positive_ngspice_delay_refused():
    with pytest.raises(VerifyError, match="not above zero"):
        paths.relative_error(1e-10, 0.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_path_either_order(order):
    records = [{"path": "a", "error": 0.031}, {"path": "b", "error": -0.052}, {"path": "c", "error": 0.049}]
    chosen = largest([records[index] for index in order], lambda record: abs(record["error"]))
    assert chosen["path"] == "b"


def test_worst_path_in_report_either_order(tmp_path):
    def result(error):
        record = {"launch": "rise", "enable_launch": False, "first": "rise", "capture": "rise",
                  "ngspice_edge": "rise", "opensta": 1e-10 * (1 + error),
                  "ngspice": 1e-10, "error": error, "table_error": 0.0, "pass": True}
        return {"launches": {"rise": record}}

    for order in (("low", "high"), ("high", "low")):
        results = {name: result({"low": -0.021, "high": 0.034}[name]) for name in order}
        report = paths.write_report(tmp_path, CORNER, "x.lib", results, {}, {}, [])
        assert report["worst"]["path"] == "high"
        assert report["worst"]["error"] == pytest.approx(0.034, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Summary line
# ----------------------------------------------------------------------------

def test_summary_counts_one_path_not_timed(tmp_path):
    def result(table_error):
        return {"launches": {edge: {"table_error": table_error} for edge in ("rise", "fall")}}

    # three path files at two corners, chain_c not timed at the second, a latch's cases at both
    chosen = ["chain_a", "chain_b", "chain_c", "latch"]
    cases = {"latch": {"cases": [{"pass": True}, {"pass": False}, {"pass": True}]}}
    reports = [{"paths": {name: result(2e-5) for name in chosen[:3]}, "constraints": cases, "not_timed": {}},
               {"paths": {name: result(-4e-5) for name in chosen[:2]}, "constraints": cases,
                "not_timed": {"chain_c": []}}]
    line = paths.summary_line(chosen, reports, tmp_path, False)
    assert line.startswith("verify paths: 4 path files at 2 corners, 7 of 8 path-corner runs timed (10 launches, "
                           "6 constraint cases, 4 passing), 1 with parts not timed, bound 10%, table sum within 0.004% "
                           "(bound 1%), ")
    assert line.endswith(f"written to {tmp_path / 'report'}: PASS")


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

def test_report_sample_reads(data_chain):
    design, stages = data_chain
    reports = path_sta.parse_report(report_text(), design, stages)
    assert set(reports) == {"rise", "fall"}
    rise = reports["rise"]
    assert rise["capture"] == "fall"
    assert rise["arrival"] == pytest.approx(0.275110e-9, rel=1e-6, abs=0)
    assert rise["stages"][3]["load"] == pytest.approx(0.010e-12, rel=1e-6, abs=0)
    assert rise["stages"][0]["slew"] == pytest.approx(0.050e-9, rel=1e-6, abs=0)
    assert rise["stages"][1]["slew"] == pytest.approx(0.019256e-9, rel=1e-6, abs=0)
    assert sum(stage["delay"] for stage in rise["stages"]) == pytest.approx(rise["arrival"], rel=1e-5, abs=0)


def mutated(old, new, count=1):
    text = report_text()
    assert text.count(old) >= count and old
    return text.replace(old, new, count)


@pytest.mark.parametrize("old, new, message", [
    ("               0.031822    0.000000    0.130433 ^ u3/A (sky130_fd_sc_hd__lpflow_isobufsrc_4)\n", "",
     "do not follow the chain"),
    ("0.092314    0.222747 ^ u3/X", "0.0923x4    0.222747 ^ u3/X", "unreadable figures"),
    ("                                       0.275110   data arrival time\n", "", "expected"),
    ("0.275110   data arrival time", "0.27511O   data arrival time", "unreadable data arrival time"),
    ("end 2\n", "", "stops before its end line"),
    ("end 2\n", "end 3\n", "end count"),
    ("end 2\n", "end 2\nlaunch rise\n", "after the end"),
    ("launch fall\n", "launch rise\n", "launches"),
    ("0.058922 ^ u1/X", "0.058922 v u1/X", "written senses"),
    ("Path Type: max\n", "Warning: path_data.v line 3, module not found.\nPath Type: max\n", "Warning"),
    ("Startpoint: launch (input port clocked by virtual)\n", "No paths found.\n", "No paths found"),
    ("Startpoint: launch (input port clocked by virtual)\n", "Startpoint: n1 (input port clocked by virtual)\n",
     "the report runs"),
    ("Startpoint: launch (input port clocked by virtual)\n", "Startpoint: launch (input port)\n", "the report runs"),
    ("   0.004496    0.047122    0.092314", "               0.047122    0.092314", "lack a slew or load"),
    ("(Path is unconstrained)\n", "(Path is unconstrained)\nan extra line\n", "expected"),
])
def test_garbled_report_fails(data_chain, old, new, message):
    design, stages = data_chain
    with pytest.raises(VerifyError, match=message):
        path_sta.parse_report(mutated(old, new), design, stages)


def test_missing_report_fails(data_chain):
    design, stages = data_chain
    with pytest.raises(VerifyError, match="stops before its end line"):
        path_sta.parse_report("", design, stages)


# ----------------------------------------------------------------------------
# ngspice figures
# ----------------------------------------------------------------------------

def deck_figures(design, stages, **override):
    figures = {f"a_{path_deck.node(design.launch)}": 1.3e-11, "first": 0.0, "last": 1.8}
    figures.update({f"a_{path_deck.node(stage.net_out)}": 1.3e-11 + 5e-11 * (number + 1)
                    for number, stage in enumerate(stages)})
    figures.update(override)
    return {"rise": {name: value for name, value in figures.items() if value is not None}}


def test_arrivals_read(data_chain):
    design, stages = data_chain
    delay, edge, times = path_deck.arrivals(deck_figures(design, stages), design, stages, "rise", 1.8, "deck")
    assert delay == pytest.approx(2e-10, rel=1e-6, abs=0)
    assert edge == "rise"
    assert times == pytest.approx([5e-11, 1e-10, 1.5e-10, 2e-10], rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["a_w_launch", "a_w_n2", "a_w_capture", "first", "last"])
def test_missing_ngspice_measure_fails(data_chain, name):
    design, stages = data_chain
    with pytest.raises(VerifyError, match=f"no figure {name}"):
        path_deck.arrivals(deck_figures(design, stages, **{name: None}), design, stages, "rise", 1.8, "deck")


def test_capture_that_does_not_switch_fails(data_chain):
    design, stages = data_chain
    with pytest.raises(VerifyError, match="not across the swing"):
        path_deck.arrivals(deck_figures(design, stages, last=0.85), design, stages, "rise", 1.8, "deck")


def test_failed_ngspice_measure_stops_the_deck(tmp_path):
    deck = "\n".join(["* failed measure", "v1 a 0 dc 0", "r1 a 0 1k", ".control", "tran 1n 10n",
                      "meas tran a_x when v(a)=0.9 cross=1", "echo @figures rise", "print a_x", "echo @end",
                      "quit", ".endc", ".end"])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "path")


def test_deck_ramp_rails_and_ties(data_chain, header):
    design, stages = data_chain
    thresholds = timing.Thresholds.from_header(header.thresholds)
    kits = path_chains.kit_cells([design], CORNER)
    text = path_deck.deck_text(design, stages, CORNER, kits, thresholds, 1e-14, {"rise": 1e-9, "fall": 1e-9})

    # 50 ps from 20 to 80% is a 83.3 ps ramp
    assert "alter @vlaunch[pwl] = [ 0 0 1e-11 0 9.33333e-11 1.8 ]" in text
    assert "alter @vlaunch[pwl] = [ 0 1.8 1e-11 1.8 9.33333e-11 0 ]" in text
    assert "cend w_capture 0 1e-14" in text
    assert ".temp 25" in text
    assert "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" in text

    # kit port order A KAPWR VGND VNB VPB VPWR Y; SLEEP tied low, SLEEP_B tied high
    assert "xu4 w_n3 vdd 0 0 vdd vdd w_capture sky130_fd_sc_hd__lpflow_clkinvkapwr_2" in text
    assert "xu1 w_launch 0 0 0 vdd vdd w_n1 sky130_fd_sc_hd__lpflow_inputiso1p_1" in text
    assert "xu2 w_n1 vdd 0 0 vdd vdd w_n2 sky130_fd_sc_hd__lpflow_inputiso0n_1" in text


# ----------------------------------------------------------------------------
# Path files
# ----------------------------------------------------------------------------

def committed_chains(library, header):
    chosen = chain_designs()
    kits = path_chains.kit_cells(chosen, CORNER)
    return {design.name: (design, path_chains.chain(design, library, kits)) for design in chosen}


def test_committed_paths_read(library, header):
    chains = committed_chains(library, header)
    assert set(MIXED) < set(chains)
    assert all(len(stages) >= path_chains.MIN_STAGES for _, stages in chains.values())
    assert path_chains.uncovered(library, [stages for _, stages in chains.values()]) == []
    senses = {(stage.input, stage.sense) for _, stages in chains.values() for stage in stages}
    assert {("A", "positive_unate"), ("A", "negative_unate"), ("SLEEP", "positive_unate"),
            ("SLEEP", "negative_unate"), ("SLEEP_B", "positive_unate")} <= senses


def own_cell_arcs(chains):
    """First-stage arcs of the chains made of one cell alone, three copies or more."""
    return {(stages[0].cell, stages[0].input, stages[0].output) for _, stages in chains.values()
            if len({stage.cell for stage in stages}) == 1 and len(stages) >= 3}


def written_arc_set(library):
    return {(name, arc["related_pin"], output) for name, cell in library["cells"].items()
            for output, entry in cell["pins"].items() for arc in entry["timing"]}


def test_every_written_arc_has_a_chain_of_its_own_cell(library, header):
    chains = committed_chains(library, header)
    written = written_arc_set(library)
    assert len(written) >= 8
    assert own_cell_arcs(chains) >= written
    plain = {(cell, pin, output) for cell, pin, output in own_cell_arcs(chains) if cell != LATCH}
    assert plain == {arc for arc in written if arc[0] != LATCH}


def test_both_latch_arcs_have_a_chain_of_their_cell(header):
    latch = read_library(LATCH_LIB)
    chains = committed_chains(latch, header)
    assert written_arc_set(latch) == {(LATCH, "D", "Q"), (LATCH, "SLEEP_B", "Q")}
    assert own_cell_arcs(chains) >= written_arc_set(latch)


def test_launch_slew_and_end_load_inside_the_tables(library, header):
    for design, stages in committed_chains(library, header).values():
        if any(stage.arc is None for stage in stages):
            continue
        first, last = stages[0].arc["cell_rise"], stages[-1].arc["cell_rise"]
        assert first.index_1[0] <= design.slew <= first.index_1[-1], design.name
        load = path_chains.load_of(design, stages, library)
        assert last.index_2[0] <= load <= last.index_2[-1], design.name


def test_heavy_end_load_near_max_capacitance(library, header):
    design = path_files.read_design(path_files.PATHS / "sleep_chain.v")
    stages = chain_of(design.source, library, header)
    limit = library["cells"][stages[-1].cell]["pins"][stages[-1].output]["max_capacitance"]
    assert path_chains.load_of(design, stages, library) == pytest.approx(0.9 * limit, rel=1e-6, abs=0)


def test_uncovered_arc_named(library, header):
    chains = [chain_of(DATA, library, header)]
    missing = path_chains.uncovered(library, chains)
    assert "sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X" in missing
    assert "sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X" in missing
    assert "sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X" not in missing


def test_three_stages_read(library, header):
    assert len(chain_of(CASES / "three_stages.v", library, header)) == 3


@pytest.mark.parametrize("name, message", [
    ("fanout_two",   "drives 2 cell inputs"),
    ("untied_side",  "not tied"),
    ("wrong_tie",    "do not meet the arc's when"),
    ("two_stages",   "2 stages"),
    ("off_chain",    "not on the chain"),
    ("no_kit_cell",  "no_kit_cell.v: sky130_fd_sc_hd__lpflow_nocell_1: .*: no .subckt sky130_fd_sc_hd__lpflow_nocell_1"),
])
def test_bad_path_fails(library, header, name, message):
    with pytest.raises(VerifyError, match=message):
        chain_of(CASES / f"{name}.v", library, header)


def test_written_arc_without_its_table_fails(header, tmp_path):
    text = SAMPLE.read_text()
    first, past = group_span(text, f'cell ("{INVERTER}")')
    table_first, table_past = group_span(text, "cell_fall (", first)
    path = tmp_path / "no_table.lib"
    path.write_text(text[:table_first] + text[table_past:])
    with pytest.raises(VerifyError, match="has no cell_fall table"):
        chain_of(CASES / "three_stages.v", read_library(path), header)


def test_kit_cell_pins(header):
    design = path_files.read_design(path_files.PATHS / "latch_chain.v")
    kits = path_chains.kit_cells([design], CORNER)
    assert (kits[ISO1P].ports, kits[ISO1P].inputs, kits[ISO1P].outputs, kits[ISO1P].storage) == \
        (["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"], ["A", "SLEEP"], ["X"], False)
    assert (kits[LATCH].inputs, kits[LATCH].outputs, kits[LATCH].storage) == (["D", "SLEEP_B"], ["Q"], True)
    assert kits[INVERTER].pg_types["KAPWR"] == "backup_power"


@pytest.mark.parametrize("directions, pg_types, message", [
    ({"A": "input"},                                {"VGND": "primary_ground", "VPWR": "primary_power"},
     "are not the shipped pins"),
    ({"A": "input", "Y": "output", "B": "input"},   {"VGND": "primary_ground", "VPWR": "primary_power"},
     "are not the shipped pins"),
    ({"A": "input", "Y": "output"},                 {"VGND": "primary_ground", "VPWR": "primary_power",
                                                     "VPB": "nwell"}, "are not the shipped pins"),
    ({"A": "input", "Y": "inout"},                  {"VGND": "primary_ground", "VPWR": "primary_power"},
     "pin Y is inout"),
])
def test_kit_cell_against_the_shipped_pins_refused(monkeypatch, directions, pg_types, message):
    found = KitCell(["A", "VGND", "VPWR", "Y"], set(), pg_types, [], directions)
    monkeypatch.setattr(path_chains, "read_kit_cell", lambda name, corner_name: found)
    with pytest.raises(VerifyError, match=message):
        path_chains.kit_cell_of(INVERTER, CORNER, "case")


def with_pin_changes(library, cell, pin, **changes):
    entry = library["cells"][cell]
    pins = {**entry["pins"], pin: {**entry["pins"][pin], **changes}}
    return {**library, "cells": {**library["cells"], cell: {**entry, "pins": pins}}}


def with_when(library, cell, related, output, when):
    timing = [{**arc, "when": when} if arc["related_pin"] == related else arc
              for arc in library["cells"][cell]["pins"][output]["timing"]]
    return with_pin_changes(library, cell, output, timing=timing)


@pytest.mark.parametrize("when, message", [
    ("!A",        None),
    ("(!A)",      None),
    ("A'",        None),
    ("A",         "do not meet the arc's when 'A'"),
    ("!A&SLEEP",  "do not meet the arc's when"),
    ("!A|A",      "do not meet the arc's when"),
    ("!A&A",      "do not meet the arc's when"),
    ("0",         "do not meet the arc's when"),
    ("!A&",       "function '!A&': ends early"),
    ("!B",        "B is no input pin"),
])
def test_written_when_selects_the_ties_alone(library, when, message):
    changed = with_when(library, ISO1P, "SLEEP", "X", when)
    instance = path_files.Instance(ISO1P, "u1", {})
    if message is None:
        arc = path_chains.stage_arc(instance, changed, "SLEEP", "X", {"A": 0}, None, "case")
        assert arc["when"] == when
    else:
        with pytest.raises(VerifyError, match=message):
            path_chains.stage_arc(instance, changed, "SLEEP", "X", {"A": 0}, None, "case")


def test_written_when_without_side_inputs_refused(library):
    changed = with_when(library, CLKBUF, "A", "X", "A")
    with pytest.raises(VerifyError, match=r"side inputs \{\} do not meet the arc's when 'A'"):
        path_chains.stage_arc(path_files.Instance(CLKBUF, "u1", {}), changed, "A", "X", {}, None, "case")


def test_written_pin_direction_held(library):
    changed = with_pin_changes(library, ISO1P, "X", direction="input")
    with pytest.raises(VerifyError, match="the written .* has no output pin X"):
        path_chains.stage_arc(path_files.Instance(ISO1P, "u1", {}), changed, "SLEEP", "X", {"A": 0}, None, "case")


@pytest.mark.parametrize("old, new, message", [
    ("// launch slew: 50 ps", "// launch slew: 50 pss", "no number with one of the units"),
    ("// launch slew: 50 ps", "", "no '// launch slew:' line"),
    ("// end load: 10 fF", "// end load: 1.5 max_capacitance", "at most 1"),
    ("// end load: 10 fF", "// end load: 10 fF\n// end load: 12 fF", "given twice"),
    (".Y(capture));", ".Y(capture))", "no closing semicolon"),
    (".X(n1));", ".X(n1))", "is not .PIN"),
    ("  input  launch;", "  input  launch, n1;", "declared twice"),
    ("wire   n1, n2, n3;", "wire   n1, n2, N3, n3;", "differ only in case"),
    (".SLEEP(1'b0)", ".SLEEP(1'bx)", "not .PIN"),
])
def test_garbled_path_file_fails(tmp_path, old, new, message):
    text = DATA.read_text()
    assert text.count(old) >= 1
    path = tmp_path / "data_chain.v"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(VerifyError, match=message):
        path_files.read_design(path)


def test_missing_path_folder_fails(tmp_path):
    with pytest.raises(VerifyError, match="no path file"):
        path_files.designs(tmp_path)


# ----------------------------------------------------------------------------
# Latch paths
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch_library():
    return read_library(LATCH_LIB)


def latch_cell(library, latch, function):
    """The hand-made latch cell with another latch group and function of Q."""
    cell = library["cells"][LATCH]
    return {**cell, "latch": latch, "pins": {**cell["pins"], "Q": {**cell["pins"]["Q"], "function": function}}}


def test_latch_data_chain_read(latch_library, header):
    stages = chain_of(D_CHAIN, latch_library, header)
    assert [(stage.input, stage.side, stage.sense, stage.arc["when"]) for stage in stages] == \
        [("D", {"SLEEP_B": 1}, "positive_unate", "SLEEP_B")] * 3
    assert stages[0].launch_edge is None and stages[0].preparation is None
    assert path_chains.edges(stages, "fall") == ("fall", ["fall"] * 3)


def test_latch_enable_chain_read(latch_library, header):
    stages = chain_of(EN_CHAIN, latch_library, header)
    first = stages[0]
    assert (first.input, first.prepared, first.side, first.sense) == ("SLEEP_B", "D", {}, "non_unate")
    assert first.arc["timing_type"] == "rising_edge"
    assert first.launch_edge == "rise"
    assert first.preparation == {"rise": (0, 1), "fall": (1, 0)}
    assert [(stage.input, stage.side) for stage in stages[1:]] == [("D", {"SLEEP_B": 1})] * 2
    assert path_chains.edges(stages, "fall") == ("rise", ["fall"] * 3)


def test_latch_enable_arc_uncovered_without_its_chain(latch_library, header):
    data = chain_of(D_CHAIN, latch_library, header)
    enable = chain_of(EN_CHAIN, latch_library, header)
    assert path_chains.uncovered(latch_library, [data]) == [f"{LATCH} SLEEP_B->Q"]
    assert path_chains.uncovered(latch_library, [data, enable]) == []


@pytest.mark.parametrize("name, message", [
    ("latch_tied_enable",       r"u1.SLEEP_B of .* is tied to 1'b1; a latch pin is held through a port"),
    ("latch_held_closed",       r"side inputs \{'SLEEP_B': 0\} do not meet the arc's when 'SLEEP_B'"),
    ("latch_prepared_late",     "u2 takes the prepared port but is not the first stage"),
    ("latch_prepared_twice",    "prepared port data drives 2 pins"),
    ("latch_enable_unprepared", "SLEEP_B->Q is rising_edge; an edge arc is timed only as the first stage"),
])
def test_bad_latch_path_fails(latch_library, header, name, message):
    with pytest.raises(VerifyError, match=message):
        chain_of(CASES / f"{name}.v", latch_library, header)


def test_unused_held_port_fails(latch_library, header, tmp_path):
    text = D_CHAIN.read_text().replace("// held: enable 1", "// held: enable 1\n// held: spare 0")
    path = tmp_path / D_CHAIN.name
    path.write_text(text.replace("input  launch, enable;", "input  launch, enable, spare;")
                    .replace("(launch, enable, capture)", "(launch, enable, spare, capture)"))
    with pytest.raises(VerifyError, match="held port spare drives no pin"):
        chain_of(path, latch_library, header)


@pytest.mark.parametrize("name, message", [
    ("latch_tied_enable", "a latch pin is held through a port"),
    ("latch_held_closed", None),
])
def test_bad_latch_path_where_the_latch_is_not_written(header, tmp_path, name, message):
    # A tied latch pin is refused on the kit's latch group alone. A latch held
    # closed is caught only against a written when, so here it reads without arcs.
    path = tmp_path / "no_latch.lib"
    path.write_text(without(SAMPLE.read_text(), LATCH))
    library = read_library(path)
    if message:
        with pytest.raises(VerifyError, match=message):
            chain_of(CASES / f"{name}.v", library, header)
    else:
        assert [stage.arc for stage in chain_of(CASES / f"{name}.v", library, header)] == [None] * 3


@pytest.mark.parametrize("old, new, message", [
    ("// held: enable 1", "// held: enable 2", "no port name followed by 0 or 1"),
    ("// held: enable 1", "// held: enable 1\n// held: enable 0", "held twice"),
    ("// prepared: data", "// prepared: data\n// prepared: data", "given twice"),
    ("// prepared: data", "// prepared: nothing", "no input port"),
    ("// prepared: data", "// prepared: data\n// held: data 1", "both held and prepared"),
    ("// prepared: data", "", "exactly one launch input"),
    ("// held: enable 1", "", "exactly one launch input"),
])
def test_garbled_latch_path_file_fails(tmp_path, old, new, message):
    text = EN_CHAIN.read_text()
    assert text.count(old) == 1
    path = tmp_path / EN_CHAIN.name
    path.write_text(text.replace(old, new))
    with pytest.raises(VerifyError, match=message):
        path_files.read_design(path)


@pytest.mark.parametrize("data_in, function, expected", [
    ("D",  "IQ",   {"rise": (0, 1), "fall": (1, 0)}),
    ("!D", "IQ",   {"rise": (1, 0), "fall": (0, 1)}),
    ("D",  "IQ_N", {"rise": (1, 0), "fall": (0, 1)}),
    ("!D", "IQ_N", {"rise": (0, 1), "fall": (1, 0)}),
    ("(!D)", "(IQ)", {"rise": (1, 0), "fall": (0, 1)}),
])
def test_latch_preparation(latch_library, data_in, function, expected):
    cell = latch_cell(latch_library, {"enable": "SLEEP_B", "data_in": data_in}, function)
    instance = path_files.Instance(LATCH, "u1", {})
    arc = path_chains.stage_arc(instance, latch_library, "SLEEP_B", "Q", {}, "D", "case")
    assert path_chains.preparation(instance, cell, "SLEEP_B", "Q", "D", arc, "case") == expected


@pytest.mark.parametrize("latch, function, message", [
    (None,                                          "IQ", "no latch group"),
    ({"enable": "!SLEEP_B", "data_in": "D"},        "IQ", "is not the rising_edge pin SLEEP_B"),
    ({"enable": "SLEEP_B",  "data_in": "SLEEP_B"},  "IQ", "is not the prepared pin D"),
    ({"enable": "SLEEP_B",  "data_in": "D"},        "D",  "must show IQ or IQ_N"),
    ({"enable": "SLEEP_B&D", "data_in": "D"},       "IQ", "is not the rising_edge pin SLEEP_B"),
    ({"enable": "SLEEP_B",  "data_in": "D&SLEEP_B"}, "IQ", "is not the prepared pin D"),
    ({"enable": "SLEEP_B",  "data_in": "D"},        "IQ&", "function 'IQ&': ends early"),
])
def test_latch_preparation_refused(latch_library, latch, function, message):
    cell = latch_cell(latch_library, latch, function)
    instance = path_files.Instance(LATCH, "u1", {})
    arc = path_chains.stage_arc(instance, latch_library, "SLEEP_B", "Q", {}, "D", "case")
    with pytest.raises(VerifyError, match=message):
        path_chains.preparation(instance, cell, "SLEEP_B", "Q", "D", arc, "case")


def with_arc_changes(library, related, **changes):
    cell = library["cells"][LATCH]
    timing = [{**arc, **changes} if arc["related_pin"] == related else arc for arc in cell["pins"]["Q"]["timing"]]
    pins = {**cell["pins"], "Q": {**cell["pins"]["Q"], "timing": timing}}
    return {**library, "cells": {LATCH: {**cell, "pins": pins}}}


@pytest.mark.parametrize("related, changes, ties, prepared, message", [
    ("SLEEP_B", {},                                 {},             None,      "an edge arc is timed only as"),
    ("SLEEP_B", {"timing_sense": "positive_unate"}, {},             "D",       "moves the output both ways"),
    ("SLEEP_B", {"timing_type": "setup_rising"},    {},             "D",       "setup_rising, which this check"),
    ("D",       {},                                 {"SLEEP_B": 1}, "SLEEP_B", "is no enable edge"),
    ("D",       {"timing_sense": "non_unate"},      {"SLEEP_B": 1}, None,      "non_unate, which this check"),
])
def test_written_latch_arc_refused(latch_library, related, changes, ties, prepared, message):
    library = with_arc_changes(latch_library, related, **changes)
    with pytest.raises(VerifyError, match=message):
        path_chains.stage_arc(path_files.Instance(LATCH, "u1", {}), library, related, "Q", ties, prepared, "case")


def hand_stages(latch_library):
    """The enable chain's stages built without the kit views."""
    arcs = {arc["related_pin"]: arc for arc in latch_library["cells"][LATCH]["pins"]["Q"]["timing"]}
    first = path_chains.Stage("u1", LATCH, "SLEEP_B", "Q", "launch", "n1", {}, "non_unate", arcs["SLEEP_B"],
                              "D", {"rise": (0, 1), "fall": (1, 0)})
    rest = [path_chains.Stage(name, LATCH, "D", "Q", into, out, {"SLEEP_B": 1}, "positive_unate", arcs["D"])
            for name, into, out in (("u2", "n1", "n2"), ("u3", "n2", "capture"))]
    return [first, *rest]


def test_prepared_deck_lines(latch_library, header):
    design = path_files.read_design(EN_CHAIN)
    stages = hand_stages(latch_library)
    thresholds = timing.Thresholds.from_header(header.thresholds)
    lines = path_deck.prepared_lines(design, stages, "rise", 2.5e-10, 1e-9, 2e-9, thresholds, 1.8)

    # open with D at the stored 0, close, D to 1 in hold, open again as the launch
    assert lines[0] == "alter @vlaunch[pwl] = [ 0 1.8 1e-11 1.8 2.6e-10 0 2.51e-09 0 2.76e-09 1.8 ]"
    assert lines[1] == "alter @vprepared[pwl] = [ 0 0 1.26e-09 0 1.51e-09 1.8 ]"
    assert lines[2] == "tran 1.125e-11 4.76e-09"
    assert "meas tran a_w_n1 when v(w_n1)=0.9 cross=1 td=2.51e-09" in lines
    assert "meas tran first find v(w_capture) at=2.51e-09" in lines
    fall = path_deck.prepared_lines(design, stages, "fall", 2.5e-10, 1e-9, 2e-9, thresholds, 1.8)
    assert fall[1] == "alter @vprepared[pwl] = [ 0 1.8 1.26e-09 1.8 1.51e-09 0 ]"


def test_latch_deck_text(latch_library, header):
    thresholds = timing.Thresholds.from_header(header.thresholds)
    windows = {"rise": 1e-9, "fall": 1e-9}
    design = path_files.read_design(EN_CHAIN)
    kits = path_chains.kit_cells([design], CORNER)
    stages = path_chains.chain(design, latch_library, kits)
    text = path_deck.deck_text(design, stages, CORNER, kits, thresholds, 1e-14, windows)
    assert "vlaunch w_launch 0 pwl(0 0 1 0)\nvprepared w_data 0 pwl(0 0 1 0)\n" in text
    # kit port order D SLEEP_B VGND VNB VPB VPWR Q; the held enable on vdd
    assert f"xu1 w_data w_launch 0 0 vdd vdd w_n1 {LATCH}" in text
    assert f"xu2 w_n1 vdd 0 0 vdd vdd w_n2 {LATCH}" in text
    assert text.count("alter @vprepared[pwl]") == 2

    design = path_files.read_design(D_CHAIN)
    stages = path_chains.chain(design, latch_library, kits)
    text = path_deck.deck_text(design, stages, CORNER, kits, thresholds, 1e-14, windows)
    assert "vprepared" not in text and " td=" not in text
    assert f"xu1 w_launch vdd 0 0 vdd vdd w_n1 {LATCH}" in text


def run_latch_sta(design_path, library, header, folder):
    design = path_files.read_design(design_path)
    stages = chain_of(design_path, library, header)
    folder.mkdir()
    load = path_chains.load_of(design, stages, library)
    text = paths.run_path_sta(paths.sta_tool(paths.SCRIPT), folder, LATCH_LIB, design, stages, load)
    return design, stages, text


def test_latch_data_chain_timed_by_hand(latch_library, header, tmp_path):
    design, stages, text = run_latch_sta(D_CHAIN, latch_library, header, tmp_path / "sta")
    rise = path_sta.parse_report(text, design, stages)["rise"]

    # tables run 0.01 to 0.5 ns by 1 to 20 fF; D pins load 1.7 fF, the end 5 fF
    near, far = 0.7 / 19, 4.0 / 19
    first = 0.1 + 0.1 * 0.05 / 0.49 + 0.2 * near
    # OpenSTA 3.1.0 gives a transparent latch's Q the slew of its enable arc at the held port's zero slew,
    # 0.04 + 0.26 * near, not the 0.03 + 0.17 * near of the D arc.
    slew = 0.04 + 0.26 * near
    second = 0.1 + 0.1 * (slew - 0.01) / 0.49 + 0.2 * near
    third = 0.1 + 0.1 * (slew - 0.01) / 0.49 + 0.2 * far
    assert [stage["slew"] for stage in rise["stages"]] == pytest.approx([60e-12, slew * 1e-9, slew * 1e-9], abs=1e-15)
    assert rise["arrival"] == pytest.approx((first + second + third) * 1e-9, abs=2e-15)
    assert sum(path_sta.table_delays(rise, stages)) == pytest.approx(rise["arrival"], rel=1e-5, abs=0)


def test_latch_enable_chain_timed_by_hand(latch_library, header, tmp_path):
    design, stages, text = run_latch_sta(EN_CHAIN, latch_library, header, tmp_path / "sta")
    reports = path_sta.parse_report(text, design, stages)
    near, far = 0.7 / 19, 9.0 / 19

    # the enable edge at the launch slew of 150 ps, Q rise and Q fall
    enable_rise = 0.2 + 0.1 * 0.14 / 0.49 + 0.2 * near
    enable_fall = 0.25 + 0.1 * 0.14 / 0.49 + 0.3 * near
    for case, delay in (("rise", enable_rise), ("fall", enable_fall)):
        report = reports[case]
        assert (report["launch"], report["first"], report["capture"]) == ("rise", case, case)
        assert report["stages"][0]["slew"] == pytest.approx(150e-12, abs=1e-15)
        assert report["stages"][0]["delay"] == pytest.approx(delay * 1e-9, abs=2e-15)
        assert sum(path_sta.table_delays(report, stages)) == pytest.approx(report["arrival"], rel=1e-5, abs=0)
    slew = 0.04 + 0.26 * near
    rest = (0.1 + 0.1 * (slew - 0.01) / 0.49 + 0.2 * near) + (0.1 + 0.1 * (slew - 0.01) / 0.49 + 0.2 * far)
    assert reports["rise"]["arrival"] == pytest.approx((enable_rise + rest) * 1e-9, abs=3e-15)

    # the other Q edge's tables are off by more than the bound
    swapped = {**reports["rise"], "stages": [{**stage, "edge": "fall"} for stage in reports["rise"]["stages"]]}
    total = sum(path_sta.table_delays(swapped, stages))
    assert abs(reports["rise"]["arrival"] - total) / total > paths.TABLE_BOUND


@pytest.mark.parametrize("old, new, message", [
    ("Startpoint: u1 (positive level-sensitive latch clocked by launch)",
     "Startpoint: u1 (negative level-sensitive latch clocked by launch)", "the report runs"),
    ("Startpoint: u1 (positive level-sensitive latch clocked by launch)",
     "Startpoint: launch (input port clocked by virtual)", "the report runs"),
    ("output fall\n", "launch fall\n", "launches 'output'"),
    ("^ u1/Q", "v u1/Q", "written senses"),
    ("^ launch (in)", "v launch (in)", "launches on"),
    ("^ u1/SLEEP_B", "v u1/SLEEP_B", "written senses"),
])
def test_garbled_latch_report_fails(latch_library, header, tmp_path, old, new, message):
    design, stages, text = run_latch_sta(EN_CHAIN, latch_library, header, tmp_path / "sta")
    assert old in text
    with pytest.raises(VerifyError, match=message):
        path_sta.parse_report(text.replace(old, new, 1), design, stages)


def test_latch_paths_run_through_ngspice(tmp_path, monkeypatch):
    # The hand-made tables are no measurement, so only the run is held: both cases
    # of both chains timed, and every capture edge in ngspice that of OpenSTA.
    folder = tmp_path / "paths"
    folder.mkdir()
    for path in (D_CHAIN, EN_CHAIN):
        shutil.copy(path, folder)
    monkeypatch.setattr(paths, "PATHS", folder)
    build = sample_build(tmp_path / "build", LATCH_LIB.read_text())
    paths.main(None, [CORNER], build, 2)

    report = read_report(build)
    assert set(report["paths"]) == {"inputisolatch_d_chain", "inputisolatch_sleep_b_chain"}
    assert report["uncovered"] == [] and report["not_timed"] == {}
    enable = report["paths"]["inputisolatch_sleep_b_chain"]["launches"]
    assert [(record["launch"], record["first"], record["enable_launch"]) for record in enable.values()] == \
        [("rise", "rise", True), ("rise", "fall", True)]
    for result in report["paths"].values():
        for record in result["launches"].values():
            assert record["ngspice_edge"] == record["capture"]
            assert all(stage["ngspice_delay"] > 0 for stage in record["stages"])
            assert abs(record["table_error"]) <= 1e-5


# ----------------------------------------------------------------------------
# Whole check on the committed sample
# ----------------------------------------------------------------------------

def test_sample_paths_agree(tmp_path, capsys):
    build = sample_build(tmp_path)
    assert paths.main(None, [CORNER], build, 2) == 0
    report = json.loads((build / "report" / f"verify_paths_{CORNER.name}.json").read_text())
    assert report["status"] == "PASS"
    records = [record for result in report["paths"].values() for record in result["launches"].values()]
    absent = absent_chains(read_library(SAMPLE))
    assert len(records) == 2 * (len(chain_designs()) - len(absent))
    for record in records:
        assert abs(record["error"]) <= paths.RELATIVE_BOUND
        assert abs(record["table_error"]) <= paths.TABLE_BOUND
        assert record["ngspice_edge"] == record["capture"]
    for result in report["paths"].values():
        for record in result["launches"].values():
            assert record["stages"][0]["slew"] == pytest.approx(result["slew"], abs=1e-15)
            assert record["stages"][-1]["load"] == pytest.approx(result["load"], abs=1e-18)
    assert set(report["not_timed"]) == absent | {LATCH_PATH} and report["uncovered"] == []
    assert [reason["miss"]["key"] for reason in report["not_timed"][LATCH_PATH]] == TABLE_MISSES
    assert "PASS" in capsys.readouterr().out.splitlines()[-1]


def test_sample_constraint_path_passes(tmp_path, capsys):
    # the committed sample as it is, its setup and hold tables held by OpenSTA and ngspice, and
    # the tables that the corner leaves out standing as misses in its summary
    target = library_path(tmp_path, CORNER.name)
    target.parent.mkdir(parents=True)
    target.write_text(SAMPLE.read_text())
    left_out = {(figure, edge): reason for (name, figure, edge), reason in constraints.LEFT_OUT.items()
                if name == CORNER.name}
    kinds = {"setup": "setup_falling", "hold": "hold_falling"}
    tables = {"rise": "rise_constraint", "fall": "fall_constraint"}
    misses = [{"key": f"constraint:{CORNER.name}:{LATCH}:{kinds[figure]}:D:{tables[edge]}", "reason": reason}
              for (figure, edge), reason in left_out.items()]
    (tmp_path / "report").mkdir()
    (tmp_path / "report" / f"summary_{CORNER.name}.json").write_text(json.dumps({"misses": misses}))
    status = paths.main(None, [CORNER], tmp_path, 2, names=[LATCH_PATH])
    out = capsys.readouterr().out
    assert status == 0, out
    report = read_report(tmp_path)
    cases = report["constraints"][LATCH_PATH]["cases"]
    assert len(cases) == 8 - 2 * len(left_out) and all(case["pass"] for case in cases)
    assert {reason["miss"]["key"] for reason in report["not_timed"].get(LATCH_PATH, [])} == {
        miss["key"] for miss in misses}


def test_table_sum_catches_swapped_edge_and_doubled_load(tmp_path, library, data_chain):
    build = sample_build(tmp_path)
    assert paths.main(None, [CORNER], build, 2) == 0
    design, stages = data_chain
    text = (build / "runs" / "verify_paths" / CORNER.name / "data_chain" / "sta.log").read_text()
    report = path_sta.parse_report(text, design, stages)["rise"]
    total = sum(path_sta.table_delays(report, stages))
    assert abs(report["arrival"] - total) / total <= paths.TABLE_BOUND

    swapped = {**report, "stages": [{**stage, "edge": "fall" if stage["edge"] == "rise" else "rise"}
                                    for stage in report["stages"]]}
    doubled = {**report, "stages": [{**stage, "load": 2 * stage["load"]} for stage in report["stages"]]}
    for wrong in (swapped, doubled):
        total = sum(path_sta.table_delays(wrong, stages))
        assert abs(report["arrival"] - total) / total > paths.TABLE_BOUND


def test_cell_option_refused(tmp_path):
    with pytest.raises(VerifyError, match="takes no --cell"):
        paths.main(["sky130_fd_sc_hd__lpflow_inputiso1p_1"], [CORNER], tmp_path, 1)


def test_missing_library_fails(tmp_path):
    with pytest.raises(VerifyError, match="no Liberty"):
        paths.main(None, [CORNER], tmp_path, 1)


# ----------------------------------------------------------------------------
# Cells and arcs left out
# ----------------------------------------------------------------------------

def test_kit_cell_not_written_leaves_its_stage_without_arc(library, header):
    design = path_files.read_design(CASES / "unknown_cell.v")
    kits = path_chains.kit_cells([design], CORNER)
    stages = path_chains.chain(design, library, kits)
    assert [stage.arc is None for stage in stages] == [False, True, False]
    reasons = path_chains.not_timed(stages, library, CORNER, {}, kits)
    assert reasons == [{"instances": ["u2"], "reason": "sky130_fd_sc_hd__inv_1 is not in the written library"}]
    assert paths.without_miss({"unknown_cell": reasons}) == ["unknown_cell"]


def test_left_out_cell_leaves_every_other_arc_timed(tmp_path, capsys):
    text = without(SAMPLE.read_text(), ISO0N)
    build = sample_build(tmp_path, text, summary=True)
    assert paths.main(None, [CORNER], build, 3) == 0

    report = read_report(build)
    assert report["status"] == "PASS" and report["uncovered"] == []
    skipped = {"data_chain", "sleep_chain", "slow_chain", "inputiso0n_a_chain", "inputiso0n_sleep_b_chain"}
    skipped |= absent_chains(read_library(SAMPLE))
    assert set(report["not_timed"]) == skipped | {LATCH_PATH}
    assert set(report["paths"]) == {design.name for design in chain_designs()} - skipped
    assert report["not_timed"]["inputiso0n_a_chain"] == [{
        "instances": ["u1", "u2", "u3"], "reason": f"{ISO0N} is not in the written library",
        "miss": {"key": f"arc_ledger:liberty:{ISO0N}/tt_025C_1v80/present",
                 "reason": "case miss: cell left out for the path tests"}}]
    assert timed_arcs(report) == written_arcs(text, tmp_path)
    out = capsys.readouterr().out
    assert f"data_chain  not timed: {ISO0N} is not in the written library (miss arc_ledger:liberty:" in out
    assert "PASS" in out.splitlines()[-1]


def test_left_out_arc_keeps_its_cell_timed(tmp_path, capsys):
    text = without(SAMPLE.read_text(), ISO1P, "SLEEP")
    build = sample_build(tmp_path, text, summary=True)
    assert paths.main(None, [CORNER], build, 3) == 0

    report = read_report(build)
    assert report["status"] == "PASS" and report["uncovered"] == []
    assert set(report["not_timed"]) == {"sleep_chain", "slow_chain", "inputiso1p_sleep_chain", LATCH_PATH} | \
        absent_chains(read_library(SAMPLE))
    assert report["not_timed"]["slow_chain"] == [{
        "instances": ["u4"], "reason": f"arc SLEEP-X@!A of {ISO1P} is not in the written library",
        "miss": {"key": f"arc:tt_025C_1v80:{ISO1P}:SLEEP-X@!A",
                 "reason": "case miss: arc left out for the path tests"}}]
    assert f"{ISO1P} A->X" in timed_arcs(report)
    assert timed_arcs(report) == written_arcs(text, tmp_path)
    assert "inputiso1p_sleep_chain  not timed: arc SLEEP-X@!A" in capsys.readouterr().out


def test_written_arc_on_no_timed_path_fails(tmp_path, monkeypatch, capsys):
    # the mixed chains alone: without the inverter only sleep_chain is timed
    folder = tmp_path / "paths"
    folder.mkdir()
    for name in MIXED:
        shutil.copy(path_files.PATHS / f"{name}.v", folder)
    monkeypatch.setattr(paths, "PATHS", folder)
    # no mixed chain here times the latch, so it leaves the sample too; both misses stand
    text = without(without(SAMPLE.read_text(), INVERTER), LATCH)
    build = sample_build(tmp_path / "build", text)
    summary_with(build, [cell_key(INVERTER), cell_key(LATCH)])
    assert paths.main(None, [CORNER], build, 2) == 1

    report = read_report(build)
    assert report["status"] == "FAIL" and report["without_miss"] == []
    assert set(report["paths"]) == {"sleep_chain"} and set(report["not_timed"]) == {"data_chain", "slow_chain"}
    assert report["uncovered"] == [f"{ISO0N} A->X", f"{ISO1P} A->X", "sky130_fd_sc_hd__lpflow_isobufsrc_4 A->X"]
    out = capsys.readouterr().out
    assert f"no timed path uses {ISO1P} A->X  FAIL" in out
    assert "FAIL" in out.splitlines()[-1]


def test_left_out_cell_without_miss_fails(tmp_path, capsys):
    text = without(SAMPLE.read_text(), ISO0N)
    build = sample_build(tmp_path, text)
    assert paths.main(None, [CORNER], build, 2) == 1

    # every written arc is still timed, so the missing miss alone fails the check
    report = read_report(build)
    skipped = {"data_chain", "sleep_chain", "slow_chain", "inputiso0n_a_chain", "inputiso0n_sleep_b_chain"}
    assert report["status"] == "FAIL" and report["uncovered"] == [] and report["failures"] == []
    assert set(report["not_timed"]) == skipped | {LATCH_PATH} and report["without_miss"] == sorted(skipped)
    assert timed_arcs(report) == written_arcs(text, tmp_path)
    out = capsys.readouterr().out
    assert (f"inputiso0n_a_chain  not timed: {ISO0N} is not in the written library, and no miss of it stands in "
            f"the summary  FAIL") in out
    assert "FAIL" in out.splitlines()[-1]


def test_left_out_cell_with_miss_of_another_corner_fails(tmp_path):
    build = sample_build(tmp_path, without(SAMPLE.read_text(), ISO0N))
    summary_with(build, [f"arc_ledger:liberty:{ISO0N}/{SECOND.name}/present"])
    assert paths.main(None, [CORNER], build, 2) == 1
    assert "inputiso0n_a_chain" in read_report(build)["without_miss"]


@pytest.mark.parametrize("key", [
    f"arc:tt_025C_1v80:{ISO1P}:SLEEP-X@A",
    f"arc:tt_100C_1v80:{ISO1P}:SLEEP-X@!A",
    f"arc:tt_025C_1v80:{ISO1P}:A-X@!SLEEP",
])
def test_left_out_arc_without_its_miss_fails(tmp_path, capsys, key):
    text = without(SAMPLE.read_text(), ISO1P, "SLEEP")
    build = sample_build(tmp_path, text)
    summary_with(build, [key])
    assert paths.main(None, [CORNER], build, 2) == 1

    report = read_report(build)
    assert report["status"] == "FAIL" and report["uncovered"] == []
    assert report["without_miss"] == ["inputiso1p_sleep_chain", "sleep_chain", "slow_chain"]
    assert timed_arcs(report) == written_arcs(text, tmp_path)
    assert (f"inputiso1p_sleep_chain  not timed: arc SLEEP->X of {ISO1P} (A=0) is not in the written library, and "
            f"no miss of it stands in the summary  FAIL") in capsys.readouterr().out


def hand_stage(cell, input_pin, output, side, prepared=None):
    return path_chains.Stage("u1", cell, input_pin, output, "n0", "n1", side, None, None, prepared)


@pytest.mark.parametrize("stage, condition, found", [
    (hand_stage(ISO1P, "SLEEP", "X", {"A": 0}),           "!A",           True),
    (hand_stage(ISO1P, "SLEEP", "X", {"A": 0}),           "(!A)",         True),
    (hand_stage(ISO1P, "SLEEP", "X", {"A": 0}),           "A",            False),
    (hand_stage(ISO1P, "SLEEP", "X", {"A": 0}),           "!A&!SLEEP",    False),
    (hand_stage(ISO1P, "SLEEP", "X", {"A": 0}),           "always",       False),
    (hand_stage(ISO1P, "SLEEP", "X", {"A": 0}),           "rising_edge",  False),
    (hand_stage(ISO1P, "SLEEP", "X", {"A": 0}),           "!A&",          False),
    (hand_stage(CLKBUF, "A", "X", {}),                    "always",       True),
    (hand_stage(CLKBUF, "A", "X", {}),                    "rising_edge",  False),
    (hand_stage(LATCH, "SLEEP_B", "Q", {}, "D"),          "rising_edge",  True),
    (hand_stage(LATCH, "SLEEP_B", "Q", {}, "D"),          "always",       False),
    (hand_stage(LATCH, "D", "Q", {"SLEEP_B": 1}),         "SLEEP_B",      True),
    (hand_stage(LATCH, "D", "Q", {"SLEEP_B": 1}),         "!SLEEP_B",     False),
    (hand_stage(LATCH, "D", "Q", {"SLEEP_B": 1}),         "rising_edge",  False),
])
def test_arc_miss_by_pins_and_condition(stage, condition, found):
    pins = {ISO1P: ["A", "SLEEP"], CLKBUF: ["A"], LATCH: ["D", "SLEEP_B"]}[stage.cell]
    key = f"{stage.input}-{stage.output}@{condition}"
    misses = {f"arc:{CORNER.name}:{stage.cell}:{key}": "case miss"}
    assert path_chains.arc_miss(stage, CORNER, misses, pins) == (key if found else None)
    assert path_chains.arc_miss(stage, SECOND, misses, pins) is None


def test_corner_with_no_chain_timed_fails(tmp_path, monkeypatch, capsys):
    # one chain through the one arc of a library, whose miss stands
    folder = tmp_path / "paths"
    folder.mkdir()
    shutil.copy(path_files.PATHS / "clkbufkapwr_a_chain.v", folder)
    monkeypatch.setattr(paths, "PATHS", folder)
    text = SAMPLE.read_text()
    while "timing () {" in text:
        first, past = group_span(text, "timing () {")
        text = text[:first] + text[past:]
    build = sample_build(tmp_path / "build", text)
    summary_with(build, [f"arc:{CORNER.name}:{CLKBUF}:A-X@always"])
    assert paths.main(None, [CORNER], build, 1) == 1

    report = read_report(build)
    assert report["status"] == "FAIL" and report["paths"] == {} and report["worst"] is None
    assert report["without_miss"] == [] and report["uncovered"] == []
    assert report["not_timed"]["clkbufkapwr_a_chain"][0]["miss"]["key"] == f"arc:{CORNER.name}:{CLKBUF}:A-X@always"
    out = capsys.readouterr().out
    assert f"{CORNER.name}  no path is timed  FAIL" in out
    assert "FAIL" in out.splitlines()[-1]


def test_library_without_arcs_fails(tmp_path, capsys):
    text = SAMPLE.read_text()
    while "timing () {" in text:
        first, past = group_span(text, "timing () {")
        text = text[:first] + text[past:]
    build = sample_build(tmp_path, text)
    assert paths.main(None, [CORNER], build, 1) == 1

    report = read_report(build)
    assert report["status"] == "FAIL" and report["paths"] == {} and report["worst"] is None
    assert report["without_miss"] == sorted(design.name for design in path_files.designs())
    assert "D->Q" in report["not_timed"][LATCH_PATH][0]["reason"]
    out = capsys.readouterr().out
    assert f"{CORNER.name}  no path is timed  FAIL" in out
    assert "table sum no launch" in out.splitlines()[-1] and "FAIL" in out.splitlines()[-1]


@pytest.mark.parametrize("text, message", [
    ("{not json", "unreadable summary"),
    ('{"corner": "tt_025C_1v80"}', "unreadable summary"),
    ('{"misses": [{"key": "arc:x"}]}', "unreadable summary"),
    ('{"misses": [{"key": "arc:x", "reason": 3}]}', "no text"),
])
def test_garbled_summary_stops(tmp_path, text, message):
    build = sample_build(tmp_path, summary=True)
    (build / "report" / "summary_tt_025C_1v80.json").write_text(text)
    with pytest.raises(VerifyError, match=message):
        paths.main(None, [CORNER], build, 1)


def test_old_reports_cleared_before_the_run(tmp_path):
    # tt_025C_1v80 has no Liberty, so the run stops before it reaches tt_100C_1v80
    old = paths.report_path(tmp_path, SECOND)
    old.parent.mkdir(parents=True)
    old.write_text('{"status": "PASS"}\n')
    with pytest.raises(VerifyError, match="no Liberty"):
        paths.main(None, [CORNER, SECOND], tmp_path, 1)
    assert not old.exists()


# ----------------------------------------------------------------------------
# Arcs from the written Liberty, not the product's analysis
# ----------------------------------------------------------------------------

DROPPED_ARC = CASES / "isobufsrc_sleep_arc_dropped.patch"


def copy_run(copy, environment, arguments):
    return subprocess.run([sys.executable, *arguments], cwd=copy, env=environment, capture_output=True, text=True)


def test_arc_dropped_by_the_analysis_still_timed(tmp_path, header):
    copy, environment = patched_copy(tmp_path, DROPPED_ARC)

    # the patched analysis gives lpflow_isobufsrc_4 one arc fewer
    script = ("import sys\nfrom arc_ledger import flow\nfrom arc_ledger.liberty.header import read_header\n"
              "print(' '.join(arc.key for arc in flow.analyse(sys.argv[1], read_header(sys.argv[2]))[1].arcs))")
    patched = copy_run(copy, environment, ["-c", script, ISOBUF, str(SAMPLE)])
    assert patched.returncode == 0, patched.stderr
    clean = [arc.key for arc in flow.analyse(ISOBUF, header)[1].arcs]
    assert sorted(clean) == ["A-X@!SLEEP", "SLEEP-X@A"]
    assert patched.stdout.split() == ["A-X@!SLEEP"]

    # verify paths from the patched copy on the library written without the bug
    build = sample_build(tmp_path / "build")
    result = copy_run(copy, environment, ["-m", "arc_ledger", "verify", "paths", "--corner", CORNER.name,
                                          "--build", str(build), "--jobs", "2"])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    report = read_report(build)
    assert report["status"] == "PASS" and set(report["not_timed"]) == {LATCH_PATH}
    assert f"{ISOBUF} SLEEP->X" in timed_arcs(report)
    assert report["paths"]["isobufsrc_sleep_chain"]["stages"][0] == f"u1 {ISOBUF} SLEEP->X"
