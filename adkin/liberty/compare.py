from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import numpy as np

from adkin.liberty.edit import read_library
from adkin.liberty.model import ComplexAttribute, Group, LibertyError, SimpleAttribute, format_number

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
CAPACITANCE_KINDS = ("capacitance", "rise_capacitance", "fall_capacitance")
KINDS = TABLE_KINDS + CAPACITANCE_KINDS
INDEX_TOLERANCE = 1e-9  # relative
OLD, NEW = "OLD", "NEW"


# ENTRIES

@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_type: str
    when: str

    @property
    def label(self) -> str:
        text = f"{self.related_pin} {self.timing_type}"
        return f"{text} when {self.when}" if self.when else text


@dataclass(eq=False)
class Entry:
    """One table, or one pin capacitance as a 1x1 table without an index.
    values is always two-dimensional, a one-axis table being a single column."""
    cell: str
    pin: str
    timing: Timing | None
    kind: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    axes: tuple[str, ...]
    values: np.ndarray

    @property
    def key(self) -> tuple:
        return (self.cell, self.pin, self.timing, self.kind)


@dataclass
class Side:
    source: str
    name: str
    entries: dict[tuple, Entry] = field(default_factory=dict)
    cells: list[str] = field(default_factory=list)
    pins: set[tuple[str, str]] = field(default_factory=set)
    timings: set[tuple[str, str, Timing]] = field(default_factory=set)


def _numbers(text: str, label: str) -> list[float]:
    try:
        numbers = [float(entry) for entry in text.split(",")]
    except ValueError:
        raise LibertyError(f"{label}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{label}: {text!r} holds a number out of range")
    return numbers


def _only(group: Group, name: str, shape: type, label: str):
    found = group.attributes(name)
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{label} has {len(found)} {name} attributes, expected one")
    if not isinstance(found[0], shape):
        form = f"{name} : value;" if shape is SimpleAttribute else f"{name} (...);"
        raise LibertyError(f"{label}: {name} is not written as '{form}'")
    return found[0]


def _index(table: Group, template: Group | None, name: str, label: str) -> tuple[float, ...]:
    attribute = _only(table, name, ComplexAttribute, label)
    if attribute is None and template is not None:
        attribute = _only(template, name, ComplexAttribute, template.title)
    if attribute is None:
        raise LibertyError(f"{label} has no {name}, nor has a lu_table_template ({table.name})")
    if len(attribute.values) != 1:
        raise LibertyError(f"{label}: {name} holds {len(attribute.values)} lists, expected one")
    return tuple(_numbers(attribute.values[0].text, f"{label} {name}"))


def _table(table: Group, templates: dict[str, Group], label: str) -> tuple:
    template = templates.get(table.name)
    if template is not None:
        axes = tuple(_only(template, f"variable_{n}", SimpleAttribute, template.title)
                     for n in (1, 2, 3))
        axes = tuple(axis.value.text for axis in axes if axis is not None)
        dimensions = len(axes)
    else:
        axes = ()
        dimensions = 2 if table.attributes("index_2") else 1
    if dimensions not in (1, 2):
        raise LibertyError(f"{label} has {dimensions} axes, but only one- and two-axis tables are compared")

    index_1 = _index(table, template, "index_1", label)
    index_2 = _index(table, template, "index_2", label) if dimensions == 2 else ()

    values = _only(table, "values", ComplexAttribute, label)
    if values is None:
        raise LibertyError(f"{label} has no values")
    rows = [_numbers(value.text, f"{label} values") for value in values.values]
    if dimensions == 2:
        expected = [len(index_2)] * len(index_1)
    else:
        expected = [len(index_1)]
    if [len(row) for row in rows] != expected:
        raise LibertyError(f"{label}: values has rows of {[len(row) for row in rows]} entries, "
                           f"expected {expected} for its index")
    array = np.array(rows, dtype=float)
    if dimensions == 1:
        array = array.reshape(len(index_1), 1)
    return index_1, index_2, axes, array


def _timing(timing: Group, label: str) -> Timing:
    related_pin = _only(timing, "related_pin", SimpleAttribute, label)
    if related_pin is None:
        raise LibertyError(f"{label} has no related_pin")
    timing_type = _only(timing, "timing_type", SimpleAttribute, label)
    when = _only(timing, "when", SimpleAttribute, label)
    # An absent timing_type is combinational in Liberty.
    return Timing(related_pin.value.text,
                  timing_type.value.text if timing_type else "combinational",
                  when.value.text.strip() if when else "")


