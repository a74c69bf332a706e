import sys
from pathlib import Path

import pytest

from adkin.sim.cache import Cache, CacheError, deck_key
from adkin.sim.ngspice import PointResult
from adkin.sim.pool import DeckJob, run_jobs

CASES = Path(__file__).parent / "cases" / "sim"
NAMES = ["t_clk_rise_50", "t_qn_fall_50"]
BAD_CASES = ["loop_short.out", "dropped_meas.out", "doubled_name.out", "doubled_status.out",
             "status_short.out", "garbled_value.out", "meas_failed.out", "unexpected_name.out",
             "unexpected_point.out", "unparsed_meas.out", "unparsed_index.out", "empty.out"]


def fake_ngspice(tmp_path: Path) -> str:
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + (CASES / "fake_ngspice.py").read_text())
    script.chmod(0o755)
    return str(script)


def case_job(case: str) -> DeckJob:
    return DeckJob(name=f"dff.{case}", render=lambda method, points: f"* init {method}\n* case {CASES / case}\n",
                   points=[0, 1, 2], names=NAMES, includes=[], osdi=[])


def ok_points() -> dict[int, PointResult]:
    return {0: PointResult(0, {"t_qn_fall_50": 5.01231e-10}, None),
            1: PointResult(1, {"t_qn_fall_50": -1.2e-16}, None)}


# KEY

def test_key_follows_include_content_and_version(tmp_path):
    model = tmp_path / "7nm_TT.pm"
    model.write_text(".model nmos_rvt nmos level=72\n")
    key = deck_key("* deck\n", [model], "ngspice-45")
    assert deck_key("* deck\n", [model], "ngspice-45") == key
    assert deck_key("* deck\n", [model], "ngspice-44") != key
    assert deck_key("* deck \n", [model], "ngspice-45") != key
    model.write_text(".model nmos_rvt nmos level=72 \n")
    assert deck_key("* deck\n", [model], "ngspice-45") != key


def test_key_needs_every_include(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.pm"):
        deck_key("* deck\n", [tmp_path / "absent.pm"], "ngspice-45")


# STORE

def test_put_then_get(tmp_path):
    cache = Cache(tmp_path / "cache")
    key = deck_key("* deck\n", [], "ngspice-45")
    assert cache.get(key) is None
    cache.put(key, ok_points())
    assert cache.get(key) == {0: {"t_qn_fall_50": 5.01231e-10}, 1: {"t_qn_fall_50": -1.2e-16}}


def test_put_refuses_failed_point(tmp_path):
    cache = Cache(tmp_path / "cache")
    points = ok_points() | {2: PointResult(2, None, "point 2: status 'short'")}
    with pytest.raises(ValueError, match=r"failed points \[2\]"):
        cache.put(deck_key("* deck\n", [], "ngspice-45"), points)
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize("text", ["{", '{"key": "KEY", "points": {"0": {"t_qn_fall_50": NaN}}}',
                                  '{"key": "KEY", "points": {}}', '{"points": {"0": {"t_qn_fall_50": 1e-10}}}'])
def test_garbled_file_names_itself(tmp_path, text):
    cache = Cache(tmp_path)
    key = deck_key("* deck\n", [], "ngspice-45")
    (tmp_path / f"{key}.json").write_text(text.replace("KEY", key))
    with pytest.raises(CacheError, match=f"garbled cache file .*{key}.json"):
        cache.get(key)


def test_key_must_be_a_digest(tmp_path):
    with pytest.raises(ValueError, match="SHA-256"):
        Cache(tmp_path).get("../deck")


# THROUGH THE POOL

def test_good_deck_is_stored_and_reused(tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path)
    cache = Cache(tmp_path / "cache")
    first = run_jobs([case_job("good_3points.out")], tmp_path / "run0", cache=cache, ngspice=ngspice)
    second = run_jobs([case_job("good_3points.out")], tmp_path / "run1", cache=cache, ngspice=ngspice)
    assert first["dff.good_3points.out"].runs == 1
    assert second["dff.good_3points.out"].cached
    assert second["dff.good_3points.out"].values == first["dff.good_3points.out"].values
    assert len((tmp_path / "calls.log").read_text().splitlines()) == 1
    assert "[1/1] dff.good_3points.out: 3 points, 0 failed, cached" in capsys.readouterr().err


def test_osdi_content_is_part_of_the_key(tmp_path):
    ngspice = fake_ngspice(tmp_path)
    cache = Cache(tmp_path / "cache")
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_bytes(b"\x7fELF one")
    job = case_job("good_3points.out")
    job.osdi = [osdi]
    assert run_jobs([job], tmp_path / "run0", cache=cache, ngspice=ngspice)[job.name].runs == 1
    osdi.write_bytes(b"\x7fELF two")
    assert run_jobs([job], tmp_path / "run1", cache=cache, ngspice=ngspice)[job.name].runs == 1
    assert len(list((tmp_path / "cache").iterdir())) == 2


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_output_never_reaches_cache(tmp_path, case):
    cache = Cache(tmp_path / "cache")
    result = run_jobs([case_job(case)], tmp_path / "run", cache=cache, retries=0,
                      ngspice=fake_ngspice(tmp_path))[f"dff.{case}"]
    assert result.failed
    assert all(f"point {index}:" in result.errors[index] for index in result.failed)
    assert not (tmp_path / "cache").exists()
