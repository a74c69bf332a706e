import pytest

from adkin.cell import load_cell
from adkin.char import CellResult
from adkin.conditions import TT, ConditionSet
from adkin.library import build_library, cell_delay_index, header_for, shipped_delay_index
from adkin.liberty.model import group, complex_attribute, quoted, simple_attribute
from adkin.liberty.model import LibertyError
from adkin.liberty.parse import parse_text
from adkin.liberty.write import write_library

SLEW_INDEX = [5, 10, 20, 40, 80, 160, 320]
LOAD_INDEX_X1 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def _rows(base, index_1, index_2):
    return [[base + 10 * i + j for j in range(len(index_2))] for i in range(len(index_1))]


def _result(with_tables=True):
    header = header_for(TT, "adkin_case")
    index_1, index_2 = SLEW_INDEX, LOAD_INDEX_X1
    result = CellResult(load_cell("DFFHQNx1"), 0.2916,
                        capacitance={"CLK": (0.47, 0.47, 0.46), "D": (0.56, 0.56, 0.54)},
                        delay_index=(index_1, index_2))
    if with_tables:
        result.tables[("QN", "CLK", None)] = {kind: _rows(base, index_1, index_2) for kind, base in
                                        (("cell_rise", 100), ("rise_transition", 200),
                                         ("cell_fall", 300), ("fall_transition", 400))}
    return header, result


def test_each_cell_takes_its_own_index_from_the_shipped_cell():
    indices = shipped_delay_index(TT, ["DFFHQNx1", "DFFHQNx3_ASAP7_75t_R"])
    assert indices["DFFHQNx1_ASAP7_75t_R"] == (SLEW_INDEX, LOAD_INDEX_X1)
    assert indices["DFFHQNx3_ASAP7_75t_R"] == (SLEW_INDEX, [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16])


def test_cell_missing_from_the_shipped_library_fails():
    with pytest.raises(LibertyError, match="has no cell NOCELLx1_ASAP7_75t_R, so its delay index cannot be taken"):
        shipped_delay_index(TT, ["DFFHQNx1", "NOCELLx1"])


def _shipped_like(*tables):
    template = group("lu_table_template", "delay_template_2x2", items=[
        complex_attribute("index_1", quoted("5, 10")), complex_attribute("index_2", quoted("0.72, 1.44"))])
    timing = group("timing", items=[simple_attribute("related_pin", "CLK", quoted=True), *tables])
    cell = group("cell", "DFFHQNx1_ASAP7_75t_R", items=[group("pin", "QN", items=[timing])])
    return group("library", "case", items=[template, cell])


def _table(kind, *index):
    items = [complex_attribute(f"index_{n}", quoted(text)) for n, text in enumerate(index, start=1)]
    return group(kind, "delay_template_2x2", items=items + [complex_attribute("values", quoted("1, 2"), quoted("3, 4"))])


def test_table_without_its_own_index_takes_the_template():
    library = _shipped_like(_table("cell_rise", "5, 10", "0.72, 1.44"), _table("cell_fall"))
    assert cell_delay_index(library, "DFFHQNx1_ASAP7_75t_R", "case.lib") == ([5, 10], [0.72, 1.44])


def test_tables_on_two_indices_fail():
    library = _shipped_like(_table("cell_rise", "5, 10", "0.72, 1.44"), _table("fall_transition", "5, 10", "1.44, 2.88"))
    with pytest.raises(LibertyError, match="hold 2 different indices"):
        cell_delay_index(library, "DFFHQNx1_ASAP7_75t_R", "case.lib")


def test_cell_without_delay_tables_fails():
    library = _shipped_like()
    with pytest.raises(LibertyError, match="hold 0 different indices"):
        cell_delay_index(library, "DFFHQNx1_ASAP7_75t_R", "case.lib")


def test_cell_result_without_an_index_fails():
    header, result = _result()
    result.delay_index = None
    with pytest.raises(LibertyError, match="no delay index"):
        build_library([result], header)


def test_x3_tables_and_max_transition_follow_its_own_index():
    header = header_for(TT, "adkin_case")
    loads = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
    result = CellResult(load_cell("DFFHQNx3"), 0.3, delay_index=(SLEW_INDEX[:6], loads))
    result.tables[("QN", "CLK", None)] = {kind: _rows(1, SLEW_INDEX[:6], loads) for kind in
                                    ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    cell = parse_text(write_library(build_library([result], header), "pytest")).group("cell")
    assert cell.group("pin", "QN").group("timing").group("cell_fall").values("index_2") == (
        "1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16",)
    assert cell.group("pin", "CLK").value("max_transition") == "160"


def test_cell_group_reads_back_with_each_table_in_place():
    header, result = _result()
    library = parse_text(write_library(build_library([result], header), "pytest"))
    cell = library.group("cell", "DFFHQNx1_ASAP7_75t_R")
    assert cell.value("area") == "0.2916"
    assert cell.group("ff").value("next_state") == "!D"
    clk = cell.group("pin", "CLK")
    assert (clk.value("clock"), clk.value("max_transition"), clk.value("fall_capacitance")) == ("true", "320", "0.46")
    timing = cell.group("pin", "QN").group("timing")
    assert (timing.value("related_pin"), timing.value("timing_type"), timing.value("timing_sense")) == \
        ("CLK", "rising_edge", "non_unate")
    for kind, base in (("cell_rise", 100), ("rise_transition", 200), ("cell_fall", 300), ("fall_transition", 400)):
        rows = timing.group(kind).values("values")
        assert rows[1].split(", ")[2] == str(base + 12)   # index_1[1], index_2[2]
        assert rows[6].split(", ")[0] == str(base + 60)


def test_cell_without_its_tables_has_no_timing_group():
    header, result = _result(with_tables=False)
    cell = build_library([result], header).group("cell", "DFFHQNx1_ASAP7_75t_R")
    assert not cell.group("pin", "QN").groups("timing")


def test_header_of_another_supply_is_restated():
    """Issue 18 turned this case round: TT at 0.63 V has no shipped file, so the TT header is
    re-stated there (a kit corner's own header that states another supply still fails,
    test_comb_cells.py)."""
    header = header_for(ConditionSet("tt", 0.63, 25), "adkin_case")
    assert header.value("nom_voltage") == "0.63"
    assert header.group("operating_conditions").name == "PVT_0P63V_25C"
