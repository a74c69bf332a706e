from __future__ import annotations

import gzip
import math
import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path
from typing import Iterable, Sequence

from adkin.liberty.header import TABLE_MEANING
from adkin.liberty.model import ComplexAttribute, Group, LibertyError, SimpleAttribute, Value
from adkin.liberty.parse import parse_file
from adkin.liberty.tokens import NAME, NUMBER, QUOTED_TEXT, bare_ok
from adkin.liberty.write import write_library

RELATIVE_TOLERANCE = 1e-9


# FILES

def read_library(path: str | Path) -> Group:
    return parse_file(path)


def save_library(library: Group, path: str | Path, generated_by: str) -> Path:
    """A name ending in .gz is written gzip-compressed."""
    path = Path(path)
    text = write_library(library, generated_by)
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.suffix == ".gz":
        with gzip.open(path, "wt", encoding="utf-8") as stream:
            stream.write(text)
    else:
        path.write_text(text, encoding="utf-8")
    return path


# COPIES

def _copy(group: Group) -> Group:
    # Attributes and values are frozen, so only the groups need new objects.
    return Group(group.kind, group.names,
                 [_copy(item) if isinstance(item, Group) else item for item in group.items])


def _copy_item(item):
    return _copy(item) if isinstance(item, Group) else item


def _is_cell(item) -> bool:
    return isinstance(item, Group) and item.kind == "cell"


def _cells(library: Group) -> list[Group]:
    return [item for item in library.items if _is_cell(item)]


# SUBSET AND SPLIT

def subset(library: Group, patterns: Iterable[str]) -> Group:
    """Header and the cells matching any of the fnmatch patterns (case-sensitive), in library order."""
    patterns = list(patterns)
    if not patterns:
        raise LibertyError(f"{library.title}: no cell patterns given")

    names = [cell.name for cell in _cells(library)]
    unmatched = [pattern for pattern in patterns
                 if not any(fnmatchcase(name, pattern) for name in names)]
    if unmatched:
        listed = ", ".join(repr(pattern) for pattern in unmatched)
        raise LibertyError(f"no cell of {library.title} matches {listed}")

    kept = [_copy_item(item) for item in library.items
            if not _is_cell(item) or any(fnmatchcase(item.name, pattern) for pattern in patterns)]
    return Group(library.kind, library.names, kept)


def split(library: Group) -> list[Group]:
    """One library per cell, each holding the whole header."""
    cells = _cells(library)
    if not cells:
        raise LibertyError(f"{library.title} has no cells to split")

    seen = set()
    for cell in cells:
        if cell.name in seen:
            raise LibertyError(f"cell {cell.name} appears twice in {library.title}")
        seen.add(cell.name)

    return [
        Group(library.kind, library.names,
              [_copy_item(item) for item in library.items if not _is_cell(item) or item is cell])
        for cell in cells
    ]


# MERGE

def _is_meaning(name: str) -> bool:
    return name in TABLE_MEANING


def _same_text(a: str, b: str) -> bool:
    if NUMBER.fullmatch(a) and NUMBER.fullmatch(b):
        return math.isclose(float(a), float(b), rel_tol=RELATIVE_TOLERANCE, abs_tol=0.0)
    return a == b


def _same_attributes(a: list, b: list) -> bool:
    """Quoting is ignored, and numbers are compared as numbers."""
    if len(a) != len(b):
        return False
    for first, second in zip(a, b):
        if type(first) is not type(second):
            return False
        first_texts = (first.value.text,) if isinstance(first, SimpleAttribute) else first.texts
        second_texts = (second.value.text,) if isinstance(second, SimpleAttribute) else second.texts
        if len(first_texts) != len(second_texts):
            return False
        if not all(_same_text(x, y) for x, y in zip(first_texts, second_texts)):
            return False
    return True


def _liberty_text(value: Value) -> str:
    return f'"{value.text}"' if value.quoted else value.text


def _shown(attributes: list) -> str:
    if not attributes:
        return "not given"
    shown = []
    for attribute in attributes:
        if isinstance(attribute, SimpleAttribute):
            shown.append(_liberty_text(attribute.value))
        else:
            shown.append("(" + ", ".join(_liberty_text(value) for value in attribute.values) + ")")
    return " and ".join(shown)


