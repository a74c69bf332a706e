import csv
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from . import decks, kit, verify
from .cell import CellError, check_ties, logic_level
from .conditions import STATED_LOAD_FF
from .measure import (CONSTRAINT_NAMES, GATE_NAMES, GATE_REFERENCE_NAMES, HOLD_TYPES, LATCH_NAMES,
                      LATCH_REFERENCE_NAMES, LEAD_NAMES, PLACEMENT_TOLERANCE_PS, REFERENCE_NAMES, SETUP_TYPES,
                      MAX_DOUBLINGS, STEP_FRACTION, Bisection, MeasureError, bracket, check_placement, gate_pass,
                      gate_reference, latch_pass, latch_reference, latch_sample_ps, next_bracket, reference_run,
                      window_pass)
from .sim.pool import DeckJob, available_memory_bytes, choose_workers, run_jobs, usable_cores

CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
POINTS_PER_DECK = 3
LEAD_PS = 20.0                  # quiet time before the first edge of a run


# TABLES OF A CELL
@dataclass(frozen=True, eq=False)
class ConstraintTable:
    """One constraint table: the constrained pin's edge, the levels around it and the output it moves."""
    spec: object
    pin: str
    related_pin: str
    output: str
    timing_type: str
    constraint: str
    data_first: int             # level of the pin before its edge
    data_second: int
    output_start: int
    output_new: int
    data_store: int             # level of the pin that stores output_start, for the write cycle
    when: str = None            # Liberty when of the table, true under ties
    ties: tuple = ()            # (pin, level) of the side pins held for the when

    @property
    def name(self):
        state = "".join(f".{pin}{level}" for pin, level in self.ties)
        return f"{self.spec.name}.{self.pin}.{self.timing_type}.{self.constraint}{state}"

    def levels(self, level):
        """Pin levels with the constrained pin at level and the side pins at their ties."""
        return {**dict(self.ties), self.pin: level}

    def rails(self, vdd):
        return self.output_start * vdd, self.output_new * vdd

    @property
    def data_edge(self):
        return "rise" if self.data_second else "fall"

    @property
    def kind(self):
        return self.spec.kind

    @property
    def lead(self):
        """A latch hold run first moves the pin to the value to be stored, long before closing."""
        return self.kind == "latch" and self.timing_type in HOLD_TYPES

    @property
    def cause(self):
        """Latch: the data edge that brings Q its new value, the lead edge in a hold run."""
        return "t_lead_50" if self.lead else "t_data_50"

    @property
    def enabling_levels(self):
        """Clock gate: the pin's levels (before, after) of the edge that lets the next pulse through."""
        return (self.data_first, self.data_second) if self.spec.next_state(self.levels(self.data_second)) \
            else (self.data_second, self.data_first)

    @property
    def output_edge(self):
        return "rise" if self.output_new else "fall"


def _ties(spec, entry):
    """Side pin levels of a when state; the when must hold under them."""
    ties = entry.get("ties", {})
    when = entry.get("when")
    if bool(ties) != bool(when):
        raise CellError(f"{spec.name} {entry['pin']}: a when needs its ties and ties need their when")
    check_ties(spec, ties, f"{spec.name} {entry['pin']}", driven=(entry["pin"],))
    if when and not logic_level(when, ties):
        raise CellError(f"{spec.name} {entry['pin']}: when {when} is false under ties {ties}")
    return tuple(sorted(ties.items()))


def constraint_tables(spec, timing_types=None):
    tables = []
    for entry in spec.constraints:
        ties = _ties(spec, entry)
        for timing_type in entry["timing_types"]:
            if timing_types is not None and timing_type not in timing_types:
                continue
            if timing_type not in SETUP_TYPES + HOLD_TYPES or not timing_type.endswith({"rise": "_rising", "fall": "_falling"}[spec.storing_edge]):
                raise CellError(f"{spec.name}: no stimulus for {timing_type}")
            for constraint in CONSTRAINT_KINDS:
                first = 0 if constraint == "rise_constraint" else 1
                second = 1 - first
                levels = dict(ties)
                if timing_type in SETUP_TYPES:
                    start = spec.next_state({**levels, entry["pin"]: first})
                    new = spec.next_state({**levels, entry["pin"]: second})
                else:
                    new = spec.next_state({**levels, entry["pin"]: first})
                    start = spec.next_state({**levels, entry["pin"]: second})
                if start == new:
                    raise CellError(f"{spec.name} {entry['pin']} {timing_type} {constraint}"
                                    f"{' when ' + entry['when'] if entry.get('when') else ''}: "
                                    f"the output does not change")
                store = first if spec.next_state({**levels, entry["pin"]: first}) == start else second
                tables.append(ConstraintTable(spec, entry["pin"], entry["related_pin"], entry["output"],
                                              timing_type, constraint, first, second, start, new, store,
                                              entry.get("when"), ties))
    return tables


