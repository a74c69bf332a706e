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
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CLOCK_EDGES = {"rising_edge": "rise", "falling_edge": "fall"}
OUTPUT_EDGES = {"positive_unate": ("rise", "fall"), "negative_unate": ("fall", "rise")}  # output edges in run order


def arc_edges(arc):
    """Output edges whose tables the arc writes: those of its timing_types, or both."""
    return tuple(edge for edge in EDGE_TABLES if edge in arc.get("timing_types", EDGE_TABLES))


def arc_states(arc):
    """Side-pin ties of each run of the arc."""
    return arc["states"] if "states" in arc else [arc["ties"]]


def _delay_slew_names(arc):
    edge = CLOCK_EDGES[arc["timing_type"]]
    return tuple(name.replace("t_clk_rise_", f"t_clk_{edge}_") for name in DELAY_SLEW_NAMES)


# DELAY DECKS
# An arc's deck key picks the template, the names it reports and the measurement that reads them.
DELAY_DECKS = {
    "delay_slew": (_delay_slew_names,
                   lambda arc: partial(clock_to_q, clock_edge=CLOCK_EDGES[arc["timing_type"]])),
    "comb_delay": (lambda arc: COMB_DELAY_NAMES,
                   lambda arc: partial(input_to_output, timing_sense=arc["timing_sense"], edges=arc_edges(arc))),
}


def arc_names(arc):
    names, _ = DELAY_DECKS[arc["deck"]]
    return names(arc)


def arc_measure(arc):
    """The arc's output edges of one point, read as the arc's deck reports them."""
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
    latch: dict = field(default_factory=dict)
    statetable: dict = field(default_factory=dict)
    attributes: dict = field(default_factory=dict)  # cell-level Liberty attributes
    storage: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)
    window: dict = field(default_factory=dict)
    after_closing: dict = field(default_factory=dict)   # latch: how long Q must hold after closing
    high_phase: dict = field(default_factory=dict)      # clock gate: CLK high time of a constraint run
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

    @property
    def active_edge(self):
        """Clock edge that clocks a flop or opens a latch: rise for the clock pin, fall for its inverse.
        A clock gate's latch closes and lets the pulse through on the rising edge."""
        if self.kind == "clock-gate":
            return "rise"
        clock = self.latch.get("enable") if self.kind == "latch" else self.ff.get("clocked_on")
        edge = {self.clock_pin: "rise", f"!{self.clock_pin}": "fall"}.get(str(clock).replace(" ", ""))
        if edge is None:
            raise CharError(f"{self.name}: {clock!r} is neither its clock pin {self.clock_pin} nor its inverse")
        return edge

    @property
    def storing_edge(self):
        """Clock edge at which the stored value is taken: the active edge, or the closing edge of a latch."""
        if self.kind == "latch":
            return "fall" if self.active_edge == "rise" else "rise"
        return self.active_edge

    def next_state(self, levels):
        """Value the cell's output takes at the edge that stores: the flop's next_state, the latch's
        data_in at its closing edge, or whether the clock gate passes the next clock pulse."""
        if self.kind == "flip-flop":
            return logic_level(self.ff["next_state"], levels)
        if self.kind == "latch":
            return logic_level(self.latch["data_in"], levels)
        if self.kind == "clock-gate":
            return statetable_next(self.statetable, {**levels, self.clock_pin: 0})
        raise CharError(f"{self.name}: a {self.kind} cell stores nothing")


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


def statetable_rows(statetable):
    """Rows of a statetable as (input levels, current levels, next levels), each field as wide as
    the inputs or the internal nodes it stands for."""
    inputs, internal = statetable["inputs"], statetable["internal"]
    widths = (len(inputs), len(internal), len(internal))
    rows = []
    for row in statetable["table"]:
        fields = tuple(field.split() for field in row.split(":"))
        if "," in row or tuple(len(field) for field in fields) != widths:
            raise CharError(f"statetable row '{row}' does not hold {' : '.join(map(str, widths))} "
                            f"levels for {inputs} and {internal}")
        if set(fields[0]) - {"L", "H", "-"}:
            raise CharError(f"statetable row '{row}': input levels {fields[0]} are not L, H or -")
        rows.append((row, *fields))
    return rows


def statetable_next(statetable, levels):
    """Next internal value of a one-node statetable for fixed input levels. Exactly one row must
    match, and it must give L or H."""
    inputs = statetable["inputs"]
    if len(statetable["internal"]) != 1:
        raise CharError(f"statetable of {statetable['internal']}: one internal node expected")
    for pin in inputs:
        if pin not in levels:
            raise CharError(f"statetable: no level given for {pin}")
    found = [(row, result) for row, wanted, _, (result,) in statetable_rows(statetable)
             if all(level == "-" or (level == "H") == bool(levels[pin]) for pin, level in zip(inputs, wanted))]
    if len(found) != 1:
        raise CharError(f"statetable: {len(found)} rows match {levels}, expected one")
    row, result = found[0]
    if result not in ("L", "H"):
        raise CharError(f"statetable row '{row}' gives {result}, not L or H")
    return int(result == "H")


