# ============================================================================
# test_whole.py   Whole-circuit bench figures from logic log lines
# ============================================================================
import pytest

from snipt import range as snipt_range
from snipt import whole

CALIBRATED = "snipt calibrated time_ns=612.500 n0=5 n50=914 lsb_q=225280"


def reading(result_ps, code=200, lsb_q=225280, overrange=0, underrange=0):
    return (f"snipt reading time_ns=900.000 raw_code={code} result_ps={result_ps} lsb_q={lsb_q}"
            f" offset_code=5 overrange={overrange} underrange={underrange}")


def log(*lines):
    return "\n".join(("Circuit: SNIPT whole", "noise from ngspice") + lines) + "\n"


def late(**levels):
    """ngspice measure lines of the late-edge probes, every one in place unless given."""
    values = {"late_static_arm": 0.001, "late_static_static": 1.799, "late_static_hold": 0.0,
              "late_read_hold": 1.8, "late_read_precharge": 0.002, "late_started": 1.8,
              "late_stopped": 1.79, "late_vdd": 1.8, **levels}
    return [f"{name:<20}=  {value}" if isinstance(value, str) else f"{name:<20}=  {value:.6e}"
            for name, value in values.items()]


def interval(ps=10000):
    """ngspice measure line of the interval between the two readings."""
    return f"interval_ps         =  {ps:.5e}"


def test_error_and_offset():
    result = whole.figures(whole.events(log(CALIBRATED, reading(10110), reading(20275))))
    lsb = 225280 / 4096
    assert result["lsb_ps"] == pytest.approx(55.0)
    assert result["interval_error_lsb"] == pytest.approx(165 / lsb)
    assert result["offset_ps"] == 110


def test_short_interval_gives_the_same_magnitude():
    result = whole.figures(whole.events(log(CALIBRATED, reading(10110), reading(19945))))
    assert result["interval_error_lsb"] == pytest.approx(165 / 55.0)


def test_readings_before_the_last_calibration_are_ignored():
    text = log(CALIBRATED, reading(1), reading(2), CALIBRATED.replace("612.500", "2000.000"),
               reading(9900), reading(19900))
    result = whole.figures(whole.events(text))
    assert result["interval_error_lsb"] == pytest.approx(0)
    assert result["offset_ps"] == -100


def test_sample_lines_are_read():
    line = "snipt sample time_ns=1234.000 mode=pin phase=00e0 q=3 q_half=1 count=0 f=7 code=56"
    assert whole.events(line) == [("sample", {"time_ns": 1234.0, "mode": "pin", "phase": "00e0", "q": 3,
                                              "q_half": 1, "count": 0, "f": 7, "code": 56})]


@pytest.mark.parametrize("text", [
    log(reading(10000), reading(20000)),
    log(CALIBRATED, reading(10000)),
    log(CALIBRATED, reading(10000), reading(20000, overrange=1)),
    log(CALIBRATED, reading(10000, underrange=1), reading(20000)),
    log(CALIBRATED, reading(10000), reading(20000, lsb_q=225000)),
    log(CALIBRATED.replace("lsb_q=225280", "lsb_q=0"), reading(0, lsb_q=0), reading(0, lsb_q=0)),
])
def test_incomplete_runs_fail(text):
    with pytest.raises(whole.LogError):
        whole.figures(whole.events(text))


@pytest.mark.parametrize("line", [
    "snipt reading time_ns=900.000 raw_code=200 result_ps=10000",
    "snipt calibrated time_ns=1 n0=-5 n50=914 lsb_q=1",
    "snipt launched",
])
def test_garbled_lines_fail(line):
    with pytest.raises(whole.LogError):
        whole.events(log(CALIBRATED, line))


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert whole.main(["whole", str(tmp_path / "run.log")]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(CALIBRATED, reading(10110), reading(20110), interval(), *late(late_stopped=0.1)))
    assert whole.main(["whole", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["interval_error_lsb"]) == 0
    assert float(lines["offset_ps"]) == 110
    assert float(lines["late_captures_lost"]) == 1
    assert float(lines["late_edges_misplaced"]) == 0


def test_main_fails_without_late_probes(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(CALIBRATED, reading(10110), reading(20110), interval()))
    assert whole.main(["whole", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_the_interval(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(CALIBRATED, reading(10110), reading(20110), *late()))
    assert whole.main(["whole", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_range_reading_against_its_own_interval(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(CALIBRATED, reading(10110), reading(1000330), interval(990000)))
    assert snipt_range.main(["range", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["interval_error_lsb"]) == pytest.approx(220 / 55.0)
    assert float(lines["offset_ps"]) == 110


def test_range_fails_without_the_interval_or_a_reading(tmp_path, capsys):
    path = tmp_path / "run.log"
    for text in (log(CALIBRATED, reading(10110), reading(1000330)),
                 log(CALIBRATED, reading(10110), interval(990000)),
                 interval(990000).replace("9.9", "x")):
        path.write_text(text)
        assert snipt_range.main(["range", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_late_edges_in_place_lose_nothing():
    assert whole.late_edges(log(*late()), 1.8) == {"late_edges_misplaced": 0, "late_captures_lost": 0}


@pytest.mark.parametrize("levels, misplaced, lost", [
    ({"late_started": 0.2}, 0, 1),
    ({"late_stopped": 0.2}, 0, 1),
    ({"late_started": 0.0, "late_stopped": 0.89}, 0, 2),
    ({"late_static_arm": 1.8}, 1, 0),
    ({"late_static_static": 0.0}, 1, 0),
    ({"late_static_hold": 1.8}, 1, 0),
    ({"late_read_hold": 0.0}, 1, 0),
    ({"late_read_precharge": 1.8, "late_read_hold": 0.0, "late_started": 0.0}, 2, 1),
])
def test_late_edges_count_each_miss(levels, misplaced, lost):
    result = whole.late_edges(log(*late(**levels)), 1.8)
    assert result == {"late_edges_misplaced": misplaced, "late_captures_lost": lost}


def test_late_edges_judge_against_the_corner_supply():
    # 0.85 V is high at 1.62 V (threshold 0.81 V) and low at 1.8 V (threshold 0.9 V)
    assert whole.late_edges(log(*late(late_started=0.85)), 1.62)["late_captures_lost"] == 0
    assert whole.late_edges(log(*late(late_started=0.85)), 1.8)["late_captures_lost"] == 1


def test_a_probe_printed_twice_fails():
    # A second analysis (ngspice running the deck again) prints every probe twice
    with pytest.raises(whole.LogError):
        whole.late_edges(log(*late(), *late()), 1.8)


@pytest.mark.parametrize("text", [
    log(*late()[1:]),
    log(*late(late_stopped="failed")),
    log(*late(late_read_hold="1.8e+00,")),
])
def test_late_edges_fail_on_missing_or_failed_probes(text):
    with pytest.raises(whole.LogError):
        whole.late_edges(text, 1.8)


def test_late_edges_fail_without_a_supply():
    with pytest.raises(whole.LogError):
        whole.late_edges(log(*late()), 0.0)
