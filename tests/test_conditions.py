import pytest

from adkin.conditions import (HELD_OUT, KIT_CORNERS, TRAINING, Condition, ConditionError, ConditionSet,
                              condition_set, is_held_out)


@pytest.mark.parametrize("name, process, vdd, temp", [
    ("tt_0p70v_25c", "tt", 0.70, 25),
    ("ff_0p77v_0c", "ff", 0.77, 0),
    ("ss_0p63v_100c", "ss", 0.63, 100),
    ("tt_0p63v_m40c", "tt", 0.63, -40),
])
def test_names_round_trip(name, process, vdd, temp):
    conditions = condition_set(name)
    assert (conditions.process, conditions.vdd, conditions.temp_c) == (process, vdd, temp)
    assert ConditionSet(process, vdd, temp).name == name


def test_made_up_kit_fails():
    with pytest.raises(ConditionError, match="unknown kit 'nokit'"):
        ConditionSet("tt", 0.7, 25, kit="nokit")


def test_made_up_process_fails():
    with pytest.raises(ConditionError, match="unknown process 'nokit'"):
        ConditionSet("nokit", 0.7, 25)


@pytest.mark.parametrize("name", ["", "tt_0p7v_25c", "tt_0p70_25c", "TT_0p70v_25c", "tt_0p70v_-40c", "tt_00p70v_25c"])
def test_garbled_names_fail(name):
    with pytest.raises(ConditionError):
        condition_set(name)


@pytest.mark.parametrize("vdd, temp", [(0.549, 25), (0.851, 25), (0.7, -40.01), (0.7, 125.01)])
def test_just_past_each_range_fails(vdd, temp):
    with pytest.raises(ConditionError, match="outside"):
        ConditionSet("tt", vdd, temp)


@pytest.mark.parametrize("field, value", [("clock_slew_ps", 320.01), ("clock_slew_ps", 4.99),
                                          ("data_slew_ps", 320.01), ("load_ff", 92.17), ("load_ff", 0.71)])
def test_point_just_past_the_index_fails(field, value):
    with pytest.raises(ConditionError, match="outside"):
        Condition(condition_set("tt_0p70v_25c"), **{field: value})


def test_point_at_the_index_ends_is_accepted():
    tt = condition_set("tt_0p70v_25c")
    Condition(tt, clock_slew_ps=320, data_slew_ps=5, load_ff=92.16)
    Condition(tt, clock_slew_ps=5, data_slew_ps=320, load_ff=0.72)


def test_held_out_and_training_lists():
    assert len(HELD_OUT) == 8 and len(TRAINING) == 27
    assert not set(HELD_OUT) & set(TRAINING)
    assert condition_set("tt_0p70v_25c") in TRAINING
    assert is_held_out(condition_set("tt_0p77v_125c")) and not is_held_out(KIT_CORNERS[0])
