import math
from pathlib import Path

import pytest

from adkin import verify
from adkin.cell import load_cell
from adkin.conditions import TT
from adkin.constraint import (Bench, Run, after_closing_ps, constraint_tables, deck_names, high_phase_ps,
                              init_methods, read_reference, simulate, step_passes)
from adkin.measure import (GATE_NAMES, GATE_REFERENCE_NAMES, LATCH_NAMES, MeasureError, gate_pass, gate_reference,
                           latch_pass, latch_reference)
from adkin.sim.ngspice import parse_output

VDD = 0.7


def _table(cell, timing_type, constraint, pin=None):
    (table,) = [table for table in constraint_tables(load_cell(cell))
                if (table.timing_type, table.constraint) == (timing_type, constraint) and pin in (None, table.pin)]
    return table


# TABLES OF THE LATCHES AND THE CLOCK GATE
@pytest.mark.parametrize("cell, timing_type, constraint, first, second, start, new", [
    ("DHLx1", "setup_falling", "rise_constraint", 0, 1, 0, 1),
    ("DHLx1", "hold_falling", "rise_constraint", 0, 1, 1, 0),
    ("DLLx2", "setup_rising", "fall_constraint", 1, 0, 1, 0),
    ("DLLx2", "hold_rising", "fall_constraint", 1, 0, 0, 1),
])
def test_latch_tables_store_what_d_holds_at_closing(cell, timing_type, constraint, first, second, start, new):
    table = _table(cell, timing_type, constraint)
    assert (table.data_first, table.data_second, table.output_start, table.output_new) == (first, second, start, new)
    assert table.lead == timing_type.startswith("hold")


def test_latch_constraints_follow_the_closing_edge():
    assert {table.timing_type for table in constraint_tables(load_cell("DHLx1"))} == {"setup_falling", "hold_falling"}
    assert {table.timing_type for table in constraint_tables(load_cell("DLLx2"))} == {"setup_rising", "hold_rising"}


@pytest.mark.parametrize("pin, timing_type, constraint, pulses, enabling", [
    ("ENA", "setup_rising", "rise_constraint", 1, (0, 1)),
    ("ENA", "setup_rising", "fall_constraint", 0, (0, 1)),
    ("ENA", "hold_rising", "rise_constraint", 0, (0, 1)),
    ("ENA", "hold_rising", "fall_constraint", 1, (0, 1)),
    ("SE", "hold_rising", "fall_constraint", 1, (0, 1)),
])
def test_clock_gate_tables_pulse_when_the_latch_captures_an_enable(pin, timing_type, constraint, pulses, enabling):
    table = _table("ICGx1", timing_type, constraint, pin)
    assert table.output_new == pulses
    assert table.enabling_levels == enabling
    assert dict(table.ties) == ({"SE": 0} if pin == "ENA" else {"ENA": 0})


def test_deck_names_by_kind_and_purpose():
    hold = _table("DHLx1", "hold_falling", "rise_constraint")
    setup = _table("DHLx1", "setup_falling", "rise_constraint")
    assert "t_lead_50" in deck_names(hold, "step") and "t_lead_50" not in deck_names(setup, "step")
    assert "t_out_near_new" in deck_names(setup, "reference")
    gate = _table("ICGx1", "setup_rising", "rise_constraint", "ENA")
    assert deck_names(gate, "step") == GATE_NAMES and "t_out_90" in deck_names(gate, "reference")


# PASS TESTS ON MEASURED LEVELS
def _latch(sample, worst):
    return {"v_out_sample": sample, "v_out_worst": worst}


@pytest.mark.parametrize("new, sample, worst, passes", [
    (VDD, 0.631, 0.36, True),
    (VDD, 0.629, 0.69, False),        # sample just outside 10 % of the rail
    (VDD, 0.69, 0.349, False),        # back past 50 % after the sample
    (0.0, 0.069, 0.34, True),
    (0.0, 0.071, 0.0, False),
    (0.0, 0.0, 0.351, False),
    (VDD, math.nan, 0.7, False),
    (VDD, 0.7, math.nan, False),
])
def test_latch_pass_test_and_its_second_writing_agree(new, sample, worst, passes):
    assert latch_pass(_latch(sample, worst), new, VDD) is passes
    if math.isnan(sample) or math.isnan(worst):
        with pytest.raises(verify.VerifyError, match="not a number"):
            verify.latch_holds(_latch(sample, worst), new, VDD)
    else:
        assert verify.latch_holds(_latch(sample, worst), new, VDD) is passes