def read_side(library: Group, source: str, kinds: Iterable[str] = KINDS) -> Side:
    """Every table and pin capacitance of the given kinds under its key
    (cell, pin, timing group, kind), in library order."""
    if library.kind != "library":
        raise LibertyError(f"{source}: the top group is {library.title}, not a library")
    kinds = set(kinds)
    side = Side(source, library.name)
    templates = {template.name: template for template in library.groups("lu_table_template")}

    for cell in library.groups("cell"):
        where = f"{source}: cell {cell.name}"
        if cell.name in side.cells:
            raise LibertyError(f"{where} appears twice")
        side.cells.append(cell.name)
        for bus in ("bus", "bundle"):
            if cell.groups(bus):
                raise LibertyError(f"{where} holds a {bus} group, whose pins are not compared")

        for pin in cell.groups("pin"):
            pin_name = ", ".join(value.text for value in pin.names)
            pin_where = f"{where} pin {pin_name}"
            if (cell.name, pin_name) in side.pins:
                raise LibertyError(f"{pin_where} appears twice")
            side.pins.add((cell.name, pin_name))

            # CAPACITANCE
            for kind in CAPACITANCE_KINDS:
                attribute = _only(pin, kind, SimpleAttribute, pin_where)
                if attribute is None or kind not in kinds:
                    continue
                value = _numbers(attribute.value.text, f"{pin_where} {kind}")
                if len(value) != 1:
                    raise LibertyError(f"{pin_where}: {kind} holds {len(value)} numbers, expected one")
                entry = Entry(cell.name, pin_name, None, kind, (), (), (), np.array([value]))
                side.entries[entry.key] = entry

            # TABLES
            for timing_group in pin.groups("timing"):
                timing = _timing(timing_group, f"{pin_where} timing group")
                timing_where = f"{pin_where} timing group {timing.label}"
                if (cell.name, pin_name, timing) in side.timings:
                    raise LibertyError(f"{timing_where} appears twice, so its tables cannot be paired")
                side.timings.add((cell.name, pin_name, timing))
                for kind in TABLE_KINDS:
                    tables = timing_group.groups(kind)
                    if len(tables) > 1:
                        raise LibertyError(f"{timing_where} holds {len(tables)} {kind} tables, expected one")
                    if not tables or kind not in kinds:
                        continue
                    index_1, index_2, axes, values = _table(tables[0], templates, f"{timing_where} {kind}")
                    entry = Entry(cell.name, pin_name, timing, kind, index_1, index_2, axes, values)
                    side.entries[entry.key] = entry
    return side


# PAIRS

@dataclass(frozen=True)
class Change:
    """The point of the greatest absolute change new - old of one pair."""
    old: Entry
    new: Entry
    row: int
    column: int

    @property
    def old_value(self) -> float:
        return float(self.old.values[self.row, self.column])

    @property
    def new_value(self) -> float:
        return float(self.new.values[self.row, self.column])

    @property
    def change(self) -> float:
        return self.new_value - self.old_value

    @property
    def percent(self) -> float | None:
        """Of the magnitude of the old value, so that it carries the sign of the change."""
        if self.old_value == 0:
            return None
        return 100 * self.change / abs(self.old_value)

    @property
    def index_1(self) -> float | None:
        return self.old.index_1[self.row] if self.old.index_1 else None

    @property
    def index_2(self) -> float | None:
        return self.old.index_2[self.column] if self.old.index_2 else None


@dataclass(frozen=True)
class Unpaired:
    """A cell, pin, timing group or table of one library with no partner in
    the other, or a pair whose indices differ. pin and timing are None where
    the whole cell or pin is meant."""
    cell: str
    pin: str | None
    timing: Timing | None
    kinds: tuple[str, ...]
    reason: str


@dataclass
class Comparison:
    old: Side
    new: Side
    kinds: tuple[str, ...]
    time_unit: str
    capacitance_unit: str
    changes: list[Change]
    unpaired: list[Unpaired]


