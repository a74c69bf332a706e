import pytest

from adkin.verify import (VerifyError, closer_offset_ps, judge, settled_sample_ps, settled_state,
                          table_offset_ps)

VDD = 0.7
PS = 1e-12
CLOCK_PS = 1000.0
SETTLE_PS = 60.0


def _run(offset_ps, level_v, **changes):
    values = {"t_clock_50": CLOCK_PS * PS, "t_data_50": (CLOCK_PS + offset_ps) * PS, "v_out_sample": level_v,
              "v_out_end": level_v, "t_out_near_new": (CLOCK_PS + SETTLE_PS) * PS}
    values.update(changes)
    return values


def _cell_runs(timing_type, table_ps, boundary_ps, old_v, new_v):
    """A synthetic cell whose window boundary is boundary_ps (as a tabulated value): the output
    has its new value by the window's end only on the safe side of it."""
    offset = table_offset_ps(timing_type, table_ps)
    closer = closer_offset_ps(timing_type, offset)
    closer_value = -closer if timing_type.startswith("setup") else closer
    at_table = _run(offset, new_v)
    in_window = closer_value >= boundary_ps
    return _run(300.0, new_v), at_table, _run(closer, new_v if in_window else old_v)


# TWO-SIDED VERDICT
@pytest.mark.parametrize("timing_type, table_ps", [("setup_rising", 12.0), ("hold_rising", -3.0),
                                                   ("hold_rising", 7.5), ("setup_rising", -4.0)])
def test_cell_boundary_just_inside_two_ps_passes(timing_type, table_ps):
    runs = _cell_runs(timing_type, table_ps, table_ps - 1.99, VDD, 0.0)
    verdict = judge(timing_type, table_ps, *runs, VDD, VDD, 0.0)
    assert verdict.ok, verdict.problems
    assert verdict.window_ps == pytest.approx(66.0)


@pytest.mark.parametrize("timing_type, table_ps", [("setup_rising", 12.0), ("hold_rising", -3.0)])
def test_cell_boundary_just_outside_two_ps_fails_with_the_value(timing_type, table_ps):
    runs = _cell_runs(timing_type, table_ps, table_ps - 2.01, 0.0, VDD)
    verdict = judge(timing_type, table_ps, *runs, VDD, 0.0, VDD)
    assert not verdict.ok
    assert f"2 ps closer ({table_ps - 2:.3f} ps) the output still reaches 0.7 V" in verdict.problems[0]


def test_table_value_where_the_cell_does_not_store_fails():
    reference, at_table, closer = _cell_runs("hold_rising", 5.0, 3.0, VDD, 0.0)
    at_table["v_out_sample"] = 0.68
    verdict = judge("hold_rising", 5.0, reference, at_table, closer, VDD, VDD, 0.0)
    assert not verdict.ok and "keeps its old value" in verdict.problems[0]


def test_edges_are_checked_where_they_were_placed():
    reference, at_table, closer = _cell_runs("setup_rising", 10.0, 9.0, VDD, 0.0)
    closer["t_data_50"] += 0.06 * PS
    with pytest.raises(VerifyError, match="asked -8.000 ps"):
        judge("setup_rising", 10.0, reference, at_table, closer, VDD, VDD, 0.0)


def test_reference_that_never_reached_its_rail_fails():
    reference, at_table, closer = _cell_runs("setup_rising", 10.0, 9.0, VDD, 0.0)
    reference["v_out_end"] = 0.3
    with pytest.raises(VerifyError, match="not at its new rail"):
        judge("setup_rising", 10.0, reference, at_table, closer, VDD, VDD, 0.0)


# SETTLED LEVELS
def test_settled_state_near_either_rail_and_undecided_between():
    assert settled_state(0.069, VDD, 0.0, VDD) == "stores"
    assert settled_state(0.631, VDD, 0.0, VDD) == "keeps"
    assert settled_state(0.631, 0.0, VDD, VDD) == "stores"
    for level in (0.071, 0.629, 0.35, float("nan")):
        with pytest.raises(VerifyError):
            settled_state(level, VDD, 0.0, VDD)


def test_closer_moves_towards_the_clock_for_both_arcs():
    assert closer_offset_ps("setup_rising", -10.0) == -8.0
    assert closer_offset_ps("hold_rising", 10.0) == 8.0
    assert table_offset_ps("setup_rising", 10.0) == -10.0 and table_offset_ps("hold_rising", 10.0) == 10.0
    with pytest.raises(VerifyError, match="recovery_rising"):
        table_offset_ps("recovery_rising", 1.0)


def test_settled_sample_waits_for_the_later_edge():
    assert settled_sample_ps(-100.0, 40.0, 50.0) == pytest.approx(150.0)
    assert settled_sample_ps(100.0, 40.0, 50.0) == pytest.approx(100.0 + 25.0 + 150.0)
    with pytest.raises(VerifyError, match="not positive"):
        settled_sample_ps(0.0, 40.0, 0.0)
