from pathlib import Path

import pytest

from adkin.__main__ import main
from adkin.liberty.edit import drop, read_library, save_library, select, set_attribute
from adkin.liberty.model import complex_attribute, quoted
from adkin.temperature_trend import (CONDITIONS, Point, compare_temperatures, courses, minority, off_trend,
                                     read_trend_library, span, span_text, step, trend_counts)

CASES = Path(__file__).parent / "cases" / "temperature_trend"
COLD_LIB, ROOM_LIB, HOT_LIB = (CASES / f"{name}.lib" for name in ("cold", "room", "hot"))
TT_COMMITTED = Path(__file__).parents[1] / "liberty" / "tt_0p70v_25c" / "adkin_seq_rvt_tt_0p70v_25c.lib"
FLOP_CELL_FALL = "cell(FLOP)/pin(Q)/timing[timing_type=rising_edge]/cell_fall(*)"


def _close(x):
    # Ratios and differences in ps; 1e-9 is far below any figure in the report.
    return pytest.approx(x, rel=0, abs=1e-9)


def _study(cold=COLD_LIB, room=ROOM_LIB, hot=HOT_LIB):
    libraries = [read_trend_library(path, condition) for path, condition in zip((cold, room, hot), CONDITIONS)]
    return compare_temperatures(libraries)


def _tables(study):
    return {(table.key[0], table.key[1], table.key[2].label if table.key[2] else None, table.key[3]): table
            for table in study.tables}


def _run(tmp_path, cold=COLD_LIB, room=ROOM_LIB, hot=HOT_LIB, name="trend.md"):
    out = tmp_path / name
    code = main(["temperature-trend", "--cold", str(cold), "--room", str(room), "--hot", str(hot), "-o", str(out)])
    return code, out


def _edited(tmp_path, source, name, edit):
    library = read_library(source)
    edit(library)
    return save_library(library, tmp_path / name, "tests/test_temperature_trend.py")


def _point(values, constraint=False, unit="ps", label="t", name="(1,1)"):
    return Point(label, name, 0, 0, tuple(values), constraint, unit, "-")


# DEAD BAND

@pytest.mark.parametrize("before, after, constraint, expected", [
    # 0.5 % of 100 ps is 0.5 ps
    (100, 100.51, False, "up"), (100, 100.49, False, "flat"), (100, 99.51, False, "flat"), (100, 99.49, False, "down"),
    # 0.5 % of 0.5 fF is 0.0025 fF
    (0.5, 0.5026, False, "up"), (0.5, 0.5024, False, "flat"), (0.5, 0.4976, False, "flat"), (0.5, 0.4974, False, "down"),
    # 1 ps for a constraint, whatever its size or sign
    (12, 13.01, True, "up"), (14, 14.99, True, "flat"), (18, 17.01, True, "flat"), (16, 14.99, True, "down"),
    (-0.5, 0.51, True, "up"), (-0.5, 0.49, True, "flat"), (200, 201.01, True, "up"), (200, 200.99, True, "flat"),
])
def test_step_just_past_the_dead_band(before, after, constraint, expected):
    assert step(before, after, constraint) == expected


def test_relative_band_is_taken_from_the_colder_value():
    # 0.5 % of 100.51 ps is 0.50255 ps, so a second step of 0.502 ps is flat where 0.5 % of 100 ps is not.
    assert _point((100, 100.51, 101.012)).steps == ("up", "flat")
    assert step(100, 100.502, False) == "up"


