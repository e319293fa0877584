"""Wiring capacitance in Magic's extraction of the core: total and on chosen nets."""

import sys
from collections import defaultdict


class WiringError(Exception):
    """The extraction holds no wiring capacitance, or a line of it can't be read."""


def wiring(path):
    total = 0.0
    per_net = defaultdict(float)
    try:
        with open(path) as netlist:
            lines = netlist.readlines()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise WiringError(f"{path}:{number}: no capacitance in farads: {line.strip()}") from None
        total += value
        for net in fields[1:3]:
            per_net[net] += value
    if total <= 0.0:
        raise WiringError(f"no wiring capacitance in {path}")
    return total, per_net


def main(argv):
    if len(argv) < 1:
        print("usage: wiring.py EXTRACTED.spice [NET ...]", file=sys.stderr)
        return 2
    try:
        total, per_net = wiring(argv[0])
        missing = [net for net in argv[1:] if net not in per_net]
        if missing:
            raise WiringError(f"no wiring capacitance on {', '.join(missing)} in {argv[0]}")
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wiring_fF = {total * 1e15:.1f}")
    for net in argv[1:]:
        print(f"wiring_fF_{net} = {per_net[net] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