def _gate(peak, sample, low_after):
    return {"v_out_peak": peak, "v_out_sample": sample, "v_out_low_after": low_after}


@pytest.mark.parametrize("peak, sample, low_after, pulse, low, state", [
    (0.069, 0.0, 0.0, False, True, "low"),          # just below 10 % of vdd
    (0.071, 0.0, 0.0, False, False, "runt"),        # just above
    (0.7, 0.631, 0.351, True, False, "pulses"),
    (0.7, 0.629, 0.69, False, False, "late"),       # full pulse, short of 90 % at the window's end
    (0.629, 0.629, 0.629, False, False, "runt"),    # short of 90 %
    (0.7, 0.7, 0.349, False, False, "runt"),        # falls back before CLK falls
])
def test_gate_pass_tests_and_their_second_writing_agree(peak, sample, low_after, pulse, low, state):
    levels = _gate(peak, sample, low_after)
    assert gate_pass(levels, True, VDD) is pulse
    assert gate_pass(levels, False, VDD) is low
    assert verify.gate_state(levels, VDD) == state
    assert verify.gate_holds(levels, True, VDD) is pulse
    assert verify.gate_holds(levels, False, VDD) is low


def test_missing_levels_fail():
    with pytest.raises(KeyError):
        latch_pass({"v_out_sample": 0.7}, VDD, VDD)
    with pytest.raises(KeyError):
        verify.gate_state({"v_out_peak": 0.7, "v_out_low_after": 0.7}, VDD)
    with pytest.raises(KeyError):
        gate_pass({"v_out_peak": 0.7, "v_out_low_after": 0.7}, True, VDD)
    assert gate_pass(_gate(0.7, math.nan, 0.7), True, VDD) is False
    assert gate_pass(_gate(math.nan, 0.0, 0.0), False, VDD) is False
    with pytest.raises(verify.VerifyError):
        verify.gate_state(_gate(0.7, 0.7, math.inf), VDD)


def _latch_reference(**changes):
    values = dict(t_data_50=100e-12, t_lead_50=50e-12, t_out_50=130e-12, t_out_near_new=140e-12,
                  t_clock_50=700e-12, v_out_before=0.0, v_out_sample=0.7, v_out_worst=0.69, v_out_end=0.7)
    values.update(changes)
    return values


def test_latch_reference_times_from_the_data_edge_that_brings_the_value():
    reference = latch_reference(_latch_reference(), 0.0, VDD, VDD)
    assert (reference.data_to_q_ps, reference.settle_ps) == pytest.approx((30.0, 40.0), abs=1e-9)
    assert reference.window_ps == pytest.approx(44.0, abs=1e-9)
    lead = latch_reference(_latch_reference(), 0.0, VDD, VDD, cause="t_lead_50")
    assert lead.data_to_q_ps == pytest.approx(80.0, abs=1e-9)
    assert verify.latch_window_ps(_latch_reference(), "t_data_50", VDD, VDD) == pytest.approx(44.0, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (dict(v_out_before=0.2), "before the data edge"),
    (dict(v_out_worst=0.3), "does not hold"),
    (dict(t_out_50=90e-12), "before its data edge"),
    (dict(t_out_near_new=710e-12), "settled after the closing edge"),
])
def test_latch_reference_refuses(change, message):
    with pytest.raises(MeasureError, match=message):
        latch_reference(_latch_reference(**change), 0.0, VDD, VDD)


def _gate_reference(**changes):
    values = dict(t_clock_50=700e-12, t_out_50=720e-12, t_out_90=730e-12, v_out_before=0.0, v_out_peak=0.7,
                  v_out_sample=0.0, v_out_low_after=0.63)
    return {**values, **changes}


def test_gate_reference_needs_a_full_pulse():
    reference = gate_reference(_gate_reference(), VDD)
    assert (reference.clock_to_q_ps, reference.settle_ps) == pytest.approx((20.0, 30.0), abs=1e-9)
    assert reference.window_ps == pytest.approx(33.0, abs=1e-9)
    with pytest.raises(MeasureError, match="does not pulse"):
        gate_reference(_gate_reference(v_out_low_after=0.3), VDD)
    with pytest.raises(MeasureError, match="does not pulse"):
        gate_reference(_gate_reference(v_out_peak=0.629), VDD)
    with pytest.raises(MeasureError, match="not low"):
        gate_reference(_gate_reference(v_out_before=0.1), VDD)


