import itertools
import shutil
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from . import decks, kit
from .cell import (CLOCK_EDGES, DELAY_TABLES, EDGE_TABLES, CellSpec, CellError, arc_edges, arc_states,
                   load_cell)
from .conditions import DEFAULT_SLEW_PS, STATED_LOAD_FF, ConditionSet
from .constraint import Bench, characterise_constraints, write_bisection_log
from .measure import (COMB_DELAY_NAMES, DELAY_SLEW_NAMES, PIN_CAP_NAMES, MeasureError, clock_to_q, greatest,
                      input_to_output, pin_capacitance)
from .sim.cache import Cache
from .sim.pool import DeckJob, run_jobs
from .window import PROBE_NAMES, PROBE_WINDOW_PS, SETTLED_BAND_PCT, cell_window, probe_point, settling_ps


# DELAY DECKS
def _delay_slew_names(arc):
    edge = CLOCK_EDGES[arc["timing_type"]]
    return tuple(name.replace("t_clk_rise_", f"t_clk_{edge}_") for name in DELAY_SLEW_NAMES)


# An arc's deck key picks the template, the names it reports and the measurement that reads them.
DELAY_DECKS = {
    "delay_slew": (_delay_slew_names,
                   lambda arc: partial(clock_to_q, clock_edge=CLOCK_EDGES[arc["timing_type"]])),
    "comb_delay": (lambda arc: COMB_DELAY_NAMES,
                   lambda arc: partial(input_to_output, timing_sense=arc["timing_sense"], edges=arc_edges(arc))),
}


# Delay, slew and probe decks start from the operating point, then from a write cycle, then from a
# write cycle at abstol 1e-10. The last rung is for the ICGx1 probe at tt_0p63v_m40c with ENA
# moved, which stops with "timestep too small" at an internal node of the gate stage about 3 ns
# after the last edge from both starts, and runs clean at 1e-10 (the abstol of NOR2x1 and SDFHx2).
DELAY_INIT_METHODS = ("ic", "write", "write_abstol")


def arc_names(arc):
    names, _ = DELAY_DECKS[arc["deck"]]
    return names(arc)


def arc_measure(arc):
    """The arc's output edges of one point, read as the arc's deck reports them."""
    _, measure = DELAY_DECKS[arc["deck"]]
    return measure(arc)


# DECK JOBS
@dataclass(frozen=True)
class Setup:
    conditions: ConditionSet
    netlist: Path
    models: Path
    ports: list


def _render_delay(spec, arc, setup, grid_points, ties, init, points, window=None, probe=None):
    chosen = [grid_points[index] for index in points]
    vdd = setup.conditions.vdd

    def volts(levels):
        return {pin: vdd if level else 0 for pin, level in levels.items()}

    return decks.render(
        arc["deck"], spice_options=spec.spice_options, cell=spec.name, related_pin=arc["related_pin"], pin=arc["pin"],
        data_pin=arc.get("data_pin"), timing_sense=arc["timing_sense"], conditions=setup.conditions,
        clock_edge=CLOCK_EDGES.get(arc.get("timing_type")), data_start=arc["initial"].get(arc.get("data_pin")),
        data_slew_ps=DEFAULT_SLEW_PS, window=window or spec.window, probe=probe, models=setup.models,
        netlist=setup.netlist, ties=volts(ties), moves=volts(arc.get("moves", {})), ports=setup.ports, init=init,
        ic=spec.ic_levels(vdd, arc["initial"]) if arc["initial"] else {}, points=chosen,
        names=list(arc_names(arc)) + (list(PROBE_NAMES) if probe else []))


def state_label(arc, ties):
    """Side-pin levels of one run as a job name part, e.g. ENA1_SE0 or ENA1_SE0.moves_ENA0."""
    label = "_".join(f"{pin}{level}" for pin, level in ties.items()) or "untied"
    moves = arc.get("moves", {})
    if moves:
        label += ".moves_" + "_".join(f"{pin}{level}" for pin, level in moves.items())
    return label


