# ============================================================================
# whole.py   Whole-circuit bench figures from the logic's log lines
# ============================================================================
import re
import sys

from . import post

INTERVAL_PS = 10000
Q_ONE = 4096

FORMS = {
    "sample": r"time_ns=(?P<time_ns>[0-9.]+) mode=(?P<mode>cal_n0|cal_n50|pin) phase=(?P<phase>[0-9a-fA-F]{4})"
              r" q=(?P<q>\d+) q_half=(?P<q_half>\d+) count=(?P<count>\d+) f=(?P<f>\d+) code=(?P<code>\d+)",
    "calibrated": r"time_ns=(?P<time_ns>[0-9.]+) n0=(?P<n0>\d+) n50=(?P<n50>\d+) lsb_q=(?P<lsb_q>\d+)",
    "reading": r"time_ns=(?P<time_ns>[0-9.]+) raw_code=(?P<raw_code>\d+) result_ps=(?P<result_ps>\d+)"
               r" lsb_q=(?P<lsb_q>\d+) offset_code=(?P<offset_code>\d+)"
               r" overrange=(?P<overrange>[01]) underrange=(?P<underrange>[01])",
}


# Late Start and Stop edges of the first reading: the level each probe must
# have for the edges to fall in Static and in Read, and the captures that must
# still be high just before Precharge.
LATE_PHASES = {
    "late_static_arm": False,
    "late_static_static": True,
    "late_static_hold": False,
    "late_read_hold": True,
    "late_read_precharge": False,
}
LATE_CAPTURES = ("late_started", "late_stopped")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogError(ValueError):
    pass


def events(text):
    """(kind, fields) of every line that starts with 'snipt '."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("snipt "):
            continue
        kind, _, rest = line[len("snipt "):].partition(" ")
        match = re.fullmatch(FORMS[kind], rest.strip()) if kind in FORMS else None
        if match is None:
            raise LogError(f"line {number} does not parse: {line!r}")
        fields = {key: value if key in ("mode", "phase") else float(value) if key == "time_ns" else int(value)
                  for key, value in match.groupdict().items()}
        found.append((kind, fields))
    return found


def figures(found, interval_ps=INTERVAL_PS):
    calibrations = [index for index, (kind, _) in enumerate(found) if kind == "calibrated"]
    if not calibrations:
        raise LogError("no calibrated line")
    calibration = found[calibrations[-1]][1]
    readings = [fields for kind, fields in found[calibrations[-1] + 1:] if kind == "reading"]
    if len(readings) < 2:
        raise LogError(f"{len(readings)} readings after calibration, two are needed")
    r10, r20 = readings[:2]
    for reading in (r10, r20):
        if reading["overrange"] or reading["underrange"]:
            raise LogError(f"reading at {reading['time_ns']} ns is flagged out of range")
        if reading["lsb_q"] != calibration["lsb_q"]:
            raise LogError(f"reading at {reading['time_ns']} ns used another lsb_q than the calibration")
    if calibration["lsb_q"] == 0:
        raise LogError("lsb_q is zero")

    lsb_ps = calibration["lsb_q"] / Q_ONE
    return {
        "interval_error_lsb": abs(r20["result_ps"] - r10["result_ps"] - interval_ps) / lsb_ps,
        "offset_ps": r10["result_ps"] - INTERVAL_PS,
        "r10_ps": r10["result_ps"],
        "r20_ps": r20["result_ps"],
        "r10_code": r10["raw_code"],
        "r20_code": r20["raw_code"],
        "lsb_ps": lsb_ps,
        "n0": calibration["n0"],
        "n50": calibration["n50"],
    }


def measures(text, names):
    """{name: value} of ngspice's 'name = value' lines. A missing or failed measure is an
    error, and so is a name printed twice, which means that the analysis ran twice."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise LogError(f"{len(values)} {name} lines, one is needed")
        if not re.fullmatch(NUMBER, values[0]):
            raise LogError(f"{name} = {values[0]} is not a number")
        found[name] = float(values[0])
    return found


def late_edges(text, vdd):
    """Late edges that missed their phase, and captures lost to them."""
    if not vdd > 0:
        raise LogError(f"supply {vdd} V is not positive")
    probes = measures(text, (*LATE_PHASES, *LATE_CAPTURES))
    misplaced = sum((probes[name] > vdd / 2) != high for name, high in LATE_PHASES.items())
    lost = sum(probes[name] < vdd / 2 for name in LATE_CAPTURES)
    return {"late_edges_misplaced": misplaced, "late_captures_lost": lost}


def from_file(path):
    if not path.is_file():
        raise LogError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    result = figures(events(text), measures(text, ("interval_ps",))["interval_ps"])
    result.update(late_edges(text, measures(text, ("late_vdd",))["late_vdd"]))
    return result


def main(argv):
    return post.main("whole", argv, "run.log", from_file)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
