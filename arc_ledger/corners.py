# ----------------------------------------------------------------------------
# corners.py : kit corners with process section, temperature and supply
# ----------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class LeftOut:
    """A corner whose timing missed sign-off's kit median; no Liberty is written for it."""
    median_pct: float
    run:        str


@dataclass(frozen=True)
class Corner:
    name:        str
    section:     str
    temperature: float
    vdd:         float
    ci_sample:   bool = False
    left_out:    LeftOut | None = None

    @property
    def written(self):
        return self.ci_sample and self.left_out is None


# ----------------------------------------------------------------------------
# sky130_fd_sc_hd corners
# ----------------------------------------------------------------------------

CORNERS = {corner.name: corner for corner in (
    Corner("tt_025C_1v80", "tt",  25.0, 1.80, ci_sample=True),
    Corner("tt_100C_1v80", "tt", 100.0, 1.80, ci_sample=True),
    Corner("ff_100C_1v65", "ff", 100.0, 1.65),
    Corner("ff_100C_1v95", "ff", 100.0, 1.95, ci_sample=True),
    Corner("ff_n40C_1v56", "ff", -40.0, 1.56),
    Corner("ff_n40C_1v65", "ff", -40.0, 1.65),
    Corner("ff_n40C_1v76", "ff", -40.0, 1.76),
    Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
    Corner("ss_n40C_1v28", "ss", -40.0, 1.28),
    Corner("ss_n40C_1v35", "ss", -40.0, 1.35),
    Corner("ss_n40C_1v40", "ss", -40.0, 1.40),
    Corner("ss_n40C_1v44", "ss", -40.0, 1.44, ci_sample=True),
    Corner("ss_n40C_1v60", "ss", -40.0, 1.60),
    Corner("ss_n40C_1v76", "ss", -40.0, 1.76),
    Corner("ss_100C_1v40", "ss", 100.0, 1.40),
    Corner("ss_100C_1v60", "ss", 100.0, 1.60),
)}
SECTIONS = ("tt", "ss", "ff")


class CornerError(ValueError):
    pass


def corner(name):
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name}; the kit ships {', '.join(sorted(CORNERS))}")
    return CORNERS[name]


def sample():
    """The CI sample in table order, left-out corners included."""
    return [entry for entry in CORNERS.values() if entry.ci_sample]


def written():
    """Corners whose Liberty is written: the CI sample less the corners left out."""
    return [entry for entry in CORNERS.values() if entry.written]


def of_section(section):
    return [entry for entry in CORNERS.values() if entry.section == section]
