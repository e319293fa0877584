"""Wiring report of the extracted core, against a small extraction with known caps."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import wiring  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "wiring" / "extracted.spice"


def test_total_and_per_net():
    total, per_net = wiring.wiring(CASE)
    assert total == pytest.approx(35e-15)
    # a coupling cap counts on both of its nets
    assert per_net["VCAP"] == pytest.approx(30e-15)
    assert per_net["VIN"] == pytest.approx(15e-15)
    assert per_net["VSS"] == pytest.approx(25e-15)


def test_report_lines(capsys):
    assert wiring.main([str(CASE), "VCAP", "VIN"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "wiring_fF = 35.0", "wiring_fF_VCAP = 30.00", "wiring_fF_VIN = 15.00"]


def test_missing_net_file_and_garbled_value_fail(tmp_path):
    assert wiring.main([str(CASE), "VCAPP"]) == 1
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("2e-14", "20f"))
    assert wiring.main([str(garbled)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core A\n.ends\n")
    assert wiring.main([str(empty)]) == 1
