import itertools
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from . import decks, kit
from .conditions import DEFAULT_SLEW_PS, STATED_LOAD_FF, ConditionSet
from .measure import (COMB_DELAY_NAMES, DELAY_SLEW_NAMES, PIN_CAP_NAMES, MeasureError, clock_to_q, greatest,
                      input_to_output, pin_capacitance)
from .sim.cache import Cache
from .sim.pool import DeckJob, run_jobs

CELL_DIR = Path(__file__).parent / "cells"
SPICE_OPTION = re.compile(r"[a-z]+(=[0-9.]+(e[+-]?[0-9]+)?)?")

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# DELAY DECKS
# An arc's deck key picks the template, the names it reports and the measurement that reads them.
DELAY_DECKS = {
    "delay_slew": (DELAY_SLEW_NAMES, lambda arc: clock_to_q),
    "comb_delay": (COMB_DELAY_NAMES, lambda arc: partial(input_to_output, timing_sense=arc["timing_sense"])),
}


def arc_measure(arc):
    """Both output edges of one point, read as the arc's deck reports them."""
    _, measure = DELAY_DECKS[arc["deck"]]
    return measure(arc)


class CharError(RuntimeError):
    pass


# CELL DESCRIPTIONS
@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    pins: dict
    arcs: list
    ff: dict = field(default_factory=dict)
    storage: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)
    window: dict = field(default_factory=dict)
    spice_options: tuple = ()   # extra .option settings the cell's decks need
    library: str = "SEQ"                            # shipped library family that holds the cell

    @property
    def inputs(self):
        return [pin for pin, spec in self.pins.items() if spec["direction"] == "input"]

    @property
    def outputs(self):
        return [pin for pin, spec in self.pins.items() if spec["direction"] == "output"]

    @property
    def clock_pin(self):
        clocks = [pin for pin, spec in self.pins.items() if spec.get("clock")]
        return clocks[0] if clocks else None

    def ic_levels(self, vdd, levels):
        """Storage node voltages for the given pin levels. ngspice leaves a {vdd} expression
        on an .ic line unevaluated, so the level is written as a number."""
        return {node: vdd if logic_level(expression, levels) else 0 for node, expression in self.storage.items()}

    def next_state(self, levels):
        return logic_level(self.ff["next_state"], levels)


# PIN LOGIC
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|(\S))")


def logic_level(expression, levels):
    """Value of a Liberty function string (! ' & * | + ^, juxtaposition and parentheses)."""
    tokens = []
    for operand_text, operator in _TOKEN.findall(expression):
        if operand_text in ("0", "1"):
            tokens.append(int(operand_text))
        elif operand_text:
            if operand_text not in levels:
                raise CharError(f"'{expression}': no level given for {operand_text}")
            tokens.append(int(bool(levels[operand_text])))
        else:
            tokens.append(operator)
    tokens.append(None)
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = either()
            if take() != ")":
                raise CharError(f"'{expression}': unbalanced parentheses")
        elif isinstance(token, int):
            value = token
        else:
            raise CharError(f"'{expression}': unexpected {token or 'end'}")
        while tokens[position] == "'":
            take()
            value = 1 - value
        return value

    # Liberty binds inversion first, then XOR, then AND, then OR
    def exclusive():
        value = primary()
        while tokens[position] == "^":
            take()
            value ^= primary()
        return value

    def both():
        value = exclusive()
        while tokens[position] in ("&", "*", "!", "(") or isinstance(tokens[position], int):
            if tokens[position] in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while tokens[position] in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if tokens[position] is not None:
        raise CharError(f"'{expression}': unexpected {tokens[position]}")
    return result


