from __future__ import annotations

import math
import numbers
import re
from pathlib import Path
from typing import Iterable

from adkin.liberty.model import (
    ComplexAttribute, Group, LibertyError, SimpleAttribute, complex_attribute, format_number, group,
    simple_attribute,
)
from adkin.liberty.parse import parse_text, read_text

# KEPT ITEMS
SIMPLE_ITEMS = (
    "delay_model",
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
    "default_operating_conditions",
)
COMPLEX_ITEMS = ("capacitive_load_unit",)
REPEATED_ITEMS = ("voltage_map",)

# MEASUREMENT CONVENTIONS
DELAY_THRESHOLDS = (
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
)
SLEW_LOWER_THRESHOLDS = ("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise")
SLEW_UPPER_THRESHOLDS = ("slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")

FIRST_CELL = re.compile(r"^[ \t]*(cell)[ \t]*\(", re.MULTILINE)

# HEADER ITEMS THAT GIVE THE TABLES THEIR MEANING
# Cells from two files may only stand under one header where these agree (merge, shipped families).
TABLE_MEANING = (
    "delay_model",
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "capacitive_load_unit",
    *DELAY_THRESHOLDS, *SLEW_LOWER_THRESHOLDS, *SLEW_UPPER_THRESHOLDS, "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
)


# READING

def _kept(item, templates: set[str]) -> bool:
    if isinstance(item, SimpleAttribute):
        return item.name in SIMPLE_ITEMS
    if isinstance(item, ComplexAttribute):
        return item.name in COMPLEX_ITEMS or item.name in REPEATED_ITEMS
    if item.kind == "lu_table_template":
        return item.name in templates
    return item.kind == "operating_conditions"


def _require(library: Group, path: Path, templates: list[str]) -> None:
    for name in SIMPLE_ITEMS + COMPLEX_ITEMS:
        found = library.attributes(name)
        if not found:
            raise LibertyError(f"{path}: the header has no {name} attribute")
        if len(found) > 1:
            raise LibertyError(f"{path}: the header has {len(found)} {name} attributes, expected one")
        shape = SimpleAttribute if name in SIMPLE_ITEMS else ComplexAttribute
        if not isinstance(found[0], shape):
            form = f"{name} : value;" if shape is SimpleAttribute else f"{name} (...);"
            raise LibertyError(f"{path}: {name} is not written as '{form}'")

    if not library.attributes("voltage_map"):
        raise LibertyError(f"{path}: the header has no voltage_map")

    conditions = library.groups("operating_conditions")
    if len(conditions) != 1:
        raise LibertyError(
            f"{path}: the header has {len(conditions)} operating_conditions groups, expected one")

    for name in templates:
        count = len(library.groups("lu_table_template", name))
        if count == 0:
            raise LibertyError(f"{path}: the header has no lu_table_template ({name})")
        if count > 1:
            raise LibertyError(
                f"{path}: the header has {count} lu_table_template ({name}) groups, expected one")


def _parse_header(path: Path) -> Group:
    text = read_text(path)

    # Cut at the first cell and let the parser close the library group there.
    cell = FIRST_CELL.search(text)
    if cell:
        return parse_text(text[:cell.start(1)], str(path), close_library=True)
    return parse_text(text, str(path))


def read_header(lib_path: str | Path, templates: Iterable[str], library_name: str) -> Group:
    path = Path(lib_path)
    if isinstance(templates, str):
        raise LibertyError(f"templates must be a list of lu_table_template names, got {templates!r}")
    templates = list(templates)
    library = _parse_header(path)

    _require(library, path, templates)
    wanted = set(templates)
    return group("library", library_name, items=[
        item for item in library.items if _kept(item, wanted)
    ])


# CHECKING

def _number(owner: Group, name: str) -> float:
    text = owner.value(name)
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{owner.title}: {name} is {text!r}, not a number") from None


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def _expect(label: str, found: float, wanted: float, source: str) -> None:
    if not _same(found, wanted):
        raise LibertyError(
            f"{label} is {format_number(found)} in the header, but {source} is {format_number(wanted)}")


