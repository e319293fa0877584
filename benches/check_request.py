"""Refuses a pulse width or corner that the monitor can't be run at, before any simulation."""

import argparse
import re
import sys
import tomllib

WIDTH = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*(n|p)?s?\s*$")
SCALE_NS = {"n": 1.0, "p": 1e-3}


def width_ns(text):
    match = WIDTH.match(text)
    if not match or match.group(2) is None:
        raise ValueError(f"width {text!r} is not a time such as 1.00n or 1150p")
    return float(match.group(1)) * SCALE_NS[match.group(2)]


def corners(config_path):
    """Corner names of a configuration and the files it includes."""
    with open(config_path, "rb") as config:
        data = tomllib.load(config)
    names = [corner["name"] for corner in data.get("corner", [])]
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        names += corners(path)
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", action="append", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--config", required=True)
    arguments = parser.parse_args()
    problems = []
    for text in arguments.width:
        try:
            width = width_ns(text)
        except ValueError as error:
            problems.append(str(error))
            continue
        if not 0.4 <= width <= 1.6:
            problems.append(f"width {text} lies outside 0.4 to 1.6 ns")
    known = corners(arguments.config)
    if not known:
        problems.append(f"no corners found in {arguments.config}")
    elif arguments.corner not in known:
        problems.append(f"corner {arguments.corner} is not one of {', '.join(known)}")
    for problem in problems:
        print(f"make skew: {problem}", file=sys.stderr)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
