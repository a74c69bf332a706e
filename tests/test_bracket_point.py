import re

import pytest

from adkin import bracket_point as module
from adkin import kit
from adkin.__main__ import main
from adkin.bracket_point import bracket_point, point_tables
from adkin.cell import CellError, load_cell
from adkin.measure import Bisection, Reference

CELL = "DFFHQNx1"
BOUNDARY_PS = {"rise_constraint": -30.0, "fall_constraint": -42.0}     # data edge that still stores


def _fake_simulate(boundary_ps=BOUNDARY_PS, clock_to_q_ps=50.0, check_shift_ps=None, failing=None):
    """Stands in for the ngspice rounds: the output takes its new value when the data edge comes at or
    before the table's boundary. check_shift_ps moves the boundary of the verification's own runs, and
    failing(label, run) names the runs that error."""
    check_shift_ps = check_shift_ps or {}
    labels = []

    def simulate(runs, bench, work_dir, label, cache=None, workers=None, retries=1):
        labels.append(label)
        for run in runs:
            if failing and failing(label, run):
                run.values, run.error = None, "ngspice: timestep too small"
                continue
            table = run.table
            old, new = table.rails(0.7)
            point = run.point(0)
            clock_s = point["clock_at_ps"] * 1e-12
            shift = check_shift_ps.get(table.constraint, 0.0) if label == "verify_check" else 0.0
            stores = run.offset_ps <= boundary_ps[table.constraint] + shift
            level = new if stores else old
            run.values = {"t_clock_50": clock_s, "t_data_50": point["data_at_ps"] * 1e-12,
                          "point_clock_slew_ps": point["clock_slew_ps"], "point_data_slew_ps": point["data_slew_ps"],
                          "point_offset_ps": point["offset_ps"], "v_out_before": old, "v_out_sample": level,
                          "v_out_end": level, "t_out_50": clock_s + clock_to_q_ps * 1e-12,
                          "t_out_near_new": clock_s + (clock_to_q_ps + 10) * 1e-12}
            run.error = None
        return workers
    return simulate, labels


def _run(tmp_path, data_slew_ps=40.0, clock_slew_ps=30.0, cell=CELL, pin="D", timing_type="setup_rising",
         condition="tt_0p70v_25c"):
    return main(["bracket-point", "--cell", cell, "--condition", condition, "--pin", pin,
                 "--timing-type", timing_type, "--data-slew", str(data_slew_ps), "--clock-slew", str(clock_slew_ps),
                 "--netlists", str(tmp_path / "netlists"), "--work", str(tmp_path / "work"), "--workers", "1"])


def _blocks(printed):
    """Printed lines of each table, by constraint."""
    blocks, current = {}, None
    for line in printed.splitlines():
        found = re.match(r"(pass|FAIL) \S+ D setup_rising (\w+_constraint) ", line)
        if found:
            current = blocks.setdefault(found.group(2), [line])
        elif line.startswith("  ") and current is not None:
            current.append(line.strip())
    return blocks


def _number(lines, pattern):
    (found,) = [re.search(pattern, line) for line in lines if re.search(pattern, line)]
    return [float(group) for group in found.groups()]