# RUN PLACEMENT
def far_offset_ps(clock_slew_ps, data_slew_ps):
    """Offset of the reference run's data edge, and the farthest any run of the point may place it."""
    return 600.0 + 2 * (clock_slew_ps + data_slew_ps)


def clock_at_ps(clock_slew_ps, data_slew_ps):
    """Clock 50 % time of every run of a point, late enough for the earliest data edge."""
    return LEAD_PS + max(clock_slew_ps / 0.8 / 2, far_offset_ps(clock_slew_ps, data_slew_ps) + data_slew_ps / 0.8 / 2)


def reference_offset_ps(table, clock_slew_ps, data_slew_ps):
    """Data far on the safe side. A clock gate's reference is always its enabling edge far before
    the clock, because a disabling edge leaves GCLK without an edge to time."""
    far = far_offset_ps(clock_slew_ps, data_slew_ps)
    if table.kind == "clock-gate":
        return -far
    return -far if table.timing_type in SETUP_TYPES else far


def reference_sample_ps(spec, clock_slew_ps, load_ff=STATED_LOAD_FF):
    window = spec.window
    return 2 * (window["base_ps"] + window["per_ramp"] * clock_slew_ps / 0.8 + window["per_ff_ps"] * load_ff)


def after_closing_ps(spec, clock_slew_ps):
    """How long after the closing edge's 50 % crossing a latch must hold the stored value."""
    return spec.after_closing["base_ps"] + spec.after_closing["per_ramp"] * clock_slew_ps / 0.8


def high_phase_ps(spec, clock_slew_ps):
    """Clock gate: CLK 50 % rise to 50 % fall of a constraint run."""
    return spec.high_phase["base_ps"] + spec.high_phase["per_ramp"] * clock_slew_ps / 0.8


@dataclass
class Run:
    table: ConstraintTable
    data_slew_ps: float
    clock_slew_ps: float
    offset_ps: float
    sample_ps: float            # output sample after the clock's 50 % crossing
    purpose: str                # reference, step or settled
    values: dict = None
    error: str = None

    def point(self, index):
        far = far_offset_ps(self.clock_slew_ps, self.data_slew_ps)
        if abs(self.offset_ps) > far:
            raise CellError(f"{self.table.name}: offset {self.offset_ps:.3f} ps lies beyond the "
                            f"{far:g} ps the run leaves before the clock")
        clock_at = clock_at_ps(self.clock_slew_ps, self.data_slew_ps)
        data_end = self.offset_ps + self.data_slew_ps / 0.8 / 2
        point = dict(index=index, clock_slew_ps=_ps(self.clock_slew_ps), data_slew_ps=_ps(self.data_slew_ps),
                     clock_at_ps=_ps(clock_at), data_at_ps=_ps(clock_at + self.offset_ps),
                     offset_ps=_ps(clock_at + self.offset_ps) - _ps(clock_at), sample_ps=_ps(self.sample_ps))
        spec = self.table.spec
        if self.table.kind == "latch":
            # the run ends past the hold-until time, which never comes before the sample
            hold_until = max(after_closing_ps(spec, self.clock_slew_ps), self.sample_ps + 1.0)
            point.update(lead_at_ps=_ps(clock_at - far), hold_until_ps=_ps(hold_until),
                         stop_ps=_ps(clock_at + max(hold_until, data_end) + 2.0))
        elif self.table.kind == "clock-gate":
            high = high_phase_ps(spec, self.clock_slew_ps)
            if not self.sample_ps < high - self.clock_slew_ps / 0.8 / 2:
                raise CellError(f"{self.table.name}: sample {self.sample_ps:.3f} ps after CLK rises is not "
                                f"before CLK starts to fall")
            low_again = high + self.clock_slew_ps / 0.8 / 2 + 5.0
            point.update(high_ps=_ps(high), stop_ps=_ps(clock_at + max(low_again, data_end) + 2.0))
        else:
            point.update(stop_ps=_ps(clock_at + max(self.sample_ps, data_end) + 2.0))
        return point


