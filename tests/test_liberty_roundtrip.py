import gzip
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from adkin import kit
from adkin.liberty import roundtrip
from adkin.liberty.model import Group, LibertyError, SimpleAttribute, Value
from adkin.liberty.parse import parse_file
from adkin.liberty.roundtrip import (
    first_difference, first_different_line, round_trip, round_trips, run_round_trips, speed_lines,
    sta_read_seconds,
)
from adkin.liberty.write import write_library

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
COMMITTED = sorted((ROOT / "liberty").rglob("*.lib"))


def _changed_related_pin(library: Group) -> Group:
    timing = library.group("cell").group("pin", "GCLK").group("timing")
    timing.items[0] = SimpleAttribute("related_pin", Value("ENA", quoted=True))
    return library


# DIFFERENCES

def test_first_difference_names_the_path_in_both_orders():
    clean = parse_file(CASES / "small.lib")
    changed = _changed_related_pin(parse_file(CASES / "small.lib"))

    where = "library (adkin_case)/cell (ICGx1_ASAP7_75t_R)/pin (GCLK)/timing () item 1"
    assert first_difference(clean, changed) == (
        f"{where}: SimpleAttribute(name='related_pin', value=Value(text='CLK', quoted=True)) against "
        f"SimpleAttribute(name='related_pin', value=Value(text='ENA', quoted=True))")
    assert "'ENA', quoted=True)) against SimpleAttribute(name='related_pin', value=Value(text='CLK'" in (
        first_difference(changed, clean))
    assert first_difference(clean, parse_file(CASES / "small.lib")) is None


def test_first_difference_counts_items_and_names():
    clean = parse_file(CASES / "small.lib")
    shorter = parse_file(CASES / "small.lib")
    shorter.items.pop()
    assert first_difference(clean, shorter) == "library (adkin_case): 4 items against 3"
    assert first_difference(shorter, clean) == "library (adkin_case): 3 items against 4"

    renamed = parse_file(CASES / "small.lib")
    renamed.names = (Value("other"),)
    assert first_difference(clean, renamed) == "library (adkin_case): library (adkin_case) against library (other)"


def test_first_different_line():
    assert first_different_line("a\nb\nc\n", "a\nb\nc\n") is None
    assert first_different_line("a\nb\nc\n", "a\nB\nc\n") == "line 2: 'b' against 'B'"
    assert first_different_line("a\nb\n", "a\nb\nc\n") == "2 lines against 3"


# ONE FILE

def test_case_holds():
    result = round_trip(CASES / "small.lib")
    assert result.ok, result.error
    assert not result.own
    assert result.text_bytes == len((CASES / "small.lib").read_bytes())


def test_gzip_file_holds(tmp_path):
    path = tmp_path / "small.lib.gz"
    with gzip.open(path, "wt", encoding="utf-8") as stream:
        stream.write((CASES / "small.lib").read_text())
    assert round_trip(path).ok


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.name)
def test_committed_library_is_what_the_writer_writes(path):
    result = round_trip(path)
    assert result.own
    assert result.ok, result.error


def test_own_file_edited_by_hand_fails(tmp_path):
    path = tmp_path / "own.lib"
    path.write_text(write_library(parse_file(CASES / "small.lib"), "pytest"))
    assert round_trip(path).ok and round_trip(path).own

    path.write_text(path.read_text().replace("area : 0.2916;", "area :  0.2916; /* checked */"))
    result = round_trip(path)
    assert result.error == ("not as the writer writes it now, at line 7: "
                            "'area :  0.2916; /* checked */' against 'area : 0.2916;'")


@pytest.mark.parametrize("name, message", [
    ("missing_semicolon.lib", "missing_semicolon.lib:3:19: expected ';' before 'cell_footprint'"),
    ("absent.lib", "absent.lib: no such Liberty file"),
    ("not_text.lib", "not_text.lib: not a text file"),
])
def test_unreadable_file_fails(name, message):
    result = round_trip(CASES / name)
    assert not result.ok
    assert message in result.error


