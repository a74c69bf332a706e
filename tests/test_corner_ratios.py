import shutil
from pathlib import Path

import pytest

from adkin.__main__ import main
from adkin.corner_ratios import (CLASS_NAMES, Sample, compare_corners, one_factor, read_corner_library,
                                 sample_points, spread, taken_keys)
from adkin.liberty.edit import drop, read_library, save_library, select, set_attribute
from adkin.liberty.model import complex_attribute, quoted

CASES = Path(__file__).parent / "cases" / "corner_ratios"
TT_LIB, FF_LIB, SS_LIB = (CASES / f"{corner}.lib" for corner in ("tt", "ff", "ss"))
TT_COMMITTED = Path(__file__).parents[1] / "liberty" / "tt_0p70v_25c" / "adkin_seq_rvt_tt_0p70v_25c.lib"
FLOP_CELL_FALL = "cell(FLOP)/pin(Q)/timing[timing_type=rising_edge]/cell_fall(*)"


def _close(x):
    # Ratios and errors in ps or fF; 1e-9 is far below any figure in the report.
    return pytest.approx(x, rel=0, abs=1e-9)


def _study(tt=TT_LIB, ff=FF_LIB, ss=SS_LIB):
    corners = [read_corner_library(ff, "FF"), read_corner_library(ss, "SS")]
    return compare_corners(read_corner_library(tt, "TT"), corners)


def _pairs(study, corner):
    return {(pair.cell, pair.pin, pair.timing.label if pair.timing else None, pair.kind): pair
            for pair in study.pairs[corner]}


def _run(tmp_path, tt=TT_LIB, ff=FF_LIB, ss=SS_LIB, not_run=(), name="corners.md"):
    out = tmp_path / name
    options = [word for value in not_run for word in ("--not-run", value)]
    code = main(["corner-ratios", "--tt", str(tt), "--ff", str(ff), "--ss", str(ss), *options, "-o", str(out)])
    return code, out


def _edited(tmp_path, source, name, edit):
    library = read_library(source)
    edit(library)
    return save_library(library, tmp_path / name, "tests/test_corner_ratios.py")


def _sample(tt_value, corner_value, unit="ps", label="t"):
    return Sample(label, "(1,1)", 0, 0, tt_value, corner_value, unit)


# SAMPLE POINTS

def test_five_points_of_a_3x3_index():
    assert sample_points(3, 3) == [("(1,1)", 0, 0), ("(1,n)", 0, 2), ("(n,1)", 2, 0), ("(n,n)", 2, 2),
                                   ("centre", 1, 1)]


def test_even_index_takes_the_upper_middle_entry():
    assert sample_points(4, 4)[4] == ("centre", 2, 2)
    assert sample_points(4, 3)[4] == ("centre", 2, 1)
    assert sample_points(3, 4)[4] == ("centre", 1, 2)


def test_ratios_where_all_four_table_corners_differ():
    # FLOP cell_rise is 4x4 with index_1 (10..80 ps) and index_2 (1..8 fF). The
    # lower middle entry has ratio 0.70 at FF, so the wrong centre shows too.
    pair = _pairs(_study(), "FF")[("FLOP", "Q", "CLK rising_edge", "cell_rise")]
    assert [sample.ratio for sample in pair.samples] == [_close(r) for r in (0.80, 0.85, 0.90, 0.75, 0.95)]
    first_row_last_column = pair.samples[1]
    assert (first_row_last_column.tt_value, first_row_last_column.corner_value) == (34, _close(28.9))

    pair = _pairs(_study(), "SS")[("FLOP", "Q", "CLK rising_edge", "cell_rise")]
    assert [sample.ratio for sample in pair.samples] == [_close(r) for r in (1.5, 1.6, 1.7, 1.8, 1.55)]


def test_centre_of_a_3x3_table():
    pair = _pairs(_study(), "FF")[("FLOP", "Q", "CLK rising_edge", "cell_fall")]
    assert [sample.ratio for sample in pair.samples] == [_close(r) for r in (0.81, 0.82, 0.83, 0.84, 0.86)]


