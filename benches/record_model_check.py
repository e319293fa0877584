"""Model against the monitor's mismatch draws: predicted and recorded codes, seed by seed."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.instance import Instance, predict  # noqa: E402
from model.parameters import ParameterError, load  # noqa: E402

REFERENCE_NS = 1.075
WIDTHS_NS = {"first": (1.00, 1.15), "second": (1.15, 1.00)}
NOISE_DRAWS = 1000
COLUMNS = ["Corner", "Seed", "Measurement", "CODE_REF", "CODE_DATA", "CODE_CLOCK", "SKEW"]


class RecordError(ValueError):
    pass


def monitor_draws(text):
    """Rows of the whole-monitor table of the mismatch record, keyed by corner, seed and measurement."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "## Whole monitor")
    except StopIteration:
        raise RecordError("no 'Whole monitor' section in the mismatch record") from None
    header = None
    rows = {}
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            missing = [name for name in COLUMNS if name not in header]
            if missing:
                raise RecordError(f"monitor table has no column {missing[0]}")
            continue
        if set(line.replace("|", "").strip()) <= {"-"}:
            continue
        if len(cells) != len(header):
            raise RecordError(f"monitor table row has {len(cells)} cells, not {len(header)}: {line}")
        row = dict(zip(header, cells))
        try:
            key = (row["Corner"], int(row["Seed"]), row["Measurement"])
            rows[key] = {name: int(row[name]) for name in COLUMNS[3:]}
        except ValueError:
            raise RecordError(f"unreadable monitor table row: {line}") from None
        if key[2] not in WIDTHS_NS:
            raise RecordError(f"unknown measurement {key[2]!r} in: {line}")
    if not rows:
        raise RecordError("the monitor table holds no rows")
    return rows


def sample_folders(run):
    """parameters.json of each seeded sample of a model bench run, by corner and seed."""
    found = {}
    for path in sorted(Path(run).glob("spec/model/*_sample_*/parameters.json")):
        match = re.fullmatch(r"(.+)_sample_(\d+)", path.parent.name)
        if match:
            found[(match.group(1), int(match.group(2)))] = path
    if not found:
        raise RecordError(f"{run}: no seeded model runs with a parameters.json")
    return found


def prediction(instance, measurement, rng):
    """Noise-free codes of one measurement, and how often noise gives each SKEW."""
    data, clock = WIDTHS_NS[measurement]
    result = predict(instance, REFERENCE_NS, data, clock)
    noisy = predict(instance, np.full(NOISE_DRAWS, REFERENCE_NS), data, clock, rng)
    values, counts = np.unique(noisy.skew, return_counts=True)
    spread = {int(value): int(count) for value, count in zip(values, counts)}
    return {"CODE_REF": int(result.code_ref), "CODE_DATA": int(result.code_data),
            "CODE_CLOCK": int(result.code_clock), "SKEW": int(result.skew)}, spread


def compare(recorded, predicted):
    """Fields where the model and the monitor differ."""
    return [name for name in COLUMNS[3:] if recorded[name] != predicted[name]]


def signed(value):
    return f"{value:+d}" if value else "0"


def report(draws, parameters):
    lines = ["# Model against the monitor's mismatch draws", "",
             "Each recorded monitor draw (Mismatch runs, Whole monitor) is set against the model "
             "built from the model bench's block runs at the same corner and seed "
             f"(make model-check). Reference {REFERENCE_NS} ns, then a 1.00 ns data and a "
             "1.15 ns clock pulse, then the reverse. The model's codes are noise-free; the "
             f"last column gives the share of {NOISE_DRAWS} noisy repeats of the same instance "
             "that read the recorded SKEW.", "",
             "ngspice draws mismatch in netlist order, so one seed gives the monitor deck and "
             "the block decks of the model bench different instances. The comparison is "
             "therefore one of spread, not of one instance, and a miss of one code is within "
             "what the offsets alone allow.", "",
             "| Corner | Seed | Measurement | Recorded codes | Model codes | Recorded SKEW "
             "| Model SKEW | Recorded SKEW in noisy repeats |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    rng = np.random.default_rng(0)
    for key in sorted(draws):
        corner, seed, measurement = key
        if (corner, seed) not in parameters:
            raise RecordError(f"no model run for {corner} seed {seed}")
        try:
            instance = Instance.from_parameters(load(parameters[(corner, seed)]))
        except ParameterError as error:
            raise RecordError(str(error)) from None
        predicted, spread = prediction(instance, measurement, rng)
        recorded = draws[key]
        share = spread.get(recorded["SKEW"], 0) / NOISE_DRAWS
        codes = "/".join(str(recorded[name]) for name in COLUMNS[3:6])
        model_codes = "/".join(str(predicted[name]) for name in COLUMNS[3:6])
        lines.append(f"| {corner} | {seed} | {measurement} | {codes} | {model_codes} | "
                     f"{signed(recorded['SKEW'])} | {signed(predicted['SKEW'])} | {share:.0%} |")
        differ = compare(recorded, predicted)
        if differ:
            misses.append(f"{corner} seed {seed}, {measurement}: {', '.join(differ)} differ "
                          f"(recorded {codes}, SKEW {signed(recorded['SKEW'])}; "
                          f"model {model_codes}, SKEW {signed(predicted['SKEW'])})")
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    total = len(draws)
    lines += ["", f"{total - len(misses)} of {total} measurements read the same codes and SKEW in "
              "the model and on the transistors."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", required=True, type=Path)
    parser.add_argument("--runs", required=True, nargs="+", type=Path)
    parser.add_argument("--output", required=True, type=Path)
    arguments = parser.parse_args(argv)
    try:
        draws = monitor_draws(arguments.mismatch.read_text())
        parameters = {}
        for run in arguments.runs:
            parameters.update(sample_folders(run))
        text = report(draws, parameters)
    except (OSError, RecordError) as error:
        print(f"record_model_check: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