def test_gate_window_of_verify_is_its_own_reading():
    assert verify.gate_window_ps(_gate_reference(), VDD) == pytest.approx(33.0, abs=1e-9)
    assert verify.gate_window_ps(_gate_reference(t_out_90=740e-12), VDD) == pytest.approx(44.0, abs=1e-9)
    with pytest.raises(verify.VerifyError, match="does not pulse"):
        verify.gate_window_ps(_gate_reference(v_out_peak=0.629), VDD)
    with pytest.raises(verify.VerifyError, match="does not pulse"):
        verify.gate_window_ps(_gate_reference(v_out_low_after=0.35), VDD)
    with pytest.raises(verify.VerifyError, match="not positive"):
        verify.gate_window_ps(_gate_reference(t_out_90=700e-12), VDD)
    with pytest.raises(KeyError):
        verify.gate_window_ps({"v_out_peak": 0.7, "v_out_low_after": 0.7, "t_clock_50": 0.0}, VDD)


@pytest.mark.parametrize("at_table, closer, problems", [
    (True, False, 0), (False, False, 1), (True, True, 1), (False, True, 2)])
def test_judge_pass_test_is_two_sided(at_table, closer, problems):
    def placed(offset_ps, holds):
        return {"t_data_50": offset_ps * 1e-12, "t_clock_50": 0.0, "holds": holds}
    found = verify.judge_pass_test("setup_rising", 10.0, placed(-10.0, at_table), placed(-8.0, closer),
                                   lambda values: values["holds"])
    assert len(found) == problems


def test_judge_pass_test_checks_placement():
    values = {"t_data_50": -9e-12, "t_clock_50": 0.0}
    with pytest.raises(verify.VerifyError, match="asked -10.000"):
        verify.judge_pass_test("setup_rising", 10.0, values, values, lambda values: True)


def test_garbled_latch_deck_output_fails():
    text = "adkin point 0 status ok\n" + "".join(f"adkin meas 0 {name} 1e-10\n" for name in LATCH_NAMES[:-1])
    text += f"adkin meas 0 {LATCH_NAMES[-1]} 0.3x\n"
    (result,) = parse_output(text, [0], list(LATCH_NAMES)).values()
    assert not result.ok
    missing = "adkin point 0 status ok\n" + "".join(f"adkin meas 0 {name} 1e-10\n" for name in LATCH_NAMES[1:])
    (result,) = parse_output(missing, [0], list(LATCH_NAMES)).values()
    assert not result.ok and "t_clock_50" in result.error


# SYNTHETIC WAVEFORMS THROUGH THE DECKS
# A stand-in cell drives its output from a pwl source, so the deck's own measurements and the pass
# tests see a waveform of known shape.
def _fake_bench(tmp_path, cell, ports, output, pwl):
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / f"{cell}.sp"
    netlist.write_text(f".subckt {cell} {' '.join(ports)}\nvout {output} VSS pwl({pwl})\n.ends\n")
    models = tmp_path / "models.pm"
    models.write_text("* no devices\n")
    return Bench(TT, models, {cell: netlist})


# a run from the write cycle starts its point 400 ps after power-up
START_PS = {"write": 400.0, "ic": 0.0}


def _points_ps(run):
    """Clock 50 % time of the run's first try, as the stand-in output's waveform sees it."""
    point = run.point(0)
    return point["clock_at_ps"] + START_PS[init_methods(run.table)[0]], point


def _latch_run(tmp_path, loss_ps, dip=False):
    """DHLx1 setup run whose Q reaches the new rail (high) 150 ps before closing and falls back
    through 50 % at loss_ps after the closing edge, or only dips through 50 % and recovers."""
    table = _table("DHLx1", "setup_falling", "rise_constraint")
    run = Run(table, 20.0, 20.0, -300.0, 0.0, "step")
    clock_at, point = _points_ps(run)
    rise = clock_at - 150
    fall = clock_at + loss_ps
    if dip:
        shape = f"0 0 {rise}p 0 {rise + 10}p 0.7 {fall - 5}p 0.7 {fall + 5}p 0.3 {fall + 15}p 0.7"
    else:
        shape = f"0 0 {rise}p 0 {rise + 10}p 0.7 {fall - 5}p 0.7 {fall + 5}p 0"
    bench = _fake_bench(tmp_path, "DHLx1_ASAP7_75t_R", ["VSS", "VDD", "CLK", "D", "Q"], "Q", shape)
    simulate([run], bench, tmp_path / "work", "synthetic", workers=1, retries=0)
    assert run.error is None, run.error
    return run, point