def _condition(label: str, x) -> float:
    if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
        raise LibertyError(f"{label} must be a finite number, got {x!r}")
    return float(x)


def check_header(header: Group, vdd: float, temp_c: float) -> None:
    vdd = _condition("vdd", vdd)
    temp_c = _condition("temp_c", temp_c)

    # Corner voltage and temperature
    _expect("nom_voltage", _number(header, "nom_voltage"), vdd, "the condition's vdd")
    _expect("nom_temperature", _number(header, "nom_temperature"), temp_c, "the condition's temp_c")

    supplies = [item for item in header.attributes("voltage_map")
                if isinstance(item, ComplexAttribute) and item.texts[:1] == ("VDD",)]
    if len(supplies) != 1:
        raise LibertyError(f"the header has {len(supplies)} voltage_map entries for VDD, expected one")
    if len(supplies[0].values) != 2:
        raise LibertyError(f"voltage_map {supplies[0].texts} must hold a supply name and a voltage")
    try:
        supply = float(supplies[0].values[1].text)
    except ValueError:
        raise LibertyError(f"voltage_map (VDD, {supplies[0].values[1].text}) has no number") from None
    _expect("voltage_map (VDD)", supply, vdd, "the condition's vdd")

    conditions = header.group("operating_conditions")
    label = f"operating_conditions ({conditions.name})"
    _expect(f"{label} voltage", _number(conditions, "voltage"), vdd, "the condition's vdd")
    _expect(f"{label} temperature", _number(conditions, "temperature"), temp_c,
            "the condition's temp_c")
    default = header.value("default_operating_conditions")
    if default != conditions.name:
        raise LibertyError(
            f"default_operating_conditions is {default}, but the header holds {label}")

    # Measurement units
    time_unit = header.value("time_unit")
    if time_unit != "1ps":
        raise LibertyError(f"time_unit is {time_unit!r} in the header, but delays are measured in '1ps'")
    load_unit = header.values("capacitive_load_unit")
    try:
        scale = float(load_unit[0]) if len(load_unit) == 2 else math.nan
    except ValueError:
        scale = math.nan
    if len(load_unit) != 2 or load_unit[1] != "ff" or not _same(scale, 1.0):
        raise LibertyError(
            f"capacitive_load_unit is ({','.join(load_unit)}) in the header, "
            f"but loads are measured in (1,ff)")

    # Measurement thresholds
    for name in DELAY_THRESHOLDS:
        _expect(name, _number(header, name), 50, "the measurement threshold")
    for name in SLEW_LOWER_THRESHOLDS:
        _expect(name, _number(header, name), 10, "the measurement threshold")
    for name in SLEW_UPPER_THRESHOLDS:
        _expect(name, _number(header, name), 90, "the measurement threshold")

    # Slews are written exactly as measured from 10 % to 90 %, so the library
    # must not scale them.
    _expect("slew_derate_from_library", _number(header, "slew_derate_from_library"), 1,
            "the measured slew scale")


# CONDITIONS THE KIT SHIPS NO FILE FOR

def operating_conditions_name(vdd: float, temp_c: float) -> str:
    """The kit's own form, PVT_0P7V_25C, PVT_0P77V_0C, PVT_0P63V_100C; a temperature below zero
    takes M, as the condition-set names do (PVT_0P63V_M40C)."""
    vdd = _condition("vdd", vdd)
    temp_c = _condition("temp_c", temp_c)
    if vdd <= 0:
        raise LibertyError(f"vdd must be above 0 V, got {vdd!r}")
    sign = "M" if temp_c < 0 else ""
    return f"PVT_{format_number(vdd).replace('.', 'P')}V_{sign}{format_number(abs(temp_c)).replace('.', 'P')}C"


