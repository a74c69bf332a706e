import gzip
import re
from pathlib import Path

import pytest

from adkin import kit
from adkin.cell import CellError, load_cell, shipped_family
from adkin.char import Setup, arc_measure, delay_jobs, delay_tables, pin_cap_job, pin_capacitances, side_states
from adkin.conditions import KIT_CORNERS, TT, condition_set
from adkin.library import cell_delay_index, header_for, shipped_delay_index
from adkin.liberty.header import FIRST_CELL, check_agreement
from adkin.liberty.model import LibertyError
from adkin.liberty.parse import LibertySyntaxError, parse_file
from adkin.measure import COMB_DELAY_NAMES, PIN_CAP_NAMES, MeasureError, input_to_output, pin_capacitance
from adkin.sim.ngspice import run_deck
from deck_control import ramps_ps, run_control

PS = 1e-12
MV = 1e-3
VDD = 0.7
SLEW_PS = 20.0
TOLERANCE_PS = 0.01
TOLERANCE_MV = 0.01

SLEW_INDEX = [5, 10, 20, 40, 80, 160, 320]
LOAD_INDEX_X1 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
LOAD_INDEX_X2 = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]


def _setup(cell, netlist=None):
    netlist = Path(netlist or Path("build/netlists") / f"{kit.full_name(cell)}.sp")
    return Setup(TT, netlist, kit.model_file(TT), ["VSS", "VDD", "A", "Y"])


# CELL DESCRIPTIONS
@pytest.mark.parametrize("cell, function, sense", [("INVx1", "!A", "negative_unate"),
                                                    ("BUFx2", "A", "positive_unate")])