@pytest.mark.ngspice
def test_latch_output_lost_inside_the_stated_time_fails_and_after_it_passes(tmp_path):
    after = after_closing_ps(load_cell("DHLx1"), 20.0)
    inside, point = _latch_run(tmp_path / "inside", after - 1.0)
    assert point["hold_until_ps"] == pytest.approx(after, abs=1e-3)
    assert not step_passes(inside.table, inside.values, VDD)
    assert not verify.latch_holds(inside.values, VDD, VDD)
    later, _ = _latch_run(tmp_path / "later", after + 1.0)
    assert step_passes(later.table, later.values, VDD)
    assert verify.latch_holds(later.values, VDD, VDD)


@pytest.mark.ngspice
def test_latch_output_that_dips_through_half_and_recovers_fails(tmp_path):
    run, _ = _latch_run(tmp_path, 60.0, dip=True)
    assert run.values["v_out_end"] == pytest.approx(0.7, abs=1e-3)
    assert not step_passes(run.table, run.values, VDD)
    assert not verify.latch_holds(run.values, VDD, VDD)


def _gate_run(tmp_path, constraint, shape_after_clock, sample_ps=0.0):
    table = _table("ICGx1", "setup_rising", constraint, "ENA")
    run = Run(table, 20.0, 20.0, -300.0, sample_ps, "step")
    clock_at, point = _points_ps(run)
    shape = " ".join(f"{clock_at + time}p {level}" for time, level in shape_after_clock)
    bench = _fake_bench(tmp_path, "ICGx1_ASAP7_75t_R", ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], "GCLK",
                        f"0 0 {shape}")
    simulate([run], bench, tmp_path / "work", "synthetic", workers=1, retries=0)
    assert run.error is None, run.error
    return run, point


@pytest.mark.ngspice
@pytest.mark.parametrize("peak_v, passes", [(0.071, False), (0.069, True)])
def test_gclk_peak_around_a_tenth_of_vdd(tmp_path, peak_v, passes):
    run, _ = _gate_run(tmp_path, "fall_constraint", [(20, 0), (40, peak_v), (60, 0)], sample_ps=33.0)
    assert run.values["v_out_peak"] == pytest.approx(peak_v, abs=1e-4)
    assert step_passes(run.table, run.values, VDD) is passes
    assert verify.gate_holds(run.values, False, VDD) is passes


@pytest.mark.ngspice
@pytest.mark.parametrize("fall_back, passes", [(True, False), (False, True)])
def test_enabling_edge_whose_gclk_falls_back_before_clk_falls(tmp_path, fall_back, passes):
    high = high_phase_ps(load_cell("ICGx1"), 20.0)
    back = [(150, 0.7), (160, 0.0)] if fall_back else [(high - 5, 0.7)]
    run, point = _gate_run(tmp_path, "rise_constraint", [(20, 0), (30, 0.7)] + back, sample_ps=33.0)
    assert point["high_ps"] == pytest.approx(high, abs=1e-3)
    assert step_passes(run.table, run.values, VDD) is passes
    assert verify.gate_holds(run.values, True, VDD) is passes


@pytest.mark.ngspice
@pytest.mark.parametrize("at_90_ps, passes", [(32.9, True), (33.1, False)])
def test_enabling_edge_whose_gclk_reaches_90_percent_around_the_window_end(tmp_path, at_90_ps, passes):
    """GCLK ramps from 0 at 20 ps after CLK to the rail, crossing 90 % of vdd at at_90_ps; the window
    ends at 33 ps. A pulse 0.1 ps late is a full pulse that still fails."""
    rail_at = 20 + (at_90_ps - 20) / 0.9
    run, _ = _gate_run(tmp_path, "rise_constraint", [(20, 0), (rail_at, 0.7)], sample_ps=33.0)
    assert run.values["v_out_peak"] == pytest.approx(0.7, abs=1e-4)
    assert step_passes(run.table, run.values, VDD) is passes
    assert verify.gate_holds(run.values, True, VDD) is passes
    assert verify.gate_state(run.values, VDD) == ("pulses" if passes else "late")


