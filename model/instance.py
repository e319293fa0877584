"""One instance of the monitor: its front end, its taps and its comparator offsets."""

from dataclasses import dataclass

import numpy as np

from . import controller, flash
from .converter import NO_PULSE, FrontEnd


@dataclass(frozen=True)
class Instance:
    front_end: FrontEnd
    taps_mv: np.ndarray
    offsets_mv: np.ndarray

    @classmethod
    def from_parameters(cls, parameters):
        """The instance that the bench measured."""
        return cls(FrontEnd.from_parameters(parameters), parameters.taps_mv, parameters.offsets_mv)

    @property
    def thresholds_mv(self):
        return flash.thresholds(self.taps_mv, self.offsets_mv)


def _width(value):
    return NO_PULSE if value is None else value


def predict(instance, reference_ns, data_ns, clock_ns, rng=None):
    """One measurement with CAL high; each conversion draws its own noise when rng is given.

    A width of None is a conversion with no pulse. Widths may be arrays of one shape.
    """
    reference, data, clock = (np.asarray(_width(value), dtype=float)
                              for value in (reference_ns, data_ns, clock_ns))
    shape = np.broadcast_shapes(reference.shape, data.shape, clock.shape)
    widths = np.stack([np.broadcast_to(value, shape)
                       for value in (reference, reference, reference, reference, data, clock)],
                      axis=-1)
    levels = instance.front_end.convert(widths, rng)
    return controller.measure(levels, instance.thresholds_mv)


def search(instance, reference_ns):
    """Noise-free final window of the search and the reference's count there."""
    measurement = predict(instance, reference_ns, None, None)
    return int(measurement.window), int(measurement.t_ref)


def transitions(instance, window):
    """Noise-free widths (ns) and levels (mV) at which the count of window steps to j = 1..15."""
    if not 0 <= window < instance.taps_mv.shape[-2]:
        raise ValueError(f"window must lie in 0 to {instance.taps_mv.shape[-2] - 1}, not {window}")
    levels = flash.transition_levels(instance.thresholds_mv[window])
    return instance.front_end.width_at(levels), levels