def test_combinational_cells_load(cell, function, sense):
    spec = load_cell(cell)
    assert (spec.kind, spec.library) == ("combinational", "INVBUF")
    assert spec.inputs == ["A"] and spec.outputs == ["Y"] and spec.clock_pin is None
    assert spec.pins["Y"]["function"] == function
    assert not spec.ff and not spec.storage and not spec.constraints
    (arc,) = spec.arcs
    assert (arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"], arc["deck"]) == \
        ("A", "Y", "combinational", sense, "comb_delay")
    assert arc["initial"] == {} and arc["ties"] == {}


@pytest.mark.parametrize("cell, function, ties", [
    ("NAND2x1", "!(A & B)", ({"B": 1}, {"A": 1})),
    ("NOR2x1", "!(A | B)", ({"B": 0}, {"A": 0})),
])
def test_two_input_gates_load_with_the_other_input_non_controlling(cell, function, ties):
    spec = load_cell(cell)
    assert (spec.kind, spec.library) == ("combinational", "SIMPLE")
    assert spec.inputs == ["A", "B"] and spec.outputs == ["Y"] and spec.clock_pin is None
    assert spec.pins["Y"]["function"] == function
    assert [(arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"], arc["deck"], arc["ties"])
            for arc in spec.arcs] == [("A", "Y", "combinational", "negative_unate", "comb_delay", ties[0]),
                                      ("B", "Y", "combinational", "negative_unate", "comb_delay", ties[1])]


GATE_CELL = '''name = "NAND2x1_ASAP7_75t_R"
kind = "combinational"
library = "SIMPLE"
[pins.A]
direction = "input"
[pins.B]
direction = "input"
[pins.Y]
direction = "output"
function = "!(A & B)"
[[arcs]]
pin = "Y"
related_pin = "A"
timing_type = "combinational"
timing_sense = "negative_unate"
deck = "comb_delay"
ties = {B = 1}
[window]
base_ps = 80
per_ramp = 1.0
per_ff_ps = 30
'''


@pytest.mark.parametrize("change, message", [
    (("ties = {B = 1}", "ties = {B = 0}"), "gives 1 then 1 as A rises with {'B': 0}, not negative_unate"),
    (('timing_sense = "negative_unate"', 'timing_sense = "positive_unate"'),
     "gives 1 then 0 as A rises with {'B': 1}, not positive_unate"),
    (("ties = {B = 1}\n", ""), "'!(A & B)': no level given for B"),
    (('function = "!(A & B)"\n', ""), "output Y has no function"),
])
def test_two_input_gate_ties_and_sense_are_checked(tmp_path, change, message):
    (tmp_path / "NAND2x1.toml").write_text(GATE_CELL)
    assert load_cell("NAND2x1", tmp_path).arcs[0]["ties"] == {"B": 1}
    assert GATE_CELL.count(change[0]) == 1
    (tmp_path / "NAND2x1.toml").write_text(GATE_CELL.replace(*change))
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell("NAND2x1", tmp_path)


COMB_CELL = '''name = "INVx1_ASAP7_75t_R"
kind = "combinational"
library = "INVBUF"
[pins.A]
direction = "input"
[pins.B]
direction = "input"
[pins.Y]
direction = "output"
function = "!A"
[[arcs]]
pin = "Y"
related_pin = "A"
timing_type = "combinational"
timing_sense = "negative_unate"
deck = "comb_delay"
[window]
base_ps = 60
per_ramp = 1.0
per_ff_ps = 22
'''


@pytest.mark.parametrize("change, message", [
    (('deck = "comb_delay"', 'deck = "comb_dealy"'), "has deck 'comb_dealy'"),
    (('deck = "comb_delay"\n', ''), "has deck None"),
    (('deck = "comb_delay"\n', 'deck = "comb_delay"\ninitial = {Y = 1}\n'), "has no initial state"),
    (('deck = "comb_delay"\n', 'deck = "comb_delay"\nties = {C = 1}\n'), "ties C, which are not side inputs"),
    (('deck = "comb_delay"\n', 'deck = "comb_delay"\nties = {B = 2}\n'), "ties B to 2, not 0 or 1"),
    (('deck = "comb_delay"\n', 'deck = "comb_delay"\nties = {B = "1"}\n'), "ties B to '1', not 0 or 1"),
    (('library = "INVBUF"\n', 'library = "INVBUF"\n[ff]\nnext_state = "!A"\n'), "a combinational cell has no ff"),
    (('library = "INVBUF"\n', 'library = "INVBUFF"\n'), "library 'INVBUFF' is no shipped family"),
    (('library = "INVBUF"\n', 'library = "INVBUF"\n[storage]\nn1 = "A"\n'), "has no storage"),
])
def test_combinational_description_errors(tmp_path, change, message):
    (tmp_path / "INVx1.toml").write_text(COMB_CELL)
    assert load_cell("INVx1", tmp_path).arcs[0]["ties"] == {}
    (tmp_path / "INVx1.toml").write_text(COMB_CELL.replace(*change))
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell("INVx1", tmp_path)


def test_ties_reach_the_deck_as_voltages(tmp_path):
    (tmp_path / "INVx1.toml").write_text(COMB_CELL.replace('deck = "comb_delay"\n',
                                                           'deck = "comb_delay"\nties = {B = 1}\n'))
    spec = load_cell("INVx1", tmp_path)
    jobs, _ = delay_jobs(spec, spec.arcs[0], _setup("INVx1"), [SLEW_PS], [1.44])
    assert "\nvb B 0 0.7\n" in jobs[0].render("ic", [0])
    spec.arcs[0]["ties"]["B"] = 0
    assert "\nvb B 0 0\n" in jobs[0].render("ic", [0])


# SHIPPED FAMILY AND DELAY INDEX
def test_each_cell_takes_its_index_from_its_own_family():
    cells = ("INVx1", "BUFx2", "DFFHQNx1", "DFFHQNx3", "NAND2x1", "NOR2x1")
    assert [shipped_family(cell) for cell in cells] == ["INVBUF", "INVBUF", "SEQ", "SEQ", "SIMPLE", "SIMPLE"]
    indices = shipped_delay_index(TT, cells)
    assert indices == {
        "INVx1_ASAP7_75t_R": (SLEW_INDEX, LOAD_INDEX_X1), "BUFx2_ASAP7_75t_R": (SLEW_INDEX, LOAD_INDEX_X2),
        "DFFHQNx1_ASAP7_75t_R": (SLEW_INDEX, LOAD_INDEX_X1), "DFFHQNx3_ASAP7_75t_R": (SLEW_INDEX, LOAD_INDEX_X2),
        "NAND2x1_ASAP7_75t_R": (SLEW_INDEX, LOAD_INDEX_X1), "NOR2x1_ASAP7_75t_R": (SLEW_INDEX, LOAD_INDEX_X1)}


def test_the_seq_file_has_no_inverter():
    seq = kit.shipped_liberty(TT)
    with pytest.raises(LibertyError, match="has no cell INVx1_ASAP7_75t_R"):
        cell_delay_index(parse_file(seq), "INVx1_ASAP7_75t_R", seq)


def test_unknown_family_fails():
    with pytest.raises(kit.KitError, match="no shipped library family 'NOFAMILY'"):
        kit.shipped_liberty(TT, "NOFAMILY")


# HEADER AGREEMENT OF THE SEQ FILE WITH THE INVBUF AND SIMPLE FILES
def _invbuf_header():
    """Header of the shipped INVBUF file at TT, cut at its first cell."""
    with gzip.open(kit.shipped_liberty(TT, "INVBUF"), "rt") as stream:
        text = stream.read()
    return text[:FIRST_CELL.search(text).start()] + "}\n"


def _planted(tmp_path, old, new, name="invbuf_planted.lib"):
    text = _invbuf_header()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_shipped_files_agree_at_each_corner():
    for conditions in KIT_CORNERS:
        for family in ("INVBUF", "SIMPLE"):
            check_agreement(kit.shipped_liberty(conditions), kit.shipped_liberty(conditions, family))
        assert header_for(conditions, "adkin_case").name == "adkin_case"


def test_simple_ff_file_agrees_with_the_seq_ff_header():
    # The SIMPLE RVT FF file is the 2025 release: its operating conditions are named FF_0.77_0
    # where the SEQ file has PVT_0P77V_0C, and its template loads run from 1.44 to 92.16 fF.
    ff = next(conditions for conditions in KIT_CORNERS if conditions.process == "ff")
    simple = kit.shipped_liberty(ff, "SIMPLE")
    assert simple.name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"
    with gzip.open(simple, "rt") as stream:
        head = stream.read(20000)
    assert "operating_conditions (FF_0.77_0)" in head
    assert "PVT_0P77V_0C" in kit.shipped_liberty(ff).read_text()[:20000]
    check_agreement(kit.shipped_liberty(ff), simple)

    # each table keeps its own index, so the cells take the x1 loads all the same
    index = shipped_delay_index(ff, ["NAND2x1", "NOR2x1"])
    assert index["NAND2x1_ASAP7_75t_R"] == (SLEW_INDEX, LOAD_INDEX_X1)
    assert index["NOR2x1_ASAP7_75t_R"] == (SLEW_INDEX, LOAD_INDEX_X1)


def test_simple_family_has_a_file_for_each_kit_process():
    for conditions in KIT_CORNERS:
        assert kit.shipped_liberty(conditions, "SIMPLE").is_file()


def test_planted_copy_that_agrees_passes(tmp_path):
    check_agreement(kit.shipped_liberty(TT), _planted(tmp_path, "nom_voltage : 0.7;", "nom_voltage : 0.70;"))


@pytest.mark.parametrize("old, new, label", [
    ("nom_voltage : 0.7;", "nom_voltage : 0.7000001;", "nom_voltage"),
    ("nom_temperature : 25;", "nom_temperature : 26;", "nom_temperature"),
    ("nom_process : 1;", "nom_process : 2;", "nom_process"),
    ('time_unit : "1ps";', 'time_unit : "1ns";', "time_unit"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);", "capacitive_load_unit"),
    ("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise"),
    ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 49;", "input_threshold_pct_fall"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", "slew_derate_from_library"),
])
@pytest.mark.parametrize("order", ["seq first", "invbuf first"])
def test_planted_disagreement_names_both_files_and_the_attribute(tmp_path, old, new, label, order):
    seq, planted = kit.shipped_liberty(TT), _planted(tmp_path, old, new)
    first, second = (seq, planted) if order == "seq first" else (planted, seq)
    with pytest.raises(LibertyError) as caught:
        check_agreement(first, second)
    message = str(caught.value)
    assert message.startswith(f"{label} is ") and str(seq) in message and str(planted) in message


@pytest.mark.parametrize("old, new", [
    ("operating_conditions (PVT_0P7V_25C)", "operating_conditions (TT_0.70_25)"),
    ("default_operating_conditions : PVT_0P7V_25C;", "default_operating_conditions : TT_0.70_25;"),
    ("    temperature : 25;", "    temperature : 0;"),
    ("voltage_map (VDD, 0.7);", "voltage_map (VDD, 0.63);"),
])
def test_operating_conditions_and_voltage_map_are_not_compared(tmp_path, old, new):
    # Only units, thresholds, derate and nominal PVT give the tables their meaning; the written
    # library keeps the SEQ file's operating conditions and voltage map.
    check_agreement(kit.shipped_liberty(TT), _planted(tmp_path, old, new))


@pytest.mark.parametrize("order", ["seq first", "invbuf first"])
def test_missing_attribute_fails(tmp_path, order):
    seq, planted = kit.shipped_liberty(TT), _planted(tmp_path, "  nom_temperature : 25;\n", "")
    first, second = (seq, planted) if order == "seq first" else (planted, seq)
    shown = "25 in {} but not given in {}" if order == "seq first" else "not given in {} but 25 in {}"
    with pytest.raises(LibertyError, match=re.escape("nom_temperature is " + shown.format(first, second))):
        check_agreement(first, second)


def test_attribute_given_twice_fails(tmp_path):
    planted = _planted(tmp_path, "  nom_voltage : 0.7;\n", "  nom_voltage : 0.7;\n  nom_voltage : 0.7;\n")
    with pytest.raises(LibertyError, match=re.escape(f"{planted}: the header gives nom_voltage twice")):
        check_agreement(kit.shipped_liberty(TT), planted)


def test_garbled_invbuf_file_fails(tmp_path):
    planted = _planted(tmp_path, "nom_voltage : 0.7;", "nom_voltage = 0.7;")
    with pytest.raises(LibertySyntaxError) as caught:
        check_agreement(kit.shipped_liberty(TT), planted)
    assert caught.value.filename == str(planted)

    cut = tmp_path / "cut.lib.gz"
    cut.write_bytes(kit.shipped_liberty(TT, "INVBUF").read_bytes()[:4000])
    with pytest.raises(LibertyError, match=re.escape(f"{cut}: not a complete gzip file")):
        check_agreement(kit.shipped_liberty(TT), cut)


def test_header_for_checks_the_invbuf_file(tmp_path, monkeypatch):
    planted = _planted(tmp_path, "nom_voltage : 0.7;", "nom_voltage : 0.77;")
    shipped = kit.shipped_liberty
    monkeypatch.setattr(kit, "shipped_liberty",
                        lambda conditions, family="SEQ": planted if family == "INVBUF" else shipped(conditions))
    with pytest.raises(LibertyError, match=re.escape(f"nom_voltage is 0.7 in {shipped(TT)} but 0.77 in {planted}")):
        header_for(TT, "adkin_case")
    header_for(TT, "adkin_case", families=["SEQ"])


# COMBINATIONAL DECK BY HAND
def _deck(cell, load_ff):
    spec = load_cell(cell)
    jobs, grid = delay_jobs(spec, spec.arcs[0], _setup(cell), [SLEW_PS], [load_ff])
    assert len(jobs) == 1 and jobs[0].points == [0] and jobs[0].names == list(COMB_DELAY_NAMES)
    return jobs[0].render("ic", [0])


def _output(inverting, high, low, first_ps, second_ps, lag_ps=30.0):
    """Y moves lag_ps after each input ramp starts, against A when inverting and with it otherwise."""
    def wave(env):
        start, middle = (high, low) if inverting else (low, high)
        first, second = env["tr"] + lag_ps * PS, env["tf"] + lag_ps * PS
        return [(0.0, start), (first, start), (first + first_ps * PS, middle), (second, middle),
                (second + second_ps * PS, start), (env["tstop"], start)]
    return wave


def _values(env):
    return {name: env[name] for name in COMB_DELAY_NAMES}


@pytest.mark.parametrize("cell, load_ff, inverting", [("INVx1", 1.44, True), ("BUFx2", 2.88, False)])
def test_input_ramps_are_the_slew_over_0p8(cell, load_ff, inverting):
    env, _, waves = run_control(_deck(cell, load_ff), "y", _output(inverting, VDD, 0.0, 40.0, 30.0))
    ramps = ramps_ps(waves["a"])
    assert [(v0, v1) for _, v0, v1 in ramps] == [(0.0, VDD), (VDD, 0.0)]
    for duration_ps, _, _ in ramps:
        assert duration_ps == pytest.approx(25.0, abs=TOLERANCE_PS)
    assert (env["point_slew_ps"], env["point_load_ff"]) == (SLEW_PS, load_ff)

    # each window grows with the ramp and the load
    window = load_cell(cell).window
    wanted_ps = window["base_ps"] + window["per_ramp"] * 25.0 + window["per_ff_ps"] * load_ff
    assert env["window"] / PS == pytest.approx(wanted_ps, abs=TOLERANCE_PS)
    assert (env["tw1"] - env["tr"]) / PS == pytest.approx(12.5 + wanted_ps, abs=TOLERANCE_PS)
    assert (env["tstop"] - env["tf"]) / PS == pytest.approx(12.5 + wanted_ps, abs=TOLERANCE_PS)


@pytest.mark.parametrize("cell, inverting", [("INVx1", True), ("BUFx2", False)])
def test_crossings_at_half_vdd_and_slews_on_the_settled_swing(cell, inverting):
    # Y settles off the rails, so levels taken from vdd instead of the swing would show
    high, low = 0.69, 0.01
    _, measures, _ = run_control(_deck(cell, 1.44), "y", _output(inverting, high, low, 40.0, 30.0))
    wanted = {
        "t_in_rise_50": ("a", 350.0, "rise"), "t_in_fall_50": ("a", 350.0, "fall"),
        "t_out_rise_50": ("y", 350.0, "rise"), "t_out_fall_50": ("y", 350.0, "fall"),
        # swing from 10 to 690 mV: 10 + 0.1 * 680 and 10 + 0.9 * 680
        "t_out_rise_10": ("y", 78.0, "rise"), "t_out_rise_90": ("y", 622.0, "rise"),
        "t_out_fall_90": ("y", 622.0, "fall"), "t_out_fall_10": ("y", 78.0, "fall"),
        # the same end points with the swing taken to the 700 mV and 0 V rails
        "t_out_rise_90_rail": ("y", 631.0, "rise"), "t_out_fall_10_rail": ("y", 69.0, "fall"),
    }
    assert set(measures) == set(wanted)
    for name, (node, level_mv, direction) in wanted.items():
        assert measures[name][0] == node and measures[name][2] == direction, name
        assert measures[name][1] / MV == pytest.approx(level_mv, abs=TOLERANCE_MV), name


@pytest.mark.parametrize("cell, inverting", [("INVx1", True), ("BUFx2", False)])
def test_each_output_edge_pairs_with_its_input_edge(cell, inverting):
    # Y moves 30 ps after each A ramp starts, over 40 ps on the first edge and 30 ps on the second
    env, _, _ = run_control(_deck(cell, 1.44), "y", _output(inverting, VDD, 0.0, 40.0, 30.0))
    edges = arc_measure(load_cell(cell).arcs[0])(_values(env), VDD)

    # A at 50 % 12.5 ps into its ramp, Y at 50 % 30 ps plus half its own ramp
    first, second = (edges.cell_fall, edges.cell_rise) if inverting else (edges.cell_rise, edges.cell_fall)
    assert first.delay_ps == pytest.approx(30 + 20 - 12.5, abs=TOLERANCE_PS)
    assert second.delay_ps == pytest.approx(30 + 15 - 12.5, abs=TOLERANCE_PS)
    assert first.transition_ps == pytest.approx(32.0, abs=TOLERANCE_PS)
    assert second.transition_ps == pytest.approx(24.0, abs=TOLERANCE_PS)


@pytest.mark.parametrize("cell, inverting", [("INVx1", False), ("BUFx2", True)])
def test_swapped_output_edge_fails(cell, inverting):
    env, _, _ = run_control(_deck(cell, 1.44), "y", _output(inverting, VDD, 0.0, 40.0, 30.0))
    with pytest.raises(MeasureError):
        arc_measure(load_cell(cell).arcs[0])(_values(env), VDD)


@pytest.mark.parametrize("cell, inverting, wrong_sense", [("INVx1", True, "positive_unate"),
                                                           ("BUFx2", False, "negative_unate")])
def test_measure_with_the_other_sense_fails(cell, inverting, wrong_sense):
    env, _, _ = run_control(_deck(cell, 1.44), "y", _output(inverting, VDD, 0.0, 40.0, 30.0))
    with pytest.raises(MeasureError):
        input_to_output(_values(env), VDD, wrong_sense)
    with pytest.raises(MeasureError, match="no input edge pairs with the output for timing_sense non_unate"):
        input_to_output(_values(env), VDD, "non_unate")


@pytest.mark.parametrize("name, level", [("v_after_fall", 0.0141), ("v_before_rise", 0.0141),
                                         ("v_after_rise", VDD - 0.0141), ("v_before_fall", VDD - 0.0141)])
def test_level_just_past_the_settled_limit_fails(name, level):
    env, _, _ = run_control(_deck("INVx1", 1.44), "y", _output(True, VDD, 0.0, 40.0, 30.0))
    values = _values(env)
    values[name] = level - 0.0002 if level < VDD / 2 else level + 0.0002
    input_to_output(values, VDD, "negative_unate")
    values[name] = level
    with pytest.raises(MeasureError, match="not within 2%"):
        input_to_output(values, VDD, "negative_unate")


def test_second_input_edge_inside_the_first_window_fails():
    env, _, _ = run_control(_deck("INVx1", 1.44), "y", _output(True, VDD, 0.0, 40.0, 30.0))
    values = _values(env)
    values["t_fall_window_end"] = values["t_in_fall_50"] + 1 * PS
    with pytest.raises(MeasureError, match="input edge of the output rise inside the fall window"):
        input_to_output(values, VDD, "negative_unate")


def test_failed_comb_point_leaves_the_table_out():
    env, _, _ = run_control(_deck("INVx1", 1.44), "y", _output(True, VDD, 0.0, 40.0, 30.0))
    measure = arc_measure(load_cell("INVx1").arcs[0])
    values = {0: _values(env), 1: dict(_values(env), point_load_ff=2.88)}
    rows, problems = delay_tables(values, {}, [SLEW_PS], [1.44, 2.88], VDD, measure)
    assert not problems and rows["cell_fall"][0][1] == pytest.approx(37.5, abs=TOLERANCE_PS)
    values[1]["v_after_rise"] = 0.5
    _, problems = delay_tables(values, {}, [SLEW_PS], [1.44, 2.88], VDD, measure)
    assert list(problems) == [1] and "not within 2%" in problems[1]


# PIN CAPACITANCE OF A ONE-INPUT CELL
def test_one_input_cell_has_one_pin_state_and_no_ic():
    spec = load_cell("INVx1")
    assert side_states(spec) == [dict(index=0, pin="A", modes={"A": 2})]
    job, _ = pin_cap_job(spec, _setup("INVx1"))
    for init in ("ic", "write"):
        deck = job.render(init, [0])
        assert not re.search(r"^\.ic ", deck, re.M)
        assert ("tran 0.5p $&tstop uic" in deck) == (init == "write")
        assert re.findall(r"^v\w+ ", deck, re.M) == ["vvdd ", "vvss ", "va "]
        assert "meas tran q_rise integ i(va)" in deck


# NGSPICE
@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ["INVx1", "BUFx2"])
def test_comb_deck_and_pin_cap_in_ngspice(tmp_path, cell):
    spec = load_cell(cell)
    netlist = kit.prepare_netlist(cell, tmp_path / "netlists").resolve()
    setup = _setup(cell, netlist)
    jobs, _ = delay_jobs(spec, spec.arcs[0], setup, [SLEW_PS], [5.76])
    for init in ("ic", "write"):
        result = run_deck(jobs[0].render(init, [0]), tmp_path / f"delay_{init}", [0], jobs[0].names,
                          osdi=[kit.osdi_file()])
        assert not result.failed, result.points[0].error
        edges = arc_measure(spec.arcs[0])(result.points[0].values, VDD)
        for edge in (edges.cell_rise, edges.cell_fall):
            assert 0 < edge.delay_ps < 100 and 0 < edge.transition_ps < 100

    job, states = pin_cap_job(spec, setup)
    result = run_deck(job.render("ic", job.points), tmp_path / "pin_cap", job.points, list(PIN_CAP_NAMES),
                      osdi=[kit.osdi_file()])
    assert not result.failed
    capacitance, problems = pin_capacitances({i: p.values for i, p in result.points.items()}, {}, states, VDD)
    rise_ff, fall_ff = pin_capacitance(result.points[0].values, VDD)
    assert not problems and capacitance["A"] == (max(rise_ff, fall_ff), rise_ff, fall_ff)
    assert abs(rise_ff - fall_ff) <= 0.005 * fall_ff, (rise_ff, fall_ff)


