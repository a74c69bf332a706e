"""The training-sample reader refuses a held-out condition set before it reads a row
(architecture, Conditions, grids and corners: the fitting code refuses a sample on the
held-out list, and a test plants one)."""
import shutil
from pathlib import Path

import pytest

from adkin.conditions import HELD_OUT, condition_set
from adkin.samples import SampleError, read_training_samples, training_condition

CASES = Path(__file__).parent / "cases" / "samples"


def test_training_sample_is_read():
    conditions, rows = read_training_samples(CASES / "tt_0p60v_25c.csv")
    assert conditions == condition_set("tt_0p60v_25c")
    assert [(row["cell"], row["table"], row["value"]) for row in rows] == \
        [("DFFHQNx1", "cell_rise", 41.2), ("DFFHQNx1", "cell_fall", 38.9)]


def test_planted_held_out_sample_is_refused():
    """tests/cases/samples/tt_0p63v_25c.csv is a well-formed sample file at a held-out condition."""
    with pytest.raises(SampleError, match="tt_0p63v_25c is held out"):
        read_training_samples(CASES / "tt_0p63v_25c.csv")


@pytest.mark.parametrize("name", [conditions.name for conditions in HELD_OUT])
def test_every_held_out_condition_is_refused(tmp_path, name):
    planted = tmp_path / f"{name}.csv"
    shutil.copy(CASES / "tt_0p60v_25c.csv", planted)
    with pytest.raises(SampleError, match=f"{name} is held out"):
        read_training_samples(planted)


@pytest.mark.parametrize("name, message", [
    ("tt_0p65v_25c", "not a training condition set"),   # neither held out nor on the training grid
    ("tt_0p60v_m39c", "not a training condition set"),  # 1 C off the training grid
    ("tt_0p60v_m41c", "temperature -41 C is outside -40 to 125 C"),
    ("nokit_0p60v_25c", "unknown process 'nokit'"),
    ("tt_0p6v_25c", "supply 0.06 V is outside 0.55 to 0.85 V"),
    ("cell_rise", "not a condition-set name"),
])
def test_name_that_is_no_training_set(name, message):
    with pytest.raises(SampleError, match=message):
        training_condition(name)


def test_training_sets_next_to_a_held_out_one_are_read():
    """Neighbours of a held-out condition may be sampled (0.60 V beside 0.63 V), and TT itself."""
    for name in ("tt_0p60v_m40c", "tt_0p60v_125c", "tt_0p70v_25c", "ss_0p80v_125c"):
        assert training_condition(name) == condition_set(name)


@pytest.mark.parametrize("text, message", [
    ("", "empty, no header line"),
    ("cell,value\nDFFHQNx1,41.2\n", "no column table"),
    ("cell,table,value\n", "no sample rows"),
    ("cell,table,value\nDFFHQNx1,cell_rise,fast\n", r":2: value 'fast' is not a number"),
    ("cell,table,value\nDFFHQNx1,cell_rise,nan\n", r":2: value nan is not finite"),
    ("cell,table,value\nDFFHQNx1,cell_rise\n", r":2: 3 fields expected"),
    ("cell,table,value\nDFFHQNx1,cell_rise,41.2,7\n", r":2: 3 fields expected"),
])
def test_garbled_sample_file_fails(tmp_path, text, message):
    path = tmp_path / "tt_0p60v_m40c.csv"
    path.write_text(text)
    with pytest.raises(SampleError, match=message):
        read_training_samples(path)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(SampleError, match="no such sample file"):
        read_training_samples(tmp_path / "ss_0p80v_125c.csv")
    with pytest.raises(SampleError, match="held out"):
        read_training_samples(tmp_path / "tt_0p63v_m40c.csv")