@pytest.mark.parametrize("values, arrows, trend, course", [
    ((100, 102, 104), "↑↑", "rises", "rises"),
    ((100, 98, 96), "↓↓", "falls", "falls"),
    ((100, 102, 100), "↑↓", "changes", "rises then falls"),
    ((100, 98, 100), "↓↑", "changes", "falls then rises"),
    ((100, 102, 102), "↑·", "rises in one step", "rises"),
    ((100, 100, 102), "·↑", "rises in one step", "rises"),
    ((100, 98, 98), "↓·", "falls in one step", "falls"),
    ((100, 100, 98), "·↓", "falls in one step", "falls"),
    ((100, 100.2, 100.4), "··", "flat", None),
])
def test_trend_of_each_pair_of_steps(values, arrows, trend, course):
    point = _point(values)
    assert (point.arrows, point.trend, point.course) == (arrows, trend, course)


def test_flat_steps_can_still_move_from_cold_to_hot():
    # Two steps of 0.99 ps are flat, but the 1.98 ps from the coldest to the hottest is not.
    point = _point((14, 14.99, 15.98), constraint=True)
    assert (point.trend, point.direction) == ("flat", "up")


# RATIOS AND DIFFERENCES

@pytest.mark.parametrize("cold, ratio", [(2.0, 1.5), (-2.0, 0.5), (1.99, None), (-1.99, None), (0.0, None)])
def test_ratio_only_where_the_colder_time_reaches_2_ps(cold, ratio):
    point = _point((cold, cold, cold + 1.0))
    assert point.change(0, 2) == (None if ratio is None else _close(ratio))


def test_constraint_gives_a_difference_even_near_zero():
    point = _point((0.5, -0.5, 1.75), constraint=True)
    assert [point.change(0, 1), point.change(1, 2), point.change(0, 2)] == [_close(-1.0), _close(2.25), _close(1.25)]


def test_capacitance_ratio_needs_only_a_nonzero_colder_value():
    assert _point((0.01, 0.01, 0.02), unit="fF").change(0, 2) == _close(2.0)
    assert _point((0.0, 0.01, 0.02), unit="fF").change(0, 2) is None


# SAMPLED POINTS

def test_sampled_points_of_a_table_whose_corners_all_differ():
    # FLOP cell_rise is 4x4 over 10..80 ps and 1..8 fF. Its lower middle entry (20 ps, 2 fF) stays
    # flat at 1.0, so a centre taken from the wrong middle entry is seen.
    table = _tables(_study())[("FLOP", "Q", "CLK rising_edge", "cell_rise")]
    samples = table.samples()
    assert [point.point for point in samples] == ["(1,1)", "(1,n)", "(n,1)", "(n,n)", "centre"]
    assert [point.index_text for point in samples] == ["10 ps, 1 fF", "10 ps, 8 fF", "80 ps, 1 fF", "80 ps, 8 fF",
                                                       "40 ps, 4 fF"]
    assert [point.values for point in samples] == [(20, 19, 18), (34, 34.1, 35.7), (40, 41, 38), (54, 56.7, 59.4),
                                                   (36, 36.72, 36.72)]
    assert [point.change(0, 2) for point in samples] == [_close(r) for r in (0.9, 1.05, 0.95, 1.1, 1.02)]
    assert [point.change(0, 1) for point in samples] == [_close(r) for r in (0.95, 34.1 / 34, 1.025, 1.05, 1.02)]
    assert [point.change(1, 2) for point in samples] == [_close(r) for r in (18 / 19, 35.7 / 34.1, 38 / 41, 59.4 / 56.7,
                                                                              1.0)]
    assert [point.trend for point in samples] == ["falls", "rises in one step", "changes", "rises",
                                                  "rises in one step"]
    lower_middle = next(point for point in table.grid() if (point.row, point.column) == (1, 1))
    assert (lower_middle.change(0, 2), lower_middle.trend) == (_close(1.0), "flat")


def test_constraint_steps_just_past_1_ps_in_the_library():
    table = _tables(_study())[("FLOP", "D", "CLK setup_rising", "rise_constraint")]
    assert [(point.arrows, point.change(0, 2)) for point in table.samples()] == [
        ("↑↑", _close(2.02)), ("·↓", _close(-2.0)), ("↓↓", _close(-2.02)), ("·↑", _close(1.01)), ("··", _close(0.0))]


