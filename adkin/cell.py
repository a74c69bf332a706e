import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

CELL_DIR = Path(__file__).parent / "cells"
SPICE_OPTION = re.compile(r"[a-z]+(=[0-9.]+(e[+-]?[0-9]+)?)?")

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CLOCK_EDGES = {"rising_edge": "rise", "falling_edge": "fall"}
OUTPUT_EDGES = {"positive_unate": ("rise", "fall"), "negative_unate": ("fall", "rise")}  # output edges in run order

# delay decks an arc may name, the keys of char.DELAY_DECKS
DELAY_DECK_NAMES = ("delay_slew", "comb_delay")


def arc_edges(arc):
    """Output edges whose tables the arc writes: those of its timing_types, or both."""
    return tuple(edge for edge in EDGE_TABLES if edge in arc.get("timing_types", EDGE_TABLES))


def arc_states(arc):
    """Side-pin ties of each run of the arc."""
    return arc["states"] if "states" in arc else [arc["ties"]]


class CellError(RuntimeError):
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
            raise CellError(f"{self.name}: {clock!r} is neither its clock pin {self.clock_pin} nor its inverse")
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
        raise CellError(f"{self.name}: a {self.kind} cell stores nothing")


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
                raise CellError(f"'{expression}': no level given for {operand_text}")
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
                raise CellError(f"'{expression}': unbalanced parentheses")
        elif isinstance(token, int):
            value = token
        else:
            raise CellError(f"'{expression}': unexpected {token or 'end'}")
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
        raise CellError(f"'{expression}': unexpected {tokens[position]}")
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
            raise CellError(f"statetable row '{row}' does not hold {' : '.join(map(str, widths))} "
                            f"levels for {inputs} and {internal}")
        if set(fields[0]) - {"L", "H", "-"}:
            raise CellError(f"statetable row '{row}': input levels {fields[0]} are not L, H or -")
        rows.append((row, *fields))
    return rows


def statetable_next(statetable, levels):
    """Next internal value of a one-node statetable for fixed input levels. Exactly one row must
    match, and it must give L or H."""
    inputs = statetable["inputs"]
    if len(statetable["internal"]) != 1:
        raise CellError(f"statetable of {statetable['internal']}: one internal node expected")
    for pin in inputs:
        if pin not in levels:
            raise CellError(f"statetable: no level given for {pin}")
    found = [(row, result) for row, wanted, _, (result,) in statetable_rows(statetable)
             if all(level == "-" or (level == "H") == bool(levels[pin]) for pin, level in zip(inputs, wanted))]
    if len(found) != 1:
        raise CellError(f"statetable: {len(found)} rows match {levels}, expected one")
    row, result = found[0]
    if result not in ("L", "H"):
        raise CellError(f"statetable row '{row}' gives {result}, not L or H")
    return int(result == "H")


CELL_KINDS = ("flip-flop", "latch", "clock-gate", "combinational")


def load_cell(cell, cell_dir=CELL_DIR):
    short = kit.full_name(cell).removesuffix(kit.CELL_SUFFIX)
    path = Path(cell_dir) / f"{short}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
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
        raise CellError(f"{path}: missing {missing}") from None
    if spec.statetable:
        try:
            statetable_rows(spec.statetable)
        except (CellError, KeyError) as error:
            raise CellError(f"{path}: {error}") from None
    if spec.kind not in CELL_KINDS:
        raise CellError(f"{path}: kind {spec.kind!r} is not one of {', '.join(CELL_KINDS)}")
    if spec.name != kit.full_name(cell):
        raise CellError(f"{path} describes {spec.name}, not {kit.full_name(cell)}")
    for option in spec.spice_options:
        if not SPICE_OPTION.fullmatch(str(option)):
            raise CellError(f"{path}: spice option {option!r} is not name or name=number")
    if spec.library not in kit.SHIPPED_FAMILIES:
        raise CellError(f"{path}: library {spec.library!r} is no shipped family "
                        f"(known: {', '.join(kit.SHIPPED_FAMILIES)})")

    # a combinational cell keeps no state
    if spec.kind == "combinational":
        for part in ("ff", "storage", "constraints"):
            if part in data:
                raise CellError(f"{path}: a combinational cell has no {part}")
        for arc in spec.arcs:
            if "initial" in arc:
                raise CellError(f"{path}: arc {arc.get('related_pin')}->{arc.get('pin')} of a combinational "
                                f"cell has no initial state")
            arc["initial"] = {}

    tables = {}
    for arc in spec.arcs:
        owner = f"{path}: arc {arc.get('related_pin')}->{arc.get('pin')}"
        check_arc(spec, arc, owner)
        key = (arc["pin"], arc["related_pin"], arc.get("when"))
        if key in tables:
            raise CellError(f"{owner} and an earlier arc have the same pin, related_pin and when")
        tables[key] = arc
    return spec


