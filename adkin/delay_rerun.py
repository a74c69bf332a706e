import csv
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .cell import DELAY_TABLES, EDGE_TABLES, CellError, load_cell
from .char import Setup, arc_jobs, arc_label, arc_tables
from .conditions import condition_set
from .liberty.compare import Timing, read_side
from .liberty.edit import read_library
from .liberty.model import LibertyError
from .library import arc_timing_types
from .measure import MeasureError
from .sim.pool import run_jobs

# Signoff's benches find no operating point for these cells at these condition sets, so its arcs and
# logic items stand on signoff/pending with a 'tool:' reason. One point of each cell's first delay arc
# is simulated again here and must reproduce every table of that arc.
RERUN_CELLS = {
    "tt_0p63v_m40c": ("DFFHQNx1", "DFFHQNx3", "SDFHx2", "DHLx1", "DLLx2", "ICGx1"),
}
AGREE_PS = 0.1  # the library's values carry six digits; a point simulated again repeats to 0.01 ps


class DelayRerunError(RuntimeError):
    pass


# COMMITTED DATA

def rerun_point(index_1, index_2):
    """Largest slew and least load: rise and fall differ most there, and a table with its axes
    swapped gives another value."""
    if not index_1 or not index_2:
        raise DelayRerunError("the table has no index_1 or no index_2")
    return max(index_1), min(index_2)


def committed_window_ps(path, cell):
    """The cell's delay window from a committed window report."""
    path = Path(path)
    if not path.is_file():
        raise DelayRerunError(f"no window report {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    windows = set()
    for number, row in enumerate(csv.DictReader(lines), start=2):
        if row.get("cell") != cell:
            continue
        try:
            windows.add(float(row["window_ps"]))
        except (KeyError, TypeError, ValueError):
            raise DelayRerunError(f"{path}: row {number} has no window_ps number") from None
    if not windows:
        raise DelayRerunError(f"{path}: no window of {cell}")
    if len(windows) > 1:
        raise DelayRerunError(f"{path}: {cell} has windows {', '.join(f'{w:g}' for w in sorted(windows))}")
    return windows.pop()


def committed_entries(library_path, spec, arc):
    """The arc's delay and transition tables in a committed library, one per written edge and kind."""
    library_path = Path(library_path)
    if not library_path.is_file():
        raise DelayRerunError(f"no library {library_path}")
    side = read_side(read_library(library_path), str(library_path), kinds=DELAY_TABLES)
    label = arc_label(spec, arc)
    entries = []
    for edge, timing_type in arc_timing_types(arc, label).items():
        timing = Timing(arc["related_pin"], timing_type, arc.get("when", ""))
        for kind in EDGE_TABLES[edge]:
            entry = side.entries.get((spec.name, arc["pin"], timing, kind))
            if entry is None:
                raise DelayRerunError(f"{library_path}: no {kind} of {label} ({timing.label})")
            entries.append(entry)
    return entries


def table_value(entry, slew_ps, load_ff):
    try:
        i, j = entry.index_1.index(slew_ps), entry.index_2.index(load_ff)
    except ValueError:
        raise DelayRerunError(f"{entry.cell} {entry.kind}: {slew_ps:g} ps, {load_ff:g} fF is not a grid "
                              f"point") from None
    return float(entry.values[i, j])


# COMPARISON

@dataclass(frozen=True)
class PointCheck:
    condition: str
    arc: str
    kind: str
    slew_ps: float
    load_ff: float
    table_ps: float
    ngspice_ps: float

    @property
    def agrees(self):
        return abs(self.ngspice_ps - self.table_ps) <= AGREE_PS

    def line(self):
        mark = "pass" if self.agrees else "FAIL"
        return (f"{mark} delay re-run {self.condition} {self.arc} {self.kind} at {self.slew_ps:g} ps, "
                f"{self.load_ff:g} fF: ngspice {self.ngspice_ps:.3f} ps, table {self.table_ps:.3f} ps "
                f"(within {AGREE_PS:g} ps)")


def compare_tables(condition, arc, entries, measured, slew_ps, load_ff):
    """One check per committed table against the 1x1 tables simulated again at its point."""
    checks = []
    for entry in entries:
        if entry.kind not in measured:
            raise DelayRerunError(f"{condition} {arc}: the run measured no {entry.kind}")
        checks.append(PointCheck(condition, arc, entry.kind, slew_ps, load_ff,
                                 table_value(entry, slew_ps, load_ff), float(measured[entry.kind][0][0])))
    return checks


# RUN

def rerun_condition(condition, cells, root=".", netlist_dir="build/netlists", work_dir=Path("build/work/delay-rerun"),
                    workers=None):
    conditions = condition_set(condition)
    library_path = Path(root, "liberty", condition, f"adkin_seq_rvt_{condition}.lib")
    window_path = Path(root, "reports", "windows", f"{condition}.csv")
    models = kit.model_file(conditions)

    plans = []
    for cell in cells:
        spec = load_cell(cell)
        arc = spec.arcs[0]
        entries = committed_entries(library_path, spec, arc)
        slew_ps, load_ff = rerun_point(entries[0].index_1, entries[0].index_2)
        window = {"base_ps": committed_window_ps(window_path, spec.name), "per_ramp": 0, "per_ff_ps": 0}
        netlist = kit.prepare_netlist(spec.name, netlist_dir).resolve()
        setup = Setup(conditions, netlist, models, kit.subckt_ports(netlist.read_text(), spec.name))
        plans.append((spec, arc, entries, slew_ps, load_ff, arc_jobs(spec, arc, setup, [slew_ps], [load_ff], window)))

    jobs = [job for *_, state_jobs in plans for jobs in state_jobs for job in jobs]
    results = run_jobs(jobs, Path(work_dir) / condition, cache=None, workers=workers)

    checks = []
    for spec, arc, entries, slew_ps, load_ff, state_jobs in plans:
        tables, missing = arc_tables(spec, arc, [[results[job.name] for job in jobs] for jobs in state_jobs],
                                     [slew_ps], [load_ff], conditions.vdd)
        if missing:
            raise DelayRerunError(f"{condition}: {'; '.join(missing)}")
        checks += compare_tables(condition, arc_label(spec, arc), entries, tables, slew_ps, load_ff)
    return checks


def run_delay_rerun(root=".", netlist_dir="build/netlists", work_dir=Path("build/work/delay-rerun"), workers=None,
                    rerun_cells=None, stream=None):
    stream = stream or sys.stdout
    rerun_cells = RERUN_CELLS if rerun_cells is None else rerun_cells
    if Path(work_dir).exists():
        shutil.rmtree(work_dir)
    failed, count = False, 0
    for condition, cells in rerun_cells.items():
        try:
            checks = rerun_condition(condition, cells, root, netlist_dir, work_dir, workers)
        except (DelayRerunError, CellError, LibertyError, MeasureError, FileNotFoundError, RuntimeError) as error:
            print(f"FAIL delay re-run {condition}: {error}", file=stream)
            failed = True
            continue
        for check in checks:
            print(check.line(), file=stream)
            failed |= not check.agrees
        count += len(checks)
    if not count and not failed:
        print("FAIL delay re-run: nothing to run", file=stream)
        return 1
    print(f"delay re-run: {count} tables, {'some' if failed else 'none'} failed", file=stream)
    return 1 if failed else 0
