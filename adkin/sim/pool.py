import os
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from adkin.sim.cache import Cache, CacheError, deck_key
from adkin.sim.ngspice import ngspice_version, run_deck


@dataclass
class DeckJob:
    name: str  # e.g. DFFHQNx1_ASAP7_75t_R.tt_0p70v_25c.delay_slew.s0
    render: Callable[[str, list[int]], str]  # (init method, points) to deck text
    points: list[int]
    names: list[str]
    includes: list[Path]
    osdi: list[Path]
    init_methods: tuple[str, ...] = ("ic", "write")


@dataclass
class JobResult:
    name: str
    values: dict[int, dict[str, float]]
    errors: dict[int, str]
    runs: int  # ngspice runs, 0 when every deck came from the cache
    wall_seconds: float
    peak_rss_bytes: int
    retried: tuple = ()  # points that failed a try and have values from a later one

    @property
    def failed(self) -> list[int]:
        return sorted(self.errors)

    @property
    def cached(self) -> bool:
        return self.runs == 0


def choose_workers(cores: int, available_bytes: int, peak_bytes: int) -> int:
    if cores < 1 or available_bytes < 0 or peak_bytes < 1:
        raise ValueError(f"cannot size the pool from cores={cores}, available_bytes={available_bytes}, "
                         f"peak_bytes={peak_bytes}")
    return max(1, min(cores, available_bytes // peak_bytes))


def usable_cores() -> int:
    return len(os.sched_getaffinity(0))


def available_memory_bytes(meminfo: Path = Path("/proc/meminfo")) -> int:
    try:
        text = Path(meminfo).read_text()
    except OSError as error:
        raise RuntimeError(f"cannot read {meminfo}: {error}") from None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "MemAvailable:":
            if len(fields) == 3 and fields[1].isdigit() and fields[2] == "kB":
                return int(fields[1]) * 1024
            raise RuntimeError(f"unparsed MemAvailable line in {meminfo}: {line!r}")
    raise RuntimeError(f"no MemAvailable line in {meminfo}")


def _check_jobs(jobs, run_root: Path, retries: int | None, workers) -> None:
    if retries is not None and retries < 0:
        raise ValueError(f"retries must be 0 or more, got {retries}")
    if workers is not None and workers < 1:
        raise ValueError(f"workers must be 1 or more, got {workers}")
    seen = set()
    for job in jobs:
        if not job.name or "/" in job.name or job.name in (".", ".."):
            raise ValueError(f"job name {job.name!r} cannot be used as a folder name")
        if job.name in seen:
            raise ValueError(f"job name {job.name} appears twice")
        if not job.init_methods:
            raise ValueError(f"job {job.name} has no init methods")
        if (run_root / job.name).exists():
            raise FileExistsError(f"run folder {run_root / job.name} already exists")
        seen.add(job.name)


def _run_job(job: DeckJob, run_root: Path, cache: Cache | None, version: str | None,
             retries: int | None, ngspice: str) -> JobResult:
    values, errors = {}, {}
    pending = list(job.points)
    runs, wall_seconds, peak_rss_bytes = 0, 0.0, 0
    failed_once = set()

    # Without a count each init method runs once. With one, the methods cycle, so retries beyond
    # the last method repeat from the first.
    attempts = len(job.init_methods) if retries is None else retries + 1
    for attempt in range(attempts):
        method = job.init_methods[attempt % len(job.init_methods)]
        deck_text = job.render(method, list(pending))
        key = deck_key(deck_text, [*job.includes, *job.osdi], version) if cache is not None else None

        # CACHE LOOKUP
        hit = cache.get(key) if cache is not None else None
        if hit is not None:
            if set(hit) != set(pending) or any(set(hit[index]) != set(job.names) for index in hit):
                raise CacheError(f"cache entry {key} does not hold the points and names of job {job.name}")
            values.update(hit)
            for index in hit:
                errors.pop(index, None)
            break

        # NGSPICE RUN
        result = run_deck(deck_text, run_root / job.name / f"try{attempt}", pending, job.names,
                          job.osdi, ngspice)
        runs += 1
        wall_seconds += result.wall_seconds
        peak_rss_bytes = max(peak_rss_bytes, result.peak_rss_bytes)
        if cache is not None and not result.failed:
            cache.put(key, result.points)
        for index, point in result.points.items():
            if point.ok:
                values[index] = point.values
                errors.pop(index, None)
            else:
                previous = errors.get(index)
                note = f"try{attempt} ({method}) {point.error}"
                errors[index] = f"{previous} | {note}" if previous else note
                failed_once.add(index)

        pending = [index for index in pending if index in errors]
        if not pending:
            break

    retried = tuple(sorted(index for index in failed_once if index in values))
    return JobResult(job.name, values, errors, runs, wall_seconds, peak_rss_bytes, retried)


def _report(done: int, total: int, result: JobResult) -> None:
    cost = "cached" if result.cached else f"{result.wall_seconds:.1f} s"
    retried = f", {len(result.retried)} retried" if result.retried else ""
    print(f"[{done}/{total}] {result.name}: {len(result.values) + len(result.errors)} points, "
          f"{len(result.failed)} failed{retried}, {cost}", file=sys.stderr, flush=True)


def run_jobs(jobs: list[DeckJob], run_root: Path, cache: Cache | None = None, retries: int | None = None,
             workers: int | None = None, ngspice: str = "ngspice") -> dict[str, JobResult]:
    run_root = Path(run_root)
    _check_jobs(jobs, run_root, retries, workers)
    version = ngspice_version(ngspice) if cache is not None else None
    results = {}
    queue = list(jobs)

    def run(job: DeckJob) -> JobResult:
        return _run_job(job, run_root, cache, version, retries, ngspice)

    # SIZE THE POOL
    # Jobs run one at a time until one has run ngspice, and its peak RSS then
    # sets how many decks fit in memory at once.
    while workers is None and queue:
        result = run(queue.pop(0))
        results[result.name] = result
        _report(len(results), len(jobs), result)
        if result.peak_rss_bytes > 0:
            workers = choose_workers(usable_cores(), available_memory_bytes(), result.peak_rss_bytes)

    # RUN THE REST
    if queue:
        executor = ThreadPoolExecutor(max_workers=workers)
        futures = {executor.submit(run, job) for job in queue}
        try:
            while futures:
                finished, futures = wait(futures, return_when=FIRST_COMPLETED)
                for future in finished:
                    result = future.result()
                    results[result.name] = result
                    _report(len(results), len(jobs), result)
        finally:
            executor.shutdown(wait=True, cancel_futures=True)

    return {job.name: results[job.name] for job in jobs}
