import pytest

from adkin.char import CellResult, load_cell
from adkin.conditions import TT, ConditionSet
from adkin.library import build_library, delay_index, header_for
from adkin.liberty.model import LibertyError
from adkin.liberty.parse import parse_text
from adkin.liberty.write import write_library


def _rows(base, index_1, index_2):
    return [[base + 10 * i + j for j in range(len(index_2))] for i in range(len(index_1))]


def _result(with_tables=True):
    header = header_for(TT, "adkin_case")
    index_1, index_2 = delay_index(header)
    result = CellResult(load_cell("DFFHQNx1"), 0.2916,
                        capacitance={"CLK": (0.47, 0.47, 0.46), "D": (0.56, 0.56, 0.54)})
    if with_tables:
        result.tables[("QN", "CLK")] = {kind: _rows(base, index_1, index_2) for kind, base in
                                        (("cell_rise", 100), ("rise_transition", 200),
                                         ("cell_fall", 300), ("fall_transition", 400))}
    return header, result


def test_delay_index_comes_from_the_shipped_template():
    index_1, index_2 = delay_index(header_for(TT, "adkin_case"))
    assert index_1 == [5, 10, 20, 40, 80, 160, 320]
    assert index_2 == [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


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


def test_header_of_another_supply_fails():
    with pytest.raises(LibertyError, match="nom_voltage"):
        header_for(ConditionSet("tt", 0.63, 25), "adkin_case")
