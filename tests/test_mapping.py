import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from adkin.__main__ import main
from adkin.liberty.edit import drop, merge, read_library, save_library, set_attribute, subset
from adkin.paths.mapping import ABC_CHATTER, judge, map_library, two_input_gates, warnings

ROOT = Path(__file__).parent.parent
COMMITTED = ROOT / "liberty" / "tt_0p70v_25c" / "adkin_seq_rvt_tt_0p70v_25c.lib"
CASES = Path(__file__).parent / "cases" / "mapping"
GATES = CASES / "nand2_nor2_synthetic.lib"
ASYNC_CLEAR = CASES / "flop_to_port_async_clear.v"
MEMORY = CASES / "flop_to_port_memory.v"

INVERTER = "INVx1_ASAP7_75t_R"
BUFFER = "BUFx2_ASAP7_75t_R"
NAND = "NAND2x1_ASAP7_75t_R"
NOR = "NOR2x1_ASAP7_75t_R"
FLOP_X1 = "DFFHQNx1_ASAP7_75t_R"
FLOP_X3 = "DFFHQNx3_ASAP7_75t_R"
LATCHES_AND_GATE = ["DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"]
TIME = re.compile(r"; Yosys \d+\.\d\d s$")


# TEST LIBRARIES
# Flops, INVx1 and BUFx2 come from our TT library, NAND2x1 and NOR2x1 from the synthetic case file.

