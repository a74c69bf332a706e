import ast
import subprocess
import sys
from pathlib import Path

import pytest

from adkin import char
from adkin.cell import CELL_DIR, DELAY_DECK_NAMES, CellError, load_cell
from adkin.decks import DECK_DIR

ROOT = Path(__file__).parent.parent


def _loaded_after(statement):
    """adkin modules loaded by one import statement in a fresh interpreter."""
    code = f"import sys; {statement}; print(' '.join(sorted(name for name in sys.modules if name.startswith('adkin'))))"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return set(done.stdout.split())


def _imported_modules(path):
    """Every module a file imports, anywhere in it, as a dotted name relative to the package."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = node.module or ""
            names.add(base.removeprefix("adkin.") if node.level == 0 else base)
            names.update(f"{base}.{alias.name}".strip(".") for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name.removeprefix("adkin.") for alias in node.names)
    return names


# LAYERS
def test_constraint_loads_without_char():
    loaded = _loaded_after("import adkin.constraint")
    assert "adkin.constraint" in loaded and "adkin.cell" in loaded
    assert "adkin.char" not in loaded


def test_cell_loads_neither_char_nor_constraint():
    loaded = _loaded_after("import adkin.cell")
    assert "adkin.cell" in loaded
    assert not loaded & {"adkin.char", "adkin.constraint"}


@pytest.mark.parametrize("module, forbidden", [
    ("cell.py", {"char", "constraint"}),
    ("constraint.py", {"char"}),
])
def test_no_import_upwards_anywhere_in_the_file(module, forbidden):
    imported = _imported_modules(ROOT / "adkin" / module)
    assert imported & forbidden == set()
    assert not {name for name in imported for layer in forbidden if name.startswith(layer + ".")}


def test_import_scan_sees_a_lazy_import(tmp_path):
    path = tmp_path / "lazy.py"
    path.write_text("def run():\n    from .char import characterise\n    import adkin.constraint\n")
    assert {"char", "constraint"} <= _imported_modules(path)


# DELAY DECK NAMES
def test_delay_decks_are_keyed_by_the_cell_names():
    assert tuple(char.DELAY_DECKS) == DELAY_DECK_NAMES


def test_each_delay_deck_has_its_template():
    for name in DELAY_DECK_NAMES:
        assert (DECK_DIR / f"{name}.sp.j2").is_file(), name


def test_a_template_that_is_no_delay_deck_is_refused(tmp_path):
    text = (CELL_DIR / "DFFHQNx1.toml").read_text()
    assert text.count('deck = "delay_slew"') == 1
    (tmp_path / "DFFHQNx1.toml").write_text(text.replace('deck = "delay_slew"', 'deck = "pin_cap"'))
    with pytest.raises(CellError, match="has deck 'pin_cap', known: delay_slew, comb_delay"):
        load_cell("DFFHQNx1", tmp_path)