# NEAR-ZERO CONSTRAINTS

@pytest.mark.parametrize("tt_value, meaningful", [
    (2.01, True), (2.0, True), (1.99, False), (-1.99, False), (-2.01, True), (0.0, False)])
def test_ratio_only_at_or_above_2_ps(tt_value, meaningful):
    sample = _sample(tt_value, tt_value + 1.0)
    assert sample.meaningful is meaningful
    assert sample.ratio == (_close((tt_value + 1.0) / tt_value) if meaningful else None)
    assert sample.difference == _close(1.0)


def test_capacitance_ratio_needs_only_a_nonzero_tt():
    assert _sample(0.01, 0.02, unit="fF").ratio == _close(2.0)
    assert _sample(0.0, 0.02, unit="fF").ratio is None


def test_hold_table_near_zero_in_the_report(tmp_path):
    code, out = _run(tmp_path)
    assert code == 0
    row = ("| FLOP | D (CLK hold_rising) | rise_constraint | 1.498 (+1.0) | n.m. (+0.5) | n.m. (+0.5) | 0.502 (+1.0) "
           "| 0.800 (+1.0) | 1.995 (+2.0) | n.m. (+2.0) | n.m. (+2.0) | 0.005 (+2.0) | 0.600 (+2.0) |")
    assert row in out.read_text().splitlines()


# SPREAD

@pytest.mark.parametrize("reverse", [False, True])
def test_spread_greatest_over_least_in_both_orders(reverse):
    samples = [_sample(10, 8, label="least"), _sample(10, 10), _sample(10, 12, label="greatest"),
               _sample(1.99, 0.1, label="near zero")]
    found = spread(samples[::-1] if reverse else samples)
    assert (found.least.label, found.greatest.label) == ("least", "greatest")
    assert found.value == _close(1.5)


def test_spread_tie_goes_to_the_first():
    found = spread([_sample(10, 8, label="first"), _sample(20, 16, label="second"), _sample(10, 9)])
    assert found.least.label == "first"
    found = spread([_sample(10, 12, label="first"), _sample(20, 24, label="second"), _sample(10, 9)])
    assert found.greatest.label == "first"


def test_spread_of_ratios_that_change_sign():
    found = spread([_sample(10, 8), _sample(-10, 3)])
    assert found.least.ratio == _close(-0.3)
    assert found.value is None


# ONE FACTOR

@pytest.mark.parametrize("ratio, met", [(1.105, True), (1.106, False)])
def test_one_factor_just_inside_and_outside_5_percent(ratio, met):
    # k must lie in [0.95, 1.05] for the first entry and in [0.95, 1.05] * ratio
    # for the second; these overlap up to ratio 1.05 / 0.95 = 1.10526.
    samples = [_sample(100, 100), _sample(100, 100 * ratio)]
    fit = one_factor(samples)
    assert fit.met is met

    # The worst relative errors at both ends are equal.
    shares = [abs(fit.k * s.tt_value - s.corner_value) / s.bound for s in samples]
    assert shares[0] == _close(shares[1])


@pytest.mark.parametrize("corner_ps, met", [(13.99, True), (14.01, False)])
def test_one_factor_just_inside_and_outside_2_ps(corner_ps, met):
    # Both bounds are 2 ps, so k lies in [0.8, 1.2] and in [corner - 2, corner + 2] / 10.
    fit = one_factor([_sample(10, 10), _sample(10, corner_ps)])
    assert fit.met is met
    assert fit.k == _close((10 + corner_ps) / 20)
    assert fit.error == _close(abs(corner_ps - 10) / 2)


