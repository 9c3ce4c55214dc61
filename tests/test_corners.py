# ----------------------------------------------------------------------------
# test_corners.py : corner table, left-out corners and the sixteen-corner run
# ----------------------------------------------------------------------------

import csv
import dataclasses
import json

import pytest

from arc_ledger import corners, flow, verify
from arc_ledger.__main__ import main

PREFIX   = "sky130_fd_sc_hd__"
INVERTER = PREFIX + "lpflow_clkinvkapwr_2"
SAMPLE   = ["tt_025C_1v80", "tt_100C_1v80", "ff_100C_1v95", "ss_n40C_1v44"]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_sixteen_corners_by_name():
    assert len(corners.CORNERS) == 16
    for name, corner in corners.CORNERS.items():
        section, temperature, supply = name.split("_")
        assert corner.section == section
        assert corner.temperature == float(temperature[:-1].replace("n", "-"))
        assert corner.vdd == float(supply.replace("v", "."))


def test_sections_share_out_the_corners():
    counts = {section: len(corners.of_section(section)) for section in corners.SECTIONS}
    assert counts == {"tt": 2, "ss": 8, "ff": 6}


def test_ci_sample():
    assert [corner.name for corner in corners.sample()] == SAMPLE
    assert [corner.name for corner in corners.written()] == SAMPLE


def test_left_out_corner_is_not_written(monkeypatch):
    marked = dataclasses.replace(corners.CORNERS["ss_n40C_1v44"], left_out=corners.LeftOut(26.4, "probe run"))
    monkeypatch.setitem(corners.CORNERS, "ss_n40C_1v44", marked)
    assert [corner.name for corner in corners.sample()] == SAMPLE
    assert "ss_n40C_1v44" not in [corner.name for corner in corners.written()]


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner nocorner"):
        corners.corner("nocorner")


# ----------------------------------------------------------------------------
# A left-out corner in a run
# ----------------------------------------------------------------------------

def test_left_out_corner_writes_no_liberty(monkeypatch, tmp_path):
    marked = dataclasses.replace(corners.CORNERS["tt_100C_1v80"], left_out=corners.LeftOut(25.3, "signoff run of a test"))
    monkeypatch.setitem(corners.CORNERS, "tt_100C_1v80", marked)
    stale = flow.library_path(tmp_path, "tt_100C_1v80")
    stale.parent.mkdir(parents=True)
    stale.write_text("library (old) { }\n")

    path, summary = flow.characterise([INVERTER], "tt_100C_1v80", tmp_path, jobs=1)
    assert path is None and not stale.exists()
    assert summary["cells_written"] == []
    miss, = summary["misses"]
    assert miss["key"] == "arc_ledger:liberty:tt_100C_1v80/present"
    assert "25.3%" in miss["reason"] and "signoff run of a test" in miss["reason"]
    saved = json.loads((tmp_path / "report" / "summary_tt_100C_1v80.json").read_text())
    assert saved["misses"] == summary["misses"]
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words, message", [
    (["lib", "--jobs", "0"],                                  "--jobs must be 1 or more"),
    (["lib", "--jobs", "-3"],                                 "--jobs must be 1 or more"),
    (["leakage", "--jobs", "0"],                              "--jobs must be 1 or more"),
    (["verify", "leakage", "--jobs", "0"],                    "--jobs must be 1 or more"),
    (["lib", "--sample", "--corner", "tt_025C_1v80"],         "exclude each other"),
    (["lib", "--corner", "tt_025C_1v80", "--corner", "nokit"], "unknown corner nokit"),
    (["verify", "power", "--corner", "nocorner"],             "unknown corner nocorner"),
])
def test_bad_words_refused_before_a_run(words, message, tmp_path, capsys):
    assert main([*words, "--build", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------------
# Leakage at all sixteen corners
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sixteen(tmp_path_factory):
    build = tmp_path_factory.mktemp("corners")
    summary, figures = flow.leakage_corners(list(flow.DEFAULT_CELLS), build, jobs=3)
    with open(build / "report" / "leakage_corners.csv") as handle:
        return summary, figures, list(csv.DictReader(handle))


def test_every_state_held_at_every_corner(sixteen):
    summary, figures, rows = sixteen
    assert summary["ngspice_runs"] == 3
    assert set(summary["corners"]) == set(corners.CORNERS)
    assert {row["corner"] for row in rows} == set(corners.CORNERS)
    assert all(counts == {"states": 22, "lost": 0} for counts in summary["corners"].values())
    assert summary["misses"] == []
    assert len(figures) == 16 * len(flow.DEFAULT_CELLS)


def test_sources_balance_in_every_state(sixteen):
    """Every source, inputs included, sums to under 1 fA plus 0.1% of the largest."""
    _, figures, _ = sixteen
    worst = 0.0
    for result in figures.values():
        for state in result.states:
            largest = max(abs(value) for value in state.currents.values())
            residual = abs(sum(state.currents.values()))
            assert residual < 1e-15 + 1e-3 * largest, (result.corner, result.cell, state.when, state.currents)
            worst = max(worst, residual / (1e-15 + 1e-3 * largest))
    assert worst > 0


def test_corners_order_by_temperature_and_supply(sixteen):
    _, _, rows = sixteen
    kapwr = {row["corner"]: float(row["current_A"]) for row in rows
             if row["cell"] == INVERTER and row["when"] == "A" and row["pg_pin"] == "KAPWR"}

    # Subthreshold leakage rises with temperature and with supply (DIBL)
    assert kapwr["tt_100C_1v80"] > 5 * kapwr["tt_025C_1v80"]
    assert kapwr["ss_100C_1v60"] > kapwr["ss_100C_1v40"] > kapwr["ss_n40C_1v40"]
    assert kapwr["ff_n40C_1v95"] > kapwr["ff_n40C_1v56"]


# ----------------------------------------------------------------------------
# Corners and jobs of an own check
# ----------------------------------------------------------------------------

def test_run_plan_keeps_each_corner_once():
    typical, hot = corners.corner("tt_025C_1v80"), corners.corner("tt_100C_1v80")
    assert verify.run_plan([hot, typical, hot], 2) == ([hot, typical], 2)
    assert verify.run_plan([typical], None)[1] >= 1


@pytest.mark.parametrize("chosen, jobs, error, message", [
    ([],               1,  verify.VerifyError, "no corner to check"),
    (["tt_025C_1v80"], 0,  ValueError,         "jobs must be 1 or more, got 0"),
    (["tt_025C_1v80"], -2, ValueError,         "jobs must be 1 or more, got -2"),
])
def test_run_plan_refuses(chosen, jobs, error, message):
    with pytest.raises(error, match=message):
        verify.run_plan([corners.corner(name) for name in chosen], jobs)
