"""Datasheet inputs and figures against hand-written runs in tests/cases/datasheet."""

import os
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet import build, runs  # noqa: E402
from datasheet.runs import InputError, Value  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/config.toml"


def rows_by_name():
    return {row.name: row for row in runs.load_configuration(ROOT, CONFIG).rows}


# values.csv and the worst value

def test_known_values_give_known_worst_and_corner():
    values = runs.read_values(CASES / "values.csv")
    rows = rows_by_name()
    expected = {"gain": (0.162, "ss_cold"), "offset": (1.44, "ss_hot"), "margin": (61.9, "ff_cold"),
                "power": (0.94, "tt")}
    for name, (value, corner) in expected.items():
        row = rows[name]
        worst = runs.worst(runs.row_values(values, name, "values.csv"), row.low, row.high)
        assert (worst.value, worst.corner) == (value, corner)
    assert runs.row_values(values, "offset", "values.csv")[1].where == "ss_hot, sigma of 30 samples"


def test_corner_of_each_place():
    for where, corner in (("ss_hot", "ss_hot"), ("tt sample 3", "tt"), ("ss_hot, sigma of 30 samples", "ss_hot"),
                          ("ff_cold vdd=1.0 sample 2", "ff_cold")):
        assert Value("row", where, 1.0, "", "").corner == corner


@pytest.mark.parametrize("low, high, small, large, expected", [
    (None, 2.0, 1.35, 1.44, 1.44),      # a max alone: the largest
    (60.0, None, 61.9, 64.8, 61.9),     # a min alone: the smallest
    (0.16, 0.21, 0.183, 0.162, 0.162),  # both: the nearer to its limit
    (0.16, 0.21, 0.2214, 0.162, 0.2214),  # one outside the row beats one inside
])
def test_worst_in_both_orders(low, high, small, large, expected):
    first, second = Value("row", "tt", small, "", ""), Value("row", "ss_hot", large, "", "")
    assert runs.worst([first, second], low, high).value == expected
    assert runs.worst([second, first], low, high).value == expected


def test_no_values_or_no_limit_fails():
    with pytest.raises(InputError):
        runs.worst([], 0.16, 0.21)
    with pytest.raises(InputError):
        runs.worst([Value("row", "tt", 1.0, "", "")], None, None)
    with pytest.raises(InputError):
        runs.row_values(runs.read_values(CASES / "values.csv"), "noise", "values.csv")


# configuration, table and pending list

def test_configuration_follows_includes():
    configuration = runs.load_configuration(ROOT, CONFIG)
    assert list(configuration.corners) == ["tt", "ss_cold"]
    assert configuration.corners["ss_cold"]["temp"] == -40
    assert [row.name for row in configuration.rows] == ["gain", "offset", "margin", "power"]
    assert configuration.includes == ["build/xschem/pulse_conv.spice"]
    rows = rows_by_name()
    assert (rows["gain"].low, rows["gain"].high, rows["gain"].bench) == (0.16, 0.21, "gain")
    assert rows["power"].corners == ["tt"] and rows["margin"].corners == ["tt", "ss_cold"]


def test_table_rows_match_configuration():
    configuration = runs.load_configuration(ROOT, CONFIG)
    table = runs.match_table(configuration.rows, runs.read_table(CASES / "table.md"), "table.md")
    assert table["offset"].status == "met on the schematic"
    assert table["margin"].worst == "61.9"
    # rows out of order, or a limit that is not the configuration's
    swapped = list(reversed(configuration.rows))
    with pytest.raises(InputError):
        runs.match_table(swapped, runs.read_table(CASES / "table.md"), "table.md")
    tightened = [replace(configuration.rows[0], high=0.2)] + configuration.rows[1:]
    with pytest.raises(InputError):
        runs.match_table(tightened, runs.read_table(CASES / "table.md"), "table.md")


def test_pending_items_with_reasons():
    pending = runs.read_pending(CASES / "pending")
    assert pending == {"case:spec:offset": "offset still open: the reason in plain words",
                       "ladder_settling": "a budget that no row holds"}


def test_status_of_open_rows():
    rows = rows_by_name()
    met = runs.TableRow("", "", "", "", "", "", "", "met on the schematic")
    missed = runs.TableRow("", "", "", "", "", "", "", "missed on the schematic")
    unmeasured = runs.TableRow("", "", "", "", "", "", "", "not measured")
    assert build.status_text(rows["gain"], met, None) == "met"
    assert build.status_text(rows["gain"], met, "a reason") == "open, met"
    assert build.status_text(rows["gain"], missed, None) == "open, missed"
    with pytest.raises(InputError):
        build.status_text(rows["gain"], unmeasured, "a reason")


