import argparse
import math
import platform
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

from . import kit
from .cell import load_cell
from .char import DELAY_INIT_METHODS, Setup, arc_measure, delay_jobs, delay_tables
from .conditions import condition_set
from .library import shipped_delay_index
from .sim.ngspice import ngspice_version
from .sim.pool import run_jobs

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
METHODS = DELAY_INIT_METHODS
TOLERANCE_PS = 0.1
ROOT = Path(__file__).resolve().parent.parent
PROBE_DECK = Path("tests/cases/retry/dffhqnx1_op_solver.sp")    # from ROOT, as its .include is
BRANCHES = {
    "ic": "`.ic`, operating point first",
    "write": "write cycle, `tran ... uic`",
    "write_abstol": "write cycle at `abstol=1e-10`, `tran ... uic`",
}


class RetryCheckError(RuntimeError):
    pass


# COMPARISON
@dataclass(frozen=True)
class Figure:
    load_ff: float
    kind: str
    values_ps: dict         # method -> ps, None where the point failed
    differences_ps: dict    # later method -> ps less the first method, None where either failed
    failures: dict          # method -> reason, failed methods only

    @property
    def failed(self):
        return bool(self.failures)

    @property
    def failure(self):
        return "; ".join(f"{method}: {reason}" for method, reason in self.failures.items()) or None


@dataclass(frozen=True)
class Comparison:
    figures: tuple
    tolerance_ps: float
    methods: tuple

    @property
    def later(self):
        return self.methods[1:]

    @property
    def failed(self):
        return [figure for figure in self.figures if figure.failed]

    @property
    def over(self):
        """(figure, method) pairs over the tolerance, method by method."""
        return [(figure, method) for method in self.later for figure in self.figures
                if figure.differences_ps[method] is not None
                and abs(figure.differences_ps[method]) > self.tolerance_ps]

    def worst(self, method):
        compared = [figure for figure in self.figures if figure.differences_ps[method] is not None]
        return max(compared, key=lambda figure: abs(figure.differences_ps[method])) if compared else None

    @property
    def passed(self):
        return bool(self.figures) and not self.failed and not self.over


def compare(loads_ff, rows, problems, tolerance_ps=TOLERANCE_PS, methods=METHODS):
    """rows[method][kind] holds one value per load (ps, None where the point failed) and
    problems[method] maps a load position to its failure. Every later method is compared
    with the first."""
    if not tolerance_ps > 0:
        raise ValueError(f"tolerance {tolerance_ps} ps must be above zero")
    if len(methods) < 2 or len(set(methods)) != len(methods):
        raise ValueError(f"methods {methods} must name at least two different starts")
    base = methods[0]
    figures = []
    for kind in FIGURES:
        for position, load_ff in enumerate(loads_ff):
            values, failures = {}, {}
            for method in methods:
                row = rows.get(method, {}).get(kind, [])
                values[method] = row[position] if position < len(row) else None
                reason = problems.get(method, {}).get(position)
                if reason:
                    failures[method] = reason
                elif values[method] is None or not math.isfinite(values[method]):
                    failures[method] = "no value"
            differences = {method: None if base in failures or method in failures
                           else values[method] - values[base] for method in methods[1:]}
            figures.append(Figure(load_ff, kind, values, differences, failures))
    return Comparison(tuple(figures), tolerance_ps, tuple(methods))


# RUN
@dataclass
class RowRun:
    cell: str
    condition: str
    slew_ps: float
    loads_ff: list
    comparison: Comparison
    wall_seconds: dict
    run_root: Path
    job_names: dict
    qn_before_v: dict       # method -> QN at the first clock edge by load position


def check_methods(methods=METHODS):
    """The report's text describes exactly these start methods in this order, ic first."""
    if tuple(methods) != tuple(BRANCHES):
        raise RetryCheckError(f"the report describes the start methods {', '.join(BRANCHES)}, "
                              f"not {', '.join(methods) or 'none'}")


def run_row(cell, condition, slew_ps, work_dir, netlist_dir, workers=2, tolerance_ps=TOLERANCE_PS):
    """One index_1 row of the cell's first arc, once with each start method."""
    check_methods()
    conditions = condition_set(condition)
    spec = load_cell(cell)
    index_1, index_2 = shipped_delay_index(conditions, [spec.name])[spec.name]
    if slew_ps not in index_1:
        raise RetryCheckError(f"{slew_ps:g} ps is not on the delay index_1 ({', '.join(f'{s:g}' for s in index_1)})")

    netlist = (Path(netlist_dir) / f"{spec.name}.sp").resolve()
    if not netlist.is_file():
        raise RetryCheckError(f"no prepared netlist {netlist} (make netlists)")
    setup = Setup(conditions, netlist, kit.model_file(conditions),
                  kit.subckt_ports(netlist.read_text(), spec.name))
    (job,), _ = delay_jobs(spec, spec.arcs[0], setup, [slew_ps], index_2)

    # The pool runs a job's methods in turn, so each method gets its own job with no retry.
    jobs = [replace(job, name=f"{job.name}.{method}", init_methods=(method,)) for method in METHODS]
    run_root = Path(work_dir)
    if run_root.exists():
        shutil.rmtree(run_root)
    results = run_jobs(jobs, run_root, cache=None, retries=0, workers=workers)

    rows, problems, wall_seconds, levels = {}, {}, {}, {}
    for method, method_job in zip(METHODS, jobs):
        result = results[method_job.name]
        tables, failures = delay_tables(result.values, result.errors, [slew_ps], index_2, conditions.vdd,
                                        arc_measure(spec.arcs[0]))
        rows[method] = {kind: tables[kind][0] for kind in FIGURES}
        problems[method] = failures
        wall_seconds[method] = result.wall_seconds
        levels[method] = {index: values["v_before_fall"] for index, values in result.values.items()}
    return RowRun(spec.name, condition, slew_ps, list(index_2), compare(index_2, rows, problems, tolerance_ps),
                  wall_seconds, run_root, {method: job.name for method, job in zip(METHODS, jobs)}, levels)


