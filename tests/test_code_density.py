# ============================================================================
# test_code_density.py   Code density, DNL, INL and range error
# ============================================================================
import numpy as np
import pytest

from snipt import code_density
from snipt.code_density import CodeError


def runs(widths, first_code=10, edge_points=7):
    """Record with partial end codes around whole codes of the given widths."""
    codes = list(range(first_code, first_code + len(widths) + 2))
    points = [edge_points, *widths, edge_points]
    return code_density.record(2.0, codes, points)


def test_uniform_codes_have_no_error():
    codes, dnl, inl, lsb_ps = code_density.linearity(runs([32] * 20))
    assert list(codes) == list(range(11, 31))
    assert np.abs(dnl).max() == 0
    assert np.abs(inl).max() == 0
    assert lsb_ps == pytest.approx(64.0)


def test_wide_and_narrow_code():
    widths = [32] * 10
    widths[2], widths[6] = 48, 16
    codes, dnl, inl, lsb_ps = code_density.linearity(runs(widths))
    assert dnl[2] == pytest.approx(0.5)
    assert dnl[6] == pytest.approx(-0.5)
    assert np.abs(dnl).max() == pytest.approx(0.5)
    assert inl[3:7] == pytest.approx([0.5] * 4)
    assert inl[-1] == pytest.approx(0, abs=1e-12)
    assert lsb_ps == pytest.approx(64.0)


def test_missing_code_reads_minus_one():
    codes, dnl, _, _ = code_density.linearity(code_density.record(2.0, [4, 5, 6, 8, 9, 10], [3, 32, 32, 64, 32, 5]))
    assert list(codes) == [5, 6, 7, 8, 9]
    assert dnl[2] == pytest.approx(-1)
    assert dnl[3] == pytest.approx(64 / 32 - 1)


@pytest.mark.parametrize("order", [(40, 28), (28, 40)])
def test_worst_dnl_and_inl_in_either_order(order):
    # A third code takes up the difference, so the mean width stays 32
    widths = [32] * 8
    widths[1], widths[5] = order
    widths[3] = 32 - (order[0] - 32) - (order[1] - 32)
    _, dnl, inl, _ = code_density.linearity(runs(widths))
    assert np.abs(dnl).max() == pytest.approx(0.25)
    assert np.abs(inl).max() == pytest.approx(0.25)


def test_codes_split_over_runs_add_up():
    record = code_density.record(2.0, [1, 2, 3, 2, 3, 4, 5], [5, 20, 32, 12, 32, 32, 3])
    codes, widths = code_density.density(record)
    assert list(codes) == [2, 3, 4]
    assert list(widths) == [32, 64, 32]


def test_exact_calibration_leaves_quantisation_only():
    # 62.5 ps codes: N50 - N0 = 800 and lsb_q = 62.5 * 4096 exactly
    lsb, grid = 62.5, 62.5 / 32
    count = int(1.0e6 / lsb) + 2
    record = code_density.record(grid, np.arange(count) + 24, [32] * count)
    error, n0, n50, lsb_q = code_density.range_error(record, lsb, 1.0e6)
    assert (n0, n50, lsb_q) == (24, 824, 256000)
    # last point of an odd code: 31/32 LSB, and the shift drops half a ps
    assert error == pytest.approx((31 / 32 * lsb + 0.5) / lsb)


def test_gain_error_of_calibration_grows_to_the_end():
    # 64 ps codes: lsb_q = floor(204800000 / 781) = 262227, and at 1 us
    # (15625 * 262227) >> 12 = 1000316
    lsb, grid = 64.0, 2.0
    count = int(1.0e6 / lsb) + 2
    record = code_density.record(grid, np.arange(count), [32] * count)
    error, n0, n50, lsb_q = code_density.range_error(record, lsb, 1.0e6)
    assert (n0, n50, lsb_q) == (0, 781, 262227)
    assert error == pytest.approx(316 / 64)


def test_record_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("grid_ps 2.5\nlsb_ps 80.0\n7 3\n8 32\n9 32\n10 4\n")
    record = code_density.read(path)
    assert record.grid_ps == 2.5
    assert list(record.codes) == [7, 8, 9, 10]
    assert list(record.expanded()[:5]) == [7, 7, 7, 8, 8]


@pytest.mark.parametrize("text", [
    "",
    "grid_ps 2.5\n",
    "7 3\n8 32\n9 32\n",
    "grid_ps 2.5\n7 3\n8 x\n9 32\n",
    "grid_ps 2.5\n7 3\n8 32 1\n9 32\n",
    "grid_ps 2.5\n7 3\n8 -32\n9 32\n",
    "grid_ps 2.5\n7 3\n8 0\n9 32\n",
    "grid_ps abc\n7 3\n8 32\n9 32\n",
    "grid_ps 0\n7 3\n8 32\n9 32\n",
])
def test_garbled_or_empty_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(CodeError):
        code_density.read(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(CodeError):
        code_density.read(tmp_path / "none.txt")


def test_record_too_short_for_the_range_fails():
    record = code_density.record(2.0, np.arange(100), [32] * 100)
    with pytest.raises(CodeError):
        code_density.range_error(record, 64.0, 1.0e6)
