# ============================================================================
# test_model_rtl.py   Behavioural model in Icarus against its code record
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from snipt import code_density

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "snipt_model.sv"
DECODER = ROOT / "rtl" / "snipt_decoder.sv"
COUNTER = ROOT / "rtl" / "snipt_counter.sv"
UNEVEN = ROOT / "tests" / "cases" / "model" / "uneven_delays.txt"
READING = re.compile(r"reading (\S+) ([0-9a-f]{4}) (\d) ([01]) (\d+) (\d+)")


def compile_bench(tmp_path, name, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = tmp_path / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return binary


def run(binary, *plusargs):
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=600)


def delays_with_lags(tmp_path, latch_lag, divider_lag):
    path = tmp_path / "delays.txt"
    path.write_text(UNEVEN.read_text() + f"latch_lag {latch_lag}\ndivider_lag {divider_lag}\n")
    return path


def code_record(tmp_path, delays):
    binary = compile_bench(tmp_path, "code_density", [ROOT / "model" / "code_density_tb.sv", MODEL, DECODER])
    codes = tmp_path / "codes.txt"
    done = run(binary, f"+snipt_delays={delays}", f"+codes={codes}")
    assert done.returncode == 0, done.stdout + done.stderr
    return code_density.read(codes)


def readings(tmp_path, delays, stops_ns):
    binary = compile_bench(tmp_path, "freeze", [ROOT / "model" / "freeze_tb.sv", MODEL, DECODER, COUNTER])
    stops = tmp_path / "stops.txt"
    stops.write_text("".join(f"{stop:.9f}\n" for stop in stops_ns))
    done = run(binary, f"+snipt_delays={delays}", f"+stops={stops}")
    assert done.returncode == 0, done.stdout + done.stderr
    found = [READING.fullmatch(line) for line in done.stdout.splitlines() if line.startswith("reading")]
    assert all(found) and len(found) == len(stops_ns), done.stdout
    return [(int(m.group(2), 16), int(m.group(3)), int(m.group(4)), int(m.group(5)), int(m.group(6)))
            for m in found]


def wavefront(phase):
    """Last element of the run of evaluated elements, as the decoder finds it."""
    for element in range(16):
        if phase >> element & 1 and not phase >> ((element + 1) % 16) & 1:
            return element
    raise AssertionError(f"no wavefront in {phase:04x}")


# Stop grid points next to the wavefront's passage through element 15, where
# the lags set apart make the divider and the latch disagree, and some in the
# middle of codes elsewhere.
def chosen_points(record, revolutions=3, reach=8, middles=12):
    codes = record.expanded()
    starts = np.flatnonzero(np.diff(codes)) + 1
    wraps = [start for start in starts if codes[start] % 16 == 0 and codes[start] > 40][:revolutions]
    assert len(wraps) == revolutions
    points = [point for wrap in wraps for point in range(wrap - reach, wrap + reach + 1)]
    rng = np.random.default_rng(7)
    for index in rng.choice(len(starts) // 20, middles, replace=False):
        points.append(int(starts[index] + 16))
    return sorted(points)


@pytest.mark.parametrize("latch_lag, divider_lag", [(3, 3), (2, 9), (9, 2)])
def test_real_stops_read_the_code_record(tmp_path, latch_lag, divider_lag):
    delays = delays_with_lags(tmp_path, latch_lag, divider_lag)
    record = code_record(tmp_path, delays)
    points = chosen_points(record)
    stops_ns = [point * record.grid_ps / 1000 for point in points]
    expected = record.expanded()[points]
    found = readings(tmp_path, delays, stops_ns)
    assert [code for *_, code in found] == list(expected)

    # Readings whose divider count and latched wavefront disagree in parity
    corrected = 0
    for phase, q, q_half, count, code in found:
        raw = 16 * (count * 8 + q) + (wavefront(phase) + 1) % 16
        corrected += raw != code
    if latch_lag == divider_lag:
        assert corrected == 0
    else:
        assert corrected > 0


def test_code_record_follows_the_delays(tmp_path):
    record = code_record(tmp_path, delays_with_lags(tmp_path, 3, 3))
    codes, widths = code_density.density(record)
    widths_ps = widths * record.grid_ps
    text = UNEVEN.read_text()
    mean = {}
    for element in range(16):
        n = float(re.search(rf"^n_edge\s+{element}\s+(\S+)", text, re.M).group(1))
        p = float(re.search(rf"^p_edge\s+{element}\s+(\S+)", text, re.M).group(1))
        mean[element] = (n + p) / 2
    # Code 16 C + e + 1 lasts from element e's input to element e+1's input,
    # which is element e's own mean delay.
    for code, width in zip(codes[20:200], widths_ps[20:200]):
        element = (code - 1) % 16
        assert width == pytest.approx(mean[element], abs=record.grid_ps)


@pytest.mark.parametrize("text", [
    "n_edge 0 70\nbogus 5\n",
    "n_edge 0\n",
    "n_edge 16 70\n",
    "n_edge 0 abc\n",
    "stop_path -3\n",
    "p_edge 3 0\n",
])
def test_garbled_delays_stop_the_model(tmp_path, text):
    delays = tmp_path / "delays.txt"
    delays.write_text(text)
    binary = compile_bench(tmp_path, "code_density", [ROOT / "model" / "code_density_tb.sv", MODEL, DECODER])
    done = run(binary, f"+snipt_delays={delays}", f"+codes={tmp_path / 'codes.txt'}")
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr


def test_missing_delays_file_stops_the_model(tmp_path):
    binary = compile_bench(tmp_path, "code_density", [ROOT / "model" / "code_density_tb.sv", MODEL, DECODER])
    done = run(binary, f"+snipt_delays={tmp_path / 'none.txt'}", f"+codes={tmp_path / 'codes.txt'}")
    assert done.returncode != 0
