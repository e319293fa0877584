"""Model bench: this corner's block runs, the model's parameter file and the model's figures.

With a seed (SIGNOFF_SEED) it prints skew_error_3sigma_lsb from 1000 draws around the
parameters measured in this sample. Without one it also sweeps the transistors' front end
across the three code transitions next to the reference code and prints transition_error_lsb.
"""

import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figures import BenchError, one, read_values  # noqa: E402
from model import flash, mismatch  # noqa: E402
from model.__main__ import main as model_command  # noqa: E402
from model.instance import Instance, search, transitions  # noqa: E402
from model.parameters import load  # noqa: E402

DECKS = ROOT / "benches" / "model"
FLASH = ROOT / "netlist" / "flash.spice"
WIDTHS_NS = [0.4, 0.8, 1.2, 1.6]
LSB_PS = 37.5
TAPS = 15

# agreement sweep: 33 steps of 0.1 LSB, converted within 3 steps of the model's transitions
SWEEP_STEPS = 33
SWEEP_STEP_LSB = 0.1
SWEEP_REACH = 3
OFFSET_RANGE_MV = 20.0

# the noise bench's conversion-gain circuit, from its heading to the next blank line
NOISE_CONVERSION = "* conversion gain, pulse_conv, pvc and vbuf into a second flash"

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|undefined parameter|"
                   r"measure\s+\S+\s+failed|failed!", re.I | re.M)


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def write_deck(folder, name, source, header, netlist, replace=None, drop=(), title="model bench"):
    """A deck for this corner: the bench's body after signoff's models and cells.

    The body's own .include of the core is dropped, since the netlist holds this run's core,
    and the flash is included from the project. replace swaps whole lines, each of which
    must be there. drop names heading lines, each of which must be there, whose block is
    left out up to the next blank line.
    """
    replace = dict(replace or {})
    drop = set(drop)
    body = []
    dropping = False
    for line in Path(source).read_text().splitlines()[1:]:
        if line.startswith(".include ../netlist/"):
            continue
        if line in drop:
            drop.discard(line)
            dropping = True
        if dropping and line.strip():
            continue
        dropping = False
        body.append(replace.pop(line, line))
    if replace:
        raise BenchError(f"{source}: no line {next(iter(replace))!r}")
    if drop:
        raise BenchError(f"{source}: no line {next(iter(drop))!r}")
    text = [f"* akimbo-gauge {title}: {name}",
            f".include {header}",
            f".include {stdcells()}",
            f".include {netlist}",
            f".include {FLASH}",
            *body]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def check_log(name, text):
    match = ERROR.search(text)
    if match:
        line = text[:match.end()].splitlines()[-1] if text[:match.end()] else match.group(0)
        raise BenchError(f"{name}: ngspice reported: {line.strip()}")


def run_deck(deck):
    log = deck.with_suffix(".log")
    started = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        # wait4 rather than wait, for this child's own CPU time
        _, wait_status, usage = os.wait4(process.pid, 0)
        status = process.returncode = os.waitstatus_to_exitcode(wait_status)
    name = os.path.relpath(deck, os.environ.get("SIGNOFF_DIR", deck.parent))
    print(f"note: {name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU in "
          f"{time.monotonic() - started:.1f} s", flush=True)
    if status != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {status}")
    return read_log(log, deck.name)


def read_log(log, name):
    """Values of a deck's log, which must hold no ngspice error."""
    check_log(name, Path(log).read_text(errors="replace"))
    try:
        return read_values(log)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def need(values, name, deck):
    """The one value of a deck's log under name."""
    try:
        return one(values, name)
    except BenchError as error:
        raise BenchError(f"{deck}: {error}") from None


# block runs of this corner and sample

def front_end(values):
    names = [f"{width:.1f}".replace(".", "p") for width in WIDTHS_NS]
    return {"width_ns": WIDTHS_NS,
            "level_mv": [need(values, "level_mv_" + name, "frontend") for name in names],
            "empty_mv": need(values, "empty_mv", "frontend"),
            "tap_shift_mv": [need(values, "tap_shift_mv_" + name, "frontend") for name in names],
            "empty_tap_shift_mv": need(values, "empty_tap_shift_mv", "frontend")}


