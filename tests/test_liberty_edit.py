import copy
import gzip
import re
from pathlib import Path

import pytest

from adkin import kit
from adkin.__main__ import main
from adkin.liberty.edit import (
    drop, merge, read_library, save_library, select, set_attribute, split, subset,
)
from adkin.liberty.model import (
    Group, LibertyError, SimpleAttribute, Value, complex_attribute, quoted, simple_attribute,
)
from adkin.liberty.parse import LibertySyntaxError, parse_file, parse_text
from adkin.liberty.write import write_library

CASES = Path(__file__).parent / "cases" / "liberty" / "edit"
COMMITTED = Path(__file__).parent.parent / "liberty" / "tt_0p70v_25c" / "adkin_seq_rvt_tt_0p70v_25c.lib"
SHIPPED_SEQ = kit.flow_home() / "platforms" / "asap7" / "lib" / "NLDM" / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"

A_CELLS = ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]
B_CELLS = ["DFFLQNx1_ASAP7_75t_R"]


@pytest.fixture
def a():
    return read_library(CASES / "a.lib")


@pytest.fixture
def b():
    return read_library(CASES / "b.lib")


def _cells(library):
    return [cell.name for cell in library.groups("cell")]


def _header(library):
    return [item for item in library.items if not (isinstance(item, Group) and item.kind == "cell")]


def _replace(library, item):
    """Put item in place of the header items of the same name, or drop them when item is a name."""
    name = item if isinstance(item, str) else (item.kind if isinstance(item, Group) else item.name)
    index = next(i for i, old in enumerate(library.items)
                 if (old.kind if isinstance(old, Group) else old.name) == name)
    library.items = [old for old in library.items
                     if (old.kind if isinstance(old, Group) else old.name) != name]
    if not isinstance(item, str):
        library.items.insert(index, item)
    return library


# SUBSET

def test_subset_keeps_header_and_matching_cells_in_library_order(a):
    original = copy.deepcopy(a)
    result = subset(a, ["DHLx1_ASAP7_75t_R", "DFFHQNx1*"])

    assert _cells(result) == ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]
    assert result.names == a.names
    assert _header(result) == _header(a)
    assert result.group("cell", "DHLx1_ASAP7_75t_R") == a.group("cell", "DHLx1_ASAP7_75t_R")

    set_attribute(result, "cell(DHLx1*)/area", "1")
    drop(result, "lu_table_template(*)")
    assert a == original


def test_subset_is_case_sensitive(a):
    with pytest.raises(LibertyError, match=r"no cell of library \(edit_a\) matches 'dffhqnx1\*'"):
        subset(a, ["dffhqnx1*"])


def test_subset_names_only_the_pattern_that_matched_nothing(a):
    with pytest.raises(LibertyError) as caught:
        subset(a, ["DFFHQNx1*", "SDFHx1_ASAP7_75t_R"])
    assert str(caught.value) == "no cell of library (edit_a) matches 'SDFHx1_ASAP7_75t_R'"


# MERGE

def test_merge_takes_first_header_and_every_cell(a, b):
    originals = copy.deepcopy((a, b))
    result = merge([("a.lib", a), ("b.lib", b)])

    assert result.names == (Value("edit_a"),)
    assert _cells(result) == A_CELLS + B_CELLS
    assert _header(result) == _header(a) + [
        complex_attribute("voltage_map", "GND", "0"),
        b.group("lu_table_template", "delay_template_2x2"),
    ]
    assert (a, b) == originals

    assert merge([("a.lib", a), ("b.lib", b)], name="edit_ab").names == (Value("edit_ab"),)


def test_merge_keeps_the_first_value_of_other_header_attributes(a, b):
    assert a.value("revision") != b.value("revision")

    forward = merge([("a.lib", a), ("b.lib", b)])
    assert (forward.value("revision"), forward.value("comment")) == ("1.0", "library A")
    assert _cells(forward) == A_CELLS + B_CELLS

    backward = merge([("b.lib", b), ("a.lib", a)])
    assert (backward.value("revision"), backward.value("comment")) == ("2.0", "library B")
    assert backward.name == "edit_b"
    assert _cells(backward) == B_CELLS + A_CELLS


