import csv
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .cell import load_cell
from .conditions import condition_set
from .constraint import Bench, PointBisection, bisect_points, constraint_tables
from .digests import code_digests
from .gates import (COLUMNS, DIGESTS, GateError, _matching, derived_problems, expected_points, is_derived,
                    point_digests, unseen_bound_ps, written_tables)
from .liberty.lookup import bilinear
from .liberty.model import LibertyError
from .liberty.parse import parse_file
from .sim.ngspice import ngspice_version


class ReportError(RuntimeError):
    pass


# COMMITTED LIBRARIES AND THEIR REPORTS

def committed_libraries(root):
    """Direct libraries by condition set, liberty/<condition>/*.lib; the samples are judged elsewhere."""
    found = {}
    for path in sorted(Path(root, "liberty").glob("*/*.lib")):
        found.setdefault(path.parent.name, []).append(path)
    return found


def report_path(root, condition):
    return Path(root, "reports", "gates", f"{condition}.csv")


def _key(cell, pin, timing_type, when, table, gate, data_slew_ps, clock_slew_ps):
    return (cell, pin, timing_type, when or "", table, gate, round(float(data_slew_ps), 3),
            round(float(clock_slew_ps), 3))


@dataclass
class ReportRow:
    fields: dict

    @property
    def key(self):
        f = self.fields
        return _key(f["cell"], f["pin"], f["timing_type"], f["when"], f["table"], f["gate"], f["data_slew_ps"],
                    f["clock_slew_ps"])

    def number(self, name):
        try:
            return float(self.fields[name])
        except ValueError:
            raise ReportError(f"{self.where}: {name} is {self.fields[name]!r}, not a number") from None

    @property
    def where(self):
        f = self.fields
        state = f" when {f['when']}" if f["when"] else ""
        return (f"{f['cell']} {f['pin']} {f['timing_type']}{state} {f['table']} {f['gate']} "
                f"at {f['data_slew_ps']}, {f['clock_slew_ps']} ps")


def read_report(path):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no gate report")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise ReportError(f"{path}: the header is not the gate report's columns {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise ReportError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            row = ReportRow(dict(zip(COLUMNS, fields)))
            try:
                row.number("data_slew_ps"), row.number("clock_slew_ps"), row.number("table_ps")
            except ReportError as error:
                raise ReportError(f"{path}:{number}: {error}") from None
            rows.append(row)
    if not rows:
        raise ReportError(f"{path}: no rows")
    keys = [row.key for row in rows]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise ReportError(f"{path}: row for {' '.join(map(str, doubled[0]))} appears twice")
    return rows


# FRESHNESS

def _bench(condition, cells, netlist_dir):
    conditions = condition_set(condition)
    specs = {name: load_cell(name) for name in cells}
    netlists = {name: kit.prepare_netlist(name, netlist_dir).resolve() for name in specs}
    return conditions, specs, Bench(conditions, kit.model_file(conditions), netlists)


def check_condition(condition, libraries, report, netlist_dir="build/netlists"):
    """Problems of one condition set's report against its committed libraries, one line each."""
    tables = []
    for library in libraries:
        tables += written_tables(parse_file(library))
    if not tables:
        return []
    rows = {row.key: row for row in read_report(report)}

    _, specs, bench = _bench(condition, sorted({table.cell for table in tables}), netlist_dir)
    version, code = ngspice_version(), code_digests()
    problems, expected = derived_problems(tables, specs), set()
    for table in tables:
        spec_tables = constraint_tables(specs[table.cell])
        if is_derived(spec_tables, table):
            continue
        stimulus = _matching(spec_tables, table)
        for gate, data_slew, clock_slew in expected_points(table):
            key = _key(table.cell, table.pin, table.timing_type, table.when, table.constraint, gate, data_slew,
                       clock_slew)
            expected.add(key)
            row = rows.get(key)
            if row is None:
                problems.append(f"no row for {' '.join(map(str, key))}")
                continue
            if row.fields["result"] != "pass":
                problems.append(f"{row.where}: result {row.fields['result']}: {row.fields['note']}")
            digests = point_digests(table, stimulus, data_slew, clock_slew, bench, version, code)
            stale = [name for name in DIGESTS if row.fields[name] != digests[name]]
            if stale:
                problems.append(f"{row.where}: stale, {', '.join(stale)} changed")
    for key in sorted(set(rows) - expected):
        problems.append(f"{rows[key].where}: row for a point the libraries no longer have")
    return problems


