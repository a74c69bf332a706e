import sys
from pathlib import Path

import pytest

from adkin.sim.ngspice import ngspice_version, parse_output, run_deck

CASES = Path(__file__).parent / "cases" / "sim"
NAMES = ["t_clk_rise_50", "t_qn_fall_50"]


def fake_ngspice(tmp_path: Path) -> str:
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + (CASES / "fake_ngspice.py").read_text())
    script.chmod(0o755)
    return str(script)


def parse_case(name: str, points=(0, 1, 2)):
    return parse_output((CASES / name).read_text(), list(points), NAMES)


# PARSER

def test_good_output_parses_every_value():
    results = parse_case("good_3points.out")
    assert all(point.ok for point in results.values())
    assert results[0].values == {"t_clk_rise_50": 4.89015e-10, "t_qn_fall_50": 5.01231e-10}
    assert results[1].values["t_clk_rise_50"] == -1.2e-16
    assert results[2].values["t_clk_rise_50"] == 0.0


@pytest.mark.parametrize("case, bad_points, reasons", [
    ("loop_short.out", [2], ["point 2: no status line", "t_clk_rise_50 missing"]),
    ("dropped_meas.out", [1], ["point 1: t_qn_fall_50 missing"]),
    ("doubled_name.out", [1], ["point 1: t_qn_fall_50 appears 2 times"]),
    ("doubled_status.out", [1], ["point 1: status line appears 2 times"]),
    ("status_short.out", [2], ["point 2: status 'short'"]),
    ("garbled_value.out", [0, 2], ["point 0: t_qn_fall_50 has garbled value 'nan'",
                                   "point 2: t_qn_fall_50 has garbled value '4.8.1E-10'"]),
    ("meas_failed.out", [1], ["point 1: t_qn_fall_50 has no value"]),
    ("unexpected_name.out", [1], ["point 1: unexpected name t_q_rise_50"]),
    ("empty.out", [0, 1, 2], ["point 0: no status line", "point 2: no status line"]),
])
def test_bad_output_fails_the_point(case, bad_points, reasons):
    results = parse_case(case)
    assert [index for index, point in results.items() if not point.ok] == bad_points
    assert all(results[index].values is None for index in bad_points)
    errors = " ".join(results[index].error for index in bad_points)
    for reason in reasons:
        assert reason in errors


def test_unexpected_point_fails_the_whole_deck():
    results = parse_case("unexpected_point.out")
    assert not any(point.ok for point in results.values())
    assert "unexpected point 3" in results[0].error


def test_unparsed_protocol_line_fails():
    results = parse_case("unparsed_meas.out")
    assert [index for index, point in results.items() if not point.ok] == [1]
    assert "unparsed line" in results[1].error
    results = parse_case("unparsed_index.out")
    assert not any(point.ok for point in results.values())
    assert "'adkin point two status ok'" in results[0].error


def test_bad_request_is_refused():
    with pytest.raises(ValueError, match="point listed twice"):
        parse_case("good_3points.out", points=(0, 1, 1))
    with pytest.raises(ValueError, match="no points"):
        parse_case("good_3points.out", points=())


# RUNNER

def test_version_from_fake_and_missing_executable(tmp_path):
    assert ngspice_version(fake_ngspice(tmp_path)) == "ngspice-45"
    with pytest.raises(RuntimeError, match="no-ngspice"):
        ngspice_version(str(tmp_path / "no-ngspice"))


def test_run_deck_writes_folder_and_parses(tmp_path):
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_bytes(b"")
    deck = f"* case {CASES / 'good_3points.out'}\n"
    result = run_deck(deck, tmp_path / "run", [0, 1, 2], NAMES, osdi=[osdi], ngspice=fake_ngspice(tmp_path))
    assert result.failed == []
    assert result.peak_rss_bytes > 0
    assert (tmp_path / "run" / "deck.sp").read_text() == deck
    assert (tmp_path / "run" / ".spiceinit").read_text() == f"osdi {osdi}\nset num_threads=1\n"
    assert "adkin point 2 status ok" in (tmp_path / "run" / "run.log").read_text()


def test_run_deck_refuses_used_folder_and_missing_osdi(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text("* used\n")
    with pytest.raises(FileExistsError, match="not empty"):
        run_deck("* deck\n", tmp_path / "run", [0], NAMES, ngspice=fake_ngspice(tmp_path))
    with pytest.raises(FileNotFoundError, match="none.osdi"):
        run_deck("* deck\n", tmp_path / "other", [0], NAMES, osdi=[tmp_path / "none.osdi"])
    assert not (tmp_path / "other").exists()


def test_missing_ngspice_fails_every_point(tmp_path):
    result = run_deck("* deck\n", tmp_path / "run", [0, 1], NAMES, ngspice=str(tmp_path / "no-ngspice"))
    assert result.failed == [0, 1]
    assert "not found" in result.points[1].error


def test_nonzero_exit_fails_every_point(tmp_path):
    deck = f"* case {CASES / 'good_3points.out'}\n* exit 3\n"
    result = run_deck(deck, tmp_path / "run", [0, 1, 2], NAMES, ngspice=fake_ngspice(tmp_path))
    assert result.failed == [0, 1, 2]
    assert "exit status 3" in result.points[0].error


@pytest.mark.ngspice
def test_real_ngspice_rc_deck(tmp_path):
    names = ["t_in_rise_50", "t_out_rise_50"]
    result = run_deck((CASES / "rc_two_points.sp").read_text(), tmp_path / "run", [0, 1], names)
    assert result.failed == [], [point.error for point in result.points.values()]
    delay_ps = [(result.points[i].values["t_out_rise_50"] - result.points[i].values["t_in_rise_50"]) * 1e12
                for i in (0, 1)]
    assert 0 < delay_ps[0] < delay_ps[1] < 5
    assert ngspice_version().startswith("ngspice-")
