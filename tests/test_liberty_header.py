import copy
from pathlib import Path

import pytest

from adkin import kit
from adkin.conditions import condition_set
from adkin.liberty.header import check_header, operating_conditions_name, read_header, restate_conditions
from adkin.liberty.model import ComplexAttribute, Group, LibertyError, SimpleAttribute, Value
from adkin.liberty.parse import LibertySyntaxError

CASES = Path(__file__).parent / "cases" / "liberty"

KEPT_TT = [
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "voltage_map",
    "voltage_map",
    "voltage_map",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "operating_conditions (PVT_0P7V_25C)",
    "default_operating_conditions",
    "lu_table_template (constraint_template_7x7)",
    "lu_table_template (delay_template_7x7)",
]

CORNER_SETS = {"TT": "tt_0p70v_25c", "FF": "ff_0p77v_0c", "SS": "ss_0p63v_100c"}


def shipped_seq_lib(corner):
    return kit.shipped_liberty(condition_set(CORNER_SETS[corner]))



def _label(item) -> str:
    return item.title if isinstance(item, Group) else item.name


def _walk(group: Group):
    for item in group.items:
        yield item
        if isinstance(item, Group):
            yield from _walk(item)


@pytest.fixture(scope="module")
def header_tt() -> Group:
    return read_header(shipped_seq_lib("TT"), ["delay_template_7x7", "constraint_template_7x7"],
                       "adkin_seq_tt")


# READING

def test_kept_items_in_shipped_order(header_tt):
    assert header_tt.kind == "library"
    assert header_tt.name == "adkin_seq_tt"
    assert [_label(item) for item in header_tt.items] == KEPT_TT


def test_values_are_the_shipped_text(header_tt):
    assert header_tt.attribute("time_unit") == SimpleAttribute("time_unit", Value("1ps", quoted=True))
    assert header_tt.values("capacitive_load_unit") == ("1", "ff")
    assert header_tt.value("nom_voltage") == "0.7"
    template = header_tt.group("lu_table_template", "delay_template_7x7")
    assert template.values("index_2") == ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08",)


def test_nothing_else_kept(header_tt):
    names = {_label(item).split(" (")[0] for item in _walk(header_tt)}
    for left_out in ("normalized_driver_waveform", "input_voltage", "output_voltage",
                     "power_lut_template", "date", "revision", "comment", "values", "cell",
                     "default_max_transition", "in_place_swap_mode"):
        assert left_out not in names
    assert [template.name for template in header_tt.groups("lu_table_template")] == [
        "constraint_template_7x7", "delay_template_7x7"]


def test_only_requested_templates():
    header = read_header(shipped_seq_lib("TT"), ["delay_template_7x7"], "adkin_seq_tt")
    assert [template.name for template in header.groups("lu_table_template")] == ["delay_template_7x7"]


def test_absent_template():
    with pytest.raises(LibertyError, match=r"no lu_table_template \(delay_template_9x9\)"):
        read_header(shipped_seq_lib("TT"), ["delay_template_9x9"], "adkin_seq_tt")


def test_templates_given_as_one_string():
    with pytest.raises(LibertyError, match="templates must be a list"):
        read_header(shipped_seq_lib("TT"), "delay_template_7x7", "adkin_seq_tt")


@pytest.mark.parametrize("corner, vdd, temp_c", [("TT", 0.7, 25), ("FF", 0.77, 0), ("SS", 0.63, 100)])
def test_each_corner_matches_its_condition(corner, vdd, temp_c):
    check_header(read_header(shipped_seq_lib(corner), ["delay_template_7x7"], "adkin_seq"), vdd, temp_c)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib: no such Liberty file"):
        read_header(tmp_path / "absent.lib", ["delay_template_7x7"], "adkin_seq_tt")


@pytest.mark.parametrize("case, line, column, message", [
    ("header_unclosed_group.lib", 7, 3, r"operating_conditions \(PVT_0P7V_25C\) is never closed"),
    ("header_missing_semicolon.lib", 5, 26, "expected ';' before 'nom_voltage'"),
    ("header_bad_token.lib", 6, 15, "unexpected character '='"),
    ("header_no_library.lib", 2, 1, "no library group is open"),
])
def test_garbled_header(case, line, column, message):
    path = CASES / case
    with pytest.raises(LibertySyntaxError, match=message) as caught:
        read_header(path, ["delay_template_7x7"], "adkin_case")
    assert (caught.value.filename, caught.value.line, caught.value.column) == (str(path), line, column)


