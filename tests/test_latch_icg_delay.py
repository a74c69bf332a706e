import hashlib
import re
from pathlib import Path

import pytest

from adkin import kit
from adkin.cell import CellError, arc_edges, load_cell
from adkin.char import (Setup, arc_jobs, arc_measure, arc_tables, delay_jobs, delay_tables, greatest_tables,
                        pin_cap_job, side_states)
from adkin.conditions import TT
from adkin.measure import COMB_DELAY_NAMES, DELAY_SLEW_NAMES, MeasureError, clock_to_q, input_to_output
from adkin.sim.ngspice import run_deck
from adkin.sim.pool import JobResult
from deck_control import ramps_ps, run_control

PS = 1e-12
VDD = 0.7
TOLERANCE_PS = 0.01
CELL_DIR = Path(__file__).parent.parent / "adkin" / "cells"
ICG_WHEN = "(ENA) + (!ENA * SE)"


def _setup(ports=("VSS", "VDD", "PORTS"), netlist="netlist.sp", models="models.inc"):
    return Setup(TT, Path(netlist), Path(models), list(ports))


# DECKS OF THE FLOPS AND THE COMBINATIONAL CELLS
# The result cache is keyed by the deck text, so these change only on purpose: the hashes are
# those of the decks with the end points taken to the rail (index_1 row 40 ps, loads 1.44 and 5.76 fF).
FROZEN = {
    ("DFFHQNx1", "ic"): "c83ab10c6f7b184fa2ea213b2184599262e4660e043d4230b1633587253bee25",
    ("DFFHQNx1", "write"): "bd2de27437013ca4bed31651ae172df39e219394baf94b37f8f4ac0601e79fe2",
    ("DFFHQNx3", "ic"): "f62bd0534720937e1813b01d40660bf16afebf71dd3cf398adea87dc9b64ee28",
    ("DFFHQNx3", "write"): "200e0092e5a66a3e4a629cbda7e84e1d6a8e0a5f8dc20680b0c13af8bfde9910",
    ("SDFHx2", "ic"): "5c556c30a11b5b74f860f787d9f5b34b3bf86f3c42c42142ded2bd843d656ee8",
    ("SDFHx2", "write"): "6c0e9b32c7fc849ed21f3beb2622cdbe376995f833ce6bd286562da7f9b937dd",
    ("INVx1", "ic"): "e4bca52abcb910f991232d0da116852cd7fccf044f39e6cd57d0b4cf03cc0d9f",
    ("INVx1", "write"): "777bc95ab4fd9aa2abd99cdbd74c3d98d071375df3f8837865e171d9e4ed30fd",
    ("BUFx2", "ic"): "b3331fa65f285dface9266035b1a352e2316a758510c360b99415e0751a2b8d0",
    ("BUFx2", "write"): "a1393dcd0c0dbb2bddd52b3d0be589387c620579e3c86d67ea00029383d1d3e0",
}


@pytest.mark.parametrize("cell, init", sorted(FROZEN))
def test_flop_and_gate_decks_render_as_before(cell, init):
    spec = load_cell(cell)
    jobs, _ = delay_jobs(spec, spec.arcs[0], _setup(), [10, 40], [1.44, 5.76])
    text = jobs[1].render(init, jobs[1].points)
    assert hashlib.sha256(text.encode()).hexdigest() == FROZEN[(cell, init)]


# LATCH CLOCK TO Q
def _latch_deck(cell, init="ic"):
    spec = load_cell(cell)
    jobs, _ = delay_jobs(spec, spec.arcs[0], _setup(), [20.0], [1.44])
    return jobs[0].render(init, [0]), jobs[0].names


def _q(env):
    """Q falls over 50 ps from 30 ps after the first clock ramp starts, and rises over 30 ps from
    30 ps after the second."""
    fall, rise = env["tc1"] + 30 * PS, env["tc2"] + 30 * PS
    return [(0.0, VDD), (fall, VDD), (fall + 50 * PS, 0.0), (rise, 0.0), (rise + 30 * PS, VDD), (env["tstop"], VDD)]


