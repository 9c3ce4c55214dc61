# ----------------------------------------------------------------------------
# test_geometry.py : strip places, junctions and CDL spacings of fingers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from arc_ledger import geometry, netlist
from arc_ledger.geometry import GeometryError, Spacing

CASES     = Path(__file__).parent / "cases" / "geometry"
LIBRARY   = "sky130_fd_sc_hd"
ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
KIT       = Spacing(0.265, 0.28)
LENGTH    = 0.15
PITCH     = LENGTH + 0.28


def kit_fingers(cell, mode="chain"):
    return geometry.fingers(netlist.kit_devices(LIBRARY, cell), KIT, mode)


def case_devices(cell):
    return netlist.read_devices(CASES / "strips.spice", cell)


# ----------------------------------------------------------------------------
# lpflow_isobufsrc_4
# ----------------------------------------------------------------------------

# Expected strips of the kit SPICE. pfets on VPB: VPWR 5 fingers,
# a_27_297# 8, X 4, a_419_21# 1, so the odd nets VPWR and a_419_21# end one strip
# of all nine. From VPWR the walk takes X2 (first in file order), X0 (away from
# VPWR), X4, X3 (away from X), then X13 to a_419_21#, where the strip ends; the
# circuit closes through X6, X10, X14 and X7 back to VPWR, and the strip starts
# after a_419_21#:
#   VPWR X6 a27 X10 X X14 a27 X7 VPWR X2 a27 X0 X X4 a27 X3 VPWR X13 a419
# Each SLEEP finger X2, X3, X6, X7 lies beside a finger of the a_419_21# gate on
# a_27_297#, as in a stack drawn interleaved.
# nfets on VNB: X 8, VGND 9, a_419_21# 1; VGND and a_419_21# are odd:
#   VGND X8 X X9 VGND X11 X X12 VGND X16 X X17 VGND X1 X X5 VGND X15 a419
ISOBUFSRC_PLACES = {
    "X6": 0, "X10": 1, "X14": 2, "X7": 3, "X2": 4, "X0": 5, "X4": 6, "X3": 7, "X13": 8,
    "X8": 0, "X9": 1, "X11": 2, "X12": 3, "X16": 4, "X17": 5, "X1": 6, "X5": 7, "X15": 8,
}
SLEEP_PFETS = {"X2": 4, "X3": 7, "X6": 0, "X7": 3}


def test_isobufsrc_strips():
    devices = netlist.kit_devices(LIBRARY, ISOBUFSRC)
    texts = sorted(geometry.strip_text(strip) for strip in geometry.strips(devices))
    assert texts == [
        "VGND X8 X X9 VGND X11 X X12 VGND X16 X X17 VGND X1 X X5 VGND X15 a_419_21#",
        "VPWR X6 a_27_297# X10 X X14 a_27_297# X7 VPWR X2 a_27_297# X0 X X4 a_27_297# X3 VPWR X13 a_419_21#",
    ]


def test_isobufsrc_sa_sb_from_places():
    found = kit_fingers(ISOBUFSRC)
    assert set(found) == set(ISOBUFSRC_PLACES)
    for name, place in ISOBUFSRC_PLACES.items():
        finger = found[name]
        assert (finger.position, finger.strip) == (place, 9), name
        assert finger.sa == pytest.approx(0.265 + place * PITCH, rel=1e-9, abs=0), name
        assert finger.sb == pytest.approx(0.265 + (8 - place) * PITCH, rel=1e-9, abs=0), name

    # SLEEP pfets: sa = 0.265 + k 0.43 um, written out
    hand = {"X6": (0.265, 3.705), "X7": (1.555, 2.415), "X2": (1.985, 1.985), "X3": (3.275, 0.695)}
    for name, (sa, sb) in hand.items():
        assert SLEEP_PFETS[name] == found[name].position
        assert (found[name].sa, found[name].sb) == (pytest.approx(sa, rel=1e-9, abs=0),
                                                    pytest.approx(sb, rel=1e-9, abs=0)), name


def test_isobufsrc_uniform():
    for finger in kit_fingers(ISOBUFSRC, "uniform").values():
        assert (finger.sa, finger.sb, finger.position) == (0.265, 0.265, None)


def test_isobufsrc_junctions_only():
    finger = kit_fingers(ISOBUFSRC, "junction")["X1"]
    assert (finger.sa, finger.sb) == (None, None)
    assert finger.parameters() == "ad=0.17225 as=0.17225 pd=1.83 ps=1.83"