def load_cell(cell, cell_dir=CELL_DIR):
    short = kit.full_name(cell).removesuffix(kit.CELL_SUFFIX)
    path = Path(cell_dir) / f"{short}.toml"
    if not path.is_file():
        raise CharError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    try:
        spec = CellSpec(name=data["name"], kind=data["kind"], pins=data["pins"], arcs=data["arcs"],
                        ff=data.get("ff", {}), storage=data.get("storage", {}),
                        constraints=data.get("constraints", []), window=data.get("window", {}),
                        spice_options=tuple(data.get("spice", {}).get("options", [])),
                        library=data.get("library", "SEQ"))
    except KeyError as missing:
        raise CharError(f"{path}: missing {missing}") from None
    if spec.name != kit.full_name(cell):
        raise CharError(f"{path} describes {spec.name}, not {kit.full_name(cell)}")
    for option in spec.spice_options:
        if not SPICE_OPTION.fullmatch(str(option)):
            raise CharError(f"{path}: spice option {option!r} is not name or name=number")
    if spec.library not in kit.SHIPPED_FAMILIES:
        raise CharError(f"{path}: library {spec.library!r} is no shipped family "
                        f"(known: {', '.join(kit.SHIPPED_FAMILIES)})")

    # a combinational cell keeps no state
    if spec.kind == "combinational":
        for part in ("ff", "storage", "constraints"):
            if part in data:
                raise CharError(f"{path}: a combinational cell has no {part}")
        for arc in spec.arcs:
            if "initial" in arc:
                raise CharError(f"{path}: arc {arc.get('related_pin')}->{arc.get('pin')} of a combinational "
                                f"cell has no initial state")
            arc["initial"] = {}

    for arc in spec.arcs:
        arc.setdefault("ties", {})
        if arc.get("deck") not in DELAY_DECKS:
            raise CharError(f"{path}: arc {arc.get('related_pin')}->{arc.get('pin')} has deck "
                            f"{arc.get('deck')!r}, known: {', '.join(DELAY_DECKS)}")
        check_ties(spec, arc["ties"], f"{path}: arc {arc['related_pin']}->{arc['pin']}",
                   driven=(arc["related_pin"], arc.get("data_pin")))
    return spec


def check_ties(spec, ties, owner, driven=()):
    """Side pins held at a level: inputs other than the driven pins, each at 0 or 1."""
    unknown = set(ties) - set(spec.inputs) | set(ties) & set(driven)
    if unknown:
        raise CharError(f"{owner} ties {', '.join(sorted(unknown))}, which are not side inputs")
    for pin, level in ties.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise CharError(f"{owner} ties {pin} to {level!r}, not 0 or 1")


def shipped_family(cell, cell_dir=CELL_DIR):
    """The shipped library family of a cell: its description's, or SEQ for a cell without one."""
    short = kit.full_name(cell).removesuffix(kit.CELL_SUFFIX)
    if not (Path(cell_dir) / f"{short}.toml").is_file():
        return "SEQ"
    return load_cell(cell, cell_dir).library


# DECK JOBS
@dataclass(frozen=True)
class Setup:
    conditions: ConditionSet
    netlist: Path
    models: Path
    ports: list


def _render_delay(spec, arc, setup, grid_points, init, points):
    chosen = [grid_points[index] for index in points]
    vdd = setup.conditions.vdd
    names, _ = DELAY_DECKS[arc["deck"]]
    return decks.render(
        arc["deck"], spice_options=spec.spice_options, cell=spec.name, related_pin=arc["related_pin"], pin=arc["pin"],
        data_pin=arc.get("data_pin"), timing_sense=arc["timing_sense"], conditions=setup.conditions,
        data_slew_ps=DEFAULT_SLEW_PS, window=spec.window, models=setup.models, netlist=setup.netlist,
        ties={pin: vdd if level else 0 for pin, level in arc["ties"].items()}, ports=setup.ports,
        init=init, ic=spec.ic_levels(vdd, arc["initial"]), points=chosen, names=names)


def delay_jobs(spec, arc, setup, index_1, index_2):
    """One deck per index_1 row, so the rows of a table spread over the workers."""
    grid_points = {}
    for i, slew_ps in enumerate(index_1):
        for j, load_ff in enumerate(index_2):
            point = setup.conditions.at(clock_slew_ps=slew_ps, load_ff=load_ff)
            index = i * len(index_2) + j
            grid_points[index] = dict(index=index, clock_slew_ps=point.clock_slew_ps, load_ff=point.load_ff)
    names, _ = DELAY_DECKS[arc["deck"]]
    jobs = []
    for i in range(len(index_1)):
        points = [i * len(index_2) + j for j in range(len(index_2))]
        jobs.append(DeckJob(
            name=f"{spec.name}.{setup.conditions.name}.{arc['deck']}.{arc['related_pin']}_{arc['pin']}.s{i}",
            render=partial(_render_delay, spec, arc, setup, grid_points),
            points=points, names=list(names),
            includes=[setup.models, setup.netlist], osdi=[kit.osdi_file()]))
    return jobs, grid_points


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
        clock_pin=spec.clock_pin, load_ff=STATED_LOAD_FF, ties={}, ports=setup.ports, init=init,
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
    tables: dict = field(default_factory=dict)      # (pin, related_pin) -> {table kind: rows}
    capacitance: dict = field(default_factory=dict)  # pin -> (capacitance, rise, fall) in fF
    constraints: dict = field(default_factory=dict)  # (pin, related_pin, timing_type) -> {kind: rows}
    missing: list = field(default_factory=list)     # tables left out, with the reason
    delay_index: tuple = None                        # (slews in ps, loads in fF) of the delay tables


