import csv
import difflib
import math
import re
from pathlib import Path

import pytest

from adkin import kit, window
from adkin.cell import load_cell
from adkin.char import Setup, arc_label, delay_jobs, probe_job, probe_window
from adkin.conditions import TT
from adkin.measure import MeasureError
from adkin.sim.pool import JobResult

from test_window_settling import report_windows, settling_against_window

PS = 1e-12
VDD = 0.7
INDEX_1 = [40, 320, 5]          # unsorted on purpose
INDEX_2 = [5.76, 46.08, 0.72]
COMMAND = "python -m adkin char --cells DHLx1 INVx1 --window-report w.csv"


def _setup(cell):
    netlist = Path("build/netlists") / f"{kit.full_name(cell)}.sp"
    return Setup(TT, netlist, kit.model_file(TT), ["VSS", "VDD", "CLK", "D", "QN"])


# STAND-IN PROBE VALUES, 6000 PS WINDOWS
def _delay_slew_values(fall_settle_ps, rise_settle_ps, clock_edge="rise"):
    """Clock at 50 % 300 ps and 6800 ps; the output falls after the first edge, rises after the second."""
    first, second = 300, 6800
    times_ps = {
        f"t_clk_{clock_edge}_1_50": first, "t_out_fall_50": first + 90, "t_out_fall_90": first + 60,
        "t_out_fall_10": first + 160, "t_out_fall_10_rail": first + 160, "t_window_1_end": first + 6000,
        f"t_clk_{clock_edge}_2_50": second, "t_out_rise_50": second + 100, "t_out_rise_10": second + 60,
        "t_out_rise_90": second + 200, "t_out_rise_90_rail": second + 200, "t_window_2_end": second + 6000,
        "t_out_fall_settled": first + fall_settle_ps, "t_out_rise_settled": second + rise_settle_ps,
    }
    values = {name: time * PS for name, time in times_ps.items()}
    values.update(v_before_fall=VDD, v_after_fall=0.0, v_before_rise=0.0, v_after_rise=VDD,
                  point_slew_ps=320.0, point_load_ff=46.08)
    return values


def _comb_values(fall_settle_ps, rise_settle_ps, timing_sense):
    """Input at 50 % rising at 300 ps and falling at 6800 ps; the output follows each edge per timing_sense."""
    starts = {"rise": 300, "fall": 6800}
    if timing_sense == "negative_unate":
        starts = {"fall": 300, "rise": 6800}
    times_ps = {"t_in_rise_50": 300, "t_in_fall_50": 6800}
    for edge, settle_ps in (("fall", fall_settle_ps), ("rise", rise_settle_ps)):
        start = starts[edge]
        early, late = (60, 200) if edge == "rise" else (60, 160)
        names = ("10", "90") if edge == "rise" else ("90", "10")
        times_ps.update({f"t_out_{edge}_50": start + 100, f"t_out_{edge}_{names[0]}": start + early,
                         f"t_out_{edge}_{names[1]}": start + late, f"t_out_{edge}_{names[1]}_rail": start + late,
                         f"t_{edge}_window_end": start + 6000, f"t_out_{edge}_settled": start + settle_ps})
    values = {name: time * PS for name, time in times_ps.items()}
    values.update(v_before_fall=VDD, v_after_fall=0.0, v_before_rise=0.0, v_after_rise=VDD,
                  point_slew_ps=320.0, point_load_ff=46.08)
    return values


# PROBE POINT
def test_probe_point_is_the_greatest_slew_and_load():
    assert window.probe_point(INDEX_1, INDEX_2) == (320, 46.08)
    assert window.probe_point([320, 5, 40], [46.08, 0.72, 5.76]) == (320, 46.08)


@pytest.mark.parametrize("index_1, index_2", [([], INDEX_2), (INDEX_1, []), ([], [])])
def test_probe_point_of_an_empty_index_fails(index_1, index_2):
    with pytest.raises(MeasureError, match="no slews or no loads"):
        window.probe_point(index_1, index_2)


# SETTLING
def test_delay_slew_settling_pairs_each_output_edge_with_its_clock_edge():
    arc = load_cell("DFFHQNx1").arcs[0]
    settled = window.settling_ps(arc, _delay_slew_values(600, 750))
    assert settled.keys() == {"fall", "rise"}
    assert settled["fall"] == pytest.approx(600, rel=0, abs=1e-6)
    assert settled["rise"] == pytest.approx(750, rel=0, abs=1e-6)


