from pathlib import Path

import pytest

from adkin.liberty.model import ComplexAttribute, LibertyError, SimpleAttribute, Value
from adkin.liberty.parse import LibertySyntaxError, parse_file, parse_text

CASES = Path(__file__).parent / "cases" / "liberty"


def test_small_library():
    library = parse_file(CASES / "small.lib")

    assert library.kind == "library"
    assert library.name == "adkin_case"
    assert library.items[0] == ComplexAttribute(
        "define", (Value("drive_class"), Value("cell"), Value("string")))
    assert library.values("capacitive_load_unit") == ("1", "ff")
    assert library.value("nom_voltage") == "0.70"

    cell = library.group("cell", "ICGx1_ASAP7_75t_R")
    assert cell.value("area") == "0.2916"
    assert cell.attribute("drive_class") == SimpleAttribute("drive_class", Value("x1", quoted=True))

    statetable = cell.group("statetable")
    assert statetable.names == (Value("CLK ENA SE", quoted=True), Value("IQ", quoted=True))
    assert statetable.value("table") == "L L L : - : L , \\\n                H - - : - : N "

    timing = cell.group("pin", "GCLK").group("timing")
    assert timing.names == ()
    assert timing.value("related_pin") == "CLK"
    cell_rise = timing.group("cell_rise", "delay_template_7x7")
    assert cell_rise.values("index_2") == ("0.72, 1.44",)
    assert cell_rise.values("values") == ("-1.5e-05, 2", "3, 4")


@pytest.mark.parametrize("case, line, column, message", [
    ("unclosed_group.lib", 1, 1, r"group library \(adkin_case\) is never closed"),
    ("missing_semicolon.lib", 4, 5, "expected ';' before 'pin'"),
    ("bad_token.lib", 6, 25, "unexpected character '#'"),
    ("unclosed_string.lib", 4, 18, "quoted string that is never closed"),
    ("two_libraries.lib", 4, 1, "expected end of file before 'library'"),
    ("header_no_library.lib", 2, 1, "expected a library group, found 'cell'"),
])
def test_garbled(case, line, column, message):
    path = CASES / case
    with pytest.raises(LibertySyntaxError, match=message) as caught:
        parse_file(path)
    assert (caught.value.filename, caught.value.line, caught.value.column) == (str(path), line, column)
    assert str(caught.value).startswith(f"{path}:{line}:{column}: ")


def test_empty_text():
    with pytest.raises(LibertySyntaxError, match="expected a library group, found end of file"):
        parse_text("/* nothing */\n", "empty.lib")


def test_close_library():
    library = parse_text("library (x) {\n  nom_voltage : 0.7;\n", "cut.lib", close_library=True)
    assert library.value("nom_voltage") == "0.7"

    with pytest.raises(LibertySyntaxError, match=r"cut.lib:2:20: expected ';' before end of file"):
        parse_text("library (x) {\n  nom_voltage : 0.7", "cut.lib", close_library=True)
    with pytest.raises(LibertySyntaxError, match=r"cut.lib:1:15: no library group is open"):
        parse_text("library (x) {}", "cut.lib", close_library=True)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        parse_file(tmp_path / "absent.lib")


def test_not_text():
    with pytest.raises(LibertyError, match="not_text.lib: not a text file"):
        parse_file(CASES / "not_text.lib")
