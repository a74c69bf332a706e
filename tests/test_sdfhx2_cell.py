import itertools

import pytest

from adkin import kit
from adkin.cell import load_cell, logic_level
from adkin.char import Setup, delay_jobs
from adkin.conditions import TT
from adkin.measure import DELAY_SLEW_NAMES, clock_to_q
from adkin.sim.ngspice import run_deck

# QN after a rising CLK edge, by (D, SE, SI): QN = !(SE ? SI : D)
NEXT_QN = {
    (0, 0, 0): 1, (0, 0, 1): 1, (0, 1, 0): 1, (0, 1, 1): 0,
    (1, 0, 0): 0, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 0,
}

WHEN_STATES = {
    ("D", "(!SE * SI)"): "adacond0", ("D", "(!SE * !SI)"): "adacond1",
    ("SE", "(D * !SI)"): "adacond2", ("SE", "(!D * SI)"): "adacond3",
    ("SI", "(D * SE)"): "adacond4", ("SI", "(!D * SE)"): "adacond5",
}


@pytest.fixture(scope="module")
def spec():
    return load_cell("SDFHx2")


def _side_levels(entry, level, qn):
    return {**entry["ties"], entry["pin"]: level, "QN": qn}


def test_description_loads(spec):
    assert spec.name == "SDFHx2_ASAP7_75t_R"
    assert spec.inputs == ["CLK", "D", "SE", "SI"] and spec.outputs == ["QN"] and spec.clock_pin == "CLK"
    arc = spec.arcs[0]
    assert (arc["related_pin"], arc["pin"], arc["data_pin"], arc["deck"]) == ("CLK", "QN", "D", "delay_slew")
    assert arc["ties"] == {"SE": 0, "SI": 0}


def test_next_state_is_the_scan_mux(spec):
    for (d, se, si), qn in NEXT_QN.items():
        assert spec.next_state({"D": d, "SE": se, "SI": si}) == qn, (d, se, si)


def test_storage_follows_the_mux_and_holds_qn(spec):
    vdd = TT.vdd
    states = [spec.arcs[0]["initial"]]
    for entry in spec.constraints:
        states += [_side_levels(entry, level, qn) for level, qn in itertools.product((0, 1), repeat=2)]
    for levels in states:
        mux_high = NEXT_QN[levels["D"], levels["SE"], levels["SI"]] == 0
        ic = spec.ic_levels(vdd, levels)
        assert ic == {"n_m6_d": 0 if mux_high else vdd, "n_m9_d": vdd if mux_high else 0,
                      "n_m10_d": 0 if levels["QN"] else vdd, "n_m13_d": vdd if levels["QN"] else 0}, levels


def test_each_when_state_of_the_shipped_cell_is_listed_once(spec):
    listed = {(entry["pin"], entry["when"]): entry["sdf_cond"] for entry in spec.constraints}
    assert listed == WHEN_STATES and len(spec.constraints) == len(WHEN_STATES)
    for entry in spec.constraints:
        assert entry["related_pin"] == "CLK" and entry["output"] == "QN"
        assert entry["timing_types"] == ["setup_rising", "hold_rising"]


def test_ties_make_the_when_true_and_free_the_pin(spec):
    for entry in spec.constraints:
        assert set(entry["ties"]) == {"D", "SE", "SI"} - {entry["pin"]}
        assert logic_level(entry["when"], entry["ties"]) == 1, entry
        stored = [spec.next_state({**entry["ties"], entry["pin"]: level}) for level in (0, 1)]
        assert stored[0] != stored[1], f"{entry['pin']} under {entry['when']} does not move QN"


@pytest.mark.ngspice
def test_delay_deck_gives_both_qn_edges(spec, tmp_path):
    netlist = kit.prepare_netlist("SDFHx2", tmp_path / "netlists").resolve()
    setup = Setup(TT, netlist, kit.model_file(TT), kit.subckt_ports(netlist.read_text(), spec.name))
    jobs, _ = delay_jobs(spec, spec.arcs[0], setup, [20], [1.44])
    deck = jobs[0].render("ic", [0])
    assert "vse SE 0 0\n" in deck and "vsi SI 0 0\n" in deck
    result = run_deck(deck, tmp_path / "run", [0], list(DELAY_SLEW_NAMES), osdi=[kit.osdi_file()])
    assert not result.failed, result.points[0].error

    # the hand deck tests/cases/sdfhx2/d_capture.sp gave 65.74 ps fall and 61.61 ps rise
    edges = clock_to_q(result.points[0].values, TT.vdd)
    assert edges.cell_fall.delay_ps == pytest.approx(65.74, abs=1.0)
    assert edges.cell_rise.delay_ps == pytest.approx(61.61, abs=1.0)
