import os
import re
import sys
from pathlib import Path

import pytest

from adkin.sim.cache import Cache
from adkin.sim.pool import DeckJob, available_memory_bytes, choose_workers, run_jobs, usable_cores

CASES = Path(__file__).parent / "cases" / "sim"
NAMES = ["t_clk_rise_50", "t_qn_fall_50"]
GIB = 1 << 30


def fake_ngspice(tmp_path: Path) -> str:
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + (CASES / "fake_ngspice.py").read_text())
    script.chmod(0o755)
    return str(script)


def job(name: str, fail: str = "") -> DeckJob:
    def render(method, points):
        marks = [f"* init {method}", f"* points {' '.join(map(str, points))}", f"* names {' '.join(NAMES)}"]
        return "\n".join(marks + ([f"* fail {fail}"] if fail else [])) + "\n"
    return DeckJob(name=name, render=render, points=[0, 1, 2], names=NAMES, includes=[], osdi=[])


def calls(tmp_path: Path) -> list[str]:
    return (tmp_path / "calls.log").read_text().splitlines()


# POOL SIZE

@pytest.mark.parametrize("cores, available_bytes, peak_bytes, workers", [
    (8, 4 * GIB, GIB, 4),
    (8, 4 * GIB - 1, GIB, 3),
    (4, 5 * GIB, GIB, 4),
    (5, 4 * GIB, GIB, 4),
    (8, GIB - 1, GIB, 1),
    (1, 64 * GIB, GIB, 1),
])
def test_choose_workers(cores, available_bytes, peak_bytes, workers):
    assert choose_workers(cores, available_bytes, peak_bytes) == workers


def test_choose_workers_refuses_zero_peak():
    with pytest.raises(ValueError, match="peak_bytes=0"):
        choose_workers(8, 4 * GIB, 0)


def test_machine_limits():
    assert usable_cores() == len(os.sched_getaffinity(0)) >= 1
    assert available_memory_bytes(CASES / "meminfo_good.txt") == 24306956 * 1024
    for case, message in [("meminfo_garbled.txt", "unparsed MemAvailable"),
                          ("meminfo_no_available.txt", "no MemAvailable"), ("absent.txt", "cannot read")]:
        with pytest.raises(RuntimeError, match=message):
            available_memory_bytes(CASES / case)


# RETRIES

def test_retries_run_out(tmp_path):
    result = run_jobs([job("dff.s0", fail="all 1")], tmp_path / "run", retries=2,
                      ngspice=fake_ngspice(tmp_path))["dff.s0"]
    assert calls(tmp_path) == ["ic 0 1 2", "write 1", "ic 1"]
    assert result.runs == 3
    assert result.failed == [1] and 1 not in result.values
    assert sorted(result.values) == [0, 2]
    assert "try2 (ic) point 1: status 'short'" in result.errors[1]
    assert result.retried == ()


def test_retry_with_second_init_method(tmp_path, capsys):
    cache = Cache(tmp_path / "cache")
    result = run_jobs([job("dff.s0", fail="ic 1")], tmp_path / "run", cache=cache, retries=1,
                      ngspice=fake_ngspice(tmp_path))["dff.s0"]
    assert calls(tmp_path) == ["ic 0 1 2", "write 1"]
    assert result.failed == [] and result.retried == (1,)
    assert re.fullmatch(r"\[1/1\] dff\.s0: 3 points, 0 failed, 1 retried, \d+\.\d s", capsys.readouterr().err.strip())
    assert result.values[1] == {"t_clk_rise_50": 2e-10, "t_qn_fall_50": 2.01e-10}
    assert "* init write\n* points 1\n" in (tmp_path / "run" / "dff.s0" / "try1" / "deck.sp").read_text()
    assert len(list((tmp_path / "cache").iterdir())) == 1


def test_no_retry_when_retries_is_zero(tmp_path):
    result = run_jobs([job("dff.s0", fail="ic 1")], tmp_path / "run", retries=0,
                      ngspice=fake_ngspice(tmp_path))["dff.s0"]
    assert calls(tmp_path) == ["ic 0 1 2"]
    assert result.failed == [1] and result.retried == ()


