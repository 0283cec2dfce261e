# ============================================================================
# measure.py   Crossings, LSB, spacing, faults, slack and power
# ============================================================================
import numpy as np

ELEMENTS = 16
REVOLUTIONS_CHECKED = 3


class MeasureError(ValueError):
    pass


def crossings(t, v, level, edge):
    """Times at which v crosses level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, before=np.inf):
    later = times[(times > start) & (times < before)]
    return later[0] if len(later) else None


def nearest(times, target, reach):
    close = times[np.abs(times - target) <= reach]
    return close[np.argmin(np.abs(close - target))] if len(close) else None


def in_order_run(firings, start, stop):
    """Firings (time, element) in ring order from element 0's first firing after start."""
    events = sorted((time, element) for element, times in enumerate(firings)
                    for time in times if start <= time < stop)
    run = []
    for time, element in events:
        if not run:
            if element == 0:
                run.append((time, element))
            continue
        if element != (run[-1][1] + 1) % ELEMENTS:
            break
        run.append((time, element))
    return run


def lsb_seconds(firings, first, stop):
    """Mean time between successive firings of any element, from first to stop."""
    times = np.sort(np.concatenate([times[(times >= first) & (times < stop)] for times in firings]))
    if len(times) < 2:
        raise MeasureError("fewer than two firings after Start")
    return np.polyfit(np.arange(len(times)), times, 1)[0]


def spacing_mismatch_pct(run):
    """Largest difference of adjacent link spacings over the mean spacing."""
    if len(run) < ELEMENTS + 1:
        raise MeasureError("fewer than one revolution of firings in ring order")
    sums = np.zeros(ELEMENTS)
    counts = np.zeros(ELEMENTS)
    for (time, element), (next_time, _) in zip(run, run[1:]):
        sums[element] += next_time - time
        counts[element] += 1
    links = sums / counts
    steps = np.abs(np.roll(links, -1) - links)
    return 100 * steps.max() / links.mean()


def revolution_mismatches(run):
    """spacing_mismatch_pct of each whole revolution of a run, from element 0 to element 0."""
    return [spacing_mismatch_pct(run[begin:begin + ELEMENTS + 1])
            for begin in range(0, len(run) - ELEMENTS, ELEMENTS)]


def revolution_holding(run, time):
    """Index of the revolution of a run in which time falls; 0 for a time before the run."""
    ends = [fired for fired, _ in run[ELEMENTS::ELEMENTS]]
    return int(np.sum(np.array(ends) <= time))


def revolution_starts(firings, first, period):
    """Start of each checked revolution, at element 0's own firing where it fired.

    The first revolution after Start runs slower than the mean, so windows
    placed from the mean LSB alone would cut off its last element.
    """
    starts = []
    for revolution in range(REVOLUTIONS_CHECKED + 1):
        nominal = first + revolution * period
        found = nearest(firings[0], nominal, period / 4)
        starts.append(nominal if found is None else found)
    return starts


def firing_faults(firings, start, first, period, end=np.inf):
    """Firings before Start; per revolution, |count - 1| of each element and
    each element that fired ahead of the one before it.

    An element due after end, which has not fired by then, is owed: the bench
    ended before it could be judged. Returns (early, counted, owed).
    """
    early = sum(int(np.sum(times < start)) for times in firings)
    starts = revolution_starts(firings, first, period)
    counted = owed = 0
    for low, high in zip(starts, starts[1:]):
        low -= period / 32
        high -= period / 32
        inside = [times[(times >= low) & (times < min(high, end))] for times in firings]
        judged = [len(times) > 0 or low + (element + 1) * period / ELEMENTS < end
                  for element, times in enumerate(inside)]
        owed += judged.count(False)
        counted += sum(abs(len(times) - 1) for times, is_judged in zip(inside, judged) if is_judged)
        counted += sum(1 for before, after in zip(inside, inside[1:])
                       if len(before) == 1 and len(after) == 1 and after[0] < before[0])
    return early, counted, owed


def selfcharge_slacks(firings, inputs, enables, first, lsb, active_low):
    """(slack, late) of each re-enable ahead of the element's next input.

    inputs[i] holds the input edges that element i drives into element i+1,
    and enables[i] the (rise, fall) crossings of element i's enable.
    """
    period = ELEMENTS * lsb
    results = []
    for revolution in (1, 2):
        for element in range(ELEMENTS):
            previous = (element - 1) % ELEMENTS
            number = ELEMENTS * revolution + element - 1
            arrival = nearest(inputs[previous], first + number * lsb, period / 4)
            fired = nearest(firings[element], first + (number + 1 - ELEMENTS) * lsb, period / 4)
            if arrival is None or fired is None:
                continue
            on, off = (enables[element][1], enables[element][0]) if active_low else enables[element]
            disabled = first_after(off, fired, arrival)
            if disabled is None:
                continue
            enabled = first_after(on, disabled)
            if enabled is None:
                results.append((-period, True))
            else:
                results.append((arrival - enabled, enabled > arrival))
    return results


def power_mw(t, vdd, ivdd, t0, t1):
    """Mean of vdd * ivdd over [t0, t1]."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("power window outside the waveform")
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    power = np.interp(grid, t, vdd) * np.interp(grid, t, ivdd)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2
    return energy / (t1 - t0) * 1e3