def _ps(value):
    return float(f"{value:.4f}")


# DECKS
def init_methods(table):
    """Every constraint run starts from a write cycle, and its retry is the same write cycle stepped
    at 1 ps. The operating point (.ic for a flop) is never used here: it leaves the floating nodes of
    the clocked stacks at their leakage level (DFFHQNx1's master keeper node at 0.67 V, DLLx2's and
    ICGx1's keeper stack nodes too, where a clock pulse leaves 0.16 to 0.18 V), which made D-falling
    setup 2 to 3 ps optimistic, so a retry from it would give a wrong value rather than none."""
    return ("write", "write_fine")


@dataclass(frozen=True)
class Bench:
    conditions: object
    models: Path
    netlists: dict              # cell name -> prepared netlist


def deck_names(table, purpose):
    """Names a constraint deck reports for one point of this table and purpose."""
    if table.kind == "latch":
        names = LATCH_REFERENCE_NAMES if purpose == "reference" else LATCH_NAMES
        return names + LEAD_NAMES if table.lead else names
    if table.kind == "clock-gate":
        return GATE_REFERENCE_NAMES if purpose == "reference" else GATE_NAMES
    return REFERENCE_NAMES if purpose == "reference" else CONSTRAINT_NAMES


def _render(table, bench, purpose, points, init, indices):
    spec = table.spec
    netlist = bench.netlists[spec.name]
    vdd = bench.conditions.vdd
    common = dict(
        spice_options=spec.spice_options, cell=spec.name, pin=table.pin, related_pin=table.related_pin,
        output=table.output, timing_type=table.timing_type, constraint=table.constraint,
        conditions=bench.conditions, purpose=purpose, init=init, models=bench.models, netlist=netlist,
        ports=kit.subckt_ports(netlist.read_text(), spec.name),
        ties={pin: vdd if level else 0 for pin, level in table.ties}, load_ff=STATED_LOAD_FF,
        points=[points[index] for index in indices], names=deck_names(table, purpose))
    if table.kind == "latch":
        return decks.render(
            "latch_constraint", **common, clock_open=int(spec.storing_edge == "fall"),
            closing_edge=spec.storing_edge, lead=table.lead,
            data_start=table.data_second, data_first=table.data_first, data_second=table.data_second,
            lead_edge="rise" if table.data_first else "fall", data_edge=table.data_edge,
            output_edge=table.output_edge,
            near_new_fraction=1 - verify.RAIL_FRACTION if table.output_new else verify.RAIL_FRACTION)
    if table.kind == "clock-gate":
        first, second = table.enabling_levels if purpose == "reference" else (table.data_first, table.data_second)
        return decks.render("icg_constraint", **common, data_first=first, data_second=second,
                            data_edge="rise" if second else "fall")
    levels = {**table.levels(table.data_first), table.output: table.output_start}
    return decks.render(
        "constraint", **common, ic=spec.ic_levels(vdd, levels), data_first=table.data_first,
        data_second=table.data_second, data_store=table.data_store,
        output_start="vdd" if table.output_start else "0",
        near_new_fraction=1 - verify.RAIL_FRACTION if table.output_new else verify.RAIL_FRACTION,
        data_edge=table.data_edge, output_edge=table.output_edge)


def simulate(runs, bench, work_dir, label, cache=None, workers=None, retries=1):
    """One round: every run gets its values or its error. Runs of one table and purpose share
    decks of POINTS_PER_DECK transients. Returns the worker count for the next round, because the
    pool otherwise sizes itself by running a first deck alone in every round."""
    groups = {}
    for run in runs:
        groups.setdefault((run.table.name, run.purpose), []).append(run)
    jobs, members = [], {}
    for (table_name, purpose), group in groups.items():
        for start in range(0, len(group), POINTS_PER_DECK):
            chunk = group[start:start + POINTS_PER_DECK]
            points = {index: run.point(index) for index, run in enumerate(chunk)}
            name = f"{table_name}.{purpose}.{label}.d{start // POINTS_PER_DECK}"
            table = chunk[0].table
            jobs.append(DeckJob(
                name=name, render=partial(_render, table, bench, purpose, points),
                points=list(points), names=list(deck_names(table, purpose)),
                includes=[bench.models, bench.netlists[table.spec.name]], osdi=[kit.osdi_file()],
                init_methods=init_methods(table)))
            members[name] = chunk
    results = run_jobs(jobs, Path(work_dir), cache=cache, retries=retries, workers=workers)
    peak = max((result.peak_rss_bytes for result in results.values()), default=0)
    if workers is None and peak > 0:
        workers = choose_workers(usable_cores(), available_memory_bytes(), peak)
    for name, chunk in members.items():
        result = results[name]
        for index, run in enumerate(chunk):
            run.values = result.values.get(index)
            run.error = result.errors.get(index)
            if run.values is None and run.error is None:
                run.error = f"point {index}: no result"
    return workers


