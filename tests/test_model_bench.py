"""The model bench's own measurement code: log reading, the sweep and its transitions."""

import json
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
