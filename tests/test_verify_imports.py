# ----------------------------------------------------------------------------
# test_verify_imports.py : own checks import none of the product's analysis
# ----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

VERIFY    = Path(__file__).resolve().parents[1] / "arc_ledger" / "verify"
PACKAGE   = "arc_ledger.verify"
FORBIDDEN = ("arc_ledger.logic", "arc_ledger.flow")


def imported(text, package=PACKAGE):
    """Every module and imported name of the text, as absolute dotted names."""
    names = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            names.add(base)
            names |= {f"{base}.{alias.name}" for alias in node.names}
    return names


def forbidden(text):
    return sorted(name for name in imported(text)
                  if any(name == module or name.startswith(module + ".") for module in FORBIDDEN))


@pytest.mark.parametrize("text, found", [
    ("from .. import flow, logic, timing\n",       ["arc_ledger.flow", "arc_ledger.logic"]),
    ("from ..logic import assignment\n",            ["arc_ledger.logic", "arc_ledger.logic.assignment"]),
    ("import arc_ledger.flow as analysis\n",        ["arc_ledger.flow"]),
    ("from arc_ledger import logic\n",              ["arc_ledger.logic"]),
    ("def f():\n    from .. import flow\n",         ["arc_ledger.flow"]),
    ("from . import logic_table\n",                 []),
    ("from .. import kit, timing\n",                []),
    ("from ..logical import x\n",                   []),
])
def test_import_scan(text, found):
    assert forbidden(text) == found


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        forbidden("from .. import (flow\n")


def test_verify_imports_no_analysis():
    modules = sorted(VERIFY.glob("*.py"))
    assert len(modules) >= 10
    found = {path.name: forbidden(path.read_text()) for path in modules}
    assert {name: names for name, names in found.items() if names} == {}
