"""Model against the monitor's recorded draws: table reading, prediction and misses."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import record_model_check as check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_check"
IDEAL = ROOT / "tests" / "cases" / "model" / "ideal_tt.json"


def model_run(folder, seeds):
    for seed in seeds:
        sample = folder / "spec" / "model" / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        shutil.copy(IDEAL, sample / "parameters.json")
    return folder


def test_monitor_table_is_read_and_the_next_section_left_out():
    rows = check.monitor_draws((CASES / "mismatch.md").read_text())
    assert set(rows) == {("tt", 1, "first"), ("tt", 1, "second"), ("tt", 2, "first")}
    assert rows[("tt", 1, "second")]["SKEW"] == -4
    assert rows[("tt", 2, "first")]["CODE_CLOCK"] == 39


@pytest.mark.parametrize("text", ["# nothing here\n",
                                  "## Whole monitor\n\n| Corner | Seed |\n|---|---|\n| tt | 1 |\n",
                                  "## Whole monitor\n\n| Corner | Seed | Measurement | CODE_REF | CODE_DATA "
                                  "| CODE_CLOCK | SKEW |\n|---|---|---|---|---|---|---|\n| tt | one | first "
                                  "| 36 | 34 | 38 | +4 |\n",
                                  "## Whole monitor\n\n| Corner | Seed | Measurement | CODE_REF | CODE_DATA "
                                  "| CODE_CLOCK | SKEW |\n|---|---|---|---|---|---|---|\n| tt | 1 | first "
                                  "| 36 | 34 |\n"])
def test_a_garbled_table_fails(text):
    with pytest.raises(check.RecordError):
        check.monitor_draws(text)


def test_ideal_instance_reads_plus_and_minus_four_and_a_five_is_a_miss(tmp_path):
    rows = check.monitor_draws((CASES / "mismatch.md").read_text())
    parameters = check.sample_folders(model_run(tmp_path / "run", [1, 2]))
    text = check.report(rows, parameters)
    assert "| tt | 1 | first | 36/34/38 | 36/34/38 | +4 | +4 |" in text
    assert "| tt | 1 | second | 36/38/34 | 36/38/34 | -4 | -4 |" in text
    assert "- tt seed 2, first: CODE_CLOCK, SKEW differ" in text
    assert "2 of 3 measurements" in text
    assert "and 2 of 3 the same SKEW" in text


def test_a_seed_without_a_model_run_fails(tmp_path):
    rows = check.monitor_draws((CASES / "mismatch.md").read_text())
    parameters = check.sample_folders(model_run(tmp_path / "run", [1]))
    with pytest.raises(check.RecordError, match="seed 2"):
        check.report(rows, parameters)


def test_a_run_with_no_samples_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(check.RecordError):
        check.sample_folders(tmp_path)


def test_main_fails_on_a_missing_record(tmp_path):
    run = model_run(tmp_path / "run", [1])
    assert check.main(["--mismatch", str(tmp_path / "none.md"), "--runs", str(run),
                       "--output", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()
