# ============================================================================
# power.py   Supply power of the power bench from its measures
# ============================================================================
import re
import sys
from pathlib import Path

from . import post
from .whole import LogError, measures

# Written by make all from the datapath synthesised on the kit's cells
QUIET_LEAKAGE = Path("build/power/snipt_datapath_leakage.txt")

PROBES = ("core_charge", "logic_charge", "window_from", "window_to", "supply_v",
          "started_at", "window_cal", "window_enable", "frozen_at")


def figures(text):
    """Core, logic and total supply power in mW over the window, which must
    lie inside the Run of the N50 calibration reading: its Start seen before
    the window, calibrating high, and the enable bus high until the freeze
    after the window."""
    probe = measures(text, PROBES)
    vdd = probe["supply_v"]
    span = probe["window_to"] - probe["window_from"]
    if not vdd > 0:
        raise LogError(f"supply {vdd} V is not positive")
    if not span > 0:
        raise LogError(f"window of {span} s is empty")
    if not probe["started_at"] < probe["window_from"]:
        raise LogError("the N50 reading's Start comes after the window opens")
    if probe["window_cal"] < vdd / 2:
        raise LogError("the window is not in a calibration reading")
    if probe["window_enable"] < vdd / 2 or not probe["frozen_at"] > probe["window_to"]:
        raise LogError("the ring is frozen before the end of the window")

    # Supply currents flow out of the sources' positive terminals
    core_mw = -probe["core_charge"] * vdd / span * 1e3
    logic_mw = -probe["logic_charge"] * vdd / span * 1e3
    if not (core_mw > 0 and logic_mw > 0):
        raise LogError(f"supply power {core_mw} mW (core), {logic_mw} mW (logic) is not positive")
    return {"core_mw": core_mw, "logic_mw": logic_mw, "supply_mw": core_mw + logic_mw}


def quiet_leakage(path):
    """Liberty leakage in nW of the logic left out of the bench."""
    if not path.is_file():
        raise LogError(f"{path}: no such file (make all writes it)")
    values = re.findall(r"(?m)^leakage_nw = (\S+)$", path.read_text())
    if len(values) != 1:
        raise LogError(f"{path}: {len(values)} leakage_nw lines, one is needed")
    try:
        value = float(values[0])
    except ValueError:
        raise LogError(f"{path}: leakage_nw = {values[0]} is not a number") from None
    if not value > 0:
        raise LogError(f"{path}: leakage {value} nW is not positive")
    return value


def from_file(path, leakage_path=QUIET_LEAKAGE):
    if not path.is_file():
        raise LogError(f"{path}: no such file")
    result = figures(path.read_text(errors="replace"))
    result["quiet_logic_leakage_nw"] = quiet_leakage(leakage_path)
    return result


def main(argv):
    return post.main("power", argv, "run.log", from_file)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
