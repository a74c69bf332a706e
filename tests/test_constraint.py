from pathlib import Path

import pytest

from adkin import kit
from adkin.cell import CellError, load_cell, logic_level
from adkin.char import CellResult
from adkin.conditions import TT
from adkin.constraint import (Bench, PointBisection, Run, bisect_points, clock_at_ps, constraint_rows,
                              constraint_tables, far_offset_ps)
from adkin.library import build_library, header_for, replace_constraints, write_library_file
from adkin.liberty.model import LibertyError
from adkin.liberty.parse import parse_file
from adkin.measure import CONSTRAINT_NAMES
from adkin.sim.ngspice import parse_output

DFFHQNX1_INDEX = ([5, 10, 20, 40, 80, 160, 320], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])

CASES = Path(__file__).parent / "cases" / "sim"
INDEX = [5.0, 40.0, 320.0]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    netlist = kit.prepare_netlist("DFFHQNx1", tmp_path_factory.mktemp("netlists")).resolve()
    return Bench(TT, kit.model_file(TT), {"DFFHQNx1_ASAP7_75t_R": netlist})


def _table(timing_type, constraint):
    (table,) = [table for table in constraint_tables(load_cell("DFFHQNx1"))
                if (table.timing_type, table.constraint) == (timing_type, constraint)]
    return table


# LEVELS AROUND THE EDGE
@pytest.mark.parametrize("timing_type, constraint, first, second, start, new", [
    ("setup_rising", "rise_constraint", 0, 1, 1, 0),
    ("setup_rising", "fall_constraint", 1, 0, 0, 1),
    ("hold_rising", "rise_constraint", 0, 1, 0, 1),
    ("hold_rising", "fall_constraint", 1, 0, 1, 0),
])
def test_each_table_moves_qn_to_the_value_d_stores(timing_type, constraint, first, second, start, new):
    table = _table(timing_type, constraint)
    assert (table.data_first, table.data_second, table.output_start, table.output_new) == (first, second, start, new)
    assert load_cell("DFFHQNx1").next_state({"D": table.data_store}) == start


def test_logic_levels_of_function_strings():
    assert logic_level("!D", {"D": 0}) == 1
    assert logic_level("(D & !SE) | (SI & SE)", {"D": 0, "SE": 1, "SI": 1}) == 1
    assert logic_level("D SE'", {"D": 1, "SE": 0}) == 1
    assert logic_level("A ^ B", {"A": 1, "B": 1}) == 0
    # XOR binds tighter than AND and OR: A & (B ^ C) and A | (B ^ C)
    assert logic_level("A & B ^ C", {"A": 0, "B": 1, "C": 1}) == 0
    assert logic_level("A | B ^ C", {"A": 1, "B": 1, "C": 1}) == 1
    assert logic_level("A | B & C", {"A": 1, "B": 0, "C": 0}) == 1
    for expression, message in (("(D", "unbalanced"), ("D &", "unexpected end"), ("D )", "unexpected"),
                                ("Q", "no level given for Q")):
        with pytest.raises(CellError, match=message):
            logic_level(expression, {"D": 1})


