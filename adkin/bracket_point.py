import shutil
import sys
from pathlib import Path

from . import kit
from .cell import CellError, load_cell
from .conditions import condition_set
from .constraint import Bench, PointBisection, VerifyTask, bisect_points, constraint_tables, verify_points
from .liberty.model import format_number
from .measure import LAST_BRACKET_PS, bracket, constraint_value
from .verify import CLOSER_PS, Verdict, closer_offset_ps, table_offset_ps


def point_tables(spec, pin, timing_type):
    """Rise and fall constraint of the pin and timing type, under each when state of the cell."""
    entries = [entry for entry in spec.constraints if entry["pin"] == pin]
    if not entries:
        pins = sorted({entry["pin"] for entry in spec.constraints})
        raise CellError(f"{spec.name} has no constraint on pin {pin} (constrained pins: {', '.join(pins)})")
    if not any(timing_type in entry["timing_types"] for entry in entries):
        types = sorted({name for entry in entries for name in entry["timing_types"]})
        raise CellError(f"{spec.name} {pin} has no {timing_type} (timing types: {', '.join(types)})")
    tables = [table for table in constraint_tables(spec, [timing_type]) if table.pin == pin]
    if not tables:
        raise CellError(f"{spec.name} {pin} {timing_type}: no constraint tables")
    return tables


def _label(task):
    table = task.table
    state = f" when {table.when}" if table.when else ""
    return (f"{table.spec.name} {table.pin} {table.timing_type}{state} {table.constraint} at "
            f"{table.pin} {task.data_slew_ps:g} ps, {table.related_pin} {task.clock_slew_ps:g} ps")


def _ends(low_ps, high_ps):
    return f"{min(low_ps, high_ps):.3f} to {max(low_ps, high_ps):.3f} ps"


def bisection_lines(task):
    """What the bisection of one point did, and its problems; no problems means a usable result."""
    lines, problems = [], []
    if task.reference is None:
        return lines, [task.error or "no reference run"]
    timing_type = task.table.timing_type
    safe_ps, unsafe_ps = bracket(timing_type, task.reference, task.clock_slew_ps, task.data_slew_ps)
    lines.append(f"starting bracket {_ends(safe_ps, unsafe_ps)}, span {abs(safe_ps - unsafe_ps):.3f} ps "
                 f"(reference delay {task.reference.bracket_delay_ps:.3f} ps plus the larger slew "
                 f"{max(task.clock_slew_ps, task.data_slew_ps):g} ps)")
    bisection = task.bisection
    if task.doublings:
        ends = task.ends_ps if task.ends_ps is not None else (safe_ps, unsafe_ps)
        lines.append(f"moved out to {_ends(*ends)}, span {abs(ends[0] - ends[1]):.3f} ps")
    steps = len(bisection.steps) if bisection is not None else 0
    lines.append(f"{steps} steps, {task.doublings} doublings, {task.transients} transients")
    if bisection is not None:
        lines.append(f"last bracket {_ends(bisection.safe_ps, bisection.unsafe_ps)} (data edge from the clock "
                     f"edge), width {bisection.width_ps:.4f} ps, at most {LAST_BRACKET_PS:g} ps")
        if bisection.width_ps > LAST_BRACKET_PS and not task.error:
            problems.append(f"last bracket {bisection.width_ps:.4f} ps is wider than {LAST_BRACKET_PS:g} ps")
        if bisection.done:
            lines.append(f"result {constraint_value(timing_type, bisection.safe_ps):.3f} ps")
        else:
            problems.append(f"bisection stopped after {steps} of {bisection.steps_needed} steps")
    if task.error:
        problems.append(task.error)
    elif bisection is None:
        problems.append("no bisection")
    return lines, problems


def verification_lines(task):
    if task.error or task.verdict is None:
        return [], [f"verification: {task.error or 'no verdict'}"]
    verdict = task.verdict
    lines = []
    if isinstance(verdict, Verdict):
        timing_type = task.table.timing_type
        closer = constraint_value(timing_type, closer_offset_ps(timing_type, table_offset_ps(timing_type,
                                                                                               task.table_ps)))
        lines += [f"at {task.table_ps:.3f} ps (must store): {verdict.stored_v:.3f} V settled",
                  f"{CLOSER_PS:g} ps closer at {closer:.3f} ps (must miss): {verdict.closer_v:.3f} V at the end of "
                  f"the {verdict.window_ps:.2f} ps window"]
    lines.append(f"verification {'pass' if verdict.ok else 'FAIL'}: {verdict.summary}")
    return lines, [] if verdict.ok else [f"verification: {verdict.summary}"]


def bracket_point(cell, condition, pin, timing_type, data_slew_ps, clock_slew_ps, netlist_dir="build/netlists",
                  work_dir=Path("build/work/bracket-point"), workers=None, stream=None):
    """Bisects every table of one point afresh and verifies each result; 0 only when all pass."""
    stream = stream or sys.stdout
    where = f"{cell} {pin} {timing_type} at {data_slew_ps:g}, {clock_slew_ps:g} ps ({condition})"
    work_dir = Path(work_dir)
    try:
        for name, slew in (("data", data_slew_ps), ("clock", clock_slew_ps)):
            if not 0 < slew < float("inf"):
                raise ValueError(f"{name} slew {slew} ps is not a positive number")
        conditions = condition_set(condition)
        spec = load_cell(cell)
        tables = point_tables(spec, pin, timing_type)
        netlist = kit.prepare_netlist(spec.name, netlist_dir).resolve()
        bench = Bench(conditions, kit.model_file(conditions), {spec.name: netlist})
        if work_dir.exists():
            shutil.rmtree(work_dir)

        tasks = [PointBisection(table, data_slew_ps, clock_slew_ps) for table in tables]
        bisect_points(tasks, bench, work_dir / "bisection", None, workers)
        reports = {task.table: bisection_lines(task) for task in tasks}
        checks = [VerifyTask(task.table, data_slew_ps, clock_slew_ps, float(format_number(task.value_ps)))
                  for task in tasks if not reports[task.table][1]]
        if checks:
            verify_points(checks, bench, work_dir / "verification", None, workers)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"FAIL bracket-point {where}: {error}", file=stream)
        return 1

    failed = 0
    verified = {check.table: verification_lines(check) for check in checks}
    for task in tasks:
        lines, problems = reports[task.table]
        if task.table in verified:
            more, verify_problems = verified[task.table]
            lines, problems = lines + more, problems + verify_problems
        failed += bool(problems)
        print(f"{'FAIL' if problems else 'pass'} {_label(task)} ({condition})", file=stream)
        for line in lines + [f"FAIL {problem}" for problem in problems]:
            print(f"  {line}", file=stream)
    print(f"bracket-point: {len(tasks)} tables, {failed} failed", file=stream)
    return 1 if failed else 0
