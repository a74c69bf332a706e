from __future__ import annotations

import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .liberty.compare import CAPACITANCE_KINDS, Entry, Timing, read_side
from .liberty.model import Group, LibertyError
from .liberty.parse import parse_text, read_text
from .liberty.roundtrip import OWN_FIRST_LINE

BOUND_PCT = 5.0
BOUND_PS = 2.0
NEAR_ZERO_PS = 2.0  # a TT time below this in magnitude gives no meaningful ratio
INDEX_TOLERANCE = 1e-9  # relative
POINTS = ("(1,1)", "(1,n)", "(n,1)", "(n,n)", "centre")

CLASSES = (
    ("clock-to-Q", "cell_rise and cell_fall of the rising_edge and falling_edge arcs of flip-flops and latches"),
    ("latch D→Q", "cell_rise and cell_fall of the combinational arcs of latches"),
    ("setup", "rise_constraint and fall_constraint of the setup_rising and setup_falling arcs of flip-flops "
              "and latches"),
    ("hold", "rise_constraint and fall_constraint of the hold_rising and hold_falling arcs of flip-flops "
             "and latches"),
    ("clock gating delay", "cell_rise and cell_fall of the clock gate's CLK→GCLK arcs"),
    ("clock gating setup", "rise_constraint and fall_constraint of the clock gate's setup arcs (ENA, SE)"),
    ("clock gating hold", "rise_constraint and fall_constraint of the clock gate's hold arcs (ENA, SE)"),
    ("combinational", "cell_rise and cell_fall of cells with neither state nor clock gating"),
    ("output slew", "rise_transition and fall_transition of every arc"),
    ("pin capacitance", "capacitance, rise_capacitance and fall_capacitance of every input pin"),
)
CLASS_NAMES = tuple(name for name, _ in CLASSES)
CONSTRAINT_CLASSES = ("setup", "hold", "clock gating setup", "clock gating hold")
CORNERS = ("FF", "SS")
NOT_RUN = "not run"


class CornerRatioError(ValueError):
    pass


# CELLS AND PINS

def cell_kind(cell: Group) -> str:
    if cell.groups("ff") or cell.groups("ff_bank"):
        return "flip-flop"
    if cell.groups("latch") or cell.groups("latch_bank"):
        return "latch"
    if cell.attributes("clock_gating_integrated_cell"):
        return "clock gate"
    if cell.groups("statetable"):
        return "other"
    return "combinational"


def _base_type(timing_type: str) -> str:
    return "combinational" if timing_type.startswith("combinational") else timing_type


def arc_class(kind_of_cell: str, direction: str, timing: Timing | None, kind: str) -> str | None:
    """The class of one table or capacitance, or None where it falls in no class."""
    if kind in CAPACITANCE_KINDS:
        return "pin capacitance" if direction == "input" else None
    if kind in ("rise_transition", "fall_transition"):
        return "output slew"

    timing_type = timing.timing_type
    if kind in ("cell_rise", "cell_fall"):
        if timing_type in ("rising_edge", "falling_edge") and kind_of_cell in ("flip-flop", "latch"):
            return "clock-to-Q"
        if _base_type(timing_type) == "combinational":
            return {"latch": "latch D→Q", "clock gate": "clock gating delay",
                    "combinational": "combinational"}.get(kind_of_cell)
        return None

    check = "setup" if timing_type.startswith("setup_") else "hold" if timing_type.startswith("hold_") else None
    if check is None:
        return None
    if kind_of_cell in ("flip-flop", "latch"):
        return check
    if kind_of_cell == "clock gate":
        return f"clock gating {check}"
    return None


# LIBRARIES

@dataclass
class Library:
    corner: str
    path: Path
    name: str
    generated_by: str | None
    entries: dict[tuple, Entry]
    cell_kinds: dict[str, str]
    directions: dict[tuple[str, str], str]
    group: Group | None = field(default=None, repr=False)


def _check_units(library: Group, path: Path) -> None:
    try:
        time_unit = library.value("time_unit").strip().lower()
        scale, unit = library.values("capacitive_load_unit")
        scale = float(scale)
    except (LibertyError, ValueError):
        raise CornerRatioError(f"{path}: the header needs time_unit and capacitive_load_unit (scale, unit)") from None
    if time_unit != "1ps" or scale != 1 or unit.strip().lower() != "ff":
        raise CornerRatioError(f"{path}: times must be in 1ps and loads in (1, ff), found {time_unit} and "
                               f"({scale:g}, {unit}), so the 2 ps bound would not hold")


