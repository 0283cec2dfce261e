# ============================================================================
# waves.py   Reader for ngspice wrdata tables
# ============================================================================
import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")

    header = lines[0].split()
    if header[0] != "time":
        raise WaveError(f"{path}: the header must start with time, not {header[0]!r}")
    if len(set(header)) != len(header):
        raise WaveError(f"{path}: repeated names in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")

    # Breakpoints can repeat a whole row; any other repeat of time is an error.
    kept = [rows[0]]
    for row in rows[1:]:
        if row[0] == kept[-1][0] and row == kept[-1]:
            continue
        if row[0] <= kept[-1][0]:
            raise WaveError(f"{path}: time does not increase at {row[0]:g} s")
        kept.append(row)

    table = np.array(kept)
    columns = {name: table[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if name not in columns:
            raise WaveError(f"{path}: no column {name}")
    return columns