def test_writer_that_loses_an_item_is_caught(monkeypatch):
    def losing(library, generated_by):
        copy = parse_file(CASES / "small.lib")
        copy.group("cell").items.pop(0)
        return write_library(copy, generated_by)

    monkeypatch.setattr(roundtrip, "write_library", losing)
    result = round_trip(CASES / "small.lib")
    assert result.error.startswith(
        "parse, write, parse changes the model at library (adkin_case)/cell (ICGx1_ASAP7_75t_R) item 1: ")


def test_writer_that_drifts_is_caught(monkeypatch):
    calls = []

    def drifting(library, generated_by):
        calls.append(1)
        return write_library(library, generated_by) + "\n" * len(calls)

    monkeypatch.setattr(roundtrip, "write_library", drifting)
    result = round_trip(CASES / "small.lib")
    assert result.error.startswith("a second write differs at ")


def test_workers_keep_the_order():
    paths = [CASES / "small.lib", CASES / "bad_number.lib", CASES / "semicolon_at_line_end.lib"]
    results = round_trips(paths, workers=2)
    assert [result.path for result in results] == [str(path) for path in paths]
    assert [result.ok for result in results] == [True, False, True]


# COMMAND

def test_run_passes_and_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    good = [str(CASES / "small.lib"), "tests/cases/liberty/semicolon_at_line_end.lib"]
    assert run_round_trips(good, 1, None, None, 1, "pytest", []) == 0
    assert capsys.readouterr().out.endswith("PASS roundtrip: 2 of 2 files hold the round trip\n")

    report = tmp_path / "report.md"
    assert run_round_trips(good + [str(CASES / "bad_number.lib")], 1, str(report), None, 1, "pytest",
                           ["note one"]) == 1
    printed = capsys.readouterr().out
    assert "FAIL roundtrip: 2 of 3 files hold the round trip, 1 fail" in printed
    text = report.read_text()
    assert "Generated by `pytest`" in text and "- note one" in text
    # the three times are seconds to two places, which a loaded machine can push past 0.00
    times = r"\| \d+\.\d\d \| \d+\.\d\d \| \d+\.\d\d \|"
    assert re.search(r"\| bad_number\.lib " + times + " FAIL: ", text)
    assert re.search(r"\| tests/cases/liberty/semicolon_at_line_end\.lib " + times + r" holds \|", text)

    assert run_round_trips([], 1, None, None, 1, "pytest", []) == 1
    assert "FAIL roundtrip: no files given" in capsys.readouterr().out


# OPENSTA

def test_sta_reads_and_times_a_case():
    seconds = sta_read_seconds(CASES / "small.lib")
    assert 0 < seconds < 5


def test_sta_missing_or_refusing_fails(tmp_path):
    with pytest.raises(LibertyError, match="nosta is not on PATH"):
        sta_read_seconds(CASES / "small.lib", sta="nosta")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (y) {\n")
    with pytest.raises(LibertyError, match="could not time read_liberty"):
        sta_read_seconds(garbled)


def test_speed_needs_a_run():
    with pytest.raises(LibertyError, match="repeat must be at least 1"):
        speed_lines(CASES / "small.lib", 0)


def test_sta_time_agrees_with_the_process_wall_time(tmp_path):
    """The Tcl timer against the wall time sta takes with and without the read,
    on the largest shipped file (about 1.5 s), to catch a unit slip."""
    largest = kit.flow_home() / "platforms" / "asap7" / "lib" / "NLDM" / "asap7sc7p5t_AO_SRAM_SS_nldm_211120.lib.gz"
    empty = tmp_path / "empty.tcl"
    empty.write_text("puts done\n")

    def wall(script, path):
        start = time.perf_counter()
        subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, check=True,
                       env={**os.environ, "ADKIN_LIBERTY": str(path)}, cwd=tmp_path)
        return time.perf_counter() - start

    read_s = wall(roundtrip.READ_LIBERTY_TCL, largest) - wall(empty, largest)
    timed_s = sta_read_seconds(largest)
    assert 0.5 < timed_s / read_s < 2, (timed_s, read_s)