@pytest.mark.parametrize("text", ["0.7000000006", "0.70", "7e-1"])
def test_merge_compares_numbers_as_numbers(a, b, text):
    _replace(b, simple_attribute("nom_voltage", text))
    assert merge([("a.lib", a), ("b.lib", b)]).value("nom_voltage") == "0.7"


@pytest.mark.parametrize("item, shown_a, shown_b", [
    (simple_attribute("nom_voltage", "0.7000000014"), "0.7", "0.7000000014"),
    (simple_attribute("time_unit", "1ns", quoted=True), '"1ps"', '"1ns"'),
    (complex_attribute("capacitive_load_unit", "1", "pf"), "(1, ff)", "(1, pf)"),
    (simple_attribute("delay_model", "table_lookup_x"), "table_lookup", "table_lookup_x"),
    (simple_attribute("slew_upper_threshold_pct_rise", "80"), "90", "80"),
    (simple_attribute("input_threshold_pct_fall", "50.1"), "50", "50.1"),
    ("nom_temperature", "25", "not given"),
])
def test_merge_refuses_a_meaning_attribute_that_differs(a, b, item, shown_a, shown_b):
    name = item if isinstance(item, str) else item.name
    _replace(b, item)

    with pytest.raises(LibertyError) as caught:
        merge([("a.lib", a), ("b.lib", b)])
    assert str(caught.value) == f"{name} differs: {shown_a} in a.lib, {shown_b} in b.lib"

    with pytest.raises(LibertyError) as caught:
        merge([("b.lib", b), ("a.lib", a)])
    assert str(caught.value) == f"{name} differs: {shown_b} in b.lib, {shown_a} in a.lib"


def test_merge_refuses_a_meaning_attribute_only_a_later_library_gives(a, b):
    _replace(a, "nom_temperature")
    _replace(b, "nom_temperature")
    third = copy.deepcopy(b)
    third.items.insert(0, simple_attribute("nom_temperature", "25"))

    assert merge([("a.lib", a), ("b.lib", b)]).attributes("nom_temperature") == []
    with pytest.raises(LibertyError, match="nom_temperature differs: not given in a.lib, 25 in c.lib"):
        merge([("a.lib", a), ("b.lib", b), ("c.lib", third)])


def _changed_template(library):
    template = library.group("lu_table_template", "constraint_template_2x2")
    template.items[2] = complex_attribute("index_1", quoted("5, 20"))


def _changed_conditions(library):
    set_attribute(library, "operating_conditions(PVT_0P7V_25C)/voltage", "0.75")


def _changed_voltage_map(library):
    _replace(library, "voltage_map")
    library.items[:0] = [complex_attribute("voltage_map", "VDD", "0.8"), complex_attribute("voltage_map", "VSS", "0")]


def _changed_define(library):
    library.items[0] = complex_attribute("define", "drive_class", "cell", "int")


@pytest.mark.parametrize("change, message", [
    (_changed_template, r"lu_table_template \(constraint_template_2x2\) differs between a.lib and b.lib"),
    (_changed_conditions, r"operating_conditions \(PVT_0P7V_25C\) differs between a.lib and b.lib"),
    (_changed_voltage_map, r"voltage_map \(VDD\) differs: \(VDD, 0.7\) in a.lib, \(VDD, 0.8\) in b.lib"),
    (_changed_define, r"define \(drive_class, cell\) differs: "
                      r"\(drive_class, cell, string\) in a.lib, \(drive_class, cell, int\) in b.lib"),
])
def test_merge_refuses_a_header_group_that_differs(a, b, change, message):
    change(b)
    with pytest.raises(LibertyError, match=f"^{message}$"):
        merge([("a.lib", a), ("b.lib", b)])


def test_merge_matches_repeated_groups_by_order(a, b):
    rise = Group("normalized_driver_waveform", (Value("waveform"),), [simple_attribute("driver_waveform_name", "rise")])
    fall = Group("normalized_driver_waveform", (Value("waveform"),), [simple_attribute("driver_waveform_name", "fall")])
    a.items[1:1] = [rise, fall]
    b.items[1:1] = [copy.deepcopy(rise), copy.deepcopy(fall)]
    assert merge([("a.lib", a), ("b.lib", b)]).groups("normalized_driver_waveform") == [rise, fall]

    b.items[1:3] = [copy.deepcopy(fall), copy.deepcopy(rise)]
    with pytest.raises(LibertyError, match=r"normalized_driver_waveform \(waveform\) differs between a.lib and b.lib"):
        merge([("a.lib", a), ("b.lib", b)])


