# ============================================================================
# plots.py   Datasheet plots from bench output
# ============================================================================
"""Draws the datasheet's plots from the output of signoff runs.

    python3 -m snipt.plots RING_DAT CODES_TXT VALUES_CSV OUT_DIR TITLE

RING_DAT is ring.dat of the ring bench at tt, CODES_TXT codes.txt of one
model bench run, VALUES_CSV the spec/values.csv of a signoff run of
signoff/snipt.toml, and TITLE names the model run in its plot.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import code_density, waves  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
ELEMENTS = 16
WAVE_SPAN_NS = 4.0
ZOOM_CODES   = 64
DPI = 90


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Ring firing
# ----------------------------------------------------------------------------
def ring_firing(path, target):
    """out_n of every element over the first revolutions after Start."""
    columns = waves.read(path)
    for name in ["time", "start"] + [f"n{index}" for index in range(ELEMENTS)]:
        if name not in columns:
            raise PlotError(f"{path}: no column {name}")
    time = columns["time"]
    vdd = float(np.max(columns["n0"]))
    rising = np.nonzero(columns["start"] > vdd / 2)[0]
    if len(rising) == 0:
        raise PlotError(f"{path}: Start never rises")
    origin = time[rising[0]]
    shown = (time >= origin - 0.2e-9) & (time <= origin + WAVE_SPAN_NS * 1e-9)

    figure, axes = plt.subplots(figsize=(7.0, 4.6))
    for index in range(ELEMENTS):
        axes.plot((time[shown] - origin) * 1e9, columns[f"n{index}"][shown] / vdd * 0.8 + index,
                  linewidth=0.8, color="C0" if index % 2 else "C1")
    axes.set_xlabel("time after Start (ns)")
    axes.set_ylabel("element (out_n, scaled)")
    axes.set_yticks(range(ELEMENTS))
    axes.set_xlim(-0.2, WAVE_SPAN_NS)
    axes.set_title("Ring firing after Start, extracted ring, tt", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------
def linearity(path, target, title):
    """DNL of the first codes past the first revolution, and INL over the
    whole record, of one model run."""
    record = code_density.read(path)
    codes, dnl, inl, lsb_ps = code_density.linearity(record)
    first = (codes >= codes[0] + ELEMENTS) & (codes < codes[0] + ELEMENTS + ZOOM_CODES)
    if not first.any():
        raise PlotError(f"{path}: too few codes to show")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 4.6))
    top.bar(codes[first], dnl[first], width=0.8, color="C0")
    top.set_ylabel("DNL (LSB)")
    top.set_xlabel("code")
    top.axhline(0.5, color="C3", linewidth=0.8, linestyle="--")
    top.axhline(-0.5, color="C3", linewidth=0.8, linestyle="--")
    top.set_title(f"{title}, LSB {lsb_ps:.1f} ps", fontsize=10)
    bottom.plot(codes, inl[:-1], linewidth=0.6)
    bottom.axhline(1.0, color="C3", linewidth=0.8, linestyle="--")
    bottom.axhline(-1.0, color="C3", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def corner_values(path, rows):
    """{row: {corner: value}} of the nominal runs in a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {row: {} for row in rows}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] in found and line["where"] in CORNERS:
                try:
                    found[line["row"]][line["where"]] = float(line["value"])
                except ValueError:
                    raise PlotError(f"{path}: {line['row']} at {line['where']} is not a number") from None
    for row, values in found.items():
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise PlotError(f"{path}: {row} has no value at {', '.join(missing)}")
    return found


def corners(path, target):
    """Mean LSB and calibrated interval error at every corner."""
    values = corner_values(path, ("lsb_mean", "interval_error"))
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.0))
    left.bar(CORNERS, [values["lsb_mean"][corner] for corner in CORNERS], color="C0")
    left.axhline(200, color="C3", linewidth=0.8, linestyle="--")
    left.axhline(30, color="C3", linewidth=0.8, linestyle="--")
    left.set_ylabel("mean LSB (ps)")
    left.set_title("LSB, extracted ring", fontsize=10)
    right.bar(CORNERS, [values["interval_error"][corner] for corner in CORNERS], color="C2")
    right.axhline(3, color="C3", linewidth=0.8, linestyle="--")
    right.set_ylabel("error (LSB)")
    right.set_title("20 ns minus 10 ns reading error", fontsize=10)
    for axes in (left, right):
        axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 5:
        raise SystemExit(__doc__)
    ring_dat, codes_txt, values_csv, out, title = arguments
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ring_firing(ring_dat, out / "ring_firing.png")
    linearity(codes_txt, out / "code_density.png", title)
    corners(values_csv, out / "corners.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, code_density.CodeError, waves.WaveError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
