"""Plots of the datasheet, each about 600 by 400 pixels."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 100
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def color(corner):
    return COLORS.get(corner, "tab:gray")


def save(figure, path):
    figure.tight_layout()
    # no software stamp, so an unchanged plot is an unchanged file
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# timing of one measurement

def timing(path):
    period = 1.0
    cycles = 8
    figure, axis = plt.subplots(figsize=(8.0, 4.4))
    rows = ["CLK", "GO", "CAL", "PHASE", "START", "STOP", "SEL", "state", "DONE"]
    level = {name: len(rows) - 1 - index for index, name in enumerate(rows)}
    high = 0.6

    def wave(name, times, values):
        base = level[name]
        axis.step(times, [base + high * value for value in values], where="post", color="black", lw=1.2)

    def bus(name, labels, first=0.5, edges=None):
        base = level[name]
        if edges is None:
            edges = [first + index * period for index in range(len(labels) + 1)]
        for start, end, label in zip(edges, edges[1:], labels):
            middle = base + high / 2
            axis.plot([start, start + 0.05, end - 0.05, end, end - 0.05, start + 0.05, start],
                      [middle, base + high, base + high, middle, base, base, middle], color="black", lw=1.0)
            axis.text((start + end) / 2, base + high / 2, label, ha="center", va="center", fontsize=7)

    # clock rises at whole periods and falls half a period later
    times = np.arange(-1, cycles + 1) * period
    clock_times = np.ravel(np.column_stack([times, times + period / 2]))
    wave("CLK", clock_times, [1, 0] * len(times))

    wave("GO", [-1.0, -0.2, cycles], [0, 1, 1])
    wave("CAL", [-1.0, -0.3, cycles], [0, 1, 1])

    # one pulse a low phase, not to scale: START 2 to 4 ns after the fall, STOP a width later
    pulses = [0.5 + index * period for index in range(6)]
    start_times, start_values, stop_times, stop_values = [-1.0], [0], [-1.0], [0]
    for fall, width in zip(pulses, [0.10, 0.10, 0.10, 0.10, 0.07, 0.13]):
        start_times += [fall + 0.08, fall + 0.3]
        start_values += [1, 0]
        stop_times += [fall + 0.08 + width, fall + 0.3]
        stop_values += [1, 0]
    wave("START", start_times + [cycles], start_values + [0])
    wave("STOP", stop_times + [cycles], stop_values + [0])

    # PHASE moves at the rise, half a period ahead of SEL and the state, and the first search
    # step's window goes out with its announcement
    bus("PHASE", ["0", "1", "1", "1", "1", "2", "3", "0"], first=-1.0)
    bus("SEL", ["last k", "4", "4b2+2", "4b2+2b1+1", "k", "k", "k", "k"],
        edges=[-1.0, 0.0] + [1.5 + index * period for index in range(7)])
    bus("state", ["IDLE", "SEARCH1", "SEARCH2", "SEARCH3", "REF", "DATA", "CLOCK", "IDLE"], first=-0.5)
    wave("DONE", [-1.0, 0.5, 6.5, cycles], [1, 0, 1, 1])

    for index, label in enumerate(["reference", "reference", "reference", "reference", "data", "clock"]):
        axis.text(pulses[index] + 0.1, level["START"] + high + 0.12, label, fontsize=6, color="tab:blue")
    for fall in [0.5 + index * period for index in range(7)]:
        axis.axvline(fall, color="tab:gray", lw=0.5, ls=":")

    axis.set_yticks([level[name] + high / 2 for name in rows], rows)
    axis.set_xticks(np.arange(-1, cycles + 1) * period,
                    [f"{int(value * 50)}" for value in np.arange(-1, cycles + 1)])
    axis.set_xlabel("time from the rising CLK edge that sees GO high (ns); pulses not to scale")
    axis.text(-1.0, len(rows) - 0.15, "after power-up: first GO seen 240 ns or more after VDD reaches 1.08 V with IBIAS flowing, "
              "RST_N low until 20 ns before", fontsize=7, va="bottom")
    axis.set_xlim(-1.0, 7.2)
    axis.set_ylim(-0.3, len(rows))
    for side in ("top", "right", "left"):
        axis.spines[side].set_visible(False)
    axis.tick_params(axis="y", length=0)
    save(figure, path)


# conversion gain

def gain(path, levels, low, high):
    """Segment gain against width; levels maps a corner to (widths in ns, hold levels in mV)."""
    figure, axis = plt.subplots(figsize=SIZE)
    bottom, top = low, high
    for corner, (widths, holds) in levels.items():
        widths = np.asarray(widths)
        gains = np.diff(holds) / (np.diff(widths) * 1000.0)
        bottom, top = min(bottom, gains.min()), max(top, gains.max())
        axis.stairs(gains, widths, baseline=None, color=color(corner), lw=1.8, label=corner)
    for limit in (low, high):
        axis.axhline(limit, color="black", ls="--", lw=1.0)
    axis.set_xlabel("pulse width (ns)")
    axis.set_ylabel("segment gain (mV/ps)")
    axis.set_ylim(bottom - 0.2 * (high - low), top + 0.2 * (high - low))
    axis.legend(fontsize=8, ncol=4, loc="upper center")
    axis.grid(alpha=0.3)
    save(figure, path)


# codes against width

def staircase(transitions_ns, widths_ns):
    """Noise-free count at each width, from the widths where the count reaches 1 to 15."""
    return np.searchsorted(np.asarray(transitions_ns), np.asarray(widths_ns), side="right")


def codes(path, sweeps):
    """sweeps maps a corner to its sweep (width_ns, count), window and the model's transitions."""
    count = len(sweeps)
    columns = 2 if count > 1 else 1
    lines = (count + 1) // 2 if count > 1 else 1
    figure, axes = plt.subplots(lines, columns, figsize=SIZE, squeeze=False)
    for axis, (corner, sweep) in zip(axes.flat, sweeps.items()):
        widths = np.asarray(sweep["width_ns"])
        span = np.linspace(widths[0], widths[-1], 400)
        axis.plot(span, staircase(sweep["transitions_ns"], span), color="black", lw=1.0,
                  label="model")
        axis.plot(widths, sweep["count"], "o", ms=3, color=color(corner), label="transistors")
        axis.set_title(f"{corner}, window {sweep['window']}", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    for axis in list(axes.flat)[count:]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("pulse width (ns)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("count t", fontsize=8)
    axes.flat[0].legend(fontsize=7)
    save(figure, path)


# skew error of the model's draws

def skew_errors(path, errors):
    """errors maps a corner to every error (LSB) of its draws and positions."""
    values = sorted({value for found in errors.values() for value in found})
    span = np.arange(min(values), max(values) + 1)
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.8 / len(errors)
    least = 100.0
    for index, (corner, found) in enumerate(errors.items()):
        found = np.asarray(found)
        share = [100.0 * np.mean(found == value) for value in span]
        least = min([least] + [value for value in share if value > 0])
        axis.bar(span + (index - (len(errors) - 1) / 2) * width, share, width, color=color(corner),
                 label=f"{corner} ({found.size} measurements)")
    # rare errors matter most, so the share is on a log scale
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_ylim(10.0 ** np.floor(np.log10(least)), 400)
    axis.set_xticks(span)
    axis.set_xlabel("skew error of a 150 ps skew (LSB)")
    axis.set_ylabel("share of measurements (%)")
    axis.legend(fontsize=8, ncol=2, loc="upper center")
    axis.grid(alpha=0.3, axis="y")
    save(figure, path)


# comparator offset

def offsets(path, samples, limit):
    """samples maps a corner to its offsets (mV)."""
    figure, axis = plt.subplots(figsize=SIZE)
    every = np.concatenate([np.asarray(found) for found in samples.values()])
    edges = np.linspace(min(every.min(), -3 * limit / 2), max(every.max(), 3 * limit / 2), 25)
    for corner, found in samples.items():
        sigma = np.std(found, ddof=1)
        axis.hist(found, bins=edges, histtype="step", lw=1.6, color=color(corner),
                  label=f"{corner}, sigma {sigma:.2f} mV")
    axis.set_xlabel("comparator offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)
