"""Reader of training samples, the only input of the scaling fit (release 2).

Samples of one condition set stand in one CSV named after it, data/samples/<condition>.csv,
one row a point. Until the sample writer and the fit exist (pending rows plan:scaling:training_samples
and plan:scaling:global) this reader only takes the condition set from the file name, refuses
every one that is not a training condition set (a held-out one above all) before any row is read,
and reads the rows it is given. The full row, with its digests, comes with the sample writer.
"""
import csv
import math
from pathlib import Path

from .conditions import TRAINING, ConditionError, condition_set, is_held_out

REQUIRED_COLUMNS = ("cell", "table", "value")


class SampleError(ValueError):
    pass


def training_condition(name):
    """The condition set of a sample file's name; a held-out or other non-training set is refused."""
    try:
        conditions = condition_set(name)
    except ConditionError as error:
        raise SampleError(f"sample file {name}: {error}") from None
    if is_held_out(conditions):
        raise SampleError(f"{name} is held out: no training sample may stand there")
    if conditions not in TRAINING:
        raise SampleError(f"{name} is not a training condition set (supplies 0.60, 0.70, 0.80 V "
                          "at -40, 25, 125 C of each process)")
    return conditions


def read_training_samples(path):
    """(condition set, rows) of one sample file; every row keeps its text, value as a float."""
    path = Path(path)
    conditions = training_condition(path.name.removesuffix(".csv"))
    if path.suffix != ".csv":
        raise SampleError(f"{path}: a sample file ends in .csv")
    if not path.is_file():
        raise SampleError(f"{path}: no such sample file")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise SampleError(f"{path}: empty, no header line")
        missing = [name for name in REQUIRED_COLUMNS if name not in reader.fieldnames]
        if missing:
            raise SampleError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if None in row or None in row.values():
                raise SampleError(f"{path}:{number}: {len(reader.fieldnames)} fields expected")
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise SampleError(f"{path}:{number}: value {row['value']!r} is not a number") from None
            if not math.isfinite(row["value"]):
                raise SampleError(f"{path}:{number}: value {row['value']} is not finite")
            rows.append(row)
    if not rows:
        raise SampleError(f"{path}: no sample rows")
    return conditions, rows
