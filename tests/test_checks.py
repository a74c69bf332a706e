import shutil
from pathlib import Path

import pytest

from adkin.checks import CheckError, check_corner_coverage, check_pending, gate_rows, read_pending

CASES = Path(__file__).parent / "cases" / "pending"
ROOT = Path(__file__).parent.parent


def test_committed_pending_list_has_no_gate_row():
    assert check_pending(ROOT / "signoff" / "pending") == 0


def test_gate_rows_fail(capsys):
    assert check_pending(CASES / "gate_rows.txt") == 1
    out = capsys.readouterr().out
    assert "adkin:arcs:DFFHQNx1" in out and "plan:gate:constraint_unseen_points" in out
    assert "FAIL" not in [line for line in out.splitlines() if "SDFHx2" in line][-1]


@pytest.mark.parametrize("key", ["adkin-ci:reference:tt_0p70v_25c", "adkin:arcs", "plan:timed_paths/ff_0p77v_0c"])
def test_each_gate_key_is_flagged(key):
    assert gate_rows([(1, key, "reason")])


@pytest.mark.parametrize("key", ["adkin:liberty:DLLx2_ASAP7_75t_R/tt_0p70v_25c/present", "plan:paths:flop_to_port"])
def test_part_rows_pass(key):
    assert not gate_rows([(1, key, "reason")])


RUN_ITEM = "adkin:arcs:DFFHQNx1_ASAP7_75t_R/tt_0p63v_m40c/run"


@pytest.mark.parametrize("key", [RUN_ITEM, "adkin:logic:ICGx1_ASAP7_75t_R/tt_0p63v_m40c/run",
                                 "adkin:reference:tt_0p63v_m40c/run"])
def test_tool_row_of_a_bench_that_could_not_run_passes(key):
    assert not gate_rows([(1, key, "tool: signoff's bench finds no operating point")])


@pytest.mark.parametrize("key, reason", [
    (RUN_ITEM, "signoff's bench finds no operating point"),                         # not a tool row
    (RUN_ITEM, "see tool: signoff's bench"),                                        # tool: not first
    ("adkin:arcs:DFFHQNx1_ASAP7_75t_R/tt_0p63v_m40c/cell_rise", "tool: 6 % off"),  # a measured item
    ("adkin:arcs:DFFHQNx1_ASAP7_75t_R/tt_0p63v_m40c/runs", "tool: no bench"),       # not the run item
    ("adkin:arcs:*/tt_0p63v_m40c/run", "tool: no bench"),                           # every cell at once
    ("adkin:arcs", "tool: no bench"),
])
def test_other_rows_on_a_signoff_gate_are_flagged(key, reason):
    assert gate_rows([(1, key, reason)])


def test_row_without_reason_fails():
    with pytest.raises(CheckError, match="not a row"):
        read_pending(CASES / "garbled.txt")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        read_pending(tmp_path / "pending")


def _project(tmp_path):
    for name in ("signoff/adkin.toml", "signoff/adkin-ci.toml", "signoff/adkin.limits.toml",
                 "signoff/adkin-ci.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def test_library_under_no_corner_fails(tmp_path, capsys):
    root = _project(tmp_path)
    # a training condition, which no signoff corner holds
    for name in ("liberty/tt_0p70v_25c/a.lib", "liberty/tt_0p80v_125c/a.lib",
                 "liberty/samples/ci/tt_0p70v_25c/a.lib"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("library (a) { }\n")
    assert check_corner_coverage(root) == 1
    out = capsys.readouterr().out
    assert "liberty/tt_0p80v_125c/a.lib belongs to no corner" in out
    assert "tt_0p70v_25c/a.lib belongs" not in out


def test_every_library_judged_passes(tmp_path):
    # TT's lib is in the locked file, SS's in the project's own configuration
    root = _project(tmp_path)
    for corner in ("tt_0p70v_25c", "ss_0p63v_100c"):
        (root / "liberty" / corner).mkdir(parents=True)
        (root / "liberty" / corner / "a.lib").write_text("library (a) { }\n")
    assert check_corner_coverage(root) == 0


def test_no_library_at_all_fails(tmp_path):
    assert check_corner_coverage(_project(tmp_path)) == 1


def test_missing_configuration_fails(tmp_path):
    (tmp_path / "liberty/tt_0p70v_25c").mkdir(parents=True)
    (tmp_path / "liberty/tt_0p70v_25c/a.lib").write_text("library (a) { }\n")
    with pytest.raises(CheckError, match="not found"):
        check_corner_coverage(tmp_path)