def test_falling_edge_arc_reads_the_falling_clock():
    arc = load_cell("DLLx2").arcs[0]
    assert arc["timing_type"] == "falling_edge"
    settled = window.settling_ps(arc, _delay_slew_values(610, 740, clock_edge="fall"))
    assert settled == {"fall": pytest.approx(610, rel=0, abs=1e-6), "rise": pytest.approx(740, rel=0, abs=1e-6)}
    with pytest.raises(MeasureError, match="no t_clk_fall_1_50"):
        window.settling_ps(arc, _delay_slew_values(610, 740, clock_edge="rise"))


@pytest.mark.parametrize("cell, timing_sense", [("INVx1", "negative_unate"), ("BUFx2", "positive_unate")])
def test_comb_settling_pairs_each_output_edge_with_its_input_edge(cell, timing_sense):
    arc = load_cell(cell).arcs[0]
    assert arc["timing_sense"] == timing_sense
    settled = window.settling_ps(arc, _comb_values(600, 750, timing_sense))
    assert settled == {"fall": pytest.approx(600, rel=0, abs=1e-6), "rise": pytest.approx(750, rel=0, abs=1e-6)}


@pytest.mark.parametrize("cell, wrong_sense", [("INVx1", "positive_unate"), ("BUFx2", "negative_unate")])
def test_comb_settling_with_the_edges_swapped_fails(cell, wrong_sense):
    # each output edge follows the other input edge, so it seems to settle a whole window late
    with pytest.raises(MeasureError, match="past half the 6000 ps probe window"):
        window.settling_ps(load_cell(cell).arcs[0], _comb_values(600, 750, wrong_sense))


def test_arc_writing_one_edge_yields_only_that_edge():
    arc = load_cell("ICGx1").arcs[1]
    assert arc["when"] == "(!ENA * !SE)" and arc["timing_types"] == {"fall": "combinational_fall"}
    values = _comb_values(550, 700, "positive_unate")
    assert window.settling_ps(arc, values) == {"fall": pytest.approx(550, rel=0, abs=1e-6)}
    del values["t_out_rise_settled"]
    assert window.settling_ps(arc, values) == {"fall": pytest.approx(550, rel=0, abs=1e-6)}


@pytest.mark.parametrize("name", ["t_out_fall_settled", "t_out_rise_settled", "t_clk_rise_1_50", "t_clk_rise_2_50"])
def test_missing_name_fails(name):
    values = _delay_slew_values(600, 750)
    del values[name]
    with pytest.raises(MeasureError, match=f"window probe reports no {name}"):
        window.settling_ps(load_cell("DFFHQNx1").arcs[0], values)


@pytest.mark.parametrize("name", ["t_out_rise_settled", "t_in_rise_50"])
def test_nan_fails(name):
    values = _comb_values(600, 750, "negative_unate")
    values[name] = math.nan
    with pytest.raises(MeasureError, match="settles at nan ps"):
        window.settling_ps(load_cell("INVx1").arcs[0], values)


@pytest.mark.parametrize("settle_ps", [0.0, -1.0])
def test_settling_at_or_before_the_input_fails(settle_ps):
    with pytest.raises(MeasureError, match="output fall settles at"):
        window.settling_ps(load_cell("DFFHQNx1").arcs[0], _delay_slew_values(settle_ps, 750))


def test_settling_just_past_half_the_probe_window_fails():
    arc = load_cell("INVx1").arcs[0]
    half_ps = window.PROBE_WINDOW_PS / 2
    settled = window.settling_ps(arc, _comb_values(600, half_ps - 0.01, "negative_unate"))
    assert settled["rise"] == pytest.approx(half_ps - 0.01, rel=0, abs=1e-6)
    with pytest.raises(MeasureError, match="past half the 6000 ps probe window"):
        window.settling_ps(arc, _comb_values(600, half_ps + 0.01, "negative_unate"))


# CELL WINDOW
def _one_arc_window(cell, settled, load_ff=46.08):
    spec = load_cell(cell)
    return window.cell_window(spec, {arc_label(spec, spec.arcs[0]): settled}, INDEX_1, [0.72, load_ff])


