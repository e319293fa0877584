"""Sign-off runs, limits and pending list, read for the datasheet."""

import csv
import hashlib
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path


class InputError(Exception):
    """A file that the datasheet needs is missing, unreadable or garbled."""


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
CELL_LINE = re.compile(r"^\* (?P<cell>[A-Za-z0-9_]+)(?P<extracted>, extracted by Magic)?$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<sample>\d+)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_HEADER = ["width_ns", "count", "level_mv"]
ERRORS_HEADER = ["draw", "position", "data_ns", "clock_ns", "window", "code_ref", "code_data",
                 "code_clock", "skew", "error_lsb", "range_err", "cal_err"]
GAIN_WIDTHS_NS = [0.4, 0.7, 1.0, 1.3, 1.6]


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise InputError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


# logs

@dataclass(frozen=True)
class Log:
    """The `name = value` lines of a run log or command log, read only where a name is asked for."""
    path: Path
    lines: dict

    def values(self, name):
        found = self.lines.get(name)
        if not found:
            raise InputError(f"{self.path}: no value for {name}")
        return [number(text, f"{self.path}:{line}") for line, text in found]

    def one(self, name):
        found = self.values(name)
        if len(found) != 1:
            raise InputError(f"{self.path}: {name} printed {len(found)} times")
        return found[0]


def read_log(path):
    # ngspice's own measure lines carry more fields after the value (from=, targ=), so a
    # line is judged only once its name is asked for.
    lines = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        match = VALUE_LINE.match(line)
        if match:
            lines.setdefault(match.group(1), []).append((index, match.group(2)))
    return Log(Path(path), lines)


# configurations

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    corners: list
    samples: int | None
    statistic: str | None
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass(frozen=True)
class Configuration:
    path: Path
    name: str
    rows: list
    corners: dict
    includes: list


def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def load_configuration(root, relative):
    """A sign-off configuration with its included files, as signoff adds them up."""
    root = Path(root)
    spec_rows, corners, includes = [], {}, []

    # included files' rows come ahead of the including file's own, as in signoff's table
    def add(name):
        content = load_toml(root / name)
        included = content.get("include", [])
        for child in [included] if isinstance(included, str) else included:
            add(child)
        spec_rows.extend(content.get("spec", []))
        corners.update({corner["name"]: corner for corner in content.get("corner", [])})
        includes.extend(content.get("spice", {}).get("include", []))

    add(relative)

    if not corners:
        raise InputError(f"{relative}: no corners")
    rows = []
    for entry in spec_rows:
        try:
            rows.append(Row(name=entry["name"], figure=entry["figure"], low=entry.get("min"),
                            high=entry.get("max"), unit=entry.get("unit", ""), about=entry.get("about", ""),
                            corners=entry.get("corners", list(corners)), samples=entry.get("samples"),
                            statistic=entry.get("statistic"), stretch=entry.get("stretch", False)))
        except KeyError as error:
            raise InputError(f"{relative}: a [[spec]] row lacks {error}") from None
    return Configuration(Path(relative), Path(relative).stem, rows, corners, includes)


def read_pending(path):
    """Open items, NAME or CONFIG:spec:ROW, each with its reason."""
    items = {}
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise InputError(f"{path}: '{line.strip()}' has no reason")
        items[parts[0]] = parts[1].strip()
    return items


# values.csv and table.md

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        """The corner of a place such as "ss_hot", "tt sample 3" or "tt, sigma of 30 samples"."""
        return re.split(r"[ ,]", self.where.strip(), maxsplit=1)[0]


def read_values(path):
    text = read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise InputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for line, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise InputError(f"{path}:{line}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = cells
        if not row or not where:
            raise InputError(f"{path}:{line}: a value without its row or place")
        values.append(Value(row, where, number(value, f"{path}:{line}"), unit, netlist))
    return values


@dataclass(frozen=True)
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


def read_table(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise InputError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise InputError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise InputError(f"{path}: garbled row '{line}'")
        rows.append(TableRow(*cells))
    return rows


def match_table(rows, table, path):
    """The table's rows, one for each [[spec]] row and in its order, checked by text and limit."""
    if len(table) != len(rows):
        raise InputError(f"{path}: {len(table)} rows for {len(rows)} rows of the configuration")
    for row, entry in zip(rows, table):
        limits = [float(text) for text in NUMBER.findall(entry.limit)]
        expected = [limit for limit in (row.low, row.high) if limit is not None]
        if entry.about != row.about or limits != expected:
            raise InputError(f"{path}: the row '{entry.about}' ({entry.limit}) is not {row.name}")
    return dict(zip((row.name for row in rows), table))


# worst value

def margin(value, low, high):
    """Distance inside the limits, negative outside."""
    margins = [value - low] if low is not None else []
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise InputError("a row without a limit has no worst value")
    return min(margins)


def worst(values, low, high):
    if not values:
        raise InputError("no values to pick the worst from")
    return min(values, key=lambda value: margin(value.value, low, high))


def row_values(values, name, path):
    found = [value for value in values if value.row == name]
    if not found:
        raise InputError(f"{path}: no value for the row {name}")
    return found


def agree(computed, printed, tolerance):
    return abs(computed - printed) <= tolerance * max(1.0, abs(printed))


def same_values(computed, printed, tolerance):
    """Whether a run's printed values are the computed ones. values.csv lists a value that a
    bench printed twice at one corner only once, so each side is matched against the other."""
    if not computed or not printed:
        return False
    return (all(any(agree(value, found, tolerance) for found in printed) for value in computed)
            and all(any(agree(value, found, tolerance) for value in computed) for found in printed))


# run folders

def run_folders(spec, bench, corner, sampled):
    """Folders of one bench at one corner: the corner's own or its mismatch samples in order."""
    folder = Path(spec) / bench
    if not sampled:
        if not (folder / corner).is_dir():
            raise InputError(f"{folder / corner}: missing")
        return [folder / corner]
    found = []
    if folder.is_dir():
        for entry in folder.iterdir():
            match = SAMPLE_FOLDER.match(entry.name)
            if match and match["corner"] == corner:
                found.append((int(match["sample"]), entry))
    if not found:
        raise InputError(f"{folder}: no samples at {corner}")
    return [entry for _, entry in sorted(found)]


def folder_text(spec, folders):
    """spec/BENCH/CORNER, or the first and last sample folder."""
    names = [folder.relative_to(Path(spec).parent).as_posix() for folder in folders]
    if len(names) == 1:
        return names[0]
    return f"{names[0]} to {names[-1].rsplit('/', 1)[-1]}"


def cells(folder):
    """The cells that a run simulated, each marked extracted or not."""
    path = Path(folder) / "cells.spice"
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise InputError(f"{path}: not a cell list of signoff")
    found = {}
    for line, following in zip(lines[1:], lines[2:] + [""]):
        match = CELL_LINE.match(line)
        if match and following.lower().startswith(f".subckt {match['cell'].lower()} "):
            found[match["cell"]] = bool(match["extracted"])
    return found


# figures of the benches

def hold_levels(path):
    log = read_log(path)
    return [log.one("hold_mv_" + f"{width:.1f}".replace(".", "p")) for width in GAIN_WIDTHS_NS]


def segment_gains(widths_ns, levels_mv):
    """mV/ps of each segment between increasing widths."""
    if len(widths_ns) != len(levels_mv) or len(widths_ns) < 2:
        raise InputError("segment gains need two or more widths, each with its level")
    gains = []
    for (w1, v1), (w2, v2) in zip(zip(widths_ns, levels_mv), zip(widths_ns[1:], levels_mv[1:])):
        if w2 <= w1:
            raise InputError(f"widths must increase: {w1} ns then {w2} ns")
        gains.append((v2 - v1) / ((w2 - w1) * 1000.0))
    return gains


def sample_sigma(values):
    if len(values) < 2:
        raise InputError("a sigma needs two or more samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def power_total(transistors_mw, controller_mw):
    """Whole-measurement power: the transistor run plus the controller's own from the flow."""
    for name, value in (("transistor", transistors_mw), ("controller", controller_mw)):
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"the {name} power {value} mW is not a positive figure")
    return transistors_mw + controller_mw


def worst_slack_corner(log, kind):
    """The flow corner (slow or fast) that gives the worst setup or hold slack."""
    slow, fast = log.one(f"{kind}_slack_slow_ns"), log.one(f"{kind}_slack_fast_ns")
    return ("slow", slow) if slow <= fast else ("fast", fast)


def read_csv_numbers(path, header):
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != header:
        raise InputError(f"{path}: the header is not {','.join(header)}")
    if len(rows) < 2:
        raise InputError(f"{path}: no rows")
    table = []
    for line, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(header):
            raise InputError(f"{path}:{line}: {len(cells)} fields, not {len(header)}")
        table.append([number(cell, f"{path}:{line}") for cell in cells])
    return {name: [row[index] for row in table] for index, name in enumerate(header)}


def integers(column, path, name):
    if any(value != int(value) for value in column):
        raise InputError(f"{path}: {name} holds a value that is not an integer")
    return [int(value) for value in column]


def read_sweep(path):
    sweep = read_csv_numbers(path, SWEEP_HEADER)
    sweep["count"] = integers(sweep["count"], path, "count")
    if any(b <= a for a, b in zip(sweep["width_ns"], sweep["width_ns"][1:])):
        raise InputError(f"{path}: the widths do not increase")
    return sweep


def bound(errors, coverage=0.9973):
    """Smallest error magnitude that `coverage` of the draws stay within, an error that occurred."""
    if not errors:
        raise InputError("no draws to bound")
    ordered = sorted(abs(error) for error in errors)
    return ordered[math.ceil(coverage * len(ordered) - 1e-9) - 1]


def worst_bound(errors, positions):
    """The largest bound over the data-pulse positions."""
    if len(errors) != len(positions):
        raise InputError("every error needs its position")
    grouped = {}
    for error, position in zip(errors, positions):
        grouped.setdefault(position, []).append(error)
    return max(bound(found) for found in grouped.values())


def read_errors(path):
    """Skew error (LSB) and data-pulse position of every draw."""
    errors = read_csv_numbers(path, ERRORS_HEADER)
    return integers(errors["error_lsb"], path, "error_lsb"), integers(errors["position"], path, "position")


# reports

def read_report(path):
    try:
        report = json.loads(read_text(path))
    except ValueError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("checks"), dict):
        raise InputError(f"{path}: no verdict or checks")
    return report


def check_items(report, check, path):
    found = report["checks"].get(check)
    if not isinstance(found, dict) or not isinstance(found.get("items"), list):
        raise InputError(f"{path}: no {check} check")
    return found["status"], found["items"]


def changed_inputs(root, report):
    """Inputs that signoff hashed and that differ in the tree now, or are gone."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = Path(root) / name
        try:
            actual = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            actual = None
        if actual != digest:
            changed.append(name)
    return changed


def commit(root):
    """HEAD and whether the tree has local changes, or None outside a git checkout."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    return head, bool(status.strip())
