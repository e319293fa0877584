"""The model bench's own measurement code: log reading, the sweep and its transitions."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench as bench  # noqa: E402
from model.instance import Instance, search  # noqa: E402
from model.parameters import load  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model" / "ideal_tt.json"


# log reading

def test_a_deck_log_gives_each_value_once(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: * deck\nlevel_mv_0p4 = 128.17\n  empty_mv = 51.8\nhold = 1\nhold = 2\n")
    values = bench.read_values(log)
    assert bench.need(values, "level_mv_0p4", "deck") == pytest.approx(128.17)
    assert bench.need(values, "empty_mv", "deck") == pytest.approx(51.8)
    with pytest.raises(bench.BenchError, match="deck"):
        bench.need(values, "tap_mv_0_1", "deck")
    with pytest.raises(bench.BenchError, match="deck"):
        bench.need(values, "hold", "deck")


@pytest.mark.parametrize("line", ["offset_mv_3 = nan", "note = text"])
def test_a_garbled_value_fails_the_deck(tmp_path, line):
    deck = tmp_path / "deck.sp"
    (tmp_path / "deck.log").write_text(f"Circuit: * deck\n{line}\n")
    with pytest.raises(bench.BenchError):
        bench.read_values(deck.with_suffix(".log"))


@pytest.mark.parametrize("line", ["Error: unknown subckt: xcore", "doAnalyses: TRAN:  Timestep too small",
                                  "meas tran hold failed!", "Error on line 12 or its substitute:"])
def test_an_ngspice_error_fails_the_deck(line):
    with pytest.raises(bench.BenchError):
        bench.check_log("deck", f"Circuit: * deck\n{line}\nlevel_mv_0p4 = 1\n")


def test_a_clean_log_passes():
    bench.check_log("deck", "Circuit: * deck\nNote: Simulation executed from .control section\nx = 1\n")


def test_front_end_needs_every_width():
    values = {f"level_mv_{name}": [100.0] for name in ("0p4", "0p8", "1p2")}
    values.update({f"tap_shift_mv_{name}": [1.0] for name in ("0p4", "0p8", "1p2", "1p6")})
    values.update(empty_mv=[50.0], empty_tap_shift_mv=[0.0])
    with pytest.raises(bench.BenchError):
        bench.front_end(values)
    values["level_mv_1p6"] = [353.8]
    assert bench.front_end(values)["level_mv"][-1] == pytest.approx(353.8)


def test_offsets_at_the_edge_of_the_bisection_fail():
    values = {f"offset_mv_{j}": [0.5] for j in range(1, 16)}
    assert bench.comparators(values)["offsets_mv"] == pytest.approx([0.5] * 15)
    values["offset_mv_9"] = [-19.995]
    with pytest.raises(bench.BenchError, match=r"\[9\]"):
        bench.comparators(values)


def test_a_dropped_block_ends_at_the_next_blank_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    source = tmp_path / "bench.sp"
    source.write_text("* bench\nr1 a 0 1k\n\n* second circuit\nr2 b 0 1k\n+ r=1\n\nr3 c 0 1k\n"
                      ".csparam gain=1\n.end\n")
    deck = bench.write_deck(tmp_path, "deck", source, "header.spice", "cells.spice",
                            {".csparam gain=1": ".csparam gain=0"}, ["* second circuit"])
    body = deck.read_text().splitlines()[5:]
    assert body == ["r1 a 0 1k", "", "", "r3 c 0 1k", ".csparam gain=0", ".end"]
    with pytest.raises(bench.BenchError, match="third"):
        bench.write_deck(tmp_path, "deck", source, "header.spice", "cells.spice", drop=["* third circuit"])


def test_the_model_bench_drops_the_noise_benchs_conversion_circuit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = bench.write_deck(tmp_path, "noise", ROOT / "benches" / "noise.sp", "header.spice", "cells.spice",
                            drop=[bench.NOISE_CONVERSION])
    text = deck.read_text()
    assert "xconv_flash" not in text and "vstart" not in text
    assert "xflash VIN" in text and "xsource" in text and "rthermal" in text


def test_the_model_bench_runs_the_noise_deck_without_its_conversion_gain_and_direct_iteration(tmp_path,
                                                                                              monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    decks = []
    monkeypatch.setattr(bench, "run_decks", lambda paths: decks.extend(paths) or [{}] * len(paths))
    with pytest.raises(bench.BenchError):
        bench.block_runs(tmp_path, "header.spice", "cells.spice")
    lines = (tmp_path / "noise.sp").read_text().splitlines()
    assert ".csparam conversion_gain=0" in lines and ".option noopiter" in lines
    assert ".csparam conversion_gain=1" not in lines
    assert not any("noopiter" in (tmp_path / f"{name}.sp").read_text() for name in ("frontend", "thresholds"))


def test_run_deck_reports_its_cpu_and_fails_on_an_error(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nif grep -q bad \"$2\"; then echo 'Error: bad deck'; exit 1; fi\n"
                    "echo 'level_mv_0p4 = 128.5'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = tmp_path / "good.sp"
    deck.write_text("* good\n")
    assert bench.run_deck(deck)["level_mv_0p4"] == [128.5]
    assert "note: good.sp took" in capsys.readouterr().out
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n")
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.run_deck(deck)



# threshold search, run by ngspice on ideal comparators in place of the flash

TAPS = range(1, 16)


def ideal_thresholds(tmp_path, thresholds_mv, balances_mv, gain=6.0):
    """The thresholds deck's search on comparators that flip exactly at the given x, with
    preamps balanced at other x, and what it printed."""
    source = (ROOT / "benches" / "model" / "thresholds.sp").read_text()
    ports = " ".join(f"ftap{j}" for j in TAPS) + " " + " ".join(f"t{j}" for j in TAPS)
    lines = ["* ideal flash", ".param vdd=1.2", "vdd vdd 0 {vdd}", "vin vin 0 0.25"]
    for j in TAPS:
        lines += [f"vtap{j} ltap{j} 0 {0.25 + (j - 8) * 5e-3}", f"vshift{j} ftap{j} ltap{j} dc 0"]
    lines += [".subckt comparator inp inm out vdd balance=0 threshold=0",
              f"bpo po_p 0 v = {gain} * (v(inp) - v(inm) - balance)", "rpo po_n 0 1k",
              "bout out 0 v = (v(inp) - v(inm) > threshold) ? v(vdd) : 0", ".ends",
              f".subckt flash vin {ports} vdd"]
    lines += [f"xcmp{j} vin ftap{j} t{j} vdd comparator balance={balance * 1e-3} threshold={threshold * 1e-3}"
              for j, threshold, balance in zip(TAPS, thresholds_mv, balances_mv)]
    lines += [".ends", f"xflash vin {ports} vdd flash", ""]
    deck = tmp_path / "ideal.sp"
    deck.write_text("\n".join(lines) + source[source.index(".control"):])
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = tmp_path / "ideal.log"
    log.write_text(done.stdout + done.stderr)
    bench.check_log("thresholds", log.read_text())
    return bench.read_values(log)


# a latch offset of 0.4 mV, one of 2 mV past the first bracket, and thresholds far out on either side
THRESHOLDS_MV = [0.7312, -1.234, 0.0, 2.9, -3.3, 12.345, -19.0, 0.5, 1.0, -1.0, 4.99, 0.001, -0.2, 0.3, 0.4]
BALANCES_MV = [0.3312, -1.234, 0.0, 0.4, -3.3, 0.0, 0.0, 0.5, 1.0, -1.0, 0.0, 0.001, -0.2, 0.3, 0.4]


def test_the_threshold_search_finds_each_threshold_to_its_resolution(tmp_path):
    values = ideal_thresholds(tmp_path, THRESHOLDS_MV, BALANCES_MV)
    found = bench.comparators(values)["offsets_mv"]
    assert found == pytest.approx(THRESHOLDS_MV, abs=5e-3)
    assert bench.need(values, "threshold_runs", "thresholds") <= 21


def test_the_threshold_search_keeps_each_comparator_its_own_in_either_order(tmp_path):
    values = ideal_thresholds(tmp_path, THRESHOLDS_MV[::-1], BALANCES_MV[::-1])
    assert bench.comparators(values)["offsets_mv"] == pytest.approx(THRESHOLDS_MV[::-1], abs=5e-3)


def test_comparators_balanced_at_their_thresholds_need_nine_runs(tmp_path):
    values = ideal_thresholds(tmp_path, THRESHOLDS_MV[:5] * 3, THRESHOLDS_MV[:5] * 3)
    assert bench.need(values, "threshold_runs", "thresholds") == 9


def test_a_threshold_beyond_the_range_ends_at_its_edge_and_fails(tmp_path):
    values = ideal_thresholds(tmp_path, [21.0] + THRESHOLDS_MV[1:], [0.0] + BALANCES_MV[1:])
    with pytest.raises(bench.BenchError, match=r"\[1\]"):
        bench.comparators(values)


def test_a_preamp_that_falls_with_its_input_fails_the_search(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        ideal_thresholds(tmp_path, THRESHOLDS_MV, BALANCES_MV, gain=-6.0)
    assert "error: a preamp's output does not rise with its input" in (tmp_path / "ideal.log").read_text()


# sweep

def test_pulses_put_stop_one_width_after_start():
    text = bench.pulses([1.0, 1.25], 3)
    start = [line for line in text.splitlines() if line.startswith("+")][:3]
    stop = [line for line in text.splitlines() if line.startswith("+")][3:]
    assert start[1].split()[1] == "128.0000n"
    assert stop[1].split()[1] == "129.0000n"
    assert stop[2].split()[1] == "179.2500n"
    # the priming pulse in the second reset cycle takes the first width
    assert stop[0].split()[1] == "79.0000n"
    assert ".param window=3" in text
    assert ".csparam conversions=2" in text


def test_transitions_lie_midway_between_the_conversions_either_side():
    widths = np.array([1.00, 1.01, 1.02, 1.03, 1.04, 1.05])
    codes = np.array([4, 4, 5, 5, 6, 7])
    found = bench.transistor_transitions(widths, codes, [5, 6, 7])
    assert found[5] == pytest.approx(1.015)
    assert found[6] == pytest.approx(1.035)
    assert found[7] == pytest.approx(1.045)


def test_a_transition_outside_the_sweep_is_not_found():
    widths = np.array([1.00, 1.01, 1.02])
    assert bench.transistor_transitions(widths, np.array([5, 5, 5]), [5, 6]) == {5: None, 6: None}
    # a sweep whose codes fall with width never steps up
    assert bench.transistor_transitions(widths, np.array([6, 5, 4]), [5])[5] is None


def test_transition_error_is_the_distance_in_lsb_and_the_worst_is_taken_in_either_order():
    model_widths = np.arange(1, 16) * 0.0375 + 0.8
    measured = {5: model_widths[4] + 0.0075, 6: model_widths[5] - 0.015}
    errors = bench.transition_errors(measured, model_widths, [5, 6], 37.5)
    assert errors == pytest.approx([0.2, 0.4])
    swapped = {5: model_widths[4] - 0.015, 6: model_widths[5] + 0.0075}
    assert max(bench.transition_errors(swapped, model_widths, [5, 6], 37.5)) == pytest.approx(0.4)
    missing = bench.transition_errors({5: None}, model_widths, [5], 37.5)
    assert missing == pytest.approx([1.7])


def test_steps_near_the_model_transitions_form_one_deck_each():
    widths = 1.0 + np.arange(33) * 0.004
    model_widths = np.zeros(15)
    model_widths[[4, 5, 6]] = widths[[6, 13, 26]] + 0.0004
    assert bench.near_groups(widths, model_widths, [5, 6, 7]) == [
        list(range(3, 10)), list(range(10, 17)), list(range(23, 30))]
    # near an end of the sweep, and two transitions close enough to share their steps
    model_widths[[4, 5, 6]] = widths[[1, 27, 30]]
    assert bench.near_groups(widths, model_widths, [5, 6, 7]) == [list(range(0, 5)), list(range(24, 33))]


def test_the_other_steps_run_in_consecutive_groups():
    assert bench.runs_of([0, 1, 2, 10, 11, 32]) == [[0, 1, 2], [10, 11], [32]]
    assert bench.runs_of([]) == []


def full_counts(steps, transitions):
    """Count at each step of a staircase that reaches j + 5 at the given steps (j = 0, 1, 2)."""
    return np.array([4 + sum(step >= at for at in transitions) for step in steps])


@pytest.mark.parametrize("transitions", [(10, 20, 30), (8, 23, 28), (13, 18, 32)])
def test_transitions_settled_near_the_model_match_the_whole_sweep(transitions):
    widths = 1.0 + np.arange(33) * 0.004
    steps = [*range(7, 14), *range(17, 24), *range(27, 33)]
    found = bench.settled_transitions(widths, steps, full_counts(steps, transitions), [5, 6, 7])
    whole = bench.transistor_transitions(widths, full_counts(range(33), transitions), [5, 6, 7])
    assert found == pytest.approx(whole)
    assert found[6] == pytest.approx((widths[transitions[1] - 1] + widths[transitions[1]]) / 2)


def test_a_transition_beyond_the_converted_steps_is_left_open():
    widths = 1.0 + np.arange(33) * 0.004
    steps = [*range(7, 14), *range(17, 24), *range(27, 33)]
    # j = 5 before step 7, j = 6 between the groups, j = 7 past the last converted step
    for transitions in [(5, 20, 30), (10, 15, 30), (10, 26, 30)]:
        assert bench.settled_transitions(widths, steps, full_counts(steps, transitions), [5, 6, 7]) is None
    # counts that fall with width leave it to the whole sweep
    counts = full_counts(steps, (10, 20, 30))
    counts[3], counts[4] = counts[4], counts[3] - 1
    assert bench.settled_transitions(widths, steps, counts, [5, 6, 7]) is None


def test_transitions_outside_the_sweep_are_settled_at_its_ends():
    widths = 1.0 + np.arange(33) * 0.004
    counts = np.array([5, 5, 5, 5, 6, 6, 6, 6])
    # j = 5 already at the first step, j = 7 never reached up to the last
    steps = [*range(0, 4), *range(29, 33)]
    assert bench.settled_transitions(widths, steps, counts, [5, 7]) == {5: None, 7: None}
    # j = 6 first read at step 29, whose step below was not converted
    assert bench.settled_transitions(widths, steps, counts, [5, 6, 7]) is None
    # without the last step, j = 7 may still lie beyond the converted ones
    assert bench.settled_transitions(widths, [*range(0, 4), *range(28, 32)], counts, [5, 7]) is None


def test_settling_needs_one_count_a_step_in_order():
    widths = 1.0 + np.arange(33) * 0.004
    with pytest.raises(bench.BenchError):
        bench.settled_transitions(widths, [1, 2, 3], np.array([5, 6]), [5])
    with pytest.raises(bench.BenchError):
        bench.settled_transitions(widths, [3, 2, 1], np.array([5, 6, 6]), [5])
    with pytest.raises(bench.BenchError):
        bench.settled_transitions(widths, [31, 32, 33], np.array([5, 6, 6]), [5])


def test_sweep_is_centred_on_the_reference_transitions():
    instance = Instance.from_parameters(load(IDEAL))
    widths, chosen, model_widths, lsb_ps = bench.sweep_widths(instance, 4, search(instance, 1.075)[1], 1.075)
    assert len(widths) == 33
    assert np.diff(widths) == pytest.approx(np.full(32, lsb_ps * 0.1e-3))
    assert len(chosen) == 3 and np.all(np.diff(chosen) == 1)
    # every chosen transition lies inside the sweep, and the reference between its ends
    for j in chosen:
        assert widths[0] < model_widths[j - 1] < widths[-1]
    assert model_widths[chosen[0] - 1] < 1.075 < model_widths[chosen[-1] - 1]
    # 6.85 mV at 0.184 mV/ps
    assert lsb_ps == pytest.approx(37.23, rel=0.01)


def fake_agreement(tmp_path, monkeypatch, offset_steps):
    """The agreement sweep against transistors whose transitions lie offset_steps sweep steps
    after the model's: its error, the error that the whole sweep gives, and the widths that
    each deck the bench asked for converts."""
    instance = Instance.from_parameters(load(IDEAL))
    window, t_ref = search(instance, 1.075)
    widths, chosen, model_widths, lsb_ps = bench.sweep_widths(instance, window, t_ref, 1.075)
    transistors = model_widths + offset_steps * (widths[1] - widths[0])
    decks = []

    def count(width):
        return int(np.sum(transistors <= width))

    def deck(folder, part, converted, *rest):
        decks.append(list(converted))
        return len(decks) - 1

    def run(parts):
        results = []
        for part in parts:
            values = {}
            for i, width in enumerate(decks[part]):
                values[f"level_mv_{i}"] = [200.0 + i]
                values.update({f"bit_{i}_{j}": [float(j <= count(width))] for j in range(1, 16)})
            results.append(values)
        return results

    monkeypatch.setattr(bench, "sweep_deck", deck)
    monkeypatch.setattr(bench, "run_decks", run)
    lines = bench.agreement(tmp_path, instance, window, t_ref, "header.spice", "cells.spice")
    error = float(next(line for line in lines if line.startswith("transition_error_lsb")).split("=")[1])
    whole = bench.transistor_transitions(widths, np.array([count(width) for width in widths]), chosen)
    expected = max(bench.transition_errors(whole, model_widths, chosen, lsb_ps))
    return error, expected, decks


@pytest.mark.parametrize("offset", [0.3, -1.7, 2.4])
def test_agreement_converts_only_near_the_model_when_the_transitions_lie_there(tmp_path, monkeypatch,
                                                                               offset):
    error, expected, decks = fake_agreement(tmp_path, monkeypatch, offset)
    assert error == pytest.approx(expected, abs=1e-4)
    assert error < 0.3
    assert [len(deck) for deck in decks] == [7, 7, 7]


@pytest.mark.parametrize("offset", [4.3, -3.7, -20.0])
def test_agreement_converts_the_whole_sweep_when_a_transition_lies_further_out(tmp_path, monkeypatch,
                                                                                offset):
    error, expected, decks = fake_agreement(tmp_path, monkeypatch, offset)
    assert error == pytest.approx(expected, abs=1e-4)
    assert error > 0.3
    converted = sorted(width for deck in decks for width in deck)
    assert len(converted) == 33 and len(set(converted)) == 33
    rows = np.loadtxt(tmp_path / "sweep.csv", delimiter=",", skiprows=1)
    assert len(rows) == 33 and np.all(np.diff(rows[:, 0]) > 0)


def test_parameter_file_written_by_the_bench_loads(tmp_path):
    content = json.loads(IDEAL.read_text())
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(content))
    assert load(path).corner == "tt"


def test_decks_return_in_order_and_a_failure_is_raised(monkeypatch):
    monkeypatch.setattr(bench, "running_simulations", lambda: 0)
    monkeypatch.setattr(bench, "run_deck", lambda deck: {"deck": deck})
    assert bench.run_decks(["a", "b", "c"]) == [{"deck": "a"}, {"deck": "b"}, {"deck": "c"}]

    def fail(deck):
        if deck == "b":
            raise bench.BenchError("b failed")
        return {}
    monkeypatch.setattr(bench, "run_deck", fail)
    with pytest.raises(bench.BenchError):
        bench.run_decks(["a", "b"])
