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
    ("missing_semicolon.lib", 3, 19, "expected ';' before 'cell_footprint'"),
    ("bad_number.lib", 3, 12, "bad number '0.29.16'"),
    ("bad_table_number.lib", 15, 20, r"bad number '1.3e-' in a table list"),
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


def test_semicolon_left_out_at_line_end():
    library = parse_file(CASES / "semicolon_at_line_end.lib")
    cell = library.group("cell", "DFFHQNx1_ASAP7_75t_R")
    assert cell.value("area") == "0.2916"
    assert cell.group("pin", "D").value("direction") == "input"

    library = parse_text('library (x) {\n  capacitive_load_unit (1,ff)\n  nom_voltage : 0.7\n}\n')
    assert library.values("capacitive_load_unit") == ("1", "ff")
    assert library.value("nom_voltage") == "0.7"


@pytest.mark.parametrize("text, line, column, message", [
    ('library (x) {\n  nom_voltage : 0.7 }\n', 2, 21, "expected ';' before '}'"),
    ('library (x) {\n  capacitive_load_unit (1,ff) nom_voltage : 0.7;\n}\n', 2, 31,
     "expected ';' before 'nom_voltage'"),
    ('library (x) {\n  define (a, cell, string) define (b, cell, string);\n}\n', 2, 28,
     "expected ';' before 'define'"),
])
def test_semicolon_left_out_before_more_on_the_line(text, line, column, message):
    with pytest.raises(LibertySyntaxError, match=message) as caught:
        parse_text(text, "case.lib")
    assert (caught.value.line, caught.value.column) == (line, column)


@pytest.mark.parametrize("text", ["0", "-1.5e-05", "+.5", "7.", "1E+3", "-0.0"])
def test_numbers_read(text):
    assert parse_text(f"library (x) {{ a : {text}; index_1 (\"{text}, 9\"); }}").value("a") == text


@pytest.mark.parametrize("text, column, message", [
    ('a : 1.2.3;', 19, "bad number '1.2.3'"),
    ('a : -.;', 19, "bad number '-.'"),
    ('a : +;', 19, r"bad number '\+'"),
    ('a : 4e;', 19, "bad number '4e'"),
    ('a : 0x10;', 19, "bad number '0x10'"),
    ('index_1 ("1, 2,, 3");', 30, "bad number an empty entry in a table list"),
    ('index_2 ("1, two");', 28, "bad number 'two' in a table list"),
    ('values ("");', 24, "bad number an empty entry in a table list"),
    ('values ("1, 2,");', 29, "bad number an empty entry in a table list"),
])
def test_bad_numbers(text, column, message):
    with pytest.raises(LibertySyntaxError, match=message) as caught:
        parse_text(f"library (x) {{ {text} }}", "case.lib")
    assert (caught.value.line, caught.value.column) == (1, column)


def test_bad_number_on_a_continued_line():
    text = 'library (x) {\n  values ("1, 2, \\\n    3 4, 5");\n}\n'
    with pytest.raises(LibertySyntaxError, match="bad number '3 4' in a table list") as caught:
        parse_text(text, "case.lib")
    assert (caught.value.line, caught.value.column) == (3, 5)


def test_words_that_are_not_table_lists_are_not_numbers():
    library = parse_text('library (x) { a : tt_1.0_25.0; cell_rise ("5, x") { } b ("1, x"); }')
    assert library.value("a") == "tt_1.0_25.0"
    assert library.values("b") == ("1, x",)


def test_empty_text():
    with pytest.raises(LibertySyntaxError, match="expected a library group, found end of file"):
        parse_text("/* nothing */\n", "empty.lib")


def test_close_library():
    library = parse_text("library (x) {\n  nom_voltage : 0.7;\n", "cut.lib", close_library=True)
    assert library.value("nom_voltage") == "0.7"

    library = parse_text("library (x) {\n  nom_voltage : 0.7", "cut.lib", close_library=True)
    assert library.value("nom_voltage") == "0.7"
    with pytest.raises(LibertySyntaxError, match=r"cut.lib:2:16: expected a .* before end of file"):
        parse_text("library (x) {\n  nom_voltage :", "cut.lib", close_library=True)
    with pytest.raises(LibertySyntaxError, match=r"cut.lib:1:15: no library group is open"):
        parse_text("library (x) {}", "cut.lib", close_library=True)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        parse_file(tmp_path / "absent.lib")


def test_not_text():
    with pytest.raises(LibertyError, match="not_text.lib: not a text file"):
        parse_file(CASES / "not_text.lib")
