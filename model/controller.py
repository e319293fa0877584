"""Search controller: window search, codes, SKEW and flags, as the RTL forms them."""

from dataclasses import dataclass

import numpy as np

from . import flash

SEARCH_COMPARATOR = 4
SEARCH_STEPS = 3
SKEW_BITS = 6
CAL_T_MIN = 3
CAL_T_MAX = 12
RANGE_CODE_MIN = 12

# flash input of each conversion of one measurement, in order
SEARCH1, SEARCH2, SEARCH3, REF, DATA, CLOCK = range(6)
CONVERSIONS = 6


@dataclass(frozen=True)
class Measurement:
    window: np.ndarray
    t_ref: np.ndarray
    t_data: np.ndarray
    t_clock: np.ndarray
    code_ref: np.ndarray
    code_data: np.ndarray
    code_clock: np.ndarray
    skew: np.ndarray
    range_err: np.ndarray
    cal_err: np.ndarray


def window_thresholds(thresholds_mv, window):
    """Thresholds of the selected window, one row of 15 for each entry of window."""
    index = np.asarray(window)[..., None, None]
    return np.take_along_axis(thresholds_mv, index, axis=-2)[..., 0, :]


def search(search_levels_mv, thresholds_mv):
    """Final window of the 3-step search on comparator 4."""
    levels = np.asarray(search_levels_mv, dtype=float)
    thresholds_mv = np.asarray(thresholds_mv, dtype=float)
    thresholds_mv = np.broadcast_to(thresholds_mv, levels.shape[:-1] + thresholds_mv.shape[-2:])
    window = np.full(levels.shape[:-1], 4, dtype=int)

    for step in range(SEARCH_STEPS):
        level = levels[..., step]
        threshold = window_thresholds(thresholds_mv, window)[..., SEARCH_COMPARATOR - 1]
        above = (level > threshold).astype(int)
        top = (window >> 2) & 1
        middle = (window >> 1) & 1
        if step == 0:
            window = 4 * above + 2                   # {above, 1, 0}
        elif step == 1:
            window = 4 * top + 2 * above + 1         # {top, above, 1}
        else:
            window = 4 * top + 2 * middle + above    # {top, middle, above}
    return window


def convert(level_mv, thresholds_mv, window):
    """Thermometer count t of one conversion in the given window."""
    return flash.count(flash.decide(level_mv, window_thresholds(thresholds_mv, window)))


def skew_register(code_clock, code_data):
    """SKEW[5:0] as the register holds it, the 6-bit wrap of CODE_CLOCK - CODE_DATA."""
    return (np.asarray(code_clock) - np.asarray(code_data)) % (1 << SKEW_BITS)


def signed(register):
    """Two's complement value of SKEW[5:0]."""
    register = np.asarray(register)
    return np.where(register >= 1 << (SKEW_BITS - 1), register - (1 << SKEW_BITS), register)


def range_error(t_data, t_clock, window):
    # An empty cap reads t = 1 in window 1, so a code below 1.5q is flagged as well.
    window = np.asarray(window)
    out_of_range = []
    for t in (np.asarray(t_data), np.asarray(t_clock)):
        out_of_range.append((t == 0) | (t == 15) | (8 * window + t < RANGE_CODE_MIN))
    return out_of_range[0] | out_of_range[1]


def cal_error(t_ref, window):
    t_ref = np.asarray(t_ref)
    return (t_ref < CAL_T_MIN) | (t_ref > CAL_T_MAX) | (np.asarray(window) == 0)


def measure(levels_mv, thresholds_mv):
    """One measurement with CAL high from the flash input of its six conversions.

    levels_mv has the conversions on its last axis (SEARCH1, SEARCH2, SEARCH3, REF, DATA,
    CLOCK), and thresholds_mv is (..., 8, 15); leading axes broadcast.
    """
    levels = np.asarray(levels_mv, dtype=float)
    if levels.shape[-1] != CONVERSIONS:
        raise ValueError(f"a measurement has {CONVERSIONS} conversions, not {levels.shape[-1]}")
    thresholds_mv = np.asarray(thresholds_mv, dtype=float)
    shape = np.broadcast_shapes(levels.shape[:-1], thresholds_mv.shape[:-2])
    levels = np.broadcast_to(levels, shape + (CONVERSIONS,))
    thresholds_mv = np.broadcast_to(thresholds_mv, shape + thresholds_mv.shape[-2:])

    window = search(levels[..., SEARCH1:REF], thresholds_mv)
    t_ref, t_data, t_clock = (convert(levels[..., index], thresholds_mv, window)
                              for index in (REF, DATA, CLOCK))
    code_ref, code_data, code_clock = (8 * window + t for t in (t_ref, t_data, t_clock))

    return Measurement(window=window, t_ref=t_ref, t_data=t_data, t_clock=t_clock,
                       code_ref=code_ref, code_data=code_data, code_clock=code_clock,
                       skew=signed(skew_register(code_clock, code_data)),
                       range_err=range_error(t_data, t_clock, window),
                       cal_err=cal_error(t_ref, window))
