import io
import shutil
from pathlib import Path

import pytest

from adkin.cell import load_cell
from adkin.checks import read_pending
from adkin.delay_rerun import (AGREE_PS, RERUN_CELLS, DelayRerunError, PointCheck, committed_entries,
                               committed_window_ps, compare_tables, rerun_point, run_delay_rerun, table_value)
from adkin.liberty.edit import drop, read_library, save_library

ROOT = Path(__file__).parents[1]
M40C = "tt_0p63v_m40c"
M40C_LIB = ROOT / "liberty" / M40C / f"adkin_seq_rvt_{M40C}.lib"
M40C_WINDOWS = ROOT / "reports" / "windows" / f"{M40C}.csv"
DFF = "DFFHQNx1_ASAP7_75t_R"


def _entries(cell="DFFHQNx1", library=M40C_LIB):
    spec = load_cell(cell)
    return committed_entries(library, spec, spec.arcs[0])


# POINT AND COMMITTED DATA

@pytest.mark.parametrize("index_1, index_2", [([5, 20, 320], [0.72, 1.44, 46.08]), ([320, 20, 5], [46.08, 1.44, 0.72])])
def test_point_is_the_largest_slew_and_least_load_in_either_order(index_1, index_2):
    assert rerun_point(index_1, index_2) == (320, 0.72)


def test_point_of_an_empty_index_fails():
    with pytest.raises(DelayRerunError, match="no index_1 or no index_2"):
        rerun_point([], [0.72])


def test_committed_window_of_each_rerun_cell():
    assert committed_window_ps(M40C_WINDOWS, DFF) == 1624.801
    for cell in RERUN_CELLS[M40C]:
        assert committed_window_ps(M40C_WINDOWS, f"{cell}_ASAP7_75t_R") > 0


@pytest.mark.parametrize("text, message", [
    ("cell,window_ps\nINVx1_ASAP7_75t_R,1605.9\n", f"no window of {DFF}"),
    (f"cell,window_ps\n{DFF},long\n", "row 2 has no window_ps number"),
    (f"cell,settle_2pc_ps\n{DFF},700\n", "row 2 has no window_ps number"),
    (f"cell,window_ps\n{DFF},1624.8\n{DFF},1624.9\n", "has windows 1624.8, 1624.9"),
])
def test_garbled_window_report_fails(tmp_path, text, message):
    path = tmp_path / "windows.csv"
    path.write_text("# made for this test\n" + text)
    with pytest.raises(DelayRerunError, match=message):
        committed_window_ps(path, DFF)


def test_missing_window_report_fails(tmp_path):
    with pytest.raises(DelayRerunError, match="no window report"):
        committed_window_ps(tmp_path / "nokit.csv", DFF)


def test_committed_tables_of_the_first_arc():
    entries = _entries()
    assert [entry.kind for entry in entries] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert table_value(entries[0], 320, 0.72) == 129.86
    assert table_value(entries[2], 320, 0.72) == 130.11


def test_clock_gate_tables_come_from_its_when_group():
    entries = _entries("ICGx1")
    assert {entry.timing.when for entry in entries} == {"(ENA) + (!ENA * SE)"}
    assert [entry.timing.timing_type for entry in entries] == ["combinational_rise"] * 2 + ["combinational_fall"] * 2


def test_missing_table_fails(tmp_path):
    library = read_library(M40C_LIB)
    drop(library, f"cell({DFF})/pin(QN)/timing[timing_type=rising_edge]/cell_fall(*)")
    path = save_library(library, tmp_path / "lacking.lib", "tests/test_delay_rerun.py")
    with pytest.raises(DelayRerunError, match="no cell_fall of DFFHQNx1_ASAP7_75t_R CLK->QN"):
        _entries(library=path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(DelayRerunError, match="no library"):
        _entries(library=tmp_path / "nokit.lib")


def test_off_grid_point_fails():
    with pytest.raises(DelayRerunError, match="not a grid point"):
        table_value(_entries()[0], 300, 0.72)


# COMPARISON

def _check(ngspice_ps, table_ps=100.0):
    return PointCheck(M40C, "cell", "cell_rise", 320, 0.72, table_ps, ngspice_ps)


@pytest.mark.parametrize("ngspice_ps, agrees", [
    (100.0 + AGREE_PS * 0.99, True), (100.0 + AGREE_PS * 1.01, False),
    (100.0 - AGREE_PS * 0.99, True), (100.0 - AGREE_PS * 1.01, False),
])
def test_agreement_just_inside_and_past_the_limit(ngspice_ps, agrees):
    assert _check(ngspice_ps).agrees is agrees
    assert _check(ngspice_ps).line().startswith("pass" if agrees else "FAIL")


def _measured(entries, **changed):
    measured = {entry.kind: [[table_value(entry, 320, 0.72)]] for entry in entries}
    measured.update({kind: [[value]] for kind, value in changed.items()})
    return measured


def test_committed_values_agree():
    entries = _entries()
    checks = compare_tables(M40C, "DFFHQNx1 CLK->QN", entries, _measured(entries), 320, 0.72)
    assert len(checks) == 4 and all(check.agrees for check in checks)


def test_swapped_edges_fail():
    # At 320 ps and 0.72 fF the two delays differ by 0.25 ps and the two slews by 1.6 ps.
    entries = _entries()
    swapped = _measured(entries, cell_rise=130.11, cell_fall=129.86, rise_transition=21.24, fall_transition=19.64)
    checks = compare_tables(M40C, "DFFHQNx1 CLK->QN", entries, swapped, 320, 0.72)
    assert not any(check.agrees for check in checks)


def test_a_kind_the_run_did_not_measure_fails():
    entries = _entries()
    measured = _measured(entries)
    del measured["fall_transition"]
    with pytest.raises(DelayRerunError, match="measured no fall_transition"):
        compare_tables(M40C, "DFFHQNx1 CLK->QN", entries, measured, 320, 0.72)


# COMMAND

def test_nothing_to_run_fails(tmp_path):
    stream = io.StringIO()
    assert run_delay_rerun(tmp_path, work_dir=tmp_path / "work", rerun_cells={}, stream=stream) == 1
    assert "nothing to run" in stream.getvalue()


def test_condition_without_a_library_fails_before_any_run(tmp_path):
    shutil.copytree(ROOT / "reports" / "windows", tmp_path / "reports" / "windows")
    stream = io.StringIO()
    code = run_delay_rerun(tmp_path, work_dir=tmp_path / "work", rerun_cells={M40C: ("DFFHQNx1",)}, stream=stream)
    assert code == 1
    assert f"FAIL delay re-run {M40C}: no library" in stream.getvalue()


def test_rerun_list_is_the_tool_rows_of_the_pending_list():
    rows = read_pending(ROOT / "signoff" / "pending")
    tool = {tuple(key.split(":")[2].split("/")[:2]) for _, key, reason in rows
            if key.startswith("adkin:arcs:") and reason.startswith("tool:")}
    listed = {(f"{cell}_ASAP7_75t_R", condition) for condition, cells in RERUN_CELLS.items() for cell in cells}
    assert tool == listed
