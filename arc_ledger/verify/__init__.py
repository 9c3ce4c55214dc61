# ----------------------------------------------------------------------------
# verify/__init__.py : shared parts of the project's own checks
# ----------------------------------------------------------------------------

from .. import corners as corner_table
from ..flow import library_path


class VerifyError(RuntimeError):
    """A check that cannot run: a missing file or tool, a garbled input or report."""


def chosen_corners(names):
    """Corners named on the command line, or every written corner of the table."""
    if not names:
        return corner_table.written()
    return [corner_table.corner(name) for name in names]


__all__ = ["VerifyError", "chosen_corners", "library_path"]