def test_pin_capacitance_has_no_2_unit_floor():
    assert one_factor([_sample(1.0, 1.0), _sample(1.0, 1.106)]).met is True
    fit = one_factor([_sample(1.0, 1.0, unit="fF"), _sample(1.0, 1.106, unit="fF")])
    assert fit.met is False
    assert one_factor([_sample(1.0, 1.0, unit="fF"), _sample(1.0, 1.105, unit="fF")]).met is True


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_entry_in_both_orders(reverse):
    # A TT value of zero is met by no factor if the corner lies beyond 2 ps.
    samples = [_sample(0, 3.0, label="zero at TT"), _sample(10, 8), _sample(20, 16)]
    fit = one_factor(samples[::-1] if reverse else samples)
    assert fit.worst.label == "zero at TT"
    assert (fit.met, fit.error, fit.k) == (False, _close(3.0), _close(0.8))


def test_clock_to_q_needs_more_than_one_factor_at_ff():
    study = _study()
    samples = [sample for pair in study.pairs["FF"] if pair.class_name == "clock-to-Q" for sample in pair.samples]
    assert one_factor(samples).met is False
    samples = [sample for pair in study.pairs["FF"] if pair.class_name == "setup" for sample in pair.samples]
    fit = one_factor(samples)
    assert (fit.met, fit.k) == (True, _close(0.9))


# CLASSES AND WHEN TABLES

def test_classes_of_the_synthetic_library():
    classes = {key: pair.class_name for key, pair in _pairs(_study(), "FF").items()}
    assert classes == {
        ("FLOP", "CLK", None, "capacitance"): "pin capacitance",
        ("FLOP", "CLK", None, "rise_capacitance"): "pin capacitance",
        ("FLOP", "CLK", None, "fall_capacitance"): "pin capacitance",
        ("FLOP", "D", None, "capacitance"): "pin capacitance",
        ("FLOP", "D", None, "rise_capacitance"): "pin capacitance",
        ("FLOP", "D", None, "fall_capacitance"): "pin capacitance",
        ("FLOP", "D", "CLK setup_rising", "rise_constraint"): "setup",
        ("FLOP", "D", "CLK setup_rising", "fall_constraint"): "setup",
        ("FLOP", "D", "CLK hold_rising", "rise_constraint"): "hold",
        ("FLOP", "Q", "CLK rising_edge", "cell_rise"): "clock-to-Q",
        ("FLOP", "Q", "CLK rising_edge", "cell_fall"): "clock-to-Q",
        ("FLOP", "Q", "CLK rising_edge", "rise_transition"): "output slew",
        ("LATCH", "CLK", None, "capacitance"): "pin capacitance",
        ("LATCH", "CLK", None, "rise_capacitance"): "pin capacitance",
        ("LATCH", "CLK", None, "fall_capacitance"): "pin capacitance",
        ("LATCH", "D", None, "capacitance"): "pin capacitance",
        ("LATCH", "D", None, "rise_capacitance"): "pin capacitance",
        ("LATCH", "D", None, "fall_capacitance"): "pin capacitance",
        ("LATCH", "D", "CLK setup_falling", "rise_constraint"): "setup",
        ("LATCH", "Q", "CLK rising_edge", "cell_rise"): "clock-to-Q",
        ("LATCH", "Q", "D combinational", "cell_rise"): "latch D→Q",
        ("GATE", "GCLK", "CLK combinational", "cell_rise"): "clock gating delay",
        ("GATE", "CLK", None, "capacitance"): "pin capacitance",
        ("GATE", "CLK", None, "rise_capacitance"): "pin capacitance",
        ("GATE", "CLK", None, "fall_capacitance"): "pin capacitance",
        ("GATE", "EN", None, "capacitance"): "pin capacitance",
        ("GATE", "EN", None, "rise_capacitance"): "pin capacitance",
        ("GATE", "EN", None, "fall_capacitance"): "pin capacitance",
        ("GATE", "EN", "CLK setup_rising", "rise_constraint"): "clock gating setup",
        ("GATE", "SE", None, "capacitance"): "pin capacitance",
        ("GATE", "SE", None, "rise_capacitance"): "pin capacitance",
        ("GATE", "SE", None, "fall_capacitance"): "pin capacitance",
        ("GATE", "SE", "CLK setup_rising when !EN", "rise_constraint"): "clock gating setup",
        ("INV", "A", None, "capacitance"): "pin capacitance",
        ("INV", "A", None, "rise_capacitance"): "pin capacitance",
        ("INV", "A", None, "fall_capacitance"): "pin capacitance",
        ("INV", "Y", "A combinational", "cell_rise"): "combinational",
        ("INV", "Y", "A combinational", "fall_transition"): "output slew",
    }