# PRINTED BRACKETS
def test_each_table_prints_its_span_last_bracket_and_result(monkeypatch, tmp_path, capsys):
    fake, labels = _fake_simulate()
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    assert _run(tmp_path) == 0
    printed = capsys.readouterr().out
    blocks = _blocks(printed)
    assert list(blocks) == ["rise_constraint", "fall_constraint"]
    for constraint, lines in blocks.items():
        assert lines[0] == (f"pass DFFHQNx1_ASAP7_75t_R D setup_rising {constraint} at D 40 ps, CLK 30 ps "
                            f"(tt_0p70v_25c)")
        # clock-to-Q 50 ps plus the larger slew, 40 ps
        assert lines[1] == ("starting bracket -90.000 to 90.000 ps, span 180.000 ps (reference delay 50.000 ps "
                            "plus the larger slew 40 ps)")
        assert lines[2] == "10 steps, 0 doublings, 13 transients"
        low, high, width = _number(lines, r"last bracket (\S+) to (\S+) ps .*width (\S+) ps, at most 1 ps")
        assert width == pytest.approx(180 / 1024, abs=1e-4) and high - low == pytest.approx(width, abs=2e-3)
        (result,) = _number(lines, r"^result (\S+) ps$")
        boundary = -BOUNDARY_PS[constraint]
        assert boundary <= result <= boundary + width and result == pytest.approx(-low, abs=1e-3)
        stored, = _number(lines, rf"^at {result:.3f} ps \(must store\): (\S+) V settled$")
        closer, = _number(lines, rf"^2 ps closer at {result - 2:.3f} ps \(must miss\): (\S+) V at the end")
        assert (stored, closer) == ((0.0, 0.7) if constraint == "rise_constraint" else (0.7, 0.0))
        assert lines[-1].startswith("verification pass: stores")
    assert printed.splitlines()[-1] == "bracket-point: 2 tables, 0 failed"
    assert labels == ["reference", "bracket"] + [f"step{n}" for n in range(10)] + ["verify_reference",
                                                                                   "verify_check"]


def test_ends_moved_out_are_printed_with_their_span(monkeypatch, tmp_path, capsys):
    fake, _ = _fake_simulate({"rise_constraint": -150.0, "fall_constraint": -42.0})
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    assert _run(tmp_path) == 0
    blocks = _blocks(capsys.readouterr().out)
    assert blocks["rise_constraint"][2:4] == ["moved out to -180.000 to 90.000 ps, span 270.000 ps",
                                              "10 steps, 1 doublings, 14 transients"]
    assert not any(line.startswith("moved out") for line in blocks["fall_constraint"])


# LAST BRACKET
@pytest.mark.parametrize("clock_to_q_ps, width, steps", [(192.256, "0.5003", 11), (191.744, "0.9995", 10)])
def test_span_just_over_1024_ps_takes_an_eleventh_step(monkeypatch, tmp_path, capsys, clock_to_q_ps, width, steps):
    # 320 ps slews: half spans of 512.256 and 511.744 ps
    fake, _ = _fake_simulate(clock_to_q_ps=clock_to_q_ps)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    assert _run(tmp_path, 320.0, 320.0) == 0
    printed = capsys.readouterr().out
    assert list(_blocks(printed)) == ["rise_constraint", "fall_constraint"]
    for lines in _blocks(printed).values():
        assert any(f"width {width} ps, at most 1 ps" in line for line in lines)
        assert any(line.startswith(f"{steps} steps, 0 doublings") for line in lines), lines
    assert printed.splitlines()[-1] == "bracket-point: 2 tables, 0 failed"


def test_wide_last_bracket_fails_even_when_the_bisection_raised_nothing(monkeypatch, tmp_path, capsys):
    def bisect_points(tasks, *args, **kwargs):
        for task in tasks:
            task.reference = Reference(clock_to_q_ps=192.256, settle_ps=200.0)
            task.bisection = Bisection("setup_rising", -511.744, 511.744)
            while not task.bisection.done:
                task.bisection.record(task.bisection.next_offset() <= -30.0)
            # a last bracket no bisection of ours leaves, to reach the command's own check
            task.bisection.unsafe_ps = task.bisection.safe_ps + 1.0005
        return tasks

    def verify_points(*args, **kwargs):
        raise AssertionError("a wide last bracket is never verified")
    monkeypatch.setattr(module, "bisect_points", bisect_points)
    monkeypatch.setattr(module, "verify_points", verify_points)
    assert _run(tmp_path, 320.0, 320.0) == 1
    blocks = _blocks(capsys.readouterr().out)
    assert list(blocks) == ["rise_constraint", "fall_constraint"]
    assert all(lines[-1] == "FAIL last bracket 1.0005 ps is wider than 1 ps" for lines in blocks.values())


