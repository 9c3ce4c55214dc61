# ----------------------------------------------------------------------------
# __main__.py : command line of arc-ledger
# ----------------------------------------------------------------------------

import argparse
import importlib
import shlex
import sys

from . import corners, flow, kit, liberty, pending, spice, timing


DEFAULT_CORNER = "tt_025C_1v80"
VERIFY_CHECKS  = ("leakage", "power", "function", "paths", "constraints", "mapping")
STUDIES        = ("rank", "shipped", "temperature", "constraints")
PENDING        = "signoff/pending"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def corner_names(arguments):
    if arguments.sample:
        return [corner.name for corner in corners.sample()]
    return arguments.corners or [DEFAULT_CORNER]


def bad_option(arguments, cells):
    """Why the options of lib or leakage cannot run, or None.

    The cell names are looked up in the kit netlist, so a kit that cannot be read or is cut short raises KitError.
    """
    if arguments.command == "lib":
        if arguments.sample and arguments.corners:
            return "--sample and --corner exclude each other"
        for name in corner_names(arguments):
            try:
                corners.corner(name)
            except corners.CornerError as error:
                return f"--corner {name}: {error}"

    libraries = {}
    for name in cells:
        try:
            libraries.setdefault(kit.library_of(name), []).append(name)
        except kit.KitError as error:
            return f"--cell {name}: {error}"
    if len(libraries) > 1:
        return f"--cell: one run serves one kit library, got {', '.join(sorted(libraries))}"
    for library, names in libraries.items():
        known = kit.subckt_names(library)
        unknown = [name for name in names if name not in known]
        if not unknown:
            continue
        path = kit.netlist_path(library)
        note = kit.cut_note(path.read_text())
        if note:
            # a netlist cut short is a garbled kit, which stops the run, not a bad option
            raise kit.KitError(f"{path}: no .subckt {unknown[0]}{note}")
        return f"--cell {unknown[0]}: no .subckt {unknown[0]} in {path}"
    return None


def characterise(arguments, cells):
    for name in corner_names(arguments):
        words = ["python3", "-m", "arc_ledger", "lib", "--corner", name]
        if arguments.cells:
            words += [word for cell in arguments.cells for word in ("--cell", cell)]
        if arguments.leakage_only:
            words.append("--leakage-only")
        path, summary = flow.characterise(cells, name, arguments.build, arguments.jobs,
                                          " ".join(shlex.quote(word) for word in words), arguments.leakage_only)
        if path is None:
            print(f"{name}: left out, no Liberty written")
        else:
            print(f"wrote {path}")
            print(f"cells {len(summary['cells_written'])}, states {summary['states']}, leakage groups "
                  f"{summary['leakage_groups']}, arcs {summary['arcs_written']}, ngspice runs "
                  f"{summary['ngspice_runs']}, transients {summary['transients']}, constraint transients "
                  f"{summary['constraint_transients']} ({summary['constraint_core_seconds']} core-seconds), "
                  f"{summary['wall_seconds']} s on {summary['jobs']} jobs")
        for miss in summary["misses"]:
            print(f"miss {miss['key']}: {miss['reason']}")
    return 0


def leakage_corners(arguments, cells):
    summary, _ = flow.leakage_corners(cells, arguments.build, arguments.jobs)
    for name, counts in summary["corners"].items():
        print(f"{name}: {counts['states']} states, {counts['lost']} lost")
    print(f"leakage at {len(summary['corners'])} corners in {summary['ngspice_runs']} ngspice runs, "
          f"{summary['wall_seconds']} s; report in {arguments.build}/report/leakage_corners.csv")
    for miss in summary["misses"]:
        print(f"miss {miss['key']}: {miss['reason']}")
    return 0


def run_check(arguments):
    """One own check; its module prints its figures and returns the exit status."""
    from . import verify
    module = importlib.import_module(f".verify.{arguments.check}", __package__)
    try:
        chosen = verify.chosen_corners(arguments.corners)
        if arguments.paths and arguments.check != "paths":
            raise verify.VerifyError(f"--path names path files of verify paths; verify {arguments.check} takes none")
        if arguments.leakage_only:
            if arguments.check != "leakage":
                raise verify.VerifyError(f"verify {arguments.check} checks the timed library; only verify leakage "
                                         f"takes --leakage-only")
            return module.main(arguments.cells, chosen, arguments.build, arguments.jobs, untimed=True)
        if arguments.paths:
            return module.main(arguments.cells, chosen, arguments.build, arguments.jobs, names=arguments.paths)
        return module.main(arguments.cells, chosen, arguments.build, arguments.jobs)
    except (ValueError, OSError, kit.KitError, spice.SpiceError, liberty.LibertyError, flow.FlowError,
            timing.TimingError, verify.VerifyError) as error:
        print(f"error: verify {arguments.check}: {error}", file=sys.stderr)
        return 2


def refuse(arguments, options, why):
    """ValueError naming the options of a study command that were given but that it does not take."""
    values = {"--corner": arguments.corners, "--gate": arguments.gate, "--leakage": arguments.leakage,
              "--pending": arguments.pending is not None}
    given = [option for option in options if values[option]]
    if given:
        raise ValueError(f"{', '.join(given)}: {why}")


