import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from adkin.cell import load_cell
from adkin.char import CellResult
from adkin.conditions import TT
from adkin.library import build_library, cell_group, constraint_groups, delay_groups, header_for
from adkin.liberty.model import Group, LibertyError, SimpleAttribute, table_template
from adkin.liberty.parse import parse_file
from adkin.liberty.roundtrip import OWN_FIRST_LINE, round_trip
from adkin.liberty.write import write_library

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
CASE = CASES / "latch_icg_synthetic.lib"
CASE_LIBRARY = "adkin_latch_icg_case"
CASE_GENERATED_BY = "tests/test_library_latch_icg.py from synthetic tables, never measured"
COMMITTED = ROOT / "liberty" / "tt_0p70v_25c" / "adkin_seq_rvt_tt_0p70v_25c.lib"

# Synthetic grid and tables: every row and column steps by its own amount, so every corner differs
SLEW_PS = [10, 40, 160]
LOAD_FF = [1, 4, 16]
CONSTRAINT_PS = [10, 40, 160]
TEMPLATE = table_template("constraint_template_3x3", "constrained_pin_transition", "related_pin_transition",
                          CONSTRAINT_PS, CONSTRAINT_PS)
ENABLED = "(ENA) + (!ENA * SE)"
GATED = "(!ENA * !SE)"
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _rows(base, step_1=4, step_2=1):
    return [[base + step_1 * i + step_2 * j for j in range(3)] for i in range(3)]


def _four(base, step_1=4, step_2=1):
    return {kind: _rows(base + 100 * n, step_1, step_2) for n, kind in enumerate(KINDS)}


def _values(timing, kind):
    return [[float(entry) for entry in row.split(",")] for row in timing.group(kind).values("values")]


def _attributes(owner):
    return [(item.name, item.value.text) for item in owner.items if isinstance(item, SimpleAttribute)]


def _kinds(owner):
    return [item.kind for item in owner.items if isinstance(item, Group)]


# SYNTHETIC RESULTS
def _latch(cell, area):
    spec = load_cell(cell)
    result = CellResult(spec, area, capacitance={"CLK": (0.52, 0.52, 0.47), "D": (0.63, 0.61, 0.63)},
                        delay_index=(SLEW_PS, LOAD_FF))
    result.tables[("Q", "CLK", None)] = _four(20)
    result.tables[("Q", "D", None)] = _four(10, 3, 2)
    for n, timing_type in enumerate(spec.constraints[0]["timing_types"]):
        result.constraints[("D", "CLK", timing_type, None)] = {"rise_constraint": _rows(5 + 10 * n, 2, 1),
                                                               "fall_constraint": _rows(7 + 10 * n, 1, 3)}
    return result


def _icg(spec=None):
    spec = spec or load_cell("ICGx1")
    result = CellResult(spec, 2.5, capacitance={"CLK": (0.71, 0.71, 0.66), "ENA": (0.42, 0.42, 0.4),
                                                "SE": (0.44, 0.43, 0.44)}, delay_index=(SLEW_PS, LOAD_FF))
    result.tables[("GCLK", "CLK", ENABLED)] = _four(30)
    result.tables[("GCLK", "CLK", GATED)] = {"cell_fall": _rows(231, 1, 4), "fall_transition": _rows(331, 1, 4)}
    for n, (pin, when) in enumerate((("ENA", "!SE"), ("SE", "!ENA"))):
        for m, timing_type in enumerate(("setup_rising", "hold_rising")):
            base = 4 + 10 * n + 20 * m
            result.constraints[(pin, "CLK", timing_type, when)] = {"rise_constraint": _rows(base, 2, 1),
                                                                   "fall_constraint": _rows(base + 1, 1, 2)}
    return result


def case_text():
    results = [_latch("DHLx1", 1.25), _latch("DLLx2", 1.5), _icg()]
    library = build_library(results, header_for(TT, CASE_LIBRARY), (CONSTRAINT_PS, CONSTRAINT_PS))
    return write_library(library, CASE_GENERATED_BY)


