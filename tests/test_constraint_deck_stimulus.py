import pytest

from adkin import kit
from adkin.cell import load_cell
from adkin.conditions import TT
from adkin.constraint import (Bench, PointBisection, Run, _reference_runs, _render, constraint_tables, deck_names,
                              init_methods, read_reference, reference_deck, step_sample_ps)
from deck_control import run_control

PS = 1e-12
VDD = 0.7
TOLERANCE_PS = 0.01
CELLS = ("DFFHQNx1", "DHLx1", "ICGx1")

# Data and clock slews unequal, in both orders, so a swap of the two shows. Ramps run 0 to 100 %
# over slew/0.8. Every run of a point places the clock 50 % crossing at 20 ps plus the far offset
# 600 + 2 (40 + 10) = 700 ps plus half the data ramp.
SLEWS = {
    # (data slew, clock slew): data ramp, clock ramp, clock 50 % (ps)
    (40.0, 10.0): (50.0, 12.5, 745.0),
    (10.0, 40.0): (12.5, 50.0, 726.25),
}
FAR_PS = 700.0

# A reference output leaves its old rail 20 ps after its cause and ramps over 40 ps, so it reaches
# 50 % at 40 ps and 10 % of vdd short of its new rail at 56 ps. The pass window is 1.1 x 56 ps.
OUTPUT_DELAY_PS = 20.0
OUTPUT_RAMP_PS = 40.0
WINDOW_PS = 61.6


def _slew_id(slews):
    return "data{:g}-clock{:g}".format(*slews)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    netlists = {kit.full_name(cell): kit.prepare_netlist(cell, folder).resolve() for cell in CELLS}
    return Bench(TT, kit.model_file(TT), netlists)


def _table(cell, pin, timing_type, constraint):
    (table,) = [table for table in constraint_tables(load_cell(cell))
                if (table.pin, table.timing_type, table.constraint) == (pin, timing_type, constraint)]
    return table


def _ramp(start_level, new_level, begin, tstop):
    """Output at start_level until begin, then a straight OUTPUT_RAMP_PS ramp to new_level."""
    end = begin + OUTPUT_RAMP_PS * PS
    return [(0.0, start_level * VDD), (begin, start_level * VDD), (end, new_level * VDD), (tstop, new_level * VDD)]


# RUNS THROUGH THE PROJECT'S OWN CODE
def _reference(table, slews, bench, init, output):
    data_slew, clock_slew = slews
    (run,) = _reference_runs([PointBisection(table, data_slew, clock_slew)])
    deck = _render(table, bench, "reference", {0: run.point(0)}, init, [0])
    if init == init_methods(table)[0]:
        assert deck == reference_deck(table, data_slew, clock_slew, bench)
    env, _, waves = run_control(deck, table.output.lower(), output)
    return run, env, waves


def _step(table, slews, bench, init, offset_ps, reference_env, output):
    """A bisection step at offset_ps, its sample from the reference run's own reading."""
    data_slew, clock_slew = slews
    values = {name: reference_env[name] for name in deck_names(table, "reference")}
    reference = read_reference(table, values, VDD)
    sample = step_sample_ps(table, reference, offset_ps, clock_slew, data_slew)
    run = Run(table, data_slew, clock_slew, offset_ps, sample, "step")
    deck = _render(table, bench, "step", {0: run.point(0)}, init, [0])
    env, _, waves = run_control(deck, table.output.lower(), output)
    return run, env, waves


# HAND CHECKS
def _edges_ps(wave, after_ps):
    """(start, end, first level, second level) of every ramp that starts at or after after_ps."""
    return [(t0 / PS, t1 / PS, v0, v1) for (t0, v0), (t1, v1) in zip(wave, wave[1:])
            if v0 != v1 and t0 / PS >= after_ps - 1e-9]


