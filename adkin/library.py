import copy
from pathlib import Path

from . import kit
from .cell import DELAY_TABLES, EDGE_TABLES, CellError, shipped_family, statetable_rows
from .conditions import KIT_CORNERS
from .liberty.header import check_agreement, check_header, read_header, restate_conditions
from .liberty.model import LibertyError, group, quoted, simple_attribute, table, table_template
from .liberty.parse import parse_file
from .liberty.roundtrip import OWN_FIRST_LINE
from .liberty.write import write_library

DELAY_TEMPLATE = "delay_template_7x7"
SHIPPED_CONSTRAINT_TEMPLATE = "constraint_template_7x7"
TEMPLATES = [DELAY_TEMPLATE, SHIPPED_CONSTRAINT_TEMPLATE]
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")


def header_for(conditions, library_name, families=None):
    """The header of the process's shipped SEQ file. Every other shipped family (by default each one
    the kit knows) must agree with it in units, thresholds and operating conditions, because its
    cells are written under this header. At a kit corner the shipped header must state the
    corner's supply and temperature as it is; at any other condition set (the kit ships no file
    there) they are re-stated to the condition's values, and checked again."""
    path = kit.shipped_liberty(conditions)
    header = read_header(path, TEMPLATES, library_name)
    if conditions not in KIT_CORNERS:
        header = restate_conditions(header, conditions.vdd, conditions.temp_c)
    check_header(header, conditions.vdd, conditions.temp_c)
    for family in kit.SHIPPED_FAMILIES if families is None else families:
        if family != "SEQ":
            check_agreement(path, kit.shipped_liberty(conditions, family))
    return header


def _index(template, name):
    (text,) = template.values(name)
    return [float(entry) for entry in text.split(",")]


def constraint_template(header, index_1, index_2):
    """Our constraint grid under the shipped template's axis order, which must be constrained pin
    first and related pin second."""
    shipped = header.group("lu_table_template", SHIPPED_CONSTRAINT_TEMPLATE)
    axes = (shipped.value("variable_1"), shipped.value("variable_2"))
    if axes != CONSTRAINT_AXES:
        raise LibertyError(f"lu_table_template ({SHIPPED_CONSTRAINT_TEMPLATE}) has axes {axes}, "
                           f"expected {CONSTRAINT_AXES}")
    return table_template(f"constraint_template_{len(index_1)}x{len(index_2)}", *axes, index_1, index_2)


def _table_index(table, templates, name, where):
    found = table.attributes(name)
    if found:
        return _index(table, name)
    if table.name not in templates:
        raise LibertyError(f"{where}: {table.title} has no {name} and no lu_table_template ({table.name})")
    return _index(templates[table.name], name)


def cell_delay_index(library, cell_name, where):
    """index_1 (input slew, ps) and index_2 (load, fF) shared by every delay and slew table of
    one cell of a shipped library. Grid points only; the values are never read."""
    cells = library.groups("cell", cell_name)
    if not cells:
        raise LibertyError(f"{where} has no cell {cell_name}, so its delay index cannot be taken")
    templates = {template.name: template for template in library.groups("lu_table_template")}
    found = set()
    for pin in cells[0].groups("pin"):
        for timing in pin.groups("timing"):
            for kind in DELAY_TABLES:
                for table_group in timing.groups(kind):
                    label = f"{where} {cell_name} pin {pin.name}"
                    found.add((tuple(_table_index(table_group, templates, "index_1", label)),
                               tuple(_table_index(table_group, templates, "index_2", label))))
    if len(found) != 1:
        raise LibertyError(f"{where}: the delay and slew tables of {cell_name} hold "
                           f"{len(found)} different indices, expected one")
    index_1, index_2 = found.pop()
    return list(index_1), list(index_2)


def shipped_delay_index(conditions, cells):
    """Each cell's own delay index, from the same cell in the corner's shipped file of its family."""
    libraries, indices = {}, {}
    for cell in cells:
        name = kit.full_name(cell)
        path = kit.shipped_liberty(conditions, shipped_family(name))
        if path not in libraries:
            libraries[path] = parse_file(path)
        indices[name] = cell_delay_index(libraries[path], name, path)
    return indices


# CELL GROUPS
PIN_FLAGS = ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin")
PIN_EXPRESSIONS = ("function", "state_function", "internal_node")
COMBINATIONAL_TYPES = ("combinational", "combinational_rise", "combinational_fall")