def test_when_tables_beside_an_unconditioned_table_are_set_aside():
    taken, aside = taken_keys(read_corner_library(TT_LIB, "TT").entries)
    labels = {(key[0], key[1], key[2].label, key[3]) for key in aside}
    assert labels == {("GATE", "GCLK", "CLK combinational_rise when EN", "cell_rise"),
                      ("GATE", "EN", "CLK setup_rising when !SE", "rise_constraint")}
    assert any(key[2] is not None and key[2].when == "!EN" for key in taken)


# MISSING AND MISMATCHED TABLES

def test_table_missing_at_one_corner_is_listed(tmp_path):
    ss = _edited(tmp_path, SS_LIB, "ss.lib", lambda library: drop(library, FLOP_CELL_FALL))
    tt = _edited(tmp_path, TT_LIB, "tt.lib", lambda library: drop(library, "cell(INV)/pin(Y)/timing()/cell_rise(*)"))
    code, out = _run(tmp_path, tt=tt, ss=ss)
    assert code == 0
    lines = out.read_text().splitlines()
    assert "| FLOP Q (CLK rising_edge) cell_fall | TT, not SS |" in lines
    assert "| INV Y (A combinational) cell_rise | FF, not TT |" in lines
    assert "| INV Y (A combinational) cell_rise | SS, not TT |" in lines
    assert ("| FLOP | Q (CLK rising_edge) | cell_fall | 0.810 | 0.820 | 0.830 | 0.840 | 0.860 | missing | missing "
            "| missing | missing | missing |") in lines
    assert "| combinational | 0 | - | - | - | - | no entries | - | - |" in lines


def _set_index(path, name, text):
    def edit(library):
        (table,) = select(library, path)
        table.items = [complex_attribute(name, quoted(text)) if getattr(item, "name", None) == name else item
                       for item in table.items]
    return edit


@pytest.mark.parametrize("name, text", [("index_2", "1, 2, 5"), ("index_1", "10, 20, 40.5")])
def test_mismatched_index_fails(tmp_path, capsys, name, text):
    ff = _edited(tmp_path, FF_LIB, "ff.lib", _set_index(FLOP_CELL_FALL, name, text))
    code, out = _run(tmp_path, ff=ff)
    assert code == 1
    assert not out.exists()
    assert f"FLOP Q (CLK rising_edge) cell_fall: {name} differs" in capsys.readouterr().err


def test_missing_library_fails(tmp_path, capsys):
    code, out = _run(tmp_path, ss=tmp_path / "nokit.lib")
    assert code == 1
    assert not out.exists()
    assert "nokit.lib: no such Liberty file" in capsys.readouterr().err


def test_garbled_library_fails(tmp_path, capsys):
    garbled = tmp_path / "ff.lib"
    garbled.write_text(FF_LIB.read_text().replace("values (", "values ((", 1))
    code, out = _run(tmp_path, ff=garbled)
    assert code == 1
    assert not out.exists()
    assert str(garbled) in capsys.readouterr().err


def test_time_unit_other_than_ps_fails(tmp_path, capsys):
    ff = _edited(tmp_path, FF_LIB, "ff.lib", lambda library: set_attribute(library, "time_unit", "1ns", quoted=True))
    code, _ = _run(tmp_path, ff=ff)
    assert code == 1
    assert "times must be in 1ps" in capsys.readouterr().err


# REPORT