def run_study(arguments):
    from . import devices, offgrid, predict, rank, shipped, study, temperature
    try:
        if arguments.study == "constraints":
            refuse(arguments, ("--gate", "--leakage", "--pending"), "the constraint study measures the written "
                   "corners and lists nothing; it takes only --corner, --build and --jobs")
            return offgrid.study(arguments.corners, arguments.build, arguments.jobs)
        if arguments.study == "temperature":
            refuse(arguments, ("--corner", "--gate", "--pending"), f"the temperature study runs at {temperature.COLD} "
                   f"and {temperature.HOT} and lists nothing; it takes only --build, --jobs and --leakage")
            return temperature.study(arguments.build, arguments.jobs, arguments.leakage)
        runs = {"rank": study.rank_study, "shipped": study.shipped_study}
        return runs[arguments.study](arguments.corners, arguments.build, arguments.jobs, arguments.leakage,
                                     PENDING if arguments.pending is None else arguments.pending, arguments.gate)
    except (*flow.KNOWN_ERRORS, flow.FlowError, kit.KitError, corners.CornerError, pending.PendingError,
            rank.RankError, devices.DeviceError, predict.PredictError, shipped.ShippedError,
            temperature.TemperatureError, offgrid.OffGridError) as error:
        print(f"error: study {arguments.study}: {error}", file=sys.stderr)
        return 2


def listed(arguments):
    try:
        standing = pending.accuracy_rows(pending.rows(arguments.pending))
        missing = [miss for summary in arguments.summary for miss in pending.unlisted(summary, arguments.pending)]
    except pending.PendingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for key, check in standing:
        print(f"accuracy check on the list: {key} ({check}): an accuracy check fails CI and never stands in "
              f"{arguments.pending}", file=sys.stderr)
    for miss in missing:
        print(f"unlisted miss {miss['key']}: {miss['reason']}", file=sys.stderr)
    print(f"{len(missing)} measured misses without a row, {len(standing)} accuracy rows in {arguments.pending}")
    return 1 if missing or standing else 0


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python3 -m arc_ledger")
    commands = top.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise cells at a corner and write Liberty")
    lib.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                     help=f"kit corner; repeat for more (default: {DEFAULT_CORNER})")
    lib.add_argument("--sample", action="store_true", help="every corner of the CI sample")
    lib.add_argument("--leakage-only", action="store_true",
                     help="leakage groups only, no timing, written as a library and reports of their own name")

    corners_run = commands.add_parser("leakage", help="leakage of every state at all sixteen kit corners")

    verify = commands.add_parser("verify", help="the project's own checks of a written library")
    verify.add_argument("check", choices=VERIFY_CHECKS, help="the check to run")
    verify.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                        help="corner to check; repeat for more (default: every written corner)")
    verify.add_argument("--leakage-only", action="store_true",
                        help="check the library written by lib --leakage-only (verify leakage only)")
    verify.add_argument("--path", action="append", dest="paths", metavar="NAME",
                        help="path file of verify/paths by its stem; repeat for more (verify paths only; default: "
                             "every path file, with every written arc and table required on a timed path)")

    for command, default in ((lib, "the six cells of the first release"), (corners_run, "the six cells of the first release"),
                             (verify, "every cell of the written library")):
        command.add_argument("--cell", action="append", dest="cells", metavar="CELL",
                             help=f"full kit cell name; repeat for more (default: {default})")
        command.add_argument("--jobs", type=int, default=None, help="parallel tool runs (default: core count)")
        command.add_argument("--build", default="build", help="build folder (default: build)")

    study = commands.add_parser("study", help="the leakage studies over the leakage of every kit corner, and the "
                                              "constraint tables between their grid points")
    study.add_argument("study", choices=STUDIES,
                       help="rank: predicted against ngspice state leakage by Spearman; shipped: state leakage "
                            "against the kit's shipped Liberty; temperature: swing, DIBL, body effect and GIDL of "
                            "every device size, and each state's leakage rise from 25 C to 100 C; constraints: the "
                            "latch's setup, hold and pulse width searched between the grid points of the written "
                            "corners' constraint axes, against the tables' lookup")
    study.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                       help="corner to study; repeat for more (default: all sixteen kit corners for rank and "
                            "shipped, the CI sample for constraints)")
    study.add_argument("--gate", action="store_true",
                       help="exit 1 when a figure under its bound (rank: 0.8, shipped: a median over 50%%) has no "
                            "row in the list of open items, or a row covers a figure that passes (rank and shipped)")
    study.add_argument("--leakage", default=None, metavar="CSV",
                       help="leakage report of the sixteen corners (default: BUILD/report/leakage_corners.csv)")
    study.add_argument("--pending", default=None, help=f"list of open items (default: {PENDING}; rank and shipped)")
    study.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: core count)")
    study.add_argument("--build", default="build", help="build folder (default: build)")

    pending_check = commands.add_parser("listed", help="fail when a measured miss has no row in the list of open items")
    pending_check.add_argument("--summary", action="append", required=True, help="summary JSON; repeat for more")
    pending_check.add_argument("--pending", default="signoff/pending", help="list of open items")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "listed":
        return listed(arguments)
    if arguments.jobs is not None and arguments.jobs < 1:
        print(f"error: --jobs must be 1 or more, got {arguments.jobs}", file=sys.stderr)
        return 2
    if arguments.command == "verify":
        return run_check(arguments)
    if arguments.command == "study":
        return run_study(arguments)
    cells = arguments.cells or list(flow.DEFAULT_CELLS)
    try:
        problem = bad_option(arguments, cells)
        if problem is not None:
            print(f"error: {problem}", file=sys.stderr)
            return 2
        if arguments.command == "lib":
            return characterise(arguments, cells)
        return leakage_corners(arguments, cells)
    except (*flow.KNOWN_ERRORS, flow.FlowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    try:
        with spice.stopped_by_signals():
            status = main()
    except spice.Interrupted as stop:
        print(f"error: {stop}", file=sys.stderr)
        status = stop.status
    sys.exit(status)
