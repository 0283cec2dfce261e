# ============================================================================
# logic.py   Logic testbench around the core model in Icarus
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "snipt_logic_bench"
TESTBENCH = "tests/rtl/snipt_logic_bench.sv"
MODEL = "model/snipt_model.sv"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
RUN_SECONDS = 600

# ----------------------------------------------------------------------------
# Scenarios: delay file of the core model and the cases each must report
# ----------------------------------------------------------------------------
SCENARIOS = {
    "main": (None, (
        "calibration_after_reset",
        "interval_7913ps", "interval_23417ps", "interval_131290ps", "interval_517770ps", "interval_998613ps",
        "wavefront_13", "wavefront_14", "wavefront_15", "wavefront_0", "wavefront_1", "wavefront_2",
        "second_edges_in_run", "second_edges_in_static", "second_edges_in_read",
        "start_before_arm", "no_stop_timeout", "stop_before_start", "count_carry_255_to_256",
        "stop_just_before_start", "calibrate_while_armed", "calibrate_during_reading",
        "enable_low", "reset_in_reading", "datapath_quiet_in_run",
    )),
    "divider_first": ("tests/cases/logic/divider_first.delays", (
        "calibration_after_reset", "parity_counted_rev4", "parity_counted_rev5", "parity_counted_rev7",
        "datapath_quiet_in_run",
    )),
    "latch_first": ("tests/cases/logic/latch_first.delays", (
        "calibration_after_reset", "parity_latched_rev4", "parity_latched_rev5", "parity_latched_rev7",
        "datapath_quiet_in_run",
    )),
    "carry": ("tests/cases/logic/fast_ring.delays", (
        "calibration_after_reset", "carry_just_below", "carry_overrange", "datapath_quiet_in_run",
    )),
    "reset": (None, (
        "calibration_after_unknown_inputs", "reading_after_unknown_inputs", "datapath_quiet_in_run",
    )),
}

# Output bits of snipt_logic as the testbench packs them, lowest bit first
OUTPUTS = (
    ("offset_code", 10), ("lsb_q", 20), ("raw_code", 17), ("result_ps", 26),
    ("underrange", 1), ("overrange", 1), ("calibrated", 1), ("valid", 1), ("ready", 1),
    ("calibrating", 1), ("stop_window", 1), ("start_window", 1), ("hold", 1),
    ("static_mode", 1), ("arm", 1), ("precharge", 1),
)
OUTPUT_BITS = sum(width for _, width in OUTPUTS)

# ----------------------------------------------------------------------------
# Log lines of the testbench
# ----------------------------------------------------------------------------
FORMS = {
    "case": re.compile(r"scenario=(?P<scenario>\w+) name=(?P<name>\w+) result=(?P<result>pass|fail)"),
    "check": re.compile(r"scenario=(?P<scenario>\w+) case=(?P<name>\w+) time_ns=(?P<time_ns>\d+\.\d+) "
                        r"(?P<message>\S.*)"),
    "unknowns": re.compile(r"scenario=(?P<scenario>\w+) bits=(?P<bits>\d+) mask=(?P<mask>[0-9a-f]+) "
                           r"samples=(?P<samples>\d+)"),
    "done": re.compile(r"scenario=(?P<scenario>\w+) cases=(?P<cases>\d+) failed=(?P<failed>\d+)"),
}
# Simulator messages that void a run: $error, $fatal, a missing module or file
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|Error|error)\b|: error:|Unable to|not found")


class LogError(ValueError):
    pass