@pytest.mark.parametrize("name, temp_c, operating", [
    ("tt_0p63v_m40c", -40, "PVT_0P63V_M40C"), ("tt_0p63v_25c", 25, "PVT_0P63V_25C"),
    ("tt_0p63v_125c", 125, "PVT_0P63V_125C"),
])
def test_header_for_a_condition_the_kit_ships_no_file_for(name, temp_c, operating):
    """The TT header with its supply and temperature set to the condition; signoff compares the
    supply pins with voltage_map, so 0.7 V must not stay there."""
    header = header_for(condition_set(name), "adkin_case")
    assert header.values("voltage_map")[1] == "0.63"
    assert [header.value("nom_voltage"), header.value("nom_temperature")] == ["0.63", f"{temp_c}"]
    assert header.group("operating_conditions").name == operating == header.value("default_operating_conditions")


def test_header_for_a_kit_corner_is_never_restated(tmp_path, monkeypatch):
    """A shipped file that states another supply at its own kit corner is an error, not a header to mend."""
    text = kit.shipped_liberty(TT).read_text()
    text = text[:FIRST_CELL.search(text).start()] + "}\n"
    assert text.count("voltage_map (VDD, 0.7);") == 1
    planted = tmp_path / "seq_planted.lib"
    planted.write_text(text.replace("voltage_map (VDD, 0.7);", "voltage_map (VDD, 0.77);"))
    shipped = kit.shipped_liberty
    monkeypatch.setattr(kit, "shipped_liberty",
                        lambda conditions, family="SEQ": planted if family == "SEQ" else shipped(conditions, family))
    with pytest.raises(LibertyError, match=re.escape("voltage_map (VDD) is 0.77 in the header, but the condition's vdd is 0.7")):
        header_for(TT, "adkin_case", families=["SEQ"])
    header = header_for(condition_set("tt_0p63v_25c"), "adkin_case", families=["SEQ"])
    assert header.values("voltage_map")[1] == "0.63"
