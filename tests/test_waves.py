# ============================================================================
# test_waves.py   wrdata reader
# ============================================================================
import pytest

from snipt.waves import WaveError, read


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    columns = read(write(tmp_path, " time v(a) b \n 0 1 2\n 1e-12 3 4\n"), ["v(a)", "b"])
    assert list(columns["v(a)"]) == [1, 3]
    assert list(columns["b"]) == [2, 4]


def test_repeated_breakpoint_row_is_dropped(tmp_path):
    columns = read(write(tmp_path, "time a\n0 1\n1e-12 2\n1e-12 2\n2e-12 3\n"))
    assert list(columns["time"]) == [0, 1e-12, 2e-12]


@pytest.mark.parametrize("text", [
    "",
    "a time\n0 1\n1 2\n",
    "time a a\n0 1 1\n1 2 2\n",
    "time a\n0 1\n1 2 3\n",
    "time a\n0 1\n1 x\n",
    "time a\n0 1\n1 nan\n",
    "time a\n0 1\n1e-12 2\n1e-12 3\n",
    "time a\n1 1\n0 2\n",
    "time a\n0 1\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(WaveError):
        read(write(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "absent.dat")
    with pytest.raises(WaveError):
        read(write(tmp_path, "time a\n0 1\n1 2\n"), ["b"])