@pytest.mark.parametrize("settle_ps, window_ps", [
    (377.1234, 754.247),            # 754.2468 rounds up
    (377.125, 754.25),              # exact in binary, so nothing to round
    (377.125 + 2**-21, 754.251),    # 2**-20 ps past a step
    (377.125 - 2**-21, 754.25)])    # 2**-20 ps short of a step
def test_cell_window_is_the_margin_times_the_settling_rounded_up(settle_ps, window_ps):
    assert window.WINDOW_MARGIN == 2
    assert _one_arc_window("DFFHQNx1", {"fall": 300.0, "rise": settle_ps}).window_ps == window_ps
    assert _one_arc_window("DFFHQNx1", {"fall": settle_ps, "rise": 300.0}).window_ps == window_ps


# settling times at 320 ps and 46.08 fF, TT, of the DHLx1 probes, with the greatest in each place
DHL_SETTLED = [({"fall": 586.48, "rise": 737.84}, {"fall": 573.61, "rise": 716.95}),
               ({"fall": 573.61, "rise": 716.95}, {"fall": 586.48, "rise": 737.84}),
               ({"fall": 737.84, "rise": 586.48}, {"fall": 716.95, "rise": 573.61}),
               ({"fall": 716.95, "rise": 573.61}, {"fall": 737.84, "rise": 586.48})]
DHL_WINDOW_PS = 1475.68     # 2 x 737.84


def _dhl_window(clock_arc, data_arc):
    spec = load_cell("DHLx1")
    labels = [arc_label(spec, arc) for arc in spec.arcs]
    return window.cell_window(spec, dict(zip(labels, (clock_arc, data_arc), strict=True)), INDEX_1, INDEX_2)


@pytest.mark.parametrize("clock_arc, data_arc", DHL_SETTLED)
def test_cell_window_takes_the_greatest_settling_over_arcs_and_edges(clock_arc, data_arc):
    cell = _dhl_window(clock_arc, data_arc)
    assert cell.window_ps == DHL_WINDOW_PS
    assert [(row.arc.split()[1], row.edge, row.settle_ps) for row in cell.rows] == [
        ("CLK->Q", "fall", clock_arc["fall"]), ("CLK->Q", "rise", clock_arc["rise"]),
        ("D->Q", "fall", data_arc["fall"]), ("D->Q", "rise", data_arc["rise"])]
    assert {(row.cell, row.slew_ps, row.load_ff) for row in cell.rows} == {("DHLx1_ASAP7_75t_R", 320, 46.08)}


@pytest.mark.parametrize("cell, load_ff, settled, window_ps", [
    ("DHLx1", 46.08, DHL_SETTLED[0], 1475.68), ("DHLx1", 46.08, DHL_SETTLED[1], 1475.68),
    ("BUFx2", 92.16, ({"fall": 585.51, "rise": 725.98},), 1451.96),
    ("SDFHx2", 92.16, ({"fall": 646.86, "rise": 774.87},), 1549.74),
    ("INVx1", 46.08, ({"fall": 759.98, "rise": 605.02},), 1519.96)])
def test_cell_window_does_not_depend_on_the_cell_law(cell, load_ff, settled, window_ps):
    spec = load_cell(cell)
    labels = [arc_label(spec, arc) for arc in spec.arcs]
    cell_window = window.cell_window(spec, dict(zip(labels, settled, strict=True)), INDEX_1, [0.72, load_ff])
    assert cell_window.window_ps == window_ps
    assert {(row.slew_ps, row.load_ff) for row in cell_window.rows} == {(320, load_ff)}


def test_cell_window_without_a_settled_arc_fails():
    with pytest.raises(MeasureError, match="no window probe settled"):
        window.cell_window(load_cell("INVx1"), {}, INDEX_1, INDEX_2)


def _template_window_ps(terms, slew_ps, load_ff):
    return terms["base_ps"] + terms["per_ramp"] * slew_ps / 0.8 + terms["per_ff_ps"] * load_ff


def test_window_terms_give_one_length_at_every_slew_and_load():
    terms = _one_arc_window("DFFHQNx1", {"fall": 614.96, "rise": 377.1234}).window
    assert terms == {"base_ps": 1229.92, "per_ramp": 0, "per_ff_ps": 0}
    assert _template_window_ps(terms, 5, 0.72) == _template_window_ps(terms, 320, 92.16) == 1229.92


