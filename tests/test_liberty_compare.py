from pathlib import Path

import pytest

from adkin.__main__ import main
from adkin.liberty.compare import compare, compare_files, greatest_per_cell, markdown
from adkin.liberty.edit import drop, read_library, select, set_attribute
from adkin.liberty.model import LibertyError, complex_attribute, quoted

CASES = Path(__file__).parent / "cases" / "liberty" / "compare"
OLD_LIB = CASES / "old.lib"
NEW_LIB = CASES / "new.lib"
DELAY_KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


@pytest.fixture
def old():
    return read_library(OLD_LIB)


@pytest.fixture
def new():
    return read_library(NEW_LIB)


def _close(x):
    # Changes are in ps or fF, so an absolute 1e-9 is far below any of them.
    return pytest.approx(x, rel=0, abs=1e-9)


def _by_group(comparison):
    return {(change.old.cell, change.old.pin, change.old.timing.label if change.old.timing else None,
             change.old.kind): change for change in comparison.changes}


def _per_cell(comparison):
    return {(change.old.cell, change.old.kind): change for change in greatest_per_cell(comparison)}


def _point(change):
    return (change.index_1, change.index_2, change.old_value, change.new_value)


def _set_index(library, path, name, text):
    (table,) = select(library, path)
    table.items = [complex_attribute(name, quoted(text)) if getattr(item, "name", None) == name else item
                   for item in table.items]


FLOPA_CELL_RISE = "cell(FLOPA)/pin(Q)/timing[timing_type=rising_edge]/cell_rise(*)"


# GREATEST CHANGE OF A TABLE

def test_change_in_the_last_row_and_column(old, new):
    change = _by_group(compare(old, new))[("FLOPA", "Q", "CLK rising_edge", "cell_rise")]
    assert _point(change) == (160, 16, 49.9, 51.9)
    assert change.change == _close(2.0)
    assert change.percent == _close(200 / 49.9)


def test_greater_of_two_changes_in_both_orders(old, new):
    changes = _by_group(compare(old, new))

    # cell_rise changes by +1 at the first point and +2 at the last, cell_fall the other way round.
    last = changes[("FLOPA", "Q", "CLK rising_edge", "cell_rise")]
    first = changes[("FLOPA", "Q", "CLK rising_edge", "cell_fall")]
    assert (last.row, last.column, last.change) == (2, 2, _close(2.0))
    assert (first.row, first.column, first.change) == (0, 0, _close(2.0))


def test_negative_change_greater_than_positive(old, new):
    change = _by_group(compare(old, new))[("FLOPA", "Q", "CLK rising_edge", "rise_transition")]
    assert _point(change) == (40, 16, 43.6, 41.1)
    assert change.change == _close(-2.5)
    assert change.percent == _close(-250 / 43.6)


def test_index_from_the_template(old, new):
    change = _by_group(compare(old, new))[("FLOPA", "D", "CLK setup_rising", "rise_constraint")]
    assert _point(change) == (40, 10, 15.7, 16.3)
    assert change.change == _close(0.6)


def test_zero_old_value_has_no_percentage(old, new):
    change = _by_group(compare(old, new))[("FLOPA", "D", "CLK setup_rising", "fall_constraint")]
    assert _point(change) == (10, 40, 0, 0.8)
    assert change.percent is None


def test_percentage_of_a_negative_old_value(old, new):
    (table,) = select(new, "cell(FLOPA)/pin(D)/timing[timing_type=setup_rising]/fall_constraint(*)")
    table.items = [complex_attribute("values", quoted("3.2, 0, -6.5"), quoted("6.1, 2.4, -3.3"),
                                     quoted("14.8, 10.2, 2.7"))]
    change = _by_group(compare(old, new))[("FLOPA", "D", "CLK setup_rising", "fall_constraint")]
    assert _point(change) == (10, 160, -5.6, -6.5)
    assert change.percent == _close(-90 / 5.6)


def test_one_axis_table(old, new):
    change = _by_group(compare(old, new))[("BUFD", "Y", "A combinational", "cell_rise")]
    assert _point(change) == (40, None, 7.3, 7.9)
    assert change.change == _close(0.6)


def test_capacitance_in_ff(old, new):
    changes = _by_group(compare(old, new))
    assert changes[("FLOPA", "CLK", None, "capacitance")].change == _close(0.0035)
    assert changes[("FLOPA", "CLK", None, "fall_capacitance")].change == _close(-0.0015)
    assert changes[("LATCHB", "EN", None, "capacitance")].change == _close(-0.004)


# GREATEST CHANGE PER CELL AND KIND