# BISECTION OF ONE POINT
@dataclass
class PointBisection:
    table: ConstraintTable
    data_slew_ps: float             # index_1, constrained_pin_transition
    clock_slew_ps: float            # index_2, related_pin_transition
    reference: object = None
    bisection: Bisection = None
    error: str = None
    transients: int = 0
    doublings: int = 0              # bracket ends moved out
    ends_ps: tuple = None           # bracket ends before the steps
    judged: list = None             # (stores, levels) of each end

    @property
    def value_ps(self):
        return self.bisection.value_ps


def _fail(task, run, what):
    where = f"{task.table.name} at {task.data_slew_ps:g}, {task.clock_slew_ps:g} ps"
    task.error = f"{where}: {what}: {run.error}" if run.error else f"{where}: {what}"


def _checked(run):
    """Values of a run whose point ran and whose data edges sit where they were placed."""
    if run.error:
        raise MeasureError(run.error)
    point = run.point(0)
    check_placement(run.values, point)
    if run.table.lead:
        lead_ps = (run.values["t_lead_50"] - run.values["t_clock_50"]) * 1e12
        if abs(lead_ps - (point["lead_at_ps"] - point["clock_at_ps"])) > PLACEMENT_TOLERANCE_PS:
            raise MeasureError(f"lead edge measured {lead_ps:.3f} ps from the clock edge, placed at "
                               f"{point['lead_at_ps'] - point['clock_at_ps']:.3f} ps")
    return run.values


# PASS TESTS BY CELL KIND
def _reference_sample_ps(table, clock_slew_ps):
    """A flop's reference samples late; a latch's at the closing edge; a clock gate's reference is
    read from its 90 % crossing, so its sample is unused."""
    if table.kind == "flip-flop":
        return reference_sample_ps(table.spec, clock_slew_ps)
    return 0.0


def read_reference(table, values, vdd):
    old, new = table.rails(vdd)
    if table.kind == "latch":
        return latch_reference(values, old, new, vdd, cause=table.cause)
    if table.kind == "clock-gate":
        return gate_reference(values, vdd)
    return reference_run(values, old, new, vdd)


def cause_offset_ps(table, offset_ps, clock_slew_ps, data_slew_ps):
    """Offset of the data edge that brings a latch its new value: the lead edge of a hold run."""
    return -far_offset_ps(clock_slew_ps, data_slew_ps) if table.lead else offset_ps


def step_sample_ps(table, reference, offset_ps, clock_slew_ps, data_slew_ps):
    if table.kind == "latch":
        return latch_sample_ps(cause_offset_ps(table, offset_ps, clock_slew_ps, data_slew_ps), reference.window_ps)
    return reference.window_ps


def step_passes(table, values, vdd):
    """The bisection's pass test (measure.py)."""
    new = table.output_new * vdd
    if table.kind == "latch":
        return latch_pass(values, new, vdd)
    if table.kind == "clock-gate":
        return gate_pass(values, bool(table.output_new), vdd)
    return window_pass(values, new, vdd)


def bracket_sample_ps(table, reference, offset_ps, clock_slew_ps, data_slew_ps):
    if table.kind == "flip-flop":
        return verify.settled_sample_ps(offset_ps, data_slew_ps, reference.settle_ps)
    return step_sample_ps(table, reference, offset_ps, clock_slew_ps, data_slew_ps)


