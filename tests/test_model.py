"""Behavioural model against known answers."""

import copy
import json
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import controller, flash, ladder, mismatch  # noqa: E402
from model.converter import FrontEnd  # noqa: E402
from model.instance import Instance, predict, search, transitions  # noqa: E402
from model.parameters import ParameterError, from_dict, load  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
IDEAL = CASES / "ideal_tt.json"
Q_MV = 54.8
LSB_MV = Q_MV / 8


def ideal_content():
    return json.loads(IDEAL.read_text())


def ideal_taps(q=Q_MV):
    k = np.arange(8)[:, None]
    j = np.arange(1, 16)[None, :]
    return (k + j / 8) * q


def quiet(content):
    """The same corner with no offsets and no noise."""
    content = copy.deepcopy(content)
    content["comparators"]["offsets_mv"] = [0.0] * 15
    content["noise"] = {"band_mv": 0.0, "ktc_mv": 0.0, "source_mv_at_1p6ns": 0.0}
    return content


# A front end whose four segments have different gains (mV/ns), to catch a wrong segment.
BENT_WIDTHS = [0.4, 0.7, 1.0, 1.3, 1.6]
BENT_LEVELS = [120.0, 180.0, 234.0, 294.0, 345.0]


def bent_front_end():
    return FrontEnd(np.array(BENT_WIDTHS), np.array(BENT_LEVELS), 52.4, 0.0, 0.0, 0.0)


def bent_instance(offsets=None):
    offsets = np.zeros(15) if offsets is None else np.asarray(offsets, dtype=float)
    return Instance(bent_front_end(), ideal_taps(), offsets)


# ladder

def test_ideal_string_gives_exact_taps():
    string = ladder.uniform_string(vref=9 * Q_MV, coarse=1.0, sub=1 / 8, gate=0.0)
    assert ladder.taps(string) == pytest.approx(ideal_taps(), abs=1e-9)

    # the same string in ohms and volts scales through
    string = ladder.uniform_string(vref=9 * 50.0, coarse=548.0, sub=548.0 / 8, gate=0.0)
    assert ladder.taps(string) == pytest.approx(ideal_taps(50.0), abs=1e-9)


def test_gate_resistance_shifts_window_only():
    gate = 0.05
    string = ladder.uniform_string(vref=500.0, coarse=1.0, sub=1 / 8, gate=gate)
    taps = ladder.taps(string)
    current = 500.0 / (7 + 2 + 2 * gate)
    assert taps[:, -1] - taps[:, 0] == pytest.approx(np.full(8, 14 / 8 * current))
    assert np.diff(taps[:, 0]) == pytest.approx(np.full(7, current))
    assert taps[0, 0] == pytest.approx(current * (gate + 1 / 8))


def nodal_taps(string, window):
    """Taps of one window by nodal analysis of the whole network, off gates left open."""
    names = ([f"B{i}" for i in range(1, 8)] + [f"T{i}" for i in range(0, 7)]
             + ["SB", "ST"] + [f"TAP{j}" for j in range(1, 16)])
    index = {name: n for n, name in enumerate(names)}
    fixed = {"B0": 0.0, "T7": float(string.vref)}
    conductance = np.zeros((len(names), len(names)))
    source = np.zeros(len(names))

    def resistor(a, b, r):
        for x, y in ((a, b), (b, a)):
            if x in index:
                conductance[index[x], index[x]] += 1 / r
                if y in index:
                    conductance[index[x], index[y]] -= 1 / r
                else:
                    source[index[x]] += fixed[y] / r

    for i in range(1, 8):
        resistor(f"B{i}", f"B{i - 1}", string.lower[i - 1])
        resistor(f"T{i}", f"T{i - 1}", string.upper[i - 1])
    nodes = ["SB"] + [f"TAP{j}" for j in range(1, 16)] + ["ST"]
    for i in range(16):
        resistor(nodes[i], nodes[i + 1], string.sub[i])
    resistor("SB", f"B{window}", float(string.gate_bottom))
    resistor("ST", f"T{window}", float(string.gate_top))

    voltage = np.linalg.solve(conductance, source)
    return np.array([voltage[index[f"TAP{j}"]] for j in range(1, 16)])


