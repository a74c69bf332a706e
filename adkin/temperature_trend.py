from __future__ import annotations

import math
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .conditions import ConditionSet, condition_set
from .corner_ratios import (CLASS_NAMES, CLASSES, CONSTRAINT_CLASSES, NEAR_ZERO_PS, POINTS, CornerRatioError, Library,
                            _cells, _listed, _provenance, _same_index, arc_class, read_corner_library, sample_points,
                            table_label, taken_keys)
from .liberty.compare import Entry
from .liberty.model import LibertyError, format_number
from .measure import LAST_BRACKET_PS

CONDITIONS = tuple(condition_set(name) for name in ("tt_0p63v_m40c", "tt_0p63v_25c", "tt_0p63v_125c"))
DEAD_BAND_PCT = 0.5   # delay, output slew and pin capacitance, of the colder value
DEAD_BAND_PS = LAST_BRACKET_PS  # setup and hold
HEADER_TOLERANCE = 1e-9
LISTED_MISMATCHES = 5

UP, DOWN, FLAT = "up", "down", "flat"
ARROWS = {UP: "↑", DOWN: "↓", FLAT: "·"}
TRENDS = {
    (UP, UP): "rises", (DOWN, DOWN): "falls",
    (UP, DOWN): "changes", (DOWN, UP): "changes",
    (UP, FLAT): "rises in one step", (FLAT, UP): "rises in one step",
    (DOWN, FLAT): "falls in one step", (FLAT, DOWN): "falls in one step",
    (FLAT, FLAT): "flat",
}
TREND_ORDER = ("rises", "rises in one step", "falls", "falls in one step", "changes", "flat")
COURSE_ORDER = ("rises", "falls", "rises then falls", "falls then rises")


class TrendError(ValueError):
    pass


def temperature_text(condition: ConditionSet) -> str:
    return f"{format_number(condition.temp_c).replace('-', '−')} C"


# STEPS AND TRENDS

def step(before: float, after: float, constraint: bool) -> str:
    band = DEAD_BAND_PS if constraint else DEAD_BAND_PCT / 100 * abs(before)
    if after - before > band:
        return UP
    if after - before < -band:
        return DOWN
    return FLAT


@dataclass(frozen=True)
class Point:
    label: str       # the table's
    point: str       # (1,n), centre or (i,j)
    row: int
    column: int
    values: tuple[float, float, float]  # cold, room, hot
    constraint: bool
    unit: str        # ps or fF
    index_text: str  # slew and load of the point

    @property
    def steps(self) -> tuple[str, str]:
        cold, room, hot = self.values
        return step(cold, room, self.constraint), step(room, hot, self.constraint)

    @property
    def trend(self) -> str:
        return TRENDS[self.steps]

    @property
    def direction(self) -> str:
        """From the coldest to the hottest library."""
        return step(self.values[0], self.values[2], self.constraint)

    @property
    def course(self) -> str | None:
        """The trend with the one-step forms taken as whole ones, and the order of a change; None where flat."""
        trend = self.trend
        if trend == "flat":
            return None
        if trend == "changes":
            return "rises then falls" if self.steps[0] == UP else "falls then rises"
        return "rises" if trend.startswith("rises") else "falls"

    @property
    def arrows(self) -> str:
        return "".join(ARROWS[item] for item in self.steps)

    def change(self, first: int, last: int) -> float | None:
        """A difference in ps for a constraint, otherwise a ratio, which is None where the colder
        value is near zero."""
        before, after = self.values[first], self.values[last]
        if self.constraint:
            return after - before
        meaningful = abs(before) >= NEAR_ZERO_PS if self.unit == "ps" else before != 0
        return after / before if meaningful else None


def change_text(value: float | None, constraint: bool) -> str:
    if value is None:
        return "n.m."
    return f"{value:+.2f}" if constraint else f"{value:.4f}"


# TABLES AT THREE TEMPERATURES

def _axis_unit(axis: str) -> str:
    if "capacitance" in axis:
        return " fF"
    return " ps" if "transition" in axis else ""


