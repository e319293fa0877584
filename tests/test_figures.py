"""Measurement code of the benches against signals with known answers."""

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import figures  # noqa: E402
import post_gain  # noqa: E402
import post_monitor  # noqa: E402
import post_noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_segment_gain_known_ramp():
    # 0.18 mV/ps is 54 mV per 300 ps segment
    gains = figures.segment_gains([0.4, 0.7, 1.0], [72.0, 126.0, 180.0])
    assert gains == pytest.approx([0.18, 0.18])


def test_segment_gain_catches_factor_and_order():
    gains = figures.segment_gains([0.4, 0.7, 1.0], [72.0, 126.0, 234.0])
    assert gains == pytest.approx([0.18, 0.36])
    with pytest.raises(figures.BenchError):
        figures.segment_gains([0.7, 0.4], [126.0, 72.0])
    with pytest.raises(figures.BenchError):
        figures.segment_gains([0.4], [72.0])


def test_skew_error_both_signs():
    assert figures.skew_error_ps(4, 1000, 1150) == pytest.approx(0.0)
    assert figures.skew_error_ps(-4, 1150, 1000) == pytest.approx(0.0)
    # a swapped sign reads 300 ps off
    assert figures.skew_error_ps(-4, 1000, 1150) == pytest.approx(300.0)
    assert figures.skew_error_ps(3, 1000, 1150) == pytest.approx(37.5)
    assert figures.skew_error_ps(5, 1150, 1000) == pytest.approx(337.5)


def test_twos_complement_decodes_sign():
    high, low = 1.0, 0.0
    # 4 = 000100, -4 = 111100, least significant bit first
    assert figures.twos_complement([low, low, high, low, low, low], 0.5) == 4
    assert figures.twos_complement([low, low, high, high, high, high], 0.5) == -4
    assert figures.twos_complement([high, high, high, high, high, low], 0.5) == 31
    with pytest.raises(figures.BenchError):
        figures.twos_complement([0.5, 0, 0, 0, 0, 0], 0.5)
    with pytest.raises(figures.BenchError):
        figures.twos_complement([], 0.5)


def test_power_sums_sources():
    assert figures.power_mw([0.6, 0.05, 0.01]) == pytest.approx(0.66)
    with pytest.raises(figures.BenchError):
        figures.power_mw([])


def test_time_noise_known_answer():
    # 0.3 and 0.4 mV give 0.5 mV rms, over 0.1 mV/ps that is 5 ps
    assert figures.time_noise_ps(0.3, 0.4, 0.1) == pytest.approx(5.0)
    assert figures.time_noise_ps(0.4, 0.3, 0.2) == pytest.approx(2.5)
    with pytest.raises(figures.BenchError):
        figures.time_noise_ps(0.3, 0.4, 0.0)
    with pytest.raises(figures.BenchError):
        figures.time_noise_ps(-0.3, 0.4, 0.1)


def test_read_values_parses_and_rejects(tmp_path):
    values = figures.read_values(os.path.join(CASES, "gain_run.log"))
    assert values["hold_mv_0p4"] == [73.2]
    assert "tdel" not in values
    garbled = tmp_path / "run.log"
    garbled.write_text("hold_mv_0p4 = 7x3.2\n")
    with pytest.raises(figures.BenchError):
        figures.read_values(str(garbled))
    with pytest.raises(figures.BenchError):
        figures.read_values(str(tmp_path / "missing.log"))


def test_one_refuses_missing_and_repeated():
    with pytest.raises(figures.BenchError):
        figures.one({}, "noise_hold_mv")
    with pytest.raises(figures.BenchError):
        figures.one({"noise_hold_mv": [1.0, 2.0]}, "noise_hold_mv")


def test_post_gain_case():
    values = figures.read_values(os.path.join(CASES, "gain_run.log"))
    lines = [line.split(" = ") for line in post_gain.compute(values)]
    # VIN's segments first, then VCAP's
    assert [name for name, _ in lines] == ["segment_gain"] * 4 + ["vcap_segment_gain"] * 4
    gains = [float(value) for _, value in lines]
    assert gains[:4] == pytest.approx([0.183, 0.18, 0.184, 0.182], abs=1e-6)
    assert gains[4:] == pytest.approx([0.18, 0.17, 0.18, 0.19], abs=1e-6)


def test_post_gain_vcap_known_ramp():
    # 0.18 mV/ps at VIN and 0.2 mV/ps at VCAP, 54 and 60 mV per segment
    values = {}
    for index, width in enumerate(["0p4", "0p7", "1p0", "1p3", "1p6"]):
        values["hold_mv_" + width] = [100.0 + 54.0 * index]
        values["vcap_hold_mv_" + width] = [40.0 + 60.0 * index]
    lines = post_gain.compute(values)
    assert lines == ["segment_gain = 0.18000"] * 4 + ["vcap_segment_gain = 0.20000"] * 4


def test_post_gain_needs_every_vcap_hold():
    values = figures.read_values(os.path.join(CASES, "gain_run.log"))
    del values["vcap_hold_mv_1p3"]
    with pytest.raises(figures.BenchError):
        post_gain.compute(values)
    values = {name: found for name, found in values.items() if not name.startswith("vcap_")}
    with pytest.raises(figures.BenchError):
        post_gain.compute(values)


def test_post_noise_case():
    values = figures.read_values(os.path.join(CASES, "noise_run.log"))
    lines = post_noise.compute(values)
    noise = float(lines[-1].split("=")[1])
    assert noise == pytest.approx(math.hypot(0.3, 0.2) / 0.166, abs=1e-3)


def test_post_monitor_case():
    values = figures.read_values(os.path.join(CASES, "monitor_run.log"))
    lines = dict(line.split(" = ") for line in post_monitor.compute(values))
    assert lines["skew_code_first"] == "4"
    assert lines["skew_code_second"] == "-3"
    assert float(lines["skew_ps_first"]) == pytest.approx(150.0)
    assert float(lines["skew_ps_second"]) == pytest.approx(-112.5)
    assert float(lines["power_mw"]) == pytest.approx(0.9125)
    errors = [float(line.split("=")[1]) for line in post_monitor.compute(values) if line.startswith("skew_error_ps")]
    assert errors == pytest.approx([0.0, 37.5])


@pytest.mark.parametrize("script", ["post_gain.py", "post_noise.py", "post_monitor.py"])
def test_post_script_fails_on_missing_log(tmp_path, script):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_post_script_fails_on_truncated_log(tmp_path):
    (tmp_path / "run.log").write_text("hold_mv_0p4 = 73.2\nhold_mv_0p7 = 128.1\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_gain.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