def test_header_without_nom_voltage():
    with pytest.raises(LibertyError, match="no nom_voltage attribute"):
        read_header(CASES / "header_without_nom_voltage.lib", ["delay_template_7x7"], "adkin_case")


# CHECKING

def test_check_passes_at_tt(header_tt):
    check_header(header_tt, 0.70, 25)


@pytest.mark.parametrize("vdd, temp_c, message", [
    (0.63, 25, "nom_voltage is 0.7 in the header, but the condition's vdd is 0.63"),
    (0.7001, 25, "nom_voltage is 0.7 in the header, but the condition's vdd is 0.7001"),
    (0.6999, 25, "nom_voltage is 0.7 in the header, but the condition's vdd is 0.6999"),
    (0.7, 26, "nom_temperature is 25 in the header, but the condition's temp_c is 26"),
    (0.7, 24.99, "nom_temperature is 25 in the header, but the condition's temp_c is 24.99"),
])
def test_check_fails_past_the_condition(header_tt, vdd, temp_c, message):
    with pytest.raises(LibertyError, match=message):
        check_header(header_tt, vdd, temp_c)


def _replace(header: Group, where: str, name: str, item) -> Group:
    changed = copy.deepcopy(header)
    owner = changed if where == "library" else changed.group(where)
    index = next(i for i, old in enumerate(owner.items) if _label(old) == name)
    owner.items[index] = item
    return changed


@pytest.mark.parametrize("where, name, item, message", [
    ("library", "voltage_map", ComplexAttribute("voltage_map", (Value("VDD"), Value("0.71"))),
     r"voltage_map \(VDD\) is 0.71"),
    ("operating_conditions", "voltage", SimpleAttribute("voltage", Value("0.69")),
     r"operating_conditions \(PVT_0P7V_25C\) voltage is 0.69"),
    ("operating_conditions", "temperature", SimpleAttribute("temperature", Value("26")),
     r"operating_conditions \(PVT_0P7V_25C\) temperature is 26"),
    ("library", "default_operating_conditions",
     SimpleAttribute("default_operating_conditions", Value("PVT_0P7V_26C")),
     "default_operating_conditions is PVT_0P7V_26C"),
    ("library", "time_unit", SimpleAttribute("time_unit", Value("1ns", quoted=True)), "time_unit is '1ns'"),
    ("library", "capacitive_load_unit",
     ComplexAttribute("capacitive_load_unit", (Value("1"), Value("pf"))), r"capacitive_load_unit is \(1,pf\)"),
    ("library", "capacitive_load_unit",
     ComplexAttribute("capacitive_load_unit", (Value("10"), Value("ff"))), r"capacitive_load_unit is \(10,ff\)"),
    ("library", "input_threshold_pct_rise", SimpleAttribute("input_threshold_pct_rise", Value("51")),
     "input_threshold_pct_rise is 51"),
    ("library", "output_threshold_pct_fall", SimpleAttribute("output_threshold_pct_fall", Value("49")),
     "output_threshold_pct_fall is 49"),
    ("library", "slew_lower_threshold_pct_rise",
     SimpleAttribute("slew_lower_threshold_pct_rise", Value("20")), "slew_lower_threshold_pct_rise is 20"),
    ("library", "slew_upper_threshold_pct_fall",
     SimpleAttribute("slew_upper_threshold_pct_fall", Value("80")), "slew_upper_threshold_pct_fall is 80"),
    ("library", "slew_derate_from_library", SimpleAttribute("slew_derate_from_library", Value("0.5")),
     "slew_derate_from_library is 0.5"),
    ("library", "nom_voltage", SimpleAttribute("nom_voltage", Value("high")), "nom_voltage is 'high', not a number"),
])
def test_check_names_the_attribute(header_tt, where, name, item, message):
    with pytest.raises(LibertyError, match=message):
        check_header(_replace(header_tt, where, name, item), 0.7, 25)


def test_check_refuses_bad_condition(header_tt):
    with pytest.raises(LibertyError, match="vdd must be a finite number"):
        check_header(header_tt, float("nan"), 25)
    with pytest.raises(LibertyError, match="temp_c must be a finite number"):
        check_header(header_tt, 0.7, "25")


