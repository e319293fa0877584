"""make datasheet: doc/datasheet.md and its plots from the last sign-off runs."""

import argparse
import os
import re
import shutil
import string
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet import runs  # noqa: E402
from datasheet.runs import InputError  # noqa: E402

MONITOR = "signoff/akimbo.toml"
CORE = "signoff/core.toml"
PENDING = "signoff/pending"
TEMPLATE = Path(__file__).resolve().parent / "datasheet.md.in"
LAYOUT_PICTURE = "doc/core_layout.png"
OUTSIDE = [("doc/crossings.md", "Crossings", ["Figures at each crossing", "Against the rows"]),
           ("doc/mismatch.md", "Mismatch runs", ["Comparator offset", "Ladder tap error", "Whole monitor"]),
           ("doc/model_check.md", "Model against the monitor's mismatch draws", ["Misses"])]

LABELS = {
    "gain": "Conversion gain, each segment of 0.4 to 1.6 ns",
    "skew_typ": "150 ps skew error, typical",
    "skew_corners": "150 ps skew error, every corner",
    "power": "Power of a whole measurement at 20 MHz",
    "buffer_stability": "vbuf phase margin with the flash as load, loop broken at its feedback input, worst over VCAP 0.07, 0.20 and 0.30 V in all eight windows",
    "comparator_offset": "Comparator offset sigma",
    "time_noise": "Time noise, estimate from .noise",
    "time_noise_stretch": "Time noise, stretch goal",
    "skew_mismatch": "150 ps skew error at 3 sigma, 1000 model draws",
    "model_agreement": "Model against transistors, code transitions",
    "controller_bench": "Controller bench mismatches",
    "controller_reset": "Outputs unknown after reset",
    "flow_violations": "Controller in the stock flow, routing violations",
    "flow_setup": "Controller in the stock flow, worst setup slack",
    "flow_hold": "Controller in the stock flow, worst hold slack",
}

# benches that simulate no cell: their source, and where their figure holds
LOGIC_BENCHES = {
    "controller": ("RTL in Verilator", "logic simulation"),
    "reset": ("RTL in Icarus", "logic simulation"),
    "flow": ("routed controller, stock OpenROAD flow", "routed layout"),
}
MODEL_BENCHES = {"model"}
SAMPLE = re.compile(r"\bsample (\d+)$")
FLOW_CORNERS = {"slow": "slow library (1.08 V, 125 C)", "fast": "fast library (1.32 V, -40 C)"}


def fmt(value):
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{value} {unit}".strip()


def limit_text(row):
    if row.low is not None and row.high is not None:
        return with_unit(f"{row.low:g} to {row.high:g}", row.unit)
    if row.high == 0 and not row.unit:
        return "0"
    if row.high is not None:
        return with_unit(f"{row.high:g}", row.unit) + " or less"
    return with_unit(f"{row.low:g}", row.unit) + " or more"


