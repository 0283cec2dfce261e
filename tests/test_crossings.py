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
