import argparse
import shlex
import sys
from pathlib import Path

from . import kit


def _command_line(argv):
    return "python -m adkin " + " ".join(shlex.quote(arg) for arg in argv)


def cmd_netlists(args, argv):
    # Same first line as char and the gates write, because the cache key and the gate digests hash
    # the whole file.
    for cell in args.cells:
        path = kit.prepare_netlist(cell, args.out)
        print(path)
    return 0


def cmd_char(args, argv):
    from .char import characterise, report_missing
    from .conditions import condition_set
    from .library import build_library, header_for, replace_constraints, shipped_delay_index, write_library_file

    conditions = condition_set(args.condition)
    header = header_for(conditions, args.library_name)
    delay_index = shipped_delay_index(conditions, args.cells) if args.update is None else {}
    constraint_index = (args.constraint_index, args.constraint_index) if args.constraint_index else None
    results = characterise(args.cells, conditions, delay_index,
                           work_dir=args.work or Path("build/work") / args.library_name,
                           netlist_dir=args.netlists, cache_dir=None if args.no_cache else args.cache,
                           workers=args.workers, retries=args.retries, constraint_index=constraint_index,
                           timing_types=args.timing_types, delay=args.update is None,
                           bisection_log=args.bisection_log)
    missing = report_missing(results)
    if args.window_report:
        from .window import write_window_report
        windows = [result.window for result in results if result.window]
        print(write_window_report(windows, conditions, args.window_report, _command_line(argv)))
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


def cmd_gates_check(args, argv):
    from .gate_reports import check_reports
    return check_reports(args.root, netlist_dir=args.netlists)


def cmd_gates_rerun(args, argv):
    from .gate_reports import rerun_reports
    return rerun_reports(args.root, netlist_dir=args.netlists, work_dir=Path(args.work), workers=args.workers)


def cmd_delay_rerun(args, argv):
    from .delay_rerun import run_delay_rerun
    return run_delay_rerun(args.root, netlist_dir=args.netlists, work_dir=Path(args.work), workers=args.workers)


def cmd_bracket_point(args, argv):
    from .bracket_point import bracket_point
    return bracket_point(args.cell, args.condition, args.pin, args.timing_type, args.data_slew, args.clock_slew,
                         netlist_dir=args.netlists, work_dir=Path(args.work), workers=args.workers)


def cmd_pending(args, argv):
    from .checks import check_pending
    return check_pending(Path(args.file))


def cmd_corners(args, argv):
    from .checks import check_corner_coverage
    return check_corner_coverage(Path(args.root))


def cmd_map(args, argv):
    from .paths.mapping import check_libraries
    return check_libraries(args.libraries)


def cmd_corner_ratios(args, argv):
    from .corner_ratios import run_corner_ratios
    return run_corner_ratios(args.tt, args.ff, args.ss, args.out, _command_line(argv), not_run=args.not_run)


def cmd_temperature_trend(args, argv):
    from .temperature_trend import run_temperature_trend
    return run_temperature_trend(args.cold, args.room, args.hot, args.out, _command_line(argv))


# LIBERTY EDITS

def cmd_lib(args, argv):
    from .liberty.model import LibertyError
    try:
        return args.edit(args, argv)
    except (LibertyError, OSError) as error:
        print(f"python -m adkin lib: {error}", file=sys.stderr)
        return 1


def _save(library, path, argv):
    from .liberty.edit import save_library
    print(save_library(library, path, generated_by=_command_line(argv)))
    return 0


def lib_subset(args, argv):
    from .liberty.edit import read_library, subset
    return _save(subset(read_library(args.library), args.cells), args.out, argv)


def lib_merge(args, argv):
    from .liberty.edit import merge, read_library
    libraries = [(path, read_library(path)) for path in args.libraries]
    return _save(merge(libraries, args.name), args.out, argv)


def lib_split(args, argv):
    from .liberty.edit import read_library, split
    from .liberty.model import LibertyError
    for library in split(read_library(args.library)):
        cell = library.group("cell").name
        if Path(cell).name != cell or cell in (".", ".."):
            raise LibertyError(f"cell {cell!r} cannot name a file")
        _save(library, Path(args.out) / f"{cell}.lib", argv)
    return 0


def lib_set(args, argv):
    from .liberty.edit import read_library, set_attribute
    library = read_library(args.library)
    set_attribute(library, args.path, args.value, quoted=args.quoted)
    return _save(library, args.out, argv)


def lib_drop(args, argv):
    from .liberty.edit import drop, read_library
    library = read_library(args.library)
    drop(library, args.path)
    return _save(library, args.out, argv)


def lib_roundtrip(args, argv):
    import platform
    import subprocess
    from datetime import datetime, timezone
    from importlib.metadata import version
    from .liberty.roundtrip import run_round_trips

    def git(*words):
        run = subprocess.run(["git", *words], capture_output=True, text=True, check=False)
        return run.stdout.strip() if run.returncode == 0 else "unknown"

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    notes = [
        f"Run on {platform.node()} at {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, commit {commit}.",
        f"Python {platform.python_version()}, lark {version('lark')}.",
    ]
    return run_round_trips(args.files, args.workers, args.report, args.speed, args.repeat,
                           args.generator or _command_line(argv), notes)