CELL_KINDS = ("flip-flop", "latch", "clock-gate", "combinational")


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
                        ff=data.get("ff", {}), latch=data.get("latch", {}), statetable=data.get("statetable", {}),
                        attributes={key: data[key] for key in ("clock_gating_integrated_cell",) if key in data},
                        storage=data.get("storage", {}),
                        constraints=data.get("constraints", []), window=data.get("window", {}),
                        after_closing=data.get("after_closing", {}), high_phase=data.get("high_phase", {}),
                        spice_options=tuple(data.get("spice", {}).get("options", [])),
                        library=data.get("library", "SEQ"))
    except KeyError as missing:
        raise CharError(f"{path}: missing {missing}") from None
    if spec.statetable:
        try:
            statetable_rows(spec.statetable)
        except (CharError, KeyError) as error:
            raise CharError(f"{path}: {error}") from None
    if spec.kind not in CELL_KINDS:
        raise CharError(f"{path}: kind {spec.kind!r} is not one of {', '.join(CELL_KINDS)}")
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

    tables = {}
    for arc in spec.arcs:
        owner = f"{path}: arc {arc.get('related_pin')}->{arc.get('pin')}"
        check_arc(spec, arc, owner)
        key = (arc["pin"], arc["related_pin"], arc.get("when"))
        if key in tables:
            raise CharError(f"{owner} and an earlier arc have the same pin, related_pin and when")
        tables[key] = arc
    return spec


def check_arc(spec, arc, owner):
    """An arc's deck, timing types, side states, moves and when. Fills in empty ties and initial."""
    if arc.get("deck") not in DELAY_DECKS:
        raise CharError(f"{owner} has deck {arc.get('deck')!r}, known: {', '.join(DELAY_DECKS)}")
    for key in ("pin", "related_pin", "timing_sense"):
        if key not in arc:
            raise CharError(f"{owner} has no {key}")
    arc.setdefault("initial", {})

    # timing types
    if ("timing_type" in arc) == ("timing_types" in arc):
        raise CharError(f"{owner} needs either timing_type or timing_types")
    timing_types = arc.get("timing_types")
    if "timing_types" in arc and (not isinstance(timing_types, dict) or not timing_types
                                  or set(timing_types) - set(EDGE_TABLES)):
        raise CharError(f"{owner}: timing_types {timing_types!r} is not a table keyed by rise, fall or both")
    if arc["deck"] == "comb_delay" and arc["timing_sense"] not in OUTPUT_EDGES:
        raise CharError(f"{owner}: a comb_delay arc is positive_unate or negative_unate, "
                        f"not {arc['timing_sense']!r}")

    # side states
    if "states" in arc and "ties" in arc:
        raise CharError(f"{owner} gives both states and ties")
    if "states" not in arc:
        arc.setdefault("ties", {})
    states = arc_states(arc)
    if not isinstance(states, list) or not states or not all(isinstance(state, dict) for state in states):
        raise CharError(f"{owner}: states {states!r} is not a list of side-pin tables")
    driven = (arc["related_pin"], arc.get("data_pin"))
    for number, state in enumerate(states):
        check_ties(spec, state, owner, driven)
        if state in states[:number]:
            raise CharError(f"{owner} lists state {state} twice")

    # moves
    moves = arc.get("moves", {})
    if moves:
        if arc["deck"] != "comb_delay":
            raise CharError(f"{owner}: only a comb_delay arc moves side pins")
        check_ties(spec, moves, f"{owner} moves", driven)
        for state in states:
            for pin, level in moves.items():
                if state.get(pin, level) == level:
                    raise CharError(f"{owner} moves {pin} to {level}, but state {state} does not hold it "
                                    f"at the other level")
        second = OUTPUT_EDGES[arc["timing_sense"]][1]
        if arc_edges(arc) != (second,) or "timing_type" in arc:
            raise CharError(f"{owner}: an arc with moves has only its second output edge ({second}) "
                            f"in timing_types")

    # when
    if "when" in arc:
        if not isinstance(arc["when"], str):
            raise CharError(f"{owner}: when {arc['when']!r} is not a Liberty function string")
        for state in states:
            if not logic_level(arc["when"], {**state, **moves}):
                raise CharError(f"{owner}: when {arc['when']!r} is false under {({**state, **moves})}")

    if arc["deck"] == "delay_slew":
        _check_clocked_arc(spec, arc, states, owner)


