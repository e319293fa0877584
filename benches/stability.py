"""Stability bench: vbuf's loop gain at a break of its feedback input, worst over hold levels and windows."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from figures import BenchError, one  # noqa: E402
import model_bench  # noqa: E402
from model_bench import run_decks  # noqa: E402

BODY = ROOT / "benches" / "stability.sp"
LEVELS = (0.07, 0.20, 0.30)
WINDOWS = range(8)
LEVEL_LINE = ".param vcap_level=0.20"
BREAK_HEADING = "* loop break at vbuf's feedback input"
BREAK = "vbuf_loop"

# vbuf's output and first-stage node, in the extracted core and in the schematic's vbuf
FEEDBACK = {"core": ("vin", "xvbuf_n1"), "vbuf": ("vout", "n1")}
DEVICE = "sg13_lv_pmos"


def statements(lines):
    """Physical lines grouped into SPICE statements, each with its continuation lines."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def feedback_device(tokens, subckt):
    """Whether an instance is one of vbuf's feedback fingers: a PMOS whose gate is vbuf's
    output and whose drain or source is vbuf's node N1."""
    if subckt not in FEEDBACK or len(tokens) < 6 or not tokens[0].lower().startswith("x"):
        return False
    output, first_stage = FEEDBACK[subckt]
    drain, gate, source = (token.lower() for token in tokens[1:4])
    return tokens[5].lower() == DEVICE and gate == output and first_stage in (drain, source)


def break_loop(text):
    """The netlist with the gates of vbuf's feedback fingers on the global node BREAK,
    and the number of fingers moved."""
    out = [f".global {BREAK}"]
    subckt = None
    moved = 0
    for statement in statements(text.splitlines()):
        tokens = " ".join(line.lstrip("+") for line in statement).split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1:
            subckt = tokens[1].lower()
        elif keyword == ".ends":
            subckt = None
        if feedback_device(tokens, subckt):
            out.append(" ".join(tokens[:2] + [BREAK] + tokens[3:]))
            moved += 1
        else:
            out.extend(statement)
    if moved == 0:
        raise BenchError("the netlist holds no feedback finger of vbuf (a PMOS with its gate on the "
                         "buffer's output and its drain or source on N1)")
    return "\n".join(out) + "\n", moved


def level_name(level):
    return f"level_{level:.2f}".replace(".", "p")


def measurement_lines(source=BODY):
    """The deck's loop break and control block, from its heading to .endc."""
    lines = Path(source).read_text().splitlines()
    try:
        start = lines.index(BREAK_HEADING)
        end = lines.index(".endc", start)
    except ValueError:
        raise BenchError(f"{source}: no loop break heading and control block") from None
    return lines[start:end + 1]


def write_deck(folder, level, header, netlist, source=BODY):
    """A deck at one hold level: signoff's header, the kit's cells, the broken netlist and the flash,
    then the body with its own .include lines left out."""
    return model_bench.write_deck(folder, level_name(level), source, header, netlist,
                                  replace={LEVEL_LINE: f".param vcap_level={level}"}, title="stability")


@dataclass
class Point:
    level: float
    window: int
    vin_v: float
    tap_low_v: float
    tap_high_v: float
    margin_deg: float
    unity_hz: float
    gain_10k: float

    @property
    def place(self):
        if self.vin_v < self.tap_low_v:
            return "below"
        if self.vin_v > self.tap_high_v:
            return "above"
        return "among"

    def row(self):
        taps = f"{self.tap_low_v * 1e3:.1f} to {self.tap_high_v * 1e3:.1f}"
        return (f"{self.level:8.2f} {self.window:6d} {self.vin_v * 1e3:8.1f} {self.place:>6} {taps:>15} "
                f"{self.margin_deg:12.2f} {self.unity_hz / 1e6:11.1f} {self.gain_10k:14.1f}")


TABLE_HEADING = (f"{'VCAP (V)':>8} {'window':>6} {'VIN (mV)':>8} {'VIN is':>6} {'taps (mV)':>15} "
                 f"{'margin (deg)':>12} {'unity (MHz)':>11} {'gain at 10 kHz':>14}")


def points(values, level, deck):
    """The eight windows' points of one hold level's deck."""
    found = []
    for window in WINDOWS:
        def need(name):
            try:
                return one(values, f"{name}_{window}")
            except BenchError as error:
                raise BenchError(f"{deck}: {error}") from None

        point = Point(level, window, need("vin_v"), need("tap_low_v"), need("tap_high_v"),
                      need("margin_deg"), need("unity_hz"), need("gain_10k"))
        if point.unity_hz <= 0 or point.gain_10k <= 0:
            raise BenchError(f"{deck}: window {window} has a unity frequency or gain that is not positive")
        found.append(point)
    return found


def worst(found):
    """The point of least phase margin, the first of equals."""
    if not found:
        raise BenchError("no operating point was measured")
    return min(found, key=lambda point: point.margin_deg)


def summary(found):
    least = worst(found)
    least_gain = min(point.gain_10k for point in found)
    return [f"worst point: VCAP {least.level:.2f} V, window {least.window}, VIN {least.place} the taps",
            f"phase_margin_deg = {least.margin_deg:.3f}",
            f"unity_gain_mhz = {least.unity_hz / 1e6:.2f}",
            f"gain_error_pct = {100 / (1 + least_gain):.4g}"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    broken, moved = break_loop(netlist.read_text())
    broken_netlist = folder / "cells_broken.spice"
    broken_netlist.write_text(broken)
    print(f"note: feedback devices of vbuf moved to the loop break: {moved}")

    decks = [write_deck(folder, level, header, broken_netlist) for level in LEVELS]
    found = []
    for level, deck, values in zip(LEVELS, decks, run_decks(decks)):
        found += points(values, level, deck.name)
    print(TABLE_HEADING)
    for point in found:
        print(point.row())
    for line in summary(found):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