@pytest.mark.parametrize("cell, edge, low, high", [("DHLx1", "rise", 0.0, VDD), ("DLLx2", "fall", VDD, 0.0)])
def test_latch_clock_follows_its_active_edge(cell, edge, low, high):
    deck, names = _latch_deck(cell)
    env, measures, waves = run_control(deck, "q", _q)

    # the active edge goes from low to high; between the two the clock returns
    assert waves["clk"][0] == (0.0, low)
    assert [(v0, v1) for _, v0, v1 in ramps_ps(waves["clk"])] == [(low, high), (high, low), (low, high)]
    assert measures[f"t_clk_{edge}_1_50"] == ("clk", VDD / 2, edge)
    assert measures[f"t_clk_{edge}_2_50"] == ("clk", VDD / 2, edge)
    assert names[0] == f"t_clk_{edge}_1_50" and "t_clk_rise_1_50" not in names[1:]

    # D starts at its initial level (high) and moves away before the first edge, back before the second
    assert waves["d"][0] == (0.0, VDD)
    assert [(v0, v1) for _, v0, v1 in ramps_ps(waves["d"])] == [(VDD, 0.0), (0.0, VDD)]
    assert waves["d"][2][0] < env["tc1"] and env["tw1e"] < waves["d"][3][0] < waves["d"][4][0] < env["tc2"]

    # clock at 50 % 12.5 ps into its ramp, Q at 50 % 30 + 25 ps (fall) and 30 + 15 ps (rise)
    result = arc_measure(load_cell(cell).arcs[0])({name: env[name] for name in names}, VDD)
    assert result.cell_fall.delay_ps == pytest.approx(42.5, abs=TOLERANCE_PS)
    assert result.cell_rise.delay_ps == pytest.approx(32.5, abs=TOLERANCE_PS)
    assert result.cell_fall.transition_ps == pytest.approx(40.0, abs=TOLERANCE_PS)


def test_falling_latch_write_cycle_inverts_the_pulse_too():
    deck, _ = _latch_deck("DLLx2", "write")
    assert "write cycle from power-up: D high, one CLK pulse stores Q high" in deck
    env, _, waves = run_control(deck, "q", _q)
    ramps = [(t0 / PS, v0, v1) for (t0, v0), (_, v1) in zip(waves["clk"], waves["clk"][1:]) if v0 != v1]
    assert [(v0, v1) for _, v0, v1 in ramps] == [(VDD, 0.0), (0.0, VDD)] * 2 + [(VDD, 0.0)]
    assert [start for start, _, _ in ramps[:2]] == [pytest.approx(100.0, abs=1e-9), pytest.approx(200.0, abs=1e-9)]
    assert env["t0"] > 225 * PS


def test_clock_to_q_reads_the_edge_it_is_given():
    deck, names = _latch_deck("DLLx2")
    env, _, _ = run_control(deck, "q", _q)
    values = {name: env[name] for name in names}
    assert clock_to_q(values, VDD, "fall").cell_rise.delay_ps == pytest.approx(32.5, abs=TOLERANCE_PS)
    with pytest.raises(KeyError, match="t_clk_rise_1_50"):
        clock_to_q(values, VDD)
    with pytest.raises(MeasureError, match="clock edge 'falling' is not rise or fall"):
        clock_to_q(values, VDD, "falling")
    assert set(names) - set(DELAY_SLEW_NAMES) == {"t_clk_fall_1_50", "t_clk_fall_2_50"}


# CLOCK GATE: SIDE PINS THAT MOVE
def _icg_deck(arc_number, state_number=0, load_ff=1.44):
    spec = load_cell("ICGx1")
    jobs = arc_jobs(spec, spec.arcs[arc_number], _setup(("VSS", "VDD", "ENA", "SE", "CLK", "GCLK")),
                    [20.0], [load_ff])[state_number]
    return jobs[0].render("ic", [0])


