"""Crossing record against a small values table with known answers."""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import record_crossings  # noqa: E402
from figures import BenchError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "crossings"


def test_values_per_crossing():
    figures, units, netlists = record_crossings.read_rows(CASE / "values.csv")
    assert figures["gain"] == {"ff_hot_low": [0.18, 0.16], "ss_bcs_cold": [0.20]}
    assert figures["comparator_offset"] == {"ff_hot_low": [2.5]}
    assert units["gain"] == "mV/ps" and netlists == {"schematic"}


def test_record_spans_and_missing_crossings():
    text = record_crossings.record(CASE)
    # lowest first whatever the order printed, and a row not run at a crossing says so
    assert "| gain | mV/ps | 0.16 to 0.18 | 0.2 |" in text
    assert "| comparator_offset | mV | 2.5 | not run |" in text
    assert "met on the schematic" in text


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path)
    shutil.copytree(CASE, tmp_path / "spec")
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.20,", "0.2o,"))
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec")
    values.write_text("row,value\ngain,0.2\n")
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec")
    (tmp_path / "spec" / "table.md").unlink()
    assert record_crossings.main([str(tmp_path / "spec"), "--output", str(tmp_path / "out.md")]) == 1
