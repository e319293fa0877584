"""Mismatch record of make mc, against run folders with known answers in tests/cases/mc."""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import record_mc  # noqa: E402
from figures import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "mc"


def table_row(text, first_cells):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:len(first_cells)] == first_cells:
            return cells
    raise AssertionError(f"no row starting {first_cells} in:\n{text}")


def test_seeds_and_offsets_per_corner():
    rows = record_mc.figure_per_sample(CASES / "offset", "offset", "offset_mv")
    assert rows == [("ss_hot", 1, -4.0), ("ss_hot", 2, 2.0), ("tt", 1, 1.0), ("tt", 2, -1.0), ("tt", 3, 3.0)]


def test_corner_table_sigma_and_worst_in_both_orders():
    rows = [("tt", 1, 1.0), ("tt", 2, -1.0), ("tt", 3, 3.0)]
    forward = "\n".join(record_mc.corner_table(rows, "mV", 3))
    backward = "\n".join(record_mc.corner_table(list(reversed(rows)), "mV", 3))
    for text in (forward, backward):
        # mean 1, sample sigma 2, worst magnitude 3 at seed 3
        assert table_row(text, ["tt"]) == ["tt", "3", "1.000", "2.000", "3.000", "3"]
    negative = "\n".join(record_mc.corner_table([("ss_hot", 1, -4.0), ("ss_hot", 2, 2.0)], "mV", 3))
    assert table_row(negative, ["ss_hot"])[4:] == ["-4.000", "1"]


def test_monitor_draw_codes_flags_and_skew_signs():
    first, second = record_mc.monitor_draw(CASES / "monitor" / "spec" / "monitor" / "tt_sample_7")
    assert (first["ref"], first["data"], first["clock"], first["skew"], first["cal"]) == (36, 34, 38, 4, 0)
    assert (second["data"], second["clock"], second["skew"], second["cal"]) == (37, 34, -3, 1)
    assert (first["error_ps"], second["error_ps"]) == (0.0, 37.5)


def test_whole_record():
    text = record_mc.record([CASES / "offset"], [CASES / "ladder"], [CASES / "monitor"])
    assert "cells: comparator, sg13g2_buf_1 from schematic or kit netlists." in text
    assert "cells: core from the extracted layout; comparator from schematic or kit netlists." in text
    assert "cells: core from the extracted layout; pulse_conv from schematic or kit netlists." in text
    assert table_row(text, ["tt", "2", "0.300"]) == ["tt", "2", "0.300"]
    assert table_row(text, ["tt", "7", "second"])[3:8] == ["35", "37", "34", "-3", "37.5"]


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(BenchError):
        record_mc.figure_per_sample(tmp_path, "offset", "offset_mv")

    copy = tmp_path / "offset"
    shutil.copytree(CASES / "offset", copy)
    (copy / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("offset_mv = 1.0e\n")
    with pytest.raises(BenchError):
        record_mc.figure_per_sample(copy, "offset", "offset_mv")

    (copy / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("offset_mv = 1.0\n")
    (copy / "spec" / "offset" / "tt_sample_3" / "run.sp").write_text("* no seed here\n")
    with pytest.raises(BenchError):
        record_mc.figure_per_sample(copy, "offset", "offset_mv")

    (copy / "spec" / "offset" / "ss_hot_sample_1" / "cells.spice").write_text("* The cells of bench offset\n")
    with pytest.raises(BenchError):
        record_mc.sources(copy, "offset")

    monitor = tmp_path / "monitor"
    shutil.copytree(CASES / "monitor", monitor)
    log = monitor / "spec" / "monitor" / "tt_sample_7" / "run.log"
    log.write_text(log.read_text().replace("at 680n", "at 680n garbled"))
    with pytest.raises(BenchError):
        record_mc.monitor_draw(log.parent)


def test_command_fails_without_runs(tmp_path):
    output = tmp_path / "mismatch.md"
    assert record_mc.main(["--offset", str(tmp_path), "--ladder", str(tmp_path), "--monitor", str(tmp_path),
                           "--output", str(output)]) == 1
    assert not output.exists()
