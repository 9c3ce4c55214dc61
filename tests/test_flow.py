# ----------------------------------------------------------------------------
# test_flow.py : errors that stop a run and misses that leave a cell out
# ----------------------------------------------------------------------------

import json
import signal
from pathlib import Path

import pytest

from arc_ledger import flow, kit, outputs, spice, timing
from arc_ledger.__main__ import main

CASES    = Path(__file__).parent / "cases" / "flow"
LIBRARY  = "sky130_fd_sc_hd"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_1"
CORNER   = "tt_025C_1v80"


def fake_kit(root, spice=None, cdl=None):
    """A PDK_ROOT whose sky130_fd_sc_hd netlists may be replaced; every other folder links to the kit."""
    real = kit.pdk_root() / "sky130A"
    cells = root / "sky130A" / "libs.ref" / LIBRARY
    cells.mkdir(parents=True)
    (root / "sky130A" / "libs.tech").symlink_to(real / "libs.tech")
    for folder in (real / "libs.ref" / LIBRARY).iterdir():
        given = {"spice": spice, "cdl": cdl}.get(folder.name)
        if given is None:
            (cells / folder.name).symlink_to(folder)
        else:
            (cells / folder.name).mkdir()
            (cells / folder.name / f"{LIBRARY}.{folder.name}").write_text(given.read_text())
    return root


def run_lib(build, *words):
    return main(["lib", "--corner", CORNER, "--build", str(build), "--jobs", "1", *words])


