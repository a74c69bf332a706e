from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field
from typing import Iterable, Sequence, Union

import numpy as np


class LibertyError(ValueError):
    pass


# TREE

@dataclass(frozen=True)
class Value:
    text: str
    quoted: bool = False


@dataclass(frozen=True)
class SimpleAttribute:
    name: str
    value: Value


@dataclass(frozen=True)
class ComplexAttribute:
    name: str
    values: tuple[Value, ...]

    @property
    def texts(self) -> tuple[str, ...]:
        return tuple(value.text for value in self.values)


@dataclass
class Group:
    kind: str
    names: tuple[Value, ...] = ()
    items: list[Item] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.names[0].text if self.names else ""

    @property
    def title(self) -> str:
        return f"{self.kind} ({', '.join(value.text for value in self.names)})"

    def add(self, item: Item) -> Item:
        self.items.append(item)
        return item

    def groups(self, kind: str, name: str | None = None) -> list[Group]:
        return [
            item for item in self.items
            if isinstance(item, Group) and item.kind == kind
            and (name is None or item.name == name)
        ]

    def group(self, kind: str, name: str | None = None) -> Group:
        found = self.groups(kind, name)
        if not found:
            wanted = kind if name is None else f"{kind} ({name})"
            raise LibertyError(f"{self.title} has no {wanted} group")
        return found[0]

    def attributes(self, name: str) -> list[SimpleAttribute | ComplexAttribute]:
        return [
            item for item in self.items
            if isinstance(item, (SimpleAttribute, ComplexAttribute)) and item.name == name
        ]

    def attribute(self, name: str) -> SimpleAttribute | ComplexAttribute:
        found = self.attributes(name)
        if not found:
            raise LibertyError(f"{self.title} has no {name} attribute")
        return found[0]

    def value(self, name: str) -> str:
        attribute = self.attribute(name)
        if not isinstance(attribute, SimpleAttribute):
            raise LibertyError(f"{self.title}: {name} is a complex attribute, not 'name : value'")
        return attribute.value.text

    def values(self, name: str) -> tuple[str, ...]:
        attribute = self.attribute(name)
        if not isinstance(attribute, ComplexAttribute):
            raise LibertyError(f"{self.title}: {name} is a simple attribute, not 'name (...)'")
        return attribute.texts


Item = Union[SimpleAttribute, ComplexAttribute, Group]
Plain = Union[str, numbers.Real, Value]


# BUILDERS

def format_number(x: numbers.Real) -> str:
    """Six significant digits. Magnitudes from 1e-4 up to below 1e6 come out
    as plain decimals, anything outside that in exponent form."""
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise LibertyError(f"format_number needs a real number, got {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise LibertyError(f"cannot write {x} as a Liberty number")
    if x == 0:
        return "0"
    return f"{x:.6g}"


def _as_value(value: Plain) -> Value:
    if isinstance(value, Value):
        return value
    if isinstance(value, str):
        return Value(value)
    return Value(format_number(value))


def quoted(text: str) -> Value:
    return Value(text, quoted=True)


def simple_attribute(name: str, value: Plain, quoted: bool = False) -> SimpleAttribute:
    value = _as_value(value)
    if quoted:
        value = Value(value.text, quoted=True)
    return SimpleAttribute(name, value)


def complex_attribute(name: str, *values: Plain) -> ComplexAttribute:
    return ComplexAttribute(name, tuple(_as_value(value) for value in values))


def group(kind: str, *names: Plain, items: Iterable[Item] = ()) -> Group:
    return Group(kind, tuple(_as_value(name) for name in names), list(items))


# LOOKUP TABLES

def _numbers(label: str, data, dimensions: int) -> np.ndarray:
    try:
        array = np.asarray(data)
    except ValueError:
        raise LibertyError(f"{label} is not a rectangular array of numbers") from None
    if array.dtype.kind not in "iuf":
        raise LibertyError(f"{label} holds {array.dtype} entries, not numbers")
    if array.ndim != dimensions:
        raise LibertyError(f"{label} has {array.ndim} dimensions, expected {dimensions}")
    array = array.astype(float)
    bad = np.argwhere(~np.isfinite(array))
    if len(bad):
        where = ", ".join(str(int(i)) for i in bad[0])
        raise LibertyError(f"{label}[{where}] is {array[tuple(bad[0])]}")
    return array


def _index(label: str, data) -> list[str]:
    points = _numbers(label, data, 1)
    if len(points) == 0:
        raise LibertyError(f"{label} is empty")

    # Compare the written text, because two points closer than six digits
    # would otherwise collapse into one repeated entry.
    texts = [format_number(point) for point in points]
    for i in range(1, len(texts)):
        if float(texts[i]) <= float(texts[i - 1]):
            raise LibertyError(
                f"{label} must increase, but entry {i} ({texts[i]}) follows {texts[i - 1]}")
    return texts


def _row(entries: Iterable[float]) -> Value:
    return quoted(", ".join(format_number(entry) for entry in entries))


def table(kind: str, template: str, index_1: Sequence[float], index_2: Sequence[float],
          values) -> Group:
    """Row i of values holds the entries for index_1[i] across index_2."""
    label = f"{kind} ({template})"
    index_1_texts = _index(f"{label} index_1", index_1)
    index_2_texts = _index(f"{label} index_2", index_2)
    array = _numbers(f"{label} values", values, 2)
    expected = (len(index_1_texts), len(index_2_texts))
    if array.shape != expected:
        raise LibertyError(
            f"{label} values has shape {array.shape}, expected {expected} "
            f"(rows for index_1, columns for index_2)")

    return group(kind, template, items=[
        complex_attribute("index_1", quoted(", ".join(index_1_texts))),
        complex_attribute("index_2", quoted(", ".join(index_2_texts))),
        complex_attribute("values", *(_row(row) for row in array)),
    ])


def table_template(name: str, variable_1: str, variable_2: str, index_1: Sequence[float],
                   index_2: Sequence[float]) -> Group:
    label = f"lu_table_template ({name})"
    return group("lu_table_template", name, items=[
        simple_attribute("variable_1", variable_1),
        simple_attribute("variable_2", variable_2),
        complex_attribute("index_1", quoted(", ".join(_index(f"{label} index_1", index_1)))),
        complex_attribute("index_2", quoted(", ".join(_index(f"{label} index_2", index_2)))),
    ])


def table_one_axis(kind: str, template: str, index_1: Sequence[float], values) -> Group:
    label = f"{kind} ({template})"
    index_1_texts = _index(f"{label} index_1", index_1)
    array = _numbers(f"{label} values", values, 1)
    if len(array) != len(index_1_texts):
        raise LibertyError(
            f"{label} values has {len(array)} entries, expected {len(index_1_texts)} for index_1")

    return group(kind, template, items=[
        complex_attribute("index_1", quoted(", ".join(index_1_texts))),
        complex_attribute("values", _row(array)),
    ])
