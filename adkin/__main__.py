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
    from .library import build_library, delay_index, header_for, write_library_file

    conditions = condition_set(args.condition)
    header = header_for(conditions, args.library_name)
    index_1, index_2 = delay_index(header)
    results = characterise(args.cells, conditions, index_1, index_2,
                           work_dir=args.work or Path("build/work") / args.library_name,
                           netlist_dir=args.netlists, cache_dir=None if args.no_cache else args.cache,
                           workers=args.workers, retries=args.retries)
    missing = report_missing(results)
    library = build_library(results, header)
    path = write_library_file(library, Path(args.out) / f"{args.library_name}.lib", _command_line(argv))
    print(path)
    return 1 if missing else 0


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
    char.set_defaults(run=cmd_char)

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
