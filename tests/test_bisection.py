import pytest

from adkin.measure import (Bisection, BisectionError, Reference, bisect, bracket, check_placement,
                           constraint_value, moved_out, next_bracket, reference_run, window_pass)

VDD = 0.7
PS = 1e-12


def _cell(timing_type, boundary_ps):
    """A monotonic synthetic cell: earlier data is safe for setup, a later change for hold."""
    if timing_type.startswith("setup"):
        return lambda offset: offset <= boundary_ps
    return lambda offset: offset >= boundary_ps


# DIRECTIONS
@pytest.mark.parametrize("timing_type, boundary_ps, expected_ps", [
    ("setup_rising", -7.3, 7.3), ("setup_rising", 4.1, -4.1),
    ("hold_rising", 4.1, 4.1), ("hold_rising", -7.3, -7.3)])
def test_bisection_lands_on_the_safe_side_within_its_bracket(timing_type, boundary_ps, expected_ps):
    passes = _cell(timing_type, boundary_ps)
    safe, unsafe = (-200.0, 200.0) if timing_type.startswith("setup") else (200.0, -200.0)
    result = bisect(timing_type, safe, unsafe, passes, passes)
    assert result.steps_needed == 10 and len(result.steps) == 10
    assert result.width_ps == pytest.approx(400 / 2 ** 10, rel=1e-9)
    assert passes(result.safe_ps) and not passes(result.unsafe_ps)
    assert 0 <= result.value_ps - expected_ps <= result.width_ps


def test_setup_and_hold_with_unequal_boundaries_keep_their_own_direction():
    setup = bisect("setup_rising", -150.0, 150.0, _cell("setup_rising", -12.0), _cell("setup_rising", -12.0))
    hold = bisect("hold_rising", 150.0, -150.0, _cell("hold_rising", 3.0), _cell("hold_rising", 3.0))
    assert 12.0 <= setup.value_ps <= 12.0 + setup.width_ps
    assert 3.0 <= hold.value_ps <= 3.0 + hold.width_ps


def test_bracket_from_the_reference_follows_the_arc():
    # clock-to-Q plus the larger of the two slews, whichever pin has it
    reference = Reference(clock_to_q_ps=50.0, settle_ps=62.0)
    assert bracket("setup_rising", reference, 20.0, 40.0) == (-90.0, 90.0)
    assert bracket("setup_rising", reference, 45.0, 20.0) == (-95.0, 95.0)
    assert bracket("hold_rising", reference, 20.0, 40.0) == (90.0, -90.0)
    assert reference.window_ps == pytest.approx(68.2)
    assert constraint_value("setup_rising", -9.5) == 9.5 and constraint_value("hold_rising", -9.5) == -9.5


# LIMITS
def test_step_just_at_the_fraction_takes_one_more_step():
    assert Bisection("setup_rising", -1.0, 1.0, step_fraction=2 ** -10).steps_needed == 11
    assert Bisection("setup_rising", -1.0, 1.0, step_fraction=2 ** -10 * 1.001).steps_needed == 10
    assert Bisection("setup_rising", -1.0, 1.0, step_fraction=1e-3).steps_needed == 10


def test_count_limit_exhausted_fails_before_any_run():
    with pytest.raises(BisectionError, match="count limit exhausted: .* needs 10 steps, the limit is 9"):
        Bisection("hold_rising", 1.0, -1.0, step_fraction=1e-3, max_steps=9)
    assert Bisection("hold_rising", 1.0, -1.0, step_fraction=1e-3, max_steps=10).steps_needed == 10


def test_no_step_after_the_last_and_no_value_before_it():
    bisection = Bisection("setup_rising", -1.0, 1.0, step_fraction=0.3)
    with pytest.raises(BisectionError, match="stopped after 0 of 2 steps"):
        bisection.value_ps
    bisection.record(True)
    bisection.record(False)
    with pytest.raises(BisectionError, match="taken all its steps"):
        bisection.next_offset()