def _check_meaning(libraries: list[tuple[str, Group]]) -> None:
    names = []
    for _, library in libraries:
        for item in library.items:
            if isinstance(item, (SimpleAttribute, ComplexAttribute)) and _is_meaning(item.name):
                if item.name not in names:
                    names.append(item.name)

    first_source, first = libraries[0]
    for name in names:
        expected = first.attributes(name)
        for source, library in libraries[1:]:
            found = library.attributes(name)
            if not _same_attributes(expected, found):
                raise LibertyError(f"{name} differs: {_shown(expected)} in {first_source}, "
                                   f"{_shown(found)} in {source}")


def _keyed(library: Group) -> list[tuple[tuple, str, object]]:
    """Header groups, voltage_map and define entries under a key that
    identifies them across libraries. Repeats under one key (the rise and
    fall normalized_driver_waveform share a name) are told apart by order."""
    entries = []
    counts: dict[tuple, int] = {}
    for item in library.items:
        if _is_cell(item):
            continue
        if isinstance(item, Group):
            base = ("group", item.kind, tuple(value.text for value in item.names))
            label = item.title
        elif isinstance(item, ComplexAttribute) and item.name == "voltage_map" and item.values:
            base = ("voltage_map", item.values[0].text)
            label = f"voltage_map ({item.values[0].text})"
        elif isinstance(item, ComplexAttribute) and item.name == "define" and len(item.values) >= 2:
            base = ("define", item.values[0].text, item.values[1].text)
            label = f"define ({item.values[0].text}, {item.values[1].text})"
        else:
            continue

        count = counts.get(base, 0)
        counts[base] = count + 1
        if count:
            label = f"{label} (number {count + 1} of that name)"
        entries.append((base + (count,), label, item))
    return entries


def merge(libraries: Sequence[tuple[str, Group]], name: str | None = None) -> Group:
    """libraries holds (source, library) pairs, source being a label for
    messages such as the file path. The first library's header is kept, and
    where another header attribute differs outside the table units and
    thresholds the first library's value wins."""
    libraries = list(libraries)
    if not libraries:
        raise LibertyError("no libraries to merge")
    for source, library in libraries:
        if library.kind != "library":
            raise LibertyError(f"{source}: the top group is {library.title}, not a library")

    _check_meaning(libraries)

    # HEADER
    first_source, first = libraries[0]
    header = [_copy_item(item) for item in first.items if not _is_cell(item)]
    owners = {key: (first_source, item) for key, _, item in _keyed(first)}
    for source, library in libraries[1:]:
        for key, label, item in _keyed(library):
            if key not in owners:
                owners[key] = (source, item)
                header.append(_copy_item(item))
                continue
            owner, kept = owners[key]
            if item == kept:
                continue
            if isinstance(item, Group):
                raise LibertyError(f"{label} differs between {owner} and {source}")
            raise LibertyError(f"{label} differs: {_shown([kept])} in {owner}, {_shown([item])} in {source}")

    # CELLS
    cells = []
    owners_of_cells: dict[str, int] = {}
    for number, (source, library) in enumerate(libraries):
        for cell in _cells(library):
            if cell.name in owners_of_cells:
                owner = owners_of_cells[cell.name]
                where = f"twice in {source}" if owner == number else f"in both {libraries[owner][0]} and {source}"
                raise LibertyError(f"cell {cell.name} appears {where}")
            owners_of_cells[cell.name] = number
            cells.append(_copy(cell))

    names = (Value(name),) if name is not None else first.names
    return Group("library", names, header + cells)


# PATHS

@dataclass(frozen=True)
class _Step:
    text: str
    kind: str
    glob: str | None
    conditions: tuple[tuple[str, str], ...]

    @property
    def selects_groups(self) -> bool:
        return self.glob is not None or bool(self.conditions)


STEP = re.compile(r"(?P<kind>[^()\[\]]+)(?:\((?P<glob>[^()]*)\))?(?P<conditions>(?:\[[^\[\]]*\])*)")
CONDITION = re.compile(r"\[([^\[\]]*)\]")


def _elements(path: str) -> list[str]:
    elements = []
    depth = 0
    start = 0
    for index, character in enumerate(path):
        if character in "([":
            depth += 1
        elif character in ")]":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"garbled path {path!r}: {character!r} at {index} closes nothing")
        elif character == "/" and depth == 0:
            elements.append(path[start:index])
            start = index + 1
    if depth:
        raise LibertyError(f"garbled path {path!r}: a bracket is never closed")
    elements.append(path[start:])
    return elements


