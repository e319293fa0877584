"""The stability bench's own measurement code: the loop break, the loop gain and the worst point."""

import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stability as bench  # noqa: E402

RECORDED = ROOT / "tests" / "cases" / "stability" / "ss_cold"
LEVEL = 0.20

# known-answer buffer, two ideal stages
GM1, R1, C1 = 100e-6, 1e6, 3e-12
GM2, R2, C2 = 1e-3, 10e3, 50e-15
R_SERIES, C_GATE, C_LOAD = 2e3, 0.2e-12, 0.1e-12
MARGIN_TOLERANCE_DEG = 0.05

# The kit's PMOS is stood in for by a transconductor with a gate capacitance, so the bench's
# rule finds XMIN1 in vbuf as it finds the real device in the schematic.
IDEAL_BUFFER = """\
.subckt sg13_lv_pmos d g s b w=1u l=1u
gm s d g s {gm1}
cg g s {c_gate}
.ends sg13_lv_pmos

.subckt vbuf VIN VOUT VBP VDD VSS VBPC
vtail NT VSS 0
XMIN1 N1 VOUT NT NT sg13_lv_pmos w=8u l=0.5u
XMIN2 N2 VIN NT NT sg13_lv_pmos w=4u l=0.5u
r1 N1 VSS {r1}
c1 N1 VSS {c1}
r2 N2 VSS 1meg
gout M VSS N1 VSS {gm2}
rout M VSS {r2}
cout M VSS {c2}
rseries M VOUT {r_series}
.ends vbuf

vsupply VDD 0 1
{selects}
vcap VCAP 0 0
xbuf VCAP VIN 0 VDD 0 0 vbuf
cload VIN 0 {c_load}
vtap_low TAP1 0 -0.1
vtap_high TAP15 0 0.1
"""


def ideal_buffer(gm1=GM1):
    selects = "\n".join(f"vsel{k} SELD{k} 0 0\nrsel{k} SELD{k} 0 1k" for k in bench.WINDOWS)
    return IDEAL_BUFFER.format(gm1=gm1, c_gate=C_GATE, r1=R1, c1=C1, gm2=GM2, r2=R2, c2=C2,
                               r_series=R_SERIES, c_load=C_LOAD, selects=selects)


def analytic_loop(frequency, gm1=GM1):
    s = 2j * np.pi * frequency
    first = R1 / (1 + s * R1 * C1)
    second = R2 / (1 + s * R2 * C2)
    load = 1 / (s * (C_GATE + C_LOAD))
    return gm1 * first * GM2 * second * load / (second + R_SERIES + load)


def analytic_voltage_ratio(frequency):
    """What the voltage injection alone reads: the gate's current flows through the driver."""
    s = 2j * np.pi * frequency
    first = R1 / (1 + s * R1 * C1)
    second = R2 / (1 + s * R2 * C2)
    gate, load = 1 / (s * C_GATE), 1 / (s * C_LOAD)
    driver = load * (second + R_SERIES) / (load + second + R_SERIES)
    return GM1 * first * GM2 * second * load / (second + R_SERIES + load) + driver / gate


def analytic_margin(loop):
    """Phase margin and unity frequency at the first fall of |loop| through 1."""
    frequency = np.logspace(3, 11, 400001)
    magnitude = np.abs(loop(frequency))
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    low, high = frequency[k], frequency[k + 1]
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) >= 1 else (low, middle)
    phase = np.unwrap(np.angle(np.append(loop(frequency[:k + 1]), loop(low))))
    return 180 + np.degrees(phase[-1]), low


def known_answer(folder, gm1=GM1, measurement=None):
    """The deck's loop break and control lines around the ideal buffer, run as the bench runs its decks."""
    folder.mkdir(parents=True, exist_ok=True)
    broken, moved = bench.break_loop(ideal_buffer(gm1))
    assert moved == 1
    (folder / "ideal_broken.spice").write_text(broken)
    lines = ["* stability known answer", ".include ideal_broken.spice",
             *(measurement or bench.measurement_lines()), ".end"]
    deck = folder / "known_answer.sp"
    deck.write_text("\n".join(lines) + "\n")
    values, = bench.run_decks([deck])
    return bench.points(values, LEVEL, deck.name)


# known answer

@pytest.mark.parametrize("gm1", [GM1, 2 * GM1])
def test_the_loop_gain_of_an_ideal_buffer_is_read_exactly(tmp_path, gm1):
    expected_margin, expected_unity = analytic_margin(lambda f: analytic_loop(f, gm1))
    found = known_answer(tmp_path, gm1)
    assert len(found) == len(bench.WINDOWS)
    for point in found:
        assert point.margin_deg == pytest.approx(expected_margin, abs=MARGIN_TOLERANCE_DEG)
        assert point.unity_hz == pytest.approx(expected_unity, rel=2e-3)
        assert point.gain_10k == pytest.approx(abs(analytic_loop(1e4, gm1)), rel=1e-3)
        assert point.place == "among"