# DECK BY HAND
def test_constraint_deck_places_both_edges_by_hand(bench):
    table = _table("hold_rising", "rise_constraint")
    run = Run(table, data_slew_ps=20.0, clock_slew_ps=40.0, offset_ps=-15.0, sample_ps=80.0, purpose="step")
    point = run.point(0)

    # far 600 + 2 (40 + 20) = 720 ps before the clock, plus half the 25 ps data ramp and 20 ps lead
    assert far_offset_ps(40.0, 20.0) == 720.0 and clock_at_ps(40.0, 20.0) == 752.5
    assert point["data_at_ps"] - point["clock_at_ps"] == pytest.approx(-15.0, abs=1e-9)
    assert point["stop_ps"] == pytest.approx(752.5 + 80.0 + 2.0)

    from adkin.constraint import _render
    deck = _render(table, bench, "step", {0: point}, "ic", [0])
    lines = deck.splitlines()
    assert lines[0] == ("* DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint against CLK, tt_0p70v_25c, "
                        "step runs, init ic")
    assert ".param vdd=0.7" in lines and ".param load=1.44f" in lines and ".temp 25.0" in lines
    assert ".ic v(xdut.n_m3_d)=0.7 v(xdut.n_m6_d)=0 v(xdut.n_m7_d)=0.7 v(xdut.n_m10_d)=0 " in lines
    assert "compose clock_at_ps values 752.5 0" in lines and "compose data_at_ps values 737.5 0" in lines
    assert "  let clock_ramp = clock_slew_ps[k]*1e-12/0.8" in lines
    assert "  let tc_start = tc - clock_ramp/2" in lines
    assert "  meas tran t_data_50 when v(d)=$&vmid rise=1 from=$&td_start" in lines
    assert "let v_near_new = 0.9*vdd" in lines and "t_out_near_new" not in deck
    assert "destroy all" in deck and "save v(clk) v(d) v(qn)" in deck
    assert "  tran 0.5p $&tstop 0 $&max_step" in lines and "  let max_step = 2e-12" in lines

    written = _render(table, bench, "reference", {0: point}, "write", [0])
    assert ".ic " not in written and " uic" in written and "let d_store = 1*vdd" in written
    assert "  let max_step = 2e-12" in written and "  let stop_later = 3e-12" in written
    assert "meas tran t_out_near_new when v(qn)=$&v_near_new rise=1 from=$&tc_start" in written


def test_offset_beyond_the_lead_time_fails():
    table = _table("setup_rising", "rise_constraint")
    with pytest.raises(CellError, match="beyond the 620 ps"):
        Run(table, 5.0, 5.0, -620.5, 50.0, "step").point(0)


# DECK OUTPUT
def test_step_output_parses():
    results = parse_output((CASES / "constraint_step_good.out").read_text(), [0, 1, 2], list(CONSTRAINT_NAMES))
    assert all(point.ok for point in results.values())
    assert results[1].values["v_out_sample"] == 0.553415


@pytest.mark.parametrize("case, reason", [
    ("constraint_step_truncated.out", "point 2: no status line"),
    ("constraint_step_garbled.out", "point 1: v_out_sample has garbled value '0.55341S5'"),
])
def test_truncated_or_garbled_step_output_fails_its_point(case, reason):
    results = parse_output((CASES / case).read_text(), [0, 1, 2], list(CONSTRAINT_NAMES))
    failed = [index for index, point in results.items() if not point.ok]
    assert len(failed) == 1 and reason in results[failed[0]].error


# TABLES
def _finished(table, data_slew, clock_slew, value_ps, error=None):
    class Done:
        pass
    task = PointBisection(table, data_slew, clock_slew, error=error)
    task.bisection = Done()
    task.bisection.value_ps = value_ps
    return task


def test_rows_follow_the_constrained_pin_first():
    table = _table("setup_rising", "rise_constraint")
    tasks = [_finished(table, d, c, 100 * i + j) for i, d in enumerate(INDEX) for j, c in enumerate(INDEX)]
    rows, missing = constraint_rows(tasks, INDEX, INDEX)
    assert not missing
    assert rows["DFFHQNx1_ASAP7_75t_R"][("D", "CLK", "setup_rising", None)]["rise_constraint"] == [
        [0, 1, 2], [100, 101, 102], [200, 201, 202]]


def test_one_failed_point_leaves_the_table_out():
    table = _table("hold_rising", "fall_constraint")
    tasks = [_finished(table, d, c, 1.0) for d in INDEX for c in INDEX]
    tasks[4].error = "hold_rising fall_constraint at 40, 40 ps: bracket: judged the wrong way"
    rows, missing = constraint_rows(tasks, INDEX, INDEX)
    assert rows == {} and "1 failed points, first hold_rising fall_constraint at 40, 40 ps" in missing[0]


