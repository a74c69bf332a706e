import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from adkin.liberty.edit import read_library
from adkin.liberty.model import Group, LibertyError

HERE = Path(__file__).parent
DESIGN = HERE / "flop_to_port.v"
SCRIPT = HERE / "map.tcl"
TOP = "flop_to_port"
FLOPS = ("DFFHQNx1_ASAP7_75t_R",)
NEEDED = FLOPS + ("BUFx2_ASAP7_75t_R",)
TIMEOUT = 120  # s, a run takes well under one

# Yosys hands abc combinational logic only, so the scorr step of its default
# script prints this on every run. It says nothing about the library.
ABC_CHATTER = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)


@dataclass
class Mapping:
    library: Path
    reasons: list[str] = field(default_factory=list)
    cells: dict[str, int] = field(default_factory=dict)
    stage: str = ""  # which netlist the counts are from
    yosys_time_s: float | None = None

    @property
    def passed(self) -> bool:
        return not self.reasons

    def line(self) -> str:
        counts = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items()))
        if self.passed:
            text = f"PASS {self.library}: {counts}"
        else:
            text = f"FAIL {self.library}: " + "; ".join(self.reasons)
            if self.cells:
                text += f"; cells {self.stage}: {counts}"
        if self.yosys_time_s is not None:
            text += f"; Yosys {self.yosys_time_s:.2f} s"
        return text


# LIBRARY

def _pin_function(pin: Group) -> str:
    found = pin.attributes("function")
    return found[0].value.text.replace(" ", "") if found else ""


def _direction(pin: Group) -> str:
    found = pin.attributes("direction")
    return found[0].value.text if found else ""


def inverters(library: Group) -> list[str]:
    names = []
    for cell in library.groups("cell"):
        pins = cell.groups("pin")
        inputs = [pin.name for pin in pins if _direction(pin) == "input"]
        outputs = [pin for pin in pins if _direction(pin) == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            continue
        name = inputs[0]
        if _pin_function(outputs[0]) in (f"!{name}", f"{name}'", f"(!{name})", f"!({name})"):
            names.append(cell.name)
    return names


def two_input_gates(library: Group) -> list[str]:
    names = []
    for cell in library.groups("cell"):
        if any(cell.groups(kind) for kind in ("ff", "latch", "statetable")):
            continue
        pins = cell.groups("pin")
        inputs = {pin.name for pin in pins if _direction(pin) == "input"}
        outputs = [pin for pin in pins if _direction(pin) == "output"]
        if len(inputs) != 2 or len(outputs) != 1:
            continue
        if set(re.findall(r"\w+", _pin_function(outputs[0]))) == inputs:
            names.append(cell.name)
    return names


# YOSYS LOG

def warnings(lines: list[str]) -> list[str]:
    """A warning whose text Yosys garbles still shows in its closing
    'Warnings: N unique messages' line, which is kept here like any other."""
    return [line for line in lines if "Warning" in line and line.strip() not in ABC_CHATTER]


def errors(lines: list[str]) -> list[str]:
    found = [line.strip() for line in lines if line.startswith("ERROR:")]
    refusals = [line.strip() for line in lines if "cell classes cannot be used" in line]
    if refusals:
        found.append(f"abc refused the library ({refusals[0].rstrip('.')}), as ABC needs three "
                     f"combinational functions or more")
    return found


def _stat_cells(path: Path) -> dict[str, int]:
    modules = json.loads(path.read_text(encoding="utf-8"))["modules"]
    return dict(modules[f"\\{TOP}"]["num_cells_by_type"])


def judge(cells: dict[str, int], library_cells: set[str], gates: set[str]) -> list[str]:
    reasons = []
    internal = sorted(name for name in cells if name.startswith("$"))
    if internal:
        reasons.append("internal cells left unmapped: " + ", ".join(f"{name} {cells[name]}" for name in internal))
    foreign = sorted(name for name in cells if not name.startswith("$") and name not in library_cells)
    if foreign:
        reasons.append("cells not in the library: " + ", ".join(foreign))
    for flop in FLOPS:
        if flop not in cells:
            reasons.append(f"no {flop} in the mapped netlist")
    if cells and not any(name in gates for name in cells):
        reasons.append("no two-input gate of the library in the mapped netlist, so the NAND was not mapped")
    if not cells:
        reasons.append("the mapped netlist holds no cells")
    return reasons


# MAPPING

def map_library(path: str | Path, timeout: float = TIMEOUT, design: str | Path = DESIGN) -> Mapping:
    path, design = Path(path), Path(design)
    result = Mapping(path)

    if not path.is_file():
        result.reasons.append("no such library file")
        return result
    try:
        library = read_library(path)
    except (LibertyError, OSError, UnicodeDecodeError, EOFError) as error:
        result.reasons.append(f"garbled library: {error}")
        return result
    library_cells = {cell.name for cell in library.groups("cell")}
    gates = set(two_input_gates(library))

    missing = [name for name in NEEDED if name not in library_cells]
    if missing:
        result.reasons.append(f"no {', '.join(missing)} in the library, which {design.name} needs")
    if not inverters(library):
        result.reasons.append("no inverter in the library, so the $_NOT_ that dfflibmap adds for its "
                              "QN-only flop (next_state \"!D\") cannot be mapped")
    if not gates:
        result.reasons.append(f"no two-input gate in the library, which the registered NAND of {design.name} needs")

    yosys = shutil.which("yosys")
    if yosys is None:
        result.reasons.append("yosys is not on PATH")
        return result

    with tempfile.TemporaryDirectory(prefix="adkin-map-") as work:
        work = Path(work)
        # abc can hang with TERM unset or dumb and a long TMPDIR, as a CI run may have
        environment = dict(os.environ, ADKIN_LIBERTY=str(path.resolve()), ADKIN_DESIGN=str(design.resolve()),
                           TMPDIR="/tmp")
        start = time.monotonic()
        try:
            run = subprocess.run([yosys, "-c", str(SCRIPT)], cwd=work, env=environment,
                                 capture_output=True, text=True, timeout=timeout, check=False)
        except subprocess.TimeoutExpired:
            result.reasons.append(f"Yosys did not finish within {timeout:g} s")
            return result
        result.yosys_time_s = time.monotonic() - start
        lines = (run.stdout + "\n" + run.stderr).splitlines()

        if run.returncode != 0:
            stopped = errors(lines) or [f"exit status {run.returncode}"]
            result.reasons.append("Yosys stopped: " + "; ".join(stopped))
        warned = warnings(lines)
        if warned:
            more = f" and {len(warned) - 1} more warning lines" if len(warned) > 1 else ""
            result.reasons.append(f"Yosys warning: {warned[0].strip()}{more}")

        mapped = work / "mapped.json"
        after_dfflibmap = work / "dfflibmap.json"
        try:
            if run.returncode == 0:
                if not mapped.is_file():
                    result.reasons.append("Yosys wrote no statistics of the mapped netlist")
                    return result
                result.cells, result.stage = _stat_cells(mapped), "mapped"
                result.reasons += judge(result.cells, library_cells, gates)
            elif after_dfflibmap.is_file():
                result.cells, result.stage = _stat_cells(after_dfflibmap), "after dfflibmap"
        except (ValueError, KeyError, TypeError) as error:
            result.reasons.append(f"unreadable Yosys statistics: {error!r}")
    return result


def check_libraries(paths) -> int:
    failed = False
    for path in paths:
        result = map_library(path)
        print(result.line(), flush=True)
        failed |= not result.passed
    return 1 if failed else 0