def _check_edges(wave, after_ps, ramp_ps, wanted, what):
    """wanted: (50 % time, first level, second level) of each edge, levels as fractions of vdd."""
    edges = _edges_ps(wave, after_ps)
    assert len(edges) == len(wanted), f"{what}: {len(edges)} edges, {len(wanted)} wanted"
    for (start, end, first, second), (middle, first_wanted, second_wanted) in zip(edges, wanted):
        assert end - start == pytest.approx(ramp_ps, abs=TOLERANCE_PS), \
            f"{what} ramp lasts {end - start:.3f} ps, not slew/0.8 = {ramp_ps:g} ps"
        assert (start + end) / 2 == pytest.approx(middle, abs=TOLERANCE_PS), \
            f"{what} ramp centred at {(start + end) / 2:.3f} ps, not {middle:g} ps"
        assert (first, second) == (first_wanted * VDD, second_wanted * VDD), f"{what} levels"


def _check_crossings(env, clock_50_ps, offset_ps, what):
    """Both 50 % crossings as the deck measures them, and the offset between them."""
    assert env["t_clock_50"] / PS == pytest.approx(clock_50_ps, abs=TOLERANCE_PS), f"{what}: clock 50 %"
    assert env["t_data_50"] / PS == pytest.approx(clock_50_ps + offset_ps, abs=TOLERANCE_PS), f"{what}: data 50 %"
    placed = (env["t_data_50"] - env["t_clock_50"]) / PS
    assert placed == pytest.approx(offset_ps, abs=TOLERANCE_PS), \
        f"{what}: data placed {placed:.3f} ps from the clock, {offset_ps:g} ps asked"
    assert env["point_offset_ps"] == pytest.approx(offset_ps, abs=1e-9)


# FLIP-FLOP
# Setup: D falls 30 ps before the clock (reference 700 ps before). Hold: D rises 15 ps after the
# clock (reference 700 ps after).
FLOP_CASES = [("setup_rising", "fall_constraint", -FAR_PS, -30.0), ("hold_rising", "rise_constraint", FAR_PS, 15.0)]
# reference sample 2 (100 + 0.6 ramp + 30 x 1.44 fF): 2 x 150.70 and 2 x 173.20 ps
FLOP_REFERENCE_SAMPLE_PS = {(40.0, 10.0): 301.40, (10.0, 40.0): 346.40}
START_PS = {"ic": 0.0, "write": 400.0, "write_fine": 400.0}  # the write cycle comes first and moves the point on


def _check_write_pulse(wave, init, idle, what):
    """A run from power-up pulses the clock once, 100 to 225 ps, away from its idle level and back."""
    pulse = [edge for edge in _edges_ps(wave, 0.0) if edge[0] < START_PS["write"]]
    if init == "ic":
        assert pulse == [], f"{what}: a run from the operating point has no write pulse"
        return
    other = 1 - idle
    wanted = [(100.0, 125.0, idle * VDD, other * VDD), (200.0, 225.0, other * VDD, idle * VDD)]
    assert len(pulse) == 2, f"{what}: write pulse {pulse}"
    for found, edge in zip(pulse, wanted):
        assert found == pytest.approx(edge, rel=0, abs=TOLERANCE_PS), f"{what}: write pulse {pulse}"


