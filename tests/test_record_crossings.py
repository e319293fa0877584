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
CORNERS = CASE / "crossings.toml"


def test_values_per_crossing():
    figures, units, netlists = record_crossings.read_rows(CASE / "values.csv")
    # signoff lists a value that a crossing printed four times once
    assert figures["gain"] == {"ff_bcs_hot_low": [0.22, 0.18, 0.16, 0.17], "ss_bcs_cold": [0.20]}
    assert figures["comparator_offset"] == {"ff_bcs_hot_low": [2.5]}
    assert units["gain"] == "mV/ps" and netlists == {"schematic"}


def test_corners_with_typical_passives():
    corners = record_crossings.read_corners(CORNERS)
    assert list(corners) == ["ff_bcs_hot_low", "ss_bcs_cold", "tt_room"]
    assert corners["ss_bcs_cold"] == {"process": "ss", "vdd": 1.08, "temp": -40,
                                      "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert [corners["tt_room"][passive] for passive in ("res", "cap", "hbt")] == ["typical"] * 3


def test_record_spans_and_missing_crossings():
    text = record_crossings.record(CASE, CORNERS)
    # lowest first whatever the order printed, and a row not run at a crossing says so
    assert "| gain | mV/ps | 0.16 to 0.22 | 0.2 | not run |" in text
    assert "| comparator_offset | mV | 2.5 | not run | not run |" in text
    assert "missed on the schematic" in text


def test_record_states_conditions():
    text = record_crossings.record(CASE, CORNERS)
    assert "| ff_bcs_hot_low | ff | 1.08 | 125 | bcs | bcs | bcs |" in text
    assert "| ss_bcs_cold | ss | 1.08 | -40 | bcs | bcs | bcs |" in text
    assert "| tt_room | tt | 1.2 | 27 | typical | typical | typical |" in text


def test_record_gain_at_vin_and_vcap():
    text = record_crossings.record(CASE, CORNERS)
    # segments in the order printed, VCAP beside VIN
    assert "| Crossing | Node | 0.4 to 0.7 ns | 0.7 to 1.0 ns | 1.0 to 1.3 ns | 1.3 to 1.6 ns |" in text
    assert "| ff_bcs_hot_low | VIN | 0.22 | 0.18 | 0.16 | 0.17 |" in text
    assert "| ff_bcs_hot_low | VCAP | 0.205 | 0.181 | 0.163 | 0.172 |" in text
    assert "| ss_bcs_cold | VCAP | 0.199 | 0.2 | 0.198 | 0.201 |" in text
    assert "| tt_room | VIN, VCAP | not run | not run | not run | not run |" in text


def test_missing_corner_entry_fails(tmp_path):
    corners = tmp_path / "crossings.toml"
    corners.write_text(CORNERS.read_text().replace('name = "ss_bcs_cold"', 'name = "ss_bcs_hot"'))
    with pytest.raises(BenchError):
        record_crossings.record(CASE, corners)
    corners.write_text(CORNERS.read_text().replace("temp = 27\n", ""))
    with pytest.raises(BenchError):
        record_crossings.record(CASE, corners)
    corners.write_text("[[corner]\n")
    with pytest.raises(BenchError):
        record_crossings.record(CASE, corners)
    with pytest.raises(BenchError):
        record_crossings.record(CASE, tmp_path / "missing.toml")


def test_a_repeated_gain_is_matched_however_often_it_is_listed(tmp_path):
    shutil.copytree(CASE, tmp_path / "spec")
    values = tmp_path / "spec" / "values.csv"
    text = values.read_text()
    line = "gain,ss_bcs_cold,0.20,mV/ps,schematic\n"
    values.write_text(text.replace(line, line * 4))
    assert "| ss_bcs_cold | VIN | 0.2 | 0.2 | 0.2 | 0.2 |" in record_crossings.record(tmp_path / "spec", CORNERS)
    # a judged value that the post.log does not give, in either order
    values.write_text(text.replace(line, line + "gain,ss_bcs_cold,0.40,mV/ps,schematic\n"))
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec", CORNERS)
    values.write_text(text.replace(line, "gain,ss_bcs_cold,0.40,mV/ps,schematic\n" + line))
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec", CORNERS)


def test_missing_vcap_line_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "spec")
    post_log = tmp_path / "spec" / "gain" / "ss_bcs_cold" / "post.log"
    text = post_log.read_text()
    post_log.write_text(text.replace("vcap_segment_gain = 0.19800\n", ""))
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec", CORNERS)
    # a post.log that does not give the judged figures belongs to another run
    post_log.write_text(text.replace("segment_gain = 0.20000\n", "segment_gain = 0.21000\n", 1))
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec", CORNERS)
    post_log.unlink()
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec", CORNERS)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path, CORNERS)
    shutil.copytree(CASE, tmp_path / "spec")
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.20,", "0.2o,"))
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec", CORNERS)
    values.write_text("row,value\ngain,0.2\n")
    with pytest.raises(BenchError):
        record_crossings.record(tmp_path / "spec", CORNERS)
    (tmp_path / "spec" / "table.md").unlink()
    assert record_crossings.main([str(tmp_path / "spec"), "--crossings", str(CORNERS),
                                  "--output", str(tmp_path / "out.md")]) == 1


def test_main_writes_record(tmp_path):
    output = tmp_path / "crossings.md"
    assert record_crossings.main([str(CASE), "--crossings", str(CORNERS), "--output", str(output)]) == 0
    assert output.read_text().startswith("# Crossings\n")