def test_the_voltage_injection_alone_reads_its_own_known_answer(tmp_path):
    lines = [("  let loop = voltage_ratio" if line.startswith("  let loop = ") else line)
             for line in bench.measurement_lines()]
    expected, _ = analytic_margin(analytic_voltage_ratio)
    found = known_answer(tmp_path, measurement=lines)
    assert found[0].margin_deg == pytest.approx(expected, abs=MARGIN_TOLERANCE_DEG)


def test_the_known_answer_tells_a_doubled_gain_and_a_lone_voltage_ratio():
    margin, _ = analytic_margin(analytic_loop)
    doubled, _ = analytic_margin(lambda f: 2 * analytic_loop(f))
    voltage_only, _ = analytic_margin(analytic_voltage_ratio)
    assert 40 < margin < 50
    assert abs(doubled - margin) > 100 * MARGIN_TOLERANCE_DEG
    assert abs(voltage_only - margin) > 100 * MARGIN_TOLERANCE_DEG


def test_a_swapped_injection_misses_the_known_answer(tmp_path):
    lines = bench.measurement_lines()
    index = lines.index("vinj vbuf_loop VIN dc 0 ac 1")
    swapped = lines[:index] + ["vinj VIN vbuf_loop dc 0 ac 1"] + lines[index + 1:]
    expected, _ = analytic_margin(analytic_loop)
    found = known_answer(tmp_path, measurement=swapped)
    assert abs(found[0].margin_deg - expected) > 100 * MARGIN_TOLERANCE_DEG


# loop break

EXTRACTED = """\
.subckt core UP UPB CLK RSTCAP VCAP VIN VBP VBPC VREF VDD VSS
X8 xvbuf_nt VIN xvbuf_n1 xvbuf_nt sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X9 xvbuf_n1 VIN xvbuf_nt xvbuf_nt sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X10 xvbuf_nt VIN xvbuf_n2 xvbuf_nt sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X11 xvbuf_nt VCAP xvbuf_n1 xvbuf_nt sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X12 VSS VIN xvbuf_n1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Cw485 VIN xvbuf_n1 4.9346e-16
.ends core
.subckt comparator INP INM CLK VBP OUT VDD VSS
X1 xvbuf_n1 VIN N1 VDD sg13_lv_pmos w=1u l=1u
.ends comparator
"""

SCHEMATIC = """\
.subckt vbuf VIN VOUT VBP VDD VSS VBPC
XMIN1 N1 VOUT NT NT sg13_lv_pmos w=8u l=0.5u ng=4 m=1 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMIN2 N2 VIN NT NT sg13_lv_pmos w=4u l=0.5u ng=2 m=1 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLD1 N1 N1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
"""


def gates(text):
    return {line.split()[0]: line.split()[2] for line in text.splitlines() if line[:1] in "xX"}


def test_the_extracted_core_breaks_at_its_feedback_fingers_only():
    broken, moved = bench.break_loop(EXTRACTED)
    assert moved == 2
    assert broken.splitlines()[0] == ".global vbuf_loop"
    assert gates(broken) == {"X8": "vbuf_loop", "X9": "vbuf_loop", "X10": "VIN", "X11": "VCAP", "X12": "VIN",
                             "X1": "VIN"}
    assert "Cw485 VIN xvbuf_n1 4.9346e-16" in broken.splitlines()


def test_the_schematic_breaks_at_its_feedback_device():
    broken, moved = bench.break_loop(SCHEMATIC)
    assert moved == 1
    assert gates(broken) == {"XMIN1": "vbuf_loop", "XMIN2": "VIN", "XMLD1": "N1"}
    assert "XMIN1 N1 vbuf_loop NT NT sg13_lv_pmos w=8u l=0.5u ng=4 m=1" in broken


def test_a_continued_instance_line_is_found():
    text = ".subckt vbuf VIN VOUT VBP VDD VSS VBPC\nXMIN1 N1 VOUT NT NT\n+ sg13_lv_pmos w=8u l=0.5u\n.ends\n"
    broken, moved = bench.break_loop(text)
    assert moved == 1
    assert "XMIN1 N1 vbuf_loop NT NT sg13_lv_pmos w=8u l=0.5u" in broken