def restate_conditions(header: Group, vdd: float, temp_c: float) -> Group:
    """The header of a shipped file with its supply and temperature set to a condition the kit
    ships no file for: voltage_map (VDD), nom_voltage, nom_temperature, the operating conditions
    (named as the kit names its own) and default_operating_conditions. Units, thresholds,
    templates and nom_process stay as shipped. check_header is to be run on the result."""
    vdd = _condition("vdd", vdd)
    temp_c = _condition("temp_c", temp_c)
    name = operating_conditions_name(vdd, temp_c)
    supplies = [item for item in header.attributes("voltage_map")
                if isinstance(item, ComplexAttribute) and item.texts[:1] == ("VDD",)]
    if len(supplies) != 1:
        raise LibertyError(f"the header has {len(supplies)} voltage_map entries for VDD, expected one")
    if len(header.groups("operating_conditions")) != 1:
        raise LibertyError(f"the header has {len(header.groups('operating_conditions'))} "
                           "operating_conditions groups, expected one")
    for label in ("nom_voltage", "nom_temperature", "default_operating_conditions"):
        header.value(label)
    replaced = {
        "nom_voltage": simple_attribute("nom_voltage", vdd),
        "nom_temperature": simple_attribute("nom_temperature", temp_c),
        "default_operating_conditions": simple_attribute("default_operating_conditions", name),
    }
    items = []
    for item in header.items:
        if isinstance(item, SimpleAttribute) and item.name in replaced:
            items.append(replaced[item.name])
        elif item is supplies[0]:
            items.append(complex_attribute("voltage_map", "VDD", vdd))
        elif isinstance(item, Group) and item.kind == "operating_conditions":
            for label in ("voltage", "temperature"):
                item.value(label)
            kept = []
            for entry in item.items:
                if isinstance(entry, SimpleAttribute) and entry.name == "voltage":
                    entry = simple_attribute("voltage", vdd)
                elif isinstance(entry, SimpleAttribute) and entry.name == "temperature":
                    entry = simple_attribute("temperature", temp_c)
                kept.append(entry)
            items.append(group("operating_conditions", name, items=kept))
        else:
            items.append(item)
    return Group(header.kind, header.names, items)


# AGREEMENT OF TWO SHIPPED FILES

def _texts(item) -> tuple[str, ...]:
    return (item.value.text,) if isinstance(item, SimpleAttribute) else item.texts


def _agreeing_entries(library: Group, path: Path) -> dict[str, tuple[str, ...]]:
    """Label and value texts of every item that must agree, each given at most once."""
    entries = {}
    for name in TABLE_MEANING:
        for item in library.attributes(name):
            if name in entries:
                raise LibertyError(f"{path}: the header gives {name} twice")
            entries[name] = _texts(item)
    return entries


def _same_texts(a: tuple[str, ...], b: tuple[str, ...]) -> bool:
    """Numbers are compared as numbers, so 0.7 and 0.70 agree; quoting is ignored."""
    if len(a) != len(b):
        return False
    for first, second in zip(a, b):
        try:
            if float(first) != float(second):
                return False
        except ValueError:
            if first != second:
                return False
    return True


def check_agreement(reference_path: str | Path, other_path: str | Path) -> None:
    """Units, thresholds, derate and nominal PVT of the other shipped file must be those of the
    reference, so that cells from both can stand under the reference header. Operating-condition
    names and template loads are not compared: the SIMPLE RVT FF file is a later release that
    renames its operating conditions and gives each table its own index."""
    reference_path, other_path = Path(reference_path), Path(other_path)
    reference = _agreeing_entries(_parse_header(reference_path), reference_path)
    other = _agreeing_entries(_parse_header(other_path), other_path)
    for label in TABLE_MEANING:
        first, second = reference.get(label), other.get(label)
        if first is None or second is None or not _same_texts(first, second):
            shown = [", ".join(texts) if texts is not None else "not given" for texts in (first, second)]
            raise LibertyError(f"{label} is {shown[0]} in {reference_path} but {shown[1]} in {other_path}")
