import re
from pathlib import Path

import pytest

from adkin import kit
from adkin.cell import DELAY_TABLES, CellSpec, CellError, load_cell
from adkin.char import Setup, delay_jobs, delay_tables, pin_cap_job, pin_capacitances, side_states
from adkin.conditions import TT, ConditionError
from adkin.measure import PIN_CAP_NAMES, pin_capacitance
from adkin.sim.ngspice import run_deck

CASES = Path(__file__).parent / "cases" / "char"
INDEX_1 = [5, 40, 320]
INDEX_2 = [0.72, 5.76, 46.08]
PS = 1e-12


def _setup(cell="DFFHQNx1", netlist=None):
    netlist = netlist or Path("build/netlists") / f"{kit.full_name(cell)}.sp"
    return Setup(TT, Path(netlist), kit.model_file(TT), ["VSS", "VDD", "CLK", "D", "QN"])


def _point_values(delay_ps, slew_ps, load_ff):
    return {
        "point_slew_ps": slew_ps, "point_load_ff": load_ff,
        "t_clk_rise_1_50": 100 * PS, "t_out_fall_50": (100 + delay_ps) * PS, "t_out_fall_90": 120 * PS,
        "t_out_fall_10": 140 * PS, "t_out_fall_10_rail": 140 * PS, "v_before_fall": 0.7, "v_after_fall": 0.0, "t_window_1_end": 900 * PS,
        "t_clk_rise_2_50": 1000 * PS, "t_out_rise_50": (1000 + delay_ps + 1) * PS, "t_out_rise_10": 1010 * PS,
        "t_out_rise_90": 1030 * PS, "t_out_rise_90_rail": 1030 * PS, "v_before_rise": 0.0, "v_after_rise": 0.7, "t_window_2_end": 1900 * PS,
    }


def test_cell_descriptions_load():
    spec = load_cell("DFFHQNx1")
    assert spec.inputs == ["CLK", "D"] and spec.outputs == ["QN"] and spec.clock_pin == "CLK"
    assert spec.ic_levels(0.7, {"D": 0, "QN": 1}) == {"n_m3_d": 0.7, "n_m6_d": 0, "n_m7_d": 0, "n_m10_d": 0.7}
    assert spec.ic_levels(0.7, {"D": 1, "QN": 1}) == {"n_m3_d": 0, "n_m6_d": 0.7, "n_m7_d": 0, "n_m10_d": 0.7}
    assert spec.ic_levels(0.7, {"D": 0, "QN": 0}) == {"n_m3_d": 0.7, "n_m6_d": 0, "n_m7_d": 0.7, "n_m10_d": 0}


def test_missing_cell_description_fails():
    with pytest.raises(CellError, match="no cell description"):
        load_cell("NOCELLx1")


def test_garbled_cell_description_fails(tmp_path):
    (tmp_path / "DFFHQNx1.toml").write_text('name = "DFFHQNx1_ASAP7_75t_R"\nkind = \n')
    with pytest.raises(CellError, match="DFFHQNx1.toml"):
        load_cell("DFFHQNx1", tmp_path)


def test_delay_deck_reads_like_a_hand_deck():
    spec = load_cell("DFFHQNx1")
    jobs, _ = delay_jobs(spec, spec.arcs[0], _setup(), INDEX_1, INDEX_2)
    assert len(jobs) == len(INDEX_1) and jobs[1].points == [3, 4, 5]
    deck = jobs[1].render("ic", jobs[1].points)
    assert deck.splitlines()[0].startswith("* DFFHQNx1_ASAP7_75t_R CLK to QN delay and slew, tt_0p70v_25c")
    assert ".param vdd=0.7" in deck and ".temp 25" in deck
    assert "compose slew_ps values 40 40 40" in deck and "compose load_ff values 0.72 5.76 46.08" in deck
    assert ".ic v(xdut.n_m3_d)=0.7 v(xdut.n_m6_d)=0 " in deck and " uic" not in deck
    assert "save v(clk) v(qn)" in deck and "destroy all" in deck
    written = jobs[1].render("write", [4])
    assert ".ic " not in written and "uic" in written and "compose index values 4" in written