def _check_clocked_arc(spec, arc, states, owner):
    """The delay_slew deck moves the data pin away from its initial level and back, one active clock
    edge after each move, and the output must fall on the first edge and rise on the second."""
    if arc.get("timing_type") not in CLOCK_EDGES:
        raise CharError(f"{owner}: a delay_slew arc has timing_type {' or '.join(CLOCK_EDGES)}, "
                        f"not {arc.get('timing_type')!r}")
    if arc["related_pin"] != spec.clock_pin or CLOCK_EDGES[arc["timing_type"]] != spec.active_edge:
        raise CharError(f"{owner}: the {spec.kind} is clocked on {spec.clock_pin} {spec.active_edge}, so its arc "
                        f"from {arc['related_pin']} is no {arc['timing_type']}")
    data_pin, initial = arc.get("data_pin"), arc["initial"]
    if data_pin not in spec.inputs:
        raise CharError(f"{owner}: data_pin {data_pin!r} is not an input")
    start = initial.get(data_pin)
    if start not in (0, 1) or isinstance(start, bool) or initial.get(arc["pin"]) != 1:
        raise CharError(f"{owner}: initial needs {data_pin} at 0 or 1 and {arc['pin']} at 1, not {initial}")
    for state in states:
        stored = [spec.next_state({**initial, **state, data_pin: level}) for level in (1 - start, start)]
        if stored != [0, 1]:
            raise CharError(f"{owner}: {data_pin} at {1 - start} then {start} stores {stored[0]} then "
                            f"{stored[1]}, the deck needs 0 then 1")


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


def _render_delay(spec, arc, setup, grid_points, ties, init, points):
    chosen = [grid_points[index] for index in points]
    vdd = setup.conditions.vdd

    def volts(levels):
        return {pin: vdd if level else 0 for pin, level in levels.items()}

    return decks.render(
        arc["deck"], spice_options=spec.spice_options, cell=spec.name, related_pin=arc["related_pin"], pin=arc["pin"],
        data_pin=arc.get("data_pin"), timing_sense=arc["timing_sense"], conditions=setup.conditions,
        clock_edge=CLOCK_EDGES.get(arc.get("timing_type")), data_start=arc["initial"].get(arc.get("data_pin")),
        data_slew_ps=DEFAULT_SLEW_PS, window=spec.window, models=setup.models, netlist=setup.netlist,
        ties=volts(ties), moves=volts(arc.get("moves", {})), ports=setup.ports, init=init,
        ic=spec.ic_levels(vdd, arc["initial"]) if arc["initial"] else {}, points=chosen, names=arc_names(arc))


def state_label(arc, ties):
    """Side-pin levels of one run as a job name part, e.g. ENA1_SE0 or ENA1_SE0.moves_ENA0."""
    label = "_".join(f"{pin}{level}" for pin, level in ties.items()) or "untied"
    moves = arc.get("moves", {})
    if moves:
        label += ".moves_" + "_".join(f"{pin}{level}" for pin, level in moves.items())
    return label


def delay_jobs(spec, arc, setup, index_1, index_2, ties=None):
    """One deck per index_1 row, so the rows of a table spread over the workers. An arc with states
    runs in one of them (ties) at a time."""
    if ties is None:
        if "states" in arc:
            raise CharError(f"{spec.name} arc {arc['related_pin']}->{arc['pin']} has states, so its jobs "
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
            name=f"{name}.s{i}", render=partial(_render_delay, spec, arc, setup, grid_points, ties),
            points=points, names=list(arc_names(arc)),
            includes=[setup.models, setup.netlist], osdi=[kit.osdi_file()]))
    return jobs, grid_points


def arc_jobs(spec, arc, setup, index_1, index_2):
    """The jobs of each side state of the arc, in the order of arc_states."""
    return [delay_jobs(spec, arc, setup, index_1, index_2, ties)[0] for ties in arc_states(arc)]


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
    tables: dict = field(default_factory=dict)      # (pin, related_pin, when) -> {table kind: rows}
    capacitance: dict = field(default_factory=dict)  # pin -> (capacitance, rise, fall) in fF
    constraints: dict = field(default_factory=dict)  # (pin, related_pin, timing_type) -> {kind: rows}
    missing: list = field(default_factory=list)     # tables left out, with the reason
    delay_index: tuple = None                        # (slews in ps, loads in fF) of the delay tables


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
    label = f"{spec.name} {arc['related_pin']}->{arc['pin']}"
    if "when" in arc:
        label += f" when {arc['when']}"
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
        jobs_by_arc = [(arc, arc_jobs(spec, arc, setup, index_1, index_2)) for arc in (spec.arcs if delay else [])]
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
        constraint_rows, constraint_missing, _ = characterise_constraints(
            [plan[0] for plan in plans], bench, *constraint_index, work_dir / "constraints", cache,
            workers, retries, timing_types)

    cell_results = []
    for spec, _, jobs_by_arc, cap_job, states in plans:
        index_1, index_2 = delay_index.get(spec.name, (None, None))
        outcome = CellResult(spec, kit.cell_area_um2(spec.name), delay_index=delay_index.get(spec.name))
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
