import re
import shutil
import subprocess
from pathlib import Path

import pytest

from adkin.liberty.model import ComplexAttribute, Group, SimpleAttribute
from adkin.liberty.parse import parse_file, parse_text
from adkin.liberty.write import write_library

CASE = Path(__file__).parent / "cases" / "liberty" / "group_kinds.lib"
CELLS = ["BUFx1_bus2_case", "DFFHQx1_case", "DHLx1_case", "ICGx1_case", "INVx1_case"]

GROUP_KINDS = {
    "library", "operating_conditions", "type", "lu_table_template", "power_lut_template",
    "normalized_driver_waveform", "cell", "pg_pin", "pin", "bus", "ff", "latch", "statetable",
    "timing", "internal_power", "rise_power", "fall_power", "leakage_power",
}
ATTRIBUTES = {
    "define", "time_unit", "capacitive_load_unit", "nom_voltage", "voltage_map",
    "bus_type", "clocked_on", "next_state", "enable", "data_in", "table", "function",
    "clock_gating_integrated_cell", "clock_gate_clock_pin", "clock_gate_enable_pin",
    "clock_gate_out_pin", "clock_gate_test_pin",
    "related_pin", "timing_type", "timing_sense", "when", "sdf_cond", "value", "values",
}
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def _groups(group: Group):
    yield group
    for item in group.items:
        if isinstance(item, Group):
            yield from _groups(item)


def _attributes(group: Group):
    for each in _groups(group):
        for item in each.items:
            if isinstance(item, (SimpleAttribute, ComplexAttribute)):
                yield item


def _words(item: SimpleAttribute | ComplexAttribute) -> list[str]:
    values = [item.value] if isinstance(item, SimpleAttribute) else item.values
    return [word.strip() for value in values for word in value.text.split(",")]


@pytest.fixture(scope="module")
def library() -> Group:
    return parse_file(CASE)


# GROUP KINDS AND ATTRIBUTES

def test_every_group_kind_is_present(library):
    kinds = {group.kind for group in _groups(library)}
    assert not GROUP_KINDS - kinds, f"missing group kinds: {sorted(GROUP_KINDS - kinds)}"


def test_every_attribute_is_present(library):
    names = {item.name for item in _attributes(library)}
    assert not ATTRIBUTES - names, f"missing attributes: {sorted(ATTRIBUTES - names)}"


def test_header(library):
    assert library.name == "adkin_kinds_case"
    assert library.value("time_unit") == "1ps"
    assert library.values("capacitive_load_unit") == ("1", "ff")
    assert library.value("nom_voltage") == "0.7"
    assert [item.texts for item in library.attributes("voltage_map")] == [("VDD", "0.7"), ("VSS", "0")]
    for edge in ("rise", "fall"):
        assert library.value(f"input_threshold_pct_{edge}") == "50"
        assert library.value(f"output_threshold_pct_{edge}") == "50"
        assert library.value(f"slew_lower_threshold_pct_{edge}") == "10"
        assert library.value(f"slew_upper_threshold_pct_{edge}") == "90"

    bus2 = library.group("type", "bus2")
    assert {item.name: item.value.text for item in bus2.items} == {
        "base_type": "array", "data_type": "bit", "bit_width": "2",
        "bit_from": "1", "bit_to": "0", "downto": "true",
    }