def bracket_end_stores(table, values, vdd):
    """Judgement of a bracket end by verify.py's own code: the settled level for a flop, the same
    pass test written again for a latch or a clock gate."""
    old, new = table.rails(vdd)
    if table.kind == "latch":
        return verify.latch_holds(values, new, vdd), f"{values['v_out_sample']:.4g} V, worst {values['v_out_worst']:.4g} V"
    if table.kind == "clock-gate":
        return (verify.gate_holds(values, bool(table.output_new), vdd),
                f"peak {values['v_out_peak']:.4g} V, {values['v_out_sample']:.4g} V at the sample, then "
                f"{values['v_out_low_after']:.4g} V")
    return verify.settled_state(values["v_out_sample"], old, new, vdd) == "stores", f"{values['v_out_sample']:.4g} V"


def _reference_runs(tasks):
    """Data far on the safe side of the clock edge, one run per task."""
    return [Run(task.table, task.data_slew_ps, task.clock_slew_ps,
                reference_offset_ps(task.table, task.clock_slew_ps, task.data_slew_ps),
                _reference_sample_ps(task.table, task.clock_slew_ps), "reference") for task in tasks]


def reference_deck(table, data_slew_ps, clock_slew_ps, bench):
    """Filled deck of one point's reference run, alone in its deck. It names the point's models,
    netlist and placement, so a gate report keys its row on it."""
    run = _reference_runs([PointBisection(table, data_slew_ps, clock_slew_ps)])[0]
    return _render(table, bench, "reference", {0: run.point(0)}, init_methods(table)[0], [0])


def bisect_points(tasks, bench, work_dir, cache=None, workers=None, retries=1, step_fraction=STEP_FRACTION,
                  stream=sys.stderr):
    """Reference, bracket ends, then the steps, each a round of decks over every task still going."""
    vdd = bench.conditions.vdd
    work_dir = Path(work_dir)

    # REFERENCE
    runs = _reference_runs(tasks)
    workers = simulate(runs, bench, work_dir / "reference", "reference", cache, workers, retries)
    for task, run in zip(tasks, runs):
        task.transients += 1
        try:
            task.reference = read_reference(task.table, _checked(run), vdd)
        except (MeasureError, CellError) as error:
            _fail(task, run, f"reference run: {error}")

    # BRACKET ENDS, judged by verify.py; an end judged the wrong way is moved out and judged again
    going = [task for task in tasks if task.error is None]
    for task in going:
        task.ends_ps = bracket(task.table.timing_type, task.reference, task.clock_slew_ps, task.data_slew_ps)
        task.judged = [None, None]
    for doubling in range(MAX_DOUBLINGS + 1):
        runs, owners = [], []
        for task in going:
            for side, offset in enumerate(task.ends_ps):
                if task.judged[side] is None:
                    sample = bracket_sample_ps(task.table, task.reference, offset, task.clock_slew_ps,
                                               task.data_slew_ps)
                    runs.append(Run(task.table, task.data_slew_ps, task.clock_slew_ps, offset, sample, "settled"))
                    owners.append((task, side))
        if not runs:
            break
        label = "bracket" if doubling == 0 else f"bracket_out{doubling}"
        workers = simulate(runs, bench, work_dir / label, label, cache, workers, retries)
        for run, (task, side) in zip(runs, owners):
            task.transients += 1
            try:
                task.judged[side] = bracket_end_stores(task.table, _checked(run), vdd)
            except (MeasureError, verify.VerifyError) as error:
                _fail(task, run, f"bracket end {run.offset_ps:.3f} ps: {error}")
        going = [task for task in going if task.error is None]
        for task in going:
            where = f"{task.table.name} at {task.data_slew_ps:g}, {task.clock_slew_ps:g} ps: bracket"
            try:
                ends = next_bracket(task.ends_ps, tuple(stored for stored, _ in task.judged), doubling,
                                    tuple(f" ({levels})" for _, levels in task.judged))
            except MeasureError as error:
                task.error = f"{where}: {error}"
                continue
            if ends is None:
                continue
            far = far_offset_ps(task.clock_slew_ps, task.data_slew_ps)
            if max(abs(end) for end in ends) > far:
                task.error = f"{where}: an end judged the wrong way moves out past the run's {far:g} ps"
                continue
            for side in (0, 1):
                if ends[side] != task.ends_ps[side]:
                    task.judged[side] = None
                    task.doublings += 1
            task.ends_ps = ends
        going = [task for task in going if task.error is None]
    for task in going:
        try:
            task.bisection = Bisection(task.table.timing_type, *task.ends_ps, step_fraction)
        except MeasureError as error:
            task.error = f"{task.table.name} at {task.data_slew_ps:g}, {task.clock_slew_ps:g} ps: bracket: {error}"

    # STEPS
    step = 0
    going = [task for task in tasks if task.error is None]
    while going:
        runs = []
        for task in going:
            offset = task.bisection.next_offset()
            runs.append(Run(task.table, task.data_slew_ps, task.clock_slew_ps, offset,
                            step_sample_ps(task.table, task.reference, offset, task.clock_slew_ps,
                                           task.data_slew_ps), "step"))
        workers = simulate(runs, bench, work_dir / f"step{step}", f"step{step}", cache, workers, retries)
        for task, run in zip(going, runs):
            task.transients += 1
            try:
                task.bisection.record(step_passes(task.table, _checked(run), vdd))
            except MeasureError as error:
                _fail(task, run, f"step {step}: {error}")
        going = [task for task in going if task.error is None and not task.bisection.done]
        step += 1
        print(f"bisection: step {step} done, {len(going)} points still going", file=stream, flush=True)

    # LAST BRACKET
    for task in tasks:
        if task.error is None:
            try:
                task.bisection.check_width()
            except MeasureError as error:
                task.error = f"{task.table.name} at {task.data_slew_ps:g}, {task.clock_slew_ps:g} ps: {error}"
    return tasks