# ----------------------------------------------------------------------------
# Errors before any ngspice run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("unknown_model.spice",    "sky130_fd_sc_hd.spice:7: unknown model 'sky130_fd_pr__res_generic_po' on X3"),
    ("missing_terminal.spice", "sky130_fd_sc_hd.spice:6: X2 needs 4 terminals, has 3"),
    ("missing_ends.spice",     "sky130_fd_sc_hd.spice:10: subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 has no .ends"),
])
def test_garbled_kit_netlist_stops_the_run(tmp_path, monkeypatch, capsys, case, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", spice=CASES / case)))
    assert run_lib(tmp_path / "build", "--cell", INVERTER) == 1
    error = capsys.readouterr().err
    assert f"{INVERTER}: analysis:" in error
    assert message in error
    assert not flow.library_path(tmp_path / "build", CORNER).exists()
    assert not (tmp_path / "build" / "runs").exists()


@pytest.mark.parametrize("case, message", [
    ("cut_in_device.spice", f"sky130_fd_sc_hd.spice:3: .subckt {INVERTER} has no .ends (the file ends inside line 6)"),
    ("cut_in_name.spice",   f"sky130_fd_sc_hd.spice: no .subckt {INVERTER} (the file ends inside line 3)"),
])
def test_netlist_cut_short_names_file_and_line(tmp_path, monkeypatch, capsys, case, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", spice=CASES / case)))
    assert run_lib(tmp_path / "build", "--cell", INVERTER) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_swapped_pininfo_stops_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", cdl=CASES / "swapped_pininfo.cdl")))
    assert run_lib(tmp_path / "build", "--cell", INVERTER) == 1
    assert f"sky130_fd_sc_hd.cdl:4: PININFO gives {INVERTER} A as O, switch level expects I" in capsys.readouterr().err
    assert not flow.library_path(tmp_path / "build", CORNER).exists()


def test_unsupported_cell_stops_the_run(tmp_path, capsys):
    # master and slave share one stage cycle, which no seed of one net holds alone
    assert run_lib(tmp_path, "--cell", FLIP_FLOP) == 1
    assert f"{FLIP_FLOP}: analysis: {FLIP_FLOP}: at CLK&!D the loop on a_1059_315# neither holds" in capsys.readouterr().err
    assert not flow.library_path(tmp_path, CORNER).exists()


@pytest.fixture
def counted_runs(monkeypatch):
    """Folders of the ngspice runs that start; they still run."""
    started, real = [], spice.run

    def counted(deck, folder, *arguments, **options):
        started.append(folder)
        return real(deck, folder, *arguments, **options)
    monkeypatch.setattr(spice, "run", counted)
    return started


# A plain file where a folder must go stops root as well as any other user.
@pytest.mark.parametrize("blocked", [f"lib/{CORNER}", "report", "runs"])
def test_unwritable_output_folder_stops_lib_before_any_ngspice_run(tmp_path, capsys, counted_runs, blocked):
    build = tmp_path / "build"
    (build / blocked).parent.mkdir(parents=True, exist_ok=True)
    (build / blocked).write_text("not a folder\n")
    assert run_lib(build, "--cell", INVERTER, "--leakage-only") == 1
    assert counted_runs == []
    assert not list(build.rglob("*.sp"))
    assert f"cannot write the output folder {build / blocked}" in capsys.readouterr().err
    assert (build / blocked).read_text() == "not a folder\n"
    assert not list(build.rglob(".write_probe_*"))


def test_unwritable_report_folder_stops_leakage_before_any_ngspice_run(tmp_path, capsys, counted_runs):
    (tmp_path / "report").write_text("not a folder\n")
    assert main(["leakage", "--cell", INVERTER, "--build", str(tmp_path), "--jobs", "1"]) == 1
    assert counted_runs == []
    assert not list(tmp_path.rglob("*.sp"))
    assert f"cannot write the output folder {tmp_path / 'report'}" in capsys.readouterr().err


def test_writable_folders_keep_no_probe(tmp_path):
    folders = [tmp_path / "lib" / CORNER, tmp_path / "report"]
    outputs.writable(folders)
    assert all(folder.is_dir() and not list(folder.iterdir()) for folder in folders)


# ----------------------------------------------------------------------------
# Errors and misses in timing
# ----------------------------------------------------------------------------

@pytest.fixture
def previous(tmp_path):
    """A library already in place from an earlier run."""
    path = flow.library_path(tmp_path, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text("/* earlier run */\n")
    return path


def test_crash_in_capacitance_stops_the_run(tmp_path, monkeypatch, capsys, previous):
    def broken(*arguments, **options):
        return {}["A"]
    monkeypatch.setattr(timing, "capacitance", broken)
    assert run_lib(tmp_path, "--cell", INVERTER) == 1
    error = capsys.readouterr().err
    assert f"{INVERTER}: timing: KeyError 'A' at {__file__}:" in error
    assert previous.read_text() == "/* earlier run */\n"
    assert not list(previous.parent.glob("*.partial"))


def test_no_cell_passed_leaves_library_in_place(tmp_path, monkeypatch, capsys, previous):
    def unconfirmed(result, *arguments):
        raise timing.MeasuredMiss("no arc was confirmed")
    monkeypatch.setattr(flow, "time_cell", unconfirmed)
    assert run_lib(tmp_path, "--cell", INVERTER) == 1
    assert "no cell passed, so no library is written" in capsys.readouterr().err
    assert previous.read_text() == "/* earlier run */\n"
    summary = (tmp_path / "report" / f"summary_{CORNER}.json").read_text()
    assert f"arc_ledger:liberty:{INVERTER}/{CORNER}/present" in summary
    assert "timing: no arc was confirmed" in summary



# ----------------------------------------------------------------------------
# Files of an earlier run
# ----------------------------------------------------------------------------

def earlier_files(build, untimed=False):
    """Library, leakage CSV and summary of an earlier run, each holding one known line."""
    run = flow.run_name(CORNER, untimed)
    files = [flow.library_path(build, CORNER, untimed), build / "report" / f"leakage_{run}.csv",
             build / "report" / f"summary_{run}.json"]
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"earlier {path.name}\n")
    return files


def unchanged(files):
    return all(path.read_text() == f"earlier {path.name}\n" for path in files)


def test_unwritable_library_leaves_every_file_of_the_earlier_run(tmp_path, capsys):
    files = earlier_files(tmp_path, untimed=True)
    files[0].with_name(files[0].name + ".partial").mkdir()
    assert run_lib(tmp_path, "--cell", INVERTER, "--leakage-only") == 1
    assert f"{files[0].name}.partial" in capsys.readouterr().err
    assert unchanged(files)
    assert not list((tmp_path / "report").glob("*.partial"))
    assert files[0].with_name(files[0].name + ".partial").is_dir()


def test_interrupt_leaves_every_file_of_the_earlier_run(tmp_path, monkeypatch):
    def interrupted(*arguments):
        raise KeyboardInterrupt
    monkeypatch.setattr(flow, "time_cell", interrupted)
    files = earlier_files(tmp_path)
    with pytest.raises(KeyboardInterrupt):
        flow.characterise([INVERTER], CORNER, tmp_path, 1, "test")
    assert (tmp_path / "runs" / CORNER / "leakage").is_dir()
    assert unchanged(files)
    assert not list(tmp_path.rglob("*.partial"))


def test_interrupt_in_commit_waits_until_every_file_is_in_place(tmp_path, monkeypatch):
    targets = [tmp_path / "library.lib", tmp_path / "summary.json"]
    for path in targets:
        path.write_text("earlier\n")
    real, moved = Path.replace, []

    def replace_then_interrupt(partial, target):
        result = real(partial, target)
        moved.append(target)
        if len(moved) == 1:
            signal.raise_signal(signal.SIGINT)
        return result
    monkeypatch.setattr(Path, "replace", replace_then_interrupt)
    with pytest.raises(KeyboardInterrupt):
        with outputs.Staged() as staged:
            for path in targets:
                staged.write(path, "new\n")
            staged.commit()
    assert [path.read_text() for path in targets] == ["new\n", "new\n"]


def test_leakage_only_run_keeps_the_timed_library(tmp_path, capsys):
    files = earlier_files(tmp_path)
    assert run_lib(tmp_path, "--cell", INVERTER, "--leakage-only") == 0
    assert unchanged(files)
    untimed = flow.library_path(tmp_path, CORNER, untimed=True)
    assert untimed.name == f"sky130_fd_sc_hd_lpflow__{CORNER}_untimed.lib"
    assert f"wrote {untimed}" in capsys.readouterr().out
    assert f'library ("sky130_fd_sc_hd_lpflow__{CORNER}_untimed")' in untimed.read_text()
    summary = json.loads((tmp_path / "report" / f"summary_{CORNER}_untimed.json").read_text())
    assert summary["library"] == str(untimed) and summary["cells_written"] == [INVERTER]
    assert (tmp_path / "report" / f"leakage_{CORNER}_untimed.csv").read_text().startswith("corner,cell,when,")