def test_string_equations_match_nodal_analysis():
    rng = np.random.default_rng(7)
    string = ladder.String(vref=np.array(500.0),
                           lower=1 + 0.05 * rng.standard_normal(7),
                           upper=1 + 0.05 * rng.standard_normal(7),
                           sub=(1 + 0.05 * rng.standard_normal(16)) / 8,
                           gate_bottom=np.array(0.03), gate_top=np.array(0.07))
    taps = ladder.taps(string)
    for window in range(8):
        assert taps[window] == pytest.approx(nodal_taps(string, window), abs=1e-9)


def test_fit_recovers_nominal_string():
    string = ladder.uniform_string(vref=495.0, coarse=1.0, sub=0.13, gate=0.04)
    fit = ladder.fit_nominal(ladder.taps(string))
    assert fit.vref_mv == pytest.approx(495.0, rel=1e-6)
    assert fit.sub == pytest.approx(0.13, rel=1e-6)
    assert fit.gate == pytest.approx(0.04, rel=1e-5)
    assert fit.rms_residual_mv < 1e-6
    assert fit.q_mv == pytest.approx(495.0 / (7 + 16 * 0.13 + 0.08))


def test_mismatch_sigmas_from_known_segments():
    rng = np.random.default_rng(3)
    lower = 1 + 0.02 * rng.standard_normal(7)
    upper = 1 + 0.04 * rng.standard_normal(7)
    sub = (1 + 0.01 * rng.standard_normal(16)) / 8
    string = ladder.String(vref=np.array(500.0), lower=lower, upper=upper, sub=sub,
                           gate_bottom=np.array(0.0), gate_top=np.array(0.0))
    taps = ladder.taps(string)

    # inner steps are RS2..RS15 in every window
    inner = sub[1:15]
    assert ladder.sub_sigma(taps) == pytest.approx(np.std(inner, ddof=1) / np.mean(inner), rel=1e-9)

    # TAP1 shifts are RB1..RB7, whatever the upper chain does to the current
    assert ladder.coarse_sigma(taps) == pytest.approx(np.std(lower, ddof=1) / np.mean(lower), rel=1e-9)

    assert ladder.sub_sigma(ideal_taps()) == pytest.approx(0.0, abs=1e-12)
    assert ladder.coarse_sigma(ideal_taps()) == pytest.approx(0.0, abs=1e-12)


def test_perturbed_strings_have_the_given_sigmas():
    nominal = ladder.fit_nominal(ideal_taps())
    strings = ladder.perturbed_strings(nominal, 0.01, 0.02, np.random.default_rng(1), 4000)
    assert np.std(strings.sub / nominal.sub - 1) == pytest.approx(0.01, rel=0.03)
    assert np.std(strings.lower - 1) == pytest.approx(0.02, rel=0.03)
    assert np.std(strings.upper - 1) == pytest.approx(0.02, rel=0.03)
    taps = ladder.taps(strings)
    assert taps.shape == (4000, 8, 15)
    assert np.mean(taps, axis=0) == pytest.approx(ideal_taps(), abs=0.1)


# front end

def test_level_interpolates_and_extrapolates():
    front_end = bent_front_end()
    assert front_end.level(0.85) == pytest.approx(207.0)
    assert front_end.level(1.3) == pytest.approx(294.0)
    # straight on past both ends, with the end segments' gains
    assert front_end.level(0.1) == pytest.approx(120.0 - 0.3 * 200.0)
    assert front_end.level(2.2) == pytest.approx(345.0 + 0.6 * 170.0)
    assert front_end.gain([0.5, 0.8, 1.1, 1.5, 2.0]) == pytest.approx([200.0, 180.0, 200.0, 170.0, 170.0])
    assert front_end.level(math.nan) == pytest.approx(52.4)
    widths = np.array([0.2, 0.55, 1.15, 1.9])
    assert front_end.width_at(front_end.level(widths)) == pytest.approx(widths)