@pytest.mark.parametrize("cell", ["DFFHQNx1", "INVx1"])
def test_delay_decks_carry_the_cell_window(cell):
    spec = load_cell(cell)
    cell_window = _one_arc_window(cell, {"fall": 614.96, "rise": 377.1234})
    jobs, _ = delay_jobs(spec, spec.arcs[0], _setup(cell), [5, 320], [0.72, 92.16], window=cell_window.window)
    assert len(jobs) == 2
    for job in jobs:
        deck = job.render("ic", job.points)
        assert ".param window_base=1229.92p\n" in deck
        assert ".param window_per_ramp=0\n" in deck and ".param window_per_ff=0p\n" in deck
        (found,) = WINDOW_LINE.findall(deck)
        terms = dict(zip(("base_ps", "per_ramp", "per_ff_ps"), map(float, found)))
        for slew_ps, load_ff in ((5, 0.72), (320, 92.16)):
            assert _template_window_ps(terms, slew_ps, load_ff) == 1229.92


# REPORT
def _read_report(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], list(csv.reader(lines[1:]))


def _report(tmp_path):
    dhl = _dhl_window(*DHL_SETTLED[0])
    spec = load_cell("INVx1")
    inverter = window.cell_window(spec, {arc_label(spec, spec.arcs[0]): {"fall": 605.02, "rise": 377.1234}},
                                  INDEX_1, INDEX_2)
    return [dhl, inverter], window.write_window_report([dhl, inverter], TT, tmp_path / "windows" / "w.csv", COMMAND)


def test_report_has_its_generator_and_a_row_per_arc_and_edge(tmp_path):
    cells, path = _report(tmp_path)
    generator, rows = _read_report(path)
    assert generator == (f"# Generated by: {COMMAND} (ADKIN); window probes of tt_0p70v_25c, "
                         f"window 2 times the longest 2 % settling time of the cell")
    assert tuple(rows[0]) == window.WINDOW_COLUMNS
    read = [dict(zip(rows[0], row, strict=True)) for row in rows[1:]]
    wanted = [(cell, row) for cell in cells for row in cell.rows]
    assert len(read) == len(wanted) == 6
    for got, (cell, row) in zip(read, wanted):
        assert (got["cell"], got["arc"], got["edge"]) == (row.cell, row.arc, row.edge)
        assert (float(got["slew_ps"]), float(got["load_ff"])) == (320, 46.08)
        assert float(got["settle_2pc_ps"]) == pytest.approx(row.settle_ps, rel=0, abs=0.0005)
        assert got["window_ps"] == f"{cell.window_ps:.3f}"
        assert got["window_over_settle"] == f"{cell.window_ps / row.settle_ps:.3f}"
    assert [got["window_ps"] for got in read] == ["1475.680"] * 4 + ["1210.040"] * 2
    assert [got["window_over_settle"] for got in read] == ["2.516", "2.000", "2.573", "2.058", "2.000", "3.209"]
    assert read[0]["arc"] == "DHLx1_ASAP7_75t_R CLK->Q"


def test_report_reads_back_each_cell_window(tmp_path):
    cells, path = _report(tmp_path)
    assert report_windows(path) == {cell.rows[0].cell: cell.window_ps for cell in cells}
    rounded = _one_arc_window("DFFHQNx1", {"fall": 300.0, "rise": 377.1234})
    path = window.write_window_report([rounded], TT, tmp_path / "rounded.csv", COMMAND)
    assert report_windows(path) == {"DFFHQNx1_ASAP7_75t_R": 754.247}


def _edited_report(tmp_path, edit):
    _, path = _report(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(edit(lines)))
    return path


def _set_window(lines, number, value):
    fields = next(csv.reader([lines[number]]))
    fields[window.WINDOW_COLUMNS.index("window_ps")] = value
    lines[number] = ",".join(fields) + "\n"
    return lines


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "has no generator line"),
    (lambda lines: lines[:1] + [lines[1].replace("window_ps", "law_ps")] + lines[2:], "columns"),
    (lambda lines: lines[:2], "has no rows"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + "\n"] + lines[4:], "line 4"),
    (lambda lines: _set_window(lines, 3, "1475.68x"), "line 4: window_ps '1475.68x'"),
    (lambda lines: _set_window(lines, 3, ""), "line 4: window_ps ''"),
    (lambda lines: _set_window(lines, 7, "nan"), "line 8: window_ps 'nan'"),
    (lambda lines: _set_window(lines, 7, "0.000"), "line 8: window_ps '0.000'"),
    (lambda lines: _set_window(lines, 5, "1475.681"), "DHLx1_ASAP7_75t_R has windows \\[1475.68, 1475.681\\]"),
    (lambda lines: _set_window(lines, 2, "1475.679"), "DHLx1_ASAP7_75t_R has windows \\[1475.679, 1475.68\\]")])