@dataclass
class Table:
    key: tuple
    class_name: str
    entries: tuple[Entry, Entry, Entry]

    @property
    def label(self) -> str:
        return table_label(self.key)

    @property
    def constraint(self) -> bool:
        return self.class_name in CONSTRAINT_CLASSES

    @property
    def shape(self) -> tuple[int, int]:
        return self.entries[0].values.shape

    def index_text(self, row: int, column: int) -> str:
        entry = self.entries[0]
        if not entry.index_1:
            return "-"
        units = [_axis_unit(axis) for axis in entry.axes] + ["", ""]
        text = f"{entry.index_1[row]:g}{units[0]}"
        return f"{text}, {entry.index_2[column]:g}{units[1]}" if entry.index_2 else text

    def point(self, name: str, row: int, column: int) -> Point:
        values = tuple(float(entry.values[row, column]) for entry in self.entries)
        unit = "fF" if self.key[2] is None else "ps"
        return Point(self.label, name, row, column, values, self.constraint, unit, self.index_text(row, column))

    def samples(self) -> list[Point]:
        return [self.point(name, row, column) for name, row, column in sample_points(*self.shape)]

    def grid(self) -> list[Point]:
        rows, columns = self.shape
        return [self.point(f"({row + 1},{column + 1})", row, column) for row in range(rows)
                for column in range(columns)]

    @property
    def sign_changes(self) -> bool:
        """Points that rise and points that fall from the coldest to the hottest library, or points of
        more than one course over the two steps. Flat points count in neither."""
        grid = self.grid()
        directions = {point.direction for point in grid}
        kinds = {point.course for point in grid} - {None}
        return {UP, DOWN} <= directions or len(kinds) > 1


def distinct(points: list[Point]) -> list[Point]:
    """One point per table position, as the sampled corners of a capacitance or a one-axis table coincide."""
    seen, kept = set(), []
    for point in points:
        if (point.label, point.row, point.column) not in seen:
            seen.add((point.label, point.row, point.column))
            kept.append(point)
    return kept


# LIBRARIES

def check_conditions(library: Library, condition: ConditionSet) -> None:
    for name, claimed, unit in (("nom_temperature", condition.temp_c, "C"), ("nom_voltage", condition.vdd, "V")):
        try:
            text = library.group.value(name)
        except LibertyError:
            raise TrendError(f"{library.path}: the header has no {name} : value;, so the library cannot be "
                             f"checked as {condition.name}") from None
        try:
            found = float(text)
        except ValueError:
            raise TrendError(f"{library.path}: {name} {text!r} is not a number") from None
        if not math.isclose(found, claimed, rel_tol=0, abs_tol=HEADER_TOLERANCE):
            raise TrendError(f"{library.path}: {name} is {text} {unit}, but the library is read as "
                             f"{condition.name} ({format_number(claimed)} {unit})")


def read_trend_library(path: str | Path, condition: ConditionSet) -> Library:
    library = read_corner_library(path, temperature_text(condition))
    check_conditions(library, condition)
    return library


def _listing(labels: list[str]) -> str:
    shown = "; ".join(labels[:LISTED_MISMATCHES])
    more = len(labels) - LISTED_MISMATCHES
    return f"{shown} and {more} more" if more > 0 else shown


def _differing_cells(first: Library, other: Library) -> list[str]:
    cells = set(first.cell_kinds) ^ set(other.cell_kinds)
    cells |= {cell for cell in first.cell_kinds.keys() & other.cell_kinds.keys()
              if first.cell_kinds[cell] != other.cell_kinds[cell]}
    cells |= {cell for cell, pin in first.directions.keys() | other.directions.keys()
              if first.directions.get((cell, pin)) != other.directions.get((cell, pin))}
    return sorted(cells)


def check_same_tables(libraries: list[Library]) -> None:
    first = libraries[0]
    for library in libraries[1:]:
        cells = _differing_cells(first, library)
        if cells:
            raise TrendError(f"{first.path} and {library.path} differ in their cells, the cells' kinds or "
                             f"their pins: {', '.join(cells)}")
        lacking = [table_label(key) for key in first.entries if key not in library.entries]
        if lacking:
            raise TrendError(f"{library.path} lacks what {first.path} holds: {_listing(lacking)}")
        extra = [table_label(key) for key in library.entries if key not in first.entries]
        if extra:
            raise TrendError(f"{library.path} holds what {first.path} lacks: {_listing(extra)}")

        for key, entry in first.entries.items():
            other = library.entries[key]
            label = table_label(key)
            if entry.axes and other.axes and entry.axes != other.axes:
                raise TrendError(f"{label}: axes differ, {first.corner} {', '.join(entry.axes)}, "
                                 f"{library.corner} {', '.join(other.axes)}")
            for name in ("index_1", "index_2"):
                a, b = getattr(entry, name), getattr(other, name)
                if not _same_index(a, b):
                    raise TrendError(f"{label}: {name} differs, {first.corner} {_listed(a)}, "
                                     f"{library.corner} {_listed(b)}")
            if entry.values.shape != other.values.shape:
                raise TrendError(f"{label}: values are {entry.values.shape} at {first.corner} but "
                                 f"{other.values.shape} at {library.corner}")