def _result_with_constraints(offset=0.0):
    result = CellResult(load_cell("DFFHQNx1"), 0.2916, capacitance={"CLK": (0.47, 0.47, 0.46)},
                        delay_index=DFFHQNX1_INDEX)
    for timing_type, base in (("setup_rising", 10.0), ("hold_rising", -5.0)):
        result.constraints[("D", "CLK", timing_type, None)] = {
            kind: [[base + shift + offset + 3 * i + j for j in range(3)] for i in range(3)]
            for kind, shift in (("rise_constraint", 0.0), ("fall_constraint", 20.0))}
    return result


def test_library_carries_our_constraint_template_and_tables(tmp_path):
    library = build_library([_result_with_constraints()], header_for(TT, "adkin_case"), (INDEX, INDEX))
    path = write_library_file(library, tmp_path / "case.lib", "test")
    parsed = parse_file(path)
    template = parsed.group("lu_table_template", "constraint_template_3x3")
    assert template.value("variable_1") == "constrained_pin_transition"
    assert template.value("variable_2") == "related_pin_transition"
    assert template.values("index_1") == ("5, 40, 320",) and not parsed.groups("lu_table_template",
                                                                                  "constraint_template_7x7")
    pin = parsed.group("cell").group("pin", "D")
    (setup,) = [timing for timing in pin.groups("timing") if timing.value("timing_type") == "setup_rising"]
    assert setup.value("related_pin") == "CLK"
    assert setup.group("fall_constraint").values("values")[2] == "36, 37, 38"


def test_constraint_grid_that_does_not_increase_fails():
    with pytest.raises(LibertyError, match=r"constraint_template_3x3\) index_2 must increase, but entry 2 \(20\)"):
        build_library([_result_with_constraints()], header_for(TT, "adkin_case"), (INDEX, [5.0, 40.0, 20.0]))


def test_library_without_constraints_drops_the_shipped_template():
    result = CellResult(load_cell("DFFHQNx1"), 0.2916, delay_index=DFFHQNX1_INDEX)
    library = build_library([result], header_for(TT, "adkin_case"))
    assert not [group for group in library.groups("lu_table_template") if "constraint" in group.name]


def test_update_replaces_only_the_named_tables(tmp_path):
    library = build_library([_result_with_constraints()], header_for(TT, "adkin_case"), (INDEX, INDEX))
    path = write_library_file(library, tmp_path / "case.lib", "test")
    update = _result_with_constraints(offset=100.0)
    del update.constraints[("D", "CLK", "setup_rising", None)]
    replace_constraints(path, [update], (INDEX, INDEX), "update")
    pin = parse_file(path).group("cell").group("pin", "D")
    values = {timing.value("timing_type"): timing.group("rise_constraint").values("values")[0]
              for timing in pin.groups("timing")}
    assert values == {"setup_rising": "10, 11, 12", "hold_rising": "95, 96, 97"}
    assert path.read_text().split("\n", 1)[0] == (
        "/* Generated by: test; constraint tables of DFFHQNx1_ASAP7_75t_R then replaced by: update (ADKIN); "
        "do not edit by hand */")


def test_update_of_a_library_that_names_no_command_fails(tmp_path):
    library = build_library([_result_with_constraints()], header_for(TT, "adkin_case"), (INDEX, INDEX))
    path = write_library_file(library, tmp_path / "case.lib", "test")
    text = path.read_text()
    path.write_text(text.replace("(ADKIN); do not edit by hand", "do not edit by hand", 1))
    with pytest.raises(LibertyError, match="does not name the ADKIN command"):
        replace_constraints(path, [_result_with_constraints(offset=100.0)], (INDEX, INDEX), "update")
    assert path.read_text() == text.replace("(ADKIN); do not edit by hand", "do not edit by hand", 1)


def test_update_on_another_grid_fails(tmp_path):
    library = build_library([_result_with_constraints()], header_for(TT, "adkin_case"), (INDEX, INDEX))
    path = write_library_file(library, tmp_path / "case.lib", "test")
    with pytest.raises(LibertyError, match="but the library's constraint_template_3x3 holds"):
        replace_constraints(path, [_result_with_constraints()], ([5.0, 20.0, 320.0], INDEX), "update")