def test_delay_steps_just_past_half_a_percent_in_the_library():
    table = _tables(_study())[("INV", "Y", "A combinational", "cell_rise")]
    arrows = {(point.row, point.column): point.arrows for point in table.grid()}
    assert (arrows[(0, 0)], arrows[(0, 1)], arrows[(0, 2)], arrows[(1, 0)]) == ("↑·", "··", "··", "↓·")


# PICKS

@pytest.mark.parametrize("reverse", [False, True])
def test_span_least_and_greatest_in_both_orders(reverse):
    values = [1.02, None, 0.95, 1.05, 1.0]
    assert span(values[::-1] if reverse else values) == (_close(0.95), _close(1.05))
    assert span_text(values[::-1] if reverse else values, False) == "0.9500 to 1.0500"


def test_span_of_one_value_and_of_none():
    assert span_text([1.02, 1.02], False) == "1.0200"
    assert span_text([None, None], False) == "n.m."
    assert span_text([-1.5, 2.25], True) == "-1.50 to +2.25"


@pytest.mark.parametrize("reverse", [False, True])
def test_most_common_trend_in_both_orders(reverse):
    points = [_point((100, 98, 96), label="falls"), _point((100, 102, 104), label="rises a"),
              _point((100, 102, 104), label="rises b")]
    points = points[::-1] if reverse else points
    assert trend_counts(points) == [("rises", 2), ("falls", 1)]
    assert [point.label for point in off_trend(points)] == ["falls"]


@pytest.mark.parametrize("reverse", [False, True])
def test_trend_tie_goes_in_trend_order(reverse):
    points = [_point((100, 100, 100), label="flat"), _point((100, 102, 100), label="changes"),
              _point((100, 98, 96), label="falls")]
    points = points[::-1] if reverse else points
    assert trend_counts(points) == [("falls", 1), ("changes", 1), ("flat", 1)]
    assert sorted(point.label for point in off_trend(points)) == ["changes", "flat"]


@pytest.mark.parametrize("reverse", [False, True])
def test_smaller_of_rising_and_falling_in_both_orders(reverse):
    points = [_point((100, 98, 96), label="falls"), _point((100, 102, 104), label="rises a"),
              _point((100, 101, 102), label="rises b"), _point((100, 100, 100), label="flat")]
    trend, found = minority(points[::-1] if reverse else points)
    assert (trend, [point.label for point in found]) == ("falls", ["falls"])

    points = [_point((100, 102, 104), label="rises"), _point((100, 98, 96), label="falls a"),
              _point((100, 99, 98), label="falls b")]
    trend, found = minority(points[::-1] if reverse else points)
    assert (trend, [point.label for point in found]) == ("rises", ["rises"])


def test_a_tie_of_rising_and_falling_names_the_falling():
    trend, found = minority([_point((100, 102, 104), label="rises"), _point((100, 98, 96), label="falls")])
    assert (trend, [point.label for point in found]) == ("falls", ["falls"])


@pytest.mark.parametrize("reverse", [False, True])
def test_courses_largest_first_and_a_tie_in_course_order(reverse):
    points = [_point((100, 98, 100), label="falls then rises"), _point((100, 102, 100), label="rises then falls a"),
              _point((100, 102, 100), label="rises then falls b"), _point((100, 98, 96), label="falls"),
              _point((100, 100, 100), label="flat")]
    found = courses(points[::-1] if reverse else points)
    assert [(course, len(members)) for course, members in found] == [
        ("rises then falls", 2), ("falls", 1), ("falls then rises", 1)]


# SIGN CHANGES ACROSS THE TABLE