# VERIFICATION
@pytest.mark.parametrize("shift_ps, problem", [
    (3.0, "2 ps closer (.*) the output still reaches 0.7 V by the window's end"),
    (-1.5, "at the table value .* the output keeps its old value \\(0 V\\)"),
])
def test_verification_miss_fails_only_its_table(monkeypatch, tmp_path, capsys, shift_ps, problem):
    # the verification's runs see the fall table's boundary moved, so the bisected value no longer holds
    fake, _ = _fake_simulate(check_shift_ps={"fall_constraint": shift_ps})
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    assert _run(tmp_path) == 1
    printed = capsys.readouterr().out
    blocks = _blocks(printed)
    assert blocks["rise_constraint"][0].startswith("pass ")
    fall = blocks["fall_constraint"]
    assert fall[0].startswith("FAIL ") and re.search(f"FAIL verification: {problem}", fall[-1]), fall
    assert printed.splitlines()[-1] == "bracket-point: 2 tables, 1 failed"


# RUNS THAT CANNOT BE MADE
@pytest.mark.parametrize("arguments, message", [
    (dict(cell="NOCELL"), "no cell description"),
    (dict(pin="QN"), "has no constraint on pin QN"),
    (dict(pin="SE"), "has no constraint on pin SE"),
    (dict(timing_type="hold_falling"), "D has no hold_falling"),
    (dict(timing_type="recovery_rising"), "D has no recovery_rising"),
    (dict(condition="xx_0p70v_25c"), "(xx_0p70v_25c): unknown process 'xx'"),
    (dict(data_slew_ps=0.0), "data slew 0.0 ps is not a positive number"),
    (dict(clock_slew_ps=float("nan")), "clock slew nan ps is not a positive number"),
])
def test_unknown_cell_pin_timing_type_or_condition_fails_without_a_run(monkeypatch, tmp_path, capsys, arguments,
                                                                       message):
    def simulate(*args, **kwargs):
        raise AssertionError("nothing may run")
    monkeypatch.setattr("adkin.constraint.simulate", simulate)
    assert _run(tmp_path, **arguments) == 1
    printed = capsys.readouterr().out
    assert printed.startswith("FAIL bracket-point ") and message in printed


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    empty = tmp_path / "nokit.sp"
    empty.write_text("* no cells\n")
    monkeypatch.setattr(kit, "kit_netlist", lambda flavour=kit.FLAVOUR: empty)
    assert _run(tmp_path) == 1
    assert "no .subckt DFFHQNx1_ASAP7_75t_R" in capsys.readouterr().out


@pytest.mark.parametrize("failing, message", [
    (lambda label, run: label == "step4" and run.table.constraint == "rise_constraint",
     "step 4: ngspice: timestep too small"),
    (lambda label, run: label == "reference" and run.table.constraint == "rise_constraint",
     "reference run: ngspice: timestep too small"),
    (lambda label, run: label == "verify_check" and run.table.constraint == "rise_constraint",
     "FAIL verification: ngspice: timestep too small"),
])
def test_a_point_that_errors_fails_its_table(monkeypatch, tmp_path, capsys, failing, message):
    fake, _ = _fake_simulate(failing=failing)
    monkeypatch.setattr("adkin.constraint.simulate", fake)
    assert _run(tmp_path) == 1
    blocks = _blocks(capsys.readouterr().out)
    rise = blocks["rise_constraint"]
    assert rise[0].startswith("FAIL ") and message in rise[-1], rise
    assert blocks["fall_constraint"][0].startswith("pass ")


def test_a_run_that_raises_fails(monkeypatch, tmp_path, capsys):
    def simulate(*args, **kwargs):
        raise CellError("run folder already exists")
    monkeypatch.setattr("adkin.constraint.simulate", simulate)
    assert _run(tmp_path) == 1
    assert "FAIL bracket-point DFFHQNx1 D setup_rising at 40, 30 ps (tt_0p70v_25c): run folder already exists" in \
        capsys.readouterr().out


# TABLES OF A POINT
def test_every_when_state_of_the_pin_is_a_table():
    names = [table.name for table in point_tables(load_cell("SDFHx2"), "SE", "setup_rising")]
    assert names == [f"SDFHx2_ASAP7_75t_R.SE.setup_rising.{constraint}.{state}"
                     for state in ("D1.SI0", "D0.SI1") for constraint in ("rise_constraint", "fall_constraint")]