OLD_TABLES = Path(__file__).parent / "cases/icg_window/ena_setup_rise_old_tables.txt"


def _sections(path):
    sections, name = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("["):
            name = line.strip("[]")
            sections[name] = []
        elif not line.startswith("#"):
            sections[name].append(line)
    return {name: "\n".join(lines) for name, lines in sections.items()}


def test_enable_placed_at_a_table_of_the_window_less_pass_test_pulses_late():
    """At tt_0p70v_25c ENA rising at the ENA setup of 6b1db6f gives a full GCLK pulse that misses the
    window at each slew; a pass test that reads only the peak took it."""
    sections = _sections(OLD_TABLES)
    references = parse_output(sections["reference"], [0, 1, 2], list(GATE_REFERENCE_NAMES))
    at_table = parse_output(sections["at_table"], [0, 1, 2], list(GATE_NAMES))
    windows = []
    for index in range(3):
        reference, placed = references[index].values, at_table[index].values
        window_ps = verify.gate_window_ps(reference, VDD)
        windows.append(window_ps)
        assert placed["v_out_peak"] >= 0.9 * VDD and placed["v_out_low_after"] > VDD / 2
        assert verify.gate_state(placed, VDD) == "late"
        assert not gate_pass(placed, True, VDD)
    assert windows == pytest.approx([28.98, 37.55, 58.97], abs=0.01)


def test_gate_sample_after_clk_starts_to_fall_is_refused():
    table = _table("ICGx1", "setup_rising", "rise_constraint", "ENA")
    high = high_phase_ps(load_cell("ICGx1"), 20.0)
    Run(table, 20.0, 20.0, -300.0, high - 12.5 - 0.01, "step").point(0)
    from adkin.cell import CellError
    with pytest.raises(CellError, match="not before CLK starts to fall"):
        Run(table, 20.0, 20.0, -300.0, high - 12.5, "step").point(0)


def test_reference_reader_follows_the_cell_kind():
    gate = _table("ICGx1", "setup_rising", "fall_constraint", "ENA")
    assert read_reference(gate, _gate_reference(), VDD).clock_to_q_ps == pytest.approx(20.0, abs=1e-9)
    hold = _table("DHLx1", "hold_falling", "rise_constraint")
    reference = read_reference(hold, _latch_reference(v_out_before=0.7, v_out_worst=0.01, v_out_sample=0.0,
                                                      v_out_end=0.0), VDD)
    assert reference.data_to_q_ps == pytest.approx(80.0, abs=1e-9)


@pytest.mark.ngspice
@pytest.mark.parametrize("bump_v, passes", [(0.08, False), (0.06, True)])
def test_latch_hold_reads_q_at_the_closing_edge_not_after_the_moving_edge(tmp_path, bump_v, passes):
    """DHLx1 hold run: Q was brought low by the lead edge and D rises back 20 ps after closing. A bump
    of Q at the closing edge past 10 % of vdd fails even though Q is low again well before the
    window after the moving D edge ends."""
    table = _table("DHLx1", "hold_falling", "rise_constraint")
    run = Run(table, 20.0, 20.0, 20.0, 0.0, "step")
    from adkin.constraint import step_sample_ps
    from adkin.measure import LatchReference
    run.sample_ps = step_sample_ps(table, LatchReference(30.0, 40.0), 20.0, 20.0, 20.0)
    assert run.sample_ps == 0.0
    clock_at, _ = _points_ps(run)
    shape = f"0 0.7 100p 0.7 110p 0 {clock_at - 5}p 0 {clock_at}p {bump_v} {clock_at + 5}p 0"
    bench = _fake_bench(tmp_path, "DHLx1_ASAP7_75t_R", ["VSS", "VDD", "CLK", "D", "Q"], "Q", shape)
    simulate([run], bench, tmp_path / "work", "synthetic", workers=1, retries=0)
    assert run.error is None, run.error
    assert step_passes(table, run.values, VDD) is passes
    assert verify.latch_holds(run.values, 0.0, VDD) is passes


