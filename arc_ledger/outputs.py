# ----------------------------------------------------------------------------
# outputs.py : cells of the plan, build file names, staged writes
# ----------------------------------------------------------------------------

import os
import signal
from pathlib import Path


DEFAULT_CELLS = (
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_inputiso0n_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__lpflow_inputisolatch_1",
)
SCOPE_CELLS = DEFAULT_CELLS
LIBRARY_NAME = "sky130_fd_sc_hd_lpflow__{run}"
UNTIMED      = "_untimed"


def run_name(corner_name, untimed=False):
    """Name of a corner's run: a leakage-only run gets its own library and reports beside the timed ones."""
    return corner_name + (UNTIMED if untimed else "")


def library_path(build, corner_name, untimed=False):
    name = LIBRARY_NAME.format(run=run_name(corner_name, untimed))
    return Path(build) / "lib" / corner_name / f"{name}.lib"


def writable(folders):
    """Create each folder and write and remove a probe file in it; an OSError names the folder.

    The probe is a real write because os.access answers yes to root on any folder.
    """
    for folder in folders:
        folder = Path(folder)
        probe = folder / f".write_probe_{os.getpid()}"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            probe.write_text("probe\n")
            probe.unlink()
        except OSError as error:
            raise OSError(f"cannot write the output folder {folder}: {error.strerror or error}") from None


class Staged:
    """Files of one run, each written beside its target and moved in place by commit.

    Leaving the block without a commit, on an error or an interrupt, removes the
    partial files, so the reports and library of the previous run stay as they were.
    """

    def __init__(self):
        self.files = []

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        # only files are removed, so a cleanup never hides the error that ended the block
        for partial, _ in self.files:
            if partial.is_file():
                partial.unlink()
        self.files = []

    def write(self, path, text):
        path = Path(path)
        partial = path.with_name(path.name + ".partial")
        path.parent.mkdir(parents=True, exist_ok=True)
        self.files.append((partial, path))
        partial.write_text(text)

    def commit(self):
        # SIGINT and SIGTERM are held until every file is in place, so an interrupt
        # never leaves a library beside the reports of another run.
        held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
        try:
            for partial, path in self.files:
                partial.replace(path)
            self.files = []
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    """matplotlib.pyplot on the Agg backend, which needs no display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def saved(figure, path, dpi=110):
    """Write a figure beside its target and move it in place, so a failed write leaves no half file."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        figure.savefig(partial, format="png", dpi=dpi)
        partial.replace(path)
    finally:
        partial.unlink(missing_ok=True)