def read_corner_library(path: str | Path, corner: str) -> Library:
    path = Path(path)
    text = read_text(path)
    library = parse_text(text, str(path))
    if library.kind != "library":
        raise CornerRatioError(f"{path}: the top group is {library.title}, not a library")
    _check_units(library, path)
    side = read_side(library, str(path))
    if not side.entries:
        raise CornerRatioError(f"{path} holds no table or pin capacitance")

    first_line = OWN_FIRST_LINE.match(text.split("\n", 1)[0])
    kinds, directions = {}, {}
    for cell in library.groups("cell"):
        kinds[cell.name] = cell_kind(cell)
        for pin in cell.groups("pin"):
            name = ", ".join(value.text for value in pin.names)
            directions[(cell.name, name)] = pin.value("direction") if pin.attributes("direction") else ""
    return Library(corner, path, library.name, first_line[1] if first_line else None, side.entries, kinds,
                   directions, library)


@dataclass(frozen=True)
class NotRun:
    corner: str
    path: Path
    reason: str


def parse_not_run(values: list[str]) -> dict[str, str]:
    """Corner -> reason from --not-run CORNER=REASON."""
    reasons = {}
    for value in values:
        corner, equals, reason = value.partition("=")
        corner, reason = corner.strip(), reason.strip()
        if not equals:
            raise CornerRatioError(f"--not-run {value!r}: expected CORNER=REASON")
        if corner.upper() == "TT":
            raise CornerRatioError("--not-run: TT is the reference and must always be read")
        if corner not in ("ff", "ss"):
            raise CornerRatioError(f"--not-run {value!r}: the corner must be ff or ss")
        if not reason or "\n" in reason:
            raise CornerRatioError(f"--not-run {value!r}: the reason must be one non-empty line")
        if corner.upper() in reasons:
            raise CornerRatioError(f"--not-run names {corner} twice")
        reasons[corner.upper()] = reason
    if len(reasons) == len(CORNERS):
        raise CornerRatioError("--not-run names both FF and SS, which leaves nothing to compare")
    return reasons


# SAMPLE POINTS

