import re
import resource
import shutil
import subprocess
import time
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

POINT_LINE = re.compile(r"adkin point (\d+) status(?: (.*))?")
MEAS_LINE = re.compile(r"adkin meas (\d+) (\S+)(?: (.*))?")
ANY_INDEX = re.compile(r"adkin \S+ (\d+)\b")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
VERSION = re.compile(r"\bngspice-\S+")


@dataclass(frozen=True)
class PointResult:
    index: int
    values: dict[str, float] | None
    error: str | None

    @property
    def ok(self) -> bool:
        return self.error is None


@dataclass(frozen=True)
class DeckResult:
    points: dict[int, PointResult]
    wall_seconds: float
    peak_rss_bytes: int

    @property
    def failed(self) -> list[int]:
        return sorted(index for index, point in self.points.items() if not point.ok)


def ngspice_version(ngspice: str = "ngspice") -> str:
    try:
        completed = subprocess.run([ngspice, "-v"], capture_output=True, text=True,
                                   stdin=subprocess.DEVNULL)
    except OSError as error:
        raise RuntimeError(f"cannot run ngspice executable {ngspice!r}: {error}") from None
    match = VERSION.search(completed.stdout)
    if completed.returncode != 0 or match is None:
        raise RuntimeError(f"{ngspice} -v exited with status {completed.returncode} "
                           f"and printed no ngspice-<version> line:\n{completed.stdout}{completed.stderr}")
    return match.group(0)


def _check_request(points, names) -> None:
    if not points:
        raise ValueError("no points expected")
    if not names:
        raise ValueError("no measurement names expected")
    for label, items in (("point", points), ("name", names)):
        doubled = sorted(item for item, count in Counter(items).items() if count > 1)
        if doubled:
            raise ValueError(f"{label} listed twice in the request: {doubled}")


def _fail_all(points, reason: str) -> dict[int, PointResult]:
    return {index: PointResult(index, None, f"point {index}: {reason}") for index in points}


def parse_output(text: str, points: list[int], names: list[str]) -> dict[int, PointResult]:
    _check_request(points, names)
    expected = set(points)
    statuses = defaultdict(list)
    readings = defaultdict(lambda: defaultdict(list))
    unparsed = defaultdict(list)
    deck_errors = []

    # COLLECT PROTOCOL LINES
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("adkin "):
            continue
        line = line.rstrip()
        point = POINT_LINE.fullmatch(line)
        meas = MEAS_LINE.fullmatch(line)
        found = point or meas or ANY_INDEX.match(line)
        if found is None:
            deck_errors.append(f"unparsed line {number}: {line!r}")
            continue
        index = int(found.group(1))
        if index not in expected:
            deck_errors.append(f"unexpected point {index} on line {number}")
        elif point:
            statuses[index].append((point.group(2) or "").strip())
        elif meas:
            readings[index][meas.group(2)].append((meas.group(3) or "").strip())
        else:
            unparsed[index].append(f"unparsed line {number}: {line!r}")

    if deck_errors:
        return _fail_all(points, "deck output rejected, " + "; ".join(deck_errors))

    # JUDGE EACH POINT
    results = {}
    for index in points:
        problems = list(unparsed[index])
        status = statuses[index]
        if not status:
            problems.append("no status line")
        elif len(status) > 1:
            problems.append(f"status line appears {len(status)} times")
        elif status[0] != "ok":
            problems.append(f"status {status[0] or '(empty)'!r}")

        values = {}
        for name in names:
            raw = readings[index].get(name, [])
            if not raw:
                problems.append(f"{name} missing")
            elif len(raw) > 1:
                problems.append(f"{name} appears {len(raw)} times")
            elif raw[0] == "":
                problems.append(f"{name} has no value (measure failed)")
            elif NUMBER.fullmatch(raw[0]) is None:
                problems.append(f"{name} has garbled value {raw[0]!r}")
            else:
                values[name] = float(raw[0])
        for name in readings[index]:
            if name not in names:
                problems.append(f"unexpected name {name}")

        if problems:
            results[index] = PointResult(index, None, f"point {index}: " + "; ".join(problems))
        else:
            results[index] = PointResult(index, values, None)
    return results


def _write_run_folder(run_dir: Path, deck_text: str, osdi) -> None:
    # ngspice neither accepts quotes nor reports a failed osdi load in its exit
    # status, so a bad path is caught here instead of as a missing model later.
    lines = []
    for path in osdi:
        path = Path(path).resolve()
        if not path.is_file():
            raise FileNotFoundError(f"OSDI file {path} not found")
        if re.search(r"\s", str(path)):
            raise ValueError(f"OSDI path {str(path)!r} contains whitespace, which ngspice cannot load")
        lines.append(f"osdi {path}")
    lines.append("set num_threads=1")

    if run_dir.exists() and any(run_dir.iterdir()):
        raise FileExistsError(f"run folder {run_dir} is not empty (one deck per run folder)")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(deck_text)
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def _find_executable(ngspice: str) -> str | None:
    if "/" in ngspice:
        path = Path(ngspice).resolve()
        return str(path) if path.is_file() else None
    return shutil.which(ngspice)


def run_deck(deck_text: str, run_dir: Path, points: list[int], names: list[str],
             osdi=(), ngspice: str = "ngspice") -> DeckResult:
    _check_request(points, names)
    run_dir = Path(run_dir)
    _write_run_folder(run_dir, deck_text, osdi)

    executable = _find_executable(ngspice)
    if executable is None:
        return DeckResult(_fail_all(points, f"ngspice executable {ngspice!r} not found"), 0.0, 0)

    # stdout and stderr go to separate files because ngspice block-buffers
    # stdout, and a stderr message landing inside a half-flushed protocol line
    # could cut a value short without making it unparsable.
    start = time.monotonic()
    with open(run_dir / "run.log", "w") as log, open(run_dir / "run.err", "w") as err:
        try:
            completed = subprocess.run([executable, "-b", "deck.sp"], cwd=run_dir, stdout=log,
                                       stderr=err, stdin=subprocess.DEVNULL)
        except OSError as error:
            return DeckResult(_fail_all(points, f"cannot run {executable}: {error}"), 0.0, 0)
    wall_seconds = time.monotonic() - start

    # ru_maxrss covers every child reaped so far (KiB on Linux), so it is exact
    # for a deck run alone and an upper bound when decks run in parallel.
    peak_rss_bytes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss * 1024

    if completed.returncode < 0:
        reason = f"ngspice killed by signal {-completed.returncode}, see {run_dir / 'run.err'}"
        return DeckResult(_fail_all(points, reason), wall_seconds, peak_rss_bytes)
    if completed.returncode > 0:
        reason = f"ngspice exit status {completed.returncode}, see {run_dir / 'run.err'}"
        return DeckResult(_fail_all(points, reason), wall_seconds, peak_rss_bytes)

    text = (run_dir / "run.log").read_text(errors="replace")
    return DeckResult(parse_output(text, points, names), wall_seconds, peak_rss_bytes)
