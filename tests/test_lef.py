# ----------------------------------------------------------------------------
# test_lef.py : cell area from the kit LEF
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from arc_ledger.flow import SCOPE_CELLS
from arc_ledger.lef import LefError, cell_area, kit_lef

CASES   = Path(__file__).parent / "cases" / "liberty"
MACROS  = CASES / "macros.lef"
LIBRARY = "sky130_fd_sc_hd"
PREFIX  = "sky130_fd_sc_hd__"
CELLS   = [name.removeprefix(PREFIX) for name in SCOPE_CELLS]


def size_line(lef_path, cell):
    text  = Path(lef_path).read_text()
    macro = text[text.index(f"MACRO {cell}\n"):]
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro).groups()
    return float(width), float(height)


# ----------------------------------------------------------------------------
# Kit LEF
# ----------------------------------------------------------------------------

def test_kit_lef_exists():
    assert kit_lef(LIBRARY).is_file()


def test_unknown_library_fails():
    with pytest.raises(LefError, match="nokit"):
        kit_lef("nokit")


def test_clkinvkapwr_area():
    path          = kit_lef(LIBRARY)
    width, height = size_line(path, PREFIX + "lpflow_clkinvkapwr_2")
    assert (width, height) == (1.84, 2.72)
    assert cell_area(path, PREFIX + "lpflow_clkinvkapwr_2") == pytest.approx(5.0048, abs=1e-9)


@pytest.mark.parametrize("cell", CELLS)
def test_scope_areas_match_size(cell):
    path          = kit_lef(LIBRARY)
    width, height = size_line(path, PREFIX + cell)
    assert cell_area(path, PREFIX + cell) == round(width * height, 4)


def test_macro_name_is_exact():
    # clkinvkapwr_2 must not pick up clkinvkapwr_1 or _4
    path  = kit_lef(LIBRARY)
    areas = {size: cell_area(path, PREFIX + f"lpflow_clkinvkapwr_{size}") for size in (1, 2, 4)}
    assert len(set(areas.values())) == 3


# ----------------------------------------------------------------------------
# Small cases
# ----------------------------------------------------------------------------

def test_small_macro_area():
    assert cell_area(MACROS, "small_inv_1") == pytest.approx(3.7536, abs=1e-9)


def test_missing_macro_fails():
    with pytest.raises(LefError, match=r"macros\.lef.*no MACRO small_nand_1"):
        cell_area(MACROS, "small_nand_1")


def test_missing_size_fails():
    with pytest.raises(LefError, match=r"macros\.lef.*small_nosize_1 has 0 SIZE"):
        cell_area(MACROS, "small_nosize_1")


def test_garbled_size_fails():
    with pytest.raises(LefError, match=r"macros\.lef.*small_badsize_1.*cannot be read"):
        cell_area(MACROS, "small_badsize_1")


def test_two_sizes_fail():
    with pytest.raises(LefError, match=r"small_twosize_1 has 2 SIZE"):
        cell_area(MACROS, "small_twosize_1")


def test_unterminated_macro_fails():
    with pytest.raises(LefError, match=r"small_open_1 has no END"):
        cell_area(MACROS, "small_open_1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="absent.lef"):
        cell_area(tmp_path / "absent.lef", "small_inv_1")