def test_garbled_report_fails(tmp_path, edit, message):
    path = _edited_report(tmp_path, edit)
    with pytest.raises(AssertionError, match=message):
        report_windows(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(AssertionError, match="no window report"):
        report_windows(tmp_path / "ss_0p63v_100c.csv")


@pytest.mark.parametrize("cells, missing", [(["DHLx1", "INVx1"], "DFFHQNx1"), (["DFFHQNx1", "INVx1"], "SDFHx2")])
def test_report_without_a_checked_cell_fails(tmp_path, cells, missing):
    # the settling check stops at the cell before any transient runs
    written = [_one_arc_window(cell, {"fall": 614.96, "rise": 754.30}) for cell in cells]
    path = window.write_window_report(written, TT, tmp_path / "w.csv", COMMAND)
    with pytest.raises(AssertionError, match=f"has no rows of {kit.full_name(missing)}"):
        settling_against_window(TT, path, tmp_path)
    assert not (tmp_path / "runs").exists()


# PROBE RESULTS
def _probe_results(spec, jobs, values_by_arc, errors=None):
    return {job.name: JobResult(job.name, {} if errors else {0: values}, errors or {}, 1, 1.0, 1)
            for job, values in zip(jobs, values_by_arc)}


def test_probe_window_from_stand_in_results():
    spec = load_cell("DHLx1")
    jobs = [probe_job(spec, arc, _setup("DHLx1"), INDEX_1, INDEX_2) for arc in spec.arcs]
    results = _probe_results(spec, jobs, [_delay_slew_values(586.48, 737.84),
                                          _comb_values(573.61, 716.95, "positive_unate")])
    cell = probe_window(spec, jobs, results, INDEX_1, INDEX_2, VDD)
    assert cell.window_ps == DHL_WINDOW_PS
    assert [row.settle_ps for row in cell.rows] == pytest.approx([586.48, 737.84, 573.61, 716.95], rel=0, abs=1e-6)
    assert [(row.arc, row.edge) for row in cell.rows] == [
        ("DHLx1_ASAP7_75t_R CLK->Q", "fall"), ("DHLx1_ASAP7_75t_R CLK->Q", "rise"),
        ("DHLx1_ASAP7_75t_R D->Q", "fall"), ("DHLx1_ASAP7_75t_R D->Q", "rise")]


def test_probe_result_with_an_error_fails():
    spec = load_cell("DFFHQNx1")
    jobs = [probe_job(spec, spec.arcs[0], _setup("DFFHQNx1"), INDEX_1, INDEX_2)]
    results = _probe_results(spec, jobs, [None], errors={0: "try0 (ic) point 0: no status line"})
    with pytest.raises(MeasureError, match=re.escape(f"window probe {jobs[0].name}: try0 (ic) point 0: "
                                                     f"no status line")):
        probe_window(spec, jobs, results, INDEX_1, INDEX_2, VDD)


def test_probe_whose_output_did_not_switch_fails():
    spec = load_cell("DFFHQNx1")
    jobs = [probe_job(spec, spec.arcs[0], _setup("DFFHQNx1"), INDEX_1, INDEX_2)]
    values = _delay_slew_values(600, 750)
    values["v_after_fall"] = 0.2
    with pytest.raises(MeasureError, match="not within 2%"):
        probe_window(spec, jobs, _probe_results(spec, jobs, [values]), INDEX_1, INDEX_2, VDD)


# PROBE DECKS
WINDOW_LINE = re.compile(r"^\s*let window = (\S+)e-12 \+ (\S+)\*(?:clock_)?ramp \+ (\S+)e-12\*load_ff\[k\]$", re.M)


def _probe_deck(cell):
    spec = load_cell(cell)
    job = probe_job(spec, spec.arcs[0], _setup(cell), INDEX_1, INDEX_2)
    assert job.points == [0] and job.names[-2:] == list(window.PROBE_NAMES)
    return job.render("ic", [0])


def _normal_deck(cell, index_1, index_2, law=None):
    spec = load_cell(cell)
    jobs, _ = delay_jobs(spec, spec.arcs[0], _setup(cell), index_1, index_2, window=law)
    assert len(jobs) == 1
    return jobs[0].render("ic", jobs[0].points)


@pytest.mark.parametrize("cell, pin, first_from, second_from", [("DFFHQNx1", "qn", "tc1", "tc2"),
                                                                 ("INVx1", "y", "tr", "tf")])
def test_probe_deck_has_the_long_window_and_both_settling_measures(cell, pin, first_from, second_from):
    deck = _probe_deck(cell)
    assert ".param window_base=6000.0p" in deck
    assert [tuple(map(float, law)) for law in WINDOW_LINE.findall(deck)] == [(6000, 0, 0)]
    assert re.search(r"^compose slew_ps values 320(\.0)? 0$", deck, re.M)
    assert re.search(r"^compose load_ff values 46.08 0$", deck, re.M)
    assert "  let fall_band = fall_lo + 0.02*(fall_hi - fall_lo)" in deck
    assert "  let rise_band = rise_hi - 0.02*(rise_hi - rise_lo)" in deck
    first, second = ("fall", "rise")
    assert (f"  meas tran t_out_{first}_settled when v({pin})=$&{first}_band {first}=last "
            f"from=$&{first_from} to=$&tw1") in deck
    assert (f"  meas tran t_out_{second}_settled when v({pin})=$&{second}_band {second}=last "
            f"from=$&{second_from} to=$&tstop") in deck
    for name in window.PROBE_NAMES:
        assert f'  echo "adkin meas $&point {name} $&{name}"' in deck


@pytest.mark.parametrize("cell", ["DFFHQNx1", "INVx1", "BUFx2"])
def test_normal_delay_deck_has_no_probe(cell):
    deck = _normal_deck(cell, [40], [0.72, 46.08])
    for name in window.PROBE_NAMES + ("WINDOW PROBE", "_band", "=last", "6000"):
        assert name not in deck, name
    law = load_cell(cell).window
    assert [tuple(map(float, found)) for found in WINDOW_LINE.findall(deck)] == [
        (law["base_ps"], law["per_ramp"], law["per_ff_ps"])]


@pytest.mark.parametrize("cell", ["DFFHQNx1", "INVx1"])
def test_probe_deck_is_the_normal_deck_and_the_probe_block(cell):
    probe_law = {"base_ps": window.PROBE_WINDOW_PS, "per_ramp": 0, "per_ff_ps": 0}
    normal = _normal_deck(cell, [320.0], [46.08], probe_law).splitlines()
    probe = _probe_deck(cell).splitlines()
    changes = [line for line in difflib.ndiff(normal, probe) if line[:2] in ("+ ", "- ")]
    assert all(line.startswith("+ ") for line in changes), changes
    added = sorted(line[2:] for line in changes)
    assert added[0] == "" and added[1].startswith("  * WINDOW PROBE: ")
    assert [line.split()[0] for line in added[2:]] == ["echo", "echo", "let", "let", "meas", "meas"]


# RETRY LADDER OF THE DELAY AND PROBE DECKS
def test_delay_and_probe_decks_end_on_a_write_cycle_at_abstol_1e_10():
    spec = load_cell("ICGx1")
    arc = spec.arcs[0]
    jobs, _ = delay_jobs(spec, arc, _setup("ICGx1"), [40], [0.72], ties=dict(arc["states"][0]))
    for job in (jobs[0], probe_job(spec, arc, _setup("ICGx1"), INDEX_1, INDEX_2)):
        assert job.init_methods == ("ic", "write", "write_abstol")
        decks = {method: job.render(method, job.points) for method in job.init_methods}
        assert all("abstol" not in decks[method] for method in ("ic", "write"))
        assert decks["write_abstol"].count("\n.option abstol=1e-10\n") == 1
        # the last rung is the write cycle with one more option line, nothing else
        assert decks["write_abstol"].replace(".option abstol=1e-10\n", "", 1) == \
            decks["write"].replace("init write", "init write_abstol", 1)