def test_slew_index_beyond_the_table_fails():
    spec = load_cell("DFFHQNx1")
    with pytest.raises(ConditionError, match="clock slew 320.1 ps is outside"):
        delay_jobs(spec, spec.arcs[0], _setup(), [5, 320.1], INDEX_2)


def test_failed_point_leaves_the_table_out():
    values = {index: _point_values(40 + index, INDEX_1[index // 3], INDEX_2[index % 3]) for index in range(9)}
    rows, problems = delay_tables(values, {}, INDEX_1, INDEX_2, 0.7)
    assert not problems
    assert rows["cell_fall"][1][2] == pytest.approx(45) and rows["cell_rise"][2][0] == pytest.approx(47)
    assert set(rows) == set(DELAY_TABLES)

    values[4]["v_after_fall"] = 0.2
    rows, problems = delay_tables(values, {7: "point 7: status 'short'"}, INDEX_1, INDEX_2, 0.7)
    assert sorted(problems) == [4, 7] and "not within 2%" in problems[4]


def test_point_run_at_another_grid_value_fails():
    values = {index: _point_values(40 + index, INDEX_1[index // 3], INDEX_2[index % 3]) for index in range(9)}
    values[5]["point_load_ff"] = 5.76
    _, problems = delay_tables(values, {}, INDEX_1, INDEX_2, 0.7)
    assert list(problems) == [5] and "point_load_ff 5.76, the grid asks 46.08" in problems[5]


def test_side_states_cover_every_level_of_the_other_inputs():
    states = side_states(load_cell("DFFHQNx1"))
    assert [(s["pin"], s["modes"]) for s in states] == [
        ("CLK", {"D": 0, "CLK": 2}), ("CLK", {"D": 1, "CLK": 2}),
        ("D", {"CLK": 0, "D": 2}), ("D", {"CLK": 1, "D": 2})]


@pytest.mark.parametrize("first, second", [(0.49e-15, 0.42e-15), (0.42e-15, 0.49e-15)])
def test_pin_capacitance_takes_the_greatest_state_in_both_orders(first, second):
    states = side_states(load_cell("DFFHQNx1"))
    values = {0: {"q_rise": -first * 0.7, "q_fall": second * 0.7},
              1: {"q_rise": -second * 0.7, "q_fall": first * 0.7},
              2: {"q_rise": -0.5e-15 * 0.7, "q_fall": 0.5e-15 * 0.7},
              3: {"q_rise": -0.5e-15 * 0.7, "q_fall": 0.5e-15 * 0.7}}
    capacitance, problems = pin_capacitances(values, {}, states, 0.7)
    assert not problems
    assert capacitance["CLK"] == (pytest.approx(0.49), pytest.approx(0.49), pytest.approx(0.49))


def test_failed_pin_state_leaves_the_pin_out():
    states = side_states(load_cell("DFFHQNx1"))
    values = {index: {"q_rise": -0.35e-15, "q_fall": 0.35e-15} for index in (0, 1, 2)}
    capacitance, problems = pin_capacitances(values, {3: "point 3: no status line"}, states, 0.7)
    assert set(capacitance) == {"CLK"} and "no status line" in problems["D"]


@pytest.mark.ngspice
def test_pin_capacitance_deck_on_a_1ff_capacitor(tmp_path):
    spec = CellSpec(name="CAP1F_ASAP7_75t_R", kind="test", arcs=[],
                    pins={"A": {"direction": "input"}, "Y": {"direction": "output"}})
    setup = Setup(TT, (CASES / "CAP1F_ASAP7_75t_R.sp").resolve(), kit.model_file(TT), ["VSS", "VDD", "A", "Y"])
    job, states = pin_cap_job(spec, setup)
    result = run_deck(job.render("ic", job.points), tmp_path / "run", job.points, list(PIN_CAP_NAMES),
                      osdi=[kit.osdi_file()])
    assert not result.failed
    capacitance, problems = pin_capacitances({i: p.values for i, p in result.points.items()}, {}, states, 0.7)
    assert not problems
    total, rise, fall = capacitance["A"]
    assert rise == pytest.approx(1.0, rel=2e-3) and fall == pytest.approx(1.0, rel=2e-3)


def _deck_times(deck):
    """Times the deck's let lines give, evaluated as ngspice would for the first point."""
    times = {}
    for name, expression in re.findall(r"^ *let (\w+) = ([\w .+\-*/]+)$", deck, re.MULTILINE):
        times[name] = eval(expression, {}, dict(times))
    return times


def _pwl_edges(deck, source, times):
    """Rising and falling edges (start, end) of the first pwl altered onto source."""
    body = re.search(rf"alter @{source}\[pwl\] = \[ (.*?) \]", deck).group(1).split()
    values = [times[token[2:]] if token.startswith("$&") else float(token) for token in body]
    corners = list(zip(values[::2], values[1::2]))
    rises = [(t0, t1) for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if v1 > v0]
    falls = [(t0, t1) for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if v1 < v0]
    return rises, falls


@pytest.mark.parametrize("init", ["ic", "write"])
@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_pin_cap_deck_pulses_once_before_the_measured_window(init, pin):
    spec = load_cell("DFFHQNx1")
    job, states = pin_cap_job(spec, _setup())
    index = next(state["index"] for state in states if state["pin"] == pin)
    deck = job.render(init, [index])
    times = _deck_times(deck)
    rises, falls = _pwl_edges(deck, f"v{pin.lower()}", times)
    window = re.findall(rf"meas tran q_(rise|fall) integ i\(v{pin.lower()}\) from=\$&(\w+) to=\$&(\w+)", deck)
    assert [edge for edge, _, _ in window] == ["rise", "fall"]
    rise_from, rise_to = (times[name] for name in window[0][1:])
    fall_from, fall_to = (times[name] for name in window[1][1:])

    # unmeasured pulse, then the measured one, each edge followed by the same hold
    (_, first_rise_end), (measured_rise, measured_rise_end) = rises[-2:]
    (first_fall, first_fall_end), (measured_fall, measured_fall_end) = falls[-2:]
    assert first_rise_end < first_fall < first_fall_end < rise_from < measured_rise
    hold = measured_fall - measured_rise_end
    assert hold > 0
    for gap in (first_fall - first_rise_end, measured_rise - first_fall_end, fall_to - measured_fall_end):
        assert gap == pytest.approx(hold, rel=1e-9, abs=0)

    assert rise_to == fall_from and rise_from < measured_rise < measured_rise_end < rise_to
    assert rise_to < measured_fall < measured_fall_end < fall_to == times["tstop"]


@pytest.mark.ngspice
@pytest.mark.parametrize("init", ["ic", "write"])
def test_d_rise_and_fall_capacitance_agree_with_clk_low(tmp_path, init):
    spec = load_cell("DFFHQNx1")
    netlist = kit.prepare_netlist("DFFHQNx1", tmp_path / "netlists").resolve()
    job, states = pin_cap_job(spec, _setup(netlist=netlist))
    index = next(state["index"] for state in states if state["modes"] == {"CLK": 0, "D": 2})
    result = run_deck(job.render(init, [index]), tmp_path / init, [index], list(PIN_CAP_NAMES),
                      osdi=[kit.osdi_file()])
    assert not result.failed, result.points[index].error
    rise_ff, fall_ff = pin_capacitance(result.points[index].values, TT.vdd)
    assert abs(rise_ff - fall_ff) <= 0.005 * fall_ff, (rise_ff, fall_ff)
