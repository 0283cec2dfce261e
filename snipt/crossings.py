# ============================================================================
# crossings.py   Crossing runs gathered into a table for the docs
# ============================================================================
import re
import sys
from pathlib import Path

# Figures shown for each bench, in the order of the table's columns
SHOWN = {
    "ring":             ["lsb_ps", "faults", "selfcharge_slack_ps", "spacing_mismatch_pct",
                         "first_revolution_mismatch_pct", "freeze_margin_ps", "power_mw"],
    "whole":            ["interval_error_lsb", "offset_ps", "n0", "late_captures_lost", "late_edges_misplaced"],
    "ring_alone_tb":    ["lsb_ps", "en_skew_f", "pre_skew_r"],
    "input_buffer_tb":  ["pulse_width", "start_path", "stop_path", "started_after", "early_stopped_max"],
    "tspc_div8_tb":     ["count_error", "half_error", "ring_hold_error", "high_count_error",
                         "low_count_error", "high_hold_error", "low_hold_error"],
    "element_chain_tb": ["delay_ps"],
    "initial_chain_tb": ["delay_ps"],
    "latch_hold_tb":    ["held_pct"],
}
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<point>[^:]+): (?P<rest>.*)$")


class CrossingError(ValueError):
    pass


def read_log(path):
    """{bench: figures or failure text} from one signoff sim log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = SUMMARY.match(line)
        if not match or match["bench"] not in SHOWN:
            continue
        rest = match["rest"]
        if "failed" in rest or "=" not in rest:
            found[match["bench"]] = rest.strip()
            continue
        figures = {}
        for pair in rest.split(", "):
            name, _, value = pair.partition("=")
            figures[name.strip()] = value.strip()
        found[match["bench"]] = figures
    if not found:
        raise CrossingError(f"{path}: no bench summary line")
    return found


def table(bench, runs):
    """RST list-table of one bench over the crossings that ran it."""
    columns = SHOWN[bench]
    lines = [f".. list-table:: {bench}", "   :header-rows: 1", "",
             "   * - Crossing", *(f"     - {name}" for name in columns)]
    for crossing, result in runs:
        lines.append(f"   * - {crossing}")
        if isinstance(result, str):
            lines.append(f"     - failed: {result}")
            lines += ["     -"] * (len(columns) - 1)
        else:
            lines += [f"     - {result.get(name, 'not printed')}" for name in columns]
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/crossings")
    logs = sorted(folder.glob("*.log"))
    if not logs:
        print(f"crossings: no logs in {folder}", file=sys.stderr)
        return 1
    try:
        results = {path.stem: read_log(path) for path in logs}
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for bench in SHOWN:
        runs = [(crossing, found[bench]) for crossing, found in results.items() if bench in found]
        if runs:
            print(table(bench, runs))
            print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