def test_greatest_over_groups_in_both_orders(old, new):
    for order in ("as written", "reversed"):
        if order == "reversed":
            for library in (old, new):
                select(library, "cell(LATCHB)/pin(Q)")[0].items.reverse()
                select(library, "cell(FLOPA)")[0].items.reverse()
                select(library, "cell(LATCHB)")[0].items.reverse()
        per_cell = _per_cell(compare(old, new))

        # G is the first of three cell_rise groups, D the second of two pins with fall_capacitance.
        cell_rise = per_cell[("LATCHB", "cell_rise")]
        assert (cell_rise.old.timing.label, cell_rise.change) == ("G rising_edge", _close(1.2)), order
        fall_transition = per_cell[("LATCHB", "fall_transition")]
        assert (fall_transition.old.timing.label, fall_transition.change) == ("D combinational", _close(0.9))
        fall_capacitance = per_cell[("FLOPA", "fall_capacitance")]
        assert (fall_capacitance.old.pin, fall_capacitance.change) == ("D", _close(0.0025)), order

        # D rises by 0.003 fF and EN falls by 0.004 fF.
        capacitance = per_cell[("LATCHB", "capacitance")]
        assert (capacitance.old.pin, capacitance.change) == ("EN", _close(-0.004)), order


def test_one_row_per_cell_and_kind(old, new):
    rows = [(change.old.cell, change.old.kind) for change in greatest_per_cell(compare(old, new))]
    assert rows == [
        ("FLOPA", "cell_rise"), ("FLOPA", "cell_fall"), ("FLOPA", "rise_transition"),
        ("FLOPA", "rise_constraint"), ("FLOPA", "fall_constraint"),
        ("FLOPA", "capacitance"), ("FLOPA", "rise_capacitance"), ("FLOPA", "fall_capacitance"),
        ("LATCHB", "cell_rise"), ("LATCHB", "fall_transition"), ("LATCHB", "capacitance"),
        ("BUFD", "cell_rise"), ("BUFD", "capacitance"),
    ]


# NOT COMPARED

def test_unpaired_entries_are_named(old, new):
    comparison = compare(old, new)
    assert len(comparison.changes) == 20
    found = [(item.cell, item.pin, item.timing.label if item.timing else None, item.kinds, item.reason)
             for item in comparison.unpaired]
    assert found == [
        ("FLOPA", "Q", "CLK rising_edge", ("fall_transition",),
         "index_2 differs: OLD (1, 4, 16), NEW (1, 4, 15)"),
        ("LATCHB", "Q", "G rising_edge", ("rise_transition",), "table only in OLD"),
        ("GONE", None, None, ("cell_rise", "capacitance"), "cell only in OLD"),
        ("FLOPA", "D", "CLK hold_rising", ("rise_constraint", "fall_constraint"), "timing group only in NEW"),
        ("FLOPA", "SE", None, ("capacitance",), "pin only in NEW"),
        ("INVC", None, None, ("capacitance",), "cell only in NEW"),
    ]


@pytest.mark.parametrize("index_2, paired", [("1, 4, 16.000000015", True), ("1, 4, 16.00000002", False)])
def test_index_tolerance(old, new, index_2, paired):
    _set_index(new, FLOPA_CELL_RISE, "index_2", index_2)
    comparison = compare(old, new)
    assert (("FLOPA", "Q", "CLK rising_edge", "cell_rise") in _by_group(comparison)) == paired
    reasons = [item.reason for item in comparison.unpaired if item.kinds == ("cell_rise",)]
    assert reasons == ([] if paired else [f"index_2 differs: OLD (1, 4, 16), NEW ({index_2})"])


def test_index_of_another_length(old, new):
    (table,) = select(new, FLOPA_CELL_RISE)
    table.items = [complex_attribute("index_1", quoted("10, 40")), complex_attribute("index_2", quoted("1, 4, 16")),
                   complex_attribute("values", quoted("21.1, 24.3, 37.8"), quoted("23.6, 28.15, 41.2"))]
    reasons = [item.reason for item in compare(old, new).unpaired if item.kinds == ("cell_rise",)]
    assert reasons == ["index_1 differs: OLD (10, 40, 160), NEW (10, 40)"]


def test_different_axes(old, new):
    set_attribute(new, "lu_table_template(delay_template_3x3)/variable_2", "output_net_transition")
    reasons = {item.reason for item in compare(old, new).unpaired if item.cell == "LATCHB" and item.pin == "Q"}
    assert ("axes differ: OLD input_net_transition, total_output_net_capacitance, "
            "NEW input_net_transition, output_net_transition") in reasons


def test_kinds_filter(old, new):
    comparison = compare(old, new, DELAY_KINDS)
    assert {change.old.kind for change in comparison.changes} == set(DELAY_KINDS)
    found = [(item.cell, item.kinds, item.reason) for item in comparison.unpaired]
    assert found == [
        ("FLOPA", ("fall_transition",), "index_2 differs: OLD (1, 4, 16), NEW (1, 4, 15)"),
        ("LATCHB", ("rise_transition",), "table only in OLD"),
        ("GONE", ("cell_rise",), "cell only in OLD"),
    ]


