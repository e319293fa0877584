"""Directed tests of the search controller in Icarus and Verilator."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "controller.sv"
BENCH = ROOT / "tests" / "controller" / "tb_controller.sv"
RESET_BENCH = ROOT / "tests" / "controller" / "tb_reset.sv"

CASES = [
    "timeline of a calibrated and a reused-window measurement",
    "normal positive skew",
    "normal negative skew",
    "CAL low reuses the window",
    "CAL high searches again",
    "search over every reference position",
    "missing reference gives CAL_ERR",
    "over-range pulse gives RANGE_ERR",
    "under-range pulse gives RANGE_ERR",
    "stuck-high thermometer gives RANGE_ERR",
    "bubble at T10 ignored",
    "bubble at T15 ignored",
    "t = 1 kept",
    "offsets at the window boundary leave CAL_ERR low",
    "no pulses at all gives CAL_ERR",
    "good window before a dead path",
    "no pulses with the window reused gives both flags",
    "dead data and clock in window 1 gives RANGE_ERR",
    "RANGE_ERR below code 12 and not at it",
    "PHASE announces each pulse at the rise before it, CAL high",
    "PHASE announces each pulse at the rise before it, CAL low",
    "GO held high for 20 periods keeps DONE",
]

RESET_CASES = [
    "reset with the clock stopped",
    "idle window and flags after reset",
    "reset held with the clock running",
    "GO ignored under reset",
    "outputs during a measurement",
    "reset in the middle of a measurement",
    "measurement abandoned by reset",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd, timeout=300):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def icarus(sources, workdir):
    image = workdir / "bench.vvp"
    run([tool("iverilog"), "-g2012", "-o", image, *sources], workdir)
    return run([tool("vvp"), "-n", image], workdir)


def signoff_bench(mode, workdir):
    """The command that signoff runs for the controller rows, in a folder of its own."""
    tool("verilator" if mode == "bench" else "iverilog")
    result = subprocess.run(["bash", ROOT / "benches" / "controller.sh", mode], cwd=ROOT, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "SIGNOFF_DIR": str(workdir)})
    if result.returncode != 0:
        pytest.fail(f"controller.sh {mode} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, f"expected one '{name} = N' line, got {values}"
    return int(values[0])


def assert_all_pass(output, cases):
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    for case in cases:
        assert f"PASS {case}" in output.splitlines(), f"case did not run: {case}"


def test_directed_icarus(tmp_path):
    output = icarus([CONTROLLER, BENCH], tmp_path)
    assert_all_pass(output, CASES)
    assert figure(output, "failures") == 0
    assert figure(output, "checks") > 600


def test_directed_verilator(tmp_path):
    output = signoff_bench("bench", tmp_path)
    assert_all_pass(output, CASES)
    assert figure(output, "failures") == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    output = signoff_bench("reset", tmp_path)
    assert_all_pass(output, RESET_CASES)
    assert figure(output, "unknown_outputs") == 0


# Each mutant is a deliberate bug in a copy of the controller, which the benches must catch.
MUTANTS = {
    "skew sign": ("SKEW       <= 6'(code - CODE_DATA);", "SKEW       <= 6'(CODE_DATA - code);"),
    "bubble rule": ("cleaned[j] = therm[j] & (therm[j-1] | therm[j+1]);", "cleaned[j] = therm[j];"),
    "T[0] taken as 0": ("assign therm = {1'b0, T, 1'b1};", "assign therm = {1'b0, T, 1'b0};"),
    "under-range flag": ("(count == 4'd0) || (count == 4'd15) || (code < 7'd12);",
                         "(count == 4'd15) || (code < 7'd12);"),
    "no floor at 1.5q": (" || (code < 7'd12);", ";"),
    "floor at 1q": ("(code < 7'd12)", "(code < 7'd8)"),
    "floor at 2q": ("(code < 7'd12)", "(code < 7'd16)"),
    "PHASE on the falling edge": ("always_ff @(posedge CLK or negedge RST_N) begin\n        if (!RST_N) begin\n            PHASE",
                                  "always_ff @(negedge CLK or negedge RST_N) begin\n        if (!RST_N) begin\n            PHASE"),
    "PHASE a period late": ("assign announced = following(state, GO && !go_seen, CAL);",
                            "assign announced = state;"),
    "second search step": ("window_next = {above, 2'b10};", "window_next = {above, 2'b01};"),
    "GO taken as a level": ("assign start = go_seen && !go_before;", "assign start = go_seen;"),
    "CAL_ERR at t 4 to 11": ("(count < 4'd3) || (count > 4'd12)", "(count < 4'd4) || (count > 4'd11)"),
    "window 0 not flagged": (" || (window == 3'd0);", ";"),
    "first window at the fall": ("assign SEL = preselect ? 8'b0001_0000 : sel_held;", "assign SEL = sel_held;"),
    "first window held on": ("preselect <= (announced == SEARCH1);", "preselect <= preselect | (announced == SEARCH1);"),
}


def mutant(tmp_path, original, replacement):
    source = CONTROLLER.read_text()
    assert source.count(original) == 1, f"mutation site not found: {original}"
    path = tmp_path / "controller.sv"
    path.write_text(source.replace(original, replacement))
    return path


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_mutant(tmp_path, name):
    original, replacement = MUTANTS[name]
    output = icarus([mutant(tmp_path, original, replacement), BENCH], tmp_path)
    assert figure(output, "failures") > 0


def test_reset_bench_catches_missing_reset(tmp_path):
    path = mutant(tmp_path, "            CAL_ERR    <= 1'b0;\n            DONE       <= 1'b0;\n        end else",
                  "            DONE       <= 1'b0;\n        end else")
    output = icarus([path, RESET_BENCH], tmp_path)
    assert figure(output, "unknown_outputs") > 0