def check_reports(root=".", netlist_dir="build/netlists", stream=None):
    stream = stream or sys.stdout
    checked, failed = 0, False
    for condition, libraries in committed_libraries(root).items():
        report = report_path(root, condition)
        try:
            problems = check_condition(condition, libraries, report, netlist_dir)
        except (ReportError, GateError, LibertyError, FileNotFoundError, RuntimeError) as error:
            problems = [str(error)]
        for problem in problems:
            print(f"FAIL gate report {report}: {problem}", file=stream)
        failed |= bool(problems)
        checked += 1
    if not checked:
        print(f"FAIL gate reports: no committed library under {Path(root, 'liberty')}", file=stream)
        return 1
    print(f"gate reports: {checked} condition sets checked, {'some' if failed else 'none'} failed", file=stream)
    return 1 if failed else 0


# FIXED RE-RUN LIST

def rerun_points(tables, specs=None):
    """For the first cell of a condition set, the point in the last interval of both axes of each of
    its measured constraint tables (not the greatest of when tables, which is not simulated)."""
    if not tables:
        return []
    first = tables[0].cell
    return [(table, (table.index_1[-2] + table.index_1[-1]) / 2, (table.index_2[-2] + table.index_2[-1]) / 2)
            for table in tables if table.cell == first
            and not (specs and is_derived(constraint_tables(specs[table.cell]), table))]


def rerun_agrees(rerun_ps, row_ps, bracket_ps):
    """A re-run may differ from its row by the row's final bracket width, because another host can
    flip the bisection's last step."""
    return abs(rerun_ps - row_ps) <= bracket_ps


def rerun_reports(root=".", netlist_dir="build/netlists", work_dir=Path("build/work/gates-rerun"), workers=None,
                  stream=None):
    """Bisects the fixed list afresh (no cache) and compares with the committed rows."""
    stream = stream or sys.stdout
    failed, count = False, 0
    if Path(work_dir).exists():
        shutil.rmtree(work_dir)
    for condition, libraries in committed_libraries(root).items():
        report = report_path(root, condition)
        try:
            tables = [table for library in libraries for table in written_tables(parse_file(library))]
            first = {tables[0].cell} if tables else set()
            _, specs, bench = _bench(condition, sorted(first), netlist_dir)
            points = rerun_points(tables, specs)
            if not points:
                continue
            rows = {row.key: row for row in read_report(report)}
            tasks = [PointBisection(_matching(constraint_tables(specs[table.cell]), table), data_slew, clock_slew)
                     for table, data_slew, clock_slew in points]
            bisect_points(tasks, bench, Path(work_dir) / condition, None, workers)
        except (ReportError, GateError, LibertyError, FileNotFoundError, RuntimeError) as error:
            print(f"FAIL gate re-run {condition}: {error}", file=stream)
            failed = True
            continue

        for (table, data_slew, clock_slew), task in zip(points, tasks):
            key = _key(table.cell, table.pin, table.timing_type, table.when, table.constraint,
                       "constraint_unseen_points", data_slew, clock_slew)
            row = rows.get(key)
            where = f"{condition} {table.label} at {data_slew:g}, {clock_slew:g} ps"
            count += 1
            if row is None:
                print(f"FAIL gate re-run {where}: no report row", file=stream)
                failed = True
                continue
            if task.error:
                print(f"FAIL gate re-run {where}: {task.error}", file=stream)
                failed = True
                continue
            try:
                row_ps, bracket_ps = row.number("ngspice_ps"), row.number("bracket_ps")
            except ReportError as error:
                print(f"FAIL gate re-run {where}: {error}", file=stream)
                failed = True
                continue
            table_ps = bilinear(table.index_1, table.index_2, table.values, data_slew, clock_slew)
            bound = unseen_bound_ps(task.value_ps)
            agrees = rerun_agrees(task.value_ps, row_ps, bracket_ps)
            meets = abs(table_ps - task.value_ps) <= bound
            mark = "pass" if agrees and meets else "FAIL"
            failed |= mark == "FAIL"
            print(f"{mark} gate re-run {where}: ngspice {task.value_ps:.3f} ps, report {row_ps:.3f} ps "
                  f"(bracket {bracket_ps:.3f} ps), table {table_ps:.3f} ps (bound {bound:.3f} ps), "
                  f"{task.transients} transients", file=stream)
    if not count and not failed:
        print("FAIL gate re-run: no committed library with constraint tables", file=stream)
        return 1
    print(f"gate re-run: {count} points, {'some' if failed else 'none'} failed", file=stream)
    return 1 if failed else 0
