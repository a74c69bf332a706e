import math
from pathlib import Path

import pytest

from adkin import char, retry_check
from adkin.retry_check import (FIGURES, METHODS, TOLERANCE_PS, RetryCheckError, RowRun, check_methods, compare,
                               write_report)

LOADS_FF = [0.72, 1.44, 2.88]
BASE_PS = {"cell_rise": 53.382, "cell_fall": 52.718, "rise_transition": 18.443, "fall_transition": 19.632}
LATER = METHODS[1:]


def _rows(*shifts):
    """Every method equal, then the value of each (method, kind, position) moved by a number of ps."""
    rows = {method: {kind: [BASE_PS[kind] + position for position in range(len(LOADS_FF))] for kind in FIGURES}
            for method in METHODS}
    for method, kind, position, delta_ps in shifts:
        rows[method][kind][position] += delta_ps
    return rows


def _figure(comparison, kind, load_ff):
    (figure,) = [f for f in comparison.figures if f.kind == kind and f.load_ff == load_ff]
    return figure


def _over(comparison):
    return [(figure.kind, figure.load_ff, method) for figure, method in comparison.over]


# METHODS
def test_methods_are_the_ladder_of_char():
    assert METHODS is char.DELAY_INIT_METHODS
    assert METHODS[0] == "ic" and len(LATER) == 2
    check_methods()


@pytest.mark.parametrize("methods", [("ic", "write"), ("write", "ic", "write_abstol"),
                                     ("ic", "write", "write_abstol", "write_gear"), ()])
def test_methods_the_report_does_not_describe_fail(methods):
    with pytest.raises(RetryCheckError, match="start methods"):
        check_methods(methods)


@pytest.mark.parametrize("methods", [("ic",), ("ic", "ic")])
def test_compare_needs_two_different_methods(methods):
    with pytest.raises(ValueError, match="two different"):
        compare(LOADS_FF, _rows(), {}, methods=methods)


# COMPARISON
def test_equal_rows_pass():
    comparison = compare(LOADS_FF, _rows(), {})
    assert comparison.passed
    assert comparison.methods == METHODS
    assert len(comparison.figures) == len(FIGURES) * len(LOADS_FF)
    assert comparison.over == [] and comparison.failed == []
    assert all(figure.differences_ps == {method: 0 for method in LATER} for figure in comparison.figures)


@pytest.mark.parametrize("method", LATER)
def test_difference_just_over_the_tolerance_fails(method):
    comparison = compare(LOADS_FF, _rows((method, "cell_fall", 2, 0.101)), {})
    assert not comparison.passed
    assert _over(comparison) == [("cell_fall", 2.88, method)]
    differences = _figure(comparison, "cell_fall", 2.88).differences_ps
    assert differences[method] == pytest.approx(0.101, rel=0, abs=1e-9)
    assert all(differences[other] == 0 for other in LATER if other != method)


@pytest.mark.parametrize("method", LATER)
def test_difference_just_under_the_tolerance_passes(method):
    comparison = compare(LOADS_FF, _rows((method, "cell_fall", 2, 0.099)), {})
    assert comparison.passed
    assert comparison.over == []


@pytest.mark.parametrize("method", LATER)
def test_tolerance_is_in_ps_not_seconds(method):
    assert TOLERANCE_PS == 0.1
    comparison = compare(LOADS_FF, _rows((method, "rise_transition", 0, -0.2)), {})
    assert _over(comparison) == [("rise_transition", 0.72, method)]


def test_every_later_method_over_the_tolerance_is_listed():
    comparison = compare(LOADS_FF, _rows(("write", "cell_rise", 0, 0.15), ("write_abstol", "cell_fall", 1, -0.12)), {})
    assert _over(comparison) == [("cell_rise", 0.72, "write"), ("cell_fall", 1.44, "write_abstol")]


# WORST
@pytest.mark.parametrize("method", LATER)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("rise_ps, transition_ps", [(0.3, -0.075), (-0.075, 0.3)])
def test_worst_is_the_largest_either_way(method, sign, rise_ps, transition_ps):
    rows = _rows((method, "cell_rise", 1, sign * rise_ps), (method, "fall_transition", 0, sign * transition_ps))
    comparison = compare(LOADS_FF, rows, {})
    expected = ("cell_rise", 1.44) if abs(rise_ps) > abs(transition_ps) else ("fall_transition", 0.72)
    worst = comparison.worst(method)
    assert (worst.kind, worst.load_ff) == expected
    assert worst.differences_ps[method] == pytest.approx(sign * 0.3, rel=0, abs=1e-9)
    assert _over(comparison) == [(*expected, method)]