def test_noise_sigma_and_draws():
    front_end = FrontEnd(np.array(BENT_WIDTHS), np.array(BENT_LEVELS), 52.4, 0.3, 0.4, 1.2)
    assert front_end.sigma(1.6) == pytest.approx(math.sqrt(0.09 + 0.16 + 1.44))
    assert front_end.sigma(0.4) == pytest.approx(math.sqrt(0.09 + 0.16 + 1.44 / 4))
    assert front_end.sigma(math.nan) == pytest.approx(0.5)
    samples = front_end.convert(np.full(200000, 0.4), np.random.default_rng(5))
    assert np.mean(samples) == pytest.approx(120.0, abs=0.01)
    assert np.std(samples) == pytest.approx(front_end.sigma(0.4), rel=0.01)


# transitions

def test_transitions_where_level_meets_tap():
    instance = bent_instance()
    front_end = instance.front_end
    for window in range(8):
        widths, levels = transitions(instance, window)
        assert levels == pytest.approx(ideal_taps()[window])
        assert front_end.level(widths) == pytest.approx(ideal_taps()[window], abs=1e-9)

    # window 4, tap 1 at 225.05 mV lies on the 180 mV/ns segment between 0.7 and 1.0 ns
    widths, _ = transitions(instance, 4)
    assert widths[0] == pytest.approx(0.7 + (4 * Q_MV + LSB_MV - 180.0) / 180.0)


@pytest.mark.parametrize("comparator, offset_mv", [(7, 2.0), (1, -1.5), (15, 3.0)])
def test_single_offset_moves_one_transition(comparator, offset_mv):
    offsets = np.zeros(15)
    offsets[comparator - 1] = offset_mv
    before, _ = transitions(bent_instance(), 4)
    after, _ = transitions(bent_instance(offsets), 4)

    moved = after - before
    local_gain = bent_front_end().gain(before[comparator - 1])
    assert moved[comparator - 1] == pytest.approx(offset_mv / local_gain, rel=1e-9)
    assert np.delete(moved, comparator - 1) == pytest.approx(np.zeros(14), abs=1e-12)


def test_crossed_thresholds_step_together():
    # comparator 6 above comparator 7: 6's one is lone between them, so the count jumps 5 to 7
    offsets = np.zeros(15)
    offsets[5] = 1.5 * LSB_MV
    levels = flash.transition_levels(ideal_taps()[0] + offsets)
    assert levels[5] == pytest.approx(levels[6])
    assert levels[6] == pytest.approx(7.5 * LSB_MV)


# encoder

def thermometer(t):
    return [1] * t + [0] * (15 - t)


def test_encoder_clean_codes():
    for t in range(16):
        assert flash.count(thermometer(t)) == t


def test_encoder_bubbles():
    # a lone one among zeros is dropped
    assert flash.count([1, 1, 1, 0, 0, 1] + [0] * 9) == 3
    assert flash.count([0] * 14 + [1]) == 0
    assert flash.count([1, 1, 1, 1, 0, 1, 0, 1] + [0] * 7) == 4
    # T[1] alone has T[0] = 1 below it, so it is kept
    assert flash.count([1] + [0] * 14) == 1
    # two ones above a gap are kept, and the count is the highest one
    assert flash.count([1, 1, 0, 1, 1] + [0] * 10) == 5
    # a zero inside the ones does not count
    assert flash.count([1, 1, 1, 0, 1, 1, 1, 1] + [0] * 7) == 8
    assert flash.count([1] * 15) == 15
    assert flash.count([0] * 15) == 0


def test_thresholds_and_decisions():
    offsets = np.zeros(15)
    offsets[2] = 1.0
    thresholds = flash.thresholds(ideal_taps(), offsets)
    assert thresholds.shape == (8, 15)
    assert thresholds[5, 2] == pytest.approx(5 * Q_MV + 3 * LSB_MV + 1.0)
    # exactly at its threshold a comparator still decides 0
    bits = flash.decide(thresholds[2, 6], thresholds[2])
    assert flash.count(bits) == 6