def test_junctions_by_hand():
    found = kit_fingers(ISOBUFSRC)
    nfet, pfet = found["X1"], found["X2"]
    # 0.65 um: ad = 0.265 * 0.65, pd = 2 * (0.65 + 0.265)
    assert (nfet.width, nfet.area, nfet.perim) == (pytest.approx(0.65, rel=1e-9, abs=0),
                                                   pytest.approx(0.17225, rel=1e-9, abs=0),
                                                   pytest.approx(1.83, rel=1e-9, abs=0))
    assert (pfet.area, pfet.perim) == (pytest.approx(0.265, rel=1e-9, abs=0), pytest.approx(2.53, rel=1e-9, abs=0))
    assert pfet.parameters() == "ad=0.265 as=0.265 pd=2.53 ps=2.53 sa=1.985 sb=1.985"


def test_cell_text_reads_back(tmp_path):
    text = geometry.cell_text(LIBRARY, ISOBUFSRC)
    path = tmp_path / "cell.spice"
    path.write_text(text + "\n")
    read = netlist.read_devices(path, ISOBUFSRC)
    kit = netlist.kit_devices(LIBRARY, ISOBUFSRC)
    assert [device["name"] for device in read] == [device["name"] for device in kit]
    found = kit_fingers(ISOBUFSRC)
    for device in read:
        finger = found[device["name"]]
        assert float(device["values"]["sa"]) == pytest.approx(finger.sa, rel=1e-6, abs=0)
        assert float(device["values"]["ps"]) == pytest.approx(finger.perim, rel=1e-6, abs=0)
    assert netlist.isomorphic(netlist.read_cell(path, ISOBUFSRC), netlist.kit_netlist(LIBRARY, ISOBUFSRC))


# ----------------------------------------------------------------------------
# Strips of small cases
# ----------------------------------------------------------------------------

def test_four_odd_nets_need_two_strips():
    devices = case_devices("star")
    found = geometry.strips(devices)
    assert sorted(geometry.strip_text(strip) for strip in found) == ["P X0 M X2 R", "S X3 M X1 Q"]

    backwards = geometry.strips(list(reversed(devices)))
    assert len(backwards) == 2
    assert sorted(device["name"] for strip in backwards for device in strip) == ["X0", "X1", "X2", "X3"]


def test_polarity_and_bulk_part_strips():
    found = geometry.strips(case_devices("apart"))
    assert [geometry.strip_text(strip) for strip in found] == ["Y X0 VGND X1 Z", "Y X2 VPWR X3 Z", "K X4 L"]
    placed = geometry.fingers(case_devices("apart"), KIT)
    assert (placed["X4"].sa, placed["X4"].sb, placed["X4"].strip) == (0.265, 0.265, 1)
    assert placed["X1"].sa == pytest.approx(0.265 + PITCH, rel=1e-9, abs=0)


def test_multiplier_line_has_no_place():
    devices = case_devices("paired")
    with pytest.raises(GeometryError, match="X0: a line with m or mult over 1"):
        geometry.fingers(devices, KIT)
    finger = geometry.fingers(devices, KIT, "uniform")["X0"]
    assert (finger.width, finger.area) == (pytest.approx(0.42, rel=1e-9, abs=0),
                                           pytest.approx(0.1113, rel=1e-9, abs=0))


def test_unknown_mode():
    with pytest.raises(GeometryError, match="unknown geometry mode 'layout'"):
        geometry.fingers(case_devices("star"), KIT, "layout")


# ----------------------------------------------------------------------------
# CDL spacings
# ----------------------------------------------------------------------------

def test_kit_spacing():
    assert geometry.cdl_spacing(netlist.kit_path(LIBRARY, "cdl"), ISOBUFSRC) == KIT
    assert geometry.cdl_spacing(CASES / "spacing.cdl", "even") == KIT


@pytest.mark.parametrize("cell, words", [
    ("nogap",    r"spacing\.cdl:10: MN0 gives no sd"),
    ("garbled",  r"spacing\.cdl:15: MN0: not a number: '0\.2x5'"),
    ("uneven",   r"cell uneven gives 2 sets of sa, sb and sd"),
    ("lopsided", r"spacing\.cdl:24: MN0 gives sa=0\.265 and sb=0\.3"),
])
def test_bad_spacing(cell, words):
    with pytest.raises(GeometryError, match=words):
        geometry.cdl_spacing(CASES / "spacing.cdl", cell)