def sample_points(length_1: int, length_2: int) -> list[tuple[str, int, int]]:
    """The four index corners and the centre. An even index has its centre at
    the upper of its two middle entries, as in the gate's verification points.
    A one-axis table has length_2 = 1."""
    if length_1 < 1 or length_2 < 1:
        raise CornerRatioError(f"a {length_1}x{length_2} table has no point to sample")
    last_1, last_2 = length_1 - 1, length_2 - 1
    return [("(1,1)", 0, 0), ("(1,n)", 0, last_2), ("(n,1)", last_1, 0), ("(n,n)", last_1, last_2),
            ("centre", length_1 // 2, length_2 // 2)]


# SAMPLES

@dataclass(frozen=True)
class Sample:
    label: str
    point: str
    row: int
    column: int
    tt_value: float
    corner_value: float
    unit: str  # ps or fF

    @property
    def meaningful(self) -> bool:
        if self.unit == "ps":
            return abs(self.tt_value) >= NEAR_ZERO_PS
        return self.tt_value != 0

    @property
    def ratio(self) -> float | None:
        return self.corner_value / self.tt_value if self.meaningful else None

    @property
    def difference(self) -> float:
        return self.corner_value - self.tt_value

    @property
    def bound(self) -> float:
        relative = BOUND_PCT / 100 * abs(self.corner_value)
        return max(relative, BOUND_PS) if self.unit == "ps" else relative


@dataclass
class Pair:
    cell: str
    pin: str
    timing: Timing | None
    kind: str
    class_name: str
    samples: list[Sample]


def _listed(index: tuple[float, ...]) -> str:
    return "(" + ", ".join(f"{x:.12g}" for x in index) + ")" if index else "none"


def _same_index(a: tuple[float, ...], b: tuple[float, ...]) -> bool:
    return len(a) == len(b) and all(math.isclose(x, y, rel_tol=INDEX_TOLERANCE, abs_tol=0.0) for x, y in zip(a, b))


def table_label(key: tuple) -> str:
    cell, pin, timing, kind = key
    arc = f"{pin} ({timing.label})" if timing else pin
    return f"{cell} {arc} {kind}"


def pair_samples(tt: Entry, corner: Entry, corner_name: str) -> list[Sample]:
    """A pair must share its index exactly, so that no value is moved by interpolation."""
    label = table_label(tt.key)
    if tt.axes and corner.axes and tt.axes != corner.axes:
        raise CornerRatioError(f"{label}: axes differ, TT {', '.join(tt.axes)}, "
                               f"{corner_name} {', '.join(corner.axes)}")
    for name in ("index_1", "index_2"):
        a, b = getattr(tt, name), getattr(corner, name)
        if not _same_index(a, b):
            raise CornerRatioError(f"{label}: {name} differs, TT {_listed(a)}, {corner_name} {_listed(b)}")
    if tt.values.shape != corner.values.shape:
        raise CornerRatioError(f"{label}: values are {tt.values.shape} at TT but {corner.values.shape} "
                               f"at {corner_name}")

    unit = "ps" if tt.timing is not None else "fF"
    rows, columns = tt.values.shape
    return [Sample(label, point, i, j, float(tt.values[i, j]), float(corner.values[i, j]), unit)
            for point, i, j in sample_points(rows, columns)]


def distinct(samples: list[Sample]) -> list[Sample]:
    """One sample per table position, as the corners of a one-axis table or a capacitance coincide."""
    seen, kept = set(), []
    for sample in samples:
        if (sample.label, sample.row, sample.column) not in seen:
            seen.add((sample.label, sample.row, sample.column))
            kept.append(sample)
    return kept


# SPREAD AND ONE FACTOR

@dataclass(frozen=True)
class Spread:
    least: Sample | None
    greatest: Sample | None

    @property
    def value(self) -> float | None:
        if self.least is None or self.least.ratio <= 0:
            return None
        return self.greatest.ratio / self.least.ratio


def spread(samples: list[Sample]) -> Spread:
    """Greatest over least meaningful ratio. The first sample wins a tie."""
    least = greatest = None
    for sample in samples:
        if sample.ratio is None:
            continue
        if least is None or sample.ratio < least.ratio:
            least = sample
        if greatest is None or sample.ratio > greatest.ratio:
            greatest = sample
    return Spread(least, greatest)


@dataclass(frozen=True)
class Fit:
    k: float
    worst: Sample
    error: float  # |k * TT - corner|, in the sample's unit

    @property
    def share(self) -> float:
        """Error over its bound."""
        if self.worst.bound > 0:
            return self.error / self.worst.bound
        return 0.0 if self.error == 0 else math.inf

    @property
    def met(self) -> bool:
        return self.share <= 1 + 1e-9  # float slack


def one_factor(samples: list[Sample]) -> Fit:
    """The factor k that makes the worst error |k * TT - corner|, in units of
    its bound, least. Where the bounds are all relative this equalises the
    worst relative errors at both ends, and the bound is met by some single
    factor exactly when it is met by this one."""
    if not samples:
        raise CornerRatioError("a class without samples has no factor")
    tt = np.array([sample.tt_value for sample in samples])
    corner = np.array([sample.corner_value for sample in samples])
    bound = np.array([sample.bound for sample in samples])
    scaled = tt != 0

    def window(t):
        ends = np.sort(np.stack([(corner[scaled] - t * bound[scaled]) / tt[scaled],
                                 (corner[scaled] + t * bound[scaled]) / tt[scaled]]), axis=0)
        return ends[0].max(), ends[1].min()

    def feasible(t):
        if np.any(np.abs(corner[~scaled]) > t * bound[~scaled]):
            return False
        if not scaled.any():
            return True
        low, high = window(t)
        return low <= high

    if not scaled.any():
        k = 1.0
    else:
        high_t = 1.0
        while not feasible(high_t) and high_t < 1e12:
            high_t *= 2
        low_t = 0.0
        for _ in range(200):
            middle = (low_t + high_t) / 2
            if feasible(middle):
                high_t = middle
            else:
                low_t = middle
        low, high = window(high_t)
        k = (low + high) / 2 if low <= high else float(np.median(corner[scaled] / tt[scaled]))

    errors = np.abs(k * tt - corner)
    with np.errstate(divide="ignore", invalid="ignore"):
        shares = np.where(bound > 0, errors / np.where(bound > 0, bound, 1), np.where(errors == 0, 0, np.inf))
    worst = int(np.argmax(shares))
    return Fit(float(k), samples[worst], float(errors[worst]))


# COMPARISON

@dataclass
class Missing:
    label: str
    found_in: str


@dataclass
class Study:
    tt: Library
    corners: list[Library]
    pairs: dict[str, list[Pair]]  # corner -> pairs, in TT library order
    missing: list[Missing] = field(default_factory=list)
    outside: list[str] = field(default_factory=list)  # tables of TT in no class
    set_aside: dict[tuple[str, str], int] = field(default_factory=dict)  # (cell, pin) -> when tables
    not_run: dict[str, NotRun] = field(default_factory=dict)
    columns: list[str] = field(default_factory=list)  # every corner, compared or not, in report order


def _family(key: tuple) -> tuple:
    cell, pin, timing, kind = key
    if timing is None:
        return key
    return cell, pin, timing.related_pin, _base_type(timing.timing_type), kind


def taken_keys(entries: dict[tuple, Entry]) -> tuple[list[tuple], list[tuple]]:
    """Keys sampled and when-table keys set aside. Where an arc has an
    unconditioned table beside its when tables, the unconditioned one is taken,
    being their greatest. An arc with when tables only has each of them taken."""
    unconditioned = {_family(key) for key in entries if key[2] is None or not key[2].when}
    taken, aside = [], []
    for key in entries:
        timing = key[2]
        if timing is not None and timing.when and _family(key) in unconditioned:
            aside.append(key)
        else:
            taken.append(key)
    return taken, aside


def compare_corners(tt: Library, corners: list[Library | NotRun]) -> Study:
    read = [corner for corner in corners if isinstance(corner, Library)]
    if not read:
        raise CornerRatioError("no corner library to compare with TT")
    taken, aside = taken_keys(tt.entries)
    study = Study(tt, read, {corner.corner: [] for corner in read},
                  not_run={corner.corner: corner for corner in corners if isinstance(corner, NotRun)},
                  columns=[corner.corner for corner in corners])
    for key in aside:
        place = (key[0], key[1])
        study.set_aside[place] = study.set_aside.get(place, 0) + 1

    classes = {}
    for key in taken:
        cell, pin = key[0], key[1]
        name = arc_class(tt.cell_kinds[cell], tt.directions.get((cell, pin), ""), key[2], key[3])
        if name is None:
            study.outside.append(table_label(key))
        classes[key] = name

    for corner in read:
        for key, entry in tt.entries.items():
            partner = corner.entries.get(key)
            if partner is None:
                study.missing.append(Missing(table_label(key), f"TT, not {corner.corner}"))
                continue
            samples = pair_samples(entry, partner, corner.corner)
            if classes.get(key):
                study.pairs[corner.corner].append(Pair(key[0], key[1], key[2], key[3], classes[key], samples))
        for key in corner.entries:
            if key not in tt.entries:
                study.missing.append(Missing(table_label(key), f"{corner.corner}, not TT"))
    return study


# MARKDOWN

def _ratio(sample: Sample, constraint: bool) -> str:
    ratio = "n.m." if sample.ratio is None else f"{sample.ratio:.3f}"
    return f"{ratio} ({sample.difference:+.1f})" if constraint else ratio


def _number(x: float | None, digits: int = 3) -> str:
    return "-" if x is None else f"{x:.{digits}f}"


def _cells(items) -> str:
    return "| " + " | ".join(str(item).replace("|", "\\|") for item in items) + " |"


def _provenance(path: Path) -> str:
    def git(*words):
        try:
            run = subprocess.run(["git", *words], capture_output=True, text=True, check=False, cwd=path.parent)
        except OSError:
            return None
        return run.stdout.strip() if run.returncode == 0 else None

    commit = git("log", "-1", "--format=%h", "--", path.name)
    if not commit:
        return "not committed"
    if git("status", "--porcelain", "--", path.name):
        return f"commit {commit} with uncommitted changes"
    return f"commit {commit}"


def _summary_rows(study: Study, corner: str) -> list[str]:
    rows = []
    for name in CLASS_NAMES:
        pairs = [pair for pair in study.pairs[corner] if pair.class_name == name]
        if not pairs:
            rows.append(_cells([name, 0, "-", "-", "-", "-", "no entries", "-", "-"]))
            continue
        samples = distinct([sample for pair in pairs for sample in pair.samples])
        found = spread(samples)
        fit = one_factor(samples)
        unit = samples[0].unit
        if found.least is None:
            spread_text = "no meaningful ratio"
        elif found.value is None:
            spread_text = "sign change"
        else:
            spread_text = f"{found.value:.3f}"
        point = f" {fit.worst.point}" if unit == "ps" else ""
        worst = (f"{fit.worst.label}{point}, TT {fit.worst.tt_value:.4g} {unit}, "
                 f"{corner} {fit.worst.corner_value:.4g} {unit}")
        digits = 2 if unit == "ps" else 4
        error = f"{fit.error:.{digits}f} of {fit.worst.bound:.{digits}f} {unit}"
        rows.append(_cells([name, len(pairs), _number(found.least.ratio if found.least else None),
                            _number(found.greatest.ratio if found.greatest else None), spread_text,
                            f"{fit.k:.4f}", "yes" if fit.met else "no", worst, error]))
    return rows


def _class_rows(study: Study, name: str) -> list[str]:
    corners = study.columns
    by_key = {library.corner: {(pair.cell, pair.pin, pair.timing, pair.kind): pair
                               for pair in study.pairs[library.corner] if pair.class_name == name}
              for library in study.corners}
    keys = list(dict.fromkeys(key for table in by_key.values() for key in table))
    if not keys:
        return ["No table of this class is present in both libraries of a corner.", ""]

    constraint = name in CONSTRAINT_CLASSES
    if name == "pin capacitance":
        header = ["cell", "pin"] + [f"{corner} {kind}" if n == 0 else kind
                                    for corner in corners for n, kind in enumerate(CAPACITANCE_KINDS)]
        lines = [_cells(header), _cells(["---"] * 2 + ["---:"] * len(corners) * len(CAPACITANCE_KINDS))]
        for cell, pin in dict.fromkeys(key[:2] for key in keys):
            ratios = []
            for corner in corners:
                if corner in study.not_run:
                    ratios += [NOT_RUN] * len(CAPACITANCE_KINDS)
                    continue
                for kind in CAPACITANCE_KINDS:
                    pair = by_key[corner].get((cell, pin, None, kind))
                    present = (cell, pin, None, kind) in study.tt.entries
                    ratios.append(_ratio(pair.samples[0], False) if pair else "missing" if present else "-")
            lines.append(_cells([cell, pin, *ratios]))
        return lines + [""]

    header = ["cell", "arc", "table"] + [f"{corner} {point}" if n == 0 else point
                                         for corner in corners for n, point in enumerate(POINTS)]
    lines = [_cells(header), _cells(["---"] * 3 + ["---:"] * len(corners) * len(POINTS))]
    for key in keys:
        values = []
        for corner in corners:
            if corner in study.not_run:
                values += [NOT_RUN] * len(POINTS)
                continue
            pair = by_key[corner].get(key)
            values += [_ratio(sample, constraint) for sample in pair.samples] if pair else ["missing"] * len(POINTS)
        arc = f"{key[1]} ({key[2].label})"
        lines.append(_cells([key[0], arc, key[3], *values]))
    return lines + [""]


def markdown(study: Study, command: str) -> str:
    libraries = [study.tt, *study.corners]
    names = " / ".join(library.corner for library in study.corners)
    not_compared = "".join(f" {item.corner}/TT was not compared: {item.reason.rstrip('.')}."
                           for item in study.not_run.values())
    lines = [
        f"Generated by: {command} (ADKIN) from {', '.join(str(library.path) for library in libraries)}; "
        f"do not edit by hand",
        "",
        f"# Corner ratios of {names} against TT",
        "",
        "We compare every table and input pin capacitance of each corner library with the same entry of the "
        "TT library. A table is sampled at its four index corners, (1,1) to (n,n) for the first and last "
        "entries of index_1 and index_2, and at its centre point, the middle entry of each index. An index "
        "with an even number of entries has the upper of its two middle entries as centre (the third of "
        f"four). A ratio is corner / TT. These figures feed Release 2 and are not a gate.{not_compared}",
        "",
        f"Ratios are not meaningful (n.m.) where the TT value is below {NEAR_ZERO_PS:g} ps in magnitude, or "
        "zero for a capacitance, and such points count in no spread. Setup and hold ratios, the clock gate's "
        "among them, carry the difference corner - TT in ps in parentheses, because constraints can lie near "
        "zero or change sign. "
        "The spread of a class is its greatest meaningful ratio over its least.",
        "",
        "The factor k of a class and corner is chosen to make the worst error |k TT - corner| least in "
        f"units of its bound, which is the greater of {BOUND_PCT:g} % of |corner| and {BOUND_PS:g} ps for "
        f"times and {BOUND_PCT:g} % of |corner| alone for pin capacitance (fF). One factor meets the bound "
        "exactly when this k does, and the worst entry is the one nearest its bound. Where an arc has tables "
        "under when beside an unconditioned table, the unconditioned table is sampled, being their "
        "greatest. An arc with when tables only has each of them sampled.",
        "",
        "| library | file | name | made by | version |",
        "|---|---|---|---|---|",
    ]
    read = {library.corner: library for library in libraries}
    for corner in ["TT", *study.columns]:
        if corner in study.not_run:
            lines.append(_cells([corner, study.not_run[corner].path, NOT_RUN, NOT_RUN, NOT_RUN]))
            continue
        library = read[corner]
        made_by = f"`{library.generated_by}`" if library.generated_by else "no ADKIN generator line"
        lines.append(_cells([library.corner, library.path, library.name, made_by, _provenance(library.path)]))

    lines += ["", "## Classes", "", "| class | tables |", "|---|---|"]
    lines += [_cells(row) for row in CLASSES]
    lines += ["", "The clock gate's delays and constraints are kept apart, and its setup apart from its hold, "
                  "because a delay and a constraint do not scale alike with the corner."]

    lines += ["", "## Summary", ""]
    for corner in study.columns:
        lines += [f"### {corner} / TT", "",
                  _cells(["class", "entries", "least", "greatest", "spread", "k", f"one factor within "
                          f"{BOUND_PCT:g} % or {BOUND_PS:g} ps", "worst entry", "error of bound"]),
                  _cells(["---", "---:", "---:", "---:", "---:", "---:", "---", "---", "---:"])]
        if corner in study.not_run:
            lines += [_cells([name] + [NOT_RUN] * 8) for name in CLASS_NAMES]
        else:
            lines += _summary_rows(study, corner)
        lines.append("")

    lines += ["## Ratios per cell and class", ""]
    for name in CLASS_NAMES:
        lines += [f"### {name}", ""]
        lines += _class_rows(study, name)

    lines += ["## Not compared", ""]
    for item in study.not_run.values():
        lines += [f"{item.corner}/TT was not compared: {item.reason.rstrip('.')}. Its library "
                  f"({item.path}) was not read.", ""]
    if study.missing:
        lines += ["| table | found in |", "|---|---|"]
        lines += [_cells([item.label, item.found_in]) for item in study.missing]
    elif study.not_run:
        lines.append("Every table and capacitance of the TT library is present in each corner library compared, "
                     "and none of them holds one that TT lacks.")
    else:
        lines.append("Every table and capacitance of the TT library is present in each corner library, "
                     "and no corner library holds one that TT lacks.")
    lines.append("")
    if study.outside:
        lines += ["These TT tables fall in no class:", ""]
        lines += [f"- {label}" for label in study.outside]
    else:
        lines.append("Every sampled table falls in a class.")
    lines.append("")
    if study.set_aside:
        lines += ["When tables set aside for the unconditioned table of their arc:", "",
                  "| cell | pin | when tables |", "|---|---|---:|"]
        lines += [_cells([cell, pin, count]) for (cell, pin), count in study.set_aside.items()]
    else:
        lines.append("No when table was set aside.")
    return "\n".join(lines) + "\n"


# COMMAND

def run_corner_ratios(tt_path, ff_path, ss_path, out, command: str, stream=None, not_run=()) -> int:
    stream = stream or sys.stderr
    try:
        reasons = parse_not_run(list(not_run))
        paths = dict(zip(CORNERS, (Path(ff_path), Path(ss_path))))
        for corner in reasons:
            # A stale option must not hide a library that is there.
            if paths[corner].exists():
                raise CornerRatioError(f"--not-run {corner.lower()}: {paths[corner]} exists, so {corner} must be "
                                       f"compared")
        tt = read_corner_library(tt_path, "TT")
        corners = [NotRun(corner, path, reasons[corner]) if corner in reasons else read_corner_library(path, corner)
                   for corner, path in paths.items()]
        text = markdown(compare_corners(tt, corners), command)
    except (LibertyError, CornerRatioError) as error:
        print(f"python -m adkin corner-ratios: {error}", file=stream)
        return 1
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    print(out)
    return 0
