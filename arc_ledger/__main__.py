# ----------------------------------------------------------------------------
# __main__.py : command line of arc-ledger
# ----------------------------------------------------------------------------

import argparse
import shlex
import sys

from . import flow, kit, liberty, pending, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arc_ledger")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise cells at a corner and write Liberty")
    lib.add_argument("--corner", default="tt_025C_1v80")
    lib.add_argument("--cell", action="append", dest="cells", help="full kit cell name; repeat for more")
    lib.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: core count)")
    lib.add_argument("--build", default="build")

    listed = commands.add_parser("listed", help="fail when a measured miss has no row in the list of open items")
    listed.add_argument("--summary", required=True)
    listed.add_argument("--pending", default="signoff/pending")

    arguments = parser.parse_args(argv)
    if arguments.command == "listed":
        try:
            missing = pending.unlisted(arguments.summary, arguments.pending)
        except pending.PendingError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for miss in missing:
            print(f"unlisted miss {miss['key']}: {miss['reason']}", file=sys.stderr)
        print(f"{len(missing)} measured misses without a row in {arguments.pending}")
        return 1 if missing else 0
    if arguments.command == "lib":
        cells = arguments.cells or list(flow.DEFAULT_CELLS)
        words = ["python3", "-m", "arc_ledger", *(argv if argv is not None else sys.argv[1:])]
        try:
            path, summary = flow.characterise(cells, arguments.corner, arguments.build, arguments.jobs,
                                              " ".join(shlex.quote(word) for word in words))
        except (ValueError, OSError, kit.KitError, spice.SpiceError, liberty.LibertyError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
        print(f"cells {len(summary['cells_written'])}, states {summary['states']}, leakage groups "
              f"{summary['leakage_groups']}, arcs {summary['arcs_written']}, ngspice runs {summary['ngspice_runs']}, "
              f"transients {summary['transients']}, {summary['wall_seconds']} s on {summary['jobs']} jobs")
        for miss in summary["misses"]:
            print(f"miss {miss['key']}: {miss['reason']}")
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