# COMMITTED TABLES AGAINST THE HAND-WRITTEN PROBE DECKS
# The probe decks run each cell at 20 ps data and clock slew and 1.44 fF, with their own stimulus and
# no code of ours. The ICGx1 rows are the write-cycle start of tests/cases/second_sim/icgx1_ena_rise.sp
# and icgx1_ena_fall.sp, because the constraint runs start from the same write cycle. The latch rows
# come from tests/cases/review2/dhlx1_d_clk.sp and dllx2_d_clk.sp (reports/review2_probes.md). Each
# committed value must lie on the safe side of the probe's switching point, within 0.3 ps of it.
PROBE_POINTS = [
    # cell, pin, timing_type, table, last failing and first passing placement of the probe (ps)
    # listed miss: with the 2 ps step limit of the constraint decks the reference settle time is
    # 30.46 ps, against 30.377 ps at the probe's 1 ps limit, so the window is 0.09 ps longer and the
    # table (42.107 ps) lies 0.086 ps on the unsafe side of the probe's switching point
    pytest.param("ICGx1_ASAP7_75t_R", "ENA", "setup_rising", "rise_constraint", 42.193, 42.194,
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                         reason="table 0.086 ps short of the 1 ps-step probe")),
    ("ICGx1_ASAP7_75t_R", "ENA", "setup_rising", "fall_constraint", 34.168, 34.169),
    ("DHLx1_ASAP7_75t_R", "D", "hold_falling", "rise_constraint", 2.5, 2.6),
    ("DLLx2_ASAP7_75t_R", "D", "hold_rising", "fall_constraint", -6.5, -6.0),
]


@pytest.mark.parametrize("cell, pin, timing_type, kind, failing_ps, passing_ps", PROBE_POINTS)
def test_committed_table_sits_at_the_probe_switching_point(cell, pin, timing_type, kind, failing_ps, passing_ps):
    from pathlib import Path
    from adkin.liberty.parse import parse_file
    library = parse_file(Path(__file__).parents[1] / "liberty/tt_0p70v_25c/adkin_seq_rvt_tt_0p70v_25c.lib")
    timings = [timing for timing in library.group("cell", cell).group("pin", pin).groups("timing")
               if timing.value("timing_type") == timing_type and not timing.attributes("when")]
    (timing,) = timings
    table = timing.group(kind)
    assert table.values("index_1")[0].split(", ")[2] == "20" and table.values("index_2")[0].split(", ")[2] == "20"
    value_ps = float(table.values("values")[2].split(",")[2])
    assert failing_ps < value_ps <= max(failing_ps, passing_ps) + 0.3


@pytest.mark.parametrize("cell, active, storing", [
    ("DFFHQNx1", "rise", "rise"), ("DHLx1", "rise", "fall"), ("DLLx2", "fall", "rise"), ("ICGx1", "rise", "rise")])
def test_active_and_storing_edges(cell, active, storing):
    spec = load_cell(cell)
    assert (spec.active_edge, spec.storing_edge) == (active, storing)


def test_latch_enable_that_is_not_the_clock_fails():
    import dataclasses
    from adkin.cell import CellError
    spec = load_cell("DHLx1")
    spec = dataclasses.replace(spec, latch={**spec.latch, "enable": "D"})
    with pytest.raises(CellError, match="neither its clock pin CLK nor its inverse"):
        constraint_tables(spec)


def test_clock_gate_statetable_passes_the_pulse_on_either_enable():
    from adkin.cell import statetable_next
    statetable = load_cell("ICGx1").statetable
    levels = [statetable_next(statetable, {"CLK": 0, "ENA": ena, "SE": se}) for ena in (0, 1) for se in (0, 1)]
    assert levels == [0, 1, 1, 1]


@pytest.mark.parametrize("old, new, message", [
    ('"L L H : - : H"', '"L L : - : H"', "does not hold 3 : 1 : 1 levels"),
    ('"L L H : - : H"', '"L L Q : - : H"', "are not L, H or -"),
])
def test_garbled_statetable_in_a_cell_description_fails(tmp_path, old, new, message):
    from adkin.cell import CELL_DIR, CellError
    text = (CELL_DIR / "ICGx1.toml").read_text()
    assert text.count(old) == 1
    (tmp_path / "ICGx1.toml").write_text(text.replace(old, new))
    with pytest.raises(CellError, match=message):
        load_cell("ICGx1", tmp_path)