# STUDY

@dataclass
class Study:
    libraries: list[Library]
    conditions: tuple[ConditionSet, ...]
    tables: list[Table]
    outside: list[str] = field(default_factory=list)
    set_aside: dict[tuple[str, str], int] = field(default_factory=dict)


def compare_temperatures(libraries: list[Library], conditions=CONDITIONS) -> Study:
    if len(libraries) != 3:
        raise TrendError(f"a trend needs three libraries, got {len(libraries)}")
    check_same_tables(libraries)
    first = libraries[0]
    taken, aside = taken_keys(first.entries)
    study = Study(libraries, conditions, [])
    for key in aside:
        place = (key[0], key[1])
        study.set_aside[place] = study.set_aside.get(place, 0) + 1
    for key in taken:
        cell, pin = key[0], key[1]
        name = arc_class(first.cell_kinds[cell], first.directions.get((cell, pin), ""), key[2], key[3])
        if name is None:
            study.outside.append(table_label(key))
            continue
        study.tables.append(Table(key, name, tuple(library.entries[key] for library in libraries)))
    return study


@dataclass
class CellClass:
    cell: str
    class_name: str
    tables: list[Table]

    @property
    def constraint(self) -> bool:
        return self.class_name in CONSTRAINT_CLASSES

    def samples(self) -> list[Point]:
        return distinct([point for table in self.tables for point in table.samples()])

    def grid(self) -> list[Point]:
        return [point for table in self.tables for point in table.grid()]


def cell_classes(study: Study) -> list[CellClass]:
    """One per class and cell, in class order and then in library order."""
    found = {}
    for table in study.tables:
        found.setdefault((table.class_name, table.key[0]), []).append(table)
    cells = list(dict.fromkeys(table.key[0] for table in study.tables))
    return [CellClass(cell, name, found[(name, cell)]) for name in CLASS_NAMES for cell in cells
            if (name, cell) in found]


def trend_counts(points: list[Point]) -> list[tuple[str, int]]:
    """Trends by count, most first; a tie goes in TREND_ORDER."""
    counts = Counter(point.trend for point in points)
    return sorted(counts.items(), key=lambda item: (-item[1], TREND_ORDER.index(item[0])))


def off_trend(points: list[Point]) -> list[Point]:
    """The points whose trend is not the most common one."""
    counts = trend_counts(points)
    return [point for point in points if point.trend != counts[0][0]] if counts else []


def trend_text(points: list[Point]) -> str:
    counts = trend_counts(points)
    if len(counts) == 1:
        return counts[0][0]
    return "mixed: " + ", ".join(f"{trend} {count}" for trend, count in counts)


def span(values: list[float | None]) -> tuple[float, float] | None:
    """Least and greatest of the meaningful values."""
    kept = [value for value in values if value is not None]
    return (min(kept), max(kept)) if kept else None


def span_text(values: list[float | None], constraint: bool) -> str:
    found = span(values)
    if found is None:
        return "n.m."
    least, greatest = (change_text(value, constraint) for value in found)
    return least if least == greatest else f"{least} to {greatest}"


def minority(points: list[Point]) -> tuple[str, list[Point]]:
    """The smaller of the rising and the falling points, from the coldest to the hottest library;
    on a tie the falling ones."""
    rising = [point for point in points if point.direction == UP]
    falling = [point for point in points if point.direction == DOWN]
    return ("rises", rising) if len(rising) < len(falling) else ("falls", falling)


def courses(points: list[Point]) -> list[tuple[str, list[Point]]]:
    """Points that are not flat by their course, the largest group first; a tie goes in COURSE_ORDER."""
    found = {}
    for point in points:
        if point.course is not None:
            found.setdefault(point.course, []).append(point)
    return sorted(found.items(), key=lambda item: (-len(item[1]), COURSE_ORDER.index(item[0])))


# MARKDOWN

def _point_name(point: Point) -> str:
    return f"{point.point} {point.index_text}" if point.index_text != "-" else point.point


def _point_row(point: Point, *labels) -> str:
    values = [f"{value:.6g}" for value in point.values]
    changes = [change_text(point.change(first, last), point.constraint) for first, last in ((0, 1), (1, 2), (0, 2))]
    return _cells([*labels, point.point, point.index_text, *values, *changes, point.arrows, point.trend])


def _point_header(study: Study, *labels) -> list[str]:
    cold, room, hot = (temperature_text(condition) for condition in study.conditions)
    names = [*labels, "point", "index", cold, room, hot, f"{cold} to {room}", f"{room} to {hot}", f"{cold} to {hot}",
             "steps", "trend"]
    return [_cells(names), _cells(["---"] * (len(labels) + 2) + ["---:"] * 6 + ["---", "---"])]


