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
from .char import Setup, arc_measure, delay_jobs, delay_tables
from .conditions import condition_set
from .library import shipped_delay_index
from .sim.ngspice import ngspice_version
from .sim.pool import run_jobs

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
METHODS = ("ic", "write")
TOLERANCE_PS = 0.1
ROOT = Path(__file__).resolve().parent.parent
PROBE_DECK = Path("tests/cases/retry/dffhqnx1_op_solver.sp")    # from ROOT, as its .include is


class RetryCheckError(RuntimeError):
    pass


# COMPARISON
@dataclass(frozen=True)
class Figure:
    load_ff: float
    kind: str
    ic_ps: float | None
    write_ps: float | None
    failure: str | None = None

    @property
    def failed(self):
        return self.failure is not None or not all(
            value is not None and math.isfinite(value) for value in (self.ic_ps, self.write_ps))

    @property
    def difference_ps(self):
        return None if self.failed else self.write_ps - self.ic_ps


@dataclass(frozen=True)
class Comparison:
    figures: tuple
    tolerance_ps: float

    @property
    def failed(self):
        return [figure for figure in self.figures if figure.failed]

    @property
    def over(self):
        return [figure for figure in self.figures
                if not figure.failed and abs(figure.difference_ps) > self.tolerance_ps]

    @property
    def worst(self):
        compared = [figure for figure in self.figures if not figure.failed]
        return max(compared, key=lambda figure: abs(figure.difference_ps)) if compared else None

    @property
    def passed(self):
        return bool(self.figures) and not self.failed and not self.over


def compare(loads_ff, rows, problems, tolerance_ps=TOLERANCE_PS):
    """rows[method][kind] holds one value per load (ps, None where the point failed) and
    problems[method] maps a load position to its failure."""
    if not tolerance_ps > 0:
        raise ValueError(f"tolerance {tolerance_ps} ps must be above zero")
    figures = []
    for kind in FIGURES:
        for position, load_ff in enumerate(loads_ff):
            values, reasons = {}, []
            for method in METHODS:
                row = rows.get(method, {}).get(kind, [])
                values[method] = row[position] if position < len(row) else None
                reason = problems.get(method, {}).get(position)
                if reason:
                    reasons.append(f"{method}: {reason}")
                elif values[method] is None or not math.isfinite(values[method]):
                    reasons.append(f"{method}: no value")
            figures.append(Figure(load_ff, kind, values["ic"], values["write"],
                                  "; ".join(reasons) if reasons else None))
    return Comparison(tuple(figures), tolerance_ps)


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


def run_row(cell, condition, slew_ps, work_dir, netlist_dir, workers=2, tolerance_ps=TOLERANCE_PS):
    """One index_1 row of the cell's first arc, once with .ic and once with the write cycle."""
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
    commit = _git("rev-parse", "--short", "HEAD")
    if _git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    lines = [
        "# Retry path of the delay decks",
        "",
        f"Generated by `{command}` on {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC on "
        f"{platform.node()}, commit {commit}, {ngspice_version()}. Do not edit by hand.",
        "",
        "Every delay and slew point is first run with `.ic` on the cell's storage nodes, and a point "
        "that fails is run once more with the other method of `adkin/decks/delay_slew.sp.j2`. In "
        "that method the transient starts from power-up with `uic`, one CLK pulse with D low stores "
        "QN high, and the measured sequence starts one output window after the pulse. No "
        "characterisation run so far has needed the retry, so we ran one whole index_1 row with "
        "each method and compare the four figures point by point.",
        "",
        "## Run",
        "",
        f"The row is {row.cell} CLK to QN at {row.condition} with a {row.slew_ps:g} ps clock slew, "
        f"over the loads {', '.join(f'{load:g}' for load in row.loads_ff)} fF. Both decks are made "
        "by `adkin.char.delay_jobs` and run through `adkin.sim.pool.run_jobs` with no cache and no "
        "retry, each in its own run folder with one ngspice thread. No other row, arc, cell or "
        "condition set was run.",
        "",
        "| method | deck branch | run folder | transients | ngspice wall |",
        "| --- | --- | --- | --- | --- |",
    ]
    branches = {"ic": "`.ic`, operating point first", "write": "write cycle, `tran ... uic`"}
    for method in METHODS:
        lines.append(f"| {method} | {branches[method]} | `{row.run_root / row.job_names[method]}` | "
                     f"{len(row.loads_ff)} | {row.wall_seconds[method]:.1f} s |")
    lines += [
        "",
        f"The whole command, with the probe below, took {run_seconds:.0f} s.",
        "",
        "## Comparison",
        "",
        "Figures are in ps, and the difference is write less ic. The deck echoes times with six "
        "significant digits, so a time near 2 ns carries 0.01 ps, and a difference of a few "
        "0.001 ps is rounding.",
        "",
        "| load_ff | figure | ic | write | difference |",
        "| --- | --- | --- | --- | --- |",
    ]
    for figure in comparison.figures:
        lines.append(f"| {figure.load_ff:g} | {figure.kind} | {_ps(figure.ic_ps)} | {_ps(figure.write_ps)} | "
                     f"{_signed(figure.difference_ps)} |")
    lines += ["", f"## Differences over {comparison.tolerance_ps:g} ps", ""]
    if comparison.over:
        lines += [f"- {figure.kind} at {figure.load_ff:g} fF: {_signed(figure.difference_ps)} ps"
                  for figure in comparison.over]
    else:
        lines.append("None.")
    worst = comparison.worst
    if worst is not None:
        lines += ["", f"The largest difference is {_signed(worst.difference_ps)} ps, {worst.kind} at "
                      f"{worst.load_ff:g} fF."]
        by_edge = {}
        for figure in comparison.figures:
            if not figure.failed:
                edge = "rise" if "rise" in figure.kind else "fall"
                by_edge[edge] = max(by_edge.get(edge, 0.0), abs(figure.difference_ps))
        if len(by_edge) == 2:
            lines += ["", f"QN falls on the first clock edge after the initial state and rises on the "
                          f"second, after one whole cycle that both methods run alike. The falling "
                          f"figures differ by up to {by_edge['fall']:.3f} ps and the rising ones by up "
                          f"to {by_edge['rise']:.3f} ps."]
    lines += ["", "## Failed points", ""]
    if comparison.failed:
        lines += [f"- {figure.kind} at {figure.load_ff:g} fF: {figure.failure}" for figure in comparison.failed]
    else:
        lines.append("None.")

    lines += [
        "",
        "## QN at the first clock edge",
        "",
        "QN is given in mV below vdd at the start of the first clock ramp. In the write method it "
        "has had one output window to settle since the write pulse.",
        "",
        "| load_ff | ic | write |",
        "| --- | --- | --- |",
    ]
    for position, load_ff in enumerate(row.loads_ff):
        cells = []
        for method in METHODS:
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
    for figure in comparison.over:
        print(f"over {comparison.tolerance_ps:g} ps: {figure.kind} at {figure.load_ff:g} fF, "
              f"{figure.difference_ps:+.3f} ps", file=sys.stderr)
    for figure in comparison.failed:
        print(f"failed: {figure.kind} at {figure.load_ff:g} fF: {figure.failure}", file=sys.stderr)
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