def test_merge_refuses_a_cell_in_two_libraries(a, b):
    again = subset(a, ["DFFHQNx2*"])
    with pytest.raises(LibertyError, match="^cell DFFHQNx2_ASAP7_75t_R appears in both a.lib and again.lib$"):
        merge([("a.lib", a), ("b.lib", b), ("again.lib", again)])


def test_merge_refuses_a_cell_twice_in_one_library(a, b):
    b.items.append(copy.deepcopy(b.group("cell")))
    with pytest.raises(LibertyError, match="^cell DFFLQNx1_ASAP7_75t_R appears twice in b.lib$"):
        merge([("a.lib", a), ("b.lib", b)])


def test_merge_of_one_library_is_a_copy(a):
    result = merge([("a.lib", a)])
    assert result == a
    assert result is not a
    assert result.group("cell", A_CELLS[0]) is not a.group("cell", A_CELLS[0])


def test_merge_of_nothing():
    with pytest.raises(LibertyError, match="no libraries to merge"):
        merge([])


# SPLIT

def test_split_and_merge_the_committed_library(tmp_path):
    library = read_library(COMMITTED)
    parts = split(library)
    assert [_cells(part) for part in parts] == [[cell] for cell in _cells(library)]
    assert len(parts) == len(_cells(library)) >= 2

    read_back = []
    for part in parts:
        assert part.names == library.names
        assert _header(part) == _header(library)
        path = save_library(part, tmp_path / f"{part.group('cell').name}.lib", "pytest")
        read_back.append((str(path), read_library(path)))
        assert read_back[-1][1] == part

    assert merge(read_back) == library


def test_split_refuses_a_library_without_cells(a):
    with pytest.raises(LibertyError, match=r"library \(edit_a\) has no cells"):
        split(Group("library", a.names, _header(a)))


def test_split_refuses_a_repeated_cell(a):
    a.items.append(copy.deepcopy(a.group("cell", "DHLx1_ASAP7_75t_R")))
    with pytest.raises(LibertyError, match=r"cell DHLx1_ASAP7_75t_R appears twice in library \(edit_a\)"):
        split(a)


# PATHS

def test_select(a):
    hold = select(a, "cell(DFF*)/pin(D)/timing[timing_type=hold_rising]")
    assert [timing.group("rise_constraint").values("values")[0] for timing in hold] == ["-4.4, -3.5", "-4.2, -3.3"]
    assert hold[0] is a.group("cell", A_CELLS[0]).group("pin", "D").groups("timing")[1]

    assert len(select(a, "cell(*)/pin(*)/timing()[related_pin=CLK][timing_type=setup_rising]")) == 1
    assert len(select(a, "cell(DFFHQNx[12]*)[drive_class=x2]")) == 1
    assert [pin.name for pin in select(a, "cell(DHL*)/pin[direction=input]")] == ["CLK", "D"]


def test_set_replaces_and_appends(a):
    assert set_attribute(a, "cell(*)/drive_class", "x9") == 3
    drive = [cell.attribute("drive_class") for cell in a.groups("cell")]
    assert [attribute.value for attribute in drive] == [Value("x9", quoted=True)] * 2 + [Value("x9")]
    assert a.group("cell", "DHLx1_ASAP7_75t_R").items[-1] == drive[-1]

    assert set_attribute(a, "cell(*)/pin(D)/timing[timing_type=hold_rising]/related_pin", "CLK2") == 2
    assert [timing.attribute("related_pin").value for timing in select(a, "cell(*)/pin(D)/timing[related_pin=CLK2]")] \
        == [Value("CLK2", quoted=True)] * 2

    assert parse_text(write_library(a, "pytest")) == a


@pytest.mark.parametrize("text, forced, expected", [
    ("0.25", None, Value("0.25")),
    ("1.0 beta", None, Value("1.0 beta", quoted=True)),
    ("1ps", None, Value("1ps", quoted=True)),
    ("", None, Value("", quoted=True)),
    ("0.25", True, Value("0.25", quoted=True)),
    ("beta", False, Value("beta")),
])
def test_set_quotes_text_that_needs_it(a, text, forced, expected):
    assert a.attribute("revision").value.quoted
    set_attribute(a, "revision", text, quoted=forced)
    set_attribute(a, "date", text, quoted=forced)
    assert a.attribute("revision").value == Value(text, quoted=True if forced is None else expected.quoted)
    assert a.attribute("date").value == expected
    assert parse_text(write_library(a, "pytest")) == a