def _timing(related_pin, timing_type, tables, template, index_1, index_2, timing_sense=None, when=None,
            sdf_cond=None):
    timing = group("timing")
    timing.add(simple_attribute("related_pin", related_pin, quoted=True))
    if sdf_cond:
        timing.add(simple_attribute("sdf_cond", sdf_cond, quoted=True))
    if timing_sense:
        timing.add(simple_attribute("timing_sense", timing_sense))
    timing.add(simple_attribute("timing_type", timing_type))
    if when:
        timing.add(simple_attribute("when", when, quoted=True))
    for kind, rows in tables.items():
        timing.add(table(kind, template, index_1, index_2, rows))
    return timing


def _constraint_timing(related_pin, timing_type, rows, template, when=None, sdf_cond=None):
    tables = {kind: rows[kind] for kind in ("rise_constraint", "fall_constraint") if kind in rows}
    return _timing(related_pin, timing_type, tables, template.name, _index(template, "index_1"),
                   _index(template, "index_2"), when=when, sdf_cond=sdf_cond)


def greatest_of_when(tables):
    """The unconditioned table of a pin: point by point the greatest of its when tables."""
    if not tables:
        raise LibertyError("no when tables to take the greatest of")
    shapes = {(len(rows), tuple(len(row) for row in rows)) for rows in tables}
    if len(shapes) != 1:
        raise LibertyError(f"when tables of different shapes {sorted(shapes)}")
    return [[max(rows[i][j] for rows in tables) for j in range(len(tables[0][i]))]
            for i in range(len(tables[0]))]


def constraint_groups(result, pin_name, template):
    """Timing groups of one pin's constraints. Where a pin's tables are measured under when states,
    each is written with its when and sdf_cond, followed by the unconditioned table, which is the
    greatest of them and only written when every one of them was measured."""
    spec = result.spec
    entries = {(entry["pin"], entry.get("when")): entry for entry in spec.constraints}
    whens = {}
    for (pin, related_pin, timing_type, when), rows in result.constraints.items():
        if pin == pin_name and rows:
            whens.setdefault((related_pin, timing_type), set()).add(when is None)
    for (related_pin, timing_type), plain in whens.items():
        if plain == {True, False}:
            raise LibertyError(f"{spec.name} pin {pin_name} {timing_type} from {related_pin}: tables with a when "
                               f"and one without would give two unconditioned groups")
    groups = []
    done = set()
    for (pin, related_pin, timing_type, when), rows in result.constraints.items():
        if pin != pin_name or not rows or (related_pin, timing_type) in done:
            continue
        if when is None:
            groups.append(_constraint_timing(related_pin, timing_type, rows, template))
            continue
        done.add((related_pin, timing_type))
        measured = {key[3]: value for key, value in result.constraints.items()
                    if key[:3] == (pin, related_pin, timing_type) and value}
        for state, state_rows in measured.items():
            entry = entries[(pin, state)]
            groups.append(_constraint_timing(related_pin, timing_type, state_rows, template,
                                             when=entry["when"], sdf_cond=entry.get("sdf_cond")))
        wanted = [entry["when"] for entry in spec.constraints
                  if entry["pin"] == pin and entry.get("when") and timing_type in entry["timing_types"]]
        kinds = [kind for kind in ("rise_constraint", "fall_constraint")
                 if all(kind in measured.get(state, {}) for state in wanted)]
        if kinds:
            greatest = {kind: greatest_of_when([measured[state][kind] for state in wanted]) for kind in kinds}
            groups.append(_constraint_timing(related_pin, timing_type, greatest, template))
    return groups


def arc_timing_types(arc, where):
    """Timing type of each output edge the arc writes: one group for both, or one group per edge."""
    if ("timing_type" in arc) == ("timing_types" in arc):
        raise LibertyError(f"{where}: an arc needs exactly one of timing_type and timing_types")
    if "timing_type" in arc:
        return {edge: arc["timing_type"] for edge in EDGE_TABLES}
    unknown = set(arc["timing_types"]) - set(EDGE_TABLES)
    if unknown or not arc["timing_types"]:
        raise LibertyError(f"{where}: timing_types {arc['timing_types']} must name rise, fall or both")
    return {edge: arc["timing_types"][edge] for edge in EDGE_TABLES if edge in arc["timing_types"]}


def _edge_tables(arc, rows, where):
    """Timing type and tables of each measured edge of the arc. An edge must hold both its delay and
    its transition table or neither."""
    edges = {}
    for edge, timing_type in arc_timing_types(arc, where).items():
        held = [kind for kind in EDGE_TABLES[edge] if kind in rows]
        if len(held) == 1:
            (missing,) = [kind for kind in EDGE_TABLES[edge] if kind not in rows]
            when = f" when {arc['when']}" if arc.get("when") else ""
            raise LibertyError(f"{where}{when}: {held[0]} is measured but {missing} is missing")
        if held:
            edges[edge] = (timing_type, {kind: rows[kind] for kind in EDGE_TABLES[edge]})
    return edges


