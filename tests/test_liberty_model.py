import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from adkin import kit
from adkin.conditions import TT
from adkin.liberty.header import read_header
from adkin.liberty.model import (
    Group, LibertyError, Value, complex_attribute, format_number, group, quoted,
    simple_attribute, table, table_one_axis,
)
from adkin.liberty.parse import parse_text
from adkin.liberty.write import write_library

CASES = Path(__file__).parent / "cases" / "liberty"
SLEW_PS = [5, 10, 20, 40, 80, 160, 320]
LOAD_FF = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


# FORMAT_NUMBER

@pytest.mark.parametrize("x, text", [
    (1e-4, "0.0001"),
    (9.99999e-5, "9.99999e-05"),
    (1e5, "100000"),
    (999999.0, "999999"),
    (1e6, "1e+06"),
    (46.885649, "46.8856"),
    (-3.25, "-3.25"),
    (0.0, "0"),
    (-0.0, "0"),
    (np.float64(0.72), "0.72"),
    (7, "7"),
])
def test_format_number(x, text):
    assert format_number(x) == text


@pytest.mark.parametrize("x", [math.nan, math.inf, -math.inf, "1.0", None, True])
def test_format_number_refuses(x):
    with pytest.raises(LibertyError):
        format_number(x)


# TABLES

def test_table_rows_follow_index_1():
    built = table("cell_rise", "delay_template_3x2", [1, 2, 3], [10, 20],
                  [[11, 12], [21, 22], [31, 32]])

    assert built.kind == "cell_rise"
    assert built.name == "delay_template_3x2"
    assert built.values("index_1") == ("1, 2, 3",)
    assert built.values("index_2") == ("10, 20",)
    assert built.values("values") == ("11, 12", "21, 22", "31, 32")
    assert all(value.quoted for value in built.attribute("values").values)


def test_table_transposed_values():
    with pytest.raises(LibertyError, match=r"shape \(2, 3\), expected \(3, 2\)"):
        table("cell_rise", "t", [1, 2, 3], [10, 20], [[11, 21, 31], [12, 22, 32]])


def test_table_ragged_values():
    with pytest.raises(LibertyError, match="not a rectangular array"):
        table("cell_rise", "t", [1, 2], [10, 20], [[11, 12], [21]])


def test_table_text_values():
    with pytest.raises(LibertyError, match="not numbers"):
        table("cell_rise", "t", [1, 2], [10, 20], [["11", "12"], ["21", "22"]])


def test_table_nan():
    with pytest.raises(LibertyError, match=r"values\[1, 0\] is nan"):
        table("cell_fall", "t", [1, 2], [10, 20], [[11, 12], [math.nan, 22]])


@pytest.mark.parametrize("index_1, index_2, axis", [
    ([2, 1], [10, 20], "index_1"),
    ([1, 1], [10, 20], "index_1"),
    ([1, 2], [20, 10], "index_2"),
    ([1, 2], [10.0000001, 10.0000002], "index_2"),
    ([1, math.inf], [10, 20], "index_1"),
    ([], [10, 20], "index_1"),
])
def test_table_bad_index(index_1, index_2, axis):
    with pytest.raises(LibertyError, match=axis):
        table("cell_rise", "t", index_1, index_2, np.zeros((len(index_1), 2)))


def test_table_index_in_order():
    built = table("cell_rise", "t", [1, 2], [10, 20], [[1, 2], [3, 4]])
    assert built.values("index_1") == ("1, 2",)


def test_table_one_axis():
    built = table_one_axis("rise_power", "passive_power_template_3x1", [5, 10, 20], [0.5, 0.25, 1])
    assert built.values("index_1") == ("5, 10, 20",)
    assert built.values("values") == ("0.5, 0.25, 1",)
    assert not built.attributes("index_2")

    with pytest.raises(LibertyError, match="2 entries, expected 3"):
        table_one_axis("rise_power", "t", [5, 10, 20], [0.5, 0.25])
    with pytest.raises(LibertyError, match="index_1"):
        table_one_axis("rise_power", "t", [10, 5], [0.5, 0.25])


# FINDERS AND EQUALITY

def _dff_cell(library: Group, capacitance: float, related_supplies: bool) -> Group:
    """A DFFHQNx1-like cell added to the library; returns its CLK to QN timing group."""
    supplies = [simple_attribute("related_power_pin", "VDD"),
                simple_attribute("related_ground_pin", "VSS")] if related_supplies else []
    cell = library.add(group("cell", "DFFHQNx1_ASAP7_75t_R"))
    cell.add(simple_attribute("area", 0.2916))
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg_pin = cell.add(group("pg_pin", name))
        pg_pin.add(simple_attribute("pg_type", kind))
        pg_pin.add(simple_attribute("voltage_name", name, quoted=True))

    for name in ("CLK", "D"):
        pin = cell.add(group("pin", name))
        if name == "CLK":
            pin.add(simple_attribute("clock", "true"))
        pin.add(simple_attribute("direction", "input"))
        for item in supplies:
            pin.add(item)
        pin.add(simple_attribute("capacitance", capacitance))

    pin = cell.add(group("pin", "QN"))
    pin.add(simple_attribute("direction", "output"))
    pin.add(simple_attribute("function", "IQN", quoted=True))
    for item in supplies:
        pin.add(item)
    timing = pin.add(group("timing"))
    timing.add(simple_attribute("related_pin", "CLK", quoted=True))

    ff = cell.add(group("ff", "IQN", "IQNN"))
    ff.add(simple_attribute("clocked_on", "CLK", quoted=True))
    ff.add(simple_attribute("next_state", "!D", quoted=True))
    return timing


