import pytest

from adkin.char import CellResult, load_cell
from adkin.conditions import TT
from adkin.gates import (GateError, run_gates, unseen_bound_ps, unseen_points, verification_points,
                         write_report, written_tables)
from adkin.library import build_library, header_for, write_library_file
from adkin.liberty.parse import parse_file

DFFHQNX1_INDEX = ([5, 10, 20, 40, 80, 160, 320], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])

INDEX = [5.0, 20.0, 80.0]


def _library(tmp_path):
    result = CellResult(load_cell("DFFHQNx1"), 0.2916, delay_index=DFFHQNX1_INDEX)
    result.constraints[("D", "CLK", "hold_rising", None)] = {
        "rise_constraint": [[-4.0, 1.0, 15.0], [-10.0, -5.0, 8.0], [-28.0, -20.0, -5.5]],
        "fall_constraint": [[10.5, 21.0, 56.0], [4.5, 15.0, 50.5], [-11.5, -1.0, 43.0]]}
    library = build_library([result], header_for(TT, "adkin_case"), (INDEX, INDEX))
    return write_library_file(library, tmp_path / "case.lib", "test")


def test_written_tables_keep_the_constrained_pin_first(tmp_path):
    tables = written_tables(parse_file(_library(tmp_path)))
    assert [(t.timing_type, t.constraint) for t in tables] == [("hold_rising", "rise_constraint"),
                                                              ("hold_rising", "fall_constraint")]
    fall = tables[1]
    assert fall.related_pin == "CLK" and fall.index_1 == INDEX and fall.values[2][0] == -11.5


def test_fixed_points():
    assert verification_points(INDEX, INDEX) == [(5.0, 5.0), (20.0, 20.0), (80.0, 80.0)]
    assert unseen_points(INDEX, INDEX) == [(12.5, 12.5), (12.5, 50.0), (50.0, 12.5), (50.0, 50.0)]
    assert unseen_points([5.0, 10.0, 20.0, 40.0], [1.0, 3.0]) == [(7.5, 2.0), (30.0, 2.0)]
    with pytest.raises(GateError, match="has no interval"):
        unseen_points([5.0], INDEX)


def test_unseen_bound_is_the_larger_of_five_percent_and_two_ps():
    assert unseen_bound_ps(30.0) == 2.0
    assert unseen_bound_ps(-40.0) == 2.0
    assert unseen_bound_ps(40.2) == pytest.approx(2.01)
    assert unseen_bound_ps(-60.0) == pytest.approx(3.0)


def _row(result, error_ps=0.5):
    return dict(cell="DFFHQNx1_ASAP7_75t_R", pin="D", timing_type="hold_rising", table="rise_constraint",
                gate="constraint_unseen_points", data_slew_ps=12.5, clock_slew_ps=50.0, ngspice_ps=3.0,
                table_ps=3.0 + error_ps, error_ps=error_ps, bound_ps=2.0, result=result, note="")


def test_report_fails_on_any_failed_row(tmp_path, capsys):
    assert write_report([_row("pass"), _row("pass")], "case.lib", tmp_path / "ok.csv") == 0
    assert write_report([_row("pass"), _row("FAIL", 2.5)], "case.lib", tmp_path / "bad.csv") == 1
    printed = capsys.readouterr().out
    assert "FAIL constraint_unseen_points DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint at 12.5, 50 ps: " \
           "ngspice 3.000 ps, table 5.500 ps" in printed
    assert (tmp_path / "bad.csv").read_text().splitlines()[2].split(",")[10:13] == ["2.500", "2.000", "FAIL"]


def test_missing_or_garbled_library_fails(tmp_path, capsys):
    report = tmp_path / "report.csv"
    assert run_gates(tmp_path / "none.lib", "tt_0p70v_25c", report) == 1
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(_library(tmp_path).read_text().replace("timing_type : hold_rising;", "timing_type : hold_rising {"))
    assert run_gates(garbled, "tt_0p70v_25c", report) == 1
    printed = capsys.readouterr().out
    assert "FAIL gates: " in printed and "no such Liberty file" in printed and "garbled.lib:" in printed


def test_library_without_constraints_fails(tmp_path, capsys):
    library = build_library([CellResult(load_cell("DFFHQNx1"), 0.2916, delay_index=DFFHQNX1_INDEX)], header_for(TT, "adkin_case"))
    path = write_library_file(library, tmp_path / "bare.lib", "test")
    assert run_gates(path, "tt_0p70v_25c", tmp_path / "report.csv") == 1
    assert "holds no setup or hold table" in capsys.readouterr().out


def test_ragged_table_fails(tmp_path, capsys):
    text = _library(tmp_path).read_text().replace('"-4, 1, 15"', '"-4, 1"')
    path = tmp_path / "ragged.lib"
    path.write_text(text)
    with pytest.raises(GateError, match="values are not 3 rows of 3"):
        written_tables(parse_file(path))
    assert run_gates(path, "tt_0p70v_25c", tmp_path / "report.csv") == 1
    assert "FAIL gates: DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint: values are not" in capsys.readouterr().out