def check_arc(spec, arc, owner):
    """An arc's deck, timing types, side states, moves and when. Fills in empty ties and initial."""
    if arc.get("deck") not in DELAY_DECK_NAMES:
        raise CellError(f"{owner} has deck {arc.get('deck')!r}, known: {', '.join(DELAY_DECK_NAMES)}")
    for key in ("pin", "related_pin", "timing_sense"):
        if key not in arc:
            raise CellError(f"{owner} has no {key}")
    arc.setdefault("initial", {})

    # timing types
    if ("timing_type" in arc) == ("timing_types" in arc):
        raise CellError(f"{owner} needs either timing_type or timing_types")
    timing_types = arc.get("timing_types")
    if "timing_types" in arc and (not isinstance(timing_types, dict) or not timing_types
                                  or set(timing_types) - set(EDGE_TABLES)):
        raise CellError(f"{owner}: timing_types {timing_types!r} is not a table keyed by rise, fall or both")
    if arc["deck"] == "comb_delay" and arc["timing_sense"] not in OUTPUT_EDGES:
        raise CellError(f"{owner}: a comb_delay arc is positive_unate or negative_unate, "
                        f"not {arc['timing_sense']!r}")

    # side states
    if "states" in arc and "ties" in arc:
        raise CellError(f"{owner} gives both states and ties")
    if "states" not in arc:
        arc.setdefault("ties", {})
    states = arc_states(arc)
    if not isinstance(states, list) or not states or not all(isinstance(state, dict) for state in states):
        raise CellError(f"{owner}: states {states!r} is not a list of side-pin tables")
    driven = (arc["related_pin"], arc.get("data_pin"))
    for number, state in enumerate(states):
        check_ties(spec, state, owner, driven)
        if state in states[:number]:
            raise CellError(f"{owner} lists state {state} twice")

    # moves
    moves = arc.get("moves", {})
    if moves:
        if arc["deck"] != "comb_delay":
            raise CellError(f"{owner}: only a comb_delay arc moves side pins")
        check_ties(spec, moves, f"{owner} moves", driven)
        for state in states:
            for pin, level in moves.items():
                if state.get(pin, level) == level:
                    raise CellError(f"{owner} moves {pin} to {level}, but state {state} does not hold it "
                                    f"at the other level")
        second = OUTPUT_EDGES[arc["timing_sense"]][1]
        if arc_edges(arc) != (second,) or "timing_type" in arc:
            raise CellError(f"{owner}: an arc with moves has only its second output edge ({second}) "
                            f"in timing_types")

    # when
    if "when" in arc:
        if not isinstance(arc["when"], str):
            raise CellError(f"{owner}: when {arc['when']!r} is not a Liberty function string")
        for state in states:
            if not logic_level(arc["when"], {**state, **moves}):
                raise CellError(f"{owner}: when {arc['when']!r} is false under {({**state, **moves})}")

    if arc["deck"] == "delay_slew":
        _check_clocked_arc(spec, arc, states, owner)
    if spec.kind == "combinational":
        _check_sense(spec, arc, states, owner)


def _check_sense(spec, arc, states, owner):
    """With the side pins at their ties, the output function must follow the related pin with the
    arc's sense, so a controlling tie or a wrong sense is refused."""
    function = spec.pins.get(arc["pin"], {}).get("function")
    if function is None:
        raise CellError(f"{owner}: output {arc['pin']} has no function")
    wanted = {"positive_unate": [0, 1], "negative_unate": [1, 0]}.get(arc["timing_sense"])
    for state in states:
        found = [logic_level(function, {**state, arc["related_pin"]: level}) for level in (0, 1)]
        if found != wanted:
            raise CellError(f"{owner}: {arc['pin']} = {function} gives {found[0]} then {found[1]} as "
                            f"{arc['related_pin']} rises with {state}, not {arc['timing_sense']}")


def _check_clocked_arc(spec, arc, states, owner):
    """The delay_slew deck moves the data pin away from its initial level and back, one active clock
    edge after each move, and the output must fall on the first edge and rise on the second."""
    if arc.get("timing_type") not in CLOCK_EDGES:
        raise CellError(f"{owner}: a delay_slew arc has timing_type {' or '.join(CLOCK_EDGES)}, "
                        f"not {arc.get('timing_type')!r}")
    if arc["related_pin"] != spec.clock_pin or CLOCK_EDGES[arc["timing_type"]] != spec.active_edge:
        raise CellError(f"{owner}: the {spec.kind} is clocked on {spec.clock_pin} {spec.active_edge}, so its arc "
                        f"from {arc['related_pin']} is no {arc['timing_type']}")
    data_pin, initial = arc.get("data_pin"), arc["initial"]
    if data_pin not in spec.inputs:
        raise CellError(f"{owner}: data_pin {data_pin!r} is not an input")
    start = initial.get(data_pin)
    if start not in (0, 1) or isinstance(start, bool) or initial.get(arc["pin"]) != 1:
        raise CellError(f"{owner}: initial needs {data_pin} at 0 or 1 and {arc['pin']} at 1, not {initial}")
    for state in states:
        stored = [spec.next_state({**initial, **state, data_pin: level}) for level in (1 - start, start)]
        if stored != [0, 1]:
            raise CellError(f"{owner}: {data_pin} at {1 - start} then {start} stores {stored[0]} then "
                            f"{stored[1]}, the deck needs 0 then 1")


def check_ties(spec, ties, owner, driven=()):
    """Side pins held at a level: inputs other than the driven pins, each at 0 or 1."""
    unknown = set(ties) - set(spec.inputs) | set(ties) & set(driven)
    if unknown:
        raise CellError(f"{owner} ties {', '.join(sorted(unknown))}, which are not side inputs")
    for pin, level in ties.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise CellError(f"{owner} ties {pin} to {level!r}, not 0 or 1")


def shipped_family(cell, cell_dir=CELL_DIR):
    """The shipped library family of a cell: its description's, or SEQ for a cell without one."""
    short = kit.full_name(cell).removesuffix(kit.CELL_SUFFIX)
    if not (Path(cell_dir) / f"{short}.toml").is_file():
        return "SEQ"
    return load_cell(cell, cell_dir).library