# search, codes and flags

def test_search_lands_in_each_window():
    instance = bent_instance()
    for window in range(8):
        # middle of the window's search range, half an LSB above tap 8
        reference = instance.front_end.width_at((window + 1) * Q_MV + LSB_MV / 2)
        assert search(instance, float(reference)) == (window, 8)

    # either side of comparator 4 of window 5
    threshold = 5.5 * Q_MV
    assert search(instance, float(instance.front_end.width_at(threshold + 0.2))) == (5, 4)
    assert search(instance, float(instance.front_end.width_at(threshold - 0.2))) == (4, 11)


def test_search_follows_the_rtl_bits():
    # levels per step chosen so that the three bits read 1, 0, 1: windows 4, 6, 5, final 5
    thresholds = flash.thresholds(ideal_taps(), np.zeros(15))
    above = lambda k: (k + 0.5) * Q_MV + 1.0  # noqa: E731
    below = lambda k: (k + 0.5) * Q_MV - 1.0  # noqa: E731
    assert controller.search([above(4), below(6), above(5)], thresholds) == 5
    assert controller.search([below(4), above(2), below(3)], thresholds) == 2
    assert controller.search([below(4), below(2), below(1)], thresholds) == 0
    assert controller.search([above(4), above(6), above(7)], thresholds) == 7


def measure_ideal(search_level, ref_level, data_level=None, clock_level=None):
    data_level = ref_level if data_level is None else data_level
    clock_level = ref_level if clock_level is None else clock_level
    levels = [search_level] * 3 + [ref_level, data_level, clock_level]
    return controller.measure(levels, flash.thresholds(ideal_taps(), np.zeros(15)))


@pytest.mark.parametrize("t_ref, flagged", [(2, True), (3, False), (12, False), (13, True)])
def test_cal_error_limits(t_ref, flagged):
    # the search converts at window 3's middle; REF reads t_ref there (noise between conversions)
    result = measure_ideal(4 * Q_MV, 3 * Q_MV + (t_ref + 0.5) * LSB_MV)
    assert int(result.window) == 3
    assert int(result.t_ref) == t_ref
    assert bool(result.cal_err) == flagged
    assert bool(controller.cal_error(t_ref, 3)) == flagged


def test_cal_error_from_offsets_without_noise():
    # comparator 4 pulled low: the search keeps window 3, and REF's one at T4 is a lone bubble
    offsets = np.zeros(15)
    offsets[3] = -15.0
    instance = bent_instance(offsets)
    reference = float(instance.front_end.width_at(3 * Q_MV + 2.5 * LSB_MV))
    measurement = predict(instance, reference, reference, reference)
    assert (int(measurement.window), int(measurement.t_ref)) == (3, 2)
    assert bool(measurement.cal_err)

    # comparator 4 high and comparator 12 low, the boundary case that must stay unflagged
    offsets = np.zeros(15)
    offsets[3], offsets[11] = 5.0, -2.0
    instance = bent_instance(offsets)
    reference = float(instance.front_end.width_at(3.5 * Q_MV + 1.0))
    measurement = predict(instance, reference, reference, reference)
    assert (int(measurement.window), int(measurement.t_ref)) == (2, 12)
    assert not bool(measurement.cal_err)

    # comparator 13 low as well reads t_ref = 13
    offsets[12] = -7.0
    measurement = predict(bent_instance(offsets), reference, reference, reference)
    assert (int(measurement.window), int(measurement.t_ref)) == (2, 13)
    assert bool(measurement.cal_err)


