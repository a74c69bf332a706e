import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from adkin.cell import load_cell
from adkin.char import CellResult
from adkin.conditions import TT
from adkin.library import build_library, header_for, write_library_file

DFFHQNX1_INDEX = ([5, 10, 20, 40, 80, 160, 320], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])

SCRIPT = Path(__file__).parent / "cases" / "liberty" / "constraint_axis_order.tcl"

SLEW_INDEX_PS = (5.0, 40.0, 320.0)
SLEW_PAIRS_PS = [(320.0, 5.0), (5.0, 320.0)]     # (D, CLK), both off the diagonal
TOLERANCE_PS = 0.01

# rows[i][j] is the setup time for D slew index_1[i] and CLK slew index_2[j]
SETUP_PS = {"rise_constraint": [[10 + 10 * i + j for j in range(3)] for i in range(3)],
            "fall_constraint": [[50 + 10 * i + j for j in range(3)] for i in range(3)]}

# OpenSTA takes rise_constraint for a rising D and fall_constraint for a falling D
EDGE_TABLES = {"rise": ("rise_constraint", "fall_constraint"), "fall": ("fall_constraint", "rise_constraint")}

NETLIST = """module top (CLK, D, QN);
  input CLK, D;
  output QN;
  DFFHQNx1_ASAP7_75t_R flop (.CLK(CLK), .D(D), .QN(QN));
endmodule
"""

NUMBER = r"-?\d+\.\d+"


def _transpose(rows):
    return [list(column) for column in zip(*rows)]


def _write_library(path, setup):
    header = header_for(TT, "adkin_axis")
    index_1, index_2 = DFFHQNX1_INDEX
    result = CellResult(load_cell("DFFHQNx1"), 0.2916,
                        capacitance={"CLK": (0.47, 0.47, 0.46), "D": (0.56, 0.56, 0.54)}, delay_index=DFFHQNX1_INDEX)
    result.tables[("QN", "CLK", None)] = {
        kind: [[base + 10 * i + j for j in range(len(index_2))] for i in range(len(index_1))]
        for kind, base in (("cell_rise", 100), ("rise_transition", 200), ("cell_fall", 300), ("fall_transition", 400))}
    result.constraints[("D", "CLK", "setup_rising", None)] = setup
    library = build_library([result], header, constraint_index=(SLEW_INDEX_PS, SLEW_INDEX_PS))
    return write_library_file(library, path, "pytest")


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    assert len(found) == 1, f"expected one {what} line, found {len(found)}:\n{text}"
    return found[0]


def _setup_times(tmp_path, setup):
    """Library setup time OpenSTA applies at flop/D, by (D slew, CLK slew, D edge)."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    library = _write_library(tmp_path / "adkin_axis.lib", setup)
    netlist = tmp_path / "flop.v"
    netlist.write_text(NETLIST)
    slews = " ".join(f"{d_slew:g} {clk_slew:g}" for d_slew, clk_slew in SLEW_PAIRS_PS)
    environment = dict(os.environ, ADKIN_LIB=str(library), ADKIN_NETLIST=str(netlist), ADKIN_SLEWS=slews)
    run = subprocess.run([sta, "-no_init", "-exit", str(SCRIPT)], capture_output=True, text=True,
                         env=environment, timeout=60)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert "LIBRARY READ" in output, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output

    # Split into one report per case
    times = {}
    sections = re.split(r"^CASE (\S+) (\S+) (rise|fall)$", output, flags=re.MULTILINE)
    for d_text, clk_text, edge, report in zip(sections[1::4], sections[2::4], sections[3::4], sections[4::4]):
        d_slew, clk_slew = float(d_text), float(clk_text)

        # The slews must land on the grid, or the table is interpolated
        arrow = re.escape("^" if edge == "rise" else "v")
        seen_d = _one(rf"^\s*({NUMBER})\s+{NUMBER}\s+{NUMBER}\s+{arrow} flop/D \(", report, "flop/D")
        seen_clk = _one(rf"^\s*({NUMBER})\s+{NUMBER}\s+{NUMBER}\s+\^ flop/CLK \(", report, "flop/CLK")
        assert (float(seen_d), float(seen_clk)) == (d_slew, clk_slew), report

        # Required time falls by the setup time
        times[(d_slew, clk_slew, edge)] = -float(_one(rf"^\s*({NUMBER})\s+{NUMBER}\s+library setup time$",
                                                      report, "library setup time"))

    expected = {(d_slew, clk_slew, edge) for d_slew, clk_slew in SLEW_PAIRS_PS for edge in EDGE_TABLES}
    assert set(times) == expected, output
    return times


def test_setup_rows_tell_both_swaps_apart():
    rise, fall = SETUP_PS["rise_constraint"], SETUP_PS["fall_constraint"]
    entries = [value for rows in (rise, fall) for row in rows for value in row]
    assert len(set(entries)) == len(entries)
    for d_slew, clk_slew in SLEW_PAIRS_PS:
        i, j = SLEW_INDEX_PS.index(d_slew), SLEW_INDEX_PS.index(clk_slew)
        assert i != j
        for rows in (rise, fall):
            assert abs(rows[i][j] - rows[j][i]) > 100 * TOLERANCE_PS


@pytest.mark.parametrize("swapped", [False, True], ids=["straight", "swapped"])
def test_opensta_reads_setup_rows_by_d_slew(tmp_path, swapped):
    written = {kind: _transpose(rows) if swapped else rows for kind, rows in SETUP_PS.items()}
    times = _setup_times(tmp_path, written)

    for d_slew, clk_slew in SLEW_PAIRS_PS:
        i, j = SLEW_INDEX_PS.index(d_slew), SLEW_INDEX_PS.index(clk_slew)
        for edge, (kind, other_kind) in EDGE_TABLES.items():
            measured = times[(d_slew, clk_slew, edge)]
            rows = SETUP_PS[kind]

            # A swapped table must come back transposed
            wanted, transposed = (rows[j][i], rows[i][j]) if swapped else (rows[i][j], rows[j][i])
            assert measured == pytest.approx(wanted, abs=TOLERANCE_PS), (d_slew, clk_slew, edge)
            assert abs(measured - transposed) > TOLERANCE_PS
            assert abs(measured - written[other_kind][i][j]) > TOLERANCE_PS