# OPERATING POINT PROBE
PROBE_LINE = re.compile(r"^(probe .*|qn\s+-?nan\s.*)$")


def run_probe(deck=PROBE_DECK, work_dir=Path("build/work/retry-probe")):
    """Exit status, the deck's probe lines with the NaN rows ngspice prints for a failed
    operating point, and the analyses ngspice gave up on."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    with open(work_dir / "run.log", "w") as log, open(work_dir / "run.err", "w") as err:
        completed = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=log, stderr=err,
                                   stdin=subprocess.DEVNULL)
    text = (work_dir / "run.log").read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if PROBE_LINE.match(line)]
    errors = [line.strip() for line in (work_dir / "run.err").read_text(errors="replace").splitlines()
              if line.startswith("doAnalyses")]
    return completed.returncode, lines, errors


# REPORT
def _git(*words):
    run = subprocess.run(["git", *words], capture_output=True, text=True, check=False)
    return run.stdout.strip() if run.returncode == 0 else "unknown"


def _ps(value):
    return "failed" if value is None else f"{value:.3f}"


def _signed(value):
    return "failed" if value is None else f"{value:+.3f}"


def write_report(path, row, probe, command, run_seconds, vdd):
    comparison = row.comparison
    methods, later = comparison.methods, comparison.later
    check_methods(methods)
    commit = _git("rev-parse", "--short", "HEAD")
    if _git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    lines = [
        "# Retry path of the delay decks",
        "",
        f"Generated by `{command}` on {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC on "
        f"{platform.node()}, commit {commit}, {ngspice_version()}. Do not edit by hand.",
        "",
        "The delay, slew and window-probe decks can start a transient in three ways:",
        "",
        "- `ic` solves the operating point with `.ic` on the cell's storage nodes.",
        "- `write` starts from power-up with `uic`. One CLK pulse with D low stores QN high, and the "
        "measured sequence starts one output window after the pulse. A combinational cell has no "
        "pulse and only settles for one window.",
        "- `write_abstol` is the same write cycle at `.option abstol=1e-10`.",
        "",
        "Every point is first run with `ic`. A point that fails is run again with `write`, and a point "
        "that still fails with `write_abstol`. In the FF and SS kit-corner runs of issue 17 the points "
        "below failed from `ic` and have their library values from a later start, so the starts must "
        "agree. We run one whole index_1 row with each start and compare the four figures point by point.",
        "",
        "| corner | cell | points from a later start |",
        "| --- | --- | --- |",
        "| FF | NAND2x1 | 28 |",
        "| FF | SDFHx2 | 10 |",
        "| FF | ICGx1 | 3 |",
        "| FF | DHLx1 | 3 |",
        "| FF | DFFHQNx3 | 1 |",
        "| SS | DLLx2 | 3 |",
        "| SS | SDFHx2 | 2 |",
        "| SS | ICGx1 | 1 |",
        "",
        "## Run",
        "",
        f"The row is {row.cell} CLK to QN at {row.condition} with a {row.slew_ps:g} ps clock slew, "
        f"over the loads {', '.join(f'{load:g}' for load in row.loads_ff)} fF. Each deck is made "
        "by `adkin.char.delay_jobs` and run through `adkin.sim.pool.run_jobs` with no cache and no "
        "retry, in its own run folder with one ngspice thread. No other row, arc, cell or "
        "condition set was run.",
        "",
        "| method | deck branch | run folder | transients | ngspice wall |",
        "| --- | --- | --- | --- | --- |",
    ]
    for method in methods:
        lines.append(f"| {method} | {BRANCHES[method]} | `{row.run_root / row.job_names[method]}` | "
                     f"{len(row.loads_ff)} | {row.wall_seconds[method]:.1f} s |")
    lines += [
        "",
        f"The whole command, with the probe below, took {run_seconds:.0f} s.",
        "",
        "## Comparison",
        "",
        "Figures are in ps, and each difference is the later method less ic. The deck echoes times "
        "with six significant digits, so a time near 2 ns carries 0.01 ps, and a difference of a few "
        "0.001 ps is rounding.",
        "",
        f"| load_ff | figure | {' | '.join(methods)} | {' | '.join(f'{method} less ic' for method in later)} |",
        f"| {' | '.join(['---'] * (2 + len(methods) + len(later)))} |",
    ]
    for figure in comparison.figures:
        values = [_ps(figure.values_ps[method] if method not in figure.failures else None) for method in methods]
        differences = [_signed(figure.differences_ps[method]) for method in later]
        lines.append(f"| {figure.load_ff:g} | {figure.kind} | {' | '.join(values)} | {' | '.join(differences)} |")
    lines += ["", f"## Differences over {comparison.tolerance_ps:g} ps", ""]
    if comparison.over:
        lines += [f"- {figure.kind} at {figure.load_ff:g} fF, {method}: {_signed(figure.differences_ps[method])} ps"
                  for figure, method in comparison.over]
    else:
        lines.append("None.")

    lines += [
        "",
        "## Largest differences",
        "",
        "QN falls on the first clock edge after the initial state and rises on the second, after one "
        "whole cycle that every method runs alike. Falling and rising give the largest difference "
        "among the falling and the rising figures, in ps.",
        "",
        "| method | largest | figure | load_ff | falling | rising |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for method in later:
        worst = comparison.worst(method)
        by_edge = {}
        for figure in comparison.figures:
            difference = figure.differences_ps[method]
            if difference is not None:
                edge = "rise" if "rise" in figure.kind else "fall"
                by_edge[edge] = max(by_edge.get(edge, 0.0), abs(difference))
        edges = [f"{by_edge[edge]:.3f}" if edge in by_edge else "none" for edge in ("fall", "rise")]
        if worst is None:
            lines.append(f"| {method} | none | | | {' | '.join(edges)} |")
        else:
            lines.append(f"| {method} | {_signed(worst.differences_ps[method])} | {worst.kind} | "
                         f"{worst.load_ff:g} | {' | '.join(edges)} |")

    lines += ["", "## Failed points", ""]
    if comparison.failed:
        lines += [f"- {figure.kind} at {figure.load_ff:g} fF: {figure.failure}" for figure in comparison.failed]
    else:
        lines.append("None.")

    lines += [
        "",
        "## QN at the first clock edge",
        "",
        "QN is given in mV below vdd at the start of the first clock ramp. In the write methods it "
        "has had one output window to settle since the write pulse.",
        "",
        f"| load_ff | {' | '.join(methods)} |",
        f"| {' | '.join(['---'] * (1 + len(methods)))} |",
    ]
    for position, load_ff in enumerate(row.loads_ff):
        cells = []
        for method in methods:
            level = row.qn_before_v[method].get(position)
            cells.append("failed" if level is None else f"{(vdd - level) * 1e3:.3f}")
        lines.append(f"| {load_ff:g} | {' | '.join(cells)} |")

    status, probe_lines, probe_errors = probe
    lines += [
        "",
        "## Operating point without `.ic` or `uic`",
        "",
        f"`{PROBE_DECK}` solves {row.cell} with CLK and D low at TT. It runs `op` at 25 C and 25.001 C, "
        "then a 2 ps transient whose operating point holds the storage nodes at the delay deck's `.ic` "
        "values, and one with `uic`, which solves no operating point. It does so first with the "
        "default Sparse 1.3 solver and then with KLU, which every product deck selects. The `.ic` line "
        "stays in the deck throughout, so `op` starts from those values without holding them. An "
        "empty value means ngspice found no solution, and a `qn nan` row is the last Newton iterate "
        f"it printed. The deck exited with status {status} and printed:",
        "",
        "```",
        *probe_lines,
        "```",
        "",
    ]
    if probe_errors:
        lines += ["It gave up on these analyses:", "", "```", *probe_errors, "```", ""]
    Path(path).write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adkin.retry_check")
    parser.add_argument("--cell", default="DFFHQNx1")
    parser.add_argument("--condition", default="tt_0p70v_25c")
    parser.add_argument("--slew", type=float, default=20.0, help="clock slew of the row, ps")
    parser.add_argument("--netlists", default="build/netlists")
    parser.add_argument("--work", default="build/work/retry-row")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", default="reports/retry_path.md")
    parser.add_argument("--command", default=None, help="command named in the report")
    args = parser.parse_args(argv)

    start = time.monotonic()
    row = run_row(args.cell, args.condition, args.slew, args.work, args.netlists, args.workers)
    probe = run_probe(work_dir=Path(args.work) / "probe")
    command = args.command or "python -m adkin.retry_check " + " ".join(argv or sys.argv[1:])
    print(write_report(args.report, row, probe, command, time.monotonic() - start,
                       condition_set(args.condition).vdd))
    comparison = row.comparison
    for figure, method in comparison.over:
        print(f"over {comparison.tolerance_ps:g} ps: {figure.kind} at {figure.load_ff:g} fF, {method} "
              f"{figure.differences_ps[method]:+.3f} ps", file=sys.stderr)
    for figure in comparison.failed:
        print(f"failed: {figure.kind} at {figure.load_ff:g} fF: {figure.failure}", file=sys.stderr)
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
