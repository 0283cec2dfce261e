# ============================================================================
# ring.py   Ring bench figures from ring.dat
# ============================================================================
import sys

import numpy as np

from . import measure, post, waves
from .measure import ELEMENTS, REVOLUTIONS_CHECKED, MeasureError

# Largest LSB of the specification; the bench runs long enough to show three
# revolutions of a ring this slow.
LSB_LIMIT = 200e-12

COLUMNS = (["time", "start", "stop", "vdd", "ivdd"]
           + [f"{name}{index}" for name in ("p", "n", "en_n", "en_p") for index in range(ELEMENTS)])


def figures(columns):
    t = columns["time"]
    level = np.median(columns["vdd"]) / 2

    def edges(name, edge):
        return measure.crossings(t, columns[name], level, edge)

    starts, stops = edges("start", "rise"), edges("stop", "rise")
    if not len(starts) or not len(stops):
        raise MeasureError("no Start or no Stop edge")
    start, stop = starts[0], stops[0]
    p_rise = [edges(f"p{index}", "rise") for index in range(ELEMENTS)]
    n_fall = [edges(f"n{index}", "fall") for index in range(ELEMENTS)]
    en_n = [(edges(f"en_n{index}", "rise"), edges(f"en_n{index}", "fall")) for index in range(ELEMENTS)]
    en_p = [(edges(f"en_p{index}", "rise"), edges(f"en_p{index}", "fall")) for index in range(ELEMENTS)]

    result = {}
    firsts = p_rise[0][p_rise[0] >= start]
    if not len(firsts) or sum(int(np.sum(times >= firsts[0])) for times in p_rise) < 2:
        # A ring that never runs misses every firing it was due.
        result["faults"] = sum(int(np.sum(times < start)) for times in p_rise) + ELEMENTS * REVOLUTIONS_CHECKED
        return result

    first = firsts[0]
    lsb = measure.lsb_seconds(p_rise, first, stop)
    period = ELEMENTS * lsb
    if first + REVOLUTIONS_CHECKED * period + period / 2 > stop and lsb <= LSB_LIMIT:
        raise MeasureError("Stop comes before three revolutions are over; lengthen the bench")
    # A ring slower than the specification allows owes firings that the bench
    # never sees, and they count as missed.
    early, counted = measure.firing_faults(p_rise, start, first, period)

    slacks = (measure.selfcharge_slacks(p_rise, p_rise, en_n, first, lsb, active_low=False)
              + measure.selfcharge_slacks(p_rise, n_fall, en_p, first, lsb, active_low=True))
    late = sum(1 for _, is_late in slacks if is_late)

    result["lsb_ps"] = lsb * 1e12
    run = measure.in_order_run(p_rise, start, stop)
    if len(run) > ELEMENTS:
        result["spacing_mismatch_pct"] = measure.spacing_mismatch_pct(run)
        result["first_revolution_mismatch_pct"] = measure.spacing_mismatch_pct(run[:ELEMENTS + 1])
    result["faults"] = early + counted + late
    if slacks:
        least = min(slack for slack, _ in slacks)
        result["selfcharge_slack_ps"] = least * 1e12
        result["slack_tp"] = least / lsb
    whole = int((stop - first - period) // period)
    if whole >= 1:
        result["power_mw"] = measure.power_mw(t, columns["vdd"], columns["ivdd"],
                                              first + period, first + period + whole * period)
    result["revolutions"] = (stop - first) / period
    return result


def main(argv):
    return post.main("ring", argv, "ring.dat", lambda path: figures(waves.read(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