def corner_text(corner):
    parts = [f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    passives = corner.get("res")
    if passives:
        parts.append(f"{passives} passives")
    return f"{corner['name']} ({corner['process']}, {', '.join(parts)})"


def listing(names):
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def source_text(found, included=()):
    """The project's cells of a run as they were simulated, e.g. core extracted, comparator schematic.

    Netlists that the configuration includes as plain subcircuits are schematics too.
    """
    own = {cell: drawn for cell, drawn in found.items() if not cell.startswith("sg13g2_")}
    own.update({Path(name).stem: False for name in included})
    parts = []
    extracted = [cell for cell, drawn in own.items() if drawn]
    schematic = [cell for cell, drawn in own.items() if not drawn]
    if extracted:
        parts.append(f"{listing(extracted)} extracted")
    if schematic:
        parts.append(f"{listing(schematic)} schematic")
    if not parts:
        raise InputError("a run names no cells")
    return ", ".join(parts)


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def ports_table(root):
    lines = runs.read_text(Path(root) / "README.md").splitlines()
    try:
        start = lines.index("## Ports")
    except ValueError:
        raise InputError("README.md: no Ports section") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3 or table[0].replace(" ", "") != "|Port|Direction|Meaning|":
        raise InputError("README.md: the Ports section holds no port table")
    return "\n".join(table)


def section_titles(root):
    """Titles of the records outside CI, each checked against its file."""
    sentences = []
    for relative, title, sections in OUTSIDE:
        headings = [line.lstrip("#").strip() for line in runs.read_text(Path(root) / relative).splitlines()
                    if line.startswith("#")]
        for heading in [title] + sections:
            if heading not in headings:
                raise InputError(f"{relative}: no section '{heading}'")
        quoted = listing([f'"{section}"' for section in sections])
        sentences.append((relative, title, quoted))
    crossings, mismatch, check = sentences
    return (f'`make crossings` runs the block benches at six crossings of process, temperature, supply and '
            f'passives, recorded in "{crossings[1]}" ({crossings[0]}), sections {crossings[2]}. '
            f'`make mc` runs fixed-seed mismatch samples of the comparator, the ladder and the whole monitor, '
            f'recorded in "{mismatch[1]}" ({mismatch[0]}), sections {mismatch[2]}. '
            f'`make model-check` sets the model against those monitor draws, in "{check[1]}" ({check[0]}), '
            f'with its misses listed in section {check[2]}.')


# configuration runs

class Run:
    """One configuration's last run: its rows, values, table, report and pending items."""

    def __init__(self, root, runs_folder, configuration, pending):
        self.root = Path(root)
        self.configuration = runs.load_configuration(root, configuration)
        self.folder = Path(runs_folder) / self.configuration.name
        self.spec = self.folder / "spec"
        self.report = runs.read_report(self.folder / "report.json")
        self.values = runs.read_values(self.spec / "values.csv")
        table = runs.read_table(self.spec / "table.md")
        self.table = runs.match_table(self.configuration.rows, table, self.spec / "table.md")
        self.pending = {key.split(":spec:", 1)[1]: reason for key, reason in pending.items()
                        if key.startswith(f"{self.configuration.name}:spec:")}

    def row_values(self, row):
        path = self.spec / "values.csv"
        found = runs.row_values(self.values, row.name, path)
        missing = [corner for corner in row.corners if corner not in {value.corner for value in found}]
        if missing:
            raise InputError(f"{path}: row {row.name} has no value at {', '.join(missing)}")
        return found

    def folders(self, row, value):
        """Run folders of one value: its corner's, its own sample's, or every sample's."""
        folders = runs.run_folders(self.spec, row.bench, value.corner, row.samples is not None)
        sample = SAMPLE.search(value.where)
        if sample:
            folders = [folder for folder in folders if folder.name == f"{value.corner}_sample_{sample[1]}"]
            if not folders:
                raise InputError(f"{self.spec / row.bench}: no folder of {value.where}")
        return folders

    def verdict(self):
        return self.report["verdict"]


def status_text(row, entry, pending):
    status = entry.status
    if status.startswith("met"):
        state = "met"
    elif status.startswith("missed"):
        state = "missed"
    else:
        raise InputError(f"row {row.name} is {status}, so it has no figure")
    if row.stretch:
        state += " (stretch)"
    if pending is not None or state.startswith("missed"):
        return f"open, {state}"
    return state


def figure_text(row, worst, found):
    text = with_unit(fmt(worst.value), row.unit)
    if len(found) > 1 and len({value.value for value in found}) > 1:
        least = min(value.value for value in found)
        greatest = max(value.value for value in found)
        text += f" ({fmt(least)} to {fmt(greatest)})"
    return text


def row_source(run, row, folder):
    if row.bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[row.bench][0]
    found = runs.cells(folder)
    if row.bench in MODEL_BENCHES:
        return f"model, from runs of {source_text(found, run.configuration.includes)}"
    return source_text(found, run.configuration.includes)


def results(run, flow_log):
    """Rows of the results table, the power paragraph and the open rows."""
    rows, open_rows, power = [], [], None
    for row in run.configuration.rows:
        entry = run.table[row.name]
        found = run.row_values(row)
        worst = runs.worst(found, row.low, row.high)
        folders = run.folders(row, worst)
        where = worst.where
        if row.bench in LOGIC_BENCHES:
            where = LOGIC_BENCHES[row.bench][1]
        if row.bench == "flow" and row.figure.endswith("_slack_ns"):
            kind = row.figure.split(".", 1)[1].removesuffix("_slack_ns")
            corner, slack = runs.worst_slack_corner(flow_log, kind)
            if not runs.agree(slack, worst.value, 1e-3):
                raise InputError(f"{flow_log.path}: the {corner} {kind} slack {slack} ns is not the "
                                 f"row's {worst.value} ns")
            where = FLOW_CORNERS[corner]
        figure = figure_text(row, worst, found)
        source = row_source(run, row, folders[0])
        folder = f"`{runs.folder_text(run.spec, folders)}`"
        if row.name == "power":
            power = power_parts(run, row, worst, flow_log)
            figure = power["figure"]
            source += ", controller from the flow"
            folder += f" and `{runs.folder_text(run.spec, [flow_log.path.parent])}`"
        label = LABELS.get(row.name, row.about[:1].upper() + row.about[1:])
        if row.samples and row.statistic:
            label += f", {row.samples} fixed-seed samples"
        pending = run.pending.get(row.name)
        status = status_text(row, entry, pending)
        if status.startswith("open"):
            reason = pending or "missed, and not in signoff/pending"
            open_rows.append(f"- {label}: {reason.rstrip('.')}.")
        rows.append([label, limit_text(row), figure, where, status, source, folder])
    if power is None:
        raise InputError(f"{run.configuration.path}: no power row")
    return rows, open_rows, power


def power_parts(run, row, worst, flow_log):
    controller = flow_log.one("controller_power_mw")
    total = runs.power_total(worst.value, controller)
    verdict = "within" if total <= row.high else "above"
    figure = f"{fmt(worst.value)} + {fmt(controller)} = {fmt(total)} mW"
    text = (f"The power row is judged by signoff on the transistors alone. The monitor bench gives "
            f"{fmt(worst.value)} mW at {worst.where}, averaged over both measurements at 20 MHz from the "
            f"supply, VREF and the input drivers. The controller runs in d_cosim there, so its own switching "
            f"is not in that figure. The flow adds {fmt(controller)} mW for the controller: OpenROAD's "
            f"report_power on the routed controller with its extracted parasitics, at the kit's typical "
            f"library (1.2 V, 25 C) and the 20 MHz clock, with each thermometer input toggling in a quarter "
            f"of the cycles. The whole measurement thus takes {fmt(total)} mW, {verdict} the "
            f"specification's {fmt(row.high)} mW.")
    return {"figure": figure, "text": text, "total": total}


def commit_text(root, report):
    found = runs.commit(root)
    changed = runs.changed_inputs(root, report)
    hashed = len(report.get("inputs", {}))
    if found is None:
        head = "The run folders record no commit, and this tree is no git checkout."
    else:
        state = "with local changes to tracked files" if found[1] else "with no local changes to tracked files"
        head = (f"The run folders record no commit. When this datasheet was generated, `git rev-parse HEAD` "
                f"gave `{found[0]}`, {state}.")
    if not hashed:
        return head + " The report lists no hashed inputs to compare."
    if not changed:
        return head + (f" Every one of the {hashed} inputs that signoff hashed for that run (decks, netlists "
                       f"and the core's GDS) is unchanged in this tree.")
    return head + (f" {len(changed)} of the {hashed} inputs that signoff hashed for that run differ from this "
                   f"tree or are gone ({', '.join(f'`{name}`' for name in changed)}), so the figures "
                   f"may not describe this tree.")


def core_rows(run):
    path = run.folder / "report.json"
    rows = []
    for check, label in (("drc", "DRC"), ("lvs", "LVS")):
        status, items = runs.check_items(run.report, check, path)
        if not items:
            raise InputError(f"{path}: the {check} check has no items")
        text = "; ".join(f"{item.get('name')}: {item.get('text')}" for item in items)
        rows.append([label, text, status])
    area = run.report.get("figures", {}).get("core.area_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise InputError(f"{path}: no area of the core")
    rows.append(["Area", f"{area:,.0f} um2", "recorded"])
    for row in run.configuration.rows:
        entry = run.table[row.name]
        found = run.row_values(row)
        worst = runs.worst(found, row.low, row.high)
        folders = run.folders(row, worst)
        source = source_text(runs.cells(folders[0]), run.configuration.includes)
        result = (f"{figure_text(row, worst, found)} at {worst.where}, {source}, "
                  f"`{runs.folder_text(run.spec, folders)}`")
        rows.append([f"{LABELS.get(row.name, row.about)} ({limit_text(row)})", result,
                     status_text(row, entry, run.pending.get(row.name))])
    return markdown_table(["Check", "Result", "Status"], rows)


# plot data

def gain_levels(run):
    row = next(row for row in run.configuration.rows if row.name == "gain")
    levels = {}
    for corner in row.corners:
        path = run.spec / "gain" / corner / "run.log"
        holds = runs.hold_levels(path)
        gains = runs.segment_gains(runs.GAIN_WIDTHS_NS, holds)
        printed = sorted(value.value for value in run.values if value.row == "gain" and value.corner == corner)
        if not runs.same_values(gains, printed, 1e-4):
            raise InputError(f"{path}: the hold levels do not give the segment gains of values.csv at {corner}")
        levels[corner] = (runs.GAIN_WIDTHS_NS, holds)
    return row, levels


def offset_samples(run):
    row = next(row for row in run.configuration.rows if row.name == "comparator_offset")
    samples = {}
    for corner in row.corners:
        folders = runs.run_folders(run.spec, row.bench, corner, True)
        found = [runs.read_log(folder / "run.log").one("offset_mv") for folder in folders]
        if len(found) != row.samples:
            raise InputError(f"{run.spec / 'offset'}: {len(found)} samples at {corner}, not {row.samples}")
        printed = [value.value for value in run.values if value.row == row.name and value.corner == corner]
        if len(printed) != 1 or not runs.agree(runs.sample_sigma(found), printed[0], 1e-4):
            raise InputError(f"{run.spec / 'offset'}: the samples at {corner} do not give the sigma of values.csv")
        samples[corner] = found
    return row, samples


def model_sweeps(run):
    from model.instance import Instance, transitions
    from model.parameters import ParameterError, load

    row = next(row for row in run.configuration.rows if row.name == "model_agreement")
    sweeps = {}
    for corner in row.corners:
        folder = runs.run_folders(run.spec, row.bench, corner, False)[0]
        log = runs.read_log(folder / "command.log")
        window = log.one("sweep_window")
        if window != int(window):
            raise InputError(f"{folder / 'command.log'}: sweep_window {window} is not a window")
        try:
            instance = Instance.from_parameters(load(folder / "parameters.json"))
            widths, _ = transitions(instance, int(window))
        except (ParameterError, ValueError) as error:
            raise InputError(f"{folder / 'parameters.json'}: {error}") from None
        printed = {int(name.split("_")[1]): log.one(name) for name in log.lines
                   if re.fullmatch(r"transition_\d+_model_ns", name)}
        if not printed:
            raise InputError(f"{folder / 'command.log'}: no transition of the model")
        for count, width in printed.items():
            if not 1 <= count <= len(widths) or abs(widths[count - 1] - width) > 1e-4:
                raise InputError(f"{folder / 'command.log'}: the model's transition {count} at {width} ns is "
                                 f"not the one that parameters.json gives")
        sweep = runs.read_sweep(folder / "sweep.csv")
        sweeps[corner] = {**sweep, "window": int(window), "transitions_ns": list(widths),
                          "error_lsb": log.one("transition_error_lsb")}
    return sweeps


def model_errors(run):
    row = next(row for row in run.configuration.rows if row.name == "skew_mismatch")
    errors, bounds = {}, {}
    for corner in row.corners:
        folders = runs.run_folders(run.spec, row.bench, corner, True)
        errors[corner] = []
        for folder in folders:
            found, positions = runs.read_errors(folder / "errors.csv")
            printed = runs.read_log(folder / "command.log").one("skew_error_3sigma_lsb")
            computed = runs.worst_bound(found, positions)
            if computed != printed:
                raise InputError(f"{folder / 'errors.csv'}: its draws give a bound of {computed} LSB, "
                                 f"the log {printed} LSB")
            errors[corner] += found
            bounds[corner] = max(bounds.get(corner, 0), printed)
    return errors, bounds


def shown(path):
    """A run folder as the reader would type it, relative to the project where it can be."""
    path = Path(os.path.abspath(path))
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def collect(root, runs_folder):
    pending = runs.read_pending(Path(root) / PENDING)
    monitor = Run(root, runs_folder, MONITOR, pending)
    core = Run(root, runs_folder, CORE, pending)
    flow_row = next((row for row in monitor.configuration.rows if row.bench == "flow"), None)
    if flow_row is None:
        raise InputError(f"{MONITOR}: no row of the flow bench")
    flow_folder = runs.run_folders(monitor.spec, "flow", flow_row.corners[0], False)[0]
    flow_log = runs.read_log(flow_folder / "command.log")

    table_rows, open_rows, power = results(monitor, flow_log)
    gain_row, levels = gain_levels(monitor)
    offset_row, samples = offset_samples(monitor)
    sweeps = model_sweeps(monitor)
    errors, bounds = model_errors(monitor)
    if not (Path(root) / LAYOUT_PICTURE).is_file():
        raise InputError(f"{LAYOUT_PICTURE}: missing")

    corners = [corner_text(corner) for corner in monitor.configuration.corners.values()]
    akimbo_folder = shown(monitor.folder)
    intro = (f"Every figure below comes from the last runs of `make test`. `signoff run {MONITOR}` ended in "
             f"SIGNOFF {monitor.verdict()}, and its run folders are given below {akimbo_folder}/. "
             f"{commit_text(root, monitor.report)} The corners are those of the specification: "
             f"{', '.join(corners[:-1])} and {corners[-1]}. Where a row holds at several corners, the figure "
             f"is the worst one, followed by the range over every corner. The source column gives each cell "
             f"of the row's run as the run's own cell list records it (extracted layout or schematic), "
             f"because signoff labels a run with any schematic cell as schematic. The kit's buffers at the "
             f"logic boundaries are left out of that column.")
    if core.verdict() not in ("PASS", "OPEN"):
        open_rows.append(f"- The drawn core's run ended in SIGNOFF {core.verdict()}.")
    open_text = ("Open rows, each with its reason from signoff/pending:\n\n" + "\n".join(open_rows)
                 if open_rows else "No row is open.")
    header = ["Row", "Limit", "Figure", "Where", "Status", "Source", "Run"]

    run_of = f"{akimbo_folder}, the run of {MONITOR}"
    texts = {
        "runs": f"{akimbo_folder} and {shown(core.folder)}",
        "core_folder": shown(core.folder),
        "ports": ports_table(root),
        "results_intro": intro,
        "results_table": markdown_table(header, table_rows),
        "power": power["text"],
        "open_rows": open_text,
        "core_verdict": core.verdict(),
        "core_table": core_rows(core),
        "caption_gain": (f"Segment gain from the gain bench's hold levels at {listing(list(levels))} "
                         f"(spec/gain/CORNER/run.log of {run_of}), with the specification's limits dashed."),
        "caption_codes": (f"Thermometer count against the swept pulse width at the window the reference "
                          f"lands in: the transistors' sweep (spec/model/CORNER/sweep.csv of {run_of}) and "
                          f"the model's noise-free staircase from the same run's parameters.json. The largest "
                          f"transition error is {fmt(max(sweep['error_lsb'] for sweep in sweeps.values()))} LSB."),
        "caption_skew_error": (f"Skew error of a 150 ps skew in the model's draws, every draw and data-pulse "
                               f"position pooled for each corner (spec/model/CORNER_sample_N/errors.csv of "
                               f"{run_of}). The 3-sigma bound is at most "
                               f"{fmt(max(bounds.values()))} LSB."),
        "caption_offset": (f"Comparator offset of the {offset_row.samples} fixed-seed samples at each corner "
                           f"(spec/offset/CORNER_sample_N/run.log of {run_of})."),
        "outside": section_titles(root),
    }
    plots = {"gain": (gain_row, levels), "codes": sweeps, "errors": errors, "offsets": (offset_row, samples)}
    return texts, plots


def render(texts):
    template = string.Template(runs.read_text(TEMPLATE))
    try:
        return template.substitute(texts)
    except (KeyError, ValueError) as error:
        raise InputError(f"{TEMPLATE}: no text for {error}") from None


def draw(plot_data, folder):
    from datasheet import plots

    gain_row, levels = plot_data["gain"]
    offset_row, samples = plot_data["offsets"]
    plots.timing(folder / "datasheet_timing.png")
    plots.gain(folder / "datasheet_gain.png", levels, gain_row.low, gain_row.high)
    plots.codes(folder / "datasheet_codes.png", plot_data["codes"])
    plots.skew_errors(folder / "datasheet_skew_error.png", plot_data["errors"])
    plots.offsets(folder / "datasheet_offset.png", samples, offset_row.high)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"),
                        help="folder of the sign-off runs (default build/signoff)")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder of the datasheet (default doc)")
    args = parser.parse_args(argv)
    output = Path(args.output)

    try:
        texts, plot_data = collect(ROOT, Path(args.runs))
        text = render(texts)
    except InputError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1

    # Everything is written aside first, so a failure leaves the last datasheet whole.
    staging = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=output))
    try:
        draw(plot_data, staging)
        (staging / "datasheet.md").write_text(text)
        for item in sorted(staging.iterdir()):
            os.replace(item, output / item.name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    print(f"wrote {output / 'datasheet.md'} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