def read_log(text, scenario, expected_cases):
    """Cases of one scenario's log as {name: (passed, [messages])}, with the
    unknown-output mask. Anything missing, repeated or unread is an error."""
    if not text.strip():
        raise LogError(f"{scenario}: the log is empty")
    for line in text.splitlines():
        if not line.startswith("logic ") and SIMULATOR_ERROR.search(line):
            raise LogError(f"{scenario}: the simulator reported {line!r}")

    cases, messages, unknowns, done = {}, {}, None, None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("logic "):
            continue
        kind, _, rest = line[len("logic "):].partition(" ")
        if kind == "watchdog":
            raise LogError(f"{scenario}: the testbench stopped on its watchdog: {line!r}")
        match = FORMS[kind].fullmatch(rest.strip()) if kind in FORMS else None
        if match is None:
            raise LogError(f"{scenario}: line {number} does not parse: {line!r}")
        if match["scenario"] != scenario:
            raise LogError(f"{scenario}: line {number} belongs to scenario {match['scenario']}")

        if kind == "case":
            if match["name"] in cases:
                raise LogError(f"{scenario}: case {match['name']} is reported twice")
            cases[match["name"]] = match["result"] == "pass"
        elif kind == "check":
            messages.setdefault(match["name"], []).append(f"{match['time_ns']} ns: {match['message']}")
        elif kind == "unknowns":
            if unknowns is not None:
                raise LogError(f"{scenario}: two unknowns lines")
            mask = int(match["mask"], 16)
            if mask >> OUTPUT_BITS or bin(mask).count("1") != int(match["bits"]):
                raise LogError(f"{scenario}: unknowns line is inconsistent: {line!r}")
            unknowns = mask
        else:
            if done is not None:
                raise LogError(f"{scenario}: two done lines")
            done = (int(match["cases"]), int(match["failed"]))

    if done is None:
        raise LogError(f"{scenario}: no done line, the testbench did not finish")
    if unknowns is None:
        raise LogError(f"{scenario}: no unknowns line")
    missing = [name for name in expected_cases if name not in cases]
    extra = [name for name in cases if name not in expected_cases]
    if missing or extra:
        raise LogError(f"{scenario}: cases missing {missing}, unexpected {extra}")
    if done != (len(cases), sum(not passed for passed in cases.values())):
        raise LogError(f"{scenario}: done line {done} disagrees with the case lines")
    unreported = [name for name in messages if name not in cases]
    if unreported:
        raise LogError(f"{scenario}: checks outside any case: {unreported}")
    for name, passed in cases.items():
        if passed == bool(messages.get(name)):
            raise LogError(f"{scenario}: case {name} is {'pass' if passed else 'fail'} "
                           f"with {len(messages.get(name, []))} failed checks")

    return {
        "cases": {name: (cases[name], messages.get(name, [])) for name in expected_cases},
        "unknowns": unknowns,
    }


def unknown_outputs(mask):
    """Names of the outputs with at least one unknown bit."""
    names, low = [], 0
    for name, width in OUTPUTS:
        if (mask >> low) & ((1 << width) - 1):
            names.append(name)
        low += width
    return names


def figures(results):
    """failures: failed cases of every scenario. reset_unknowns: output bits
    seen unknown after reset in any scenario, the reset scenario's X inputs
    included."""
    if "reset" not in results:
        raise LogError("the reset scenario did not run")
    mask = 0
    for result in results.values():
        mask |= result["unknowns"]
    failed = sum(not passed for result in results.values() for passed, _ in result["cases"].values())
    return {"failures": failed, "reset_unknowns": bin(mask).count("1")}


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def sources(root):
    """Testbench, model, RTL and the kit's functional cell models, in compile order."""
    if not os.environ.get("PDK_ROOT"):
        raise LogError("PDK_ROOT is not set; the datapath clock gate needs the kit's cell models")
    cell_models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    rtl = sorted((root / "rtl").glob("*.sv"))
    if not rtl:
        raise LogError(f"no RTL in {root / 'rtl'}")
    files = [root / TESTBENCH, root / MODEL, *rtl, *(cell_models / name for name in CELL_FILES)]
    for path in files:
        if not path.is_file():
            raise LogError(f"{path} is missing")
    return files


def build(root, out):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogError(f"{tool} is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", TOP, "-o", str(image)]
        + [str(path) for path in sources(root)],
        cwd=out, capture_output=True, text=True,
    )
    (out / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise LogError(f"iverilog failed, see {out / 'build.log'}")
    return image


def run(root, image, out, scenario):
    delays, _ = SCENARIOS[scenario]
    command = ["vvp", "-n", str(image), f"+scenario={scenario}"]
    if delays:
        if not (root / delays).is_file():
            raise LogError(f"{root / delays} is missing")
        command.append(f"+snipt_delays={root / delays}")
    log = out / f"{scenario}.log"
    try:
        done = subprocess.run(command, cwd=out, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogError(f"{scenario}: vvp ran past {RUN_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogError(f"{scenario}: vvp exited with {done.returncode}, see {log}")
    return done.stdout + done.stderr


def report(results, values):
    lines = []
    for scenario, result in results.items():
        for name, (passed, messages) in result["cases"].items():
            lines.append(f"  {scenario:<14} {name:<34} {'pass' if passed else 'FAIL'}")
            lines.extend(f"      {message}" for message in messages)
    unknown = sorted({name for result in results.values() for name in unknown_outputs(result["unknowns"])})
    if unknown:
        lines.append(f"  outputs with unknown bits: {', '.join(unknown)}")
    lines.append(f"failures = {values['failures']}")
    lines.append(f"reset_unknowns = {values['reset_unknowns']}")
    return "\n".join(lines)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    out = out.resolve()
    try:
        image = build(ROOT, out)
        results = {scenario: read_log(run(ROOT, image, out, scenario), scenario, cases)
                   for scenario, (_, cases) in SCENARIOS.items()}
        values = figures(results)
    except LogError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(report(results, values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