# LAST BRACKET
def test_span_just_over_1024_ps_takes_an_eleventh_step():
    # ten steps halve the span 1024 times; a wider span steps on until its last bracket is 1 ps or less
    over = Bisection("setup_rising", -512.256, 512.256)
    under = Bisection("setup_rising", -511.744, 511.744)
    assert (over.steps_needed, under.steps_needed) == (11, 10)
    for bisection in (over, under):
        while not bisection.done:
            bisection.record(bisection.next_offset() <= 3.0)
    assert round(over.width_ps, 9) == 0.50025 and round(under.width_ps, 9) == 0.9995
    assert -3.0 <= over.value_ps <= -3.0 + over.width_ps
    assert -3.0 <= under.value_ps <= -3.0 + under.width_ps
    assert bisect("hold_rising", 512.256, -512.256, _cell("hold_rising", 3.0),
                  _cell("hold_rising", 3.0)).width_ps <= 1.0


def test_span_beyond_the_step_limit_fails_before_any_run():
    # twelve steps reach 4096 ps
    assert Bisection("setup_rising", -2048.0, 2048.0).steps_needed == 12
    with pytest.raises(BisectionError, match="needs 13 steps, the limit is 12"):
        Bisection("setup_rising", -2048.5, 2048.5)


def test_last_bracket_just_over_one_ps_fails_its_width_check():
    over = Bisection("setup_rising", -10.0, 10.0)
    under = Bisection("setup_rising", -10.0, 10.0)
    over.safe_ps, over.unsafe_ps = -3.0005, -2.0
    under.safe_ps, under.unsafe_ps = -2.9995, -2.0
    with pytest.raises(BisectionError, match="last bracket 1.0005 ps is wider than 1 ps"):
        over.check_width()
    under.check_width()


# BRACKET ENDS
@pytest.mark.parametrize("safe_stores, unsafe_stores", [(False, False), (True, True), (False, True)])
def test_bracket_judged_the_wrong_way_fails_without_a_value(safe_stores, unsafe_stores):
    def stores(offset):
        return safe_stores if offset < 0 else unsafe_stores
    with pytest.raises(BisectionError, match="bracket judged the wrong way after 3 doublings"):
        bisect("setup_rising", -100.0, 100.0, _cell("setup_rising", 0.0), stores)


@pytest.mark.parametrize("timing_type, boundary_ps, ends_ps", [
    # setup: the safe end is too close twice, then three times; the unsafe end twice
    ("setup_rising", -150.0, (-200.0, 50.0)),
    ("setup_rising", -350.0, (-400.0, 50.0)),
    ("setup_rising", 150.0, (-50.0, 200.0)),
    # hold: the same, mirrored
    ("hold_rising", 150.0, (200.0, -50.0)),
    ("hold_rising", -150.0, (50.0, -200.0)),
])
def test_an_end_judged_wrong_doubles_its_distance_from_the_clock_edge(timing_type, boundary_ps, ends_ps):
    cell = _cell(timing_type, boundary_ps)
    judged = []

    def stores(offset):
        judged.append(offset)
        return cell(offset)

    safe, unsafe = (-50.0, 50.0) if timing_type.startswith("setup") else (50.0, -50.0)
    result = bisect(timing_type, safe, unsafe, cell, stores)
    assert result.span_ps == abs(ends_ps[0] - ends_ps[1])
    assert judged[-2:] == list(ends_ps)
    assert 0 <= result.value_ps - (-boundary_ps if timing_type.startswith("setup") else boundary_ps) <= result.width_ps


def test_moved_out_doubles_only_the_end_judged_wrong():
    assert moved_out((-30.0, 40.0), (True, False)) == (-30.0, 40.0)
    assert moved_out((-30.0, 40.0), (False, False)) == (-60.0, 40.0)
    assert moved_out((-30.0, 40.0), (True, True)) == (-30.0, 80.0)
    assert moved_out((30.0, -40.0), (False, True)) == (60.0, -80.0)


