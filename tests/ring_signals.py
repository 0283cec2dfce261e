# ============================================================================
# ring_signals.py   Synthetic ring waveforms with known answers
# ============================================================================
import numpy as np

VDD = 1.8
RAMP = 10e-12
ELEMENTS = 16


def wave(grid, toggles, high_first):
    """Rail-to-rail waveform toggling at the given times, crossing mid-supply there."""
    level = VDD if high_first else 0.0
    values = np.full_like(grid, level)
    for time in sorted(toggles):
        target = 0.0 if level else VDD
        values += (target - level) * np.clip((grid - time + RAMP / 2) / RAMP, 0, 1)
        level = target
    return values


class Ring:
    """A ring with chosen link spacings, firing from first until the freeze.

    The Stop pin rises stop_path before the freeze. By default that puts the
    earliest reading end 3 tp past the first revolution.
    """

    def __init__(self, tp=50e-12, links=None, first=1e-9, revolutions=5.5, current=2e-3,
                 start_path=200e-12, stop_path=None):
        self.tp = tp
        self.links = np.array(links if links is not None else [tp] * ELEMENTS)
        self.first = first
        self.start = first - start_path
        self.period = self.links.sum()
        self.freeze = first + revolutions * self.period
        self.stop_path = start_path + self.period + 3 * tp if stop_path is None else stop_path
        self.stop = self.freeze - self.stop_path
        self.current = current
        self.extra = {}        # element -> extra firing times
        self.missing = set()   # (element, revolution)
        self.late = {}         # (element, revolution) -> delay of the n-part re-enable

    def firing(self, element, revolution):
        return self.first + revolution * self.period + self.links[:element].sum()

    def firings(self, element):
        times = []
        revolution = 0
        while self.firing(element, revolution) < self.freeze:
            if (element, revolution) not in self.missing:
                times.append(self.firing(element, revolution))
            revolution += 1
        return times

    def columns(self, step=1e-12):
        grid = np.arange(0, self.freeze + 1e-9, step)
        columns = {
            "time": grid,
            "start": wave(grid, [self.start], False),
            "stop": wave(grid, [self.stop], False),
            "vdd": np.full_like(grid, VDD),
            "ivdd": np.full_like(grid, self.current),
            "enable": wave(grid, [self.freeze], True),
        }
        for element in range(ELEMENTS):
            fired = self.firings(element)
            pulses = [(time, time + 4 * self.tp) for time in fired]
            pulses += [(time, time + 2 * self.tp) for time in self.extra.get(element, [])]
            toggles = [edge for pulse in pulses for edge in pulse]
            columns[f"p{element}"] = wave(grid, toggles, False)
            columns[f"n{element}"] = wave(grid, toggles, True)
            disable = []
            for revolution, time in enumerate(fired):
                delay = self.late.get((element, revolution + 1), 0.0)
                disable += [time + 3.5 * self.tp, time + 7 * self.tp + delay]
            columns[f"en_n{element}"] = wave(grid, disable, True)
            plain = [edge for time in fired for edge in (time + 3.5 * self.tp, time + 7 * self.tp)]
            columns[f"en_p{element}"] = wave(grid, plain, False)
        return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, table, fmt="%.9e")
