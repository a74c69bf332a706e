from pathlib import Path

from . import kit
from .char import DELAY_TABLES
from .liberty.header import check_header, read_header
from .liberty.model import group, simple_attribute, table
from .liberty.write import write_library

DELAY_TEMPLATE = "delay_template_7x7"
TEMPLATES = [DELAY_TEMPLATE]


def header_for(conditions, library_name):
    header = read_header(kit.shipped_liberty(conditions), TEMPLATES, library_name)
    check_header(header, conditions.vdd, conditions.temp_c)
    return header


def _index(template, name):
    (text,) = template.values(name)
    return [float(entry) for entry in text.split(",")]


def delay_index(header):
    """index_1 (input slew, ps) and index_2 (load, fF) of the shipped delay template."""
    template = header.group("lu_table_template", DELAY_TEMPLATE)
    return _index(template, "index_1"), _index(template, "index_2")


# CELL GROUPS
def _pin(name, spec, capacitance, max_transition_ps):
    pin = group("pin", name)
    pin.add(simple_attribute("direction", spec["direction"]))
    if spec.get("clock"):
        pin.add(simple_attribute("clock", "true"))
    if "function" in spec:
        pin.add(simple_attribute("function", spec["function"], quoted=True))
    pin.add(simple_attribute("related_power_pin", "VDD"))
    pin.add(simple_attribute("related_ground_pin", "VSS"))
    if spec["direction"] == "input":
        pin.add(simple_attribute("max_transition", max_transition_ps))
        if name in capacitance:
            total, rise, fall = capacitance[name]
            pin.add(simple_attribute("capacitance", total))
            pin.add(simple_attribute("rise_capacitance", rise))
            pin.add(simple_attribute("fall_capacitance", fall))
    return pin


def _timing(arc, rows, index_1, index_2):
    timing = group("timing")
    timing.add(simple_attribute("related_pin", arc["related_pin"], quoted=True))
    timing.add(simple_attribute("timing_sense", arc["timing_sense"]))
    timing.add(simple_attribute("timing_type", arc["timing_type"]))
    for kind in DELAY_TABLES:
        timing.add(table(kind, DELAY_TEMPLATE, index_1, index_2, rows[kind]))
    return timing


def cell_group(result, index_1, index_2):
    spec = result.spec
    cell = group("cell", spec.name)
    cell.add(simple_attribute("area", result.area_um2))
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        cell.add(group("pg_pin", supply, items=[simple_attribute("pg_type", kind),
                                                 simple_attribute("voltage_name", supply, quoted=True)]))
    if spec.ff:
        cell.add(group("ff", *spec.ff["variables"], items=[
            simple_attribute("clocked_on", spec.ff["clocked_on"], quoted=True),
            simple_attribute("next_state", spec.ff["next_state"], quoted=True)]))

    max_transition_ps = max(index_1)
    for name, pin_spec in spec.pins.items():
        pin = _pin(name, pin_spec, result.capacitance, max_transition_ps)
        for arc in spec.arcs:
            key = (arc["pin"], arc["related_pin"])
            if arc["pin"] == name and key in result.tables:
                pin.add(_timing(arc, result.tables[key], index_1, index_2))
        cell.add(pin)
    return cell


def build_library(cell_results, header):
    """The header read by header_for, with one cell group per result appended."""
    index_1, index_2 = delay_index(header)
    for result in cell_results:
        header.add(cell_group(result, index_1, index_2))
    return header


def write_library_file(library, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write_library(library, command))
    return path