def _unconditioned_type(arcs, where):
    types = {"combinational" if timing_type in COMBINATIONAL_TYPES else timing_type
             for arc in arcs for timing_type in arc_timing_types(arc, where).values()}
    senses = {arc["timing_sense"] for arc in arcs}
    if len(types) != 1 or len(senses) != 1:
        raise LibertyError(f"{where}: when arcs of timing types {sorted(types)} and senses {sorted(senses)} "
                           f"have no one unconditioned group")
    return types.pop(), senses.pop()


def delay_groups(result, pin_name, index_1, index_2):
    """Timing groups of one output pin's arcs, one group per timing type. Where every arc from one
    related pin carries a when, they are followed by an unconditioned group holding, for each edge,
    the greatest of its when tables, and only for an edge whose when tables were all measured. Arcs
    from one related pin that mix when and plain arcs fail, because they have no one unconditioned group."""
    spec = result.spec
    groups = []
    for related_pin in dict.fromkeys(arc["related_pin"] for arc in spec.arcs if arc["pin"] == pin_name):
        where = f"{spec.name} {related_pin}->{pin_name}"
        arcs = [arc for arc in spec.arcs if (arc["pin"], arc["related_pin"]) == (pin_name, related_pin)]
        if len({bool(arc.get("when")) for arc in arcs}) > 1:
            raise LibertyError(f"{where}: arcs with a when and arcs without one have no one unconditioned group")
        measured = []
        for arc in arcs:
            edges = _edge_tables(arc, result.tables.get((pin_name, related_pin, arc.get("when")), {}), where)
            measured.append((arc, edges))
            for timing_type in dict.fromkeys(timing_type for timing_type, _ in edges.values()):
                tables = {kind: rows for edge_type, edge_tables in edges.values() if edge_type == timing_type
                          for kind, rows in edge_tables.items()}
                groups.append(_timing(related_pin, timing_type, tables, DELAY_TEMPLATE, index_1, index_2,
                                      timing_sense=arc["timing_sense"], when=arc.get("when"),
                                      sdf_cond=arc.get("sdf_cond")))

        # UNCONDITIONED GROUP
        if not all(arc.get("when") for arc in arcs):
            continue
        timing_type, timing_sense = _unconditioned_type(arcs, where)
        greatest = {}
        for edge, kinds in EDGE_TABLES.items():
            wanted = [edges for arc, edges in measured if edge in arc_timing_types(arc, where)]
            if wanted and all(edge in edges for edges in wanted):
                for kind in kinds:
                    greatest[kind] = greatest_of_when([edges[edge][1][kind] for edges in wanted])
        if greatest:
            groups.append(_timing(related_pin, timing_type, greatest, DELAY_TEMPLATE, index_1, index_2,
                                  timing_sense=timing_sense))
    return groups


def _check_tables(result):
    spec = result.spec
    arcs = {(arc["pin"], arc["related_pin"], arc.get("when")): arc for arc in spec.arcs}
    for key, rows in result.tables.items():
        if key not in arcs:
            raise LibertyError(f"{spec.name}: tables under {key} belong to no arc of the cell")
        edges = arc_timing_types(arcs[key], f"{spec.name} {key[1]}->{key[0]}")
        unknown = set(rows) - {kind for edge in edges for kind in EDGE_TABLES[edge]}
        if unknown:
            raise LibertyError(f"{spec.name}: tables under {key} hold kinds {sorted(unknown)} "
                               f"that are not of the arc's edges")


def _pin(name, spec, capacitance, max_transition_ps):
    unknown = set(spec) - {"direction", *PIN_FLAGS, *PIN_EXPRESSIONS}
    if unknown:
        raise LibertyError(f"pin {name}: cannot write {', '.join(sorted(unknown))}")
    pin = group("pin", name)
    pin.add(simple_attribute("direction", spec["direction"]))
    for flag in PIN_FLAGS:
        if spec.get(flag):
            pin.add(simple_attribute(flag, "true"))
    for expression in PIN_EXPRESSIONS:
        if expression in spec:
            pin.add(simple_attribute(expression, spec[expression], quoted=True))
    if spec["direction"] == "internal":
        return pin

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


