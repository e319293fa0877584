"""Skew error over mismatch draws around one corner's measured instance."""

import csv
from dataclasses import dataclass

import numpy as np

from . import ladder
from .controller import Measurement
from .converter import FrontEnd
from .instance import Instance, predict

DRAWS = 1000
COVERAGE = 0.9973
REFERENCE_NS = 1.075
DATA_NS = 1.000
SKEW_PS = 150.0
POSITIONS = 9


@dataclass(frozen=True)
class Draws:
    data_ns: np.ndarray
    clock_ns: np.ndarray
    measurement: Measurement
    errors_lsb: np.ndarray
    nominal: ladder.NominalFit
    sub_sigma: float
    coarse_sigma: float
    offset_mean_mv: float
    offset_sigma_mv: float


def data_widths(lsb_ps):
    """Nine data pulses stepping across one LSB."""
    return DATA_NS + np.arange(POSITIONS) * lsb_ps / POSITIONS / 1000.0


def bound(errors, coverage=COVERAGE):
    """Smallest b with at least `coverage` of the draws (axis 0) inside |error| <= b.

    The errors are integers, so the quantile is taken from the empirical distribution
    without interpolation, and the bound is always an error that occurred.
    """
    return np.quantile(np.abs(np.asarray(errors, dtype=float)), coverage, axis=0,
                       method="inverted_cdf")


def worst(bounds):
    return float(np.max(bounds))


def draw(parameters, draws=DRAWS):
    """Measurements of `draws` instances at every data-pulse position, with noise."""
    rng = np.random.default_rng(0 if parameters.seed is None else parameters.seed)

    # ladder around the fitted string
    nominal = ladder.fit_nominal(parameters.taps_mv)
    sub_sigma = ladder.sub_sigma(parameters.taps_mv)
    coarse_sigma = ladder.coarse_sigma(parameters.taps_mv)
    strings = ladder.perturbed_strings(nominal, sub_sigma, coarse_sigma, rng, draws)
    taps = ladder.taps(strings)

    # comparator offsets
    offset_mean = float(np.mean(parameters.offsets_mv))
    offset_sigma = float(np.std(parameters.offsets_mv, ddof=1))
    offsets = offset_mean + offset_sigma * rng.standard_normal((draws, ladder.TAPS))

    # one measurement a draw and a position, each conversion with its own noise
    data = data_widths(parameters.lsb_ps)
    clock = data + SKEW_PS / 1000.0
    instances = Instance(FrontEnd.from_parameters(parameters), taps[:, None], offsets[:, None])
    shape = (draws, POSITIONS)
    measurement = predict(instances, np.full(shape, REFERENCE_NS), np.broadcast_to(data, shape),
                          np.broadcast_to(clock, shape), rng)

    errors = measurement.skew - SKEW_PS / parameters.lsb_ps
    return Draws(data_ns=data, clock_ns=clock, measurement=measurement, errors_lsb=errors,
                 nominal=nominal, sub_sigma=sub_sigma, coarse_sigma=coarse_sigma,
                 offset_mean_mv=offset_mean, offset_sigma_mv=offset_sigma)


def write_errors(path, result):
    """Every draw's error, as NPZ arrays for a .npz path and as CSV rows otherwise."""
    measurement = result.measurement
    if str(path).endswith(".npz"):
        np.savez(path, data_ns=result.data_ns, clock_ns=result.clock_ns,
                 error_lsb=result.errors_lsb, skew=measurement.skew,
                 range_err=measurement.range_err, cal_err=measurement.cal_err)
        return
    draws, positions = result.errors_lsb.shape
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["draw", "position", "data_ns", "clock_ns", "window", "code_ref",
                         "code_data", "code_clock", "skew", "error_lsb", "range_err", "cal_err"])
        for index in range(draws):
            for position in range(positions):
                at = (index, position)
                writer.writerow([index, position, f"{result.data_ns[position]:.6f}",
                                 f"{result.clock_ns[position]:.6f}",
                                 int(measurement.window[at]), int(measurement.code_ref[at]),
                                 int(measurement.code_data[at]), int(measurement.code_clock[at]),
                                 int(measurement.skew[at]), f"{result.errors_lsb[at]:g}",
                                 int(measurement.range_err[at]), int(measurement.cal_err[at])])