def _gclk(env):
    """GCLK follows CLK 10 ps later over 20 ps."""
    rise, fall = env["tr"] + 10 * PS, env["tf"] + 10 * PS
    return [(0.0, 0.0), (rise, 0.0), (rise + 20 * PS, VDD), (fall, VDD), (fall + 20 * PS, 0.0), (env["tstop"], 0.0)]


def test_moved_side_pin_steps_after_the_first_window():
    deck = _icg_deck(1)
    assert "\nvena ENA 0 pwl(0 0.7 1p 0.7)\nvse SE 0 0\n" in deck
    env, _, waves = run_control(deck, "gclk", _gclk)
    ((duration_ps, v0, v1),) = ramps_ps(waves["ena"])
    assert (v0, v1) == (VDD, 0.0) and duration_ps == pytest.approx(25.0, abs=TOLERANCE_PS)
    assert waves["ena"][1][0] == env["tw1"] == env["t_rise_window_end"]
    assert (env["tf"] - waves["ena"][2][0]) / PS == pytest.approx(60.0, abs=TOLERANCE_PS)

    unmoved = _icg_deck(0)
    assert "\nvena ENA 0 0.7\nvse SE 0 0\n" in unmoved and "@vena" not in unmoved and "let tf = tw1\n" in unmoved


def test_moved_arc_keeps_only_its_second_edge():
    spec = load_cell("ICGx1")
    env, _, _ = run_control(_icg_deck(1), "gclk", _gclk)
    values = {name: env[name] for name in COMB_DELAY_NAMES}
    values["v_after_rise"] = 0.3
    measured = arc_measure(spec.arcs[1])(values, VDD)
    assert measured.cell_rise is None
    assert measured.cell_fall.delay_ps == pytest.approx(10 + 10 - 12.5, abs=TOLERANCE_PS)
    with pytest.raises(MeasureError, match="output at the end of its rise window"):
        arc_measure(spec.arcs[0])(values, VDD)
    for edges in ((), ("fall", "down")):
        with pytest.raises(MeasureError, match="are not rise and fall"):
            input_to_output(values, VDD, "positive_unate", edges)

    values.update(point_slew_ps=20.0, point_load_ff=1.44)
    rows, problems = delay_tables({0: values}, {}, [20.0], [1.44], VDD, arc_measure(spec.arcs[1]),
                                  arc_edges(spec.arcs[1]))
    assert not problems and list(rows) == ["cell_fall", "fall_transition"]


def test_each_state_runs_in_its_own_jobs():
    spec = load_cell("ICGx1")
    names = [jobs[0].name.split(".", 4)[4] for arc in spec.arcs
             for jobs in arc_jobs(spec, arc, _setup(), [20.0], [1.44])]
    assert names == ["ENA1_SE0.s0", "ENA1_SE1.s0", "ENA0_SE1.s0", "ENA1_SE0.moves_ENA0.s0"]
    with pytest.raises(CellError, match="has states, so its jobs need one of them"):
        delay_jobs(spec, spec.arcs[0], _setup(), [20.0], [1.44])


# GREATEST OVER THE SIDE STATES
def _comb_values(rise_ps, fall_ps, rise_slew_ps, fall_slew_ps, load_ff):
    """GCLK rises rise_ps after CLK's rise at 100 ps and falls fall_ps after its fall at 1000 ps."""
    rise_50, fall_50 = (100 + rise_ps) * PS, (1000 + fall_ps) * PS
    return {
        "t_in_rise_50": 100 * PS, "t_out_rise_50": rise_50,
        "t_out_rise_10": rise_50 - rise_slew_ps / 2 * PS, "t_out_rise_90": rise_50 + rise_slew_ps / 2 * PS,
        "t_out_rise_90_rail": rise_50 + rise_slew_ps / 2 * PS,
        "v_before_rise": 0.0, "v_after_rise": VDD, "t_rise_window_end": 900 * PS,
        "t_in_fall_50": 1000 * PS, "t_out_fall_50": fall_50,
        "t_out_fall_90": fall_50 - fall_slew_ps / 2 * PS, "t_out_fall_10": fall_50 + fall_slew_ps / 2 * PS,
        "t_out_fall_10_rail": fall_50 + fall_slew_ps / 2 * PS,
        "v_before_fall": VDD, "v_after_fall": 0.0, "t_fall_window_end": 1900 * PS,
        "point_slew_ps": 20.0, "point_load_ff": load_ff,
    }