def test_report_of_the_synthetic_corners(tmp_path, capsys):
    code, out = _run(tmp_path)
    assert code == 0
    assert capsys.readouterr().out == f"{out}\n"
    lines = out.read_text().splitlines()
    assert lines[0] == (f"Generated by: python -m adkin corner-ratios --tt {TT_LIB} --ff {FF_LIB} --ss {SS_LIB} "
                        f"-o {out} (ADKIN) from {TT_LIB}, {FF_LIB}, {SS_LIB}; do not edit by hand")
    for heading in ("## Classes", "### FF / TT", "### SS / TT", "## Ratios per cell and class", "## Not compared"):
        assert heading in lines
    assert ("| FLOP | Q (CLK rising_edge) | cell_rise | 0.800 | 0.850 | 0.900 | 0.750 | 0.950 | 1.500 | 1.600 "
            "| 1.700 | 1.800 | 1.550 |") in lines
    summary = [line for line in lines if line.startswith("| clock-to-Q | 3 |")]
    assert len(summary) == 2 and all("| no |" in line for line in summary)
    assert any(line.startswith("| setup | 3 | 0.900 | 0.900 | 1.000 | 0.9000 | yes |") for line in lines)
    assert "| FLOP | CLK | 0.980 | 0.980 | 0.980 | 1.010 | 1.010 | 1.010 |" in lines


def test_committed_tt_against_itself(tmp_path):
    copy = tmp_path / "tt.lib"
    shutil.copy(TT_COMMITTED, copy)
    study = _study(copy, copy, copy)
    assert not study.missing and not study.outside
    for corner in ("FF", "SS"):
        classes = {pair.class_name for pair in study.pairs[corner]}
        assert len(classes) == 10
        for name in classes:
            samples = [s for pair in study.pairs[corner] if pair.class_name == name for s in pair.samples]
            fit = one_factor(samples)
            assert (fit.met, fit.k) == (True, _close(1.0))
            assert all(sample.ratio in (None, 1.0) for sample in samples)


# CORNERS NOT RUN

def _section(lines, first, end):
    start = lines.index(first)
    return lines[start:lines.index(end, start)]


def _without_corner(lines, corner):
    """Rows of per-cell tables with the columns of one corner read "not run"."""
    kept, columns = [], None
    for line in lines:
        cells = line[2:-2].split(" | ") if line.startswith("| ") else None
        if cells and cells[0] == "cell":
            first = next(n for n, cell in enumerate(cells) if cell.startswith(f"{corner} "))
            last = next((n for n, cell in enumerate(cells) if n > first and cell[:3] in ("FF ", "SS ")), len(cells))
            columns = range(first, last)
        elif cells and not cells[0].startswith("---"):
            line = "| " + " | ".join("not run" if n in columns else cell for n, cell in enumerate(cells)) + " |"
        kept.append(line)
    return kept


def test_ff_not_run_keeps_every_ss_figure(tmp_path):
    code, full = _run(tmp_path, name="full.md")
    assert code == 0
    code, out = _run(tmp_path, ff=tmp_path / "nokit.lib", not_run=["ff=constraint runs not finished"])
    assert code == 0
    full_lines, lines = full.read_text().splitlines(), out.read_text().splitlines()

    assert "FF/TT was not compared" not in full_lines[4]
    assert lines[4].startswith("We compare every table")
    assert lines[4].endswith(" FF/TT was not compared: constraint runs not finished.")
    assert f"| FF | {tmp_path / 'nokit.lib'} | not run | not run | not run |" in lines
    assert f"from {TT_LIB}, {SS_LIB}; do not edit by hand" in lines[0]

    assert _section(lines, "### SS / TT", "## Ratios per cell and class") == \
        _section(full_lines, "### SS / TT", "## Ratios per cell and class")
    ff_summary = _section(lines, "### FF / TT", "### SS / TT")[4:-1]
    assert ff_summary == [f"| {name} |" + " not run |" * 8 for name in CLASS_NAMES]

    per_cell = _section(lines, "## Ratios per cell and class", "## Not compared")
    assert per_cell == _without_corner(_section(full_lines, "## Ratios per cell and class", "## Not compared"), "FF")
    rows = [line for line in per_cell if line.startswith("| ") and not line.startswith(("| cell |", "| --- |"))]
    assert len(rows) == 22  # 14 tables and 8 input pins
    for line in rows:
        cells = line[2:-2].split(" | ")
        labels = 2 if len(cells) == 8 else 3  # a pin row or a table row
        middle = (len(cells) + labels) // 2
        assert cells[labels:middle] == ["not run"] * (middle - labels)
        assert "not run" not in cells[middle:]