def _grid_map(table: Table) -> list[str]:
    entry = table.entries[0]
    rows, columns = table.shape
    points = {(point.row, point.column): point for point in table.grid()}
    heads = [f"{x:g}" for x in entry.index_2] if entry.index_2 else ["-"]
    corner = " \\ ".join(entry.axes) if entry.axes else "index_1 \\ index_2"
    lines = [_cells([corner, *heads]), _cells(["---:"] * (columns + 1))]
    for row in range(rows):
        cells = []
        for column in range(columns):
            point = points[(row, column)]
            cells.append(f"{change_text(point.change(0, 2), point.constraint)} {point.arrows}")
        lines.append(_cells([f"{entry.index_1[row]:g}" if entry.index_1 else "-", *cells]))
    return lines


def _sign_change(study: Study, table: Table) -> list[str]:
    cold, hot = (temperature_text(condition) for condition in (study.conditions[0], study.conditions[2]))
    grid = table.grid()
    counts = Counter(point.direction for point in grid)
    lines = [f"### {table.label}", "",
             f"Class {table.class_name}. From {cold} to {hot} it rises at {counts[UP]} of {len(grid)} grid points, "
             f"falls at {counts[DOWN]} and is flat at {counts[FLAT]}."]
    trend, points = minority(grid)
    if points:
        lines += ["", f"It {trend} from {cold} to {hot} at {'; '.join(_point_name(point) for point in points)}."]

    found = courses(grid)
    counted = [f"{course} {len(members)}" for course, members in found]
    counted.append(f"flat {len(grid) - sum(len(members) for _, members in found)}")
    lines += ["", f"Courses over the two steps: {', '.join(counted)}."]
    for course, members in found[1:]:
        lines += ["", f"It {course} at {'; '.join(f'{_point_name(point)} ({point.arrows})' for point in members)}."]

    lines += ["", *_point_header(study), *(_point_row(point) for point in distinct(table.samples())), ""]
    if len(grid) > 1:
        lines += [*_grid_map(table), ""]
    return lines