def test_grid_directions_of_the_4x4_table():
    table = _tables(_study())[("FLOP", "Q", "CLK rising_edge", "cell_rise")]
    grid = table.grid()
    assert len(grid) == 16
    assert [point.direction for point in grid].count("up") == 11
    trend, points = minority(grid)
    assert (trend, [(point.point, point.index_text) for point in points]) == (
        "falls", [("(1,1)", "10 ps, 1 fF"), ("(1,2)", "10 ps, 2 fF"), ("(2,1)", "20 ps, 1 fF"), ("(4,1)", "80 ps, 1 fF")])
    assert [(course, [point.point for point in members]) for course, members in courses(grid)][1:] == [
        ("falls", ["(1,1)", "(1,2)", "(2,1)"]), ("rises then falls", ["(4,1)"])]


def test_tables_that_change_sign():
    changing = {key for key, table in _tables(_study()).items() if table.sign_changes}
    assert changing == {
        ("FLOP", "Q", "CLK rising_edge", "cell_rise"),             # rises and falls
        ("FLOP", "D", "CLK setup_rising", "rise_constraint"),      # rises and falls
        ("INV", "Y", "A combinational", "cell_rise"),              # rises and falls, one point each
        ("FLOP", "D", "CLK hold_rising", "rise_constraint"),       # rises throughout, one point turns back
    }
    # Every point of the slew rises and then falls, which is one course over the whole table.
    slew = _tables(_study())[("FLOP", "Q", "CLK rising_edge", "rise_transition")]
    assert {point.course for point in slew.grid()} == {"rises then falls"}


def test_classes_of_the_synthetic_library():
    classes = {key: table.class_name for key, table in _tables(_study()).items()}
    assert classes == {
        **{("FLOP", pin, None, kind): "pin capacitance" for pin in ("CLK", "D")
           for kind in ("capacitance", "rise_capacitance", "fall_capacitance")},
        ("FLOP", "D", "CLK setup_rising", "rise_constraint"): "setup",
        ("FLOP", "D", "CLK hold_rising", "rise_constraint"): "hold",
        ("FLOP", "Q", "CLK rising_edge", "cell_rise"): "clock-to-Q",
        ("FLOP", "Q", "CLK rising_edge", "cell_fall"): "clock-to-Q",
        ("FLOP", "Q", "CLK rising_edge", "rise_transition"): "output slew",
        **{("INV", "A", None, kind): "pin capacitance" for kind in ("capacitance", "rise_capacitance",
                                                                     "fall_capacitance")},
        ("INV", "Y", "A combinational", "cell_rise"): "combinational",
    }


# REPORT