def test_dead_path_flags_window_zero():
    instance = bent_instance()
    measurement = predict(instance, None, None, None)
    # the empty level reads t = 7 in window 0, which CAL_ERR and the 1.5q floor catch
    assert int(measurement.window) == 0
    assert int(measurement.t_ref) == 7
    assert int(measurement.skew) == 0
    assert bool(measurement.cal_err)
    assert bool(measurement.range_err)

    # a dead data path in a good window reads t = 0
    measurement = predict(instance, 1.075, None, 1.15)
    assert int(measurement.window) >= 1
    assert int(measurement.t_data) == 0
    assert bool(measurement.range_err)


def test_range_error_at_both_ends():
    inside = measure_ideal(4 * Q_MV, 4 * Q_MV, 3 * Q_MV + 1.5 * LSB_MV, 3 * Q_MV + 14.5 * LSB_MV)
    assert (int(inside.t_data), int(inside.t_clock)) == (1, 14)
    assert not bool(inside.range_err)
    low = measure_ideal(4 * Q_MV, 4 * Q_MV, 3 * Q_MV + 0.5 * LSB_MV, 4 * Q_MV)
    assert int(low.t_data) == 0 and bool(low.range_err)
    high = measure_ideal(4 * Q_MV, 4 * Q_MV, 4 * Q_MV, 3 * Q_MV + 15.5 * LSB_MV)
    assert int(high.t_clock) == 15 and bool(high.range_err)


@pytest.mark.parametrize("window, t_data, t_clock, flagged", [
    (1, 3, 6, True),     # data code 11
    (1, 4, 6, False),    # data code 12
    (1, 6, 3, True),     # clock code 11
    (1, 6, 4, False),    # clock code 12
    (1, 1, 1, True),     # empty cap in window 1
    (0, 11, 13, True),
    (0, 12, 12, False),
    (2, 1, 1, False),    # code 17, above the floor
])
def test_range_error_floor_at_code_12(window, t_data, t_clock, flagged):
    assert bool(controller.range_error(t_data, t_clock, window)) == flagged


def test_dead_data_and_clock_in_window_1():
    # A 19.5 LSB reference ends the search in window 1 with t_ref = 11, and an empty cap at
    # 1.17q reads t = 1 there.
    reference = 19.5 * LSB_MV
    empty = 1.17 * Q_MV
    measurement = measure_ideal(reference, reference, empty, empty)
    assert (int(measurement.window), int(measurement.t_ref)) == (1, 11)
    assert (int(measurement.code_data), int(measurement.code_clock), int(measurement.skew)) == (9, 9, 0)
    assert not bool(measurement.cal_err)
    assert bool(measurement.range_err)


@pytest.mark.parametrize("data_lsb, clock_lsb, codes, flagged", [
    (11.5, 14.5, (11, 14), True),
    (12.5, 14.5, (12, 14), False),
    (14.5, 11.5, (14, 11), True),
    (14.5, 12.5, (14, 12), False),
])
def test_range_error_floor_in_a_measurement(data_lsb, clock_lsb, codes, flagged):
    reference = 19.5 * LSB_MV
    measurement = measure_ideal(reference, reference, data_lsb * LSB_MV, clock_lsb * LSB_MV)
    assert int(measurement.window) == 1
    assert (int(measurement.code_data), int(measurement.code_clock)) == codes
    assert bool(measurement.range_err) == flagged


def test_skew_sign():
    instance = Instance.from_parameters(load(IDEAL))
    forward = predict(instance, 1.075, 1.00, 1.15)
    backward = predict(instance, 1.075, 1.15, 1.00)
    assert (int(forward.code_ref), int(forward.code_data), int(forward.code_clock)) == (36, 34, 38)
    assert int(forward.skew) == 4
    assert int(backward.skew) == -4
    assert int(controller.skew_register(backward.code_clock, backward.code_data)) == 0b111100
    assert int(controller.signed(0b011111)) == 31
    assert int(controller.signed(0b100000)) == -32


# the 99.73% bound

