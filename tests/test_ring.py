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
    assert result["start_path_ps"] == pytest.approx(200, abs=0.5)
    assert result["stop_path_ps"] == pytest.approx(200 + 16 * 50 + 3 * 50, abs=0.5)
    assert result["freeze_margin_ps"] == pytest.approx(3 * 50, abs=0.5)
    assert result["freeze_margin_tp"] == pytest.approx(3, abs=0.01)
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


@pytest.mark.parametrize("column", ["en_p7", "enable"])
def test_main_fails_on_missing_column(tmp_path, capsys, column):
    columns = Ring(TP).columns(step=2e-12)
    del columns[column]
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


def test_firing_out_of_ring_order_is_a_fault_and_still_measured():
    case = Ring(TP)
    steady = case.firing
    swap = {2: 3, 3: 2}
    case.firing = lambda element, revolution: steady(swap.get(element, element) if revolution == 2 else element,
                                                     revolution)
    result = ring.figures(case.columns())
    assert result["faults"] == 1
    assert result["lsb_ps"] == pytest.approx(50, abs=0.5)
    # spacing comes from the firings in ring order, which end at the swap
    assert result["spacing_mismatch_pct"] == pytest.approx(0, abs=0.5)


def test_ring_slower_than_the_limit_owes_its_unseen_firings():
    # 250 ps elements: elements 0 to 5 of the second revolution fire ahead of
    # the two LSB that the freeze may slow
    case = Ring(250e-12, revolutions=1.45)
    result = ring.figures(case.columns(step=4e-12))
    assert result["lsb_ps"] == pytest.approx(250, abs=1)
    assert result["faults"] == 16 + 10


# ----------------------------------------------------------------------------
# Start and Stop paths, and the revolutions a reading can end in
# ----------------------------------------------------------------------------
def stretched_in(revolution, element, share):
    """Ring whose link from element - 1 to element is share longer in one revolution only."""
    case = Ring(TP)
    steady = case.firing
    case.firing = lambda fired, number: steady(fired, number) + (
        share * TP if number > revolution or (number == revolution and fired >= element) else 0)
    return case


def test_freeze_margin_takes_the_paths_with_their_signs():
    # 300 ps start path, 1200 ps stop path, 800 ps first revolution
    case = Ring(TP, start_path=300e-12, stop_path=1200e-12)
    result = ring.figures(case.columns())
    assert result["start_path_ps"] == pytest.approx(300, abs=0.5)
    assert result["stop_path_ps"] == pytest.approx(1200, abs=0.5)
    assert result["freeze_margin_ps"] == pytest.approx(100, abs=0.5)
    assert result["freeze_margin_tp"] == pytest.approx(2, abs=0.01)


def test_freeze_margin_is_negative_for_a_fast_stop_path():
    case = Ring(TP, start_path=300e-12, stop_path=400e-12)
    assert ring.figures(case.columns())["freeze_margin_ps"] == pytest.approx(100 - 800, abs=0.5)


def test_freeze_margin_ends_the_first_revolution_at_element_0():
    # The last link of the first revolution (15 -> 0) is 30 ps long.
    case = Ring(TP, start_path=300e-12, stop_path=1200e-12)
    steady = case.firing
    case.firing = lambda element, revolution: steady(element, revolution) + (0.6 * TP if revolution > 0 else 0)
    assert ring.figures(case.columns())["freeze_margin_ps"] == pytest.approx(100 - 30, abs=0.5)


@pytest.mark.parametrize("margin_tp, counted", [(3, False), (-2, True)])
def test_first_revolution_counts_only_when_a_reading_can_end_in_it(margin_tp, counted):
    # link 4 -> 5 is 20% long in the first revolution only
    case = stretched_in(0, 5, 0.2)
    case.stop_path = 200e-12 + case.period + 0.2 * TP + margin_tp * TP
    case.stop = case.freeze - case.stop_path
    result = ring.figures(case.columns())
    first = 100 * 0.2 / (1 + 0.2 / 16)
    assert result["first_revolution_mismatch_pct"] == pytest.approx(first, rel=0.02)
    assert result["freeze_margin_tp"] == pytest.approx(margin_tp, abs=0.02)
    assert result["spacing_mismatch_pct"] == pytest.approx(first if counted else 0, abs=0.5)


def test_revolution_before_the_earliest_reading_end_is_left_out():
    # Earliest reading end in the third revolution: a stretch in the second is out.
    case = stretched_in(1, 9, 0.3)
    case.freeze += case.period
    case.stop_path = 200e-12 + 2.25 * case.period
    case.stop = case.freeze - case.stop_path
    result = ring.figures(case.columns())
    assert result["freeze_margin_ps"] == pytest.approx(1.25 * 800, abs=0.5)
    assert result["spacing_mismatch_pct"] == pytest.approx(0, abs=0.5)
    case.stop_path -= case.period
    case.stop = case.freeze - case.stop_path
    assert ring.figures(case.columns())["spacing_mismatch_pct"] == pytest.approx(100 * 0.3 / (1 + 0.3 / 16), rel=0.02)


def test_worst_revolution_is_picked_in_either_order():
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        case = Ring(TP)
        steady = case.firing
        case.firing = lambda element, revolution, first=first, second=second: steady(element, revolution) + (
            (first * TP if revolution > 1 or (revolution == 1 and element >= 6) else 0)
            + (second * TP if revolution > 2 or (revolution == 2 and element >= 11) else 0))
        result = ring.figures(case.columns())
        assert result["spacing_mismatch_pct"] == pytest.approx(100 * 0.3 / (1 + 0.3 / 16), rel=0.02)


def test_bench_too_short_for_the_revolutions_needed_fails():
    # With the earliest reading end in the second revolution, five whole
    # revolutions are needed ahead of the freeze guard; without it, four.
    with pytest.raises(MeasureError):
        ring.figures(Ring(TP, revolutions=4.9).columns())
    result = ring.figures(Ring(TP, revolutions=4.9, stop_path=400e-12).columns())
    assert result["faults"] == 0
    assert ring.figures(Ring(TP, revolutions=5.3).columns())["faults"] == 0


def test_faulty_ring_too_slow_for_the_bench_is_counted_not_refused():
    # element 9 missed in the second revolution; elements 6 to 15 of the
    # third are due after the freeze guard and are owed
    case = Ring(TP, revolutions=2.5)
    case.missing.add((9, 1))
    assert ring.figures(case.columns())["faults"] == 1 + 10


def test_enable_that_never_falls_fails():
    columns = Ring(TP).columns()
    columns["enable"] = np.full_like(columns["time"], 1.8)
    with pytest.raises(MeasureError):
        ring.figures(columns)


def test_enable_falling_before_stop_only_fails():
    case = Ring(TP)
    columns = case.columns()
    t = columns["time"]
    columns["enable"] = np.where(t < case.stop - 100e-12, 1.8, 0.0)
    with pytest.raises(MeasureError):
        ring.figures(columns)