@pytest.mark.parametrize("write_ps, abstol_ps", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_is_taken_rung_by_rung(write_ps, abstol_ps):
    rows = _rows(("write", "cell_rise", 0, write_ps), ("write_abstol", "cell_fall", 2, -abstol_ps))
    comparison = compare(LOADS_FF, rows, {})
    assert comparison.passed
    write, abstol = comparison.worst("write"), comparison.worst("write_abstol")
    assert (write.kind, write.load_ff) == ("cell_rise", 0.72)
    assert (abstol.kind, abstol.load_ff) == ("cell_fall", 2.88)
    assert write.differences_ps["write"] == pytest.approx(write_ps, rel=0, abs=1e-9)
    assert abstol.differences_ps["write_abstol"] == pytest.approx(-abstol_ps, rel=0, abs=1e-9)


@pytest.mark.parametrize("method", LATER)
@pytest.mark.parametrize("ic_ps, later_ps", [(50.0, 50.2), (50.2, 50.0)])
def test_order_of_the_methods_does_not_hide_a_difference(method, ic_ps, later_ps):
    rows = _rows()
    for name in METHODS:
        rows[name]["cell_rise"][0] = ic_ps
    rows[method]["cell_rise"][0] = later_ps
    comparison = compare(LOADS_FF, rows, {})
    assert not comparison.passed
    assert comparison.worst(method).differences_ps[method] == pytest.approx(later_ps - ic_ps, rel=0, abs=1e-9)
    assert _over(comparison) == [("cell_rise", 0.72, method)]


# FAILED POINTS
@pytest.mark.parametrize("method", METHODS)
def test_a_rung_that_fails_at_one_point_fails(method):
    rows = _rows()
    for kind in FIGURES:
        rows[method][kind][1] = None
    comparison = compare(LOADS_FF, rows, {method: {1: "point 1: t_out_fall_50 has no value (measure failed)"}})
    assert not comparison.passed
    failed = comparison.failed
    assert {f.load_ff for f in failed} == {1.44} and len(failed) == len(FIGURES)
    assert all(list(f.failures) == [method] and f.failure.startswith(f"{method}: point 1") for f in failed)
    for figure in failed:
        for later in LATER:
            expected = None if method in ("ic", later) else 0
            assert figure.differences_ps[later] == expected
    assert comparison.over == []


def test_every_failed_rung_is_named():
    problems = {"write": {0: "point 0: status 'short'"}, "write_abstol": {0: "point 0: timestep too small"}}
    comparison = compare(LOADS_FF, _rows(), problems)
    figure = _figure(comparison, "cell_rise", 0.72)
    assert figure.failure == "write: point 0: status 'short'; write_abstol: point 0: timestep too small"


@pytest.mark.parametrize("method", METHODS)
def test_missing_value_without_a_reason_fails(method):
    rows = _rows()
    rows[method]["cell_fall"] = rows[method]["cell_fall"][:2]
    comparison = compare(LOADS_FF, rows, {})
    assert not comparison.passed
    assert [(f.kind, f.load_ff, f.failure) for f in comparison.failed] == [("cell_fall", 2.88, f"{method}: no value")]


@pytest.mark.parametrize("method", METHODS)
def test_missing_method_fails(method):
    rows = _rows()
    del rows[method]
    comparison = compare(LOADS_FF, rows, {})
    assert not comparison.passed
    assert len(comparison.failed) == len(comparison.figures)
    for later in LATER:
        assert (comparison.worst(later) is None) == (method in ("ic", later))


@pytest.mark.parametrize("method", METHODS)
def test_nan_fails(method):
    rows = _rows()
    rows[method]["rise_transition"][2] = math.nan
    comparison = compare(LOADS_FF, rows, {})
    assert not comparison.passed
    assert [(f.kind, f.load_ff) for f in comparison.failed] == [("rise_transition", 2.88)]


@pytest.mark.parametrize("method", METHODS)
def test_error_with_a_value_still_fails(method):
    comparison = compare(LOADS_FF, _rows(), {method: {0: "point 0: status 'short'"}})
    assert not comparison.passed
    assert {f.load_ff for f in comparison.failed} == {0.72}


def test_empty_comparison_does_not_pass():
    assert not compare([], _rows(), {}).passed


@pytest.mark.parametrize("tolerance_ps", [0, -0.1])
def test_tolerance_must_be_above_zero(tolerance_ps):
    with pytest.raises(ValueError, match="above zero"):
        compare(LOADS_FF, _rows(), {}, tolerance_ps)


# REPORT
def _report(tmp_path, monkeypatch, comparison):
    monkeypatch.setattr(retry_check, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(retry_check, "_git", lambda *words: "abc1234" if words[0] == "rev-parse" else "")
    row = RowRun("DFFHQNx1_ASAP7_75t_R", "tt_0p70v_25c", 20.0, LOADS_FF, comparison,
                 {method: 10.0 for method in METHODS}, Path("build/work/retry-row"),
                 {method: f"row.{method}" for method in METHODS},
                 {method: {position: 0.7 for position in range(len(LOADS_FF))} for method in METHODS})
    path = write_report(tmp_path / "retry_path.md", row, (0, ["probe op"], []), "make retry-row", 40.0, 0.7)
    return path.read_text().splitlines()


def test_report_has_a_column_per_method_and_a_difference_per_later_rung(tmp_path, monkeypatch):
    lines = _report(tmp_path, monkeypatch, compare(LOADS_FF, _rows(("write_abstol", "cell_fall", 2, 0.101)), {}))
    headings = [line for line in lines if line.startswith("## ")]
    assert headings == ["## Run", "## Comparison", "## Differences over 0.1 ps", "## Largest differences",
                        "## Failed points", "## QN at the first clock edge", "## Operating point without `.ic` or `uic`"]
    assert "| load_ff | figure | ic | write | write_abstol | write less ic | write_abstol less ic |" in lines
    assert "| 2.88 | cell_fall | 54.718 | 54.718 | 54.819 | +0.000 | +0.101 |" in lines
    assert [line.split(" | ")[0] for line in lines if " | write cycle" in line or " | `.ic`" in line] == \
        ["| ic", "| write", "| write_abstol"]
    assert "- cell_fall at 2.88 fF, write_abstol: +0.101 ps" in lines
    assert "| write_abstol | +0.101 | cell_fall | 2.88 | 0.101 | 0.000 |" in lines
    assert "| load_ff | ic | write | write_abstol |" in lines


def test_report_marks_a_failed_rung(tmp_path, monkeypatch):
    rows = _rows()
    rows["write_abstol"]["cell_rise"][0] = None
    lines = _report(tmp_path, monkeypatch, compare(LOADS_FF, rows, {}))
    assert "| 0.72 | cell_rise | 53.382 | 53.382 | failed | +0.000 | failed |" in lines
    assert "- cell_rise at 0.72 fF: write_abstol: no value" in lines
