"""Flash: 15 comparators on the window's taps and the controller's thermometer encoder."""

import numpy as np

TAPS = 15


def thresholds(taps_mv, offsets_mv):
    """Input level (mV) at which each comparator of each window turns to 1, shape (..., 8, 15)."""
    return np.asarray(taps_mv, dtype=float) + np.asarray(offsets_mv, dtype=float)[..., None, :]


def decide(vin_mv, window_thresholds_mv):
    """T[15:1] as T[1] first: comparator j decides 1 when VIN lies above its threshold."""
    return np.asarray(vin_mv, dtype=float)[..., None] > window_thresholds_mv


def count(bits):
    """Thermometer count of T[15:1] (T[1] first), exactly as the controller encodes it.

    T[0] is taken as 1 and T[16] as 0, a one with zeros on both sides is dropped,
    and the count is the highest one left.
    """
    bits = np.asarray(bits, dtype=bool)
    ones = np.ones(bits.shape[:-1] + (1,), dtype=bool)
    therm = np.concatenate([ones, bits, ~ones], axis=-1)
    cleaned = therm[..., 1:-1] & (therm[..., :-2] | therm[..., 2:])
    return np.max(cleaned * np.arange(1, TAPS + 1), axis=-1)


def transition_levels(window_thresholds_mv):
    """Input level (mV) at which the noise-free count first reaches j, for j = 1..15.

    With thresholds in order this is threshold j itself. With two thresholds crossed by
    their offsets, the bubble rule makes the count jump, and both steps sit at one level.
    """
    window_thresholds = np.asarray(window_thresholds_mv, dtype=float)
    candidates = np.sort(window_thresholds)
    counts = count(window_thresholds[None, :] <= candidates[:, None])
    levels = np.empty(TAPS)
    for j in range(1, TAPS + 1):
        levels[j - 1] = candidates[np.argmax(counts >= j)]
    return levels
