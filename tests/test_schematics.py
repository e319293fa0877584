"""The committed leaf schematics equal what place.py makes from their device lists."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["pulse_conv", "pvc", "vbuf", "ladder", "comparator"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_its_list(cell, tmp_path):
    placed = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, ROOT / "xschem" / "placement" / "place.py",
                    ROOT / "xschem" / "placement" / f"{cell}.txt", placed], check=True)
    assert placed.read_bytes() == (ROOT / "xschem" / f"{cell}.sch").read_bytes()