@pytest.mark.parametrize("init", ["ic", "write", "write_fine"])
@pytest.mark.parametrize("slews", sorted(SLEWS), ids=_slew_id)
@pytest.mark.parametrize("timing_type, constraint, reference_offset_ps, step_offset_ps", FLOP_CASES)
def test_flop_deck_ramps_crossings_and_window_by_hand(bench, timing_type, constraint, reference_offset_ps,
                                                     step_offset_ps, slews, init):
    table = _table("DFFHQNx1", "D", timing_type, constraint)
    data_ramp, clock_ramp, clock_at = SLEWS[slews]
    start = START_PS[init]
    clock_50 = start + clock_at

    def output(env):
        return _ramp(table.output_start, table.output_new, env["tc"] + OUTPUT_DELAY_PS * PS, env["tstop"])

    # REFERENCE
    run, env, waves = _reference(table, slews, bench, init, output)
    what = f"constraint.sp.j2 {init} reference"
    assert run.offset_ps == reference_offset_ps
    _check_edges(waves["d"], start, data_ramp, [(clock_50 + reference_offset_ps, table.data_first, table.data_second)],
                 f"{what} D")
    _check_edges(waves["clk"], start, clock_ramp, [(clock_50, 0, 1)], f"{what} CLK")
    _check_crossings(env, clock_50, reference_offset_ps, what)
    sample = FLOP_REFERENCE_SAMPLE_PS[slews]
    assert (env["t_sample"] - env["t_clock_50"]) / PS == pytest.approx(sample, abs=TOLERANCE_PS)

    # the reference output by hand: clock-to-Q 40 ps, settled 56 ps after the clock
    assert (env["t_out_50"] - env["t_clock_50"]) / PS == pytest.approx(40.0, abs=TOLERANCE_PS)
    assert (env["t_out_near_new"] - env["t_clock_50"]) / PS == pytest.approx(56.0, abs=TOLERANCE_PS)

    # STEP, sampled 1.1 reference settle times after the clock
    run, env, waves = _step(table, slews, bench, init, step_offset_ps, env, output)
    what = f"constraint.sp.j2 {init} step"
    _check_edges(waves["d"], start, data_ramp, [(clock_50 + step_offset_ps, table.data_first, table.data_second)],
                 f"{what} D")
    _check_edges(waves["clk"], start, clock_ramp, [(clock_50, 0, 1)], f"{what} CLK")
    _check_crossings(env, clock_50, step_offset_ps, what)
    assert (env["t_sample"] - env["t_clock_50"]) / PS == pytest.approx(WINDOW_PS, abs=TOLERANCE_PS), \
        f"{what}: sample {(env['t_sample'] - env['t_clock_50']) / PS:.3f} ps after the clock, window {WINDOW_PS} ps"


# LATCH
# DHLx1 closes on CLK falling. Setup: D rises 30 ps before closing. Hold: D first rises 700 ps
# before closing (the lead edge) and falls back 15 ps after it.
LATCH_CASES = [("setup_falling", "rise_constraint", -FAR_PS, -30.0), ("hold_falling", "fall_constraint", FAR_PS, 15.0)]
# Q must hold until 200 ps plus the clock ramp after closing
HOLD_UNTIL_PS = {(40.0, 10.0): 212.5, (10.0, 40.0): 250.0}
# a setup step samples 1.1 settle times after its D edge, -30 + 61.6 ps; a hold step at closing,
# because its lead edge lies 700 ps before it
LATCH_STEP_SAMPLE_PS = {"setup_falling": 31.6, "hold_falling": 0.0}


def _latch_edges(table, clock_50, offset_ps):
    if table.lead:
        return [(clock_50 - FAR_PS, table.data_second, table.data_first),
                (clock_50 + offset_ps, table.data_first, table.data_second)]
    return [(clock_50 + offset_ps, table.data_first, table.data_second)]