@pytest.mark.parametrize("text, message", [
    ("1.0 beta", "must be quoted"),
    ("1ps", "must be quoted"),
    ('say "x"', "unescaped"),
])
def test_set_refuses_text_it_cannot_write(a, text, message):
    original = copy.deepcopy(a)
    with pytest.raises(LibertyError, match=message):
        set_attribute(a, "revision", text, quoted=None if "unescaped" in message else False)
    assert a == original


def test_set_refuses_a_complex_attribute(a):
    original = copy.deepcopy(a)
    with pytest.raises(LibertyError, match="capacitive_load_unit is a complex attribute in library"):
        set_attribute(a, "capacitive_load_unit", "1")
    assert a == original


def test_set_refuses_a_path_ending_in_groups(a):
    with pytest.raises(LibertyError, match=r"must end in an attribute name, not 'pin\(D\)'"):
        set_attribute(a, "cell(*)/pin(D)", "1")


@pytest.mark.parametrize("path, element, under", [
    ("cell(DFF*)/pin(X)/capacitance", "pin(X)", "cell(DFF*)"),
    ("cell(SDF*)/area", "cell(SDF*)", "the library"),
    ("cell(*)/pin(D)/timing[timing_type=hold_falling]/related_pin", "timing[timing_type=hold_falling]",
     "cell(*)/pin(D)"),
])
def test_path_that_selects_nothing(a, path, element, under):
    original = copy.deepcopy(a)
    with pytest.raises(LibertyError) as caught:
        set_attribute(a, path, "1")
    assert str(caught.value) == f"path {path!r}: nothing matches {element!r} under {under}"
    assert a == original


@pytest.mark.parametrize("path", [
    "cell(DFF*/area",
    "cell(DFF*))/area",
    "cell(*)[area=1/area",
    "cell(*)//area",
    "cell(*)/",
    "",
    "cell(*)[1area=1]/area",
    "cell(*)[area]/area",
    "9cell(*)/area",
    "cell(*)x/area",
])
def test_garbled_path(a, path):
    with pytest.raises(LibertyError, match="^" + re.escape(f"garbled path {path!r}")):
        set_attribute(a, path, "1")


def test_path_step_without_a_selector(a):
    with pytest.raises(LibertyError, match=r"^path 'cell/area': 'cell' must select groups"):
        set_attribute(a, "cell/area", "1")


def test_drop_groups_and_attributes(a):
    assert drop(a, "cell(*)/pin(D)/timing[timing_type=hold_rising]") == 2
    assert [timing.value("timing_type") for timing in select(a, "cell(*)/pin(D)/timing()")] \
        == ["setup_rising", "setup_falling"]

    assert drop(a, "cell(*)/pin(*)/capacitance") == 4
    assert drop(a, "voltage_map") == 2
    assert a.attributes("voltage_map") == []
    assert drop(a, "cell(DHL*)") == 1
    assert _cells(a) == A_CELLS[:2]


def test_drop_nothing(a):
    original = copy.deepcopy(a)
    with pytest.raises(LibertyError, match=r"nothing matches 'max_transition' under cell\(\*\)/pin\(\*\)"):
        drop(a, "cell(*)/pin(*)/max_transition")
    with pytest.raises(LibertyError, match=r"nothing matches 'timing\[timing_type=hold_falling\]'"):
        drop(a, "cell(*)/pin(*)/timing[timing_type=hold_falling]")
    assert a == original


# FILES

def test_read_and_save_gzip(tmp_path, a):
    packed = tmp_path / "a.lib.gz"
    packed.write_bytes(gzip.compress((CASES / "a.lib").read_bytes()))
    assert read_library(packed) == a

    written = save_library(a, tmp_path / "out" / "a.lib.gz", "pytest")
    assert read_library(written) == a
    assert gzip.decompress(written.read_bytes()).startswith(b"/* Generated by: pytest (ADKIN)")


