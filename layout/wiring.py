"""Wiring capacitance in Magic's extraction of the core: total and on chosen nets."""

import sys
from collections import defaultdict


def wiring(path):
    total = 0.0
    per_net = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].startswith("C"):
                continue
            value = float(fields[3])
            total += value
            for net in fields[1:3]:
                per_net[net] += value
    return total, per_net


if __name__ == "__main__":
    path = sys.argv[1]
    total, per_net = wiring(path)
    if total == 0.0:
        sys.exit(f"no wiring capacitance in {path}")
    print(f"wiring_fF = {total * 1e15:.1f}")
    for net in sys.argv[2:]:
        print(f"wiring_fF_{net} = {per_net[net] * 1e15:.2f}")
