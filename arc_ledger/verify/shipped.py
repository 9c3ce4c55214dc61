# ----------------------------------------------------------------------------
# verify/shipped.py : cell groups picked out of the shipped Liberty
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from .. import liberty
from . import VerifyError


BRACE = re.compile(r"[{}]")


def shipped_text(path):
    path = Path(path)
    try:
        with liberty.open_text(path) as handle:
            return handle.read()
    except (liberty.LibertyError, OSError, EOFError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: cannot read the shipped Liberty ({error})") from None


def cell_group(text, name, where):
    """One cell group of the text parsed on its own, or None when the text holds no such cell."""
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text, re.M)
    if not start:
        return None

    # The shipped files are megabytes long, so only the braces of the one cell
    # are walked and only that cell goes through liberty-parser.
    depth = 0
    for brace in BRACE.finditer(text, start.end() - 1):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            break
    if depth:
        raise VerifyError(f"{where}: the cell group is not closed")
    library = liberty.parse_text(f"library (shipped) {{\n{text[start.start():brace.end()]}\n}}\n", where)
    return library.get_groups("cell")[0]


def cell_groups(path, names):
    """{cell: parsed group} of the named cells that the shipped file holds; the file is read once."""
    text = shipped_text(path)
    groups = {}
    for name in names:
        group = cell_group(text, name, f"{path}: cell {name}")
        if group is not None:
            groups[name] = group
    return groups


def named_texts(group, kind, attribute, where):
    """{name: text of attribute} of every subgroup of a kind (pin, pg_pin) of a parsed cell group."""
    texts = {}
    for member in group.get_groups(kind):
        name = liberty.group_name(member, where)
        label = f"{where} {kind} {name}"
        if name in texts:
            raise VerifyError(f"{label}: given twice")
        texts[name] = liberty.text_of(liberty.single(member, attribute, label), f"{label} {attribute}")
    return texts


def pg_types(group, where):
    """{pg_pin: pg_type} of a parsed cell group."""
    return named_texts(group, "pg_pin", "pg_type", where)


def pin_directions(group, where):
    """{pin: direction} of the signal pins of a parsed cell group."""
    return named_texts(group, "pin", "direction", where)


def stores(group):
    """Whether a parsed cell group holds a latch, flip-flop or state table."""
    return any(group.get_groups(kind) for kind in ("latch", "ff", "statetable"))
