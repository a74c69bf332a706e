import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adkin import kit
from adkin.cell import load_cell
from adkin.char import CellResult
from adkin.conditions import TT
from adkin.constraint import constraint_tables
from adkin.digests import code_digests
from adkin.gate_reports import (ReportError, check_condition, check_reports, read_report, rerun_agrees,
                                rerun_points)
from adkin.gates import COLUMNS, _matching, expected_points, point_digests, written_tables
from adkin.library import build_library, header_for, write_library_file
from adkin.liberty.parse import parse_file
from adkin.sim.ngspice import ngspice_version

ROOT = Path(__file__).parent.parent
DFFHQNX1_INDEX = ([5, 10, 20, 40, 80, 160, 320], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])
INDEX = [5.0, 20.0, 80.0]
HOLD = {"rise_constraint": [[-4.0, 1.0, 15.0], [-10.0, -5.0, 8.0], [-28.0, -20.0, -5.5]],
        "fall_constraint": [[10.5, 21.0, 56.0], [4.5, 15.0, 50.5], [-11.5, -1.0, 43.0]]}


def _project(root, cells=("DFFHQNx1",)):
    results = []
    for cell in cells:
        result = CellResult(load_cell(cell), 0.3, delay_index=DFFHQNX1_INDEX)
        result.constraints[("D", "CLK", "hold_rising", None)] = HOLD
        results.append(result)
    library = build_library(results, header_for(TT, "adkin_case"), (INDEX, INDEX))
    return write_library_file(library, root / "liberty" / "tt_0p70v_25c" / "case.lib", "pytest")


def _report(root, library, netlists, result="pass"):
    """Rows as a full gate run writes them, with made-up ngspice figures and the real digests."""
    from adkin.gate_reports import _bench
    tables = written_tables(parse_file(library))
    _, specs, bench = _bench("tt_0p70v_25c", sorted({table.cell for table in tables}), netlists)
    version, code = ngspice_version(), code_digests()
    lines = [",".join(COLUMNS)]
    for table in tables:
        stimulus = _matching(constraint_tables(specs[table.cell]), table)
        for gate, data_slew, clock_slew in expected_points(table):
            digests = point_digests(table, stimulus, data_slew, clock_slew, bench, version, code)
            fields = dict(cell=table.cell, pin=table.pin, timing_type=table.timing_type, when=table.when or "",
                          table=table.constraint,
                          gate=gate, data_slew_ps=f"{data_slew:.3f}", clock_slew_ps=f"{clock_slew:.3f}",
                          ngspice_ps="1.000", table_ps="1.000", error_ps="0.000", bound_ps="2.000", result=result,
                          bracket_ps="0.500", note="", **digests)
            lines.append(",".join(fields.get(column, "") for column in COLUMNS))
    path = root / "reports" / "gates" / "tt_0p70v_25c.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def project(tmp_path):
    netlists = tmp_path / "netlists"
    library = _project(tmp_path)
    report = _report(tmp_path, library, netlists)
    return tmp_path, library, report, netlists


# FRESHNESS

def test_fresh_report_passes(project, capsys):
    root, library, report, netlists = project
    assert check_condition("tt_0p70v_25c", [library], report, netlists) == []
    assert check_reports(root, netlists) == 0
    assert "1 condition sets checked, none failed" in capsys.readouterr().out


def test_changed_table_value_is_stale(project):
    root, library, report, netlists = project
    library.write_text(library.read_text().replace('"-4, 1, 15"', '"-4, 1.5, 15"'))
    problems = check_condition("tt_0p70v_25c", [library], report, netlists)
    assert len(problems) == 7      # the rise_constraint table's 3 verification and 4 unseen rows
    assert all("hold_rising rise_constraint" in line and "stale, table_sha256 changed" in line for line in problems)


def test_changed_model_file_is_stale(project, tmp_path, monkeypatch):
    root, library, report, netlists = project
    models = tmp_path / "models" / "7nm_TT.pm"
    models.parent.mkdir()
    models.write_text(kit.model_file(TT).read_text() + "\n* one more line\n")
    monkeypatch.setattr(kit, "model_file", lambda conditions: models)
    problems = check_condition("tt_0p70v_25c", [library], report, netlists)
    assert len(problems) == 14 and all("stale, deck_sha256 changed" in line for line in problems)


def test_same_model_file_elsewhere_is_fresh(project, tmp_path, monkeypatch):
    root, library, report, netlists = project
    models = tmp_path / "elsewhere" / "7nm_TT.pm"
    models.parent.mkdir()
    shutil.copy(kit.model_file(TT), models)
    monkeypatch.setattr(kit, "model_file", lambda conditions: models)
    assert check_condition("tt_0p70v_25c", [library], report, netlists) == []