def test_bound_of_integer_errors():
    # 997 of 1000 within 1 is under 99.73%, 998 is over
    errors = np.array([0] * 990 + [1] * 4 + [-1] * 3 + [2] * 2 + [-2])
    assert mismatch.bound(errors) == 2
    errors = np.array([0] * 991 + [1] * 4 + [-1] * 3 + [2] * 2)
    assert mismatch.bound(errors) == 1
    assert mismatch.bound(np.zeros(1000)) == 0


def test_bound_of_normal_sample_is_three_sigma():
    sample = np.random.default_rng(11).normal(0.0, 2.0, 400000)
    assert mismatch.bound(sample) == pytest.approx(6.0, rel=0.02)


def test_worst_position_in_any_order():
    rng = np.random.default_rng(2)
    columns = [rng.integers(-1, 2, 1000), np.zeros(1000), rng.integers(-3, 4, 1000),
               rng.integers(-2, 3, 1000)]
    errors = np.stack(columns, axis=1)
    bounds = mismatch.bound(errors)
    assert bounds.tolist() == [1, 0, 3, 2]
    for order in ([2, 0, 1, 3], [3, 1, 0, 2], [0, 1, 3, 2]):
        shuffled = mismatch.bound(errors[:, order])
        assert shuffled.tolist() == bounds[order].tolist()
        assert mismatch.worst(shuffled) == 3


# draws

def test_draws_without_errors_read_zero():
    # no noise, no offsets, and 150 ps exactly 4 LSB: every position reads SKEW = 4
    content = quiet(ideal_content())
    gain = 4 * LSB_MV / 150.0 * 1000.0
    content["front_end"]["level_mv"] = [52.4 + gain * w for w in content["front_end"]["width_ns"]]
    result = mismatch.draw(from_dict(content), draws=50)
    assert np.all(result.measurement.skew == 4)
    assert mismatch.worst(mismatch.bound(result.errors_lsb)) == 0

    # twice the gain reads 8
    content["front_end"]["level_mv"] = [52.4 + 2 * gain * w for w in content["front_end"]["width_ns"]]
    result = mismatch.draw(from_dict(content), draws=50)
    assert np.all(result.measurement.skew == 8)
    assert mismatch.worst(mismatch.bound(result.errors_lsb)) == 4


def test_data_positions_span_one_lsb():
    widths = mismatch.data_widths(37.5)
    assert widths[0] == pytest.approx(1.0)
    assert np.diff(widths) == pytest.approx(np.full(8, 37.5 / 9 / 1000))
    assert widths[-1] == pytest.approx(1.0 + 8 / 9 * 0.0375)


def test_draws_repeat_and_take_seconds():
    parameters = load(IDEAL)
    start = time.perf_counter()
    first = mismatch.draw(parameters)
    elapsed = time.perf_counter() - start
    second = mismatch.draw(parameters)
    assert elapsed < 10.0
    assert first.errors_lsb.shape == (1000, 9)
    assert np.array_equal(first.errors_lsb, second.errors_lsb)

    other = from_dict({**ideal_content(), "seed": 2})
    assert not np.array_equal(mismatch.draw(other).errors_lsb, first.errors_lsb)


def test_draws_spread_grows_with_offsets():
    content = ideal_content()
    content["comparators"]["offsets_mv"] = [5 * value for value in content["comparators"]["offsets_mv"]]
    wide = mismatch.worst(mismatch.bound(mismatch.draw(from_dict(content)).errors_lsb))
    narrow = mismatch.worst(mismatch.bound(mismatch.draw(load(IDEAL)).errors_lsb))
    assert wide > narrow


# parameter file