# CONDITIONS THE KIT SHIPS NO FILE FOR

@pytest.mark.parametrize("corner, vdd, temp_c", [("TT", 0.7, 25), ("FF", 0.77, 0), ("SS", 0.63, 100)])
def test_operating_conditions_named_as_the_kit_names_its_own(corner, vdd, temp_c):
    shipped = read_header(shipped_seq_lib(corner), ["delay_template_7x7"], "adkin_seq")
    assert operating_conditions_name(vdd, temp_c) == shipped.group("operating_conditions").name


@pytest.mark.parametrize("vdd, temp_c, name", [
    (0.63, -40, "PVT_0P63V_M40C"), (0.63, 25, "PVT_0P63V_25C"), (0.63, 125, "PVT_0P63V_125C"),
    (0.77, -40, "PVT_0P77V_M40C"), (0.6, -0.5, "PVT_0P6V_M0P5C"),
])
def test_operating_conditions_name_of_a_held_out_condition(vdd, temp_c, name):
    assert operating_conditions_name(vdd, temp_c) == name


@pytest.mark.parametrize("vdd, temp_c, message", [
    (0, 25, "vdd must be above 0 V"), (-0.63, 25, "vdd must be above 0 V"),
    (float("nan"), 25, "vdd must be a finite number"), (0.63, "25", "temp_c must be a finite number"),
])
def test_operating_conditions_name_refuses_bad_condition(vdd, temp_c, message):
    with pytest.raises(LibertyError, match=message):
        operating_conditions_name(vdd, temp_c)


def test_restated_header_holds_the_condition(header_tt):
    before = copy.deepcopy(header_tt)
    restated = restate_conditions(header_tt, 0.63, -40)
    check_header(restated, 0.63, -40)
    assert header_tt == before, "the shipped header was changed in place"
    with pytest.raises(LibertyError, match="nom_voltage is 0.63 in the header, but the condition's vdd is 0.7"):
        check_header(restated, 0.7, 25)
    with pytest.raises(LibertyError, match="nom_temperature is -40 in the header, but the condition's temp_c is 25"):
        check_header(restated, 0.63, 25)
    assert [_label(item) for item in restated.items] == \
        [_label(item) if not (isinstance(item, Group) and item.kind == "operating_conditions")
         else "operating_conditions (PVT_0P63V_M40C)" for item in header_tt.items]
    assert [item.texts for item in restated.attributes("voltage_map")] == [("VDD", "0.63"), ("VSS", "0"), ("GND", "0")]
    conditions = restated.group("operating_conditions")
    assert [(item.name, item.value.text) for item in conditions.items] == \
        [("process", "1"), ("temperature", "-40"), ("voltage", "0.63")]
    assert restated.value("default_operating_conditions") == "PVT_0P63V_M40C"
    kept = ("nom_process", "time_unit", "input_threshold_pct_rise", "slew_upper_threshold_pct_fall")
    assert [restated.value(name) for name in kept] == [header_tt.value(name) for name in kept]
    assert restated.groups("lu_table_template") == header_tt.groups("lu_table_template")


def test_restated_at_the_shipped_condition_is_the_shipped_header(header_tt):
    assert restate_conditions(header_tt, 0.7, 25) == header_tt


@pytest.mark.parametrize("drop, message", [
    ("voltage_map", "0 voltage_map entries for VDD"),
    ("operating_conditions (PVT_0P7V_25C)", "0 operating_conditions groups"),
    ("nom_temperature", "has no nom_temperature attribute"),
    ("default_operating_conditions", "has no default_operating_conditions attribute"),
])
def test_restate_refuses_a_header_without_the_item(header_tt, drop, message):
    changed = copy.deepcopy(header_tt)
    changed.items = [item for item in changed.items
                     if not (_label(item) == drop and (drop != "voltage_map" or item.texts[0] == "VDD"))]
    with pytest.raises(LibertyError, match=message):
        restate_conditions(changed, 0.63, 25)


def test_restate_refuses_two_vdd_entries(header_tt):
    changed = copy.deepcopy(header_tt)
    changed.items.insert(0, ComplexAttribute("voltage_map", (Value("VDD"), Value("0.7"))))
    with pytest.raises(LibertyError, match="2 voltage_map entries for VDD"):
        restate_conditions(changed, 0.63, 25)
