import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from adkin import kit

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
PROBE_FOLDERS = {"review2", "sdfhx2", "pin_cap", "retry", "second_sim"}
INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.IGNORECASE)
LOADER = re.compile(r"^\s*(?:pre_)?osdi\s+(\S+)", re.IGNORECASE)
RUN_LINE = "* Run from the project root after make probe-env: ngspice -b {deck}"


def _made_cells():
    """Cells whose netlists make netlists writes to build/netlists."""
    match = re.search(r"^ALL_CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, "Makefile has no ALL_CELLS line"
    return {kit.full_name(cell) for cell in match.group(1).split()}


def unresolved(deck_text, pdk_root, made_cells, root=ROOT):
    """Include and OSDI lines of a deck that do not resolve from the project root after make probe-env."""
    problems = []
    for number, line in enumerate(deck_text.splitlines(), 1):
        loader = LOADER.match(line)
        if loader:
            problems.append(f"line {number}: loads {loader.group(1)} itself, the .spiceinit does that")
            continue
        include = INCLUDE.match(line)
        if not include:
            continue
        path = Path(include.group(1))
        if path.is_absolute() or path.parts[0] in ("~", ".."):
            problems.append(f"line {number}: {path} is not under the project root")
        elif path.parts[:2] == ("build", "models"):
            if not (pdk_root / "asap7" / "models" / Path(*path.parts[2:])).is_file():
                problems.append(f"line {number}: {path} is not in the kit's models under {pdk_root}")
        elif path.parts[:2] == ("build", "netlists"):
            if len(path.parts) != 3 or path.suffix != ".sp" or path.stem not in made_cells:
                problems.append(f"line {number}: make netlists writes no {path}")
        elif not (root / path).is_file():
            problems.append(f"line {number}: {path} is not in the project")
    return problems


def _kit_decks():
    def includes_models(line):
        return INCLUDE.match(line) and ("models" in line or "7nm_" in line)
    return sorted(deck for deck in CASES.rglob("*.sp") if any(map(includes_models, deck.read_text().splitlines())))


# PROBE DECKS
def test_every_probe_folder_has_kit_decks():
    assert {deck.parent.name for deck in _kit_decks()} == PROBE_FOLDERS
    assert len(_kit_decks()) == 16


@pytest.mark.parametrize("deck", _kit_decks(), ids=lambda deck: str(deck.relative_to(CASES)))
def test_probe_deck_includes_resolve_from_the_root(deck):
    text = deck.read_text()
    assert unresolved(text, kit.pdk_root(), _made_cells()) == []
    assert RUN_LINE.format(deck=deck.relative_to(ROOT)) in text.splitlines()


@pytest.mark.parametrize("line, problem", [
    ('.include "/nokit/asap7/models/ngspice/7nm_TT.pm"', "is not under the project root"),
    ('.include "../models/7nm_TT.pm"', "is not under the project root"),
    ('.include "build/models/ngspice/7nm_NOKIT.pm"', "is not in the kit's models"),
    ('.INC build/netlists/NOCELLx1_ASAP7_75t_R.sp', "make netlists writes no"),
    ('.include "build/netlists/DFFHQNx1_ASAP7_75t_R.cir"', "make netlists writes no"),
    ('.lib "tests/cases/nokit.lib" tt', "is not in the project"),
    ("pre_osdi /nokit/bsimcmg.osdi", "loads /nokit/bsimcmg.osdi itself"),
])
def test_include_that_does_not_resolve_is_found(line, problem):
    deck = f'* probe\n.include "build/netlists/DFFHQNx1_ASAP7_75t_R.sp"\n{line}\n.end\n'
    (found,) = unresolved(deck, kit.pdk_root(), _made_cells())
    assert found.startswith("line 3: ") and problem in found


# MAKE PROBE-ENV
def _probe_env(folder, pdk_root):
    """make probe-env on a copy of the Makefile, with the netlists taken as made."""
    make = shutil.which("make")
    assert make, "make is not on PATH"
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([make, "-o", "netlists", "probe-env"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def _own_kit(tmp_path):
    """A kit of its own under tmp_path, so every path written must come from PDK_ROOT."""
    pdk_root = tmp_path / "kit"
    for part in (Path("osdi") / "bsimcmg.osdi", Path("ngspice") / "7nm_TT.pm"):
        target = pdk_root / "asap7" / "models" / part
        target.parent.mkdir(parents=True)
        shutil.copy(kit.pdk_root() / "asap7" / "models" / part, target)
    return pdk_root


def test_probe_env_loads_the_osdi_model_from_pdk_root(tmp_path):
    pdk_root = _own_kit(tmp_path)
    folder = tmp_path / "project"
    folder.mkdir()
    run = _probe_env(folder, pdk_root)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (folder / ".spiceinit").read_text() == \
        f"osdi {pdk_root.resolve()}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
    assert (folder / "build" / "models").resolve() == (pdk_root / "asap7" / "models").resolve()

    # One BSIM-CMG transistor through the same include and .spiceinit as a probe deck
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / "nfet.sp").write_text('* one nmos_rvt fin at 0.7 V\n.include "build/models/ngspice/7nm_TT.pm"\n'
                                    "vd d 0 0.7\nvg g 0 0.7\nn1 d g 0 0 nmos_rvt l=21n nfin=1\n"
                                    ".control\nop\nprint i(vd)\n.endc\n.end\n")
    run = subprocess.run([ngspice, "-b", "nfet.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    (current,) = re.findall(r"^i\(vd\) = (\S+)$", run.stdout, re.MULTILINE)
    assert -100e-6 < float(current) < -10e-6


def test_probe_env_without_the_kit_fails_and_leaves_nothing(tmp_path):
    folder = tmp_path / "project"
    (folder / "build").mkdir(parents=True)
    (folder / ".spiceinit").write_text("osdi /nokit/bsimcmg.osdi\n")
    run = _probe_env(folder, tmp_path / "nokit")
    assert run.returncode != 0
    assert "nokit/asap7/models/osdi/bsimcmg.osdi" in run.stderr
    assert not (folder / ".spiceinit").exists() and not (folder / "build" / "models").is_symlink()


def test_probe_env_defaults_to_opt_pdk(tmp_path):
    run = _probe_env(tmp_path, None)
    osdi = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")
    if osdi.is_file():
        assert run.returncode == 0, run.stdout + run.stderr
        assert (tmp_path / ".spiceinit").read_text().splitlines()[0] == f"osdi {osdi.resolve()}"
    else:
        assert run.returncode != 0
