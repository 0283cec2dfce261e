# ============================================================================
# test_ring.py   Ring bench figures on synthetic rings
# ============================================================================
import numpy as np
import pytest

from snipt import ring
from snipt.measure import MeasureError
from ring_signals import Ring, write

TP = 50e-12


def test_clean_ring():
    result = ring.figures(Ring(TP).columns())
    assert result["lsb_ps"] == pytest.approx(50, abs=0.1)
    assert result["spacing_mismatch_pct"] == pytest.approx(0, abs=0.5)
    assert result["faults"] == 0
    # enable back at firing + 7 tp, next input at firing + 15 tp
    assert result["selfcharge_slack_ps"] == pytest.approx(8 * 50, abs=0.5)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_slower_ring_is_not_taken_for_a_faster_one():
    result = ring.figures(Ring(2 * TP).columns())
    assert result["lsb_ps"] == pytest.approx(100, abs=0.1)


def test_doubled_firing_is_one_fault():
    case = Ring(TP)
    case.extra[5] = [case.firing(5, 1) + 8 * TP]
    assert ring.figures(case.columns())["faults"] == 1


def test_missed_firing_is_one_fault():
    case = Ring(TP)
    case.missing.add((9, 2))
    assert ring.figures(case.columns())["faults"] == 1


def test_firing_before_start_is_one_fault():
    case = Ring(TP)
    case.extra[4] = [case.start - 300e-12]
    assert ring.figures(case.columns())["faults"] == 1


def test_late_enable_is_a_fault_with_negative_slack():
    case = Ring(TP)
    case.late[(6, 2)] = 9 * TP
    result = ring.figures(case.columns())
    assert result["faults"] == 1
    assert result["selfcharge_slack_ps"] == pytest.approx(-1 * 50, abs=0.5)


def test_least_slack_is_picked_in_either_order():
    for first, second in ((2 * TP, 5 * TP), (5 * TP, 2 * TP)):
        case = Ring(TP)
        case.late[(3, 1)] = first
        case.late[(11, 2)] = second
        assert ring.figures(case.columns())["selfcharge_slack_ps"] == pytest.approx(3 * 50, abs=0.5)


def test_dead_ring_misses_every_firing():
    case = Ring(TP)
    case.missing = {(element, revolution) for element in range(16) for revolution in range(8)}
    assert ring.figures(case.columns())["faults"] == 48


def test_short_bench_fails_for_a_ring_inside_the_limit():
    with pytest.raises(MeasureError):
        ring.figures(Ring(TP, revolutions=2.5).columns())


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "ring.dat"
    write(path, Ring(TP).columns(step=2e-12))
    assert ring.main(["ring", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["lsb_ps"]) == pytest.approx(50, abs=0.1)
    assert int(float(lines["faults"])) == 0


def test_main_fails_on_missing_file_and_prints_nothing(tmp_path, capsys):
    assert ring.main(["ring", str(tmp_path / "absent.dat")]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_missing_column(tmp_path, capsys):
    columns = Ring(TP).columns(step=2e-12)
    del columns["en_p7"]
    path = tmp_path / "ring.dat"
    write(path, columns)
    assert ring.main(["ring", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_slow_first_revolution_is_not_a_fault():
    # The first revolution after Start is 10% slower than the steady ring.
    case = Ring(TP)
    steady = case.firing
    case.firing = lambda element, revolution: steady(element, revolution) + (
        0.1 * TP * min(element, 16) if revolution == 0 else 1.6 * TP)
    assert ring.figures(case.columns())["faults"] == 0


def test_first_revolution_mismatch_is_not_diluted():
    # link 4 -> 5 is 20% long in the first revolution only
    case = Ring(TP)
    steady = case.firing
    case.firing = lambda element, revolution: steady(element, revolution) + (
        0.2 * TP if revolution > 0 or element > 4 else 0)
    result = ring.figures(case.columns())
    first = 100 * 0.2 / (1 + 0.2 / 16)
    assert result["first_revolution_mismatch_pct"] == pytest.approx(first, rel=0.02)
    assert result["spacing_mismatch_pct"] < first / 3


def test_firing_out_of_ring_order_is_a_fault_and_still_measured():
    case = Ring(TP)
    steady = case.firing
    swap = {2: 3, 3: 2}
    case.firing = lambda element, revolution: steady(swap.get(element, element) if revolution == 1 else element,
                                                     revolution)
    result = ring.figures(case.columns())
    assert result["faults"] == 1
    assert result["lsb_ps"] == pytest.approx(50, abs=0.5)
    # spacing comes from the firings in ring order, which end at the swap
    assert result["spacing_mismatch_pct"] == pytest.approx(0, abs=0.5)


def test_ring_slower_than_the_limit_owes_its_unseen_firings():
    # 250 ps elements: elements 0 to 7 of the second revolution fire before Stop
    case = Ring(250e-12, revolutions=1.45)
    result = ring.figures(case.columns(step=4e-12))
    assert result["lsb_ps"] == pytest.approx(250, abs=1)
    assert result["faults"] == 16 + 8
