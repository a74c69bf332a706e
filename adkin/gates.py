import csv
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .cell import CellError, load_cell
from .conditions import condition_set
from .constraint import (Bench, PointBisection, VerifyTask, bisect_points, constraint_tables, reference_deck,
                         verify_points)
from .digests import code_digests, deck_sha256, table_sha256
from .liberty.lookup import bilinear
from .liberty.model import LibertyError
from .liberty.parse import parse_file
from .sim.cache import Cache
from .sim.ngspice import ngspice_version

UNSEEN_BOUND_PCT = 5.0
UNSEEN_BOUND_PS = 2.0
DIGESTS = ("deck_sha256", "measure_sha256", "verify_sha256", "table_sha256")
COLUMNS = ("cell", "pin", "timing_type", "when", "table", "gate", "data_slew_ps", "clock_slew_ps", "ngspice_ps",
           "table_ps", "error_ps", "bound_ps", "result", "bracket_ps", "note") + DIGESTS


class GateError(RuntimeError):
    pass


# TABLES OF A WRITTEN LIBRARY
@dataclass(frozen=True)
class WrittenTable:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    constraint: str
    index_1: list
    index_2: list
    values: list
    when: str = None

    @property
    def label(self):
        state = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.pin} {self.timing_type}{state} {self.constraint}"


def _numbers(texts, what):
    try:
        return [float(entry) for text in texts for entry in text.split(",")]
    except ValueError:
        raise GateError(f"{what} holds a value that is not a number") from None


def written_tables(library):
    tables = []
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                timing_type = timing.value("timing_type")
                if not timing_type.startswith(("setup_", "hold_")):
                    continue
                for kind in ("rise_constraint", "fall_constraint"):
                    for group in timing.groups(kind):
                        what = f"{cell.name} {pin.name} {timing_type} {kind}"
                        index_1 = _numbers(group.values("index_1"), f"{what} index_1")
                        index_2 = _numbers(group.values("index_2"), f"{what} index_2")
                        rows = [_numbers([text], f"{what} values") for text in group.values("values")]
                        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                            raise GateError(f"{what}: values are not {len(index_1)} rows of {len(index_2)}")
                        when = timing.value("when") if timing.attributes("when") else None
                        tables.append(WrittenTable(cell.name, pin.name, timing.value("related_pin"),
                                                   timing_type, kind, index_1, index_2, rows, when))
    return tables