def delay_jobs(spec, arc, setup, index_1, index_2, ties=None, window=None):
    """One deck per index_1 row, so the rows of a table spread over the workers. An arc with states
    runs in one of them (ties) at a time. window holds the window terms of the condition set (by
    default the cell's own law)."""
    if ties is None:
        if "states" in arc:
            raise CellError(f"{spec.name} arc {arc['related_pin']}->{arc['pin']} has states, so its jobs "
                            f"need one of them")
        ties = arc["ties"]
    grid_points = {}
    for i, slew_ps in enumerate(index_1):
        for j, load_ff in enumerate(index_2):
            point = setup.conditions.at(clock_slew_ps=slew_ps, load_ff=load_ff)
            index = i * len(index_2) + j
            grid_points[index] = dict(index=index, clock_slew_ps=point.clock_slew_ps, load_ff=point.load_ff)
    name = f"{spec.name}.{setup.conditions.name}.{arc['deck']}.{arc['related_pin']}_{arc['pin']}"
    if "states" in arc or arc.get("moves"):
        name += "." + state_label(arc, ties)
    jobs = []
    for i in range(len(index_1)):
        points = [i * len(index_2) + j for j in range(len(index_2))]
        jobs.append(DeckJob(
            name=f"{name}.s{i}", render=partial(_render_delay, spec, arc, setup, grid_points, ties, window=window),
            points=points, names=list(arc_names(arc)),
            includes=[setup.models, setup.netlist], osdi=[kit.osdi_file()], init_methods=DELAY_INIT_METHODS))
    return jobs, grid_points


def arc_jobs(spec, arc, setup, index_1, index_2, window=None):
    """The jobs of each side state of the arc, in the order of arc_states."""
    return [delay_jobs(spec, arc, setup, index_1, index_2, ties, window)[0] for ties in arc_states(arc)]


# WINDOW PROBES
def probe_job(spec, arc, setup, index_1, index_2):
    """One transient of the arc's first side state at the largest slew and load, with a long window
    and the settling measurements."""
    slew_ps, load_ff = probe_point(index_1, index_2)
    checked = setup.conditions.at(clock_slew_ps=slew_ps, load_ff=load_ff)
    point = dict(index=0, clock_slew_ps=float(checked.clock_slew_ps), load_ff=float(checked.load_ff))
    ties = arc_states(arc)[0]
    window = {"base_ps": PROBE_WINDOW_PS, "per_ramp": 0, "per_ff_ps": 0}
    name = f"{spec.name}.{setup.conditions.name}.window_probe.{arc['related_pin']}_{arc['pin']}"
    if "states" in arc or arc.get("moves"):
        name += "." + state_label(arc, ties)
    return DeckJob(name=name, render=partial(_render_delay, spec, arc, setup, {0: point}, ties, window=window,
                                             probe={"band_pct": SETTLED_BAND_PCT}),
                   points=[0], names=list(arc_names(arc)) + list(PROBE_NAMES),
                   includes=[setup.models, setup.netlist], osdi=[kit.osdi_file()], init_methods=DELAY_INIT_METHODS)


def arc_label(spec, arc):
    label = f"{spec.name} {arc['related_pin']}->{arc['pin']}"
    return label + (f" when {arc['when']}" if "when" in arc else "")


def probe_window(spec, jobs, results, index_1, index_2, vdd):
    """The cell's delay window at the condition set from its arcs' probe results."""
    settled = {}
    for arc, job in zip(spec.arcs, jobs, strict=True):
        result = results[job.name]
        if result.errors:
            raise MeasureError(f"window probe {job.name}: {min(result.errors.items())[1]}")
        if 0 not in result.values:
            raise MeasureError(f"window probe {job.name}: no values")
        values = result.values[0]
        arc_measure(arc)(values, vdd)
        settled[arc_label(spec, arc)] = settling_ps(arc, values)
    return cell_window(spec, settled, index_1, index_2)


