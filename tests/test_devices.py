# ----------------------------------------------------------------------------
# test_devices.py : finger sizes, device deck and device figures
# ----------------------------------------------------------------------------

import string
from pathlib import Path

import pytest

from arc_ledger import corners, devices, kit, spice
from arc_ledger.devices import DeviceError, DeviceFigures
from arc_ledger.netlist import read_cell
from arc_ledger.stages import build

CASES      = Path(__file__).parent / "cases" / "predict"
VOLTAGES   = ["VPWR", "KAPWR", "VGND", "VPB", "VNB"]
NFET       = "sky130_fd_pr__nfet_01v8"
PFET       = "sky130_fd_pr__pfet_01v8_hvt"
HOT        = "tt_100C_1v80"
NFET_SIZE  = (NFET, 0.42, 0.15)
PFET_SIZE  = (PFET, 0.42, 0.15)
OWN_RTOL   = 0.10
OFF_RTOL   = 0.01
JUNCTION   = 20e-15


def case_view(cell):
    return build(read_cell(CASES / "sizes.spice", cell), VOLTAGES)


# ----------------------------------------------------------------------------
# Sizes and polarity
# ----------------------------------------------------------------------------

def test_finger_sizes():
    views = [case_view("sizes"), case_view("inverter")]
    merged = {key: (data["w"], data["fingers"]) for *_, key, data in views[0].graph.edges(keys=True, data=True)}
    assert merged["X3"] == (pytest.approx(0.84, rel=1e-6, abs=0), 2)
    assert merged["X1"] == (pytest.approx(0.9, rel=1e-6, abs=0), 3)

    assert devices.finger_sizes(views) == [
        (NFET, 0.42, 0.15),
        (NFET, 0.65, 0.15),
        (PFET, 0.3, 0.15),
        (PFET, 0.42, 0.15),
        (PFET, 1.0, 0.5),
    ]


@pytest.mark.parametrize("model, kind", [
    (NFET,                                 "n"),
    ("sky130_fd_pr__nfet_01v8_lvt",         "n"),
    ("sky130_fd_pr__special_nfet_01v8",     "n"),
    (PFET,                                 "p"),
    ("sky130_fd_pr__special_pfet_01v8",     "p"),
])
def test_polarity(model, kind):
    assert devices.polarity(model) == kind


@pytest.mark.parametrize("model", ["sky130_fd_pr__res_generic_po", "sky130_fd_pr__pnp_05v5_W0p68L0p68",
                                   "sky130_fd_pr__npn_05v5_W1p00L1p00"])