def test_report_of_the_synthetic_libraries(tmp_path, capsys):
    code, out = _run(tmp_path)
    assert code == 0
    assert capsys.readouterr().out == f"{out}\n"
    lines = out.read_text().splitlines()
    assert lines[0] == (f"Generated by: python -m adkin temperature-trend --cold {COLD_LIB} --room {ROOM_LIB} "
                        f"--hot {HOT_LIB} -o {out} (ADKIN) from {COLD_LIB}, {ROOM_LIB}, {HOT_LIB}; do not edit by hand")
    assert lines[2] == "# Temperature trend at 0.63 V"
    for heading in ("## Classes", "## Summary", "## Sampled points off the trend of their class",
                    "## Sign changes across the table", "## Not compared"):
        assert heading in lines
    assert any(line.startswith(f"| −40 C | {COLD_LIB} | temperature_trend_cold | -40 | 0.63 |") for line in lines)

    # SUMMARY
    for row in (
        "| clock-to-Q | FLOP | 2 | mixed: rises 6, rises in one step 2, falls 1, changes 1 | 1.0200 to 1.0500 "
        "| 0.9000 to 1.0500 | 1.0500 | 0.9500 to 1.0500 | 1.0500 to 1.1000 | 20 | 4 | 1 |",
        "| setup | FLOP | 1 | mixed: rises 1, rises in one step 1, falls 1, falls in one step 1, flat 1 | +0.00 "
        "| +2.02 | -2.00 | -2.02 | +1.01 | 2 | 2 | 5 |",
        "| hold | FLOP | 1 | mixed: rises 4, changes 1 | +4.00 | +4.00 | +4.00 | +4.00 | +2.50 | 9 | 0 | 0 |",
        "| combinational | INV | 1 | mixed: flat 4, rises in one step 1 | 1.0000 | 1.0051 | 0.9951 | 1.0000 | 1.0000 "
        "| 1 | 1 | 7 |",
        "| output slew | FLOP | 1 | changes | 1.1000 | 1.1000 | 1.1000 | 1.1000 | 1.1000 | 9 | 0 | 0 |",
        "| pin capacitance | FLOP | 6 | mixed: rises 3, flat 3 | 1.0000 to 1.0200 | 1.0000 to 1.0200 "
        "| 1.0000 to 1.0200 | 1.0000 to 1.0200 | 1.0000 to 1.0200 | 3 | 0 | 3 |",
        "| pin capacitance | INV | 3 | falls | 0.9714 | 0.9714 | 0.9714 | 0.9714 | 0.9714 | 0 | 3 | 0 |",
    ):
        assert row in lines

    # SAMPLED POINTS OFF THE TREND
    assert ("| clock-to-Q | FLOP Q (CLK rising_edge) cell_rise | (n,1) | 80 ps, 1 fF | 40 | 41 | 38 | 1.0250 | 0.9268 "
            "| 0.9500 | ↑↓ | changes |") in lines
    assert ("| setup | FLOP D (CLK setup_rising) rise_constraint | (1,n) | 10 ps, 40 ps | 18 | 17.01 | 16 | -0.99 "
            "| -1.01 | -2.00 | ·↓ | falls in one step |") in lines
    assert "| pin capacitance | FLOP D capacitance | (1,1) | - | 0.6 | 0.6 | 0.6 | 1.0000 | 1.0000 | 1.0000 | ·· | flat |" \
        in lines
    assert not any(line.startswith("| clock-to-Q | FLOP Q (CLK rising_edge) cell_fall |") for line in lines)

    # SIGN CHANGES
    headings = [line for line in lines[lines.index("## Sign changes across the table"):] if line.startswith("### ")]
    assert headings == ["### FLOP D (CLK setup_rising) rise_constraint", "### FLOP D (CLK hold_rising) rise_constraint",
                        "### FLOP Q (CLK rising_edge) cell_rise", "### INV Y (A combinational) cell_rise"]
    assert ("Class clock-to-Q. From −40 C to 125 C it rises at 11 of 16 grid points, falls at 4 and is flat at 1."
            in lines)
    assert ("It falls from −40 C to 125 C at (1,1) 10 ps, 1 fF; (1,2) 10 ps, 2 fF; (2,1) 20 ps, 1 fF; "
            "(4,1) 80 ps, 1 fF.") in lines
    assert "Courses over the two steps: rises 11, falls 3, rises then falls 1, flat 1." in lines
    assert "It rises then falls at (4,1) 80 ps, 1 fF (↑↓)." in lines
    assert "It rises then falls at (3,3) 40 ps, 40 ps (↑↓)." in lines
    assert "| input_net_transition \\ total_output_net_capacitance | 1 | 2 | 4 | 8 |" in lines
    assert "| 10 | 0.9000 ↓↓ | 0.9091 ↓↓ | 1.0192 ·↑ | 1.0500 ·↑ |" in lines
    assert "| 80 | 0.9500 ↑↓ | 1.0476 ↑↑ | 1.0435 ↑↑ | 1.1000 ↑↑ |" in lines
    assert "| 10 | +2.02 ↑↑ | +0.99 ·· | -2.00 ·↓ |" in lines