# per state and point: cell_rise, cell_fall, rise_transition, fall_transition
STATE_FIGURES = [[(30, 20, 15, 12), (50, 41, 30, 22)],
                 [(25, 24, 18, 10), (52, 40, 29, 25)],
                 [(28, 22, 14, 13), (49, 43, 31, 21)]]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_when_tables_take_the_slowest_state_per_point_and_kind(order):
    spec = load_cell("ICGx1")
    results = [[JobResult("s0", {point: _comb_values(*STATE_FIGURES[state][point], load_ff)
                                 for point, load_ff in enumerate([1.44, 5.76])}, {}, 1, 0.0, 0)]
               for state in order]
    tables, missing = arc_tables(spec, spec.arcs[0], results, [20.0], [1.44, 5.76], VDD)
    assert not missing
    assert tables["cell_rise"] == [[pytest.approx(30, abs=1e-6), pytest.approx(52, abs=1e-6)]]
    assert tables["cell_fall"] == [[pytest.approx(24, abs=1e-6), pytest.approx(43, abs=1e-6)]]
    assert tables["rise_transition"] == [[pytest.approx(18, abs=1e-6), pytest.approx(31, abs=1e-6)]]
    assert tables["fall_transition"] == [[pytest.approx(13, abs=1e-6), pytest.approx(25, abs=1e-6)]]


def test_a_failed_state_leaves_the_when_tables_out():
    spec = load_cell("ICGx1")
    results = [[JobResult("s0", {0: _comb_values(*STATE_FIGURES[state][0], 1.44)}, {}, 1, 0.0, 0)]
               for state in range(3)]
    results[1][0].values[0]["v_after_fall"] = 0.2
    tables, missing = arc_tables(spec, spec.arcs[0], results, [20.0], [1.44], VDD)
    assert tables is None and len(missing) == 4
    assert missing[0].startswith(f"ICGx1_ASAP7_75t_R CLK->GCLK when {ICG_WHEN} cell_rise: 1 failed points "
                                 f"in state ENA1_SE1, first point 0: output at the end of its fall window")

    with pytest.raises(ValueError):
        arc_tables(spec, spec.arcs[0], results[:2], [20.0], [1.44], VDD)


def test_greatest_of_no_state_or_of_unlike_states_fails():
    with pytest.raises(MeasureError, match="no states measured"):
        greatest_tables({}, "case")
    with pytest.raises(MeasureError, match="different table kinds"):
        greatest_tables({0: {"cell_fall": [[1.0]]}, 1: {"cell_rise": [[1.0]]}}, "case")


# CELL DESCRIPTIONS
def test_latch_and_clock_gate_arcs_load():
    dhl, icg = load_cell("DHLx1"), load_cell("ICGx1")
    assert [(arc["ties"], arc["initial"]) for arc in dhl.arcs] == [({}, {"D": 1, "Q": 1}), ({"CLK": 1}, {})]
    assert [arc_edges(arc) for arc in icg.arcs] == [("rise", "fall"), ("fall",)]
    assert [arc.get("when") for arc in icg.arcs] == [ICG_WHEN, "(!ENA * !SE)"]
    assert "ties" not in icg.arcs[0] and icg.arcs[1]["moves"] == {"ENA": 0}


