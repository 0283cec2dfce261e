# ============================================================================
# test_crossings.py   Gathering the crossing logs into the docs table
# ============================================================================
# tests/cases/crossings holds one log of signoff sim, written by a run of the
# latch and element chain benches at tt, 1.62 V, 85 C.
import shutil
from pathlib import Path

import pytest

from snipt import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def test_real_log_gives_its_figures_and_netlists():
    found, netlists = crossings.read_log(CASES / "tt_1v62V_85C.log")
    assert [(bench, point) for bench, point, _ in found] == [
        ("latch_hold_tb", "tt temp=85.0 vdd=1.62"), ("element_chain_tb", "tt temp=85.0 vdd=1.62")]
    assert found[0][2]["held_pct"] == "98.253"
    assert found[1][2]["delay_ps"] == "76.995"
    assert netlists.startswith("Schematic of sky130_fd_sc_hd__buf_2")


def test_document_has_a_line_per_run_and_point(tmp_path):
    shutil.copy(CASES / "tt_1v62V_85C.log", tmp_path)
    (tmp_path / "passives.log").write_text(
        "ring ss: lsb_ps=120.7, faults=0\n"
        "ring ss_rc_low: lsb_ps=120.7, faults=0\n"
        "Not a sign-off. Schematic of bus_driver; runs in x\n")
    text = crossings.document(tmp_path)
    assert "   * - passives\n     - ss_rc_low\n     - 120.7\n     - 0\n     - not printed" in text
    assert "- passives: Schematic of bus_driver" in text
    assert "     - tt temp=85.0 vdd=1.62\n     - 98.253" in text


def test_failed_bench_keeps_its_line(tmp_path):
    (tmp_path / "ss_1v62V_85C.log").write_text(
        "whole ss temp=85.0 vdd=1.62: failed (ngspice ended with code 1)\n")
    text = crossings.document(tmp_path)
    assert "     - failed: failed (ngspice ended with code 1)" in text


@pytest.mark.parametrize("text", ["", "noise only\n", "Not a sign-off. Schematic of x\n"])
def test_log_without_a_bench_line_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.document(tmp_path)


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("ring tt: lsb_ps=73.1, faults\n")
    with pytest.raises(crossings.CrossingError):
        crossings.document(tmp_path)


def test_empty_folder_fails_and_prints_nothing(tmp_path, capsys):
    assert crossings.main(["crossings", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_mismatch_point_and_cut_list_are_read(tmp_path):
    folder = tmp_path / "tt_1v8V_85C" / "spec" / "tspc_div8_tb" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("low_count_error     =  0.00000e+00\n"
                                    "high_hold_error     =  1.19149e-04\n"
                                    "high_count_error    =  1.00000e+00 from=  2.5e-08\n")
    (tmp_path / "tt_1v8V_85C.log").write_text(
        "ring tt temp=85.0 vdd=1.8: lsb_ps=72.187, faults=0\n"
        "ring tt temp=85.0 vdd=1.8 mismatch: lsb_ps=71.982..72.49(sigma 0.245), faults=0\n"
        "tspc_div8_tb tt: count_error=0, power_mw=0.34063 and 40 more\n")
    found, _ = crossings.read_log(tmp_path / "tt_1v8V_85C.log")
    assert [point for _, point, _ in found] == [
        "tt temp=85.0 vdd=1.8", "tt temp=85.0 vdd=1.8 mismatch", "tt"]
    assert found[1][2]["lsb_ps"] == "71.982..72.49(sigma 0.245)"
    assert found[2][2]["power_mw"] == "0.34063"
    assert found[2][2]["high_count_error"] == "1.00000e+00"
    assert found[2][2]["low_count_error"] == "0.00000e+00"
    assert found[2][2]["high_hold_error"] == "1.19149e-04"
    assert "low_hold_error" not in found[2][2]
    assert found[2][2]["count_error"] == "0"


def test_cut_list_without_its_run_folder_fails(tmp_path):
    (tmp_path / "ss_1v62V_85C.log").write_text(
        "tspc_div8_tb ss temp=85.0 vdd=1.62: count_error=0, power_mw=0.2 and 40 more\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(tmp_path / "ss_1v62V_85C.log")


def test_cut_list_reads_the_folder_of_its_point(tmp_path):
    folder = tmp_path / "ss_1v62V_85C" / "spec" / "tspc_div8_tb" / "ss_temp_85.0_vdd_1.62"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("high_count_error    =  2.00000e+00\n")
    (tmp_path / "ss_1v62V_85C.log").write_text(
        "tspc_div8_tb ss temp=85.0 vdd=1.62: count_error=0, power_mw=0.2 and 40 more\n")
    found, _ = crossings.read_log(tmp_path / "ss_1v62V_85C.log")
    assert found[0][2]["high_count_error"] == "2.00000e+00"


def test_passive_crossing_equal_to_its_corner_is_not_applicable(tmp_path):
    (tmp_path / "passives.log").write_text(
        "ring ss: lsb_ps=120.69, faults=0\n"
        "ring ss_rc_low: lsb_ps=120.69, faults=0\n"
        "ring ff: lsb_ps=53.711, faults=0\n"
        "ring ff_rc_high: lsb_ps=52.0, faults=0\n")
    text = crossings.document(tmp_path)
    assert "- ring ss_rc_low: not applicable, every figure equals ss" in text
    assert "- ring ff_rc_high: differs from ff" in text
