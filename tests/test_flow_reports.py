"""Route, slack and power figures of the flow run, against short reports with known answers."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def corner_case(tmp_path, corner, setup, hold):
    path = tmp_path / f"corner_{corner}_{setup}_{hold}.rpt"
    path.write_text(f"corner {corner}\nunannotated loaded drivers 0\n"
                    f"worst slack max {setup}\nworst slack min {hold}\n")
    return path


def run(capsys, drc="drc_clean.rpt", route_log="route_clean.log",
        slow=None, fast=None, typ=None):
    argv = ["--drc", str(CASES / drc), "--route-log", str(CASES / route_log),
            "--slow", str(slow or CASES / "corner_slow.rpt"),
            "--fast", str(fast or CASES / "corner_fast_negative.rpt"),
            "--typ", str(typ or CASES / "corner_typ.rpt")]
    status = reports.main(argv)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, figures


# routing
def test_clean_route_reads_zero():
    assert reports.route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log") == 0


def test_three_violations():
    assert reports.route_violations(CASES / "drc_three.rpt", CASES / "route_three.log") == 3


def test_report_and_log_must_agree():
    with pytest.raises(ReportError):
        reports.route_violations(CASES / "drc_clean.rpt", CASES / "route_three.log")
    with pytest.raises(ReportError):
        reports.route_violations(CASES / "drc_three.rpt", CASES / "route_clean.log")


def test_missing_or_garbled_route_reports(tmp_path):
    with pytest.raises(ReportError):
        reports.route_violations(tmp_path / "none.rpt", CASES / "route_clean.log")
    with pytest.raises(ReportError):
        reports.route_violations(CASES / "drc_clean.rpt", tmp_path / "none.log")

    garbled = tmp_path / "drc.rpt"
    garbled.write_text((CASES / "drc_three.rpt").read_text().replace("srcs:", "sources"))
    with pytest.raises(ReportError):
        reports.route_violations(garbled, CASES / "route_three.log")

    unfinished = tmp_path / "route.log"
    unfinished.write_text((CASES / "route_clean.log").read_text()
                          .replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(ReportError):
        reports.route_violations(CASES / "drc_clean.rpt", unfinished)


# slack
def test_slack_keeps_its_sign():
    assert reports.corner_slacks(CASES / "corner_slow.rpt", "slow") == (0.669, 0.315)
    assert reports.corner_slacks(CASES / "corner_fast_negative.rpt", "fast") == (1.148, -0.214)


def test_worst_is_the_lower_slack_in_either_order():
    assert reports.worst(0.315, -0.214) == -0.214
    assert reports.worst(-0.214, 0.315) == -0.214
    with pytest.raises(ReportError):
        reports.worst()


@pytest.mark.parametrize("slow, fast", [((0.669, 0.315), (1.148, -0.214)),
                                        ((1.148, -0.214), (0.669, 0.315))])
def test_worst_of_two_corners_in_either_order(tmp_path, capsys, slow, fast):
    status, figures = run(capsys, slow=corner_case(tmp_path, "slow", *slow),
                          fast=corner_case(tmp_path, "fast", *fast))
    assert status == 0
    assert figures["setup_slack_ns"] == "0.669"
    assert figures["hold_slack_ns"] == "-0.214"
    assert figures["setup_slack_slow_ns"] == f"{slow[0]:.3f}"
    assert figures["hold_slack_fast_ns"] == f"{fast[1]:.3f}"


def test_all_figures(capsys):
    status, figures = run(capsys, drc="drc_three.rpt", route_log="route_three.log")
    assert status == 0
    assert figures == {
        "route_violations": "3",
        "setup_slack_slow_ns": "0.669", "hold_slack_slow_ns": "0.315",
        "setup_slack_fast_ns": "1.148", "hold_slack_fast_ns": "-0.214",
        "setup_slack_ns": "0.669", "hold_slack_ns": "-0.214",
        "controller_power_mw": "0.1265"}


@pytest.mark.parametrize("change", [
    ("worst slack min -0.214", "worst slack min INF"),
    ("worst slack min -0.214\n", ""),
    ("worst slack max 1.148", "worst slack max 1.148\nworst slack max 0.5"),
    ("unannotated loaded drivers 0", "unannotated loaded drivers 12"),
    ("unannotated loaded drivers 0\n", ""),
    ("corner fast", "corner slow"),
])
def test_garbled_corner_report_fails(tmp_path, capsys, change):
    garbled = tmp_path / "corner_fast.rpt"
    garbled.write_text((CASES / "corner_fast_negative.rpt").read_text().replace(*change))
    with pytest.raises(ReportError):
        reports.corner_slacks(garbled, "fast")
    status, figures = run(capsys, fast=garbled)
    assert status == 1
    assert figures == {}


# power
def test_power_in_milliwatts():
    assert reports.total_power_mw(CASES / "corner_typ.rpt") == pytest.approx(0.12653)


@pytest.mark.parametrize("change", [
    ("1.2653e-04 100.0%", "1.2653e-03 100.0%"),
    ("Total                9.3891e-05", "Total                n/a"),
    ("corner typ", "corner slow"),
])
def test_garbled_power_report_fails(tmp_path, capsys, change):
    garbled = tmp_path / "corner_typ.rpt"
    garbled.write_text((CASES / "corner_typ.rpt").read_text().replace(*change))
    with pytest.raises(ReportError):
        reports.total_power_mw(garbled)
    status, figures = run(capsys, typ=garbled)
    assert status == 1
    assert figures == {}


def test_missing_report_prints_nothing(tmp_path, capsys):
    status, figures = run(capsys, slow=tmp_path / "none.rpt")
    assert status == 1
    assert figures == {}