@pytest.mark.parametrize("name", ["absent.lib", "absent.lib.gz"])
def test_read_missing_file(tmp_path, name):
    with pytest.raises(LibertyError, match=f"{tmp_path / name}: no such Liberty file"):
        read_library(tmp_path / name)


def test_read_garbled_files(tmp_path):
    path = CASES / "unclosed.lib"
    with pytest.raises(LibertySyntaxError, match=rf"^{path}:1:1: group library \(edit_unclosed\) is never closed"):
        read_library(path)

    packed = tmp_path / "unclosed.lib.gz"
    packed.write_bytes(gzip.compress(path.read_bytes()))
    with pytest.raises(LibertySyntaxError, match=rf"^{packed}:1:1: "):
        read_library(packed)

    plain = tmp_path / "plain.lib.gz"
    plain.write_bytes(path.read_bytes())
    with pytest.raises(LibertyError, match=f"{plain}: not a complete gzip file"):
        read_library(plain)


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    a_lib, b_lib = str(CASES / "a.lib"), str(CASES / "b.lib")
    small = tmp_path / "small.lib"
    merged = tmp_path / "merged.lib.gz"
    parts = tmp_path / "parts"
    edited = tmp_path / "edited.lib"

    assert main(["lib", "subset", a_lib, "--cells", "DFFHQNx1*", "DHLx1_ASAP7_75t_R", "-o", str(small)]) == 0
    assert main(["lib", "merge", str(small), b_lib, "-o", str(merged), "--name", "edit_ab"]) == 0
    assert main(["lib", "split", str(merged), "-o", str(parts)]) == 0
    dhl = parts / "DHLx1_ASAP7_75t_R.lib"
    assert main(["lib", "set", str(dhl), "cell(*)/pin(D)/timing()/timing_type", "setup_rising", "--quoted",
                 "-o", str(edited)]) == 0
    assert main(["lib", "drop", str(edited), "voltage_map", "-o", str(edited)]) == 0

    assert sorted(path.name for path in parts.iterdir()) == sorted(f"{cell}.lib" for cell in
                                                                   [A_CELLS[0], A_CELLS[2]] + B_CELLS)
    assert read_library(merged).name == "edit_ab"
    assert _cells(read_library(merged)) == [A_CELLS[0], A_CELLS[2]] + B_CELLS
    assert capsys.readouterr().out.split() == [str(small), str(merged)] + \
        [str(parts / f"{cell}.lib") for cell in [A_CELLS[0], A_CELLS[2]] + B_CELLS] + [str(edited)] * 2

    result = parse_file(edited)
    assert result.attributes("voltage_map") == []
    timing = select(result, "cell(*)/pin(D)/timing()")[0]
    assert timing.attribute("timing_type") == SimpleAttribute("timing_type", Value("setup_rising", quoted=True))
    assert edited.read_text().splitlines()[0] == (
        f"/* Generated by: python -m adkin lib drop {edited} voltage_map -o {edited} (ADKIN); do not edit by hand */")


@pytest.mark.parametrize("argv, message", [
    (["merge", "{a}", "{a}"], "cell DFFHQNx1_ASAP7_75t_R appears in both {a} and {a}"),
    (["subset", "{tmp}/absent.lib", "--cells", "X"], "{tmp}/absent.lib: no such Liberty file"),
    (["set", "{a}", "cell(*)/capacitive_load_unit(x)", "1"],
     "path 'cell(*)/capacitive_load_unit(x)' must end in an attribute name, not 'capacitive_load_unit(x)'"),
])
def test_command_line_error(tmp_path, capsys, argv, message):
    fill = {"a": CASES / "a.lib", "tmp": tmp_path}
    out = tmp_path / "out.lib"
    assert main(["lib"] + [arg.format(**fill) for arg in argv] + ["-o", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"python -m adkin lib: {message.format(**fill)}\n"
    assert not out.exists()


# SHIPPED LIBRARY

def test_shipped_seq_library_splits_and_merges_back():
    library = read_library(SHIPPED_SEQ)

    parts = split(library)
    assert len(parts) == len(library.groups("cell")) > 30
    assert merge([(part.group("cell").name, part) for part in parts]) == library

    kept = subset(library, ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx3*"])
    assert _cells(kept) == ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"]
    assert _header(kept) == _header(library)