# JOBS

def test_measured_pool_runs_every_job(tmp_path, capsys):
    jobs = [job(f"dff.s{n}") for n in range(4)]
    results = run_jobs(jobs, tmp_path / "run", ngspice=fake_ngspice(tmp_path))
    assert list(results) == [f"dff.s{n}" for n in range(4)]
    assert all(result.runs == 1 and not result.failed for result in results.values())
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 4
    assert all(re.fullmatch(r"\[[1-4]/4\] dff\.s[0-3]: 3 points, 0 failed, \d+\.\d s", line) for line in lines)


def test_bad_setup_is_refused_before_running(tmp_path):
    (tmp_path / "run" / "dff.s0").mkdir(parents=True)
    ngspice = fake_ngspice(tmp_path)
    with pytest.raises(FileExistsError, match="dff.s0"):
        run_jobs([job("dff.s1"), job("dff.s0")], tmp_path / "run", ngspice=ngspice)
    with pytest.raises(ValueError, match="appears twice"):
        run_jobs([job("dff.s1"), job("dff.s1")], tmp_path / "other", ngspice=ngspice)
    with pytest.raises(ValueError, match="retries"):
        run_jobs([job("dff.s1")], tmp_path / "other", retries=-1, ngspice=ngspice)
    assert not (tmp_path / "calls.log").exists()


def test_render_fault_stops_the_run(tmp_path):
    broken = job("dff.s1")
    broken.render = lambda method, points: 1 / 0
    with pytest.raises(ZeroDivisionError):
        run_jobs([job("dff.s0"), broken, job("dff.s2")], tmp_path / "run", workers=1,
                 ngspice=fake_ngspice(tmp_path))


def ladder_job(name, fails):
    """A job on the delay decks' three init methods; fails lists (method, point) pairs."""
    def render(method, points):
        marks = [f"* init {method}", f"* points {' '.join(map(str, points))}", f"* names {' '.join(NAMES)}"]
        return "\n".join(marks + [f"* fail {how} {point}" for how, point in fails]) + "\n"
    return DeckJob(name=name, render=render, points=[0, 1, 2], names=NAMES, includes=[], osdi=[],
                   init_methods=("ic", "write", "write_abstol"))


def test_without_a_count_each_init_method_runs_once(tmp_path):
    result = run_jobs([ladder_job("icg.s0", [("ic", 1), ("write", 1)])], tmp_path / "run",
                      ngspice=fake_ngspice(tmp_path))["icg.s0"]
    assert calls(tmp_path) == ["ic 0 1 2", "write 1", "write_abstol 1"]
    assert result.failed == [] and result.retried == (1,)
    assert result.values[1] == {"t_clk_rise_50": 2e-10, "t_qn_fall_50": 2.01e-10}


def test_without_a_count_the_ladder_does_not_cycle(tmp_path):
    result = run_jobs([ladder_job("icg.s0", [("all", 1)]), job("dff.s0", fail="all 2")], tmp_path / "run",
                      workers=1, ngspice=fake_ngspice(tmp_path))
    assert calls(tmp_path) == ["ic 0 1 2", "write 1", "write_abstol 1", "ic 0 1 2", "write 2"]
    assert result["icg.s0"].failed == [1] and result["icg.s0"].runs == 3
    assert result["dff.s0"].failed == [2] and result["dff.s0"].runs == 2
    assert "try2 (write_abstol) point 1: status 'short'" in result["icg.s0"].errors[1]


def test_a_count_below_the_ladder_stops_short_of_its_last_rung(tmp_path):
    result = run_jobs([ladder_job("icg.s0", [("ic", 1), ("write", 1)])], tmp_path / "run", retries=1,
                      ngspice=fake_ngspice(tmp_path))["icg.s0"]
    assert calls(tmp_path) == ["ic 0 1 2", "write 1"]
    assert result.failed == [1]
