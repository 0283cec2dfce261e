# ============================================================================
# test_plots.py   Datasheet plots from bench output
# ============================================================================
import numpy as np
import pytest

from snipt import code_density, plots, waves

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def every_corner(row, start):
    return [f"{row},{corner},{start + index},x,extracted" for index, corner in enumerate(plots.CORNERS)]


def test_corner_values_known_answer(tmp_path):
    path = values_file(tmp_path, every_corner("lsb_mean", 70) + every_corner("interval_error", 1)
                       + ["lsb_mean,tt/1,99,ps,extracted", "power,tt,6.5,mW,extracted"])
    values = plots.corner_values(path, ("lsb_mean", "interval_error"))
    assert values["lsb_mean"] == {"tt": 70, "ss": 71, "ff": 72, "sf": 73, "fs": 74}
    assert values["interval_error"]["fs"] == 5


@pytest.mark.parametrize("lines", [
    every_corner("lsb_mean", 70),
    every_corner("lsb_mean", 70)[:-1] + every_corner("interval_error", 1),
    every_corner("lsb_mean", 70)[:-1] + ["lsb_mean,fs,nan?,ps,x"] + every_corner("interval_error", 1),
])
def test_corner_values_refuse_a_missing_corner_or_a_garbled_value(tmp_path, lines):
    with pytest.raises(plots.PlotError):
        plots.corner_values(values_file(tmp_path, lines), ("lsb_mean", "interval_error"))


def test_corner_values_refuse_a_missing_file_or_header(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.corner_values(tmp_path / "none.csv", ("lsb_mean",))
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(plots.PlotError):
        plots.corner_values(path, ("lsb_mean",))


def ring_file(tmp_path, start_high=True):
    """A ring whose elements fall one after another 70 ps apart."""
    time = np.arange(0, 5e-9, 10e-12)
    columns = {"time": time, "start": np.where((time > 0.1e-9) & start_high, 1.8, 0.0)}
    for index in range(plots.ELEMENTS):
        columns[f"n{index}"] = np.where(time > 0.3e-9 + index * 70e-12, 0.0, 1.8)
    path = tmp_path / "ring.dat"
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    return path


def test_plots_are_written(tmp_path):
    plots.ring_firing(ring_file(tmp_path), tmp_path / "ring.png")
    codes = tmp_path / "codes.txt"
    codes.write_text("grid_ps 2.0\nlsb_ps 64.0\n" + "".join(f"{code} 32\n" for code in range(200)))
    plots.linearity(codes, tmp_path / "codes.png", "test")
    plots.corners(values_file(tmp_path, every_corner("lsb_mean", 70) + every_corner("interval_error", 1)),
                  tmp_path / "corners.png")
    for name in ("ring.png", "codes.png", "corners.png"):
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"


def test_ring_plot_refuses_a_ring_without_start(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.ring_firing(ring_file(tmp_path, start_high=False), tmp_path / "ring.png")


def test_plots_refuse_garbled_inputs(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text("time start\n0 x\n")
    with pytest.raises(waves.WaveError):
        plots.ring_firing(path, tmp_path / "ring.png")
    codes = tmp_path / "codes.txt"
    codes.write_text("grid_ps 2.0\n1 2 3\n")
    with pytest.raises(code_density.CodeError):
        plots.linearity(codes, tmp_path / "codes.png", "test")