# FIXED POINTS
def verification_points(index_1, index_2):
    """First, middle and last point of the grid's diagonal."""
    picks = {(index_1[0], index_2[0]), (index_1[len(index_1) // 2], index_2[len(index_2) // 2]),
             (index_1[-1], index_2[-1])}
    return sorted(picks)


def unseen_points(index_1, index_2):
    """Off the grid in both axes: the middle of the first and of the last interval of each axis,
    in every pairing."""
    def middles(index):
        if len(index) < 2:
            raise GateError(f"index {index} has no interval")
        return sorted({(index[0] + index[1]) / 2, (index[-2] + index[-1]) / 2})
    return [(x1, x2) for x1 in middles(index_1) for x2 in middles(index_2)]


def unseen_bound_ps(ngspice_ps):
    return max(UNSEEN_BOUND_PS, UNSEEN_BOUND_PCT / 100 * abs(ngspice_ps))


def expected_points(table):
    """(gate, data slew, clock slew) of every point a full run checks in one table."""
    return ([("constraint_verification", *point) for point in verification_points(table.index_1, table.index_2)]
            + [("constraint_unseen_points", *point) for point in unseen_points(table.index_1, table.index_2)])


# DIGESTS OF A ROW
def point_digests(table, stimulus, data_slew_ps, clock_slew_ps, bench, version, code):
    """What decides a row's number: the point's own reference deck with its models, netlist, OSDI and
    ngspice version, the pass and verification code, and the table's values."""
    netlist = bench.netlists[table.cell]
    deck = reference_deck(stimulus, data_slew_ps, clock_slew_ps, bench)
    return dict(deck_sha256=deck_sha256(deck, [bench.models, netlist, kit.osdi_file()], version),
                table_sha256=table_sha256(table.index_1, table.index_2, table.values), **code)


# RUN
def is_derived(spec_tables, written):
    """An unconditioned table of a pin measured under when states is their greatest, not a simulation."""
    return written.when is None and any(
        (table.pin, table.timing_type, table.constraint) == (written.pin, written.timing_type, written.constraint)
        and table.when for table in spec_tables)


def derived_problems(written, specs):
    """Each unconditioned table built from when tables must be their greatest, point by point."""
    problems = []
    for table in written:
        if not is_derived(constraint_tables(specs[table.cell]), table):
            continue
        states = [other for other in written if other.when and (other.cell, other.pin, other.timing_type,
                  other.constraint) == (table.cell, table.pin, table.timing_type, table.constraint)]
        if not states:
            problems.append(f"{table.label}: no when table to be the greatest of")
            continue
        for i, row in enumerate(table.values):
            for j, value in enumerate(row):
                greatest = max(state.values[i][j] for state in states)
                if value != greatest:
                    problems.append(f"{table.label}: {value:g} ps at index ({i + 1}, {j + 1}), "
                                    f"but the greatest of its when tables is {greatest:g} ps")
    return problems


def _matching(spec_tables, written):
    for table in spec_tables:
        if (table.pin, table.timing_type, table.constraint, table.when) == (
                written.pin, written.timing_type, written.constraint, written.when):
            if table.related_pin != written.related_pin:
                raise GateError(f"{written.cell} {written.pin} {written.timing_type}: related_pin "
                                f"{written.related_pin}, the cell description says {table.related_pin}")
            return table
    raise GateError(f"{written.label}: no stimulus in the cell description")


def run_gates(library_path, condition, report, netlist_dir="build/netlists", work_dir=Path("build/work/gates"),
              cache_dir=None, workers=None, gates=None, timing_types=None, stream=None):
    stream = stream or sys.stdout
    gates = gates or ["verification", "unseen"]
    try:
        written = [table for table in written_tables(parse_file(library_path))
                   if timing_types is None or table.timing_type in timing_types]
    except (LibertyError, GateError) as error:
        print(f"FAIL gates: {error}", file=stream)
        return 1
    if not written:
        print(f"FAIL gates: {library_path} holds no setup or hold table to check", file=stream)
        return 1

    conditions = condition_set(condition)
    try:
        specs = {name: load_cell(name) for name in sorted({table.cell for table in written})}
        problems = derived_problems(written, specs)
    except (CellError, GateError, OSError, ValueError) as error:
        print(f"FAIL gates: {error}", file=stream)
        return 1
    for problem in problems:
        print(f"FAIL gates: {problem}", file=stream)
    if problems:
        return 1
    written = [table for table in written if not is_derived(constraint_tables(specs[table.cell]), table)]
    netlists = {name: kit.prepare_netlist(name, netlist_dir).resolve() for name in specs}
    bench = Bench(conditions, kit.model_file(conditions), netlists)
    cache = Cache(cache_dir) if cache_dir else None
    if Path(work_dir).exists():
        shutil.rmtree(work_dir)

    version = ngspice_version()
    code = code_digests()
    rows = []
    if "verification" in gates:
        tasks = []
        for table in written:
            stimulus = _matching(constraint_tables(specs[table.cell]), table)
            for data_slew, clock_slew in verification_points(table.index_1, table.index_2):
                i, j = table.index_1.index(data_slew), table.index_2.index(clock_slew)
                tasks.append((table, VerifyTask(stimulus, data_slew, clock_slew, table.values[i][j])))
        verify_points([task for _, task in tasks], bench, Path(work_dir) / "verification", cache, workers)
        for table, task in tasks:
            row = dict(cell=table.cell, pin=table.pin, timing_type=table.timing_type, when=table.when or "",
                       table=table.constraint, gate="constraint_verification", data_slew_ps=task.data_slew_ps,
                       clock_slew_ps=task.clock_slew_ps, table_ps=task.table_ps, bound_ps=2.0,
                       **point_digests(table, task.table, task.data_slew_ps, task.clock_slew_ps, bench, version, code))
            if task.error:
                row.update(result="FAIL", note=task.error)
            else:
                row.update(result="pass" if task.verdict.ok else "FAIL", note=task.verdict.summary)
            rows.append(row)

    if "unseen" in gates:
        tasks = []
        for table in written:
            stimulus = _matching(constraint_tables(specs[table.cell]), table)
            for data_slew, clock_slew in unseen_points(table.index_1, table.index_2):
                tasks.append((table, PointBisection(stimulus, data_slew, clock_slew)))
        bisect_points([task for _, task in tasks], bench, Path(work_dir) / "unseen", cache, workers)
        for table, task in tasks:
            table_ps = bilinear(table.index_1, table.index_2, table.values, task.data_slew_ps, task.clock_slew_ps)
            row = dict(cell=table.cell, pin=table.pin, timing_type=table.timing_type, when=table.when or "",
                       table=table.constraint, gate="constraint_unseen_points", data_slew_ps=task.data_slew_ps,
                       clock_slew_ps=task.clock_slew_ps, table_ps=table_ps,
                       **point_digests(table, task.table, task.data_slew_ps, task.clock_slew_ps, bench, version, code))
            if task.error:
                row.update(result="FAIL", note=task.error)
            else:
                error_ps = table_ps - task.value_ps
                bound = unseen_bound_ps(task.value_ps)
                row.update(ngspice_ps=task.value_ps, error_ps=error_ps, bound_ps=bound,
                           bracket_ps=task.bisection.width_ps, result="pass" if abs(error_ps) <= bound else "FAIL",
                           note=f"{task.transients} transients")
            rows.append(row)

    return write_report(rows, library_path, report, stream)


def _text(value):
    return f"{value:.3f}" if isinstance(value, float) else str(value)


def write_report(rows, library_path, report, stream=None):
    stream = stream or sys.stdout
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    with open(report, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: _text(row.get(column, "")) for column in COLUMNS})
    failed = [row for row in rows if row["result"] != "pass"]
    for row in rows:
        mark = "pass" if row["result"] == "pass" else "FAIL"
        measured = f"ngspice {_text(row['ngspice_ps'])} ps, " if "ngspice_ps" in row else ""
        state = f" when {row['when']}" if row.get("when") else ""
        print(f"{mark} {row['gate']} {row['cell']} {row['pin']} {row['timing_type']}{state} {row['table']} at "
              f"{row['data_slew_ps']:g}, {row['clock_slew_ps']:g} ps: {measured}table {row['table_ps']:.3f} ps; "
              f"{row.get('note', '')}", file=stream)
    print(f"gates: {len(rows)} points of {library_path}, {len(failed)} failed; report {report}", file=stream)
    return 1 if failed else 0