# VERIFICATION
@dataclass
class VerifyTask:
    table: ConstraintTable
    data_slew_ps: float
    clock_slew_ps: float
    table_ps: float
    verdict: object = None
    error: str = None


def _verify_runs(task, reference, vdd):
    """The run at the table value and the one 2 ps closer, each with its sample from verify.py's own
    reading of the reference run."""
    table = task.table
    offset = verify.table_offset_ps(table.timing_type, task.table_ps)
    closer = verify.closer_offset_ps(table.timing_type, offset)
    if table.kind == "latch":
        window_ps = verify.latch_window_ps(reference.values, table.cause, vdd, table.output_new * vdd)
        samples = [verify.latch_sample_ps(cause_offset_ps(table, placed, task.clock_slew_ps, task.data_slew_ps),
                                          window_ps) for placed in (offset, closer)]
    elif table.kind == "clock-gate":
        window_ps = verify.gate_window_ps(reference.values, vdd)
        samples = [window_ps, window_ps]
    else:
        settle_ps, window_ps = verify.reference_window_ps(reference.values, vdd, table.output_new * vdd)
        samples = [verify.settled_sample_ps(offset, task.data_slew_ps, settle_ps), window_ps]
    return [Run(table, task.data_slew_ps, task.clock_slew_ps, offset, samples[0], "settled"),
            Run(table, task.data_slew_ps, task.clock_slew_ps, closer, samples[1], "step")]


def _verdict(task, reference, at_table, closer, vdd):
    table = task.table
    if table.kind == "latch":
        new = table.output_new * vdd
        problems = verify.judge_pass_test(table.timing_type, task.table_ps, at_table.values, closer.values,
                                          lambda values: verify.latch_holds(values, new, vdd))
        return verify.PassVerdict(task.table_ps, problems, _latch_levels(at_table, new, vdd),
                                  _latch_levels(closer, new, vdd))
    if table.kind == "clock-gate":
        pulses = bool(table.output_new)
        problems = verify.judge_pass_test(table.timing_type, task.table_ps, at_table.values, closer.values,
                                          lambda values: verify.gate_holds(values, pulses, vdd))
        return verify.PassVerdict(task.table_ps, problems, _gate_levels(at_table, vdd),
                                  _gate_levels(closer, vdd))
    return verify.judge(table.timing_type, task.table_ps, reference.values, at_table.values, closer.values, vdd,
                        table.output_start * vdd, table.output_new * vdd)


def _latch_levels(run, new, vdd):
    values = run.values
    return (f"{'holds' if verify.latch_holds(values, new, vdd) else 'loses it'} ({values['v_out_sample']:.3f} V, "
            f"worst {values['v_out_worst']:.3f} V)")


def _gate_levels(run, vdd):
    values = run.values
    return (f"{verify.gate_state(values, vdd)} (peak {values['v_out_peak']:.3f} V, {values['v_out_sample']:.3f} V "
            f"at the {run.sample_ps:.2f} ps window's end)")