# bench figures

def test_segment_gains_from_hold_levels():
    levels = runs.hold_levels(CASES / "gain_run.log")
    assert levels == [127.0, 181.0, 235.0, 289.0, 397.0]
    gains = runs.segment_gains(runs.GAIN_WIDTHS_NS, levels)
    assert gains == pytest.approx([0.18, 0.18, 0.18, 0.36])
    with pytest.raises(InputError):
        runs.segment_gains([0.7, 0.4], [181.0, 127.0])


def test_repeated_segment_gain_is_listed_once():
    # ss_hot gave 0.16834 twice, and values.csv holds it once
    computed = [0.16834, 0.16834, 0.16750, 0.16905]
    assert runs.same_values(computed, [0.1675, 0.16834, 0.16905], 1e-4)
    assert runs.same_values(list(reversed(computed)), [0.16905, 0.16834, 0.1675], 1e-4)
    assert not runs.same_values(computed, [0.1675, 0.16905], 1e-4)
    assert not runs.same_values(computed, [0.1675, 0.16834, 0.16905, 0.3367], 1e-4)
    assert not runs.same_values([], [0.1675], 1e-4)


def test_power_sum():
    assert runs.power_total(0.9395, 0.1265) == pytest.approx(1.066)
    log = runs.read_log(CASES / "flow_command.log")
    assert runs.power_total(0.94, log.one("controller_power_mw")) == pytest.approx(1.0665)
    # a zero or a missing part is no figure
    for transistors, controller in ((0.94, 0.0), (0.0, 0.1265), (0.94, float("nan"))):
        with pytest.raises(InputError):
            runs.power_total(transistors, controller)


def test_worst_slack_corner_in_both_orders():
    log = runs.read_log(CASES / "flow_command.log")
    assert runs.worst_slack_corner(log, "setup") == ("slow", 0.669)
    assert runs.worst_slack_corner(log, "hold") == ("fast", 0.132)


def test_sample_sigma():
    assert runs.sample_sigma([1.0, -1.0, 3.0]) == pytest.approx(2.0)
    with pytest.raises(InputError):
        runs.sample_sigma([1.0])


def test_skew_error_bound_per_position():
    errors, positions = runs.read_errors(CASES / "errors.csv")
    assert errors == [-1, 0, 0, 2, 0, 0]
    assert runs.bound([-1, 0, 0]) == 1
    assert runs.worst_bound(errors, positions) == 2
    # 997 of 1000 draws within 0 and three at 1: 99.7% is short of 99.73%
    assert runs.bound([0] * 997 + [1] * 3) == 1
    assert runs.bound([0] * 998 + [1] * 2) == 0


def test_cells_and_source():
    found = runs.cells(CASES)
    assert found == {"core": True, "sg13g2_buf_4": False, "comparator": False}
    assert build.source_text(found) == "core extracted, comparator schematic"
    assert build.source_text(found, ["build/xschem/pulse_conv.spice"]) == \
        "core extracted, comparator and pulse_conv schematic"


# missing and garbled inputs

@pytest.mark.parametrize("reader, name", [
    (runs.read_values, "values_garbled.csv"),
    (runs.read_values, "values_short.csv"),
    (runs.read_table, "table_garbled.md"),
    (runs.hold_levels, "gain_run_garbled.log"),
    (runs.hold_levels, "gain_run_short.log"),
    (runs.read_errors, "errors_fraction.csv"),
    (runs.read_values, "no_such_file.csv"),
    (runs.read_report, "no_such_report.json"),
])
def test_missing_or_garbled_input_fails(reader, name):
    with pytest.raises(InputError):
        reader(CASES / name)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(InputError):
        runs.read_report(tmp_path / "report.json")


def test_missing_run_writes_nothing(tmp_path, capsys):
    output = tmp_path / "doc"
    output.mkdir()
    (output / "datasheet.md").write_text("the last datasheet\n")
    runs_folder = tmp_path / "signoff"
    shutil.copytree(CASES, runs_folder / "akimbo" / "spec")
    assert build.main(["--runs", str(runs_folder), "--output", str(output)]) == 1
    assert "missing" in capsys.readouterr().err
    assert sorted(os.listdir(output)) == ["datasheet.md"]
    assert (output / "datasheet.md").read_text() == "the last datasheet\n"


def test_included_rows_come_ahead_of_own_rows():
    configuration = runs.load_configuration(ROOT, "tests/cases/datasheet/own_rows.toml")
    assert [row.name for row in configuration.rows] == ["gain", "offset", "margin", "power", "settling"]