@pytest.mark.parametrize("name, message", [
    ("missing_key.json", "missing key 'ktc_mv'"),
    ("short_offsets.json", "offsets_mv must hold 15"),
    ("string_value.json", "must be a number"),
    ("nan_value.json", "not finite"),
    ("truncated.json", "not valid JSON"),
    ("no_such_file.json", "cannot read"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        load(CASES / name)


def edited(path, value):
    content = ideal_content()
    part = content
    for key in path[:-1]:
        part = part[key]
    part[path[-1]] = value
    return content


@pytest.mark.parametrize("path, value, message", [
    (("front_end", "width_ns"), [0.4, 1.0, 0.7, 1.3, 1.6], "must increase"),
    (("front_end", "level_mv"), [126.0, 181.2, 236.4], "3 values for 5 widths"),
    (("ladder", "taps_mv"), ideal_taps()[:7].tolist(), "8 windows of 15 taps"),
    (("ladder", "taps_mv"), [row[::-1] for row in ideal_taps().tolist()], "taps of window 0 must increase"),
    (("ladder", "taps_mv"), [list(range(1, 16))] * 7 + [list(range(1, 15))], "different lengths"),
    (("noise", "band_mv"), -0.1, "must not be negative"),
    (("noise", "band_mv"), True, "must be a number"),
    (("lsb_ps",), 0.0, "must be positive"),
    (("seed",), 1.5, "seed must be null"),
    (("temp_c",), None, "must be a number"),
    (("front_end",), [1, 2], "must be a JSON object"),
])
def test_bad_content_fails(path, value, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        from_dict(edited(path, value))


def test_ideal_file_loads():
    parameters = load(IDEAL)
    assert parameters.taps_mv == pytest.approx(ideal_taps(), abs=1e-9)
    assert parameters.seed == 1
    assert np.std(parameters.offsets_mv, ddof=1) == pytest.approx(1.0, abs=0.01)


# command line

def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def values(output):
    return {name: float(text) for name, text in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_cli_figures(tmp_path):
    errors = tmp_path / "errors.csv"
    result = cli("figures", IDEAL, "--errors", errors)
    assert result.returncode == 0, result.stderr
    printed = values(result.stdout)
    positions = [printed[f"skew_error_3sigma_lsb_p{p}"] for p in range(9)]
    assert printed["skew_error_3sigma_lsb"] == max(positions)
    assert printed["ladder_q_mv"] == pytest.approx(Q_MV, rel=1e-6)
    rows = errors.read_text().splitlines()
    assert len(rows) == 1 + 9000
    assert rows[0].startswith("draw,position,")

    archive = tmp_path / "errors.npz"
    assert cli("figures", IDEAL, "--errors", archive).returncode == 0
    with np.load(archive) as saved:
        assert saved["error_lsb"].shape == (1000, 9)


def test_cli_search_predict_transitions():
    result = cli("search", IDEAL, "--reference", 1.075)
    assert values(result.stdout) == {"window": 4, "t_ref": 4}

    result = cli("predict", IDEAL, "--reference", 1.075, "--data", 1.00, "--clock", 1.15)
    assert values(result.stdout) == {"window": 4, "code_ref": 36, "code_data": 34, "code_clock": 38,
                                     "skew": 4, "range_err": 0, "cal_err": 0}

    result = cli("predict", IDEAL, "--reference", "none", "--data", "none", "--clock", "none")
    assert values(result.stdout)["cal_err"] == 1

    result = cli("transitions", IDEAL, "--window", 4, "--json")
    answer = json.loads(result.stdout)
    assert answer["window"] == 4
    expected = (ideal_taps()[4] + np.array(ideal_content()["comparators"]["offsets_mv"]) - 52.4) / 184.0
    assert answer["width_ns"] == pytest.approx(expected.tolist())

    result = cli("transitions", IDEAL, "--window", 4)
    assert values(result.stdout)["transition_15_ns"] == pytest.approx(expected[-1], abs=1e-5)


@pytest.mark.parametrize("name", ["missing_key.json", "nan_value.json", "no_such_file.json"])
def test_cli_fails_on_bad_file(name):
    result = cli("figures", CASES / name)
    assert result.returncode != 0
    assert "model:" in result.stderr
    assert "skew_error_3sigma_lsb" not in result.stdout


# against the RTL

def test_controller_rtl_agrees(tmp_path):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")

    # thresholds with large offsets and references anywhere, each conversion with its own noise
    rng = np.random.default_rng(4)
    cases = 400
    taps = ideal_taps()[None] * (1 + 0.01 * rng.standard_normal((cases, 1, 1)))
    thresholds = taps + 4.0 * rng.standard_normal((cases, 1, 15))
    reference = rng.uniform(40.0, 9 * Q_MV, cases)
    levels = np.stack([reference + 3.0 * rng.standard_normal(cases) for _ in range(4)]
                      + [reference + rng.uniform(-60, 60, cases) for _ in range(2)], axis=1)
    levels[:10] = 52.4
    thresholds = np.rint(thresholds * 1000).astype(int)
    levels = np.rint(levels * 1000).astype(int)

    lines = [str(cases)]
    for case in range(cases):
        lines.append(" ".join(map(str, levels[case])))
        lines.append(" ".join(map(str, thresholds[case].ravel())))
    case_file = tmp_path / "cases.txt"
    case_file.write_text("\n".join(lines) + "\n")

    image = tmp_path / "bench.vvp"
    sources = [ROOT / "rtl" / "controller.sv", ROOT / "tests" / "controller" / "tb_model.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", image, *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", image, f"+cases={case_file}"], capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stderr
    assert "done" in run.stdout.splitlines(), run.stdout[-2000:]

    # encoder over all 2^15 patterns
    counts = np.array([[int(x) for x in line.split()[1:]] for line in run.stdout.splitlines()
                       if line.startswith("count ")])
    assert len(counts) == 1 << 15
    bits = (counts[:, :1] >> np.arange(15)) & 1
    assert np.array_equal(flash.count(bits), counts[:, 1])

    # whole measurements
    rtl = np.array([[int(x) for x in line.split()[1:]] for line in run.stdout.splitlines()
                    if line.startswith("case ")])
    assert len(rtl) == cases
    model = controller.measure(levels / 1000, thresholds.reshape(cases, 8, 15) / 1000)
    expected = np.stack([np.arange(cases), model.window, model.code_ref, model.code_data,
                         model.code_clock, controller.skew_register(model.code_clock, model.code_data),
                         model.range_err, model.cal_err], axis=1).astype(int)
    mismatched = np.nonzero(np.any(rtl != expected, axis=1))[0]
    assert mismatched.size == 0, f"cases {mismatched[:10]}: rtl {rtl[mismatched[:3]]}, model {expected[mismatched[:3]]}"

    # the cases reach every window and both flags
    assert set(model.window.tolist()) == set(range(8))
    assert model.cal_err.any() and model.range_err.any()
    assert (model.skew < 0).any() and (model.skew > 0).any()


# tap shift at the decision

def test_tap_shift_lowers_the_level_that_the_comparators_see():
    content = json.loads(IDEAL.read_text())
    content["front_end"]["tap_shift_mv"] = [1.0, 2.0, 3.0, 3.0, 4.0]
    content["front_end"]["empty_tap_shift_mv"] = -0.5
    shifted = Instance.from_parameters(from_dict(content)).front_end
    plain = Instance.from_parameters(load(IDEAL)).front_end
    widths = np.array([0.4, 0.7, 1.0, 1.3, 1.6])
    assert plain.level(widths) - shifted.level(widths) == pytest.approx([1.0, 2.0, 3.0, 3.0, 4.0])
    assert shifted.level(1.15) == pytest.approx(plain.level(1.15) - 3.0)
    assert shifted.level(math.nan) == pytest.approx(plain.level(math.nan) + 0.5)


@pytest.mark.parametrize("value", [[1.0, 2.0, 3.0], "3", [1.0, 2.0, math.nan, 3.0, 4.0]])
def test_tap_shift_that_cannot_be_used_fails(value):
    content = json.loads(IDEAL.read_text())
    content["front_end"]["tap_shift_mv"] = value
    with pytest.raises(ParameterError):
        from_dict(content)


def test_tap_shift_is_required():
    content = json.loads(IDEAL.read_text())
    del content["front_end"]["empty_tap_shift_mv"]
    with pytest.raises(ParameterError):
        from_dict(content)
