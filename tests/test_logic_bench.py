# ============================================================================
# test_logic_bench.py   Logic testbench logs and figures
# ============================================================================
import pytest

from snipt import logic

CASES = ("calibration_after_reset", "wavefront_14", "datapath_quiet_in_run")


def log(*lines, scenario="main", mask="0", done=None):
    """A testbench log with every case passing unless the lines say otherwise."""
    body = list(lines) or [f"logic case scenario={scenario} name={name} result=pass" for name in CASES]
    bits = bin(int(mask, 16)).count("1")
    if done is None:
        failed = sum(line.endswith("result=fail") for line in body)
        done = f"cases={sum(' result=' in line for line in body)} failed={failed}"
    return "\n".join([
        "VCD info: nothing dumped",
        *body,
        f"logic unknowns scenario={scenario} bits={bits} mask={mask} samples=1408",
        f"logic done scenario={scenario} {done}",
        "tests/rtl/snipt_logic_bench.sv:787: $finish called at 30050000000 (1fs)",
    ]) + "\n"


FAILING = [
    "logic case scenario=main name=calibration_after_reset result=pass",
    "logic check scenario=main case=wavefront_14 time_ns=1950.000 raw_code is 111, expected 79",
    "logic check scenario=main case=wavefront_14 time_ns=1950.000 result_ps is 6432, expected 4093",
    "logic case scenario=main name=wavefront_14 result=fail",
    "logic case scenario=main name=datapath_quiet_in_run result=pass",
]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_passing_log():
    result = logic.read_log(log(), "main", CASES)
    assert result["unknowns"] == 0
    assert all(passed and not messages for passed, messages in result["cases"].values())


def test_failing_case_keeps_its_checks():
    result = logic.read_log(log(*FAILING), "main", CASES)
    passed, messages = result["cases"]["wavefront_14"]
    assert not passed
    assert messages == ["1950.000 ns: raw_code is 111, expected 79", "1950.000 ns: result_ps is 6432, expected 4093"]
    assert result["cases"]["calibration_after_reset"] == (True, [])


def test_figures_count_failed_cases_and_unknown_bits():
    results = {
        "main": logic.read_log(log(*FAILING, mask="6"), "main", CASES),
        "reset": logic.read_log(log(scenario="reset", mask="3"), "reset", CASES),
    }
    assert logic.figures(results) == {"failures": 1, "reset_unknowns": 3}


@pytest.mark.parametrize("masks, bits", [(("1", "400"), 2), (("400", "1"), 2), (("ff", "f0"), 8), (("0", "0"), 0)])
def test_unknown_bits_are_a_union_in_either_order(masks, bits):
    results = {scenario: logic.read_log(log(scenario=scenario, mask=mask), scenario, CASES)
               for scenario, mask in zip(("reset", "main"), masks)}
    assert logic.figures(results)["reset_unknowns"] == bits


def test_unknown_outputs_are_named_from_the_low_bit():
    assert logic.OUTPUT_BITS == 85
    assert logic.unknown_outputs(1) == ["offset_code"]
    assert logic.unknown_outputs(1 << 84) == ["precharge"]
    assert logic.unknown_outputs((1 << 10) | (1 << 30)) == ["lsb_q", "raw_code"]


def test_report_prints_both_figures():
    results = {
        "main": logic.read_log(log(*FAILING), "main", CASES),
        "reset": logic.read_log(log(scenario="reset", mask="100"), "reset", CASES),
    }
    text = logic.report(results, logic.figures(results))
    lines = text.splitlines()
    assert lines[-2:] == ["failures = 1", "reset_unknowns = 1"]
    assert any("wavefront_14" in line and line.endswith("FAIL") for line in lines)
    assert "outputs with unknown bits: offset_code" in text


# ----------------------------------------------------------------------------
# Incomplete or garbled logs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    log().replace("logic done scenario=main cases=3 failed=0\n", ""),
    "\n".join(line for line in log().splitlines() if not line.startswith("logic unknowns")),
    log(*FAILING[:1], *FAILING[4:]),
    log(*FAILING, "logic case scenario=main name=wavefront_15 result=pass"),
    log(*FAILING, FAILING[0]),
    log(*FAILING, done="cases=3 failed=0"),
    log(*FAILING[:1], FAILING[3], FAILING[4]),
    log(*FAILING[:3], FAILING[3].replace("fail", "pass"), FAILING[4]),
    log().replace("bits=0", "bits=1"),
    log().replace("scenario=main name=wavefront_14", "scenario=reset name=wavefront_14"),
    log("logic watchdog scenario=main time_ns=100000.000 case=enable_low"),
    log() + "ERROR: snipt_logic_bench.sv:40: assertion\n",
    log() + "FATAL: snipt_core_model: cannot open nokit.delays\n",
])
def test_incomplete_logs_fail(text):
    with pytest.raises(logic.LogError):
        logic.read_log(text, "main", CASES)


@pytest.mark.parametrize("line", [
    "logic case scenario=main name=wavefront_14 result=maybe",
    "logic done scenario=main cases=three failed=0",
    "logic unknowns scenario=main bits=0 mask=zz samples=1",
    "logic check scenario=main case=wavefront_14 raw_code is 111",
    "logic launched",
])
def test_garbled_lines_fail(line):
    with pytest.raises(logic.LogError):
        logic.read_log(log() + line + "\n", "main", CASES)


def test_figures_need_the_reset_scenario():
    with pytest.raises(logic.LogError):
        logic.figures({"main": logic.read_log(log(), "main", CASES)})


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def test_missing_sources_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.LogError):
        logic.sources(tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.LogError):
        logic.sources(logic.ROOT)


def test_main_fails_without_its_sources(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    assert logic.main(["logic", str(tmp_path / "out")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_testbench_compiles(tmp_path):
    image = logic.build(logic.ROOT, tmp_path)
    assert image.stat().st_size > 0
