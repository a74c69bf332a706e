import pytest

from adkin.cell import CellSpec, CellError, check_ties, load_cell
from adkin.char import CellResult
from adkin.conditions import TT
from adkin.constraint import Bench, _render, constraint_tables
from adkin.gates import WrittenTable, derived_problems, is_derived
from adkin.library import build_library, constraint_groups, greatest_of_when, header_for
from adkin.liberty.model import LibertyError, table_template

SCAN_NEXT_STATE = "(!D * !SE) + (!D * !SI) + (SE * !SI)"
INDEX = [5.0, 20.0, 80.0]
DELAY_INDEX = ([5, 10, 20, 40, 80, 160, 320], [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16])


def _scan_cell(constraints, name="SDFHx2_ASAP7_75t_R"):
    pins = {"CLK": {"direction": "input", "clock": True}, "D": {"direction": "input"},
            "SE": {"direction": "input"}, "SI": {"direction": "input"},
            "QN": {"direction": "output", "function": "IQN"}}
    return CellSpec(name=name, kind="flip-flop", pins=pins, arcs=[],
                    ff={"variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": SCAN_NEXT_STATE},
                    constraints=constraints)


def _entry(pin, when, ties, sdf_cond="adacond0", types=("setup_rising", "hold_rising")):
    return dict(pin=pin, related_pin="CLK", output="QN", timing_types=list(types), when=when, sdf_cond=sdf_cond,
                ties=ties)


D_ENTRIES = [_entry("D", "(!SE * SI)", {"SE": 0, "SI": 1}, "adacond0"),
             _entry("D", "(!SE * !SI)", {"SE": 0, "SI": 0}, "adacond1")]


# STIMULUS UNDER A WHEN
def test_when_tables_hold_their_side_pins():
    tables = constraint_tables(_scan_cell(D_ENTRIES))
    assert len(tables) == 8
    (table,) = [t for t in tables if (t.timing_type, t.constraint, t.when) ==
                ("setup_rising", "rise_constraint", "(!SE * SI)")]
    assert table.ties == (("SE", 0), ("SI", 1))
    assert table.name == "SDFHx2_ASAP7_75t_R.D.setup_rising.rise_constraint.SE0.SI1"
    assert (table.output_start, table.output_new) == (1, 0)     # QN = !D while SE is low


def test_se_toggles_the_mux_only_where_d_and_si_differ():
    entries = [_entry("SE", "(D * !SI)", {"D": 1, "SI": 0}), _entry("SE", "(!D * SI)", {"D": 0, "SI": 1})]
    tables = constraint_tables(_scan_cell(entries))
    (table,) = [t for t in tables if (t.timing_type, t.constraint, t.when) ==
                ("setup_rising", "rise_constraint", "(D * !SI)")]
    assert (table.output_start, table.output_new) == (0, 1)     # SE rising picks SI low, so QN rises

    with pytest.raises(CellError, match="the output does not change"):
        constraint_tables(_scan_cell([_entry("SE", "(D * SI)", {"D": 1, "SI": 1})]))


@pytest.mark.parametrize("entry, message", [
    (_entry("D", "(!SE * SI)", {"SE": 1, "SI": 1}), r"when \(!SE \* SI\) is false under ties"),
    (_entry("D", "(!SE * SI)", {}), "a when needs its ties"),
    (_entry("D", None, {"SE": 0}), "a when needs its ties"),
    (_entry("D", "(!SE * SI)", {"SE": 0, "SI": 2}), "ties SI to 2, not 0 or 1"),
    (_entry("D", "(!SE * SI)", {"SE": 0, "SI": 1, "D": 1}), "ties D, which are not side inputs"),
    (_entry("D", "(!SE * SI)", {"SE": 0, "SI": 1, "QN": 1}), "ties QN, which are not side inputs"),
])
def test_bad_ties_fail(entry, message):
    with pytest.raises(CellError, match=message):
        constraint_tables(_scan_cell([entry]))


def test_deck_holds_the_tied_pins(tmp_path):
    netlist = tmp_path / "SDFHx2_ASAP7_75t_R.sp"
    netlist.write_text(".subckt SDFHx2_ASAP7_75t_R VSS VDD CLK D SE SI QN\n.ends\n")
    table = [t for t in constraint_tables(_scan_cell(D_ENTRIES)) if t.when == "(!SE * SI)"][0]
    bench = Bench(TT, tmp_path / "models.pm", {"SDFHx2_ASAP7_75t_R": netlist})
    point = dict(index=0, clock_slew_ps=20.0, data_slew_ps=20.0, clock_at_ps=700.0, data_at_ps=600.0,
                 offset_ps=-100.0, sample_ps=200.0, stop_ps=1000.0)
    deck = _render(table, bench, "reference", {0: point}, "ic", [0])
    assert "vse SE 0 0\n" in deck and "vsi SI 0 0.7\n" in deck


# THE GREATEST OF THE WHEN TABLES
A = [[1.0, 5.0], [-3.0, 2.0]]
B = [[2.0, 4.0], [-4.0, 2.5]]


def test_greatest_of_when_in_both_orders():
    assert greatest_of_when([A, B]) == [[2.0, 5.0], [-3.0, 2.5]]
    assert greatest_of_when([B, A]) == [[2.0, 5.0], [-3.0, 2.5]]