# ONE POINT IN NGSPICE
def _committed(cell, pin, timing_type=None, kind="cell_rise"):
    library = parse_file(Path(__file__).parents[1] / "liberty/tt_0p70v_25c/adkin_seq_rvt_tt_0p70v_25c.lib")
    timings = library.group("cell", cell).group("pin", pin).groups("timing")
    (timing,) = [timing for timing in timings if timing_type is None or timing.value("timing_type") == timing_type]
    table = timing.group(kind)
    first_row = [float(entry) for entry in table.values("values")[0].split(",")]
    return table.values("index_1")[0], table.values("index_2")[0], first_row


@pytest.mark.ngspice
def test_one_hold_point_in_ngspice(bench, tmp_path):
    table = _table("hold_rising", "rise_constraint")
    task = PointBisection(table, 5.0, 5.0)
    bisect_points([task], bench, tmp_path / "work", workers=1, retries=0, step_fraction=0.01)
    assert task.error is None, task.error
    assert task.transients == 3 + 7

    # both results lie on the safe side of the boundary, each within its own final bracket
    index_1, index_2, first_row = _committed("DFFHQNx1_ASAP7_75t_R", "D", "hold_rising", "rise_constraint")
    assert index_1.startswith("5,") and index_2.startswith("5,")
    assert abs(task.value_ps - first_row[0]) <= task.bisection.width_ps + 0.3

    # clock-to-Q of the reference run against the delay deck's cell_rise at 5 ps and 1.44 fF
    index_1, index_2, first_row = _committed("DFFHQNx1_ASAP7_75t_R", "QN")
    assert index_1.startswith("5,") and index_2.split(", ")[1] == "1.44"
    assert abs(task.reference.clock_to_q_ps - first_row[1]) < 0.5


# BRACKET ENDS MOVED OUT, LAST BRACKET
def _fake_simulate(boundary_ps, clock_to_q_ps=50.0):
    """Stands in for the ngspice rounds of bisect_points: D falling stores QN high when the data
    edge comes at or before boundary_ps (setup_rising fall_constraint)."""
    seen = []

    def simulate(runs, bench, work_dir, label, cache=None, workers=None, retries=1):
        seen.append((label, [run.offset_ps for run in runs]))
        for run in runs:
            point = run.point(0)
            clock_s = point["clock_at_ps"] * 1e-12
            stores = run.offset_ps <= boundary_ps
            run.values = {"t_clock_50": clock_s, "t_data_50": point["data_at_ps"] * 1e-12,
                          "point_clock_slew_ps": point["clock_slew_ps"], "point_data_slew_ps": point["data_slew_ps"],
                          "point_offset_ps": point["offset_ps"], "v_out_before": 0.0,
                          "v_out_sample": 0.7 if stores else 0.0, "v_out_end": 0.7 if stores else 0.0,
                          "t_out_50": clock_s + clock_to_q_ps * 1e-12,
                          "t_out_near_new": clock_s + (clock_to_q_ps + 10) * 1e-12}
            run.error = None
        return workers
    return simulate, seen


@pytest.mark.parametrize("boundary_ps, doublings, ends_ps", [
    (-30.0, 0, (-90.0, 90.0)),          # c2q 50 plus the larger slew, 40 ps
    (-150.0, 1, (-180.0, 90.0)),
    (-700.0, 3, (-720.0, 90.0)),        # the third doubling, inside the run's 740 ps
    (150.0, 1, (-90.0, 180.0)),         # the unsafe end stores and moves out
])
def test_bracket_ends_judged_wrong_move_out_in_the_rounds(bench, monkeypatch, tmp_path, boundary_ps, doublings,
                                                         ends_ps):
    fake, seen = _fake_simulate(boundary_ps)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    task = PointBisection(_table("setup_rising", "fall_constraint"), 40.0, 30.0)
    bisect_points([task], bench, tmp_path)
    assert task.error is None, task.error
    assert task.doublings == doublings and task.ends_ps == pytest.approx(ends_ps, abs=1e-9)
    assert [label for label, _ in seen[:doublings + 2]] == \
        ["reference", "bracket"] + [f"bracket_out{n}" for n in range(1, doublings + 1)]
    assert task.transients == 1 + 2 + doublings + 10
    assert task.bisection.width_ps == pytest.approx((ends_ps[1] - ends_ps[0]) / 1024, rel=1e-9)
    assert 0 <= task.value_ps + boundary_ps <= task.bisection.width_ps