def _cell(result):
    return cell_group(result, TEMPLATE)


# LATCH
@pytest.mark.parametrize("cell, enable, setup, hold", [
    ("DHLx1", "CLK", "setup_falling", "hold_falling"),
    ("DLLx2", "!CLK", "setup_rising", "hold_rising"),
])
def test_latch_group_takes_the_place_of_the_ff_group(cell, enable, setup, hold):
    written = _cell(_latch(cell, 1.0))
    assert _kinds(written) == ["pg_pin", "pg_pin", "latch", "pin", "pin", "pin"]
    latch = written.group("latch")
    assert [value.text for value in latch.names] == ["IQ", "IQN"]
    assert _attributes(latch) == [("enable", enable), ("data_in", "D")]
    assert written.group("pin", "Q").value("function") == "IQ"

    d = written.group("pin", "D")
    assert [(timing.value("timing_type"), timing.attributes("when")) for timing in d.groups("timing")] == [
        (setup, []), (hold, [])]
    q = written.group("pin", "Q")
    assert [_attributes(timing) for timing in q.groups("timing")] == [
        [("related_pin", "CLK"), ("timing_sense", "non_unate"),
         ("timing_type", "rising_edge" if cell == "DHLx1" else "falling_edge")],
        [("related_pin", "D"), ("timing_sense", "positive_unate"), ("timing_type", "combinational")]]
    assert [_kinds(timing) for timing in q.groups("timing")] == [list(KINDS), list(KINDS)]