def test_ss_not_run_keeps_every_ff_figure(tmp_path):
    code, full = _run(tmp_path, name="full.md")
    code, out = _run(tmp_path, ss=tmp_path / "nokit.lib", not_run=["ss=batch held"])
    assert code == 0
    full_lines, lines = full.read_text().splitlines(), out.read_text().splitlines()
    assert lines[4].endswith(" SS/TT was not compared: batch held.")
    assert _section(lines, "### FF / TT", "### SS / TT") == _section(full_lines, "### FF / TT", "### SS / TT")
    per_cell = _section(lines, "## Ratios per cell and class", "## Not compared")
    assert per_cell == _without_corner(_section(full_lines, "## Ratios per cell and class", "## Not compared"), "SS")


def test_capacitance_missing_at_the_corner_run_reads_missing(tmp_path):
    # FF still holds the capacitance, so a report without FF must not call it absent from TT.
    ss = _edited(tmp_path, SS_LIB, "ss.lib", lambda library: drop(library, "cell(FLOP)/pin(D)/rise_capacitance"))
    row = "| FLOP | D | {} | {} | {} | 1.010 | missing | 1.010 |"
    code, out = _run(tmp_path, ss=ss)
    assert code == 0
    assert row.format("0.980", "0.980", "0.980") in out.read_text().splitlines()
    code, out = _run(tmp_path, ff=tmp_path / "nokit.lib", ss=ss, not_run=["ff=held"])
    assert code == 0
    assert row.format("not run", "not run", "not run") in out.read_text().splitlines()


def test_missing_ff_library_without_the_option_fails(tmp_path, capsys):
    code, out = _run(tmp_path, ff=tmp_path / "nokit.lib")
    assert code == 1
    assert not out.exists()
    assert "nokit.lib: no such Liberty file" in capsys.readouterr().err


def test_not_run_for_a_library_that_exists_fails(tmp_path, capsys):
    code, out = _run(tmp_path, not_run=["ff=constraint runs not finished"])
    assert code == 1
    assert not out.exists()
    assert f"{FF_LIB} exists, so FF must be compared" in capsys.readouterr().err


def test_both_corners_not_run_fails(tmp_path, capsys):
    code, out = _run(tmp_path, ff=tmp_path / "nokit_ff.lib", ss=tmp_path / "nokit_ss.lib",
                     not_run=["ff=held", "ss=held"])
    assert code == 1
    assert not out.exists()
    assert "names both FF and SS" in capsys.readouterr().err


@pytest.mark.parametrize("value, message", [
    ("constraint runs not finished", "expected CORNER=REASON"),
    ("xx=constraint runs not finished", "the corner must be ff or ss"),
    ("tt=constraint runs not finished", "TT is the reference"),
    ("ff=", "the reason must be one non-empty line"),
    ("ff=   ", "the reason must be one non-empty line"),
    ("ff=first line\nsecond line", "the reason must be one non-empty line"),
])
def test_garbled_not_run_fails(tmp_path, capsys, value, message):
    code, out = _run(tmp_path, ff=tmp_path / "nokit.lib", not_run=[value])
    assert code == 1
    assert not out.exists()
    assert message in capsys.readouterr().err


def test_corner_named_twice_fails(tmp_path, capsys):
    code, out = _run(tmp_path, ff=tmp_path / "nokit.lib", not_run=["ff=held", "ff=held again"])
    assert code == 1
    assert not out.exists()
    assert "names ff twice" in capsys.readouterr().err
