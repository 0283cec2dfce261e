# ============================================================================
# test_measure.py   Crossings, spacing, power
# ============================================================================
import numpy as np
import pytest

from snipt import measure


def test_crossing_of_a_ramp_is_exact():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([0.5e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([2.5e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.45, "rise") == pytest.approx([0.25e-9], abs=1e-18)


def test_sample_on_the_level_counts_once():
    t = np.arange(5) * 1e-12
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([1e-12])
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([3e-12])


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def run_of(links, revolutions=3):
    times = np.concatenate(([0.0], np.cumsum(np.tile(links, revolutions))))
    return [(time, number % 16) for number, time in enumerate(times)]


def test_lsb_is_the_mean_spacing():
    firings = [np.array([element * 50e-12 + revolution * 800e-12 for revolution in range(3)])
               for element in range(16)]
    assert measure.lsb_seconds(firings, 0, 3e-9) == pytest.approx(50e-12, rel=1e-9)
    assert measure.lsb_seconds(firings, 0, 1.6e-9) == pytest.approx(50e-12, rel=1e-9)


def test_lsb_needs_two_firings():
    with pytest.raises(measure.MeasureError):
        measure.lsb_seconds([np.array([1e-9])] + [np.array([])] * 15, 0, 2e-9)


@pytest.mark.parametrize("stretched", [3, 15])
def test_spacing_mismatch_of_one_stretched_link(stretched):
    links = np.full(16, 50e-12)
    links[stretched] *= 1.2
    expected = 100 * 0.2 / (1 + 0.2 / 16)
    assert measure.spacing_mismatch_pct(run_of(links)) == pytest.approx(expected, rel=1e-6)


def test_spacing_mismatch_picks_the_larger_step_in_either_order():
    for first, second in ((1.1, 1.3), (1.3, 1.1)):
        links = np.full(16, 50e-12)
        links[4] *= first
        links[10] *= second
        mean = links.mean()
        assert measure.spacing_mismatch_pct(run_of(links)) == pytest.approx(100 * 0.3 * 50e-12 / mean, rel=1e-6)


def test_each_revolution_has_its_own_mismatch():
    links = np.full(48, 50e-12)
    links[3] *= 1.2
    links[16 + 10] *= 1.1
    times = np.concatenate(([0.0], np.cumsum(links)))
    run = [(time, number % 16) for number, time in enumerate(times)]
    first, second, third = measure.revolution_mismatches(run)
    assert first == pytest.approx(100 * 0.2 / (1 + 0.2 / 16), rel=1e-6)
    assert second == pytest.approx(100 * 0.1 / (1 + 0.1 / 16), rel=1e-6)
    assert third == pytest.approx(0, abs=1e-9)
    assert len(measure.revolution_mismatches(run[:-1])) == 2


def test_revolution_holding_a_time():
    run = run_of([50e-12] * 16)
    assert measure.revolution_holding(run, -1e-9) == 0
    assert measure.revolution_holding(run, 799e-12) == 0
    assert measure.revolution_holding(run, 801e-12) == 1
    assert measure.revolution_holding(run, 2000e-12) == 2
    assert measure.revolution_holding(run, 5e-9) == 3


def test_equal_spacing_has_no_mismatch():
    assert measure.spacing_mismatch_pct(run_of([40e-12] * 16)) == pytest.approx(0, abs=1e-9)


def test_firings_due_after_the_end_are_owed_not_missed():
    # 50 ps links, frozen halfway through the third revolution
    def ring(missing=()):
        return [np.array([element * 50e-12 + revolution * 800e-12 for revolution in range(3)
                          if (element, revolution) not in missing
                          and element * 50e-12 + revolution * 800e-12 < 2000e-12])
                for element in range(16)]
    assert measure.firing_faults(ring(), -1e-9, 0.0, 800e-12, end=2000e-12) == (0, 0, 8)
    assert measure.firing_faults(ring({(3, 1)}), -1e-9, 0.0, 800e-12, end=2000e-12) == (0, 1, 8)
    assert measure.firing_faults(ring(), -1e-9, 0.0, 800e-12) == (0, 8, 0)


def test_power_of_a_constant_current():
    t = np.linspace(0, 10e-9, 101)
    assert measure.power_mw(t, np.full_like(t, 1.8), np.full_like(t, 2e-3), 2e-9, 8e-9) == pytest.approx(3.6)


def test_power_of_a_current_flowing_half_the_window():
    t = np.array([0, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([4e-3, 4e-3, 0, 0])
    power = measure.power_mw(t, np.full_like(t, 1.8), current, 0, 10e-9)
    assert power == pytest.approx(3.6, rel=1e-4)


def test_power_window_outside_the_wave_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(t, t, t, 0.5e-9, 2e-9)