# CLOCK GATE PINS AND STATETABLE
def test_icg_cell_attribute_statetable_and_pins():
    cell = _cell(_icg())
    assert _attributes(cell)[:2] == [("area", "2.5"), ("clock_gating_integrated_cell", "latch_posedge_precontrol")]
    statetable = cell.group("statetable")
    assert [value.text for value in statetable.names] == ["CLK ENA SE", "IQ"]
    assert all(value.quoted for value in statetable.names)
    assert statetable.value("table") == \
        "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"
    assert not cell.groups("ff") and not cell.groups("latch")

    assert _attributes(cell.group("pin", "IQ")) == [("direction", "internal"), ("internal_node", "IQ")]
    assert _attributes(cell.group("pin", "GCLK")) == [
        ("direction", "output"), ("clock_gate_out_pin", "true"), ("state_function", "CLK & IQ"),
        ("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]
    assert _attributes(cell.group("pin", "CLK"))[:3] == [
        ("direction", "input"), ("clock", "true"), ("clock_gate_clock_pin", "true")]
    assert _attributes(cell.group("pin", "ENA"))[:2] == [("direction", "input"), ("clock_gate_enable_pin", "true")]
    assert _attributes(cell.group("pin", "SE"))[:2] == [("direction", "input"), ("clock_gate_test_pin", "true")]
    assert cell.group("pin", "SE").value("capacitance") == "0.44"


@pytest.mark.parametrize("row", ["L L : - : L", "L L L : - : L H", "L L L : L", "L L L : - : L, H - - : - : N"])
def test_garbled_statetable_row_fails(row):
    spec = load_cell("ICGx1")
    statetable = {**spec.statetable, "table": [*spec.statetable["table"][:-1], row]}
    with pytest.raises(LibertyError, match="does not hold 3 : 1 : 1 levels"):
        _cell(_icg(dataclasses.replace(spec, statetable=statetable)))


def test_pin_attribute_the_writer_does_not_know_fails():
    spec = load_cell("ICGx1")
    pins = {**spec.pins, "IQ": {**spec.pins["IQ"], "internal_nod": "IQ"}}
    with pytest.raises(LibertyError, match="pin IQ: cannot write internal_nod"):
        _cell(_icg(dataclasses.replace(spec, pins=pins)))


# CLOCK GATE CONSTRAINTS
def test_icg_constraints_follow_their_when_with_the_unconditioned_greatest():
    result = _icg()
    for pin, when, sdf_cond in (("ENA", "!SE", "~SE"), ("SE", "!ENA", "~ENA")):
        groups = constraint_groups(result, pin, TEMPLATE)
        assert [_attributes(timing) for timing in groups] == [
            [("related_pin", "CLK"), ("sdf_cond", sdf_cond), ("timing_type", "setup_rising"), ("when", when)],
            [("related_pin", "CLK"), ("timing_type", "setup_rising")],
            [("related_pin", "CLK"), ("sdf_cond", sdf_cond), ("timing_type", "hold_rising"), ("when", when)],
            [("related_pin", "CLK"), ("timing_type", "hold_rising")]]
        for conditioned, plain in (groups[0:2], groups[2:4]):
            for kind in ("rise_constraint", "fall_constraint"):
                assert _values(plain, kind) == _values(conditioned, kind)


# DELAY GROUPS UNDER WHEN
def test_icg_clock_arcs_one_group_per_edge_then_the_greatest():
    groups = delay_groups(_icg(), "GCLK", SLEW_PS, LOAD_FF)
    assert [_attributes(timing) for timing in groups] == [
        [("related_pin", "CLK"), ("sdf_cond", "(ENA) | (~ENA & SE)"), ("timing_sense", "positive_unate"),
         ("timing_type", "combinational_rise"), ("when", ENABLED)],
        [("related_pin", "CLK"), ("sdf_cond", "(ENA) | (~ENA & SE)"), ("timing_sense", "positive_unate"),
         ("timing_type", "combinational_fall"), ("when", ENABLED)],
        [("related_pin", "CLK"), ("sdf_cond", "(~ENA & ~SE)"), ("timing_sense", "positive_unate"),
         ("timing_type", "combinational_fall"), ("when", GATED)],
        [("related_pin", "CLK"), ("timing_sense", "positive_unate"), ("timing_type", "combinational")]]
    assert [_kinds(timing) for timing in groups] == [
        ["cell_rise", "rise_transition"], ["cell_fall", "fall_transition"], ["cell_fall", "fall_transition"],
        list(KINDS)]

    plain = groups[3]
    assert _values(plain, "cell_rise") == _rows(30)
    # 230 + 4i + j against 231 + i + 4j, so each when table wins somewhere
    assert _values(plain, "cell_fall") == [[231, 235, 239], [234, 236, 240], [238, 239, 241]]
    assert _values(plain, "fall_transition") == [[331, 335, 339], [334, 336, 340], [338, 339, 341]]


def _two_edged_icg():
    spec = load_cell("ICGx1")
    arcs = [spec.arcs[0], {**spec.arcs[1], "timing_types": dict(spec.arcs[0]["timing_types"])}]
    return dataclasses.replace(spec, arcs=arcs)


@pytest.mark.parametrize("swap", [False, True])
def test_greatest_of_every_kind_in_both_orders(swap):
    result = _icg(_two_edged_icg())
    first, second = _four(30), _four(31, 1, 4)
    if swap:
        first, second = second, first
    result.tables[("GCLK", "CLK", ENABLED)], result.tables[("GCLK", "CLK", GATED)] = first, second
    plain = delay_groups(result, "GCLK", SLEW_PS, LOAD_FF)[-1]
    assert not plain.attributes("when")
    for n, kind in enumerate(KINDS):
        base = 100 * n
        assert _values(plain, kind) == [[base + 31, base + 35, base + 39], [base + 34, base + 36, base + 40],
                                        [base + 38, base + 39, base + 41]]


def test_missing_when_table_leaves_its_edge_out_of_the_greatest():
    result = _icg()
    gated = result.tables[("GCLK", "CLK", GATED)]
    del gated["cell_fall"], gated["fall_transition"]
    groups = delay_groups(result, "GCLK", SLEW_PS, LOAD_FF)
    assert [timing.attributes("when") and timing.value("when") for timing in groups] == [ENABLED, ENABLED, []]
    assert _kinds(groups[-1]) == ["cell_rise", "rise_transition"]


def test_no_unconditioned_group_without_any_measured_edge():
    result = _icg()
    del result.tables[("GCLK", "CLK", ENABLED)]
    groups = delay_groups(result, "GCLK", SLEW_PS, LOAD_FF)
    assert [timing.value("when") for timing in groups] == [GATED]


def test_one_edged_when_arc_takes_no_part_in_the_other_edge():
    result = _icg()
    enabled = result.tables[("GCLK", "CLK", ENABLED)]
    del enabled["cell_rise"], enabled["rise_transition"]
    groups = delay_groups(result, "GCLK", SLEW_PS, LOAD_FF)
    assert [_kinds(timing) for timing in groups] == [["cell_fall", "fall_transition"]] * 3
    assert groups[-1].value("timing_type") == "combinational"

    result = _icg()
    result.tables[("GCLK", "CLK", GATED)] = _four(31, 1, 4)
    with pytest.raises(LibertyError, match=r"kinds \['cell_rise', 'rise_transition'\] that are not of the arc's edges"):
        _cell(result)


def test_edge_without_either_table_is_not_written():
    result = _latch("DHLx1", 1.0)
    clock_tables = result.tables[("Q", "CLK", None)]
    del clock_tables["cell_fall"], clock_tables["fall_transition"]
    clock, _ = delay_groups(result, "Q", SLEW_PS, LOAD_FF)
    assert _kinds(clock) == ["cell_rise", "rise_transition"]
    del clock_tables["cell_rise"], clock_tables["rise_transition"]
    assert [timing.value("related_pin") for timing in delay_groups(result, "Q", SLEW_PS, LOAD_FF)] == ["D"]


@pytest.mark.parametrize("held, missing", [
    ("cell_rise", "rise_transition"), ("rise_transition", "cell_rise"),
    ("cell_fall", "fall_transition"), ("fall_transition", "cell_fall"),
])
def test_edge_with_one_of_its_tables_fails(held, missing):
    result = _latch("DHLx1", 1.0)
    del result.tables[("Q", "CLK", None)][missing]
    with pytest.raises(LibertyError, match=f"^DHLx1_ASAP7_75t_R CLK->Q: {held} is measured but {missing} is missing$"):
        _cell(result)


@pytest.mark.parametrize("when, held, missing", [
    (ENABLED, "cell_rise", "rise_transition"), (ENABLED, "fall_transition", "cell_fall"),
    (GATED, "cell_fall", "fall_transition"), (GATED, "fall_transition", "cell_fall"),
])
def test_when_edge_with_one_of_its_tables_fails(when, held, missing):
    result = _icg()
    del result.tables[("GCLK", "CLK", when)][missing]
    with pytest.raises(LibertyError) as error:
        delay_groups(result, "GCLK", SLEW_PS, LOAD_FF)
    assert str(error.value) == f"ICGx1_ASAP7_75t_R CLK->GCLK when {when}: {held} is measured but {missing} is missing"


def test_edge_with_both_tables_is_written():
    result = _latch("DHLx1", 1.0)
    del result.tables[("Q", "D", None)]
    (clock,) = delay_groups(result, "Q", SLEW_PS, LOAD_FF)
    assert _kinds(clock) == list(KINDS)
    assert _values(clock, "cell_fall") == _rows(220) and _values(clock, "fall_transition") == _rows(320)

    result = _icg()
    del result.tables[("GCLK", "CLK", ENABLED)]
    (gated,) = delay_groups(result, "GCLK", SLEW_PS, LOAD_FF)
    assert (gated.value("when"), _kinds(gated)) == (GATED, ["cell_fall", "fall_transition"])


# WHEN AND PLAIN ARCS FROM ONE RELATED PIN
def _mixed_icg(plain_first):
    spec = load_cell("ICGx1")
    plain = {key: value for key, value in spec.arcs[1].items() if key not in ("when", "sdf_cond")}
    arcs = [plain, spec.arcs[0]] if plain_first else [spec.arcs[0], plain]
    result = _icg(dataclasses.replace(spec, arcs=arcs))
    result.tables[("GCLK", "CLK", None)] = result.tables.pop(("GCLK", "CLK", GATED))
    return result


@pytest.mark.parametrize("plain_first", [False, True])
def test_when_and_plain_arcs_from_one_related_pin_fail(plain_first):
    message = "ICGx1_ASAP7_75t_R CLK->GCLK: arcs with a when and arcs without one have no one unconditioned group"
    with pytest.raises(LibertyError) as error:
        _cell(_mixed_icg(plain_first))
    assert str(error.value) == message


def test_only_when_or_only_plain_arcs_from_one_related_pin_are_written():
    assert [timing.attributes("when") != [] for timing in delay_groups(_icg(), "GCLK", SLEW_PS, LOAD_FF)] == \
        [True, True, True, False]
    assert [(timing.value("related_pin"), timing.attributes("when")) for timing in
            delay_groups(_latch("DLLx2", 1.0), "Q", SLEW_PS, LOAD_FF)] == [("CLK", []), ("D", [])]


def test_when_arcs_of_two_senses_fail():
    spec = load_cell("ICGx1")
    arcs = [spec.arcs[0], {**spec.arcs[1], "timing_sense": "non_unate"}]
    with pytest.raises(LibertyError, match="senses"):
        delay_groups(_icg(dataclasses.replace(spec, arcs=arcs)), "GCLK", SLEW_PS, LOAD_FF)


@pytest.mark.parametrize("change, message", [
    ({"timing_type": "combinational"}, "exactly one of timing_type and timing_types"),
    ({"timing_types": {"rise": "combinational_rise", "both": "combinational"}}, "must name rise, fall or both"),
    ({"timing_types": {}}, "must name rise, fall or both"),
])
def test_garbled_timing_types_fail(change, message):
    spec = load_cell("ICGx1")
    arcs = [{**spec.arcs[0], **change}, spec.arcs[1]]
    with pytest.raises(LibertyError, match=message):
        delay_groups(_icg(dataclasses.replace(spec, arcs=arcs)), "GCLK", SLEW_PS, LOAD_FF)


@pytest.mark.parametrize("key, rows, message", [
    (("Q", "CLK"), _four(1), "belong to no arc"),
    (("Q", "CLK", "D"), _four(1), "belong to no arc"),
    (("Q", "CLK", None), {**_four(1), "cell_rse": _rows(1)}, r"kinds \['cell_rse'\] that are not"),
])
def test_tables_under_a_wrong_key_or_kind_fail(key, rows, message):
    result = _latch("DHLx1", 1.0)
    result.tables[key] = rows
    with pytest.raises(LibertyError, match=message):
        _cell(result)


# COMMITTED LIBRARY
def _axis(owner, name):
    (text,) = owner.values(name)
    return [float(entry) for entry in text.split(",")]


def _results_from(library):
    """Results holding exactly the measured tables of a written library, with every derived
    unconditioned group left out."""
    results = []
    for cell in library.groups("cell"):
        spec = load_cell(cell.name)
        result = CellResult(spec, float(cell.value("area")))
        pairs = {(arc["pin"], arc["related_pin"]) for arc in spec.arcs}
        when_arcs = {pair for pair in pairs if all(arc.get("when") for arc in spec.arcs
                                                   if (arc["pin"], arc["related_pin"]) == pair)}
        when_constraints = {(entry["pin"], timing_type) for entry in spec.constraints if entry.get("when")
                            for timing_type in entry["timing_types"]}
        for pin in cell.groups("pin"):
            if pin.attributes("capacitance"):
                result.capacitance[pin.name] = tuple(float(pin.value(name)) for name in
                                                     ("capacitance", "rise_capacitance", "fall_capacitance"))
            for timing in pin.groups("timing"):
                related_pin, timing_type = timing.value("related_pin"), timing.value("timing_type")
                when = timing.value("when") if timing.attributes("when") else None
                tables = {kind: _values(timing, kind) for kind in _kinds(timing)}
                if set(tables) <= set(KINDS):
                    if when is None and (pin.name, related_pin) in when_arcs:
                        continue
                    result.tables.setdefault((pin.name, related_pin, when), {}).update(tables)
                    first = timing.group(next(iter(tables)))
                    result.delay_index = (_axis(first, "index_1"), _axis(first, "index_2"))
                else:
                    if when is None and (pin.name, timing_type) in when_constraints:
                        continue
                    result.constraints[(pin.name, related_pin, timing_type, when)] = tables
        results.append(result)
    return results


def _rebuilt(path):
    library = parse_file(path)
    (template,) = [item for item in library.groups("lu_table_template") if item.name.startswith("constraint")]
    generated_by = OWN_FIRST_LINE.fullmatch(path.read_text().split("\n", 1)[0]).group(1)
    header = header_for(TT, library.name)
    index = (_axis(template, "index_1"), _axis(template, "index_2"))
    return write_library(build_library(_results_from(library), header, index), generated_by)


@pytest.mark.parametrize("path", [COMMITTED, CASE], ids=lambda path: path.name)
def test_library_comes_out_the_same_from_its_own_tables(path):
    assert _rebuilt(path) == path.read_text()


# SYNTHETIC CASE
def test_case_is_what_its_generator_writes():
    text = CASE.read_text()
    assert text.startswith(f"/* Generated by: {CASE_GENERATED_BY} (ADKIN); do not edit by hand */\n")
    assert case_text() == text


def test_case_round_trips():
    result = round_trip(CASE)
    assert result.own
    assert result.ok, result.error


def _sta(path, cell):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    environment = dict(os.environ, ADKIN_LIB=str(path), ADKIN_LIB_NAME=CASE_LIBRARY, ADKIN_CELL=cell)
    run = subprocess.run([sta, "-no_init", "-exit", str(CASES / "read_liberty.tcl")], capture_output=True,
                         text=True, env=environment, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    return output


def _warnings(output):
    return [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


@pytest.mark.parametrize("cell, arcs", [
    ("DHLx1_ASAP7_75t_R", ["Latch En to Q\n  ^ -> ^", "Latch D to Q", "setup\n  v -> ^", "hold\n  v -> ^"]),
    ("DLLx2_ASAP7_75t_R", ["Latch En to Q\n  v -> ^", "Latch D to Q", "setup\n  ^ -> ^", "hold\n  ^ -> ^"]),
    ("ICGx1_ASAP7_75t_R", ["when ENA+(!ENA*SE)\n  ^ -> ^", "when ENA+(!ENA*SE)\n  v -> v", "when !ENA*!SE\n  v -> v",
                           "when !SE", "when !ENA", " IQ internal"]),
])
def test_opensta_reads_the_case_without_a_warning(cell, arcs):
    output = _sta(CASE, cell)
    assert not _warnings(output), output
    assert "lib cells: 3" in output
    assert all(arc in output for arc in arcs), output


def test_opensta_warns_on_a_garbled_statetable_row(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE.read_text().replace('table : "L L L : - : L,', 'table : "L L : - : L,'))
    output = _sta(garbled, "ICGx1_ASAP7_75t_R")
    assert "table row has 2 input values but 3 are required" in output


def test_yosys_reads_the_case_without_a_warning():
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    run = subprocess.run([yosys, "-p", f"read_liberty -lib {CASE}; dfflibmap -liberty {CASE}"],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not _warnings(output), output
    assert "Imported 3 cell types from liberty file." in output
    assert "cell DHLx1_ASAP7_75t_R (noninv, pins=3, area=1.25) is a direct match for cell type $_DLATCH_P_" in output
    assert "cell DLLx2_ASAP7_75t_R (noninv, pins=3, area=1.50) is a direct match for cell type $_DLATCH_N_" in output


# Rebuild the case after a deliberate change to the writer, from the repository root:
# build/venv/bin/python -m tests.test_library_latch_icg
if __name__ == "__main__":
    CASE.write_text(case_text())
    print(CASE)
