import csv
from types import SimpleNamespace

import pytest

from adkin import gates
from adkin.cell import load_cell
from adkin.char import CellResult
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


# TABLE VALUE OF THE UNSEEN-POINT GATE
# Rows are the data slew (index_1), columns the clock slew (index_2). Every corner differs and no
# cell is a plane, so a nearest grid point, swapped axes or a value taken from another interval
# misses the bilinear value at the middle of the cell.
UNSEEN_INDEX = ([5.0, 20.0, 80.0, 320.0], [10.0, 40.0, 160.0])
UNSEEN_RISE = [[2.0, 6.0, 20.0],
               [4.0, 10.0, 28.0],
               [9.0, 17.0, 41.0],
               [15.0, 31.0, 70.0]]
# mean of the four corners of each cell around the point, by hand
UNSEEN_RISE_PS = {(12.5, 25.0): (2 + 6 + 4 + 10) / 4, (12.5, 100.0): (6 + 20 + 10 + 28) / 4,
                  (200.0, 25.0): (9 + 17 + 15 + 31) / 4, (200.0, 100.0): (17 + 41 + 31 + 70) / 4}


def test_unseen_gate_compares_with_the_bilinear_value_by_hand(tmp_path, monkeypatch):
    result = CellResult(load_cell("DFFHQNx1"), 0.2916, delay_index=DFFHQNX1_INDEX)
    result.constraints[("D", "CLK", "setup_rising", None)] = {
        "rise_constraint": UNSEEN_RISE,
        "fall_constraint": [[-value for value in row] for row in UNSEEN_RISE]}
    library = write_library_file(build_library([result], header_for(TT, "adkin_case"), UNSEEN_INDEX),
                                 tmp_path / "unseen.lib", "test")

    # the bisection returns the hand value, so only the gate's own table value can make a row fail
    def bisect_points(tasks, bench, work_dir, cache=None, workers=None, *args, **kwargs):
        for task in tasks:
            hand_ps = UNSEEN_RISE_PS[(task.data_slew_ps, task.clock_slew_ps)]
            sign = 1 if task.table.constraint == "rise_constraint" else -1
            task.bisection = SimpleNamespace(value_ps=sign * hand_ps, width_ps=0.5)
            task.transients = 12
        return tasks
    monkeypatch.setattr(gates, "bisect_points", bisect_points)

    report = tmp_path / "unseen.csv"
    status = run_gates(library, "tt_0p70v_25c", report, netlist_dir=tmp_path / "netlists",
                       work_dir=tmp_path / "work", gates=["unseen"])
    rows = list(csv.DictReader(report.open()))
    assert [(row["table"], float(row["data_slew_ps"]), float(row["clock_slew_ps"])) for row in rows] == [
        (table, *point) for table in ("rise_constraint", "fall_constraint") for point in UNSEEN_RISE_PS]
    for row in rows:
        sign = 1 if row["table"] == "rise_constraint" else -1
        wanted = sign * UNSEEN_RISE_PS[(float(row["data_slew_ps"]), float(row["clock_slew_ps"]))]
        assert float(row["table_ps"]) == pytest.approx(wanted, abs=1e-3), \
            (f"unseen-point table value {row['table_ps']} ps at {row['data_slew_ps']}, {row['clock_slew_ps']} ps "
             f"of the {row['table']}, bilinear by hand {wanted:.3f} ps")
        assert (row["error_ps"], row["result"]) == ("0.000", "pass")
    assert status == 0