ICG_CHANGES = [
    ('timing_types = {fall = "combinational_fall"}', 'timing_types = {down = "combinational_fall"}',
     "is not a table keyed by rise, fall or both"),
    ('timing_types = {fall = "combinational_fall"}', "timing_types = {}", "is not a table keyed by rise, fall or both"),
    ('timing_types = {rise', 'timing_type = "combinational"\ntiming_types = {rise',
     "needs either timing_type or timing_types"),
    ('timing_types = {rise = "combinational_rise", fall = "combinational_fall"}\n', "",
     "needs either timing_type or timing_types"),
    ("states = [{ENA = 1, SE = 0}]\n", "states = [{ENA = 1, SE = 0}]\nties = {SE = 0}\n", "gives both states and ties"),
    ("states = [{ENA = 1, SE = 0}]\n", "states = []\n", "is not a list of side-pin tables"),
    ("{ENA = 1, SE = 1}", "{ENA = 1, SE = 1, CLK = 1}", "ties CLK, which are not side inputs"),
    ("{ENA = 1, SE = 1}", "{ENA = 1, SE = 2}", "ties SE to 2, not 0 or 1"),
    ("{ENA = 1, SE = 1}, {ENA = 0, SE = 1}]", "{ENA = 1, SE = 1}, {ENA = 1, SE = 1}]", "lists state"),
    ("{ENA = 0, SE = 1}]", "{ENA = 0, SE = 0}]", f"when '{ICG_WHEN}' is false under {{'ENA': 0, 'SE': 0}}"),
    ('when = "(!ENA * !SE)"', 'when = "(ENA * !SE)"', "when '(ENA * !SE)' is false under {'ENA': 0, 'SE': 0}"),
    ('when = "(!ENA * !SE)"', 'when = "(!ENA * !SE"', "unbalanced parentheses"),
    ('when = "(!ENA * !SE)"', "when = 1", "when 1 is not a Liberty function string"),
    ("moves = {ENA = 0}", "moves = {ENA = 1}", "moves ENA to 1, but state {'ENA': 1, 'SE': 0} does not hold it"),
    ("moves = {ENA = 0}", "moves = {CLK = 0}", "moves ties CLK, which are not side inputs"),
    ('timing_types = {fall = "combinational_fall"}',
     'timing_types = {rise = "combinational_rise", fall = "combinational_fall"}',
     "an arc with moves has only its second output edge (fall)"),
    ('timing_sense = "positive_unate"', 'timing_sense = "non_unate"',
     "a comb_delay arc is positive_unate or negative_unate, not 'non_unate'"),
    ('timing_sense = "positive_unate"\n', "", "has no timing_sense"),
]


@pytest.mark.parametrize("old, new, message", ICG_CHANGES)
def test_clock_gate_arc_errors(tmp_path, old, new, message):
    text = (CELL_DIR / "ICGx1.toml").read_text()
    assert old in text
    (tmp_path / "ICGx1.toml").write_text(text.replace(old, new))
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell("ICGx1", tmp_path)


SAME_ARC = ('\n[[arcs]]\npin = "Q"\nrelated_pin = "D"\ntiming_type = "combinational"\n'
            'timing_sense = "positive_unate"\ndeck = "comb_delay"\nties = {CLK = 1}\n')

LATCH_CHANGES = [
    ("DHLx1", 'timing_type = "rising_edge"', 'timing_type = "combinational"',
     "a delay_slew arc has timing_type rising_edge or falling_edge, not 'combinational'"),
    ("DHLx1", 'timing_type = "rising_edge"', 'timing_type = "falling_edge"',
     "the latch is clocked on CLK rise, so its arc from CLK is no falling_edge"),
    ("DLLx2", 'timing_type = "falling_edge"', 'timing_type = "rising_edge"',
     "the latch is clocked on CLK fall, so its arc from CLK is no rising_edge"),
    ("DHLx1", "initial = {D = 1, Q = 1}", "initial = {D = 0, Q = 1}",
     "D at 1 then 0 stores 1 then 0, the deck needs 0 then 1"),
    ("DHLx1", "initial = {D = 1, Q = 1}", "initial = {D = 1, Q = 0}", "initial needs D at 0 or 1 and Q at 1"),
    ("DHLx1", "initial = {D = 1, Q = 1}", "initial = {Q = 1}", "initial needs D at 0 or 1 and Q at 1"),
    ("DHLx1", 'data_pin = "D"\n', "", "data_pin None is not an input"),
    ("DHLx1", 'deck = "delay_slew"\n', 'deck = "delay_slew"\nmoves = {D = 0}\n',
     "only a comb_delay arc moves side pins"),
    ("DHLx1", "per_ramp = 1.0\n", "per_ramp = 1.0\n" + SAME_ARC,
     "and an earlier arc have the same pin, related_pin and when"),
]


