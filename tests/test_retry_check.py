import math

import pytest

from adkin.retry_check import FIGURES, METHODS, TOLERANCE_PS, compare

LOADS_FF = [0.72, 1.44, 2.88]
BASE_PS = {"cell_rise": 53.382, "cell_fall": 52.718, "rise_transition": 18.443, "fall_transition": 19.632}


def _rows(shift=None):
    """Both methods equal, then the write value of one (kind, position) moved by a number of ps."""
    rows = {method: {kind: [BASE_PS[kind] + position for position in range(len(LOADS_FF))] for kind in FIGURES}
            for method in METHODS}
    if shift:
        kind, position, delta_ps = shift
        rows["write"][kind][position] += delta_ps
    return rows


def _figure(comparison, kind, load_ff):
    (figure,) = [f for f in comparison.figures if f.kind == kind and f.load_ff == load_ff]
    return figure


def test_equal_rows_pass():
    comparison = compare(LOADS_FF, _rows(), {})
    assert comparison.passed
    assert len(comparison.figures) == len(FIGURES) * len(LOADS_FF)
    assert comparison.over == [] and comparison.failed == []
    assert all(figure.difference_ps == 0 for figure in comparison.figures)


def test_difference_just_over_the_tolerance_fails():
    comparison = compare(LOADS_FF, _rows(("cell_fall", 2, 0.101)), {})
    assert not comparison.passed
    assert [(f.kind, f.load_ff) for f in comparison.over] == [("cell_fall", 2.88)]
    assert _figure(comparison, "cell_fall", 2.88).difference_ps == pytest.approx(0.101, abs=1e-9)


def test_difference_just_under_the_tolerance_passes():
    comparison = compare(LOADS_FF, _rows(("cell_fall", 2, 0.099)), {})
    assert comparison.passed
    assert comparison.over == []


def test_tolerance_is_in_ps_not_seconds():
    assert TOLERANCE_PS == 0.1
    comparison = compare(LOADS_FF, _rows(("rise_transition", 0, -0.2)), {})
    assert [(f.kind, f.load_ff) for f in comparison.over] == [("rise_transition", 0.72)]


@pytest.mark.parametrize("delta_ps", [0.3, -0.3])
def test_worst_is_the_largest_either_way(delta_ps):
    rows = _rows(("cell_rise", 1, delta_ps))
    rows["write"]["fall_transition"][0] -= delta_ps / 4
    comparison = compare(LOADS_FF, rows, {})
    assert comparison.worst.kind == "cell_rise" and comparison.worst.load_ff == 1.44
    assert comparison.worst.difference_ps == pytest.approx(delta_ps, abs=1e-9)
    assert {(f.kind, f.load_ff) for f in comparison.over} == {("cell_rise", 1.44)}


@pytest.mark.parametrize("ic_ps, write_ps", [(50.0, 50.2), (50.2, 50.0)])
def test_order_of_the_methods_does_not_hide_a_difference(ic_ps, write_ps):
    rows = _rows()
    rows["ic"]["cell_rise"][0] = ic_ps
    rows["write"]["cell_rise"][0] = write_ps
    comparison = compare(LOADS_FF, rows, {})
    assert not comparison.passed
    assert comparison.worst.difference_ps == pytest.approx(write_ps - ic_ps, abs=1e-9)


@pytest.mark.parametrize("method", METHODS)
def test_failed_point_on_either_side_fails(method):
    rows = _rows()
    for kind in FIGURES:
        rows[method][kind][1] = None
    comparison = compare(LOADS_FF, rows, {method: {1: "point 1: t_out_fall_50 has no value (measure failed)"}})
    assert not comparison.passed
    failed = comparison.failed
    assert {f.load_ff for f in failed} == {1.44} and len(failed) == len(FIGURES)
    assert all(f.difference_ps is None and method in f.failure for f in failed)
    assert comparison.over == []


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
    assert comparison.worst is None


@pytest.mark.parametrize("method", METHODS)
def test_nan_fails(method):
    rows = _rows()
    rows[method]["rise_transition"][2] = math.nan
    comparison = compare(LOADS_FF, rows, {})
    assert not comparison.passed
    assert [(f.kind, f.load_ff) for f in comparison.failed] == [("rise_transition", 2.88)]


def test_error_with_a_value_still_fails():
    comparison = compare(LOADS_FF, _rows(), {"write": {0: "point 0: status 'short'"}})
    assert not comparison.passed
    assert {f.load_ff for f in comparison.failed} == {0.72}


def test_empty_comparison_does_not_pass():
    assert not compare([], _rows(), {}).passed


@pytest.mark.parametrize("tolerance_ps", [0, -0.1])
def test_tolerance_must_be_above_zero(tolerance_ps):
    with pytest.raises(ValueError, match="above zero"):
        compare(LOADS_FF, _rows(), {}, tolerance_ps)
