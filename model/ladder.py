"""Ladder string: coarse chains, window gates and the sliding sub-ladder."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

TAPS = 15
CHAIN_SEGMENTS = 7
SUB_SEGMENTS = 16


@dataclass(frozen=True)
class String:
    """Resistances in units of a nominal coarse segment, and VREF in mV.

    lower[i - 1] is segment RB(i) between B(i) and B(i - 1), with B0 at ground.
    upper[i - 1] is segment RT(i) between T(i) and T(i - 1), with T7 at VREF.
    sub[i - 1] is segment RS(i), with RS1 at the bottom gate and TAP(j) above RS(j).
    Every field may carry leading axes (one string a draw).
    """

    vref: np.ndarray
    lower: np.ndarray
    upper: np.ndarray
    sub: np.ndarray
    gate_bottom: np.ndarray
    gate_top: np.ndarray


def uniform_string(vref, coarse, sub, gate):
    """Equal segments in each chain and in the sub-ladder, equal gates."""
    return String(vref=np.asarray(vref, dtype=float),
                  lower=np.full(CHAIN_SEGMENTS, float(coarse)),
                  upper=np.full(CHAIN_SEGMENTS, float(coarse)),
                  sub=np.full(SUB_SEGMENTS, float(sub)),
                  gate_bottom=np.asarray(gate, dtype=float),
                  gate_top=np.asarray(gate, dtype=float))


def taps(string):
    """Settled TAP1..TAP15 (mV) of every window, shape (..., 8, 15).

        I(k)        = VREF / (R_below(k) + R_gate_bottom + sum RS + R_gate_top + R_above(k))
        TAP(j) at k = I(k) * (R_below(k) + R_gate_bottom + RS(1) + ... + RS(j))

    with R_below(k) = RB(1) + ... + RB(k) and R_above(k) = RT(k + 1) + ... + RT(7).
    """
    lower = np.asarray(string.lower, dtype=float)
    upper = np.asarray(string.upper, dtype=float)
    sub = np.asarray(string.sub, dtype=float)
    vref = np.asarray(string.vref, dtype=float)[..., None]
    gate_bottom = np.asarray(string.gate_bottom, dtype=float)[..., None]
    gate_top = np.asarray(string.gate_top, dtype=float)[..., None]

    # chain below B(k) and above T(k), k = 0..7
    zero = np.zeros(lower.shape[:-1] + (1,))
    below = np.concatenate([zero, np.cumsum(lower, axis=-1)], axis=-1)
    upper_total = np.sum(upper, axis=-1, keepdims=True)
    above = upper_total - np.concatenate([zero, np.cumsum(upper, axis=-1)], axis=-1)

    # one current path: VREF, upper chain, gate, sub-ladder, gate, lower chain
    path = below + gate_bottom + np.sum(sub, axis=-1, keepdims=True) + gate_top + above
    current = vref / path

    # TAP(j) sits above RS1..RS(j)
    sub_below_tap = np.cumsum(sub, axis=-1)[..., :TAPS]
    return current[..., :, None] * ((below + gate_bottom)[..., :, None] + sub_below_tap[..., None, :])


# nominal string from measured taps

@dataclass(frozen=True)
class NominalFit:
    vref_mv: float
    coarse: float
    sub: float
    gate: float
    rms_residual_mv: float

    @property
    def q_mv(self):
        """Window step, one coarse segment's drop."""
        path = CHAIN_SEGMENTS * self.coarse + SUB_SEGMENTS * self.sub + 2 * self.gate
        return self.vref_mv * self.coarse / path

    @property
    def string(self):
        return uniform_string(self.vref_mv, self.coarse, self.sub, self.gate)


def fit_nominal(measured_mv):
    """Least-squares VREF, sub-ladder and gate resistance, with the coarse segment as unit."""
    measured = np.asarray(measured_mv, dtype=float)
    window_step = np.mean(np.diff(measured[:, 0]))
    start = [(CHAIN_SEGMENTS + 2) * window_step, 1 / 8, 0.0]

    def residual(values):
        vref, sub, gate = values
        return (taps(uniform_string(vref, 1.0, sub, gate)) - measured).ravel()

    result = least_squares(residual, start, bounds=([0.0, 0.0, 0.0], [np.inf, np.inf, np.inf]),
                           x_scale=[start[0], 1 / 8, 1 / 8], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    vref, sub, gate = result.x
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return NominalFit(vref_mv=float(vref), coarse=1.0, sub=float(sub), gate=float(gate),
                      rms_residual_mv=rms)


# segment mismatch from the same taps

def sub_sigma(measured_mv):
    """Relative sigma of a sub-ladder segment.

    The inner steps TAP(j + 1) - TAP(j), j = 1..14, are RS2..RS15 times the window's current,
    so their relative spread in one window is the segments' own. The 8 windows are pooled.
    """
    steps = np.diff(np.asarray(measured_mv, dtype=float), axis=1)
    relative = steps / np.mean(steps, axis=1, keepdims=True)
    return float(np.sqrt(np.mean(np.var(relative, axis=1, ddof=1))))


def coarse_sigma(measured_mv):
    """Relative sigma of a coarse segment.

    TAP1 moves by one lower segment from window k to k + 1. Each window's TAP1 is first
    divided by its own span TAP15 - TAP1, the same 14 segments in every window, so the
    change of string current between windows does not count as segment mismatch.
    A change of gate resistance between windows still does, which errs on the high side.
    """
    measured = np.asarray(measured_mv, dtype=float)
    position = measured[:, 0] / (measured[:, -1] - measured[:, 0])
    shifts = np.diff(position)
    return float(np.std(shifts, ddof=1) / np.mean(shifts))


def perturbed_strings(nominal, sub_sigma, coarse_sigma, rng, draws):
    """Strings of `draws` instances, each segment off its nominal by its relative sigma."""
    lower = nominal.coarse * (1 + coarse_sigma * rng.standard_normal((draws, CHAIN_SEGMENTS)))
    upper = nominal.coarse * (1 + coarse_sigma * rng.standard_normal((draws, CHAIN_SEGMENTS)))
    sub = nominal.sub * (1 + sub_sigma * rng.standard_normal((draws, SUB_SEGMENTS)))
    return String(vref=np.full(draws, nominal.vref_mv), lower=lower, upper=upper, sub=sub,
                  gate_bottom=np.full(draws, nominal.gate), gate_top=np.full(draws, nominal.gate))