def markdown(study: Study, command: str) -> str:
    cold, room, hot = (temperature_text(condition) for condition in study.conditions)
    vdd = format_number(study.conditions[0].vdd)
    lines = [
        f"Generated by: {command} (ADKIN) from {', '.join(str(library.path) for library in study.libraries)}; "
        f"do not edit by hand",
        "",
        f"# Temperature trend at {vdd} V",
        "",
        f"We compare every table and input pin capacitance of the three TT libraries at {vdd} V, at {cold}, {room} "
        f"and {hot}. Each library's nom_temperature and nom_voltage must be the condition it is read as, and the "
        "three must hold the same cells, tables and indices, so that no value is moved by interpolation. A table "
        "is sampled at its four index corners, (1,1) to (n,n) for the first and last entries of index_1 and "
        "index_2, and at its centre point, the middle entry of each index (the upper of the two middle entries "
        "of an even index). Where an arc has tables under when beside an unconditioned table, the unconditioned "
        "table is taken, being their greatest, and an arc with when tables only has each of them taken. These "
        "figures are a study and not a gate.",
        "",
        f"Each point has two steps, {cold} to {room} and {room} to {hot}. A step is a rise or a fall only where "
        f"it exceeds a dead band, and flat otherwise. For delays, output slews and pin capacitance the band is "
        f"{DEAD_BAND_PCT:g} % of the colder value. At 6 ps, about the least delay of the 0.70 V library, that is "
        "0.03 ps, three times the 0.01 ps to which a delay measurement repeats (Retry path of the delay decks), "
        f"and the band grows with the delay. For setup and hold the band is {DEAD_BAND_PS:g} ps, the widest last "
        "bracket of the bisection, because a constraint is written at the safe end of its last bracket and two "
        "of them can differ by up to that much for this reason alone.",
        "",
        "| trend | steps |",
        "|---|---|",
        "| rises | both steps rise (↑↑) |",
        "| falls | both steps fall (↓↓) |",
        "| changes | one step rises and the other falls (↑↓, ↓↑), so the value is greatest or least between "
        f"{cold} and {hot} |",
        "| rises in one step | one step rises and the other is flat (↑·, ·↑) |",
        "| falls in one step | one step falls and the other is flat (↓·, ·↓) |",
        "| flat | both steps flat (··) |",
        "",
        "A ratio is the warmer value over the colder one. Setup and hold, the clock gate's among them, are given "
        "as the difference warmer - colder in ps instead, because constraints lie near zero and change sign. "
        f"A ratio is not meaningful (n.m.) where the colder time is below {NEAR_ZERO_PS:g} ps in magnitude, or "
        "the colder capacitance is zero.",
        "",
        "| temperature | file | name | nom_temperature | nom_voltage | made by | version |",
        "|---|---|---|---:|---:|---|---|",
    ]
    for library in study.libraries:
        made_by = f"`{library.generated_by}`" if library.generated_by else "no ADKIN generator line"
        lines.append(_cells([library.corner, library.path, library.name, library.group.value("nom_temperature"),
                             library.group.value("nom_voltage"), made_by, _provenance(library.path)]))

    lines += ["", "## Classes", "", "| class | tables |", "|---|---|"]
    lines += [_cells(row) for row in CLASSES]

    # SUMMARY
    found = cell_classes(study)
    lines += ["", "## Summary", "",
              f"The trend of a cell and class is taken over the sampled points of all its tables. The next five "
              f"columns give the change from {cold} to {hot} at each sampled point, as the least and the greatest "
              f"over the class's tables where the cell has more than one. The last three count every grid point of "
              f"the class by its direction from {cold} to {hot}.",
              "",
              _cells(["class", "cell", "tables", "trend at the sampled points", *POINTS[4:], *POINTS[:4], "grid ↑",
                      "grid ↓", "grid ·"]),
              _cells(["---", "---", "---:", "---"] + ["---:"] * 8)]
    for cell_class in found:
        # A capacitance has the same point under every sample name, so the names are taken before distinct().
        every = [point for table in cell_class.tables for point in table.samples()]
        ranges = [span_text([point.change(0, 2) for point in every if point.point == name], cell_class.constraint)
                  for name in (POINTS[4], *POINTS[:4])]
        directions = Counter(point.direction for point in cell_class.grid())
        lines.append(_cells([cell_class.class_name, cell_class.cell, len(cell_class.tables),
                             trend_text(cell_class.samples()), *ranges, directions[UP], directions[DOWN],
                             directions[FLAT]]))
    if not found:
        lines.append("No table falls in a class.")

    # SAMPLED POINTS OFF THE TREND
    lines += ["", "## Sampled points off the trend of their class", ""]
    rows = [_point_row(point, cell_class.class_name, point.label) for cell_class in found
            for point in off_trend(cell_class.samples())]
    if rows:
        lines += ["These sampled points have a trend other than the most common one of their cell and class.", "",
                  *_point_header(study, "class", "table"), *rows]
    else:
        lines.append("Every sampled point of a cell and class has the same trend.")

    # SIGN CHANGES
    lines += ["", "## Sign changes across the table", ""]
    changing = [table for table in study.tables if table.sign_changes]
    if changing:
        lines += [f"These tables rise from {cold} to {hot} at some grid points and fall at others, or take more "
                  "than one course over the two steps (flat points aside). For each we name the points of the "
                  f"smaller of the rising and the falling sets from {cold} to {hot} (the falling set on a tie), "
                  "and the points of every course but the most common one. The sampled points follow, then the "
                  f"whole grid with the change from {cold} to {hot} and the two steps.", ""]
        for table in changing:
            lines += _sign_change(study, table)
    else:
        lines += [f"No table changes sign across its grid. At every grid point of a table the value moves from "
                  f"{cold} to {hot} the same way or stays within the band, and every point that is not flat "
                  "takes the same course over the two steps.", ""]

    # NOT COMPARED
    lines += ["## Not compared", ""]
    if study.outside:
        lines += ["These tables fall in no class:", ""]
        lines += [f"- {label}" for label in study.outside]
    else:
        lines.append("Every table taken falls in a class.")
    lines.append("")
    if study.set_aside:
        lines += ["When tables set aside for the unconditioned table of their arc:", "",
                  "| cell | pin | when tables |", "|---|---|---:|"]
        lines += [_cells([cell, pin, count]) for (cell, pin), count in study.set_aside.items()]
    else:
        lines.append("No when table was set aside.")
    return "\n".join(lines) + "\n"


# COMMAND

def run_temperature_trend(cold_path, room_path, hot_path, out, command: str, stream=None) -> int:
    stream = stream or sys.stderr
    try:
        libraries = [read_trend_library(path, condition)
                     for path, condition in zip((cold_path, room_path, hot_path), CONDITIONS)]
        text = markdown(compare_temperatures(libraries), command)
    except (LibertyError, CornerRatioError, TrendError) as error:
        print(f"python -m adkin temperature-trend: {error}", file=stream)
        return 1
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    print(out)
    return 0
