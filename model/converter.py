"""Pulse-to-voltage front end as the flash input sees it."""

import math
from dataclasses import dataclass

import numpy as np

# A width of NaN stands for a conversion with no START edge.
NO_PULSE = math.nan

SOURCE_NOISE_WIDTH_NS = 1.6


@dataclass(frozen=True)
class FrontEnd:
    widths_ns: np.ndarray
    levels_mv: np.ndarray
    empty_mv: float
    band_mv: float
    ktc_mv: float
    source_mv_at_1p6ns: float

    @classmethod
    def from_parameters(cls, parameters):
        """The level that the comparators weigh against their static taps.

        The step of VIN after a pulse pulls every tap up through the preamps' input pairs, and
        the taps are still on their way back at the decision, so that shift is taken off VIN.
        """
        return cls(parameters.widths_ns, parameters.levels_mv - parameters.tap_shift_mv,
                   parameters.empty_mv - parameters.empty_tap_shift_mv,
                   parameters.band_mv, parameters.ktc_mv, parameters.source_mv_at_1p6ns)

    def level(self, width_ns):
        """Noise-free flash input (mV) after a pulse of width_ns."""
        width = np.asarray(width_ns, dtype=float)
        level = _piecewise_linear(self.widths_ns, self.levels_mv, width)
        return np.where(np.isnan(width), self.empty_mv, level)

    def gain(self, width_ns):
        """Slope of level() (mV/ns) on the segment that holds width_ns."""
        width = np.asarray(width_ns, dtype=float)
        segment = _segment(self.widths_ns, width)
        return ((self.levels_mv[segment + 1] - self.levels_mv[segment])
                / (self.widths_ns[segment + 1] - self.widths_ns[segment]))

    def width_at(self, level_mv):
        """Pulse width (ns) whose noise-free level is level_mv."""
        return _piecewise_linear(self.levels_mv, self.widths_ns, np.asarray(level_mv, dtype=float))

    def sigma(self, width_ns):
        """rms noise (mV) of one conversion."""
        width = np.nan_to_num(np.asarray(width_ns, dtype=float), nan=0.0)
        width = np.maximum(width, 0.0)
        variance = (self.band_mv ** 2 + self.ktc_mv ** 2
                    + self.source_mv_at_1p6ns ** 2 * width / SOURCE_NOISE_WIDTH_NS)
        return np.sqrt(variance)

    def convert(self, width_ns, rng=None):
        """Flash input of each conversion, with its own noise draw when rng is given."""
        level = self.level(width_ns)
        if rng is None:
            return level
        return level + self.sigma(width_ns) * rng.standard_normal(np.shape(level))


# interpolation

def _segment(x_points, x):
    # Outside the points the first or last segment carries on as a straight line.
    index = np.searchsorted(x_points, np.nan_to_num(x), side="right") - 1
    return np.clip(index, 0, len(x_points) - 2)


def _piecewise_linear(x_points, y_points, x):
    segment = _segment(x_points, x)
    x0, x1 = x_points[segment], x_points[segment + 1]
    y0, y1 = y_points[segment], y_points[segment + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
