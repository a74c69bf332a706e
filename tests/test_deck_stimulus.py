import re
from pathlib import Path

import pytest

from adkin import kit
from adkin.cell import load_cell
from adkin.char import Setup, delay_jobs
from adkin.conditions import TT
from adkin.measure import DELAY_SLEW_NAMES, clock_to_q
from deck_control import ramps_ps, run_control

PS = 1e-12
MV = 1e-3
VDD = 0.7
SLEW_PS = 20.0
LOAD_FF = 1.44
TOLERANCE_PS = 0.01
TOLERANCE_MV = 0.01

def _deck():
    spec = load_cell("DFFHQNx1")
    setup = Setup(TT, Path("build/netlists") / f"{kit.full_name('DFFHQNx1')}.sp", kit.model_file(TT),
                  ["VSS", "VDD", "CLK", "D", "QN"])
    jobs, _ = delay_jobs(spec, spec.arcs[0], setup, [SLEW_PS], [LOAD_FF])
    assert len(jobs) == 1 and jobs[0].points == [0]
    return jobs[0].render("ic", jobs[0].points)


def _output(env, high_before, low, high_after, fall_ps, rise_ps):
    """QN falls 30 ps after the first clock edge starts and rises 30 ps after the second."""
    fall_start = env["tc1"] + 30 * PS
    rise_start = env["tc2"] + 30 * PS
    return [(0.0, high_before), (fall_start, high_before), (fall_start + fall_ps * PS, low),
            (rise_start, low), (rise_start + rise_ps * PS, high_after), (env["tstop"], high_after)]


# STIMULUS AND LEVELS FROM THE DECK TEXT
def test_clock_ramp_is_the_slew_over_0p8():
    _, _, waves = run_control(_deck(), "qn", lambda env: _output(env, VDD, 0.0, VDD, 50.0, 30.0))

    # 20 ps 10-90 % slew: 25 ps from 0 to 100 %, for the rising and the falling clock edge
    ramps = ramps_ps(waves["clk"])
    assert [(v0, v1) for _, v0, v1 in ramps] == [(0.0, VDD), (VDD, 0.0), (0.0, VDD)]
    for duration_ps, _, _ in ramps:
        assert duration_ps == pytest.approx(25.0, abs=TOLERANCE_PS)

    # D uses the default 20 ps slew
    for duration_ps, _, _ in ramps_ps(waves["d"]):
        assert duration_ps == pytest.approx(25.0, abs=TOLERANCE_PS)


def test_delay_at_half_vdd_and_slews_at_10_and_90_percent_of_the_settled_swing():
    # QN settles off the rails, so levels taken from vdd instead of the swing would show
    _, measures, _ = run_control(_deck(), "qn", lambda env: _output(env, 0.69, 0.01, 0.68, 50.0, 30.0))

    wanted = {
        "t_clk_rise_1_50": ("clk", 350.0, "rise"), "t_clk_rise_2_50": ("clk", 350.0, "rise"),
        "t_out_fall_50": ("qn", 350.0, "fall"), "t_out_rise_50": ("qn", 350.0, "rise"),
        # fall from 690 to 10 mV: 10 + 0.9 * 680 and 10 + 0.1 * 680
        "t_out_fall_90": ("qn", 622.0, "fall"), "t_out_fall_10": ("qn", 78.0, "fall"),
        # rise from 10 to 680 mV: 10 + 0.1 * 670 and 10 + 0.9 * 670
        "t_out_rise_10": ("qn", 77.0, "rise"), "t_out_rise_90": ("qn", 613.0, "rise"),
        # the end points with the swing taken to the rail: 0.1 * 690 and 10 + 0.9 * (700 - 10)
        "t_out_fall_10_rail": ("qn", 69.0, "fall"), "t_out_rise_90_rail": ("qn", 631.0, "rise"),
    }
    assert set(measures) == set(wanted)
    for name, (node, level_mv, direction) in wanted.items():
        assert measures[name][0] == node and measures[name][2] == direction, name
        assert measures[name][1] / MV == pytest.approx(level_mv, abs=TOLERANCE_MV), name


# DECK LEVELS AND MEASURE.PY TOGETHER ON IDEAL RAMPS
def test_clock_to_q_of_ideal_ramps_by_hand():
    # QN falls over 50 ps and rises over 30 ps, each starting 30 ps after its clock ramp starts
    env, _, _ = run_control(_deck(), "qn", lambda env: _output(env, VDD, 0.0, VDD, 50.0, 30.0))
    result = clock_to_q({name: env[name] for name in DELAY_SLEW_NAMES}, VDD)

    # clock at 50 % 12.5 ps into its ramp, QN at 50 % 30 + 25 ps (fall) and 30 + 15 ps (rise)
    assert result.cell_fall.delay_ps == pytest.approx(42.5, abs=TOLERANCE_PS)
    assert result.cell_rise.delay_ps == pytest.approx(32.5, abs=TOLERANCE_PS)

    # 10-90 % of a straight ramp is 0.8 of it
    assert result.cell_fall.transition_ps == pytest.approx(40.0, abs=TOLERANCE_PS)
    assert result.cell_rise.transition_ps == pytest.approx(24.0, abs=TOLERANCE_PS)


def test_unread_meas_line_fails():
    deck = _deck().replace("meas tran v_before_rise find v(qn) at=$&tc2",
                           "meas tran v_before_rise avg v(qn) from=$&tc2 to=$&tc2e")
    with pytest.raises(AssertionError, match="meas line not read"):
        run_control(deck, "qn", lambda env: _output(env, VDD, 0.0, VDD, 50.0, 30.0))


# SOLVER
@pytest.mark.parametrize("template", sorted(Path(__file__).parent.parent.glob("adkin/decks/*.sp.j2")),
                         ids=lambda path: path.name)
def test_every_deck_uses_klu(template):
    """With ngspice's default Sparse solver the DFFHQNx1 operating point under .ic gives NaN at
    exactly 25 C (reports/retry_path.md), so no deck may drop KLU."""
    lines = [line.strip().lower() for line in template.read_text().splitlines()]
    assert ".option klu" in lines, f"{template.name} has no '.option klu' line"


def test_cell_spice_options_reach_every_deck_of_that_cell_only():
    from adkin.cell import load_cell as load
    assert load("SDFHx2").spice_options == ("abstol=1e-10",)
    assert load("DFFHQNx1").spice_options == ()
    deck = _deck()
    assert "\n.option klu\n\n" in deck and "abstol" not in deck


@pytest.mark.parametrize("option", ["abstol=1e-10; .include x", "ABSTOL=1", "abstol=", "reltol=1e-3 x"])
def test_garbled_spice_option_fails(tmp_path, option):
    from adkin.cell import CellError, load_cell as load
    text = (Path(__file__).parent.parent / "adkin" / "cells" / "DFFHQNx1.toml").read_text()
    (tmp_path / "DFFHQNx1.toml").write_text(text + f'\n[spice]\noptions = ["{option}"]\n')
    with pytest.raises(CellError, match="is not name or name=number"):
        load("DFFHQNx1", cell_dir=tmp_path)