@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapping")
    ours = read_library(COMMITTED)
    gates = read_library(GATES)

    def save(name, cells, gate_cells):
        parts = [(str(COMMITTED), subset(ours, cells))]
        if gate_cells:
            parts.append((str(GATES), subset(gates, gate_cells)))
        return save_library(merge(parts), folder / f"{name}.lib", generated_by="tests/test_mapping.py")

    paths = {
        "ci": save("ci", [FLOP_X1, INVERTER, BUFFER], [NAND]),
        "full": save("full", [FLOP_X1, FLOP_X3, INVERTER, BUFFER], [NAND, NOR]),
        "nor": save("nor", [FLOP_X1, FLOP_X3, INVERTER, BUFFER], [NOR]),
        "inverter_buffer": save("inverter_buffer", [FLOP_X1, FLOP_X3, INVERTER, BUFFER], []),
        "no_inverter_buffer": save("no_inverter_buffer", [FLOP_X1, FLOP_X3], [NAND, NOR]),
        "no_dffhqnx1": save("no_dffhqnx1", [FLOP_X3, INVERTER, BUFFER], [NAND, NOR]),
    }

    # Yosys garbles the warning for an unbalanced function, so only its closing count shows.
    warned = read_library(paths["full"])
    set_attribute(warned, f"cell({FLOP_X3})/ff(IQN)/next_state", "!(D")
    paths["warning"] = save_library(warned, folder / "warning.lib", generated_by="tests/test_mapping.py")

    text = paths["full"].read_text(encoding="utf-8")
    paths["garbled"] = folder / "garbled.lib"
    paths["garbled"].write_text(text[: len(text) // 2], encoding="utf-8")
    return paths


# PASS

def test_ci_sample_cells_map_the_registered_nand(libraries):
    result = map_library(libraries["ci"])
    assert result.passed, result.line()
    assert result.cells == {FLOP_X1: 2, INVERTER: 1, BUFFER: 1, NAND: 1}
    assert result.line().startswith(f"PASS {libraries['ci']}: ")
    assert TIME.search(result.line())


def test_library_with_both_flops_and_both_gates_maps(libraries):
    result = map_library(libraries["full"])
    assert result.passed, result.line()
    assert result.cells[FLOP_X1] == 2 and FLOP_X3 not in result.cells
    assert result.cells.get(NAND, 0) + result.cells.get(NOR, 0) >= 1


def test_nor_alone_maps_the_nand(libraries):
    result = map_library(libraries["nor"])
    assert result.passed, result.line()
    assert result.cells[NOR] >= 1 and NAND not in result.cells


# FAIL: LIBRARY

def test_library_without_nand_and_nor_is_refused_by_abc(libraries):
    result = map_library(libraries["inverter_buffer"])
    assert not result.passed
    assert result.reasons[0] == "no two-input gate in the library, which the registered NAND of flop_to_port.v needs"
    assert "Library with only 2 cell classes cannot be used" in result.reasons[1]
    # The design's own NOT and the one dfflibmap adds in front of the QN-only flop
    assert result.stage == "after dfflibmap" and result.cells["$_NOT_"] == 2 and result.cells["$_AND_"] == 1
    assert TIME.search(result.line())


def test_library_without_inverter_and_buffer_names_not(libraries):
    result = map_library(libraries["no_inverter_buffer"])
    assert not result.passed
    assert result.reasons[0] == f"no {BUFFER} in the library, which flop_to_port.v needs"
    assert result.reasons[1].startswith("no inverter in the library, so the $_NOT_ that dfflibmap adds")
    assert f"Module `\\{BUFFER}' referenced" in result.reasons[2]


def test_library_without_dffhqnx1_fails(libraries):
    result = map_library(libraries["no_dffhqnx1"])
    assert not result.passed
    assert result.reasons[0] == f"no {FLOP_X1} in the library, which flop_to_port.v needs"
    assert f"Module `\\{FLOP_X1}' referenced in module `\\flop_to_port'" in result.reasons[1]


def test_yosys_warning_fails(libraries):
    result = map_library(libraries["warning"])
    assert len(result.reasons) == 1
    assert result.reasons[0].startswith("Yosys warning: Warnings: 1 unique messages")


def test_missing_library_fails(tmp_path):
    result = map_library(tmp_path / "absent.lib")
    assert result.reasons == ["no such library file"]


def test_garbled_library_fails(libraries):
    result = map_library(libraries["garbled"])
    assert len(result.reasons) == 1 and result.reasons[0].startswith("garbled library: ")


# FAIL: DESIGN THE LIBRARY CANNOT MAP
# Yosys 0.69 stops inside dfflibmap on a flop it cannot map instead of leaving the cell behind.

def test_flop_with_asynchronous_clear_fails(libraries):
    result = map_library(libraries["full"], design=ASYNC_CLEAR)
    assert not result.passed
    assert len(result.reasons) == 1
    assert result.reasons[0].startswith("Yosys stopped: ERROR: FF flop_to_port.")
    assert "(type $_DFF_PN0_) cannot be legalized" in result.reasons[0]


def test_memory_left_in_the_mapped_netlist_fails(libraries):
    result = map_library(libraries["full"], design=MEMORY)
    assert result.reasons == ["internal cells left unmapped: $memrd 1, $memwr_v2 1"]
    assert result.stage == "mapped" and result.cells[FLOP_X1] == 2


# FAIL: RUN

def test_run_past_time_limit_fails(libraries):
    result = map_library(libraries["ci"], timeout=0.001)
    assert result.reasons == ["Yosys did not finish within 0.001 s"]


def test_missing_yosys_fails(libraries, tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "adkin", "map", str(libraries["ci"])], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=60, check=False)
    assert run.returncode == 1
    assert run.stdout == f"FAIL {libraries['ci']}: yosys is not on PATH\n"


# JUDGING THE COUNTS

def test_one_internal_cell_left_fails():
    library = {FLOP_X1, INVERTER, BUFFER, NAND}
    mapped = {FLOP_X1: 2, INVERTER: 1, BUFFER: 1, NAND: 1}
    assert judge(mapped, library, {NAND}) == []
    assert judge(mapped | {"$_DFF_PN0_": 1}, library, {NAND}) == ["internal cells left unmapped: $_DFF_PN0_ 1"]


def test_mapped_netlist_without_two_input_gate_fails():
    library = {FLOP_X1, INVERTER, BUFFER, NAND}
    without = {FLOP_X1: 2, INVERTER: 2, BUFFER: 1}
    assert judge(without, library, {NAND}) == [
        "no two-input gate of the library in the mapped netlist, so the NAND was not mapped"]
    assert judge(without | {NAND: 1}, library, {NAND}) == []


def test_foreign_cell_fails():
    library = {FLOP_X1, INVERTER, NAND}
    assert judge({FLOP_X1: 2, NAND: 1, BUFFER: 1}, library, {NAND}) == [f"cells not in the library: {BUFFER}"]


def test_two_input_gates_need_both_inputs_in_the_function():
    gates = read_library(GATES)
    assert sorted(two_input_gates(gates)) == [NAND, NOR]
    set_attribute(gates, f"cell({NOR})/pin(Y)/function", "!A", quoted=True)
    assert two_input_gates(gates) == [NAND]


def test_latches_and_clock_gate_are_not_two_input_gates():
    ours = subset(read_library(COMMITTED), [FLOP_X1, FLOP_X3, INVERTER, BUFFER] + LATCHES_AND_GATE)
    assert two_input_gates(ours) == []


def test_only_abc_scorr_note_is_excused():
    note = ABC_CHATTER[0]
    assert warnings([note, "ABC: + dc2"]) == []
    assert warnings([note + "Warning: ABC: failed to rename"]) == [note + "Warning: ABC: failed to rename"]
    assert warnings(["ABC: Warnings: genlib library reader cannot detect the AND2 gate."]) != []


# COMMAND

def test_command_prints_one_line_per_library_and_fails_on_any(libraries, capsys):
    assert main(["map", str(libraries["ci"]), str(libraries["inverter_buffer"])]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL"]
    assert all(TIME.search(line) for line in lines)
    assert main(["map", str(libraries["ci"])]) == 0