def _small_library() -> Group:
    library = group("library", "adkin_case")
    library.add(simple_attribute("delay_model", "table_lookup"))
    library.add(simple_attribute("time_unit", "1ps", quoted=True))
    library.add(complex_attribute("capacitive_load_unit", 1, "ff"))
    library.add(complex_attribute("voltage_map", "VDD", 0.7))
    library.add(complex_attribute("voltage_map", "VSS", 0))

    timing = _dff_cell(library, 0.5, related_supplies=False)
    timing.add(simple_attribute("timing_type", "rising_edge"))
    timing.add(table("cell_rise", "delay_template_7x7", [5, 10], [0.72, 1.44], [[40, 41], [42, 43.5]]))
    return library


def test_finders():
    library = _small_library()
    cell = library.group("cell", "DFFHQNx1_ASAP7_75t_R")

    assert [pin.name for pin in cell.groups("pin")] == ["CLK", "D", "QN"]
    assert cell.group("ff").names == (Value("IQN"), Value("IQNN"))
    assert cell.group("pin", "QN").group("timing").value("related_pin") == "CLK"
    assert library.values("capacitive_load_unit") == ("1", "ff")
    assert [item.texts for item in library.attributes("voltage_map")] == [("VDD", "0.7"), ("VSS", "0")]

    with pytest.raises(LibertyError, match=r"no pin \(Q\) group"):
        cell.group("pin", "Q")
    with pytest.raises(LibertyError, match="no nom_voltage attribute"):
        library.value("nom_voltage")
    with pytest.raises(LibertyError, match="complex attribute"):
        library.value("capacitive_load_unit")


def test_equality_compares_text_and_quoting():
    assert _small_library() == _small_library()
    assert simple_attribute("nom_voltage", "0.7") != simple_attribute("nom_voltage", "0.70")
    assert simple_attribute("related_pin", "CLK") != simple_attribute("related_pin", "CLK", quoted=True)
    assert simple_attribute("related_pin", quoted("CLK")) == simple_attribute("related_pin", "CLK", quoted=True)
    assert group("pin", "D") != group("pin", "D", items=[simple_attribute("direction", "input")])


# WRITING

def test_write_then_parse():
    library = _small_library()
    text = write_library(library, "python -m adkin char --corner TT")

    assert text.splitlines()[0] == (
        "/* Generated by: python -m adkin char --corner TT (ADKIN); do not edit by hand */")
    assert '      function : "IQN";' in text
    assert "    ff (IQN, IQNN) {" in text
    assert '            "42, 43.5" \\\n          );' in text
    assert parse_text(text, "written.lib") == library


def test_write_is_deterministic():
    first = write_library(_small_library(), "pytest")
    second = write_library(_small_library(), "pytest")
    assert first.encode() == second.encode()


@pytest.mark.parametrize("item, message", [
    (simple_attribute("function", 'IQN"', quoted=True), "unescaped"),
    (simple_attribute("function", "I Q N"), "must be quoted"),
    (simple_attribute("bad name", "x"), "not a valid Liberty name"),
    (complex_attribute("index_1", "5, 10"), "not a quoted list of numbers"),
    (complex_attribute("values", quoted("5, 1x")), "not a quoted list of numbers"),
    (complex_attribute("capacitive_load_unit", "1", "1ff"), "must be quoted"),
    (simple_attribute("area", "0.29.16"), "must be quoted"),
])
def test_write_refuses_unreadable_text(item, message):
    library = group("library", "adkin_case", items=[item])
    with pytest.raises(LibertyError, match=message):
        write_library(library, "pytest")


def test_write_refuses_bad_top_and_comment():
    with pytest.raises(LibertyError, match="library group"):
        write_library(group("cell", "x"), "pytest")
    with pytest.raises(LibertyError, match="generated_by"):
        write_library(group("library", "x"), "a */ b")


# OPENSTA

def _dff_library() -> Group:
    library = read_header(kit.shipped_liberty(TT), ["delay_template_7x7"], "adkin_case_tt")
    timing = _dff_cell(library, 0.52, related_supplies=True)
    timing.add(simple_attribute("timing_sense", "non_unate"))
    timing.add(simple_attribute("timing_type", "rising_edge"))

    # Made-up tables that grow with slew and load
    slew_ps = np.array(SLEW_PS, dtype=float)
    load_ff = np.array(LOAD_FF)
    for kind, base_ps in (("cell_rise", 45.0), ("rise_transition", 12.0),
                          ("cell_fall", 40.0), ("fall_transition", 10.0)):
        values = base_ps + 0.05 * slew_ps[:, None] + 4.0 * load_ff[None, :]
        timing.add(table(kind, "delay_template_7x7", SLEW_PS, LOAD_FF, values))
    return library


def test_opensta_reads_written_library(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    lib_path = tmp_path / "adkin_case_tt.lib"
    lib_path.write_text(write_library(_dff_library(), "pytest"))
    environment = dict(os.environ, ADKIN_LIB=str(lib_path), ADKIN_LIB_NAME="adkin_case_tt",
                       ADKIN_CELL="DFFHQNx1_ASAP7_75t_R")
    run = subprocess.run([sta, "-no_init", "-exit", str(CASES / "read_liberty.tcl")],
                         capture_output=True, text=True, env=environment)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert "lib cells: 1" in output
    assert "CLK -> QN" in output