def ladder(values):
    return {"taps_mv": [[need(values, f"tap_mv_{k}_{j}", "ladder") for j in range(1, TAPS + 1)]
                        for k in range(8)]}


def comparators(values):
    offsets = [need(values, f"offset_mv_{j}", "thresholds") for j in range(1, TAPS + 1)]
    edge = [j + 1 for j, offset in enumerate(offsets) if abs(offset) > OFFSET_RANGE_MV - 0.1]
    if edge:
        raise BenchError(f"thresholds: comparators {edge} lie at the edge of the "
                         f"+-{OFFSET_RANGE_MV:g} mV bisection range")
    return {"offsets_mv": offsets}


def noise(values):
    return {"band_mv": need(values, "noise_band_mv", "noise"),
            "ktc_mv": need(values, "noise_ktc_mv", "noise"),
            "source_mv_at_1p6ns": need(values, "noise_source_mv", "noise")}


def block_runs(folder, header, netlist):
    sources = {"frontend": DECKS / "frontend.sp", "noise": ROOT / "benches" / "noise.sp",
               "ladder": DECKS / "ladder.sp", "thresholds": DECKS / "thresholds.sp"}
    # The noise bench's own conversion-gain transient is left out here, and so is its circuit,
    # which shares only ideal sources with the rest and so only costs time in every analysis.
    # Each of its six analyses solves the operating point again, and direct iteration never
    # converges there before gmin stepping does, so it is skipped. The noise figures came out
    # the same at tt and ss_hot.
    replace = {"noise": {".csparam conversion_gain=1": ".csparam conversion_gain=0\n.option noopiter"}}
    drop = {"noise": [NOISE_CONVERSION]}
    decks = {name: write_deck(folder, name, source, header, netlist, replace.get(name), drop.get(name, ()))
             for name, source in sources.items()}
    results = dict(zip(decks, run_decks(list(decks.values()))))
    return {"front_end": front_end(results["frontend"]), "ladder": ladder(results["ladder"]),
            "comparators": comparators(results["thresholds"]), "noise": noise(results["noise"])}


# agreement sweep on the transistors

