import pytest

from adkin.measure import MeasureError, clock_to_q, greatest, pin_capacitance

VDD = 0.7
PS = 1e-12


def _clean():
    return {
        "t_clk_rise_1_50": 100 * PS, "t_out_fall_50": 148 * PS, "t_out_fall_90": 138 * PS,
        "t_out_fall_10": 158 * PS, "t_out_fall_10_rail": 158.05 * PS, "v_before_fall": 0.6999,
        "v_after_fall": 0.0012,
        "t_window_1_end": 180 * PS,
        "t_clk_rise_2_50": 290 * PS, "t_out_rise_50": 339 * PS, "t_out_rise_10": 330 * PS,
        "t_out_rise_90": 349 * PS, "t_out_rise_90_rail": 349.05 * PS, "v_before_rise": 0.00003,
        "v_after_rise": 0.6991,
        "t_window_2_end": 370 * PS,
    }


def test_delays_and_slews_by_hand():
    result = clock_to_q(_clean(), VDD)
    assert result.cell_fall.delay_ps == pytest.approx(48.0)
    assert result.cell_fall.transition_ps == pytest.approx(20.0)
    assert result.cell_rise.delay_ps == pytest.approx(49.0)
    assert result.cell_rise.transition_ps == pytest.approx(19.0)


@pytest.mark.parametrize("name, level", [
    ("v_after_fall", 0.0141), ("v_before_fall", 0.6859), ("v_before_rise", 0.0141), ("v_after_rise", 0.6859)])
def test_output_just_short_of_settled_fails(name, level):
    values = _clean()
    values[name] = level
    with pytest.raises(MeasureError, match="not within 2%"):
        clock_to_q(values, VDD)


@pytest.mark.parametrize("name, level", [("v_after_fall", 0.0139), ("v_after_rise", 0.6861)])
def test_output_just_inside_settled_passes(name, level):
    values = _clean()
    values[name] = level
    clock_to_q(values, VDD)


@pytest.mark.parametrize("name, slew_end_ps, shift_ps", [
    # 0.5 % of the 20 ps fall is 0.1 ps, of the 19 ps rise 0.095 ps
    ("t_out_fall_10_rail", 158.0, 0.1), ("t_out_rise_90_rail", 349.0, 0.095)])
def test_rail_moving_the_end_of_the_slew_by_half_a_percent_fails(name, slew_end_ps, shift_ps):
    values = _clean()
    values[name] = (slew_end_ps + shift_ps * 0.99) * PS
    clock_to_q(values, VDD)
    values[name] = (slew_end_ps - shift_ps * 0.99) * PS
    clock_to_q(values, VDD)
    values[name] = (slew_end_ps + shift_ps * 1.01) * PS
    with pytest.raises(MeasureError, match=r"taken to the rail it ends 0\.(096|101) ps later, not under 0\.5% of the"):
        clock_to_q(values, VDD)


@pytest.mark.parametrize("name, time_ps, message", [
    ("t_out_fall_50", 99.9, "fell before the first clock edge"),
    ("t_out_rise_50", 289.9, "rose before the second clock edge"),
    ("t_out_fall_50", 180.1, "after the first window"),
    ("t_out_fall_10", 137.9, "90 % and 10 %"),
    ("t_out_rise_90", 329.9, "10 % and 90 %"),
])
def test_edges_out_of_order_fail(name, time_ps, message):
    values = _clean()
    values[name] = time_ps * PS
    with pytest.raises(MeasureError, match=message):
        clock_to_q(values, VDD)


def test_missing_value_fails():
    values = _clean()
    del values["t_out_rise_10"]
    with pytest.raises(KeyError):
        clock_to_q(values, VDD)


def test_pin_capacitance_by_hand():
    rise_ff, fall_ff = pin_capacitance({"q_rise": -0.7e-15, "q_fall": 0.35e-15}, VDD)
    assert (rise_ff, fall_ff) == (pytest.approx(1.0), pytest.approx(0.5))


def test_pin_charge_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="rise capacitance"):
        pin_capacitance({"q_rise": 0.7e-15, "q_fall": 0.7e-15}, VDD)
    with pytest.raises(MeasureError, match="fall capacitance"):
        pin_capacitance({"q_rise": -0.7e-15, "q_fall": -0.7e-15}, VDD)


@pytest.mark.parametrize("values, expected", [({"a": 0.51, "b": 0.47}, (0.51, "a")),
                                              ({"a": 0.47, "b": 0.51}, (0.51, "b"))])
def test_greatest_in_both_orders(values, expected):
    assert greatest(values, "D rise_capacitance") == expected


def test_greatest_of_nothing_fails():
    with pytest.raises(MeasureError, match="no states"):
        greatest({}, "D rise_capacitance")