@pytest.mark.parametrize("cell, old, new, message", LATCH_CHANGES)
def test_latch_arc_errors(tmp_path, cell, old, new, message):
    text = (CELL_DIR / f"{cell}.toml").read_text()
    assert text.count(old) == 1
    (tmp_path / f"{cell}.toml").write_text(text.replace(old, new))
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell(cell, tmp_path)


# PIN CAPACITANCE
def test_pin_cap_decks_of_the_latches_and_the_clock_gate():
    dhl = load_cell("DHLx1")
    job, _ = pin_cap_job(dhl, _setup(("VSS", "VDD", "CLK", "D", "Q")))
    assert "\n.ic v(xdut.n_m3_d)=0 v(xdut.n_m6_d)=0.7 \n" in job.render("ic", job.points)

    icg = load_cell("ICGx1")
    assert (icg.inputs, icg.outputs) == (["CLK", "ENA", "SE"], ["GCLK"])
    job, states = pin_cap_job(icg, _setup(("VSS", "VDD", "ENA", "SE", "CLK", "GCLK")))
    deck = job.render("ic", job.points)
    assert len(states) == len(side_states(icg)) == 12
    assert re.findall(r"^v\w+ ", deck, re.M) == ["vvdd ", "vvss ", "vclk ", "vena ", "vse "]
    assert "\ncload_gclk GCLK 0 " in deck and not re.search(r"^\.ic ", deck, re.M)


# NGSPICE
def _ngspice_run(tmp_path, cell, arc_number, state_number, init):
    spec = load_cell(cell)
    netlist = kit.prepare_netlist(cell, tmp_path / "netlists").resolve()
    setup = Setup(TT, netlist, kit.model_file(TT), kit.subckt_ports(netlist.read_text(), cell))
    arc = spec.arcs[arc_number]
    job = arc_jobs(spec, arc, setup, [20.0], [2.88])[state_number][0]
    result = run_deck(job.render(init, [0]), tmp_path / f"{cell}_{arc_number}_{init}", [0], job.names,
                      osdi=[kit.osdi_file()])
    assert not result.failed, result.points[0].error
    return arc_measure(arc)(result.points[0].values, VDD)


@pytest.mark.ngspice
def test_falling_latch_clock_to_q_in_ngspice(tmp_path):
    ic, write = (_ngspice_run(tmp_path, "DLLx2", 0, 0, init) for init in ("ic", "write"))
    for edge in (ic.cell_rise, ic.cell_fall):
        assert 0 < edge.delay_ps < 100 and 0 < edge.transition_ps < 100
    for ic_edge, write_edge in ((ic.cell_rise, write.cell_rise), (ic.cell_fall, write.cell_fall)):
        assert abs(write_edge.delay_ps - ic_edge.delay_ps) < 0.1


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, arc_number, state_number", [("DHLx1", 1, 0), ("ICGx1", 1, 0)])
def test_transparent_latch_and_moved_clock_gate_in_ngspice(tmp_path, cell, arc_number, state_number):
    edges = _ngspice_run(tmp_path, cell, arc_number, state_number, "ic")
    measured = [edge for edge in (edges.cell_rise, edges.cell_fall) if edge]
    assert len(measured) == len(arc_edges(load_cell(cell).arcs[arc_number]))
    for edge in measured:
        assert 0 < edge.delay_ps < 100 and 0 < edge.transition_ps < 100