def sweep_widths(instance, window, t_ref, reference_ns):
    """Widths of the sweep, in 0.1 LSB steps of this corner, centred on the middle one of the
    three transitions next to the reference's count t_ref, and the LSB in ps."""
    widths, _ = transitions(instance, window)
    # one tap step of this window at the local gain
    lsb_ps = float(np.mean(np.diff(instance.taps_mv[window])) / instance.front_end.gain(reference_ns)) * 1e3
    # the reference count's two edges, and the nearer of the next ones out
    below, above = t_ref, t_ref + 1
    candidates = [j for j in (below - 1, above + 1) if 1 <= j <= TAPS]
    third = min(candidates, key=lambda j: abs(widths[j - 1] - reference_ns))
    chosen = sorted([j for j in (below, above, third) if 1 <= j <= TAPS])
    middle = widths[chosen[len(chosen) // 2] - 1]
    steps = np.arange(SWEEP_STEPS) - SWEEP_STEPS // 2
    return middle + steps * SWEEP_STEP_LSB * lsb_ps * 1e-3, chosen, widths, lsb_ps


def pulses(widths, window):
    """START and STOP sources: two reset cycles, a first pulse in the second one so the
    bias carries the memory of a pulse, then one conversion a cycle from 128 ns."""
    starts = [78.0] + [128.0 + 50.0 * i for i in range(len(widths))]
    lengths = [widths[0]] + list(widths)
    start = ["vstart start_source 0 pwl(0 0"]
    stop = ["vstop stop_source 0 pwl(0 0"]
    for at, width in zip(starts, lengths):
        start.append(f"+ {at:.4f}n 0 {at + 0.1:.4f}n {{vdd}} {at + 12:.4f}n {{vdd}} {at + 12.1:.4f}n 0")
        edge = at + width
        stop.append(f"+ {edge:.4f}n 0 {edge + 0.1:.4f}n {{vdd}} {at + 12:.4f}n {{vdd}} {at + 12.1:.4f}n 0")
    return "\n".join(start + [")"] + stop + [")",
                     f".param window={window}", f".csparam conversions={len(widths)}"]) + "\n"


def sweep_deck(folder, part, widths, window, header, netlist):
    sub = folder / f"sweep{part}"
    sub.mkdir(exist_ok=True)
    (sub / "sweep_pulses.spice").write_text(pulses(widths, window))
    return write_deck(sub, "sweep", DECKS / "sweep.sp", header, netlist)


def counts(values, conversions, deck):
    """Thermometer counts of the transistors' decisions, through the controller's encoder."""
    bits = np.array([[need(values, f"bit_{i}_{j}", deck) for j in range(1, TAPS + 1)]
                     for i in range(conversions)]) > 0.5
    return np.asarray(flash.count(bits), dtype=int)


def near_groups(widths, model_widths, chosen, reach=SWEEP_REACH):
    """Sweep steps within reach of the step nearest each of the model's chosen transitions,
    a group each, and one group for two that share a step."""
    groups = []
    for j in sorted(chosen):
        nearest = int(np.argmin(np.abs(np.asarray(widths) - model_widths[j - 1])))
        group = list(range(max(0, nearest - reach), min(len(widths), nearest + reach + 1)))
        if groups and group[0] <= groups[-1][-1]:
            groups[-1] = sorted(set(groups[-1]) | set(group))
        else:
            groups.append(group)
    return groups


def runs_of(steps):
    """Consecutive steps in groups, one deck each."""
    groups = []
    for step in steps:
        if groups and step == groups[-1][-1] + 1:
            groups[-1].append(step)
        else:
            groups.append([step])
    return groups


def transistor_transitions(widths, codes, chosen):
    """Width midway between the last conversion below count j and the first at or above it."""
    found = {}
    for j in chosen:
        above = np.nonzero(codes >= j)[0]
        if len(above) == 0 or above[0] == 0:
            found[j] = None
            continue
        first = above[0]
        found[j] = (widths[first - 1] + widths[first]) / 2
    return found


def settled_transitions(widths, steps, codes, chosen):
    """The transitions that transistor_transitions would find on the whole sweep, from
    conversions at some of its steps only, or None while one may lie among the others.

    The count rises with width, so a transition is settled by a step below j next to one at
    or above it. Counts that fall anywhere leave it to the whole sweep.
    """
    steps = list(steps)
    codes = np.asarray(codes)
    if len(steps) != len(codes) or not steps:
        raise BenchError(f"{len(codes)} counts for {len(steps)} sweep steps")
    if np.any(np.diff(steps) <= 0) or steps[0] < 0 or steps[-1] >= len(widths):
        raise BenchError(f"sweep steps {steps} are not in order within the sweep")
    if np.any(np.diff(codes) < 0):
        return None
    found = {}
    for j in chosen:
        above = np.nonzero(codes >= j)[0]
        if len(above) == 0:
            if steps[-1] != len(widths) - 1:
                return None
            found[j] = None
            continue
        first = above[0]
        if steps[first] == 0:
            found[j] = None
        elif first > 0 and steps[first - 1] == steps[first] - 1:
            found[j] = (widths[steps[first] - 1] + widths[steps[first]]) / 2
        else:
            return None
    return found


def transition_errors(measured, model_widths, chosen, lsb_ps):
    """Distance in LSB between each transistor transition and the model's. One outside the
    sweep counts as the sweep's half span plus a step, the least it can be."""
    errors = []
    for j in chosen:
        if measured[j] is None:
            errors.append((SWEEP_STEPS // 2 + 1) * SWEEP_STEP_LSB)
        else:
            errors.append(abs(measured[j] - model_widths[j - 1]) * 1e3 / lsb_ps)
    return errors


def convert(folder, widths, groups, first_part, window, header, netlist):
    """Counts and hold levels of the transistors at each group's steps, one deck a group."""
    decks = [sweep_deck(folder, first_part + part, [widths[step] for step in group], window, header, netlist)
             for part, group in enumerate(groups)]
    results = run_decks(decks)
    found = {}
    for part, (values, group) in enumerate(zip(results, groups)):
        name = f"sweep{first_part + part}"
        codes = counts(values, len(group), name)
        for index, step in enumerate(group):
            found[step] = (int(codes[index]), need(values, f"level_mv_{index}", name))
    return found


def agreement(folder, instance, window, t_ref, header, netlist):
    widths, chosen, model_widths, lsb_ps = sweep_widths(instance, window, t_ref, mismatch.REFERENCE_NS)
    lines = [f"sweep_window = {window}", f"sweep_lsb_ps = {lsb_ps:.4f}"]

    # steps next to the model's transitions, then the rest only if a transition lies beyond them
    groups = near_groups(widths, model_widths, chosen)
    found = convert(folder, widths, groups, 0, window, header, netlist)
    steps = sorted(found)
    measured = settled_transitions(widths, steps, [found[step][0] for step in steps], chosen)
    if measured is None:
        rest = runs_of([step for step in range(len(widths)) if step not in found])
        lines.append(f"note: a transition lies beyond the steps next to the model's; "
                     f"converting the other {sum(map(len, rest))} steps")
        found.update(convert(folder, widths, rest, len(groups), window, header, netlist))
        steps = sorted(found)
        measured = transistor_transitions(widths, np.array([found[step][0] for step in steps]), chosen)

    codes = np.array([found[step][0] for step in steps])
    levels = np.array([found[step][1] for step in steps])
    converted = widths[steps]
    for width, code, level in zip(converted, codes, levels):
        lines.append(f"note: sweep {width:.5f} ns reads t = {code} at {level:.3f} mV")
    errors = transition_errors(measured, model_widths, chosen, lsb_ps)
    for j, error in zip(chosen, errors):
        if measured[j] is None:
            lines.append(f"note: transition {j} lies outside the sweep; its error is at least {error:.2f} LSB")
        else:
            lines.append(f"transition_{j}_transistors_ns = {measured[j]:.5f}")
        lines.append(f"transition_{j}_model_ns = {model_widths[j - 1]:.5f}")
    lines.append(f"transition_error_lsb = {max(errors):.4f}")
    np.savetxt(folder / "sweep.csv", np.column_stack([converted, codes, levels]), delimiter=",",
               header="width_ns,count,level_mv", comments="", fmt=["%.6f", "%d", "%.4f"])
    return lines


def running_simulations():
    """ngspice processes running on this machine now."""
    count = 0
    for comm in Path("/proc").glob("[0-9]*/comm"):
        try:
            count += comm.read_text().strip() == "ngspice"
        except OSError:
            continue
    return count


def run_decks(decks):
    """Run decks side by side, up to four. Each waits for an idle core before it starts, except
    when none of this run's decks is running, so the run always moves on. Under signoff every
    other run holds a core, and the decks spread out only on the cores left idle."""
    lock = threading.Lock()
    running = [0]

    def start(deck):
        while True:
            with lock:
                if running[0] == 0 or running_simulations() < (os.cpu_count() or 1):
                    running[0] += 1
                    break
            time.sleep(2)
        try:
            return run_deck(deck)
        finally:
            with lock:
                running[0] -= 1

    with ThreadPoolExecutor(min(4, len(decks))) as pool:
        return list(pool.map(start, decks))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    seed = os.environ.get("SIGNOFF_SEED", "")

    measured = block_runs(folder, header, netlist)
    parameters = {"corner": os.environ["SIGNOFF_CORNER"], "seed": int(seed) if seed else None,
                  "temp_c": float(os.environ["SIGNOFF_TEMP"]), "lsb_ps": LSB_PS, **measured}
    path = folder / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    loaded = load(path)
    instance = Instance.from_parameters(loaded)

    window, t_ref = search(instance, mismatch.REFERENCE_NS)
    print(f"reference_window = {window}")
    print(f"reference_t = {t_ref}")

    if loaded.seed is not None:
        # the model's own figures command: the draws, the bound at each position and the worst
        sys.stdout.flush()
        if model_command(["figures", str(path), "--errors", str(folder / "errors.csv")]) != 0:
            raise BenchError("the model's figures command failed")
    else:
        for line in agreement(folder, instance, window, t_ref, header, netlist):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