def _step(text: str, path: str) -> _Step:
    element = text.strip()
    if not element:
        raise LibertyError(f"garbled path {path!r}: empty element")
    match = STEP.fullmatch(element)
    if not match:
        raise LibertyError(f"garbled path {path!r}: cannot read {element!r}")
    kind = match["kind"]
    if not NAME.fullmatch(kind):
        raise LibertyError(f"garbled path {path!r}: {kind!r} is not a Liberty name")

    conditions = []
    for condition in CONDITION.findall(match["conditions"]):
        attribute, equals, value = condition.partition("=")
        if not equals:
            raise LibertyError(f"garbled path {path!r}: [{condition}] is not [attribute=value]")
        if not NAME.fullmatch(attribute):
            raise LibertyError(f"garbled path {path!r}: {attribute!r} is not an attribute name")
        conditions.append((attribute, value))
    return _Step(element, kind, match["glob"], tuple(conditions))


def _steps(path: str) -> list[_Step]:
    return [_step(element, path) for element in _elements(path)]


def _group_steps(steps: list[_Step], path: str) -> None:
    for step in steps:
        if not step.selects_groups:
            raise LibertyError(f"path {path!r}: {step.text!r} must select groups, "
                               f"as {step.kind}(name) or {step.kind}[attribute=value]")


def _matches(item, step: _Step) -> bool:
    if not isinstance(item, Group) or item.kind != step.kind:
        return False
    if step.glob is not None and not fnmatchcase(item.name, step.glob):
        return False
    return all(
        any(isinstance(child, SimpleAttribute) and child.name == attribute and child.value.text == value
            for child in item.items)
        for attribute, value in step.conditions
    )


def _nothing(path: str, steps: list[_Step], number: int) -> LibertyError:
    under = "/".join(step.text for step in steps[:number]) or "the library"
    return LibertyError(f"path {path!r}: nothing matches {steps[number].text!r} under {under}")


def _walk(library: Group, steps: list[_Step], path: str) -> list[Group]:
    groups = [library]
    for number, step in enumerate(steps):
        groups = [child for parent in groups for child in parent.items if _matches(child, step)]
        if not groups:
            raise _nothing(path, steps, number)
    return groups


def select(library: Group, path: str) -> list[Group]:
    """The groups themselves, not copies."""
    steps = _steps(path)
    _group_steps(steps, path)
    return _walk(library, steps, path)


def set_attribute(library: Group, path: str, value: str, quoted: bool | None = None) -> int:
    """Edits the library in place and returns the number of attributes written.
    Text that is no bare Liberty token is quoted. An attribute that is
    replaced keeps its quoting unless quoted is given or the text needs quotes."""
    steps = _steps(path)
    *group_steps, last = steps
    _group_steps(group_steps, path)
    if last.selects_groups:
        raise LibertyError(f"path {path!r} must end in an attribute name, not {last.text!r}")
    name = last.kind

    needs_quotes = not bare_ok(value)
    if needs_quotes and quoted is False:
        raise LibertyError(f"{name} : {value!r} must be quoted in Liberty")
    if (needs_quotes or quoted) and not QUOTED_TEXT.fullmatch(value):
        raise LibertyError(f"{name} : {value!r} holds an unescaped '\"' or ends in '\\'")

    # Check every group before the first edit, so that an error leaves the library as it was.
    groups = _walk(library, group_steps, path)
    for group in groups:
        if any(isinstance(item, ComplexAttribute) and item.name == name for item in group.items):
            raise LibertyError(f"path {path!r}: {name} is a complex attribute in {group.title}, "
                               f"not 'name : value'")

    count = 0
    for group in groups:
        replaced = False
        for index, item in enumerate(group.items):
            if isinstance(item, SimpleAttribute) and item.name == name:
                keep = item.value.quoted if quoted is None else quoted
                group.items[index] = SimpleAttribute(name, Value(value, keep or needs_quotes))
                replaced = True
                count += 1
        if not replaced:
            group.items.append(SimpleAttribute(name, Value(value, needs_quotes if quoted is None else quoted)))
            count += 1
    return count


def drop(library: Group, path: str) -> int:
    """Edits the library in place and returns the number of items removed.
    A last element kind(glob) or kind[attribute=value] removes groups, a bare
    name removes the simple and complex attributes of that name."""
    steps = _steps(path)
    *group_steps, last = steps
    _group_steps(group_steps, path)
    parents = _walk(library, group_steps, path)

    if last.selects_groups:
        def doomed(item):
            return _matches(item, last)
    else:
        def doomed(item):
            return isinstance(item, (SimpleAttribute, ComplexAttribute)) and item.name == last.kind

    count = 0
    for parent in parents:
        kept = [item for item in parent.items if not doomed(item)]
        count += len(parent.items) - len(kept)
        parent.items[:] = kept
    if not count:
        raise _nothing(path, steps, len(steps) - 1)
    return count
