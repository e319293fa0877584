"""Checks on make skew's request before any simulation."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import check_request  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_request.py"), *arguments,
                           "--config", os.path.join(ROOT, "signoff", "akimbo.toml")],
                          capture_output=True, text=True, cwd=ROOT)


def test_width_units():
    assert check_request.width_ns("1.15n") == pytest.approx(1.15)
    assert check_request.width_ns("1150p") == pytest.approx(1.15)
    with pytest.raises(ValueError):
        check_request.width_ns("1.15")
    with pytest.raises(ValueError):
        check_request.width_ns("fast")


def test_locked_corners_are_read():
    names = check_request.corners(os.path.join(ROOT, "signoff", "akimbo.toml"))
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_accepts_pair_in_range():
    assert run("--width", "1.00n", "--width", "1.15n", "--corner", "ss_cold").returncode == 0


@pytest.mark.parametrize("width", ["0.39n", "1.61n", "2n"])
def test_refuses_width_out_of_range(width):
    result = run("--width", width, "--width", "1.15n", "--corner", "tt")
    assert result.returncode != 0
    assert "outside 0.4 to 1.6 ns" in result.stderr


def test_refuses_unknown_corner():
    result = run("--width", "1.00n", "--width", "1.15n", "--corner", "nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
