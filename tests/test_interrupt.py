# ----------------------------------------------------------------------------
# test_interrupt.py : signals that stop lib and leakage runs
# ----------------------------------------------------------------------------

import hashlib
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from arc_ledger import flow

ROOT      = Path(__file__).resolve().parents[1]
INVERTER  = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER    = "tt_025C_1v80"
POLLS     = 3000        # 20 ms apart: a minute for the first ngspice run to start
EXIT_WAIT = 60          # seconds; a bound against a hang, not a timing check


# ----------------------------------------------------------------------------
# Processes
# ----------------------------------------------------------------------------

def tool_processes(tool="ngspice"):
    """(pid, parent pid, working folder) of every process of a tool, or of any program for None, that can be read."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if tool is not None and (entry / "comm").read_text().strip() != tool:
                continue
            parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
            found.append((int(entry.name), parent, Path(os.readlink(entry / "cwd"))))
        except (OSError, IndexError, ValueError):
            continue
    return found


def under(path, folder):
    return path == folder or folder in path.parents


def command(words, build):
    return [sys.executable, "-m", "arc_ledger", *words, "--build", str(build), "--jobs", "2"]


def finished(words, build, log):
    with open(log, "w") as stream:
        result = subprocess.run(command(words, build), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    assert result.returncode == 0, log.read_text()


def interrupted(words, build, folder, number, log, tool="ngspice"):
    """(exit status, stderr, seconds from the signal to the exit) of a run stopped by a signal.

    The signal is sent once a child of the run of that tool works under folder.
    """
    with open(log, "w") as output, open(log.with_suffix(".err"), "w") as errors:
        process = subprocess.Popen(command(words, build), cwd=ROOT, stdout=output, stderr=errors,
                                   start_new_session=True)
        try:
            for _ in range(POLLS):
                if any(parent == process.pid and under(cwd, folder) for _, parent, cwd in tool_processes(tool)):
                    break
                assert process.poll() is None, f"the run ended before any {tool or 'tool'} run under {folder}"
                time.sleep(0.02)
            else:
                pytest.fail(f"no {tool or 'tool'} run under {folder} after {POLLS} polls")
            os.kill(process.pid, number)
            sent = time.monotonic()
            status = process.wait(EXIT_WAIT)
            seconds = time.monotonic() - sent
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    return status, log.with_suffix(".err").read_text(), seconds


def checksums(files):
    return {path: hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


def assert_stopped(status, errors, number, build, files, before, tool="ngspice"):
    assert status == 128 + number, errors
    assert "Traceback" not in errors
    assert errors.splitlines()[-1] == (f"error: interrupted by {signal.Signals(number).name}: the running tool "
                                       f"runs were ended and no new one was started")
    assert checksums(files) == before
    assert not list(build.rglob("*.partial"))
    left = [pid for pid, _, cwd in tool_processes(tool) if under(cwd, build)]
    assert not left, f"{tool or 'tool'} processes {left} still run under {build}"


# ----------------------------------------------------------------------------
# lib
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def earlier_lib(tmp_path_factory):
    """Build folder of a finished timed run of one cell."""
    build = tmp_path_factory.mktemp("earlier_lib") / "build"
    finished(["lib", "--corner", CORNER, "--cell", INVERTER], build, build.parent / "lib.log")
    return build


def lib_outputs(build):
    return [flow.library_path(build, CORNER), build / "report" / f"leakage_{CORNER}.csv",
            build / "report" / f"summary_{CORNER}.json"]


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_signal_in_timing_ends_every_run_and_keeps_the_earlier_library(earlier_lib, tmp_path, number):
    build = tmp_path / "build"
    shutil.copytree(earlier_lib, build)
    files = lib_outputs(build)
    before = checksums(files)
    timing_folder = build / "runs" / CORNER / flow.DEFAULT_CELLS[0]
    status, errors, _ = interrupted(["lib", "--corner", CORNER], build, timing_folder, number, tmp_path / "run.log")
    assert_stopped(status, errors, number, build, files, before)


def test_interrupt_in_leakage_run_of_lib_keeps_the_earlier_library(earlier_lib, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(earlier_lib, build)
    files = lib_outputs(build)
    before = checksums(files)
    leakage_folder = build / "runs" / CORNER / "leakage"
    status, errors, _ = interrupted(["lib", "--corner", CORNER], build, leakage_folder, signal.SIGINT,
                                    tmp_path / "run.log")
    assert_stopped(status, errors, signal.SIGINT, build, files, before)
    assert not list((build / "runs" / CORNER).glob("sky130_*"))


# ----------------------------------------------------------------------------
# leakage at every corner
# ----------------------------------------------------------------------------

def test_interrupt_of_leakage_corners_keeps_the_earlier_reports(tmp_path):
    build = tmp_path / "build"
    finished(["leakage", "--cell", INVERTER], build, tmp_path / "earlier.log")
    files = [build / "report" / "leakage_corners.csv", build / "report" / "summary_leakage.json"]
    before = checksums(files)
    status, errors, _ = interrupted(["leakage"], build, build / "runs" / "leakage_corners", signal.SIGINT,
                                    tmp_path / "run.log")
    assert_stopped(status, errors, signal.SIGINT, build, files, before)


# ----------------------------------------------------------------------------
# own checks
# ----------------------------------------------------------------------------

def test_interrupt_of_verify_mapping_ends_its_yosys_runs(tmp_path):
    build = tmp_path / "build"
    library = flow.library_path(build, CORNER)
    library.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / "lib" / library.name, library)

    # yosys starts through a wrapper script on some machines, so a child of any name counts
    status, errors, _ = interrupted(["verify", "mapping", "--corner", CORNER], build,
                                    build / "runs" / "verify_mapping", signal.SIGINT, tmp_path / "run.log", None)
    assert_stopped(status, errors, signal.SIGINT, build, [library], checksums([library]), None)
    assert not (build / "report" / f"verify_mapping_{CORNER}.json").exists()

    # runs still queued at the signal never start, so fewer designs than there are end with a log
    designs = list((ROOT / "verify" / "designs").glob("*.v"))
    logs = list((build / "runs" / "verify_mapping").rglob("yosys.log"))
    assert len(logs) < len(designs), [str(path) for path in logs]
