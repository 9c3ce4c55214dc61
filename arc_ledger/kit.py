# ----------------------------------------------------------------------------
# kit.py : paths into the installed sky130 process kit
# ----------------------------------------------------------------------------

import functools
import os
import re
from pathlib import Path


LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
SECTIONS  = ("tt", "ss", "ff", "sf", "fs")

# kit leakage model sections, in libs.tech/ngspice/corners
LEAKAGE_SECTIONS = {
    "tt_leak": Path("tt") / "leak.spice",
    "leak":    Path("leak.spice"),
}


class KitError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    if not (Path(root) / "sky130A").is_dir():
        raise KitError(f"kit folder {Path(root) / 'sky130A'} not found; PDK_ROOT must name the folder that holds "
                       f"sky130A")
    return Path(root)


def library_folder(library):
    """The kit's folder of a cell library; hdll is installed beside sky130A."""
    if library not in LIBRARIES:
        raise KitError(f"unknown kit library {library!r}, expected one of {', '.join(LIBRARIES)}")
    inside = pdk_root() / "sky130A" / "libs.ref" / library
    beside = pdk_root() / library
    for folder in (inside, beside):
        if folder.is_dir():
            return folder
    raise KitError(f"kit folder of {library} not found: neither {inside} nor {beside}")


def subckt_names(library):
    """Names of every .subckt of the kit SPICE of a library."""
    path = netlist_path(library)
    return frozenset(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))


def library_of(cell):
    for library in sorted(LIBRARIES, key=len, reverse=True):
        if cell.startswith(library + "__"):
            return library
    raise KitError(f"cell {cell!r} belongs to no kit library ({', '.join(LIBRARIES)})")


def existing(path, what):
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def netlist_path(library, kind="spice"):
    return existing(library_folder(library) / kind / f"{library}.{kind}", f"{kind} netlist of {library}")


def lef_path(library):
    folder = library_folder(library) / "lef"
    for name in (f"{library}.lef", f"{library}_merged.lef"):
        if (folder / name).is_file():
            return folder / name
    raise KitError(f"LEF of {library} not found in {folder}")


def liberty_path(library, corner):
    """The shipped Liberty of a corner; hdll ships its own gzipped under nldm/."""
    folder = library_folder(library)
    for path in (folder / "lib" / f"{library}__{corner}.lib", folder / "nldm" / f"{library}__{corner}.lib.gz"):
        if path.is_file():
            return path
    raise KitError(f"shipped Liberty of {library} at {corner} not found under {folder}")


def combined_library():
    return existing(pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice", "combined model library")


@functools.cache
def model_lines(section):
    """The .lib section of the combined models, expanded into .param and absolute .include lines."""
    if section not in SECTIONS:
        raise KitError(f"unknown process section {section!r}, expected one of {', '.join(SECTIONS)}")
    path = combined_library()
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            break
        if not inside or not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            target = path.parent / words[1].strip("\"'")
            lines.append(f".include {existing(target, 'model file')}")
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise KitError(f"{path}: unexpected line in section {section}: {line.strip()}")
    if not inside:
        raise KitError(f"{path}: no .lib {section} section")
    return "\n".join(lines)


def leakage_section(process):
    """The kit leakage section that stands for a process section: tt_leak at tt, leak at ss and ff."""
    if process == "tt":
        return "tt_leak"
    if process in ("ss", "ff"):
        return "leak"
    raise KitError(f"no kit leakage section stands for process section {process!r}")


def leakage_model_lines(name):
    """Lines that load a kit leakage section by absolute path.

    The section files are no section of either model library, so they are included
    directly. They read mc_mm_switch and mc_pr_switch without setting them, and
    ngspice stops on the undefined parameter unless both are set ahead.
    """
    if name not in LEAKAGE_SECTIONS:
        raise KitError(f"unknown leakage section {name!r}, expected one of {', '.join(LEAKAGE_SECTIONS)}")
    path = existing(pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "corners" / LEAKAGE_SECTIONS[name],
                    f"leakage section {name}")
    return f".param mc_mm_switch=0 mc_pr_switch=0\n.include {path}"


def cut_note(text):
    """Words naming a file's last line when it ends inside that line, as a file cut short does."""
    if not text or text.endswith("\n"):
        return ""
    return f" (the file ends inside line {text.count(chr(10)) + 1})"


def subckt_text(library, cell):
    """The cell's .subckt block of the kit SPICE, as the kit writes it."""
    path = netlist_path(library)
    text = path.read_text()
    start = re.search(rf"^\.subckt {re.escape(cell)}(?=\s)", text, re.M | re.I)
    if not start:
        raise KitError(f"{path}: no .subckt {cell}{cut_note(text)}")
    end = re.compile(r"^\.ends\b.*?$", re.M | re.I).search(text, start.end())
    if not end:
        line = text.count("\n", 0, start.start()) + 1
        raise KitError(f"{path}:{line}: .subckt {cell} has no .ends{cut_note(text)}")
    return text[start.start():end.end()]