def test_a_netlist_without_a_feedback_device_fails():
    text = SCHEMATIC.replace("XMIN1 N1 VOUT", "XMIN1 N1 VIN")
    with pytest.raises(bench.BenchError, match="no feedback finger"):
        bench.break_loop(text)
    with pytest.raises(bench.BenchError):
        bench.break_loop(EXTRACTED.replace("xvbuf_n1", "xvbuf_n3"))


# deck

def test_a_deck_holds_the_level_and_the_broken_netlist(tmp_path):
    deck = bench.write_deck(tmp_path, 0.07, Path("/run/header.spice"), tmp_path / "cells_broken.spice")
    text = deck.read_text()
    assert deck.name == "level_0p07.sp"
    assert ".param vcap_level=0.07" in text.splitlines()
    assert ".param vcap_level=0.20" not in text
    assert f".include {tmp_path / 'cells_broken.spice'}" in text
    assert "../netlist/" not in text


def test_a_body_without_its_level_line_fails(tmp_path):
    source = tmp_path / "body.sp"
    source.write_text(bench.BODY.read_text().replace(bench.LEVEL_LINE, ".param vcap_level=0.3"))
    with pytest.raises(bench.BenchError):
        bench.write_deck(tmp_path, 0.07, Path("/run/header.spice"), tmp_path / "cells.spice", source)


# worst point

def point(level, window, margin, gain=300.0):
    return bench.Point(level, window, 0.25, 0.1, 0.2, margin, 2e8 + margin * 1e6, gain)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_the_least_margin_in_either_order(order):
    found = [point(0.07, 0, 58.6, 171.0), point(0.20, 7, 36.04, 372.3), point(0.30, 2, 38.52, 470.0)][::order]
    least = bench.worst(found)
    assert (least.level, least.window) == (0.20, 7)
    lines = bench.summary(found)
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["phase_margin_deg"]) == pytest.approx(36.04)
    assert float(values["unity_gain_mhz"]) == pytest.approx(236.04)
    assert float(values["gain_error_pct"]) == pytest.approx(100 / 172.0, rel=1e-3)


def test_no_points_fail():
    with pytest.raises(bench.BenchError):
        bench.worst([])


# recorded run at ss_cold

def recorded_points():
    found = []
    for level in bench.LEVELS:
        log = RECORDED / f"{bench.level_name(level)}.log"
        found += bench.points(bench.model_bench.read_log(log, log.name), level, log.name)
    return found


def limit(row):
    limits = tomllib.loads((ROOT / "signoff" / "akimbo.limits.toml").read_text())
    return next(spec for spec in limits["spec"] if spec["name"] == row)


def test_the_recorded_run_fails_the_row():
    found = recorded_points()
    assert len(found) == len(bench.LEVELS) * len(bench.WINDOWS)
    least = bench.worst(found)
    assert (least.level, least.window, least.place) == (0.20, 7, "below")
    assert least.margin_deg == pytest.approx(36.04, abs=0.01)
    assert {point.place for point in found} == {"below", "among", "above"}
    at_window_2 = next(p for p in found if (p.level, p.window) == (0.30, 2))
    assert at_window_2.margin_deg == pytest.approx(38.5, abs=0.1)
    row = limit("buffer_stability")
    assert row["figure"] == "stability.phase_margin_deg"
    assert least.margin_deg < row["min"]


def copy_recorded(folder):
    for level in bench.LEVELS:
        name = f"{bench.level_name(level)}.log"
        shutil.copy(RECORDED / name, folder / name)
    return folder / f"{bench.level_name(LEVEL)}.log"


def test_a_missing_point_fails(tmp_path):
    log = copy_recorded(tmp_path)
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("margin_deg_7 =")))
    with pytest.raises(bench.BenchError, match="margin_deg_7"):
        bench.points(bench.model_bench.read_log(log, log.name), LEVEL, log.name)


def test_a_nan_fails(tmp_path):
    log = copy_recorded(tmp_path)
    text = log.read_text()
    start = text.index("margin_deg_3 = ")
    end = text.index("\n", start)
    log.write_text(text[:start] + "margin_deg_3 = nan" + text[end:])
    with pytest.raises(bench.BenchError, match="margin_deg_3"):
        bench.model_bench.read_log(log, log.name)


@pytest.mark.parametrize("line", ["Error: no such vector vbuf_loop", " meas ac unity_hz when loop_mag=1 fall=1 failed!",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_an_ngspice_error_fails(tmp_path, line):
    log = copy_recorded(tmp_path)
    log.write_text(log.read_text().replace("margin_deg_0 =", f"{line}\nmargin_deg_0 =", 1))
    with pytest.raises(bench.BenchError):
        bench.model_bench.read_log(log, log.name)