def test_polarity_of_an_unknown_model(model):
    with pytest.raises(DeviceError, match=f"model {model} is neither an nfet nor a pfet"):
        devices.polarity(model)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def control_lines(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def corner_segments(lines):
    """(vdd, lines) from each alterparam to the next."""
    segments, current = [], None
    for line in lines:
        if line.startswith("alterparam"):
            current = []
            segments.append((float(line.split("=")[1]), current))
        elif current is not None:
            current.append(line)
    return segments


def test_deck_benches():
    sizes = [NFET_SIZE, PFET_SIZE, (PFET, 1.0, 0.5)]
    lines = devices.deck("tt", corners.of_section("tt"), sizes).splitlines()
    for index, (model, width, length) in enumerate(sizes):
        off, rail = ("0", "'vdd'") if model == NFET else ("'vdd'", "0")
        geometry = f"{model} w={width:g} l={length:g}"
        for line in (f"vd{index} d{index} 0 {rail}", f"vg{index} g{index} 0 {off}",
                     f"vs{index} s{index} 0 {off}", f"vb{index} b{index} 0 {off}",
                     f"vtd{index} td{index} 0 {rail}", f"vtg{index} tg{index} 0 {off}",
                     f"vts{index} ts{index} 0 {off}", f"vtb{index} tb{index} 0 {off}",
                     f"xs{index} d{index} g{index} s{index} b{index} {geometry}",
                     f"xt{index}a td{index} tg{index} tm{index} tb{index} {geometry}",
                     f"xt{index}b tm{index} tg{index} ts{index} tb{index} {geometry}"):
            assert lines.count(line) == 1, line
    assert sum(line.startswith("x") for line in lines) == 3 * len(sizes)


@pytest.mark.parametrize("section", corners.SECTIONS)
def test_deck_sweeps_every_corner(section):
    chosen = corners.of_section(section)
    sizes = [NFET_SIZE, PFET_SIZE]
    text = devices.deck(section, chosen, sizes)
    assert f"corners/{section}.spice" in text
    assert f".param vdd={chosen[0].vdd:g}" in text.splitlines()

    segments = corner_segments(control_lines(text))
    assert [vdd for vdd, _ in segments] == [corner.vdd for corner in chosen]
    for corner, (_, lines) in zip(chosen, segments):
        assert lines[0] == "reset"
        assert lines.count("op") == 2
        options = [line.split() for line in lines if line.startswith("option")]
        assert [(float(words[1].split("=")[1]), words[2]) for words in options] == \
               [(corner.temperature, "gmin=1e-15"), (corner.temperature, "gmin=1e-16")]
        for label in ("coarse", "fine"):
            assert lines.count(f"echo @figures {corner.name}/{label}") == 1
        for index, (model, *_) in enumerate(sizes):
            assert lines.count(f"let off{index} = @m.xs{index}.m{model}[id]") == 2
            assert lines.count(f"let gidl{index} = @m.xs{index}.m{model}[igidl]") == 2
            assert lines.count(f"let stack{index} = @m.xt{index}a.m{model}[id]") == 2


# ----------------------------------------------------------------------------
# Figures from hand-made blocks
# ----------------------------------------------------------------------------

INDEX = 3


def blocks(off=(1.1e-12, 1.01e-12), stack=(2.2e-13, 2.02e-13), gidl=(0.0, 0.0)):
    """Coarse and fine blocks of size INDEX at tt_100C_1v80; each gmin-free figure is 1.0e-12, 2.0e-13 or 0."""
    return {f"{HOT}/{label}": {f"off{INDEX}": off[side], f"stack{INDEX}": stack[side], f"gidl{INDEX}": gidl[side]}
            for side, label in enumerate(("coarse", "fine"))}


def read(found):
    return devices.read_figures(found, corners.corner(HOT), INDEX, NFET_SIZE, "devices_tt.log")


def test_figures_at_gmin_zero():
    figures = read(blocks())
    assert (figures.model, figures.corner, figures.width, figures.length) == (NFET, HOT, 0.42, 0.15)
    assert figures.off_current == pytest.approx(1.0e-12, rel=1e-9, abs=0)
    assert figures.stack_current == pytest.approx(2.0e-13, rel=1e-9, abs=0)
    assert figures.stack_factor == pytest.approx(5.0, rel=1e-9, abs=0)
    assert figures.off_per_square == pytest.approx(1.0e-12 * 0.15 / 0.42, rel=1e-9, abs=0)
    assert figures.gidl == 0.0


def test_gidl_per_width():
    figures = read(blocks(gidl=(3.3e-15, 3.3e-15)))
    assert figures.gidl_per_width == pytest.approx(3.3e-15 / 0.42, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["off", "stack"])
@pytest.mark.parametrize("value", [0.0, -1e-21, float("nan"), float("inf")])
def test_channel_current_not_positive(name, value):
    label = {"off": "off current", "stack": "stack current"}[name]
    with pytest.raises(DeviceError, match=f"devices_tt.log: {NFET} at {HOT}: {label} is"):
        read(blocks(**{name: (value, value)}))


@pytest.mark.parametrize("name", ["off", "stack"])
def test_smallest_channel_current_passes(name):
    figures = read(blocks(**{name: (1e-21, 1e-21)}))
    assert getattr(figures, f"{name}_current") == pytest.approx(1e-21, rel=1e-9, abs=0)


@pytest.mark.parametrize("value", [-1e-21, float("nan")])
def test_gidl_negative(value):
    with pytest.raises(DeviceError, match=f"{HOT}: gate-induced drain current is"):
        read(blocks(gidl=(value, value)))


@pytest.mark.parametrize("label", ["coarse", "fine"])
@pytest.mark.parametrize("name", ["off", "stack", "gidl"])
def test_missing_figure(label, name):
    found = blocks()
    del found[f"{HOT}/{label}"][f"{name}{INDEX}"]
    with pytest.raises(spice.SpiceError, match=f"no figure {name}{INDEX} in block {HOT}/{label}"):
        read(found)


def test_missing_block():
    found = blocks()
    del found[f"{HOT}/fine"]
    with pytest.raises(spice.SpiceError, match=f"in block {HOT}/fine"):
        read(found)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("names", [["ss_n40C_1v44"], ["tt_025C_1v80", "ff_100C_1v95"]])
def test_corner_of_another_section(tmp_path, names):
    chosen = [corners.corner(name) for name in names]
    with pytest.raises(DeviceError, match="is not of process section tt"):
        devices.characterise("tt", chosen, [NFET_SIZE], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_no_sizes(tmp_path):
    with pytest.raises(DeviceError, match="no device model to measure"):
        devices.characterise("tt", [corners.corner(HOT)], [], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_no_corners(tmp_path):
    with pytest.raises(DeviceError, match="no corner of process section tt"):
        devices.characterise("tt", [], [NFET_SIZE], tmp_path)
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_text():
    entry = DeviceFigures(NFET, HOT, 0.42, 0.15, 1.0e-12, 2.0e-13, 4.2e-15)
    lines = devices.report_text({(HOT, NFET_SIZE): entry}).splitlines()
    assert lines[0].split(",")[:4] == ["corner", "model", "w_um", "l_um"]
    assert lines[1].split(",") == [HOT, NFET, "0.42", "0.15", "1e-12", "3.571429e-13", "2e-13", "5", "4.2e-15",
                                   "1e-14"]


# ----------------------------------------------------------------------------
# Stack factor against an own ngspice run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hot_figures(tmp_path_factory):
    """Product figures of an nfet and a pfet at tt_100C_1v80, one ngspice run."""
    found = devices.characterise("tt", [corners.corner(HOT)], [NFET_SIZE, PFET_SIZE], tmp_path_factory.mktemp("hot"))
    return {size: entry for (_, size), entry in found.items()}


@pytest.fixture(scope="module")
def own_stack(tmp_path_factory):
    """Source currents of one off nfet and of an off stack of two at tt_100C_1v80, from the test's own deck."""
    corner = corners.corner(HOT)
    template = string.Template((CASES / "stack.sp").read_text())
    deck = template.substitute(models=kit.model_lines("tt"), vdd=f"{corner.vdd:g}",
                               temperature=f"{corner.temperature:g}")
    found = spice.run(deck, tmp_path_factory.mktemp("own"), "stack")
    return {name: spice.need(found, "stack", f"i(v{name})") for name in ("drain", "source", "bulk", "upper")}


def test_nfet_gidl_is_off(hot_figures):
    assert hot_figures[NFET_SIZE].gidl == 0.0
    assert hot_figures[PFET_SIZE].gidl > 0.0


def test_off_current_against_own_run(hot_figures, own_stack):
    # The source, gate and bulk sit at 0, so the source's current is the channel's alone
    product = hot_figures[NFET_SIZE].off_current
    assert product == pytest.approx(own_stack["source"], rel=OFF_RTOL, abs=0)


def test_stack_factor_against_own_run(hot_figures, own_stack):
    """The drain sources carry the upper drain junction beside the channel.

    The junction (|i(vbulk)| of the single device, about 14 fA at 100 C with
    1.8 fA of gmin) is 4% of the 0.35 pA stack and 0.5% of the 3 pA single
    device, so it moves F by about 3.5%. A 10% bound holds that and fails a
    factor of 2 by a wide margin.
    """
    junction = abs(own_stack["bulk"])
    assert junction < JUNCTION, f"junction current {junction:.4g} A"

    own = own_stack["drain"] / own_stack["upper"]
    product = hot_figures[NFET_SIZE].stack_factor
    assert abs(own / product - 1) <= OWN_RTOL, f"own F {own:.5g}, product F {product:.5g}"
    for wrong in (2 * product, product / 2):
        assert abs(own / wrong - 1) > OWN_RTOL