def lib_compare(args, argv):
    from .liberty.compare import compare_files
    text = compare_files(args.old, args.new, args.kinds, args.by_group)
    if args.out is None:
        print(text, end="")
        return 0
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    print(out)
    return 0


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
    char.add_argument("--retries", type=int, default=None,
                      help="retries after the first try of a deck (default: each init method once)")
    char.add_argument("--constraint-index", type=float, nargs="+", default=None,
                      help="slews (ps) of both constraint axes; setup and hold are bisected on this grid")
    char.add_argument("--timing-types", nargs="+", default=None, help="only these constraint timing types")
    char.add_argument("--bisection-log", default=None, help="CSV of every bisected point")
    char.add_argument("--window-report", default=None, help="CSV of the window probes and each cell's window")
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

    gates_check = commands.add_parser(
        "gates-check", help="fail on a committed library with constraint tables whose gate report is missing, "
                            "stale or failed")
    gates_check.add_argument("--root", default=".")
    gates_check.add_argument("--netlists", default="build/netlists")
    gates_check.set_defaults(run=cmd_gates_check)

    gates_rerun = commands.add_parser(
        "gates-rerun", help="bisect the fixed re-run list afresh and compare with the committed gate reports")
    gates_rerun.add_argument("--root", default=".")
    gates_rerun.add_argument("--netlists", default="build/netlists")
    gates_rerun.add_argument("--work", default="build/work/gates-rerun")
    gates_rerun.add_argument("--workers", type=int, default=None)
    gates_rerun.set_defaults(run=cmd_gates_rerun)

    delay_rerun = commands.add_parser(
        "delay-rerun", help="simulate one point of each delay arc that signoff cannot run again and compare "
                            "with the committed tables")
    delay_rerun.add_argument("--root", default=".")
    delay_rerun.add_argument("--netlists", default="build/netlists")
    delay_rerun.add_argument("--work", default="build/work/delay-rerun")
    delay_rerun.add_argument("--workers", type=int, default=None)
    delay_rerun.set_defaults(run=cmd_delay_rerun)

    point = commands.add_parser(
        "bracket-point", help="bisect one constraint point afresh, print its brackets, verify the result")
    point.add_argument("--cell", required=True)
    point.add_argument("--condition", required=True)
    point.add_argument("--pin", required=True, help="constrained pin, e.g. D")
    point.add_argument("--timing-type", required=True, help="e.g. setup_rising")
    point.add_argument("--data-slew", type=float, required=True, help="constrained pin slew (ps), index_1")
    point.add_argument("--clock-slew", type=float, required=True, help="related pin slew (ps), index_2")
    point.add_argument("--netlists", default="build/netlists")
    point.add_argument("--work", default="build/work/bracket-point")
    point.add_argument("--workers", type=int, default=None)
    point.set_defaults(run=cmd_bracket_point)

    pending = commands.add_parser("pending", help="print the pending list; fail on an accuracy-gate row")
    pending.add_argument("file", nargs="?", default="signoff/pending")
    pending.set_defaults(run=cmd_pending)

    corners = commands.add_parser("corners", help="fail if a committed library is under no judged corner")
    corners.add_argument("--root", default=".")
    corners.set_defaults(run=cmd_corners)

    corner_ratios = commands.add_parser(
        "corner-ratios", help="FF/TT and SS/TT ratios of every table at its index corners and centre (a study, "
                              "not a gate)")
    corner_ratios.add_argument("--tt", default="liberty/tt_0p70v_25c/adkin_seq_rvt_tt_0p70v_25c.lib")
    corner_ratios.add_argument("--ff", default="liberty/ff_0p77v_0c/adkin_seq_rvt_ff_0p77v_0c.lib")
    corner_ratios.add_argument("--ss", default="liberty/ss_0p63v_100c/adkin_seq_rvt_ss_0p63v_100c.lib")
    corner_ratios.add_argument("--not-run", action="append", default=[], metavar="CORNER=REASON",
                               help="leave out ff or ss on purpose and say why in the report; refused if its "
                                    "library exists")
    corner_ratios.add_argument("-o", "--out", required=True, help="markdown report")
    corner_ratios.set_defaults(run=cmd_corner_ratios)

    temperature_trend = commands.add_parser(
        "temperature-trend", help="trend of every table from -40 C to 25 C to 125 C at 0.63 V, and where it "
                                  "changes sign across the table (a study, not a gate)")
    temperature_trend.add_argument("--cold", default="liberty/tt_0p63v_m40c/adkin_seq_rvt_tt_0p63v_m40c.lib")
    temperature_trend.add_argument("--room", default="liberty/tt_0p63v_25c/adkin_seq_rvt_tt_0p63v_25c.lib")
    temperature_trend.add_argument("--hot", default="liberty/tt_0p63v_125c/adkin_seq_rvt_tt_0p63v_125c.lib")
    temperature_trend.add_argument("-o", "--out", required=True, help="markdown report")
    temperature_trend.set_defaults(run=cmd_temperature_trend)

    mapping = commands.add_parser("map", help="map paths/flop_to_port.v in Yosys with each library; fail on a "
                                              "cell left unmapped or a warning")
    mapping.add_argument("libraries", nargs="+")
    mapping.set_defaults(run=cmd_map)

    lib = commands.add_parser("lib", help="subset, merge, split and edit Liberty files (.lib or .lib.gz)")
    edits = lib.add_subparsers(dest="edit_command", required=True)

    lib_subset_parser = edits.add_parser("subset", help="keep the header and the cells matching any pattern")
    lib_subset_parser.add_argument("library")
    lib_subset_parser.add_argument("--cells", nargs="+", required=True, help="cell names or fnmatch globs")
    lib_subset_parser.add_argument("-o", "--out", required=True)
    lib_subset_parser.set_defaults(run=cmd_lib, edit=lib_subset)

    lib_merge_parser = edits.add_parser("merge", help="one library holding the cells of every input")
    lib_merge_parser.add_argument("libraries", nargs="+")
    lib_merge_parser.add_argument("-o", "--out", required=True)
    lib_merge_parser.add_argument("--name", default=None, help="library name (default: the first input's)")
    lib_merge_parser.set_defaults(run=cmd_lib, edit=lib_merge)

    lib_split_parser = edits.add_parser("split", help="one <cell>.lib per cell, each with the whole header")
    lib_split_parser.add_argument("library")
    lib_split_parser.add_argument("-o", "--out", required=True, help="folder of the written libraries")
    lib_split_parser.set_defaults(run=cmd_lib, edit=lib_split)

    lib_set_parser = edits.add_parser("set", help="set a simple attribute in every group a path selects")
    lib_set_parser.add_argument("library")
    lib_set_parser.add_argument("path", help="e.g. cell(DFF*)/pin(D)/timing[timing_type=hold_rising]/related_pin")
    lib_set_parser.add_argument("value")
    quoting = lib_set_parser.add_mutually_exclusive_group()
    quoting.add_argument("--quoted", dest="quoted", action="store_const", const=True, default=None,
                         help="write the value quoted")
    quoting.add_argument("--bare", dest="quoted", action="store_const", const=False,
                         help="write the value unquoted (refused for text that needs quotes)")
    lib_set_parser.add_argument("-o", "--out", required=True)
    lib_set_parser.set_defaults(run=cmd_lib, edit=lib_set)

    lib_drop_parser = edits.add_parser("drop", help="remove the groups or attributes a path selects")
    lib_drop_parser.add_argument("library")
    lib_drop_parser.add_argument("path", help="ends in kind(glob) or kind[attribute=value] for groups, "
                                              "a bare name for attributes")
    lib_drop_parser.add_argument("-o", "--out", required=True)
    lib_drop_parser.set_defaults(run=cmd_lib, edit=lib_drop)

    lib_roundtrip_parser = edits.add_parser(
        "roundtrip", help="parse, write, parse each file; the models and a second write must agree")
    lib_roundtrip_parser.add_argument("files", nargs="+")
    lib_roundtrip_parser.add_argument("--workers", type=int, default=1)
    lib_roundtrip_parser.add_argument("--report", default=None, help="markdown report of the run")
    lib_roundtrip_parser.add_argument("--speed", default=None,
                                      help="time this file alone beside OpenSTA's read_liberty (report only)")
    lib_roundtrip_parser.add_argument("--repeat", type=int, default=3)
    lib_roundtrip_parser.add_argument("--generator", default=None,
                                      help="command named in the report (default: this command line)")
    lib_roundtrip_parser.set_defaults(run=cmd_lib, edit=lib_roundtrip)

    lib_compare_parser = edits.add_parser(
        "compare", help="greatest change new - old of each table and pin capacitance two libraries share")
    lib_compare_parser.add_argument("old")
    lib_compare_parser.add_argument("new")
    lib_compare_parser.add_argument("--kinds", nargs="+", default=None,
                                    help="table kinds and capacitances to compare (default: all of cell_rise, "
                                         "cell_fall, rise_transition, fall_transition, rise_constraint, "
                                         "fall_constraint, capacitance, rise_capacitance, fall_capacitance)")
    lib_compare_parser.add_argument("--by-group", action="store_true",
                                    help="one row per table instead of one per cell and kind")
    lib_compare_parser.add_argument("-o", "--out", default=None, help="markdown file (default: print it)")
    lib_compare_parser.set_defaults(run=cmd_lib, edit=lib_compare)

    args = parser.parse_args(argv)
    return args.run(args, argv)


if __name__ == "__main__":
    sys.exit(main())
