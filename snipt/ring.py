# ============================================================================
# ring.py   Ring bench figures from ring.dat
# ============================================================================
import sys

import numpy as np

from . import measure, post, waves
from .measure import ELEMENTS, REVOLUTIONS_CHECKED, MeasureError

# Largest LSB of the specification. A ring slower than this owes the firings
# that the bench never sees, and they count as missed.
LSB_LIMIT = 200e-12

# Whole revolutions needed after the one that holds the earliest reading end
REVOLUTIONS_AFTER = 3

# Firings within this many LSB of the freeze can be slowed by it and are left out.
FREEZE_GUARD_LSB = 2

COLUMNS = (["time", "start", "stop", "vdd", "ivdd", "enable"]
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
    freeze = measure.first_after(edges("enable", "fall"), stop)
    if freeze is None:
        raise MeasureError("the enable bus does not fall after Stop")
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

    # Data window, from element 0's first firing to just before the freeze
    first = firsts[0]
    end = freeze - FREEZE_GUARD_LSB * measure.lsb_seconds(p_rise, first, freeze)
    lsb = measure.lsb_seconds(p_rise, first, end)
    period = ELEMENTS * lsb

    # Faults
    early, counted, owed = measure.firing_faults(p_rise, start, first, period, end)
    slacks = (measure.selfcharge_slacks(p_rise, p_rise, en_n, first, lsb, active_low=False)
              + measure.selfcharge_slacks(p_rise, n_fall, en_p, first, lsb, active_low=True))
    late = sum(1 for _, is_late in slacks if is_late)
    seen = early + counted + late

    # Earliest reading end: a zero interval freezes the ring stop_path after
    # Start, and element 0 first fires start_path after Start.
    start_path = first - start
    stop_path = freeze - stop
    run = measure.in_order_run(p_rise, start, end)
    mismatches = measure.revolution_mismatches(run)
    earliest = first + stop_path - start_path
    reachable = measure.revolution_holding(run, earliest)
    needed = reachable + 1 + REVOLUTIONS_AFTER
    if (len(mismatches) < needed or owed) and not seen and lsb <= LSB_LIMIT:
        raise MeasureError(f"{len(mismatches)} whole revolutions in ring order before the freeze,"
                           f" {needed} needed; lengthen the bench")

    result["lsb_ps"] = lsb * 1e12
    result["faults"] = seen + owed
    if slacks:
        least = min(slack for slack, _ in slacks)
        result["selfcharge_slack_ps"] = least * 1e12
        result["slack_tp"] = least / lsb
    result["start_path_ps"] = start_path * 1e12
    result["stop_path_ps"] = stop_path * 1e12
    if len(run) > ELEMENTS:
        margin = earliest - run[ELEMENTS][0]
        result["freeze_margin_ps"] = margin * 1e12
        result["freeze_margin_tp"] = margin / lsb
    if mismatches:
        result["first_revolution_mismatch_pct"] = mismatches[0]
    if len(mismatches) > reachable:
        result["spacing_mismatch_pct"] = max(mismatches[reachable:])
    whole = int((end - first - period) // period)
    if whole >= 1:
        result["power_mw"] = measure.power_mw(t, columns["vdd"], columns["ivdd"],
                                              first + period, first + period + whole * period)
    result["revolutions"] = (end - first) / period
    return result


def main(argv):
    return post.main("ring", argv, "ring.dat", lambda path: figures(waves.read(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
