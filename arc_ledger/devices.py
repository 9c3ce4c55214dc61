# ----------------------------------------------------------------------------
# devices.py : off current, stack factor and GIDL of single devices
# ----------------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass

from . import spice
from .leakage import gmin_free, sweeps


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceFigures:
    model:          str
    corner:         str
    width:          float       # um, one finger
    length:         float       # um
    off_current:    float       # A, single off device, channel
    stack_current:  float       # A, two off devices in series, channel
    gidl:           float       # A, drain to bulk of the single off device

    @property
    def off_per_square(self):
        return self.off_current * self.length / self.width

    @property
    def stack_factor(self):
        return self.off_current / self.stack_current

    @property
    def gidl_per_width(self):
        return self.gidl / self.width


def finger_sizes(views):
    """Every (model, w, l) of one finger over the cells; sky130 bins its models by size, so each is measured."""
    return sorted({(data["model"], finger_width(data), round(data["l"], 6))
                   for view in views for *_, data in view.graph.edges(data=True)})


def finger_width(data):
    return round(data["w"] / data["fingers"], 6)


def polarity(model):
    short = model.rsplit("__", 1)[-1]
    if short.startswith(("nfet", "special_nfet")):
        return "n"
    if short.startswith(("pfet", "special_pfet")):
        return "p"
    raise DeviceError(f"model {model} is neither an nfet nor a pfet")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bench_lines(index, size):
    """A single off device and a stack of two, each terminal on a source of its own.

    An nfet has its gate, source and bulk at 0 and its drain at vdd; a pfet is the mirror.
    """
    model, width, length = size
    off, rail = ("0", "'vdd'") if polarity(model) == "n" else ("'vdd'", "0")
    geometry = f"w={width:g} l={length:g}"
    return [
        f"* {model} {geometry}",
        f"vd{index} d{index} 0 {rail}",
        f"vg{index} g{index} 0 {off}",
        f"vs{index} s{index} 0 {off}",
        f"vb{index} b{index} 0 {off}",
        f"xs{index} d{index} g{index} s{index} b{index} {model} {geometry}",
        f"vtd{index} td{index} 0 {rail}",
        f"vtg{index} tg{index} 0 {off}",
        f"vts{index} ts{index} 0 {off}",
        f"vtb{index} tb{index} 0 {off}",
        f"xt{index}a td{index} tg{index} tm{index} tb{index} {model} {geometry}",
        f"xt{index}b tm{index} tg{index} ts{index} tb{index} {model} {geometry}",
    ]


def inner(instance, model):
    """The BSIM4 device inside a kit model's subckt, which the kit names after the model."""
    return f"@m.{instance}.m{model.lower()}"


FIGURES = ("off", "gidl", "stack")


def prints(index, model):
    """The BSIM4 currents themselves: a source's current would carry the junctions and round off near 1e-18 A.

    The stack current is that of the device at the end away from the off level.
    At the cold corners the channel current is far below the inner node's
    junction current, so the inner node sits at its bulk's level, the device at
    the far end takes the whole drop, and its current reaches a raised pin through
    the junction (VPB for a pfet stack, the supply for an nfet stack).
    """
    supply_end = f"xt{index}a"
    vectors = {"off": f"{inner(f'xs{index}', model)}[id]", "gidl": f"{inner(f'xs{index}', model)}[igidl]",
               "stack": f"{inner(supply_end, model)}[id]"}
    return [line for name in FIGURES for line in (f"let {name}{index} = {vectors[name]}", f"print {name}{index}")]


def deck(section, corners, sizes):
    vdd = corners[0].vdd
    benches, figures = [], []
    for index, size in enumerate(sizes):
        benches += bench_lines(index, size)
        figures += prints(index, size[0])
    return spice.template("device.sp", section=section, vdd=f"{vdd:g}", models=spice.models(section),
                          benches="\n".join(benches), sweeps="\n".join(sweeps(corners, figures)))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_figures(blocks, corner, index, size, source):
    values = {}
    for name in FIGURES:
        coarse, fine = (spice.need(blocks, f"{corner.name}/{label}", f"{name}{index}", source)
                        for label in ("coarse", "fine"))
        values[name] = gmin_free(coarse, fine)
    model, width, length = size
    figures = DeviceFigures(model, corner.name, width, length, values["off"], values["stack"], values["gidl"])

    # A model without GIDL gives exactly 0, which is a measured figure; the
    # channel currents must be positive for the stack factor to exist.
    for label, value, least in (("off current", figures.off_current, 0.0),
                                ("stack current", figures.stack_current, 0.0)):
        if not math.isfinite(value) or value <= least:
            raise DeviceError(f"{source}: {model} at {corner.name}: {label} is {value:.4g} A, not a positive current")
    if not math.isfinite(figures.gidl) or figures.gidl < 0.0:
        raise DeviceError(f"{source}: {model} at {corner.name}: gate-induced drain current is {figures.gidl:.4g} A, "
                          f"negative")
    return figures


def characterise(section, corners, sizes, folder):
    """{(corner, (model, w, l)): DeviceFigures} for every finger size and corner of one process section, in one run."""
    if not sizes:
        raise DeviceError("no device model to measure")
    if not corners:
        raise DeviceError(f"no corner of process section {section} to measure")
    for corner in corners:
        if corner.section != section:
            raise DeviceError(f"corner {corner.name} is not of process section {section}")
    stem = f"devices_{section}"
    blocks = spice.run(deck(section, corners, sizes), folder, stem)
    source = f"{folder}/{stem}.log"
    return {(corner.name, size): read_figures(blocks, corner, index, size, source)
            for corner in corners for index, size in enumerate(sizes)}


def report_text(figures):
    with io.StringIO(newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "model", "w_um", "l_um", "off_current_A", "off_per_square_A", "stack_current_A",
                         "stack_factor", "gidl_A", "gidl_per_um_A"])
        for (corner, _), entry in sorted(figures.items()):
            writer.writerow([corner, entry.model, f"{entry.width:g}", f"{entry.length:g}", f"{entry.off_current:.7g}",
                             f"{entry.off_per_square:.7g}", f"{entry.stack_current:.7g}",
                             f"{entry.stack_factor:.7g}", f"{entry.gidl:.7g}", f"{entry.gidl_per_width:.7g}"])
        return handle.getvalue()