def test_cells(library):
    assert sorted(cell.name for cell in library.groups("cell")) == CELLS
    for cell in library.groups("cell"):
        assert [pin.name for pin in cell.groups("pg_pin")] == ["VDD", "VSS"], cell.title
        assert all(leakage.attributes("when") and leakage.attributes("value")
                   for leakage in cell.groups("leakage_power")), cell.title

    flop = library.group("cell", "DFFHQx1_case")
    assert [name.text for name in flop.group("ff").names] == ["IQ", "IQN"]
    assert (flop.group("ff").value("clocked_on"), flop.group("ff").value("next_state")) == ("CLK", "D")

    latch = library.group("cell", "DHLx1_case").group("latch")
    assert [name.text for name in latch.names] == ["IQ", "IQN"]
    assert (latch.value("enable"), latch.value("data_in")) == ("CLK", "D")

    gate = library.group("cell", "ICGx1_case")
    assert gate.value("clock_gating_integrated_cell") == "latch_posedge_precontrol"
    assert gate.groups("statetable")
    assert gate.group("pin", "SE").value("clock_gate_test_pin") == "true"

    bus = library.group("cell", "BUFx1_bus2_case").group("bus", "Y")
    assert bus.value("bus_type") == "bus2"
    assert [pin.name for pin in bus.groups("pin")] == ["Y[1]", "Y[0]"]


def test_power_tables_use_power_templates(library):
    templates = {group.name for group in library.groups("power_lut_template")}
    power = [group for group in _groups(library) if group.kind == "internal_power"]
    assert power
    for group in power:
        assert {table.name for table in group.groups("rise_power") + group.groups("fall_power")} <= templates


def test_conditional_timing(library):
    timings = [group for group in _groups(library) if group.kind == "timing"]
    assert any(timing.attributes("when") and timing.attributes("sdf_cond") for timing in timings)


# TOKEN FORMS

def test_token_forms(library):
    values = [item.value for item in _attributes(library) if isinstance(item, SimpleAttribute)]
    assert any(value.quoted for value in values) and any(not value.quoted for value in values)

    numbers = [word for item in _attributes(library) for word in _words(item) if NUMBER.fullmatch(word)]
    assert any(word.startswith("-") for word in numbers), "no negative number"
    assert any("e" in word.lower() for word in numbers), "no number with an exponent"

    text = CASE.read_text()
    assert "/*" in text
    assert re.search(r"^\s*values \( \\\n(\s*\"[^\"]*\", \\\n)+\s*\"[^\"]*\" \\\n\s*\);", text, re.MULTILINE)
    assert re.search(r"^\s*\w+ : [^\s;{}\"\\]+[ \t]*$", text, re.MULTILINE), "no attribute without its ';'"


# ROUND TRIP

def test_round_trip(library):
    written = write_library(library, "pytest")
    assert parse_text(written, "written") == library
    assert write_library(parse_text(written, "written"), "pytest") == written


# TOOLS

def _lines_with(output: str, *words: str) -> list[str]:
    return [line for line in output.splitlines() if any(word in line for word in words)]


def _source(which: str, library: Group, tmp_path: Path) -> Path:
    if which == "case":
        return CASE
    path = tmp_path / "written.lib"
    path.write_text(write_library(library, "pytest"))
    return path


@pytest.mark.parametrize("which", ["case", "written"])
def test_opensta_reads_case(which, library, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    script = tmp_path / "script.tcl"
    script.write_text(
        f"read_liberty {{{_source(which, library, tmp_path)}}}\n"
        "foreach cell [get_lib_cells adkin_kinds_case/*] {\n"
        "  report_lib_cell [get_full_name $cell]\n"
        "}\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, cwd=tmp_path, timeout=60)
    output = run.stdout + run.stderr
    print(output)

    assert run.returncode == 0, output
    assert not _lines_with(output, "Warning", "Error"), output
    assert re.findall(r"^Cell (\S+)$", output, re.MULTILINE) == CELLS
    for arc in ("Reg Clk to Q", "Latch En to Q", "when !SE", "A[1] -> Y[1]", "A -> Y"):
        assert arc in output, arc


@pytest.mark.parametrize("which", ["case", "written"])
def test_yosys_reads_case(which, library, tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"

    run = subprocess.run([yosys, "-p", f"read_liberty -lib {_source(which, library, tmp_path)}"],
                         capture_output=True, text=True, cwd=tmp_path, timeout=60)
    output = run.stdout + run.stderr
    print(output)

    assert run.returncode == 0, output
    assert not _lines_with(output, "Warning", "ERROR"), output
    assert f"Imported {len(CELLS)} cell types" in output
