# ----------------------------------------------------------------------------
# verify/__init__.py : shared parts of the project's own checks
# ----------------------------------------------------------------------------

import os

from .. import corners as corner_table
from .. import liberty
from ..flow import library_path


class VerifyError(RuntimeError):
    """A check that cannot run: a missing file or tool, a garbled input or report."""


def chosen_corners(names):
    """Corners named on the command line, or every written corner of the table."""
    if not names:
        return corner_table.written()
    return [corner_table.corner(name) for name in names]


def run_plan(corners, jobs):
    """(corners, jobs) of one check: each corner once, jobs 1 or more, the core count when not given."""
    corners = list(dict.fromkeys(corners))
    if not corners:
        raise VerifyError("no corner to check")
    if jobs is not None and jobs < 1:
        raise ValueError(f"jobs must be 1 or more, got {jobs}")
    return corners, jobs or len(os.sched_getaffinity(0)) or 1


def written_cells(build, corner, names):
    """(path, parsed library, cell names) of a corner's written Liberty; names None means every cell."""
    path = library_path(build, corner.name)
    if not path.is_file():
        raise VerifyError(f"{path}: no Liberty for {corner.name}; run lib at that corner first")
    library = liberty.read_library(path)
    chosen = list(dict.fromkeys(names)) if names else sorted(library["cells"])
    if not chosen:
        raise VerifyError(f"{path}: the library holds no cell")
    unknown = [name for name in chosen if name not in library["cells"]]
    if unknown:
        raise VerifyError(f"{path}: no cell {', '.join(unknown)}")
    return path, library, chosen


__all__ = ["VerifyError", "chosen_corners", "library_path", "run_plan", "written_cells"]
