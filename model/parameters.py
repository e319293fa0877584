"""Parameter file of one corner, as the model bench writes it."""

import json
import math
from dataclasses import dataclass

import numpy as np

WINDOWS = 8
TAPS = 15


class ParameterError(ValueError):
    """The parameter file is missing, unreadable or holds something that can't be used."""


@dataclass(frozen=True)
class Parameters:
    corner: str
    seed: int | None
    temp_c: float
    lsb_ps: float
    widths_ns: np.ndarray
    levels_mv: np.ndarray
    empty_mv: float
    tap_shift_mv: np.ndarray
    empty_tap_shift_mv: float
    taps_mv: np.ndarray
    offsets_mv: np.ndarray
    band_mv: float
    ktc_mv: float
    source_mv_at_1p6ns: float


def load(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        content = json.loads(text)
    except ValueError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from None
    return from_dict(content, source=str(path))


def from_dict(content, source="parameters"):
    _require_object(content, source)
    front_end = _field(content, "front_end", source)
    ladder = _field(content, "ladder", source)
    comparators = _field(content, "comparators", source)
    noise = _field(content, "noise", source)
    for name, part in (("front_end", front_end), ("ladder", ladder),
                       ("comparators", comparators), ("noise", noise)):
        _require_object(part, f"{source}: {name}")

    corner = _field(content, "corner", source)
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"{source}: corner must be a non-empty string, not {corner!r}")
    seed = _field(content, "seed", source)
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 0):
        raise ParameterError(f"{source}: seed must be null or a non-negative integer, not {seed!r}")

    temp_c = _number(content, "temp_c", source)
    lsb_ps = _number(content, "lsb_ps", source, bound="positive")

    widths = _array(front_end, "width_ns", source, "front_end.width_ns")
    levels = _array(front_end, "level_mv", source, "front_end.level_mv")
    empty = _number(front_end, "empty_mv", source, name="front_end.empty_mv")
    tap_shift = _array(front_end, "tap_shift_mv", source, "front_end.tap_shift_mv")
    empty_tap_shift = _number(front_end, "empty_tap_shift_mv", source,
                              name="front_end.empty_tap_shift_mv")
    if widths.ndim != 1 or widths.size < 2:
        raise ParameterError(f"{source}: front_end.width_ns needs at least two widths")
    if levels.shape != widths.shape:
        raise ParameterError(f"{source}: front_end.level_mv has {levels.size} values "
                             f"for {widths.size} widths")
    if tap_shift.shape != widths.shape:
        raise ParameterError(f"{source}: front_end.tap_shift_mv has {tap_shift.size} values "
                             f"for {widths.size} widths")
    if np.any(np.diff(widths) <= 0):
        raise ParameterError(f"{source}: front_end.width_ns must increase: {widths.tolist()}")
    if np.any(np.diff(levels - tap_shift) <= 0):
        raise ParameterError(f"{source}: front_end.level_mv less tap_shift_mv must increase "
                             f"with width, or no width can be found for a level: {levels.tolist()}")

    taps = _array(ladder, "taps_mv", source, "ladder.taps_mv")
    if taps.shape != (WINDOWS, TAPS):
        raise ParameterError(f"{source}: ladder.taps_mv must be {WINDOWS} windows of "
                             f"{TAPS} taps, not shape {taps.shape}")
    for window, row in enumerate(taps):
        if np.any(np.diff(row) <= 0):
            raise ParameterError(f"{source}: taps of window {window} must increase: {row.tolist()}")

    offsets = _array(comparators, "offsets_mv", source, "comparators.offsets_mv")
    if offsets.shape != (TAPS,):
        raise ParameterError(f"{source}: comparators.offsets_mv must hold {TAPS} values, "
                             f"not shape {offsets.shape}")

    band = _number(noise, "band_mv", source, name="noise.band_mv", bound="non-negative")
    ktc = _number(noise, "ktc_mv", source, name="noise.ktc_mv", bound="non-negative")
    source_noise = _number(noise, "source_mv_at_1p6ns", source,
                           name="noise.source_mv_at_1p6ns", bound="non-negative")

    return Parameters(corner=corner, seed=seed, temp_c=temp_c, lsb_ps=lsb_ps,
                      widths_ns=widths, levels_mv=levels, empty_mv=empty,
                      tap_shift_mv=tap_shift, empty_tap_shift_mv=empty_tap_shift,
                      taps_mv=taps, offsets_mv=offsets,
                      band_mv=band, ktc_mv=ktc, source_mv_at_1p6ns=source_noise)


# checks

def _require_object(value, where):
    if not isinstance(value, dict):
        raise ParameterError(f"{where} must be a JSON object, not {type(value).__name__}")


def _field(part, key, source):
    if key not in part:
        raise ParameterError(f"{source}: missing key {key!r}")
    return part[key]


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _number(part, key, source, name=None, bound=None):
    name = name or key
    value = _field(part, key, source)
    if not _is_number(value):
        raise ParameterError(f"{source}: {name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{source}: {name} is not finite: {value!r}")
    if bound == "positive" and value <= 0:
        raise ParameterError(f"{source}: {name} must be positive, not {value!r}")
    if bound == "non-negative" and value < 0:
        raise ParameterError(f"{source}: {name} must not be negative, not {value!r}")
    return float(value)


def _array(part, key, source, name):
    value = _field(part, key, source)

    def check(item, place):
        if isinstance(item, list):
            if not item:
                raise ParameterError(f"{source}: {name}{place} is empty")
            for index, inner in enumerate(item):
                check(inner, f"{place}[{index}]")
        elif not _is_number(item):
            raise ParameterError(f"{source}: {name}{place} must be a number, not {item!r}")
        elif not math.isfinite(item):
            raise ParameterError(f"{source}: {name}{place} is not finite: {item!r}")

    if not isinstance(value, list):
        raise ParameterError(f"{source}: {name} must be a list, not {value!r}")
    check(value, "")
    try:
        return np.array(value, dtype=float)
    except ValueError:
        raise ParameterError(f"{source}: {name} has rows of different lengths") from None