def test_committed_tt_at_three_temperatures_has_no_trend(tmp_path):
    # The same values at every temperature: every point is flat and no table changes sign.
    paths = []
    for condition in CONDITIONS:
        def restate(library, condition=condition):
            set_attribute(library, "nom_temperature", f"{condition.temp_c:g}")
            set_attribute(library, "nom_voltage", f"{condition.vdd:g}")
        paths.append(_edited(tmp_path, TT_COMMITTED, f"{condition.name}.lib", restate))
    study = _study(*paths)
    assert len({table.key[0] for table in study.tables}) == 10
    assert not study.outside
    assert all(point.trend == "flat" for table in study.tables for point in table.grid())
    assert not any(table.sign_changes for table in study.tables)
    code, out = _run(tmp_path, *paths)
    assert code == 0
    assert "No table changes sign across its grid." in out.read_text()


# INPUTS THAT FAIL

def test_missing_library_fails(tmp_path, capsys):
    code, out = _run(tmp_path, hot=tmp_path / "nokit.lib")
    assert code == 1
    assert not out.exists()
    assert "nokit.lib: no such Liberty file" in capsys.readouterr().err


def test_garbled_library_fails(tmp_path, capsys):
    garbled = tmp_path / "room.lib"
    garbled.write_text(ROOM_LIB.read_text().replace("values (", "values ((", 1))
    code, out = _run(tmp_path, room=garbled)
    assert code == 1
    assert not out.exists()
    assert str(garbled) in capsys.readouterr().err


@pytest.mark.parametrize("name, value, message", [
    ("nom_temperature", "100", "nom_temperature is 100 C, but the library is read as tt_0p63v_25c (25 C)"),
    ("nom_temperature", "-40", "nom_temperature is -40 C, but the library is read as tt_0p63v_25c (25 C)"),
    ("nom_voltage", "0.7", "nom_voltage is 0.7 V, but the library is read as tt_0p63v_25c (0.63 V)"),
    ("nom_voltage", "0.631", "nom_voltage is 0.631 V, but the library is read as tt_0p63v_25c (0.63 V)"),
    ("nom_temperature", "warm", "nom_temperature 'warm' is not a number"),
])
def test_wrong_header_condition_fails(tmp_path, capsys, name, value, message):
    room = _edited(tmp_path, ROOM_LIB, "room.lib", lambda library: set_attribute(library, name, value))
    code, out = _run(tmp_path, room=room)
    assert code == 1
    assert not out.exists()
    assert message in capsys.readouterr().err


def test_missing_header_condition_fails(tmp_path, capsys):
    hot = _edited(tmp_path, HOT_LIB, "hot.lib", lambda library: drop(library, "nom_temperature"))
    code, out = _run(tmp_path, hot=hot)
    assert code == 1
    assert not out.exists()
    assert "the header has no nom_temperature" in capsys.readouterr().err


def test_libraries_given_in_the_wrong_order_fail(tmp_path, capsys):
    code, out = _run(tmp_path, cold=HOT_LIB, hot=COLD_LIB)
    assert code == 1
    assert not out.exists()
    assert "nom_temperature is 125 C, but the library is read as tt_0p63v_m40c (-40 C)" in capsys.readouterr().err


def _set_index(path, name, text):
    def edit(library):
        (table,) = select(library, path)
        table.items = [complex_attribute(name, quoted(text)) if getattr(item, "name", None) == name else item
                       for item in table.items]
    return edit


@pytest.mark.parametrize("name, text", [("index_2", "1, 2, 5"), ("index_1", "10, 20, 40.5")])
def test_mismatched_index_fails(tmp_path, capsys, name, text):
    hot = _edited(tmp_path, HOT_LIB, "hot.lib", _set_index(FLOP_CELL_FALL, name, text))
    code, out = _run(tmp_path, hot=hot)
    assert code == 1
    assert not out.exists()
    assert f"FLOP Q (CLK rising_edge) cell_fall: {name} differs" in capsys.readouterr().err


