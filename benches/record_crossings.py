"""Crossing record: the figures of signoff run benches/crossings.toml, written as doc/crossings.md."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from figures import BenchError, read_values
from post_gain import WIDTHS_NS

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from datasheet.runs import same_values  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
PASSIVES = ["res", "cap", "hbt"]
CROSSINGS_TOML = Path(__file__).resolve().parent / "crossings.toml"
GAIN_ROW = "gain"
GAIN_BENCH = "gain"


def read_rows(values_csv):
    """{row: {crossing: [values]}}, units and netlists, from signoff's values.csv."""
    figures, units, netlists = {}, {}, set()
    try:
        with open(values_csv, newline="") as table:
            reader = csv.DictReader(table)
            if reader.fieldnames != COLUMNS:
                raise BenchError(f"{values_csv} has columns {reader.fieldnames}, expected {COLUMNS}")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    raise BenchError(f"{values_csv}: {line['row']} is not a number: {line['value']!r}") from None
                if not math.isfinite(value):
                    raise BenchError(f"{values_csv}: {line['row']} is not finite")
                crossing = line["where"].split(",")[0].strip()
                figures.setdefault(line["row"], {}).setdefault(crossing, []).append(value)
                units[line["row"]] = line["unit"]
                netlists.add(line["netlist"])
    except OSError as error:
        raise BenchError(f"cannot read {values_csv}: {error}") from error
    if not figures:
        raise BenchError(f"{values_csv} holds no figures")
    return figures, units, netlists


def read_corners(crossings_toml):
    """{crossing: settings} in the order of the configuration, a passive without a corner as typical."""
    try:
        with open(crossings_toml, "rb") as configuration:
            entries = tomllib.load(configuration).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {crossings_toml}: {error}") from error
    corners = {}
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise BenchError(f"{crossings_toml}: a corner has no {', '.join(missing)}")
        corners[entry["name"]] = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                                  **{passive: entry.get(passive, "typical") for passive in PASSIVES}}
    if not corners:
        raise BenchError(f"{crossings_toml} names no corners")
    return corners


def read_gains(post_log, judged):
    """Segment gains at VIN and at VCAP from one gain run's post.log, checked against values.csv."""
    values = read_values(post_log)
    segments = len(WIDTHS_NS) - 1
    vin = values.get("segment_gain", [])
    vcap = values.get("vcap_segment_gain", [])
    if len(vin) != segments or len(vcap) != segments:
        raise BenchError(f"{post_log} holds {len(vin)} segment_gain and {len(vcap)} vcap_segment_gain lines, "
                         f"expected {segments} of each")
    # values.csv lists a gain that one crossing printed twice only once
    if not same_values(vin, judged, 1e-5):
        raise BenchError(f"{post_log} does not give the gain figures of values.csv")
    return vin, vcap


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def corner_table(corners):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Resistors | MIM caps | HBTs |",
             "|---|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     + " | ".join(corner[passive] for passive in PASSIVES) + " |")
    return lines


def gain_table(spec, crossings, per_crossing):
    segments = [f"{w1:.1f} to {w2:.1f} ns" for w1, w2 in zip(WIDTHS_NS, WIDTHS_NS[1:])]
    lines = ["| Crossing | Node | " + " | ".join(segments) + " |", "|---|---|" + "---|" * len(segments)]
    for crossing in crossings:
        if crossing not in per_crossing:
            lines.append(f"| {crossing} | VIN, VCAP | " + " | ".join(["not run"] * len(segments)) + " |")
            continue
        post_log = spec / GAIN_BENCH / crossing / "post.log"
        vin, vcap = read_gains(post_log, per_crossing[crossing])
        for node, gains in (("VIN", vin), ("VCAP", vcap)):
            lines.append(f"| {crossing} | {node} | " + " | ".join(f"{gain:.4g}" for gain in gains) + " |")
    return lines


def record(spec_folder, crossings_toml=CROSSINGS_TOML):
    spec = Path(spec_folder)
    figures, units, netlists = read_rows(spec / "values.csv")
    corners = read_corners(crossings_toml)
    unknown = sorted({crossing for row in figures.values() for crossing in row} - set(corners))
    if unknown:
        raise BenchError(f"{crossings_toml} has no corner {', '.join(unknown)}")
    crossings = list(corners)
    try:
        summary = (spec / "table.md").read_text().strip()
    except OSError as error:
        raise BenchError(f"cannot read {spec / 'table.md'}: {error}") from error

    text = ["# Crossings", "",
            "Generated by benches/record_crossings.py from `make crossings`, which runs "
            "`signoff run benches/crossings.toml`; do not edit by hand. "
            f"signoff marks the figures {' and '.join(sorted(netlists))}. It says schematic whenever any cell "
            "of a deck is simulated from its schematic, and the pulse converter and the comparators have no "
            "layout. The core is simulated from its extracted layout wherever benches/benches.toml gives its "
            "layout key.", "",
            "## Conditions", "",
            "Each crossing sets the MOS process, the supply, the temperature and the corner of each passive "
            "model, as benches/crossings.toml gives them. A passive with no corner there runs typical.", ""]
    text += corner_table(corners)
    text += ["", "## Figures at each crossing", "",
             "| Row | Unit | " + " | ".join(crossings) + " |",
             "|---|---|" + "---|" * len(crossings)]
    for row, per_crossing in figures.items():
        cells = [span(per_crossing[crossing]) if crossing in per_crossing else "not run" for crossing in crossings]
        text.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
    text += ["", "## Gain at VIN and VCAP", "",
             "The gain row judges each segment at VIN, the flash input. The gain bench also prints the segment "
             "gains at VCAP, the hold cap ahead of vbuf, at the same hold points, and these are not judged. "
             "Where the two differ, the difference comes from vbuf's incremental gain.", ""]
    text += gain_table(spec, crossings, figures.get(GAIN_ROW, {}))
    text += ["", "## Against the rows", "", summary, ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of the crossing run (build/signoff/crossings/spec)")
    parser.add_argument("--crossings", default=str(CROSSINGS_TOML), help="the configuration of the crossing run")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.spec, arguments.crossings)
    except BenchError as error:
        print(f"record_crossings: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
