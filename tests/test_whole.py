# ============================================================================
# test_whole.py   Whole-circuit bench figures from logic log lines
# ============================================================================
import pytest

from snipt import whole

CALIBRATED = "snipt calibrated time_ns=612.500 n0=5 n50=914 lsb_q=225280"


def reading(result_ps, code=200, lsb_q=225280, overrange=0, underrange=0):
    return (f"snipt reading time_ns=900.000 raw_code={code} result_ps={result_ps} lsb_q={lsb_q}"
            f" offset_code=5 overrange={overrange} underrange={underrange}")


def log(*lines):
    return "\n".join(("Circuit: SNIPT whole", "noise from ngspice") + lines) + "\n"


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
    path.write_text(log(CALIBRATED, reading(10110), reading(20110)))
    assert whole.main(["whole", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["interval_error_lsb"]) == 0
    assert float(lines["offset_ps"]) == 110