def test_table_missing_at_one_temperature_fails(tmp_path, capsys):
    room = _edited(tmp_path, ROOM_LIB, "room.lib", lambda library: drop(library, FLOP_CELL_FALL))
    code, out = _run(tmp_path, room=room)
    assert code == 1
    assert not out.exists()
    assert f"{room} lacks what {COLD_LIB} holds: FLOP Q (CLK rising_edge) cell_fall" in capsys.readouterr().err


def test_table_only_at_one_temperature_fails(tmp_path, capsys):
    cold = _edited(tmp_path, COLD_LIB, "cold.lib", lambda library: drop(library, FLOP_CELL_FALL))
    code, out = _run(tmp_path, cold=cold)
    assert code == 1
    assert not out.exists()
    assert f"{ROOM_LIB} holds what {cold} lacks: FLOP Q (CLK rising_edge) cell_fall" in capsys.readouterr().err


def test_cell_of_another_kind_fails(tmp_path, capsys):
    hot = _edited(tmp_path, HOT_LIB, "hot.lib", lambda library: drop(library, "cell(FLOP)/ff(*)"))
    code, out = _run(tmp_path, hot=hot)
    assert code == 1
    assert not out.exists()
    assert "differ in their cells, the cells' kinds or their pins: FLOP" in capsys.readouterr().err


def test_time_unit_other_than_ps_fails(tmp_path, capsys):
    cold = _edited(tmp_path, COLD_LIB, "cold.lib",
                   lambda library: set_attribute(library, "time_unit", "1ns", quoted=True))
    code, out = _run(tmp_path, cold=cold)
    assert code == 1
    assert not out.exists()
    assert "times must be in 1ps" in capsys.readouterr().err



# COMMITTED REPORT AGAINST A HAND CALCULATION

COMMITTED_REPORT = Path(__file__).parents[1] / "reports" / "temperature_0p63v.md"
DFF_CELL_RISE = "cell(DFFHQNx1_ASAP7_75t_R)/pin(QN)/timing[timing_type=rising_edge]/cell_rise(*)"
DFF_SETUP_RISE = "cell(DFFHQNx1_ASAP7_75t_R)/pin(D)/timing[timing_type=setup_rising]/rise_constraint(*)"


def _committed_entry(condition, path, row, column):
    library = read_library(Path(__file__).parents[1] / "liberty" / condition / f"adkin_seq_rvt_{condition}.lib")
    (table,) = select(library, path)
    return float(table.values("values")[row].split(",")[column])


def test_committed_report_agrees_with_a_hand_calculation():
    # DFFHQNx1 QN cell_rise at 320 ps, 0.72 fF: 113.79 / 129.86 = 0.87625, both steps falling.
    # Swapping -40 C and 125 C would give 1.1412, swapping -40 C and 25 C 0.9186 for the whole span.
    conditions = ("tt_0p63v_m40c", "tt_0p63v_25c", "tt_0p63v_125c")
    assert [_committed_entry(name, DFF_CELL_RISE, 6, 0) for name in conditions] == [129.86, 123.88, 113.79]
    # D setup_rising rise_constraint at 5 ps, 320 ps: -12.0999 - (-29.4016) = +17.3017 ps, both steps rising.
    assert [_committed_entry(name, DFF_SETUP_RISE, 0, 6) for name in conditions] == [-29.4016, -21.1673, -12.0999]

    lines = COMMITTED_REPORT.read_text(encoding="utf-8").splitlines()
    assert ("| clock-to-Q | DFFHQNx1_ASAP7_75t_R QN (CLK rising_edge) cell_rise | (n,1) | 320 ps, 0.72 fF | 129.86 "
            "| 123.88 | 113.79 | 0.9540 | 0.9186 | 0.8763 | ↓↓ | falls |") in lines
    assert ("| setup | DFFHQNx1_ASAP7_75t_R D (CLK setup_rising) rise_constraint | (1,n) | 5 ps, 320 ps | -29.4016 "
            "| -21.1673 | -12.0999 | +8.23 | +9.07 | +17.30 | ↑↑ | rises |") in lines
