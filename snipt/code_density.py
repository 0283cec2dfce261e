# ============================================================================
# code_density.py   Code density, DNL, INL and calibrated range error
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Calibration of the logic: lsb_q = floor(50 ns * 4096 / (N50 - N0)) in Q8.12
CALIBRATION_PS = 50000
Q_ONE = 4096


class CodeError(ValueError):
    pass


@dataclass
class Record:
    """Codes of Stop times on a uniform grid, as runs of equal codes."""
    grid_ps: float
    codes: np.ndarray
    points: np.ndarray

    def expanded(self):
        return np.repeat(self.codes, self.points)


def read(path):
    """Record written by the code-density testbench: 'grid_ps G', 'lsb_ps L',
    then one 'CODE POINTS' line for each run of equal codes."""
    path = Path(path)
    if not path.is_file():
        raise CodeError(f"{path}: no such file")
    header = {}
    codes, points = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("grid_ps", "lsb_ps") and len(fields) == 2 and not codes:
            try:
                header[fields[0]] = float(fields[1])
            except ValueError:
                raise CodeError(f"{path}:{number}: {fields[0]} is not a number") from None
            continue
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise CodeError(f"{path}:{number}: expected 'CODE POINTS', got {line!r}")
        codes.append(int(fields[0]))
        points.append(int(fields[1]))
    if "grid_ps" not in header:
        raise CodeError(f"{path}: no grid_ps line")
    return record(header["grid_ps"], codes, points)


def record(grid_ps, codes, points):
    codes = np.asarray(codes, dtype=np.int64)
    points = np.asarray(points, dtype=np.int64)
    if not grid_ps > 0:
        raise CodeError(f"grid step {grid_ps} ps is not positive")
    if len(codes) != len(points):
        raise CodeError("codes and points differ in length")
    if len(codes) < 3:
        raise CodeError(f"{len(codes)} runs of codes, at least 3 needed")
    if np.any(points <= 0):
        raise CodeError("a run of codes has no points")
    return Record(float(grid_ps), codes, points)


def density(record):
    """Points of each code from the second lowest to the second highest.

    The lowest and highest codes are cut by the ends of the grid, so they are
    left out. A code never read has zero points.
    """
    low, high = int(record.codes.min()), int(record.codes.max())
    if high - low < 2:
        raise CodeError(f"codes {low} to {high} leave no whole code")
    widths = np.zeros(high - low + 1, dtype=np.int64)
    np.add.at(widths, record.codes - low, record.points)
    return np.arange(low + 1, high), widths[1:-1]


def linearity(record):
    """DNL of each whole code and end-point INL at each of its transitions, LSB.

    The end-point line runs through the first and last transitions of the
    whole codes, so its LSB is their mean width and the INL is the running
    sum of the DNL.
    """
    codes, widths = density(record)
    mean = widths.mean()
    dnl = widths / mean - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return codes, dnl, inl, mean * record.grid_ps


def range_error(record, lsb_ps, range_ps):
    """Worst calibrated reading error over (0, range_ps], in LSB.

    N0 is the code at grid point 0, N50 the code at the last grid point at or
    before 50 ns, and every code is scaled as the logic does it.
    """
    codes = record.expanded()
    times = np.arange(len(codes)) * record.grid_ps
    if times[-1] + record.grid_ps <= max(range_ps, CALIBRATION_PS):
        raise CodeError(f"the record ends at {times[-1]:.0f} ps, short of {max(range_ps, CALIBRATION_PS):.0f} ps")
    n0 = int(codes[0])
    n50 = int(codes[np.searchsorted(times, CALIBRATION_PS, side="right") - 1])
    if n50 <= n0:
        raise CodeError(f"N50 ({n50}) is not above N0 ({n0})")
    lsb_q = CALIBRATION_PS * Q_ONE // (n50 - n0)
    inside = (times > 0) & (times <= range_ps)
    result_ps = ((codes[inside] - n0) * lsb_q) >> 12
    error = np.abs(result_ps - times[inside]) / lsb_ps
    return float(error.max()), n0, n50, lsb_q