def test_greatest_of_when_refuses_bad_input():
    with pytest.raises(LibertyError, match="no when tables"):
        greatest_of_when([])
    with pytest.raises(LibertyError, match="different shapes"):
        greatest_of_when([A, [[1.0, 2.0]]])


def _result(drop=None):
    spec = _scan_cell(D_ENTRIES)
    result = CellResult(spec, 0.38, delay_index=DELAY_INDEX)
    for when, base in (("(!SE * SI)", 0.0), ("(!SE * !SI)", 1.0)):
        rows = {"rise_constraint": [[base + 3 * i + j - 4 * (i == j) for j in range(3)] for i in range(3)],
                "fall_constraint": [[10.0 - base + i + j for j in range(3)] for i in range(3)]}
        if drop == when:
            del rows["fall_constraint"]
        result.constraints[("D", "CLK", "setup_rising", when)] = rows
    return result


def _template():
    return table_template("constraint_template_3x3", "constrained_pin_transition", "related_pin_transition",
                          INDEX, INDEX)


def test_pin_groups_carry_when_sdf_cond_and_the_greatest():
    groups = constraint_groups(_result(), "D", _template())
    assert [(g.attributes("when") and g.value("when"), g.attributes("sdf_cond") and g.value("sdf_cond"))
            for g in groups] == [("(!SE * SI)", "adacond0"), ("(!SE * !SI)", "adacond1"), ([], [])]
    plain = groups[2]
    assert plain.value("timing_type") == "setup_rising"
    # rise: diagonal from the second table (1 - 4 + ...), elsewhere too; fall: first table is 1 higher
    assert plain.group("rise_constraint").values("values")[0] == "-3, 2, 3"
    assert plain.group("fall_constraint").values("values")[0] == "10, 11, 12"


def test_no_greatest_without_every_when_table():
    groups = constraint_groups(_result(drop="(!SE * !SI)"), "D", _template())
    plain = groups[-1]
    assert not plain.attributes("when")
    assert plain.groups("rise_constraint") and not plain.groups("fall_constraint")


@pytest.mark.parametrize("first", ["when", "plain"])
def test_when_and_plain_constraints_of_one_type_fail(first):
    result = _result()
    plain = {"rise_constraint": [[1.0] * 3] * 3}
    if first == "plain":
        result.constraints = {("D", "CLK", "setup_rising", None): plain, **result.constraints}
    else:
        result.constraints[("D", "CLK", "setup_rising", None)] = plain
    with pytest.raises(LibertyError, match=r"SDFHx2_ASAP7_75t_R pin D setup_rising from CLK: tables with a when "
                                           r"and one without would give two unconditioned groups"):
        constraint_groups(result, "D", _template())


def test_plain_constraint_beside_when_tables_of_another_type_is_written():
    result = _result()
    result.constraints[("D", "CLK", "hold_rising", None)] = {"rise_constraint": [[1.0] * 3] * 3}
    groups = constraint_groups(result, "D", _template())
    assert [g.value("timing_type") for g in groups] == ["setup_rising"] * 3 + ["hold_rising"]


def test_library_with_when_tables_reads_back(tmp_path):
    library = build_library([_result()], header_for(TT, "adkin_case"), (INDEX, INDEX))
    pin = library.group("cell").group("pin", "D")
    assert [t.attributes("when") and t.value("when") for t in pin.groups("timing")] == [
        "(!SE * SI)", "(!SE * !SI)", []]


# GATES ON A DERIVED TABLE
def _written(values, when=None, constraint="rise_constraint"):
    return WrittenTable("SDFHx2_ASAP7_75t_R", "D", "CLK", "setup_rising", constraint, INDEX, INDEX, values, when)


def test_derived_table_must_be_the_greatest():
    specs = {"SDFHx2_ASAP7_75t_R": _scan_cell(D_ENTRIES)}
    first, second = _written(A, "(!SE * SI)"), _written(B, "(!SE * !SI)")
    good = _written([[2.0, 5.0], [-3.0, 2.5]])
    assert is_derived(constraint_tables(specs["SDFHx2_ASAP7_75t_R"]), good)
    assert not is_derived(constraint_tables(specs["SDFHx2_ASAP7_75t_R"]), first)
    assert derived_problems([first, second, good], specs) == []

    bad = _written([[2.0, 5.0], [-4.0, 2.5]])
    assert derived_problems([second, first, bad], specs) == [
        "SDFHx2_ASAP7_75t_R D setup_rising rise_constraint: -4 ps at index (2, 1), "
        "but the greatest of its when tables is -3 ps"]
    assert derived_problems([bad], specs) == [
        "SDFHx2_ASAP7_75t_R D setup_rising rise_constraint: no when table to be the greatest of"]


def test_flop_without_when_has_no_derived_table():
    spec = load_cell("DFFHQNx1")
    table = WrittenTable(spec.name, "D", "CLK", "setup_rising", "rise_constraint", INDEX, INDEX, A[:1])
    assert not is_derived(constraint_tables(spec), table)


@pytest.mark.parametrize("ties, message", [({"CLK": 0}, "ties CLK, which"), ({"D": 1}, "ties D, which"),
                                           ({"SE": True}, "ties SE to True")])
def test_an_arc_cannot_tie_its_driven_pins(ties, message):
    with pytest.raises(CellError, match=message):
        check_ties(_scan_cell([]), ties, "arc CLK->QN", driven=("CLK", "D"))
    check_ties(_scan_cell([]), {"SE": 0, "SI": 1}, "arc CLK->QN", driven=("CLK", "D"))
