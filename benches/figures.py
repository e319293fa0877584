"""Figures of the akimbo-gauge benches, computed from the values a deck prints."""

import math
import os
import re
import sys

LSB_PS = 37.5

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A bench printed nothing usable, or something that can't be a measurement."""


def read_values(path):
    """Every `name = number` line of a run log, each name with its values in order."""
    values = {}
    try:
        with open(path, errors="replace") as log:
            lines = log.readlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for line in lines:
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: {text!r}")
        values.setdefault(name, []).append(number)
    return values


def one(values, name):
    """The single value printed under a name."""
    found = values.get(name)
    if not found:
        raise BenchError(f"the bench printed no {name}")
    if len(found) != 1:
        raise BenchError(f"the bench printed {name} {len(found)} times")
    return found[0]


def segment_gains(widths_ns, holds_mv):
    """Gain of each width segment in mV/ps, from hold voltages at increasing widths."""
    if len(widths_ns) != len(holds_mv) or len(widths_ns) < 2:
        raise BenchError("segment gain needs two or more widths, each with its hold voltage")
    gains = []
    for (w1, v1), (w2, v2) in zip(zip(widths_ns, holds_mv), zip(widths_ns[1:], holds_mv[1:])):
        if w2 <= w1:
            raise BenchError(f"widths must increase: {w1} ns then {w2} ns")
        gains.append((v2 - v1) / ((w2 - w1) * 1000.0))
    return gains


def twos_complement(bits_volts, threshold):
    """Integer from logic levels, least significant bit first, two's complement."""
    if not bits_volts:
        raise BenchError("no bits to decode")
    word = 0
    for index, level in enumerate(bits_volts):
        if abs(level - threshold) < 0.1 * threshold:
            raise BenchError(f"bit {index} sits at {level} V, neither low nor high")
        word |= int(level > threshold) << index
    if word >> (len(bits_volts) - 1):
        word -= 1 << len(bits_volts)
    return word


def skew_error_ps(skew_code, data_width_ps, clock_width_ps, lsb_ps=LSB_PS):
    """Distance of a measured skew from the true one, clock width minus data width."""
    return abs(skew_code * lsb_ps - (clock_width_ps - data_width_ps))


def power_mw(source_powers_mw):
    """Average power of the sources that feed the IP, in mW."""
    if not source_powers_mw:
        raise BenchError("no source power was printed")
    return sum(source_powers_mw)


def time_noise_ps(noise_hold_mv, noise_source_mv, gain_mv_per_ps):
    """Input-referred time noise from the voltage noise at the flash input and the gain."""
    if gain_mv_per_ps <= 0:
        raise BenchError(f"gain {gain_mv_per_ps} mV/ps is not positive")
    if noise_hold_mv < 0 or noise_source_mv < 0:
        raise BenchError("an rms noise cannot be negative")
    return math.hypot(noise_hold_mv, noise_source_mv) / gain_mv_per_ps


def run_log():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return read_values(os.path.join(folder, "run.log"))


def main(compute):
    try:
        lines = compute(run_log())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)
