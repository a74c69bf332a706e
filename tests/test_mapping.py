import os
import subprocess
import sys
from pathlib import Path

import pytest

from adkin import kit
from adkin.__main__ import main
from adkin.liberty.edit import drop, merge, read_library, save_library, set_attribute, subset
from adkin.paths.mapping import ABC_CHATTER, judge, map_library, warnings

ROOT = Path(__file__).parent.parent
COMMITTED = ROOT / "liberty" / "tt_0p70v_25c" / "adkin_seq_rvt_tt_0p70v_25c.lib"
NLDM = kit.flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
SIMPLE = NLDM / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"

INVERTER = "INVx1_ASAP7_75t_R"
BUFFER = "BUFx2_ASAP7_75t_R"
NAND = "NAND2xp33_ASAP7_75t_R"
FLOP_X1 = "DFFHQNx1_ASAP7_75t_R"
FLOP_X3 = "DFFHQNx3_ASAP7_75t_R"


# TEST LIBRARIES
# Cut at run time from our TT library and the shipped SIMPLE file.

@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapping")
    # Our library holds the flops, INVx1 and BUFx2; the NAND2 is a third combinational function
    # that abc needs and the plan's cells do not give.
    ours = subset(read_library(COMMITTED), [FLOP_X1, FLOP_X3, INVERTER, BUFFER])
    nand = subset(read_library(SIMPLE), [NAND])

    def save(name, library):
        return save_library(library, folder / f"{name}.lib", generated_by="tests/test_mapping.py")

    full = merge([(str(COMMITTED), ours), (str(SIMPLE), nand)])
    paths = {
        "full": save("full", full),
        "inverter_buffer": save("inverter_buffer", ours),
    }
    without = read_library(paths["full"])
    drop(without, f"cell({INVERTER})")
    drop(without, f"cell({BUFFER})")
    paths["no_inverter_buffer"] = save("no_inverter_buffer", without)

    for flop in (FLOP_X1, FLOP_X3):
        without = read_library(paths["full"])
        drop(without, f"cell({flop})")
        paths[f"no_{flop}"] = save(f"no_{flop}", without)

    # Yosys garbles the warning for an unbalanced function, so only its closing count shows.
    warned = read_library(paths["full"])
    set_attribute(warned, f"cell({FLOP_X3})/ff(IQN)/next_state", "!(D")
    paths["warning"] = save("warning", warned)

    text = paths["full"].read_text(encoding="utf-8")
    paths["garbled"] = folder / "garbled.lib"
    paths["garbled"].write_text(text[: len(text) // 2], encoding="utf-8")
    return paths


# PASS

def test_library_with_inverter_buffer_and_nand_maps_every_cell(libraries):
    result = map_library(libraries["full"])
    assert result.passed, result.line()
    assert result.cells == {FLOP_X1: 1, FLOP_X3: 1, INVERTER: 1, BUFFER: 1}
    assert result.line().startswith(f"PASS {libraries['full']}: ")


# FAIL

def test_inverter_and_buffer_alone_are_refused_by_abc(libraries):
    result = map_library(libraries["inverter_buffer"])
    assert not result.passed
    assert "Library with only 2 cell classes cannot be used" in result.line()
    assert result.cells["$_NOT_"] == 1 and result.stage == "after dfflibmap"


def test_library_without_inverter_and_buffer_names_not(libraries):
    result = map_library(libraries["no_inverter_buffer"])
    assert not result.passed
    assert result.reasons[0] == f"no {BUFFER} in the library, which flop_to_port.v needs"
    assert result.reasons[1].startswith("no inverter in the library, so the $_NOT_ that dfflibmap adds")
    assert f"Module `\\{BUFFER}' referenced" in result.reasons[2]


def test_committed_library_fails_today():
    result = map_library(COMMITTED)
    assert not result.passed
    assert "Library with only 2 cell classes cannot be used" in result.line()


def test_library_without_dffhqnx3_fails(libraries):
    result = map_library(libraries[f"no_{FLOP_X3}"])
    assert not result.passed
    assert result.reasons[0] == f"no {FLOP_X3} in the library, which flop_to_port.v needs"
    assert f"Module `\\{FLOP_X3}' referenced in module `\\flop_to_port'" in result.reasons[1]


def test_library_without_dffhqnx1_fails_although_dfflibmap_picks_dffhqnx3(libraries):
    result = map_library(libraries[f"no_{FLOP_X1}"])
    assert result.reasons == [f"no {FLOP_X1} in the library, which flop_to_port.v needs",
                              f"no {FLOP_X1} in the mapped netlist"]
    assert result.cells[FLOP_X3] == 2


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


def test_run_past_time_limit_fails(libraries):
    result = map_library(libraries["full"], timeout=0.001)
    assert result.reasons == ["Yosys did not finish within 0.001 s"]


def test_missing_yosys_fails(libraries, tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "adkin", "map", str(libraries["full"])], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=60, check=False)
    assert run.returncode == 1
    assert run.stdout == f"FAIL {libraries['full']}: yosys is not on PATH\n"


# JUDGING THE COUNTS

def test_internal_or_foreign_cell_left_fails():
    library = {FLOP_X1, FLOP_X3, INVERTER}
    assert judge({FLOP_X1: 1, FLOP_X3: 1, INVERTER: 1}, library) == []
    assert judge({FLOP_X1: 1, FLOP_X3: 1, "$_DFF_P_": 1}, library) == ["internal cells left unmapped: $_DFF_P_ 1"]
    assert judge({FLOP_X1: 1, FLOP_X3: 1, BUFFER: 1}, library) == [f"cells not in the library: {BUFFER}"]


def test_only_abc_scorr_note_is_excused():
    note = ABC_CHATTER[0]
    assert warnings([note, "ABC: + dc2"]) == []
    assert warnings([note + "Warning: ABC: failed to rename"]) == [note + "Warning: ABC: failed to rename"]
    assert warnings(["ABC: Warnings: genlib library reader cannot detect the AND2 gate."]) != []


# COMMAND

def test_command_prints_one_line_per_library_and_fails_on_any(libraries, capsys):
    assert main(["map", str(libraries["full"]), str(COMMITTED)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL"]
    assert main(["map", str(libraries["full"])]) == 0