def test_bracket_end_wrong_after_the_third_doubling_fails_with_both_levels(bench, monkeypatch, tmp_path):
    # 5 ps slews: 55, 110, 220, 440 ps and still no store at -500 ps, inside the run's 620 ps
    fake, _ = _fake_simulate(-500.0)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    task = PointBisection(_table("setup_rising", "fall_constraint"), 5.0, 5.0)
    bisect_points([task], bench, tmp_path)
    assert task.doublings == 3 and task.bisection is None and task.transients == 1 + 2 + 3
    assert "bracket judged the wrong way after 3 doublings: the safe end -440.000 ps does not store (0 V), " \
        "the unsafe end 55.000 ps does not store (0 V)" in task.error


def test_bracket_end_moved_past_the_run_fails(bench, monkeypatch, tmp_path):
    # 80 ps data slew: 130, 260, 520 ps, and the next, 1040 ps, passes the run's 770 ps
    fake, _ = _fake_simulate(-600.0)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    task = PointBisection(_table("setup_rising", "fall_constraint"), 80.0, 5.0)
    bisect_points([task], bench, tmp_path)
    assert task.doublings == 2 and task.bisection is None
    assert task.error.endswith("an end judged the wrong way moves out past the run's 770 ps")


def test_span_over_1024_ps_takes_an_eleventh_step(bench, monkeypatch, tmp_path):
    # 320 ps slews: 370 ps each side, and one doubling of the safe end gives 1110 ps, 0.542 ps last
    fake, _ = _fake_simulate(-500.0)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    task = PointBisection(_table("setup_rising", "fall_constraint"), 320.0, 320.0)
    bisect_points([task], bench, tmp_path)
    assert task.doublings == 1 and task.error is None
    assert len(task.bisection.steps) == 11 and task.bisection.width_ps == pytest.approx(1110 / 2048, rel=1e-9)

    fake, _ = _fake_simulate(-300.0)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    task = PointBisection(_table("setup_rising", "fall_constraint"), 320.0, 320.0)
    bisect_points([task], bench, tmp_path)
    assert task.error is None and task.bisection.width_ps == pytest.approx(740 / 1024, rel=1e-9)


def test_bisection_log_holds_spans_doublings_and_errors(bench, monkeypatch, tmp_path):
    import csv
    from adkin.constraint import write_bisection_log
    fake, _ = _fake_simulate(-150.0)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    good = PointBisection(_table("setup_rising", "fall_constraint"), 40.0, 30.0)
    failed = PointBisection(_table("setup_rising", "rise_constraint"), 5.0, 5.0)
    bisect_points([good, failed], bench, tmp_path / "work")
    assert failed.error     # a rise never stores against this fall-only stand-in
    rows = list(csv.DictReader(open(write_bisection_log([good, failed], tmp_path / "log.csv"))))
    assert [row["constraint"] for row in rows] == ["fall_constraint", "rise_constraint"]
    assert {key: rows[0][key] for key in ("data_slew_ps", "clock_slew_ps", "bracket_delay_ps", "first_span_ps",
                                          "span_ps", "last_bracket_ps", "doublings", "transients", "error")} == {
        "data_slew_ps": "40", "clock_slew_ps": "30", "bracket_delay_ps": "50.0000", "first_span_ps": "180.0000",
        "span_ps": "270.0000", "last_bracket_ps": f"{270 / 1024:.4f}", "doublings": "1", "transients": "14",
        "error": ""}
    assert 150.0 <= float(rows[0]["value_ps"]) <= 150.0 + 270 / 1024
    assert rows[1]["value_ps"] == "" and rows[1]["error"] == failed.error