def side_states(spec):
    """Each input in turn is measured while the others take every combination of levels."""
    states = []
    for pin in spec.inputs:
        others = [other for other in spec.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            modes = dict(zip(others, levels))
            modes[pin] = 2
            states.append(dict(index=len(states), pin=pin, modes=modes))
    return states


def _render_pin_cap(spec, setup, states, init, points):
    return decks.render(
        "pin_cap", spice_options=spec.spice_options, cell=spec.name, conditions=setup.conditions, slew_ps=DEFAULT_SLEW_PS,
        models=setup.models, netlist=setup.netlist, inputs=spec.inputs, outputs=spec.outputs,
        clock_pin=spec.clock_pin, clock_active_edge=spec.active_edge if spec.clock_pin else None,
        load_ff=STATED_LOAD_FF, ties={}, ports=setup.ports, init=init,
        ic=spec.ic_levels(setup.conditions.vdd, spec.arcs[0]["initial"]) if spec.arcs else {},
        points=[states[index] for index in points], names=PIN_CAP_NAMES)


def pin_cap_job(spec, setup):
    states = side_states(spec)
    job = DeckJob(name=f"{spec.name}.{setup.conditions.name}.pin_cap",
                  render=partial(_render_pin_cap, spec, setup, states),
                  points=[state["index"] for state in states], names=list(PIN_CAP_NAMES),
                  includes=[setup.models, setup.netlist], osdi=[kit.osdi_file()])
    return job, states


# RESULTS TO TABLES
@dataclass
class CellResult:
    spec: CellSpec
    area_um2: float
    tables: dict = field(default_factory=dict)      # (pin, related_pin, when) -> {table kind: rows}
    capacitance: dict = field(default_factory=dict)  # pin -> (capacitance, rise, fall) in fF
    constraints: dict = field(default_factory=dict)  # (pin, related_pin, timing_type) -> {kind: rows}
    missing: list = field(default_factory=list)     # tables left out, with the reason
    delay_index: tuple = None                        # (slews in ps, loads in fF) of the delay tables
    window: object = None                            # CellWindow of the delay decks


def delay_tables(values_by_point, errors, index_1, index_2, vdd, measure=clock_to_q, edges=tuple(EDGE_TABLES)):
    """The tables of the given output edges of one arc; a table with any failed point is not written.
    measure reads those edges of one point, as arc_measure gives it for the arc's deck."""
    kinds = [kind for kind in DELAY_TABLES if any(kind in EDGE_TABLES[edge] for edge in edges)]
    rows = {kind: [[None] * len(index_2) for _ in index_1] for kind in kinds}
    problems = dict(errors)
    for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
        index = i * len(index_2) + j
        if index in problems:
            continue
        try:
            values = values_by_point[index]
            for name, wanted in (("point_slew_ps", index_1[i]), ("point_load_ff", index_2[j])):
                if abs(values[name] - wanted) > 1e-6 * wanted:
                    raise MeasureError(f"deck ran {name} {values[name]:g}, the grid asks {wanted:g}")
            measured = measure(values, vdd)
        except (MeasureError, KeyError) as error:
            problems[index] = f"point {index}: {error}"
            continue
        for edge in edges:
            delay_kind, transition_kind = EDGE_TABLES[edge]
            result = getattr(measured, delay_kind)
            rows[delay_kind][i][j] = result.delay_ps
            rows[transition_kind][i][j] = result.transition_ps
    return rows, problems


def greatest_tables(rows_by_state, what):
    """Point by point and kind by kind the greatest over the side states of an arc."""
    if not rows_by_state:
        raise MeasureError(f"{what}: no states measured")
    kinds = {tuple(rows) for rows in rows_by_state.values()}
    if len(kinds) != 1:
        raise MeasureError(f"{what}: the states hold different table kinds {sorted(kinds)}")
    tables = {}
    for kind in kinds.pop():
        shape = [len(row) for row in next(iter(rows_by_state.values()))[kind]]
        tables[kind] = [[greatest({state: rows[kind][i][j] for state, rows in rows_by_state.items()},
                                  f"{what} {kind}[{i}][{j}]")[0] for j in range(width)]
                        for i, width in enumerate(shape)]
    return tables


def arc_tables(spec, arc, results_by_state, index_1, index_2, vdd):
    """The arc's tables from the job results of each of its states, the greatest over the states,
    or None and the lines naming the tables left out."""
    rows_by_state, missing = {}, []
    label = arc_label(spec, arc)
    for number, (ties, results) in enumerate(zip(arc_states(arc), results_by_state, strict=True)):
        values, errors = {}, {}
        for result in results:
            values.update(result.values)
            errors.update(result.errors)
        rows, problems = delay_tables(values, errors, index_1, index_2, vdd, arc_measure(arc), arc_edges(arc))
        if problems:
            state = f" in state {state_label(arc, ties)}" if "states" in arc else ""
            for kind in rows:
                missing.append(f"{label} {kind}: {len(problems)} failed points{state}, "
                               f"first {min(problems.items())[1]}")
        else:
            rows_by_state[number] = rows
    if missing:
        return None, missing
    return greatest_tables(rows_by_state, label), []


def pin_capacitances(values_by_point, errors, states, vdd):
    """Rise and fall capacitance of each pin: the greatest over the side states."""
    rise, fall, problems = {}, {}, {}
    for state in states:
        index, pin = state["index"], state["pin"]
        if index in errors:
            problems[pin] = errors[index]
            continue
        try:
            rise_ff, fall_ff = pin_capacitance(values_by_point[index], vdd)
        except MeasureError as error:
            problems[pin] = f"point {index}: {error}"
            continue
        rise.setdefault(pin, {})[index] = rise_ff
        fall.setdefault(pin, {})[index] = fall_ff
    capacitance = {}
    for pin in {state["pin"] for state in states} - set(problems):
        rise_ff, _ = greatest(rise[pin], f"{pin} rise_capacitance")
        fall_ff, _ = greatest(fall[pin], f"{pin} fall_capacitance")
        capacitance[pin] = (max(rise_ff, fall_ff), rise_ff, fall_ff)
    return capacitance, problems


# CONDITION SET
def characterise(cells, conditions, delay_index, work_dir, netlist_dir, cache_dir=None,
                 workers=None, retries=None, constraint_index=None, timing_types=None, delay=True,
                 bisection_log=None):
    """Delay, slew and pin capacitance (unless delay is False) on each cell's own delay_index
    (full cell name to slews in ps and loads in fF), then the constraint tables on constraint_index
    by bisection."""
    delay_index = delay_index or {}
    work_dir = Path(work_dir)
    if work_dir.exists():
        shutil.rmtree(work_dir)
    models = kit.model_file(conditions)
    cache = Cache(cache_dir) if cache_dir else None

    setups = []
    for cell in cells:
        spec = load_cell(cell)
        netlist = kit.prepare_netlist(spec.name, netlist_dir).resolve()
        setups.append((spec, Setup(conditions, netlist, models, kit.subckt_ports(netlist.read_text(), spec.name))))
        if delay and spec.name not in delay_index:
            raise CellError(f"{spec.name} has no delay index")

    # WINDOW PROBES
    windows, probe_missing = {}, {}
    if delay:
        probes = {spec.name: [probe_job(spec, arc, setup, *delay_index[spec.name]) for arc in spec.arcs]
                  for spec, setup in setups}
        probe_results = run_jobs([job for jobs in probes.values() for job in jobs], work_dir / "probe",
                                 cache=cache, retries=retries, workers=workers)
        for spec, _ in setups:
            try:
                windows[spec.name] = probe_window(spec, probes[spec.name], probe_results,
                                                  *delay_index[spec.name], conditions.vdd)
            except MeasureError as error:
                probe_missing[spec.name] = f"{spec.name} delay and slew tables: {error}"

    plans = []
    for spec, setup in setups:
        index_1, index_2 = delay_index.get(spec.name, (None, None))
        window = windows.get(spec.name)
        jobs_by_arc = [(arc, arc_jobs(spec, arc, setup, index_1, index_2, window.window))
                       for arc in (spec.arcs if window else [])]
        cap_job, states = pin_cap_job(spec, setup) if delay else (None, None)
        plans.append((spec, setup, jobs_by_arc, cap_job, states))

    all_jobs = []
    for _, _, jobs_by_arc, cap_job, _ in plans:
        for _, state_jobs in jobs_by_arc:
            for jobs in state_jobs:
                all_jobs += jobs
        if cap_job:
            all_jobs.append(cap_job)
    results = run_jobs(all_jobs, work_dir / "delay", cache=cache, retries=retries, workers=workers) \
        if all_jobs else {}

    constraint_rows, constraint_missing = {}, []
    if constraint_index is not None:
        bench = Bench(conditions, models, {spec.name: setup.netlist for spec, setup, *_ in plans})
        constraint_rows, constraint_missing, tasks = characterise_constraints(
            [plan[0] for plan in plans], bench, *constraint_index, work_dir / "constraints", cache,
            workers, retries, timing_types)
        if bisection_log:
            write_bisection_log(tasks, bisection_log)

    cell_results = []
    for spec, _, jobs_by_arc, cap_job, states in plans:
        index_1, index_2 = delay_index.get(spec.name, (None, None))
        outcome = CellResult(spec, kit.cell_area_um2(spec.name), delay_index=delay_index.get(spec.name),
                             window=windows.get(spec.name))
        if spec.name in probe_missing:
            outcome.missing.append(probe_missing[spec.name])
        for arc, state_jobs in jobs_by_arc:
            tables, missing = arc_tables(spec, arc, [[results[job.name] for job in jobs] for jobs in state_jobs],
                                         index_1, index_2, conditions.vdd)
            if tables:
                outcome.tables[(arc["pin"], arc["related_pin"], arc.get("when"))] = tables
            outcome.missing += missing
        if cap_job:
            cap = results[cap_job.name]
            outcome.capacitance, problems = pin_capacitances(cap.values, dict(cap.errors), states, conditions.vdd)
            for pin, reason in problems.items():
                outcome.missing.append(f"{spec.name} pin {pin} capacitance: {reason}")
        outcome.constraints = constraint_rows.get(spec.name, {})
        outcome.missing += [line for line in constraint_missing if line.startswith(spec.name + " ")]
        cell_results.append(outcome)
    return cell_results


def report_missing(cell_results, stream=sys.stderr):
    missing = [line for result in cell_results for line in result.missing]
    for line in missing:
        print(f"not written: {line}", file=stream)
    return missing
