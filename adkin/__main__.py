import argparse
import shlex
import sys
from pathlib import Path

from . import kit


def _command_line(argv):
    return "python -m adkin " + " ".join(shlex.quote(arg) for arg in argv)


def cmd_netlists(args, argv):
    for cell in args.cells:
        path = kit.prepare_netlist(cell, args.out, command=_command_line(argv))
        print(path)
    return 0


def cmd_char(args, argv):
    from .char import characterise, report_missing
    from .conditions import condition_set
    from .library import build_library, delay_index, header_for, replace_constraints, write_library_file

    conditions = condition_set(args.condition)
    header = header_for(conditions, args.library_name)
    index_1, index_2 = delay_index(header)
    constraint_index = (args.constraint_index, args.constraint_index) if args.constraint_index else None
    results = characterise(args.cells, conditions, index_1, index_2,
                           work_dir=args.work or Path("build/work") / args.library_name,
                           netlist_dir=args.netlists, cache_dir=None if args.no_cache else args.cache,
                           workers=args.workers, retries=args.retries, constraint_index=constraint_index,
                           timing_types=args.timing_types, delay=args.update is None)
    missing = report_missing(results)
    if args.update:
        path = replace_constraints(args.update, results, constraint_index, _command_line(argv))
    else:
        library = build_library(results, header, constraint_index)
        path = write_library_file(library, Path(args.out) / f"{args.library_name}.lib", _command_line(argv))
    print(path)
    return 1 if missing else 0


def cmd_gates(args, argv):
    from .gates import run_gates
    return run_gates(Path(args.library), args.condition, Path(args.report), netlist_dir=args.netlists,
                     work_dir=Path(args.work), cache_dir=None if args.no_cache else args.cache,
                     workers=args.workers, gates=args.only, timing_types=args.timing_types)


def cmd_pending(args, argv):
    from .checks import check_pending
    return check_pending(Path(args.file))


def cmd_corners(args, argv):
    from .checks import check_corner_coverage
    return check_corner_coverage(Path(args.root))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m adkin")
    commands = parser.add_subparsers(dest="command", required=True)

    netlists = commands.add_parser("netlists", help="prepare the cells' netlists for ngspice")
    netlists.add_argument("--cells", nargs="+", required=True)
    netlists.add_argument("--out", default="build/netlists")
    netlists.set_defaults(run=cmd_netlists)

    char = commands.add_parser("char", help="characterise cells at one condition set into a library")
    char.add_argument("--cells", nargs="+", required=True)
    char.add_argument("--condition", required=True, help="condition-set name, e.g. tt_0p70v_25c")
    char.add_argument("--out", required=True, help="folder of the written library")
    char.add_argument("--library-name", required=True)
    char.add_argument("--netlists", default="build/netlists")
    char.add_argument("--cache", default="build/cache")
    char.add_argument("--no-cache", action="store_true", help="simulate every deck afresh")
    char.add_argument("--work", default=None, help="run folders (default build/work/<library>)")
    char.add_argument("--workers", type=int, default=None)
    char.add_argument("--retries", type=int, default=1)
    char.add_argument("--constraint-index", type=float, nargs="+", default=None,
                      help="slews (ps) of both constraint axes; setup and hold are bisected on this grid")
    char.add_argument("--timing-types", nargs="+", default=None, help="only these constraint timing types")
    char.add_argument("--update", default=None,
                      help="replace the constraint tables of this library instead of writing a new one")
    char.set_defaults(run=cmd_char)

    gates = commands.add_parser("gates", help="constraint verification and unseen points of a written library")
    gates.add_argument("library")
    gates.add_argument("--condition", required=True)
    gates.add_argument("--report", required=True, help="CSV of the checked points")
    gates.add_argument("--only", nargs="+", choices=["verification", "unseen"], default=None)
    gates.add_argument("--timing-types", nargs="+", default=None)
    gates.add_argument("--netlists", default="build/netlists")
    gates.add_argument("--cache", default="build/cache")
    gates.add_argument("--no-cache", action="store_true")
    gates.add_argument("--work", default="build/work/gates")
    gates.add_argument("--workers", type=int, default=None)
    gates.set_defaults(run=cmd_gates)

    pending = commands.add_parser("pending", help="print the pending list; fail on an accuracy-gate row")
    pending.add_argument("file", nargs="?", default="signoff/pending")
    pending.set_defaults(run=cmd_pending)

    corners = commands.add_parser("corners", help="fail if a committed library is under no judged corner")
    corners.add_argument("--root", default=".")
    corners.set_defaults(run=cmd_corners)

    args = parser.parse_args(argv)
    return args.run(args, argv)


if __name__ == "__main__":
    sys.exit(main())
