# ----------------------------------------------------------------------------
# test_study_models.py : leakage runs with the kit leakage sections
# ----------------------------------------------------------------------------

import pytest

from arc_ledger import corners, flow, geometry, kit, leakage, study_models
from arc_ledger.liberty.header import read_header
from arc_ledger.outputs import DEFAULT_CELLS

LIBRARY = "sky130_fd_sc_hd"
STATES  = 22
ISOBUF  = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


@pytest.fixture(scope="module")
def cells():
    header = read_header(kit.liberty_path(LIBRARY, corners.sample()[0].name))
    return [flow.analyse(name, header)[1] for name in DEFAULT_CELLS]


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("process, section", [("tt", "tt_leak"), ("ss", "leak"), ("ff", "leak")])
def test_section_of_process(process, section):
    assert kit.leakage_section(process) == section


def test_no_section_for_skewed_process():
    with pytest.raises(kit.KitError, match="'sf'"):
        kit.leakage_section("sf")


def test_section_lines():
    lines = kit.leakage_model_lines("tt_leak").splitlines()
    assert lines == [".param mc_mm_switch=0 mc_pr_switch=0",
                     f".include {kit.pdk_root() / 'sky130A/libs.tech/ngspice/corners/tt/leak.spice'}"]
    assert kit.leakage_model_lines("leak").endswith("/libs.tech/ngspice/corners/leak.spice")


def test_unknown_section():
    with pytest.raises(kit.KitError, match="unknown leakage section 'tt'"):
        kit.leakage_model_lines("tt")


def test_missing_section_file(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "corners"
    folder.mkdir(parents=True)
    (folder / "leak.spice").write_text("* leak\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.leakage_model_lines("leak").endswith(f"{folder / 'leak.spice'}")
    with pytest.raises(kit.KitError, match=f"leakage section tt_leak not found: {folder / 'tt' / 'leak.spice'}"):
        kit.leakage_model_lines("tt_leak")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_written_deck_unchanged(cells):
    chosen = corners.of_section("tt")
    texts = {logic.view.name: kit.subckt_text(LIBRARY, logic.view.name) for logic in cells}
    assert leakage.deck("tt", chosen, cells) == leakage.deck("tt", chosen, cells, kit.model_lines("tt"), texts)
    assert "sa=" not in leakage.deck("tt", chosen, cells)


def test_study_deck(cells):
    chosen = [corners.corner("ss_100C_1v60"), corners.corner("ff_n40C_1v95")]
    text = leakage.deck("leak", chosen, cells, kit.leakage_model_lines("leak"), study_models.study_texts(cells, "chain"))
    models = text.index(".param mc_mm_switch=0 mc_pr_switch=0")
    assert text.index("/libs.tech/ngspice/corners/leak.spice") > models
    assert "combined" not in text
    assert "alterparam vdd=1.6" in text and "alterparam vdd=1.95" in text
    finger = geometry.fingers(geometry.netlist.kit_devices(LIBRARY, ISOBUF), geometry.Spacing(0.265, 0.28))["X6"]
    assert f"X6 a_27_297# SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u {finger.parameters()}" in text


def test_texts_cover_every_cell(cells):
    texts = study_models.study_texts(cells[:2], "uniform")
    with pytest.raises(leakage.LeakageError, match="no subckt text given for sky130_fd_sc_hd__lpflow_clkinvkapwr_2"):
        leakage.deck("leak", [corners.corner("ss_100C_1v60")], cells, kit.leakage_model_lines("leak"), texts)


def test_written_run_keeps_section_check(cells, tmp_path):
    with pytest.raises(leakage.LeakageError, match="ss_100C_1v60 is not of process section tt"):
        leakage.characterise("tt", [corners.corner("ss_100C_1v60")], cells, tmp_path)


def test_corners_split_by_section(cells, tmp_path, monkeypatch):
    calls = []

    def record(section, chosen, given, folder, models, texts):
        calls.append((section, [corner.name for corner in chosen], folder.name, models, sorted(texts)))
        return {(corner.name, section): None for corner in chosen}

    monkeypatch.setattr(leakage, "characterise", record)
    chosen = [corners.corner(name) for name in ("ss_n40C_1v28", "tt_100C_1v80", "ff_100C_1v95", "tt_025C_1v80")]
    found = study_models.study_leakage(cells, chosen, tmp_path, 2, "none")
    assert sorted(calls) == [
        ("leak", ["ss_n40C_1v28", "ff_100C_1v95"], "leak", kit.leakage_model_lines("leak"), sorted(DEFAULT_CELLS)),
        ("tt_leak", ["tt_100C_1v80", "tt_025C_1v80"], "tt_leak", kit.leakage_model_lines("tt_leak"),
         sorted(DEFAULT_CELLS)),
    ]
    assert len(found) == 4


def test_unknown_geometry(cells, tmp_path):
    with pytest.raises(geometry.GeometryError, match="unknown geometry mode 'layout'"):
        study_models.study_leakage(cells, [corners.corner("tt_025C_1v80")], tmp_path, 1, "layout")


# ----------------------------------------------------------------------------
# ngspice runs, one a section
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_section_loads_every_state(cells, tmp_path, corner_name):
    corner = corners.corner(corner_name)
    found = study_models.study_leakage(cells, [corner], tmp_path, 1)
    assert sorted(found) == sorted((corner_name, name) for name in DEFAULT_CELLS)
    states = [state for result in found.values() for state in result.states]
    assert len(states) == STATES
    lost = [f"{state.cell} {state.when}: {state.lost}" for state in states if state.lost]
    assert not lost, "lost states:\n" + "\n".join(lost)
    section = kit.leakage_section(corner.section)
    assert (tmp_path / section / f"leakage_{section}.err.log").read_text() == ""