def _same_index(a: tuple[float, ...], b: tuple[float, ...]) -> bool:
    return len(a) == len(b) and all(
        math.isclose(x, y, rel_tol=INDEX_TOLERANCE, abs_tol=0.0) for x, y in zip(a, b))


def _listed(index: tuple[float, ...]) -> str:
    # Twelve digits, because two indices within six digits of each other can still differ.
    return "(" + ", ".join(f"{x:.12g}" for x in index) + ")" if index else "none"


def _differences(old: Entry, new: Entry) -> list[str]:
    found = []
    if old.axes and new.axes and old.axes != new.axes:
        found.append(f"axes differ: {OLD} {', '.join(old.axes)}, {NEW} {', '.join(new.axes)}")
    for name in ("index_1", "index_2"):
        a, b = getattr(old, name), getattr(new, name)
        if not _same_index(a, b):
            found.append(f"{name} differs: {OLD} {_listed(a)}, {NEW} {_listed(b)}")
    return found


def greatest_change(old: Entry, new: Entry) -> Change:
    """The first point in row order wins a tie."""
    change = np.abs(new.values - old.values)
    row, column = np.unravel_index(int(np.argmax(change)), change.shape)
    return Change(old, new, int(row), int(column))


def _missing(entry: Entry, other: Side, label: str) -> tuple[tuple, str]:
    cell, pin, timing, kind = entry.key
    if cell not in other.cells:
        return (cell, None, None), f"cell only in {label}"
    if (cell, pin) not in other.pins:
        return (cell, pin, None), f"pin only in {label}"
    if timing is not None and (cell, pin, timing) not in other.timings:
        return (cell, pin, timing), f"timing group only in {label}"
    what = "table" if timing is not None else "capacitance"
    return (cell, pin, timing, kind), f"{what} only in {label}"


def _units(library: Group, source: str) -> tuple[str, tuple[float, str]]:
    label = f"{source}: the header"
    time_unit = _only(library, "time_unit", SimpleAttribute, label)
    load_unit = _only(library, "capacitive_load_unit", ComplexAttribute, label)
    if time_unit is None or load_unit is None:
        raise LibertyError(f"{label} needs a time_unit and a capacitive_load_unit")
    if len(load_unit.values) != 2:
        raise LibertyError(f"{label}: capacitive_load_unit must hold a scale and a unit")
    (scale,) = _numbers(load_unit.values[0].text, f"{label} capacitive_load_unit")
    return time_unit.value.text.strip().lower(), (scale, load_unit.values[1].text.strip().lower())


def _time_label(text: str) -> str:
    match = re.fullmatch(r"1\s*([a-z]+)", text)
    return match[1] if match else text


def _capacitance_label(unit: tuple[float, str]) -> str:
    scale, name = unit
    name = name[0] + name[1:].upper() if name.endswith("f") else name
    return name if scale == 1 else f"{format_number(scale)} {name}"


def compare(old: Group, new: Group, kinds: Iterable[str] = KINDS,
            old_source: str = OLD, new_source: str = NEW) -> Comparison:
    kinds = tuple(kinds)
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown or not kinds:
        raise LibertyError(f"kinds must be among {', '.join(KINDS)}, got {', '.join(kinds) or 'none'}")

    old_units, new_units = _units(old, old_source), _units(new, new_source)
    for number, name in enumerate(("time_unit", "capacitive_load_unit")):
        if old_units[number] != new_units[number]:
            raise LibertyError(f"{name} differs between {old_source} and {new_source}, "
                               f"so their numbers cannot be compared")

    old_side = read_side(old, old_source, kinds)
    new_side = read_side(new, new_source, kinds)
    if not old_side.entries and not new_side.entries:
        raise LibertyError(f"neither {old_source} nor {new_source} holds a table or capacitance "
                           f"of kind {', '.join(kinds)}")

    # Unpaired entries are gathered under the outermost group the other library lacks.
    changes = []
    notes: dict[tuple, list[str]] = {}
    for key, entry in old_side.entries.items():
        partner = new_side.entries.get(key)
        if partner is None:
            notes.setdefault(_missing(entry, new_side, OLD), []).append(entry.kind)
            continue
        differences = _differences(entry, partner)
        if differences:
            notes[(key, " and ".join(differences))] = [entry.kind]
        else:
            changes.append(greatest_change(entry, partner))
    for key, entry in new_side.entries.items():
        if key not in old_side.entries:
            notes.setdefault(_missing(entry, old_side, NEW), []).append(entry.kind)

    unpaired = []
    for (place, reason), found in notes.items():
        cell, pin, timing = place[:3]
        unpaired.append(Unpaired(cell, pin, timing, tuple(kind for kind in KINDS if kind in found), reason))

    return Comparison(old_side, new_side, kinds, _time_label(old_units[0]), _capacitance_label(old_units[1]),
                      changes, unpaired)


