"""Command line of the model: python3 -m model COMMAND PARAMS.json ..."""

import argparse
import json
import sys

import numpy as np

from . import mismatch
from .instance import Instance, predict, search, transitions
from .parameters import ParameterError, load


def width(text):
    """A pulse width in ns, or none for a conversion with no pulse."""
    if text.lower() == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a width in ns: {text!r}") from None
    if not np.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"not a width in ns: {text!r}")
    return value


def show(name, value):
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {float(value):.6g}")


def figures(arguments):
    parameters = load(arguments.parameters)
    result = mismatch.draw(parameters)
    bounds = mismatch.bound(result.errors_lsb)

    show("ladder_vref_mv", result.nominal.vref_mv)
    show("ladder_q_mv", result.nominal.q_mv)
    show("ladder_sub_segment_rel", result.nominal.sub)
    show("ladder_gate_rel", result.nominal.gate)
    show("ladder_fit_rms_mv", result.nominal.rms_residual_mv)
    show("sub_sigma_rel", result.sub_sigma)
    show("coarse_sigma_rel", result.coarse_sigma)
    show("offset_mean_mv", result.offset_mean_mv)
    show("offset_sigma_mv", result.offset_sigma_mv)
    show("range_err_draws", int(np.sum(result.measurement.range_err)))
    show("cal_err_draws", int(np.sum(result.measurement.cal_err)))
    for position, value in enumerate(bounds):
        show(f"skew_error_3sigma_lsb_p{position}", value)
    show("skew_error_3sigma_lsb", mismatch.worst(bounds))

    if arguments.errors:
        mismatch.write_errors(arguments.errors, result)


def search_command(arguments):
    instance = Instance.from_parameters(load(arguments.parameters))
    window, t_ref = search(instance, arguments.reference)
    show("window", window)
    show("t_ref", t_ref)


def transitions_command(arguments):
    instance = Instance.from_parameters(load(arguments.parameters))
    widths, levels = transitions(instance, arguments.window)
    if arguments.json:
        print(json.dumps({"window": arguments.window, "width_ns": widths.tolist(),
                          "level_mv": levels.tolist()}))
        return
    show("window", arguments.window)
    for j, value in enumerate(widths, start=1):
        show(f"transition_{j}_ns", value)


def predict_command(arguments):
    parameters = load(arguments.parameters)
    instance = Instance.from_parameters(parameters)
    rng = None
    if arguments.noise:
        rng = np.random.default_rng(0 if parameters.seed is None else parameters.seed)
    measurement = predict(instance, arguments.reference, arguments.data, arguments.clock, rng)
    for name in ("window", "code_ref", "code_data", "code_clock", "skew", "range_err", "cal_err"):
        show(name, getattr(measurement, name)[()])


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model",
                                  description="Behavioural model of the akimbo-gauge skew monitor.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("figures", help="skew error bound over the mismatch draws")
    command.add_argument("parameters")
    command.add_argument("--errors", metavar="FILE",
                         help="write every draw's error (CSV, or NPZ for a .npz name)")
    command.set_defaults(run=figures)

    command = commands.add_parser("search", help="noise-free window of the search")
    command.add_argument("parameters")
    command.add_argument("--reference", type=width, required=True, metavar="NS")
    command.set_defaults(run=search_command)

    command = commands.add_parser("transitions", help="noise-free code transitions of one window")
    command.add_argument("parameters")
    command.add_argument("--window", type=int, required=True, choices=range(8), metavar="K")
    command.add_argument("--json", action="store_true")
    command.set_defaults(run=transitions_command)

    command = commands.add_parser("predict", help="one measurement of the measured instance")
    command.add_argument("parameters")
    command.add_argument("--reference", type=width, required=True, metavar="NS")
    command.add_argument("--data", type=width, required=True, metavar="NS")
    command.add_argument("--clock", type=width, required=True, metavar="NS")
    command.add_argument("--noise", action="store_true",
                         help="draw each conversion's noise from the file's seed")
    command.set_defaults(run=predict_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (ParameterError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