@pytest.mark.parametrize("init", ["ic", "write", "write_fine"])
@pytest.mark.parametrize("slews", sorted(SLEWS), ids=_slew_id)
@pytest.mark.parametrize("timing_type, constraint, reference_offset_ps, step_offset_ps", LATCH_CASES)
def test_latch_deck_ramps_crossings_and_window_by_hand(bench, timing_type, constraint, reference_offset_ps,
                                                      step_offset_ps, slews, init):
    table = _table("DHLx1", "D", timing_type, constraint)
    data_ramp, clock_ramp, clock_at = SLEWS[slews]
    start = START_PS[init]
    clock_at += start

    # Q follows the D edge that brings the new value while the latch is open, and holds after closing
    def output(env):
        cause = env["tl"] if table.lead else env["td"]
        return _ramp(table.output_start, table.output_new, cause + OUTPUT_DELAY_PS * PS, env["tstop"])

    # REFERENCE, sampled at the closing edge
    run, env, waves = _reference(table, slews, bench, init, output)
    what = f"latch_constraint.sp.j2 {init} reference"
    assert run.offset_ps == reference_offset_ps
    _check_edges(waves["d"], start, data_ramp, _latch_edges(table, clock_at, reference_offset_ps), f"{what} D")
    _check_edges(waves["clk"], start, clock_ramp, [(clock_at, 1, 0)], f"{what} CLK")
    _check_write_pulse(waves["clk"], init, 1, f"{what} CLK")
    _check_crossings(env, clock_at, reference_offset_ps, what)
    if table.lead:
        assert env["t_lead_50"] / PS == pytest.approx(clock_at - FAR_PS, abs=TOLERANCE_PS)
    assert env["t_sample"] == env["tc"]
    assert (env["t_hold_until"] - env["t_clock_50"]) / PS == pytest.approx(HOLD_UNTIL_PS[slews], abs=TOLERANCE_PS)
    assert env["v_out_worst"] == table.output_new * VDD

    # the reference output by hand: 40 ps from its D edge to 50 %, settled after 56 ps
    cause = env["t_lead_50"] if table.lead else env["t_data_50"]
    assert (env["t_out_50"] - cause) / PS == pytest.approx(40.0, abs=TOLERANCE_PS)
    assert (env["t_out_near_new"] - cause) / PS == pytest.approx(56.0, abs=TOLERANCE_PS)

    # STEP
    run, env, waves = _step(table, slews, bench, init, step_offset_ps, env, output)
    what = f"latch_constraint.sp.j2 {init} step"
    _check_edges(waves["d"], start, data_ramp, _latch_edges(table, clock_at, step_offset_ps), f"{what} D")
    _check_edges(waves["clk"], start, clock_ramp, [(clock_at, 1, 0)], f"{what} CLK")
    _check_write_pulse(waves["clk"], init, 1, f"{what} CLK")
    _check_crossings(env, clock_at, step_offset_ps, what)
    sample = LATCH_STEP_SAMPLE_PS[timing_type]
    assert (env["t_sample"] - env["t_clock_50"]) / PS == pytest.approx(sample, abs=TOLERANCE_PS), \
        f"{what}: sample {(env['t_sample'] - env['t_clock_50']) / PS:.3f} ps after closing, {sample} ps by hand"
    assert (env["t_hold_until"] - env["t_clock_50"]) / PS == pytest.approx(HOLD_UNTIL_PS[slews], abs=TOLERANCE_PS)


# CLOCK GATE
# ENA under !SE against the rising CLK. Every reference run raises ENA (the enabling edge) 700 ps
# before CLK. Setup step: ENA falls 30 ps before CLK, so GCLK stays low. Hold step: ENA falls 15 ps
# after CLK, so GCLK pulses.
GATE_CASES = [("setup_rising", "fall_constraint", -30.0, False), ("hold_rising", "fall_constraint", 15.0, True)]
# CLK high for 300 ps plus the clock ramp, between its 50 % crossings
HIGH_PS = {(40.0, 10.0): 312.5, (10.0, 40.0): 350.0}


def _gclk(pulses):
    def output(env):
        return _ramp(0, int(pulses), env["tc"] + OUTPUT_DELAY_PS * PS, env["tstop"])
    return output


def _check_gate_levels(env, pulses, sample_ps, what):
    """The deck samples GCLK sample_ps after the CLK 50 % crossing and takes the lowest level from
    the later of that and the 90 % crossing, which on a pulse that stays high is the level there, or
    without a 90 % crossing the level at the end of the high phase. The reference samples at the CLK
    crossing, where GCLK is still low; a step samples at the window's end, after the ramp's end."""
    assert (env["t_sample"] - env["t_clock_50"]) / PS == pytest.approx(sample_ps, abs=TOLERANCE_PS), what
    if pulses:
        assert (env["t_out_90"] - env["t_clock_50"]) / PS == pytest.approx(56.0, abs=TOLERANCE_PS), what
        assert env["v_out_peak"] == VDD, what
        level = 0.63 if sample_ps < 56.0 else VDD
        assert env["v_out_low_after"] == pytest.approx(level, rel=0, abs=1e-9), what
        assert env["v_out_sample"] == pytest.approx(0.0 if sample_ps == 0 else VDD, rel=0, abs=1e-9), what
    else:
        assert "t_out_90" not in env, what
        assert (env["v_out_peak"], env["v_out_sample"], env["v_out_low_after"]) == (0.0, 0.0, 0.0), what