def verify_points(tasks, bench, work_dir, cache=None, workers=None, retries=1):
    """Own reference, then the table value and 2 ps closer, per point. A flop must store at the table
    value (settled level) and miss the window 2 ps closer; a latch or clock gate must pass its pass
    test at the table value and fail it 2 ps closer."""
    vdd = bench.conditions.vdd
    work_dir = Path(work_dir)
    references = _reference_runs(tasks)
    workers = simulate(references, bench, work_dir / "reference", "verify_reference", cache, workers, retries)

    runs, going = [], []
    for task, reference in zip(tasks, references):
        try:
            if reference.error:
                raise verify.VerifyError(reference.error)
            runs += _verify_runs(task, reference, vdd)
        except verify.VerifyError as error:
            task.error = f"reference run: {error}"
            continue
        going.append((task, reference))
    try:
        simulate(runs, bench, work_dir / "check", "verify_check", cache, workers, retries)
    except CellError as error:
        for task, _ in going:
            task.error = str(error)
        return tasks
    for n, (task, reference) in enumerate(going):
        at_table, closer = runs[2 * n], runs[2 * n + 1]
        try:
            for run in (at_table, closer):
                if run.error:
                    raise verify.VerifyError(run.error)
            task.verdict = _verdict(task, reference, at_table, closer, vdd)
        except verify.VerifyError as error:
            task.error = str(error)
    return tasks


# TABLES OF A CONDITION SET
def grid_tasks(tables, index_1, index_2):
    """index_1 is the constrained pin's slew and index_2 the related pin's, as the template says."""
    return [PointBisection(table, data_slew, clock_slew)
            for table in tables for data_slew in index_1 for clock_slew in index_2]


def constraint_rows(tasks, index_1, index_2):
    """Rows per table; a table with any failed point is left out and its failures listed."""
    rows, missing = {}, []
    by_table = {}
    for task in tasks:
        by_table.setdefault(task.table, []).append(task)
    for table, points in by_table.items():
        failed = [task.error for task in points if task.error]
        if failed:
            state = f" when {table.when}" if table.when else ""
            missing.append(f"{table.spec.name} {table.pin} {table.timing_type} {table.constraint}{state}: "
                           f"{len(failed)} failed points, first {failed[0]}")
            continue
        values = {(task.data_slew_ps, task.clock_slew_ps): task.value_ps for task in points}
        key = (table.pin, table.related_pin, table.timing_type, table.when)
        rows.setdefault(table.spec.name, {}).setdefault(key, {})[table.constraint] = [
            [values[(data_slew, clock_slew)] for clock_slew in index_2] for data_slew in index_1]
    return rows, missing


def characterise_constraints(specs, bench, index_1, index_2, work_dir, cache=None, workers=None, retries=1,
                             timing_types=None):
    tables = [table for spec in specs for table in constraint_tables(spec, timing_types)]
    tasks = grid_tasks(tables, index_1, index_2)
    if tasks:
        bisect_points(tasks, bench, work_dir, cache, workers, retries)
    rows, missing = constraint_rows(tasks, index_1, index_2)
    return rows, missing, tasks


BISECTION_LOG_FIELDS = ("cell", "pin", "timing_type", "constraint", "when", "data_slew_ps", "clock_slew_ps",
                        "value_ps", "bracket_delay_ps", "first_span_ps", "span_ps", "last_bracket_ps",
                        "doublings", "transients", "error")


def write_bisection_log(tasks, path):
    """One row per bisected point: its value, the reference delay the bracket came from, the span
    before and after moving ends out, the last bracket, and the transients it took."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(BISECTION_LOG_FIELDS)
        for task in tasks:
            table, reference, bisection = task.table, task.reference, task.bisection
            delay_ps = first = None
            if reference is not None:
                delay_ps = reference.bracket_delay_ps
                safe_ps, unsafe_ps = bracket(table.timing_type, reference, task.clock_slew_ps, task.data_slew_ps)
                first = abs(safe_ps - unsafe_ps)
            done = bisection is not None and bisection.done and task.error is None
            writer.writerow([
                table.spec.name, table.pin, table.timing_type, table.constraint, table.when or "",
                f"{task.data_slew_ps:g}", f"{task.clock_slew_ps:g}",
                f"{bisection.value_ps:.4f}" if done else "",
                f"{delay_ps:.4f}" if delay_ps is not None else "", f"{first:.4f}" if first is not None else "",
                f"{bisection.span_ps:.4f}" if bisection is not None else "",
                f"{bisection.width_ps:.4f}" if done else "",
                task.doublings, task.transients, task.error or ""])
    return path