# INITIAL STATE OF THE CONSTRAINT RUNS
@pytest.mark.parametrize("cell", ["DFFHQNx1", "DFFHQNx3", "SDFHx2", "DHLx1", "DLLx2", "ICGx1"])
def test_every_constraint_run_starts_from_a_write_cycle(cell, monkeypatch, tmp_path):
    methods = ("write", "write_fine")
    from adkin.constraint import init_methods, simulate
    tables = constraint_tables(load_cell(cell))
    assert {init_methods(table) for table in tables} == {methods}

    # the jobs of a round carry them to the pool
    seen = []
    monkeypatch.setattr("adkin.constraint.run_jobs",
                        lambda jobs, *args, **kwargs: seen.extend(jobs) or {})
    table = tables[0]
    run = Run(table, 20.0, 20.0, -300.0, 100.0, "step")
    with pytest.raises(KeyError):
        simulate([run], Bench(TT, Path("models.pm"), {table.spec.name: Path("cell.sp")}), tmp_path, "step")
    assert [job.init_methods for job in seen] == [methods]


def test_reference_deck_of_a_flop_is_its_write_cycle_deck(bench):
    from adkin.constraint import reference_deck
    deck = reference_deck(_table("setup_rising", "fall_constraint"), 160.0, 20.0, bench)
    assert " uic" in deck and "\n.ic v(" not in deck and "let d_store = 1*vdd" in deck


@pytest.mark.parametrize("cell", ["DFFHQNx1", "DHLx1", "ICGx1"])
def test_the_retry_is_the_write_cycle_stepped_at_1_ps(cell, bench, tmp_path):
    from adkin.constraint import _render
    table = constraint_tables(load_cell(cell))[0]
    netlist = bench.netlists.get(table.spec.name) or kit.prepare_netlist(cell, tmp_path).resolve()
    cell_bench = Bench(TT, bench.models, {table.spec.name: netlist})
    point = Run(table, 20.0, 20.0, -30.0, 80.0, "step").point(0)
    decks = {init: _render(table, cell_bench, "step", {0: point}, init, [0]) for init in ("write", "write_fine")}
    for init, step in (("write", "2e-12"), ("write_fine", "1e-12")):
        assert f"  let max_step = {step}" in decks[init] and " uic" in decks[init], init
        assert "  let t0 = 400e-12" in decks[init] and "  let stop_later = 3e-12" in decks[init], init
    assert decks["write"].replace("max_step = 2e-12", "max_step = 1e-12").replace(", init write\n", ", init write_fine\n") \
        == decks["write_fine"]


@pytest.mark.ngspice
def test_write_cycle_start_fails_a_setup_that_ic_passed(bench, tmp_path):
    # DFFHQNx1 D falling at D 160 ps, CLK 20 ps: from .ic the step 20.5 ps before the clock passed
    # (the old table held 19.43 ps); from a write cycle it fails (switching point about 21.5 ps)
    from functools import partial
    from adkin.constraint import _reference_runs, _render, deck_names, read_reference, simulate, step_passes
    from adkin.sim.pool import DeckJob, run_jobs
    table = _table("setup_rising", "fall_constraint")
    (reference,) = _reference_runs([PointBisection(table, 160.0, 20.0)])
    simulate([reference], bench, tmp_path / "reference", "reference", retries=0, workers=1)
    window_ps = read_reference(table, reference.values, TT.vdd).window_ps
    assert 78.9 < window_ps < 79.4
    passed = {}
    for init in ("write", "ic"):
        step = Run(table, 160.0, 20.0, -20.5, window_ps, "step")
        job = DeckJob(name=f"step.{init}", render=partial(_render, table, bench, "step", {0: step.point(0)}),
                      points=[0], names=list(deck_names(table, "step")),
                      includes=[bench.models, bench.netlists[table.spec.name]], osdi=[kit.osdi_file()],
                      init_methods=(init,))
        result = run_jobs([job], tmp_path / init, retries=0, workers=1)[job.name]
        passed[init] = step_passes(table, result.values[0], TT.vdd)
    assert passed == {"write": False, "ic": True}
