# ============================================================================
# test_logic_smoke.py   Icarus smoke run of snipt_logic through its wrapper
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The testbench and wrapper carry `timescale, so they go ahead of the RTL.
SOURCES = [
    ROOT / "tests" / "rtl" / "snipt_logic_tb.sv",
    ROOT / "benches" / "snipt_cosim.sv",
] + sorted((ROOT / "rtl").glob("*.sv"))

DIVIDEND = 50000 * 4096
SPAN_EXPECTED = 909
SPAN_TOLERANCE = 2
LSB_TOLERANCE = 3

SAMPLE = re.compile(
    r"^snipt sample time_ns=\d+\.\d{3} mode=(cal_n0|cal_n50|pin) phase=[0-9a-f]{4} "
    r"q=\d+ q_half=[01] count=\d+ f=\d+ code=\d+$"
)
CALIBRATED = re.compile(
    r"^snipt calibrated time_ns=\d+\.\d{3} n0=(\d+) n50=(\d+) lsb_q=(\d+)$"
)
READING = re.compile(
    r"^snipt reading time_ns=\d+\.\d{3} raw_code=(\d+) result_ps=(\d+) lsb_q=(\d+) "
    r"offset_code=(\d+) overrange=([01]) underrange=([01])$"
)
ERROR = re.compile(r"error|sorry", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def smoke_log(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; the clock gate needs the kit's cell models"
    cell_models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cell_files = [cell_models / "primitives.v", cell_models / "sky130_fd_sc_hd.v"]
    for path in cell_files:
        assert path.is_file(), f"{path} is missing"

    build = tmp_path_factory.mktemp("snipt_smoke")
    image = build / "snipt_logic_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "snipt_logic_tb", "-o", str(image)]
        + [str(source) for source in SOURCES + cell_files],
        cwd=build, capture_output=True, text=True,
    )
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    simulation = subprocess.run(
        ["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True,
    )
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    return compile_run.stdout + compile_run.stderr + simulation.stdout + simulation.stderr


def lines_matching(log, pattern):
    return [pattern.match(line) for line in log.splitlines() if pattern.match(line)]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def test_no_error_lines(smoke_log):
    errors = [line for line in smoke_log.splitlines() if ERROR.search(line)]
    assert not errors, "\n".join(errors)


def test_testbench_passed(smoke_log):
    lines = smoke_log.splitlines()
    assert "tb finished failures=0" in lines
    assert "PASS" in lines


def test_sample_lines(smoke_log):
    modes = [match.group(1) for match in lines_matching(smoke_log, SAMPLE)]
    assert modes[:3] == ["cal_n0", "cal_n50", "pin"], modes
    assert modes.count("cal_n0") == 3 and modes.count("cal_n50") == 2
    assert modes.count("pin") == 5


def test_calibration(smoke_log):
    calibrations = lines_matching(smoke_log, CALIBRATED)
    assert len(calibrations) == 2
    for match in calibrations:
        n0, n50, lsb_q = (int(value) for value in match.groups())
        assert abs(n50 - n0 - SPAN_EXPECTED) <= SPAN_TOLERANCE
        assert lsb_q == DIVIDEND // (n50 - n0)


def test_readings(smoke_log):
    readings = [tuple(int(value) for value in match.groups())
                for match in lines_matching(smoke_log, READING)]
    assert len(readings) == 5

    short, long, no_stop, stop_first, repeat = readings
    lsb_q = short[2]
    difference = long[1] - short[1]
    assert abs(difference - 10000) * 4096 <= LSB_TOLERANCE * lsb_q, difference
    assert short[4:] == (0, 0) and long[4:] == (0, 0)
    assert no_stop[4] == 1
    assert stop_first[5] == 1 and stop_first[1] == 0
    assert repeat[:2] == short[:2]
