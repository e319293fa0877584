"""Figures of the controller's flow run, read from its route and corner reports."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def number(text, path):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{path}: '{text}' is not a number")
    return float(text)


# detailed routing
# The router writes one record of three lines a violation, and an empty file when the
# route is clean, so its log's last count must agree with the record count.
DRC_LINE = re.compile(r"\s*(violation type:|srcs:|bbox = )")


def route_violations(drc_report, route_log):
    records = 0
    for line in read(drc_report).splitlines():
        if not line.strip():
            continue
        match = DRC_LINE.match(line)
        if not match:
            raise ReportError(f"{drc_report}: unexpected line '{line.strip()}'")
        if match.group(1) == "violation type:":
            records += 1

    counts = re.findall(r"Number of violations = (\S+?)\.?$", read(route_log), re.MULTILINE)
    if "Complete detail routing" not in read(route_log) or not counts:
        raise ReportError(f"{route_log}: no finished detailed route")
    logged = int(number(counts[-1], route_log))
    if logged != records:
        raise ReportError(
            f"{drc_report} holds {records} violations, {route_log} ends with {logged}")
    return records


# corner reports
def corner_report(report, corner):
    text = read(report)
    lines = text.splitlines()
    if not lines or lines[0] != f"corner {corner}":
        raise ReportError(f"{report}: not a report of the {corner} corner")

    annotation = re.findall(r"^unannotated loaded drivers (\S+)$", text, re.MULTILINE)
    if len(annotation) != 1:
        raise ReportError(f"{report}: no parasitic annotation count")
    if number(annotation[0], report) != 0:
        raise ReportError(f"{report}: {annotation[0]} loaded drivers lack parasitics")
    return text


def corner_slacks(report, corner):
    text = corner_report(report, corner)
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{report}: expected one 'worst slack {side}' line, found {len(found)}")
        slacks[side] = number(found[0], report)
    return slacks["max"], slacks["min"]


def worst(*slacks):
    if not slacks:
        raise ReportError("no slack to compare")
    return min(slacks)


# power
def total_power_mw(report):
    text = corner_report(report, "typ")
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{report}: expected one 'Total' row of report_power, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"{report}: the Total row does not add up")
    return total * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed routing's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed routing's log")
    parser.add_argument("--slow", required=True, help="slow corner's timing report")
    parser.add_argument("--fast", required=True, help="fast corner's timing report")
    parser.add_argument("--typ", required=True, help="typical corner's power report")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.drc, args.route_log)
        setup_slow, hold_slow = corner_slacks(args.slow, "slow")
        setup_fast, hold_fast = corner_slacks(args.fast, "fast")
        power = total_power_mw(args.typ)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow:.3f}")
    print(f"hold_slack_slow_ns = {hold_slow:.3f}")
    print(f"setup_slack_fast_ns = {setup_fast:.3f}")
    print(f"hold_slack_fast_ns = {hold_fast:.3f}")
    print(f"setup_slack_ns = {worst(setup_slow, setup_fast):.3f}")
    print(f"hold_slack_ns = {worst(hold_slow, hold_fast):.3f}")
    print(f"controller_power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