# MARKDOWN

def test_markdown_rows(old, new):
    comparison = compare(old, new, old_source="old.lib", new_source="new.lib")
    text = markdown(comparison)
    assert "| OLD | old.lib | compare_old |\n| NEW | new.lib | compare_new |\n" in text
    assert "\n| FLOPA | rise_transition | Q | CLK rising_edge | -2.5 | ps | 40 | 16 | 43.6 | 41.1 | -5.73 |\n" in text
    assert "\n| FLOPA | fall_constraint | D | CLK setup_rising | +0.8 | ps | 10 | 40 | 0 | 0.8 | - |\n" in text
    assert "\n| FLOPA | capacitance | CLK | - | +0.0035 | fF | - | - | 0.52 | 0.5235 | +0.67 |\n" in text
    assert "\n| GONE | - | - | cell_rise, capacitance | cell only in OLD |\n" in text
    assert "when (G" not in text

    by_group = markdown(comparison, by_group=True)
    assert ("\n| LATCHB | cell_rise | Q | D combinational when (G \\| EN) | -0.4 | ps | 160 | 4 | 42.2 | 41.8 "
            "| -0.95 |\n") in by_group
    assert by_group.count("\n| LATCHB | cell_rise |") == 3


# ERRORS

def test_units_must_agree(old, new):
    set_attribute(new, "time_unit", "1ns")
    with pytest.raises(LibertyError, match="time_unit differs between OLD and NEW"):
        compare(old, new)

    set_attribute(old, "time_unit", "1ns")
    assert "Tables are in ns and capacitances in fF." in markdown(compare(old, new))


def test_unknown_kind_fails(old, new):
    with pytest.raises(LibertyError, match="kinds must be among"):
        compare(old, new, ["cell_rise", "rise_power"])


def test_twice_the_same_timing_group_fails(old, new):
    (pin,) = select(old, "cell(LATCHB)/pin(Q)")
    pin.items.append(pin.groups("timing")[0])
    with pytest.raises(LibertyError, match=r"OLD: cell LATCHB pin Q timing group G rising_edge appears twice"):
        compare(old, new)


@pytest.mark.parametrize("text, message", [
    ("0.52, 0.53", "OLD: cell FLOPA pin CLK: capacitance holds 2 numbers, expected one"),
    ("high", "OLD: cell FLOPA pin CLK capacitance: 'high' is not a list of numbers"),
])
def test_capacitance_must_be_one_number(old, new, text, message):
    set_attribute(old, "cell(FLOPA)/pin(CLK)/capacitance", text, quoted=True)
    with pytest.raises(LibertyError) as error:
        compare(old, new)
    assert str(error.value) == message


def test_nothing_to_compare_fails(old, new):
    drop(old, "cell(*)")
    drop(new, "cell(*)")
    with pytest.raises(LibertyError, match="neither OLD nor NEW holds a table or capacitance"):
        compare(old, new)


@pytest.mark.parametrize("name, message", [
    ("unclosed.lib", "{path}:1:1: group library (compare_unclosed) is never closed"),
    ("short_row.lib", "{path}: cell FLOPA pin Q timing group CLK rising_edge cell_rise: "
                      "values has rows of [3, 2, 3] entries, expected [3, 3, 3] for its index"),
    ("absent.lib", "{path}: no such Liberty file"),
])
def test_missing_or_garbled_file_fails(tmp_path, capsys, name, message):
    path = CASES / name
    out = tmp_path / "compare.md"
    assert main(["lib", "compare", str(OLD_LIB), str(path), "-o", str(out)]) == 1
    assert main(["lib", "compare", str(path), str(OLD_LIB)]) == 1
    captured = capsys.readouterr()
    line = f"python -m adkin lib: {message.format(path=path)}\n"
    assert captured.err == line + line
    assert captured.out == ""
    assert not out.exists()


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    out = tmp_path / "reports" / "compare.md"
    assert main(["lib", "compare", str(OLD_LIB), str(NEW_LIB), "--kinds", *DELAY_KINDS, "--by-group",
                 "-o", str(out)]) == 0
    assert capsys.readouterr().out == f"{out}\n"
    assert out.read_text() == compare_files(OLD_LIB, NEW_LIB, DELAY_KINDS, by_group=True)

    assert main(["lib", "compare", str(OLD_LIB), str(NEW_LIB)]) == 0
    captured = capsys.readouterr()
    assert captured.out == compare_files(OLD_LIB, NEW_LIB)
    assert "## Greatest change per cell and kind" in captured.out
    assert captured.err == ""