def _check_with_copied_package(root, netlists, tmp_path, module, text):
    package = tmp_path / "package"
    shutil.copytree(ROOT / "adkin", package / "adkin", ignore=shutil.ignore_patterns("__pycache__"))
    path = package / "adkin" / module
    path.write_text(path.read_text() + text)
    run = subprocess.run(
        [sys.executable, "-c", f"import sys; from adkin.gate_reports import check_reports; "
                               f"sys.exit(check_reports('.', '{netlists}'))"],
        cwd=root, env={**os.environ, "PYTHONPATH": str(package)}, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_edit_to_an_unrelated_module_leaves_rows_fresh(project, tmp_path):
    root, _, _, netlists = project
    code, printed = _check_with_copied_package(root, netlists, tmp_path, "library.py", "\n# an unrelated edit\n")
    assert code == 0, printed


def test_edit_to_the_pass_test_makes_rows_stale(project, tmp_path):
    root, _, _, netlists = project
    code, printed = _check_with_copied_package(root, netlists, tmp_path, "measure.py", "\n# a pass-test edit\n")
    assert code == 1 and printed.count("stale, measure_sha256 changed") == 14, printed


def test_failed_missing_and_extra_rows(project):
    root, library, report, netlists = project
    lines = report.read_text().splitlines()
    lines[1] = lines[1].replace(",pass,", ",FAIL,")
    dropped = lines.pop(2)
    lines.append(dropped.replace("D,hold_rising", "D,setup_rising"))
    report.write_text("\n".join(lines) + "\n")
    problems = check_condition("tt_0p70v_25c", [library], report, netlists)
    assert len(problems) == 3
    assert "result FAIL" in problems[0]
    assert problems[1].startswith("no row for DFFHQNx1_ASAP7_75t_R D hold_rising")
    assert "setup_rising" in problems[2] and "no longer have" in problems[2]


def test_missing_report_fails(project, capsys):
    root, _, report, netlists = project
    report.unlink()
    assert check_reports(root, netlists) == 1
    assert "no gate report" in capsys.readouterr().out


def test_library_without_constraint_tables_needs_no_report(tmp_path):
    library = build_library([CellResult(load_cell("DFFHQNx1"), 0.3, delay_index=DFFHQNX1_INDEX)],
                            header_for(TT, "adkin_case"))
    path = write_library_file(library, tmp_path / "liberty" / "tt_0p70v_25c" / "case.lib", "pytest")
    assert check_condition("tt_0p70v_25c", [path], tmp_path / "absent.csv", tmp_path / "netlists") == []


def test_no_committed_library_fails(tmp_path, capsys):
    assert check_reports(tmp_path, tmp_path / "netlists") == 1
    assert "no committed library" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "header is not the gate report's columns"),
    (lambda text: text.replace(",".join(COLUMNS), ",".join(COLUMNS[:-1])), "header is not"),
    (lambda text: text.splitlines()[0] + "\n", "no rows"),
    (lambda text: text.replace(",pass,", ",pass,extra,", 1), "fields, expected"),
    (lambda text: text.replace(",5.000,", ",five,", 1), "data_slew_ps is 'five', not a number"),
    (lambda text: text + text.splitlines()[1] + "\n", "appears twice"),
])
def test_garbled_report_fails(project, change, message):
    _, _, report, _ = project
    report.write_text(change(report.read_text()))
    with pytest.raises(ReportError, match=message):
        read_report(report)


def test_garbled_report_fails_the_check(project, capsys):
    root, _, report, netlists = project
    report.write_text("cell,pin\n")
    assert check_reports(root, netlists) == 1
    assert "header is not the gate report's columns" in capsys.readouterr().out


# FIXED RE-RUN LIST

@pytest.mark.parametrize("rerun, agrees", [
    (10.0 + 0.7, True), (10.0 - 0.7, True),          # one bracket width off
    (10.0 + 1.4, False), (10.0 - 1.4, False),        # two off
    (10.0 + 0.7001, False),
])
def test_rerun_agrees_within_one_bracket(rerun, agrees):
    assert rerun_agrees(rerun, 10.0, 0.7) is agrees


def test_rerun_points_are_the_first_cells_last_intervals(tmp_path):
    results = []
    for cell in ("DFFHQNx3", "DFFHQNx1"):
        result = CellResult(load_cell(cell), 0.3, delay_index=DFFHQNX1_INDEX)
        result.constraints[("D", "CLK", "hold_rising", None)] = HOLD
        results.append(result)
    library = build_library(results, header_for(TT, "adkin_case"), ([5.0, 20.0, 80.0], [10.0, 40.0, 320.0]))
    tables = written_tables(parse_file(write_library_file(library, tmp_path / "case.lib", "pytest")))
    points = rerun_points(tables)
    assert [(table.cell, table.constraint) for table, _, _ in points] == [
        ("DFFHQNx3_ASAP7_75t_R", "rise_constraint"), ("DFFHQNx3_ASAP7_75t_R", "fall_constraint")]
    assert {(data_slew, clock_slew) for _, data_slew, clock_slew in points} == {(50.0, 180.0)}
    assert rerun_points([]) == []