def test_the_third_doubling_is_the_last():
    # the safe end stores from -400 ps: 50, 100, 200, 400 takes three doublings; from -401 ps four
    assert bisect("setup_rising", -50.0, 50.0, _cell("setup_rising", -400.0),
                  _cell("setup_rising", -400.0)).span_ps == 450.0
    with pytest.raises(BisectionError, match="after 3 doublings: the safe end -400.000 ps does not store"):
        bisect("setup_rising", -50.0, 50.0, _cell("setup_rising", -401.0), _cell("setup_rising", -401.0))


@pytest.mark.parametrize("timing_type, safe, unsafe", [
    ("setup_rising", 100.0, -100.0), ("hold_rising", -100.0, 100.0), ("hold_rising", 5.0, 5.0)])
def test_a_bracket_against_the_arc_direction_fails(timing_type, safe, unsafe):
    with pytest.raises(BisectionError, match="must lie"):
        Bisection(timing_type, safe, unsafe)


def test_unknown_timing_type_has_no_direction():
    with pytest.raises(BisectionError, match="no bisection direction for timing_type recovery_rising"):
        Bisection("recovery_rising", -1.0, 1.0)


def test_inverted_pass_test_drives_hold_to_the_safe_end():
    passes = _cell("hold_rising", -4.0)
    result = bisect("hold_rising", 180.0, -180.0, lambda offset: not passes(offset), passes)
    assert result.value_ps == pytest.approx(180.0, abs=result.width_ps)


# RUN VALUES
def _values(**changes):
    values = {"t_clock_50": 1000 * PS, "t_data_50": 990 * PS, "v_out_before": 0.7, "v_out_sample": 0.02,
              "v_out_end": 0.0, "point_clock_slew_ps": 20.0, "point_data_slew_ps": 40.0,
              "point_offset_ps": -10.0, "t_out_50": 1050 * PS, "t_out_near_new": 1062 * PS}
    values.update(changes)
    return values


POINT = {"clock_slew_ps": 20.0, "data_slew_ps": 40.0, "offset_ps": -10.0}


def test_window_pass_is_ten_percent_of_vdd_from_the_new_rail():
    assert window_pass(_values(v_out_sample=0.0699), 0.0, VDD)
    assert not window_pass(_values(v_out_sample=0.0701), 0.0, VDD)
    assert window_pass(_values(v_out_sample=0.6301), VDD, VDD)
    assert not window_pass(_values(v_out_sample=0.6299), VDD, VDD)
    assert not window_pass(_values(v_out_sample=float("nan")), 0.0, VDD)


def test_reference_gives_clock_to_q_and_settle_time():
    reference = reference_run(_values(), VDD, 0.0, VDD)
    assert reference.clock_to_q_ps == pytest.approx(50.0, abs=1e-9)
    assert reference.settle_ps == pytest.approx(62.0, abs=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"v_out_before": 0.55}, "before the clock edge"),
    ({"v_out_end": 0.2}, "end of the reference run"),
    ({"t_out_50": 990 * PS}, "before the clock edge"),
    ({"t_out_near_new": 1040 * PS}, "50 % and near-rail"),
])
def test_reference_that_did_not_switch_cleanly_fails(changes, message):
    with pytest.raises(Exception, match=message):
        reference_run(_values(**changes), VDD, 0.0, VDD)


def test_data_edge_placed_elsewhere_fails():
    check_placement(_values(), POINT)
    check_placement(_values(t_data_50=990.04 * PS), POINT)
    with pytest.raises(Exception, match="measured -9.940 ps from the clock edge"):
        check_placement(_values(t_data_50=990.06 * PS), POINT)
    with pytest.raises(Exception, match="deck ran point_offset_ps -11"):
        check_placement(_values(point_offset_ps=-11.0), POINT)


def test_next_bracket_keeps_moves_or_fails_after_the_last_doubling():
    assert next_bracket((-30.0, 40.0), (True, False), 0) is None
    assert next_bracket((-30.0, 40.0), (False, True), 2) == (-60.0, 80.0)
    with pytest.raises(BisectionError, match=r"after 3 doublings: the safe end -30.000 ps does not store \(x\)"):
        next_bracket((-30.0, 40.0), (False, False), 3, (" (x)", " (y)"))