@pytest.mark.parametrize("init", ["ic", "write", "write_fine"])
@pytest.mark.parametrize("slews", sorted(SLEWS), ids=_slew_id)
@pytest.mark.parametrize("timing_type, constraint, step_offset_ps, step_pulses", GATE_CASES)
def test_clock_gate_deck_ramps_crossings_and_high_phase_by_hand(bench, timing_type, constraint, step_offset_ps,
                                                               step_pulses, slews, init):
    table = _table("ICGx1", "ENA", timing_type, constraint)
    data_ramp, clock_ramp, clock_at = SLEWS[slews]
    start = START_PS[init]
    clock_at += start
    clock_edges = [(clock_at, 0, 1), (clock_at + HIGH_PS[slews], 1, 0)]

    # REFERENCE
    run, env, waves = _reference(table, slews, bench, init, _gclk(True))
    what = f"icg_constraint.sp.j2 {init} reference"
    assert run.offset_ps == -FAR_PS
    _check_edges(waves["ena"], start, data_ramp, [(clock_at - FAR_PS, 0, 1)], f"{what} ENA")
    _check_edges(waves["clk"], start, clock_ramp, clock_edges, f"{what} CLK")
    _check_write_pulse(waves["clk"], init, 0, f"{what} CLK")
    _check_crossings(env, clock_at, -FAR_PS, what)
    assert (env["tf"] - env["tc"]) / PS == pytest.approx(HIGH_PS[slews], abs=TOLERANCE_PS)
    _check_gate_levels(env, True, 0.0, what)
    assert (env["t_out_50"] - env["t_clock_50"]) / PS == pytest.approx(40.0, abs=TOLERANCE_PS)

    # STEP
    run, env, waves = _step(table, slews, bench, init, step_offset_ps, env, _gclk(step_pulses))
    what = f"icg_constraint.sp.j2 {init} step"
    _check_edges(waves["ena"], start, data_ramp, [(clock_at + step_offset_ps, 1, 0)], f"{what} ENA")
    _check_edges(waves["clk"], start, clock_ramp, clock_edges, f"{what} CLK")
    _check_write_pulse(waves["clk"], init, 0, f"{what} CLK")
    _check_crossings(env, clock_at, step_offset_ps, what)
    assert (env["tf"] - env["tc"]) / PS == pytest.approx(HIGH_PS[slews], abs=TOLERANCE_PS)
    _check_gate_levels(env, step_pulses, WINDOW_PS, what)


# STEPPING OF THE CONTROL BLOCK
def _gate_reference_deck(bench, points=1):
    table = _table("ICGx1", "ENA", "setup_rising", "fall_constraint")
    (run,) = _reference_runs([PointBisection(table, 40.0, 10.0)])
    return _render(table, bench, "reference", {index: run.point(index) for index in range(points)}, "ic",
                   list(range(points)))


def test_deck_of_two_points_is_refused(bench):
    with pytest.raises(AssertionError, match="while loop runs again"):
        run_control(_gate_reference_deck(bench, points=2), "gclk", _gclk(True))


def test_unclosed_if_block_fails(bench):
    deck = _gate_reference_deck(bench)
    head, tail = deck.rsplit("\n  end\n", 1)
    with pytest.raises(AssertionError, match="1 blocks left open"):
        run_control(head + "\n" + tail, "gclk", _gclk(True))


def test_garbled_extreme_meas_fails(bench):
    deck = _gate_reference_deck(bench).replace("v_out_peak max v(gclk)", "v_out_peak maximum v(gclk)")
    with pytest.raises(AssertionError, match="meas line not read: meas tran v_out_peak maximum"):
        run_control(deck, "gclk", _gclk(True))