def _statetable(statetable):
    try:
        statetable_rows(statetable)
    except CellError as error:
        raise LibertyError(str(error)) from None
    rows = ", ".join(statetable["table"])
    return group("statetable", quoted(" ".join(statetable["inputs"])), quoted(" ".join(statetable["internal"])),
                 items=[simple_attribute("table", rows, quoted=True)])


def cell_group(result, constraint_template_group=None):
    spec = result.spec
    if result.delay_index is None:
        raise LibertyError(f"{spec.name}: no delay index to write its tables and max_transition on")
    _check_tables(result)
    index_1, index_2 = result.delay_index
    cell = group("cell", spec.name)
    cell.add(simple_attribute("area", result.area_um2))
    for name, value in spec.attributes.items():
        cell.add(simple_attribute(name, value))
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        cell.add(group("pg_pin", supply, items=[simple_attribute("pg_type", kind),
                                                 simple_attribute("voltage_name", supply, quoted=True)]))

    # STORAGE
    if spec.ff:
        cell.add(group("ff", *spec.ff["variables"], items=[
            simple_attribute("clocked_on", spec.ff["clocked_on"], quoted=True),
            simple_attribute("next_state", spec.ff["next_state"], quoted=True)]))
    if spec.latch:
        cell.add(group("latch", *spec.latch["variables"], items=[
            simple_attribute("enable", spec.latch["enable"], quoted=True),
            simple_attribute("data_in", spec.latch["data_in"], quoted=True)]))
    if spec.statetable:
        cell.add(_statetable(spec.statetable))

    max_transition_ps = max(index_1)
    for name, pin_spec in spec.pins.items():
        pin = _pin(name, pin_spec, result.capacitance, max_transition_ps)
        for timing in delay_groups(result, name, index_1, index_2):
            pin.add(timing)
        for timing in constraint_groups(result, name, constraint_template_group):
            pin.add(timing)
        cell.add(pin)
    return cell


def build_library(cell_results, header, constraint_index=None):
    """The header read by header_for, with one cell group per result appended. The shipped
    constraint template gives way to one on our constraint grid, or goes when no cell has one."""
    shipped = header.group("lu_table_template", SHIPPED_CONSTRAINT_TEMPLATE)
    place = header.items.index(shipped)
    own = None
    if any(rows for result in cell_results for rows in result.constraints.values()):
        if constraint_index is None:
            raise LibertyError("constraint tables need the constraint index they were measured on")
        own = constraint_template(header, *constraint_index)
        header.items[place] = own
    else:
        del header.items[place]
    for result in cell_results:
        header.add(cell_group(result, own))
    return header


def write_library_file(library, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write_library(library, command))
    return path


def replace_constraints(path, cell_results, constraint_index, command):
    """Put freshly measured constraint tables in place of the same timing groups of a written library.
    They must have been measured on the grid of the library's own constraint template."""
    path = Path(path)
    first_line = OWN_FIRST_LINE.fullmatch(path.read_text().split("\n", 1)[0])
    if first_line is None:
        raise LibertyError(f"{path}: its first line does not name the ADKIN command that wrote it")
    library = parse_file(path)
    templates = [item for item in library.groups("lu_table_template") if item.name.startswith("constraint_template")]
    if len(templates) != 1:
        raise LibertyError(f"{path}: expected one constraint template, found {len(templates)}")
    template = templates[0]
    grid = (_index(template, "index_1"), _index(template, "index_2"))
    if grid != tuple(list(map(float, axis)) for axis in constraint_index):
        raise LibertyError(f"{path}: tables measured on {constraint_index}, but the library's "
                           f"{template.name} holds {grid}")
    for result in cell_results:
        if result.missing:
            raise LibertyError(f"{path}: {result.spec.name} has tables left out, nothing replaced")
        cell = library.group("cell", result.spec.name)
        for pin_name, timing_type in sorted({(key[0], key[2]) for key in result.constraints}):
            pin = cell.group("pin", pin_name)
            old = [item for item in pin.groups("timing") if item.value("timing_type") == timing_type]
            if not old:
                raise LibertyError(f"{path}: {result.spec.name} pin {pin_name} has no {timing_type} group")
            only = copy.copy(result)
            only.constraints = {key: rows for key, rows in result.constraints.items()
                                if (key[0], key[2]) == (pin_name, timing_type)}
            new = constraint_groups(only, pin_name, template)
            place = pin.items.index(old[0])
            pin.items[:] = [item for item in pin.items if not any(item is timing for timing in old)]
            pin.items[place:place] = new
    cells = " ".join(result.spec.name for result in cell_results)
    path.write_text(write_library(library, f"{first_line.group(1)}; constraint tables of {cells} then replaced "
                                           f"by: {command}"))
    return path