def delay_tables(values_by_point, errors, index_1, index_2, vdd, measure=clock_to_q):
    """Four tables of one arc; a table with any failed point is not written. measure reads both
    output edges of one point, as arc_measure gives it for the arc's deck."""
    rows = {kind: [[None] * len(index_2) for _ in index_1] for kind in DELAY_TABLES}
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
            edges = measure(values, vdd)
        except (MeasureError, KeyError) as error:
            problems[index] = f"point {index}: {error}"
            continue
        rows["cell_rise"][i][j] = edges.cell_rise.delay_ps
        rows["rise_transition"][i][j] = edges.cell_rise.transition_ps
        rows["cell_fall"][i][j] = edges.cell_fall.delay_ps
        rows["fall_transition"][i][j] = edges.cell_fall.transition_ps
    return rows, problems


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
                 workers=None, retries=1, constraint_index=None, timing_types=None, delay=True):
    """Delay, slew and pin capacitance (unless delay is False) on each cell's own delay_index
    (full cell name to slews in ps and loads in fF), then the constraint tables on constraint_index
    by bisection."""
    from .constraint import Bench, characterise_constraints

    delay_index = delay_index or {}
    work_dir = Path(work_dir)
    if work_dir.exists():
        shutil.rmtree(work_dir)
    models = kit.model_file(conditions)
    cache = Cache(cache_dir) if cache_dir else None

    plans = []
    for cell in cells:
        spec = load_cell(cell)
        netlist = kit.prepare_netlist(spec.name, netlist_dir).resolve()
        setup = Setup(conditions, netlist, models, kit.subckt_ports(netlist.read_text(), spec.name))
        if delay and spec.name not in delay_index:
            raise CharError(f"{spec.name} has no delay index")
        index_1, index_2 = delay_index.get(spec.name, (None, None))
        arc_jobs = []
        for arc in spec.arcs if delay else []:
            jobs, _ = delay_jobs(spec, arc, setup, index_1, index_2)
            arc_jobs.append((arc, jobs))
        cap_job, states = pin_cap_job(spec, setup) if delay else (None, None)
        plans.append((spec, setup, arc_jobs, cap_job, states))

    all_jobs = []
    for _, _, arc_jobs, cap_job, _ in plans:
        for _, jobs in arc_jobs:
            all_jobs += jobs
        if cap_job:
            all_jobs.append(cap_job)
    results = run_jobs(all_jobs, work_dir / "delay", cache=cache, retries=retries, workers=workers) \
        if all_jobs else {}

    constraint_rows, constraint_missing = {}, []
    if constraint_index is not None:
        bench = Bench(conditions, models, {spec.name: setup.netlist for spec, setup, *_ in plans})
        constraint_rows, constraint_missing, _ = characterise_constraints(
            [plan[0] for plan in plans], bench, *constraint_index, work_dir / "constraints", cache,
            workers, retries, timing_types)

    cell_results = []
    for spec, _, arc_jobs, cap_job, states in plans:
        index_1, index_2 = delay_index.get(spec.name, (None, None))
        outcome = CellResult(spec, kit.cell_area_um2(spec.name), delay_index=delay_index.get(spec.name))
        for arc, jobs in arc_jobs:
            values, errors = {}, {}
            for job in jobs:
                values.update(results[job.name].values)
                errors.update(results[job.name].errors)
            rows, problems = delay_tables(values, errors, index_1, index_2, conditions.vdd, arc_measure(arc))
            key = (arc["pin"], arc["related_pin"])
            if problems:
                for kind in DELAY_TABLES:
                    outcome.missing.append(f"{spec.name} {arc['related_pin']}->{arc['pin']} {kind}: "
                                           f"{len(problems)} failed points, first {min(problems.items())[1]}")
            else:
                outcome.tables[key] = rows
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
