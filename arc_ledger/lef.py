# ----------------------------------------------------------------------------
# lef.py : cell area from the kit LEF
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from arc_ledger import kit


class LefError(Exception):
    pass


def kit_lef(library: str) -> Path:
    try:
        return kit.lef_path(library)
    except kit.KitError as error:
        raise LefError(str(error)) from None


def cell_area(lef_path, cell: str) -> float:
    """Area of a MACRO from its SIZE line, in um^2."""
    lef_path = Path(lef_path)
    try:
        text = lef_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{lef_path}: cannot read LEF ({error})") from None

    start = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.MULTILINE)
    if not start:
        raise LefError(f"{lef_path}: no MACRO {cell}")
    end = re.search(rf"^\s*END\s+{re.escape(cell)}\s*$", text[start.end():], re.MULTILINE)
    if not end:
        raise LefError(f"{lef_path}: MACRO {cell} has no END line")
    body = text[start.end():start.end() + end.start()]

    sizes = re.findall(r"^\s*SIZE\b(.*)$", body, re.MULTILINE)
    if len(sizes) != 1:
        raise LefError(f"{lef_path}: MACRO {cell} has {len(sizes)} SIZE lines, expected 1")
    match = re.fullmatch(r"\s*([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*", sizes[0])
    if not match:
        raise LefError(f"{lef_path}: MACRO {cell} has a SIZE line that cannot be read: "
                       f"SIZE{sizes[0]}")
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise LefError(f"{lef_path}: MACRO {cell} SIZE{sizes[0]} is not numeric") from None
    if width <= 0 or height <= 0:
        raise LefError(f"{lef_path}: MACRO {cell} has an empty SIZE{sizes[0]}")
    return round(width * height, 4)