def greatest_per_cell(comparison: Comparison) -> list[Change]:
    """The greatest absolute change of each cell and kind over its pins and
    timing groups, the first in library order winning a tie."""
    best: dict[tuple[str, str], Change] = {}
    for change in comparison.changes:
        key = (change.old.cell, change.old.kind)
        if key not in best or abs(change.change) > abs(best[key].change):
            best[key] = change
    order = {cell: number for number, cell in enumerate(comparison.old.cells)}
    return sorted(best.values(), key=lambda change: (order[change.old.cell], KINDS.index(change.old.kind)))


# MARKDOWN

def _text(text: str) -> str:
    return text.replace("|", "\\|")


def _number(x: float | None) -> str:
    return "-" if x is None else format_number(x)


def _signed(x: float | None, digits: int | None = None) -> str:
    if x is None:
        return "-"
    text = format_number(x) if digits is None else f"{x:.{digits}f}"
    return f"+{text}" if x > 0 and not text.startswith("+") else text


def _row(comparison: Comparison, change: Change) -> str:
    entry = change.old
    unit = comparison.time_unit if entry.timing is not None else comparison.capacitance_unit
    cells = [
        entry.cell, entry.kind, entry.pin, entry.timing.label if entry.timing else "-",
        _signed(change.change), unit, _number(change.index_1), _number(change.index_2),
        format_number(change.old_value), format_number(change.new_value), _signed(change.percent, 2),
    ]
    return "| " + " | ".join(_text(cell) for cell in cells) + " |"


def markdown(comparison: Comparison, by_group: bool = False) -> str:
    old, new = comparison.old, comparison.new
    lines = [
        "# Liberty comparison",
        "",
        "| | file | library |",
        "|---|---|---|",
        f"| {OLD} | {_text(old.source)} | {_text(old.name)} |",
        f"| {NEW} | {_text(new.source)} | {_text(new.name)} |",
        "",
        f"Each change is {NEW} - {OLD} at the point where its magnitude is greatest, and its percentage is "
        f"of the magnitude of the {OLD} value. Tables are in {comparison.time_unit} and capacitances in "
        f"{comparison.capacitance_unit}. The point is given by index_1 and index_2.",
        f"{len(comparison.changes)} pairs were compared and {len(comparison.unpaired)} entries were not, "
        f"of kind {', '.join(comparison.kinds)}.",
        "",
    ]

    if by_group:
        lines.append("## Greatest change of each table and capacitance")
        rows = comparison.changes
    else:
        lines.append("## Greatest change per cell and kind")
        rows = greatest_per_cell(comparison)
    lines += [
        "",
        "| cell | kind | pin | timing group | change | unit | index_1 | index_2 | OLD | NEW | change (%) |",
        "|---|---|---|---|---:|---|---:|---:|---:|---:|---:|",
    ]
    lines += [_row(comparison, change) for change in rows]
    if not rows:
        lines.append("| none | | | | | | | | | | |")

    lines += ["", "## Not compared", ""]
    if comparison.unpaired:
        lines += ["| cell | pin | timing group | kinds | reason |", "|---|---|---|---|---|"]
        for item in comparison.unpaired:
            cells = [item.cell, item.pin or "-", item.timing.label if item.timing else "-",
                     ", ".join(item.kinds), item.reason]
            lines.append("| " + " | ".join(_text(cell) for cell in cells) + " |")
    else:
        lines.append("Every table and capacitance of these kinds was paired.")
    return "\n".join(lines) + "\n"


def compare_files(old_path: str | Path, new_path: str | Path, kinds: Iterable[str] | None = None,
                  by_group: bool = False) -> str:
    old = read_library(old_path)
    new = read_library(new_path)
    comparison = compare(old, new, KINDS if kinds is None else kinds, str(old_path), str(new_path))
    return markdown(comparison, by_group)
