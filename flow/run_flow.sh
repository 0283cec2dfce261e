#!/bin/sh
# ============================================================================
# run_flow.sh   Stock OpenROAD flow of the logic and its figures
# ============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow/run}")
work=$out/orfs
results=$work/results/sky130hd/snipt_logic/base
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Yosys's abc keeps its scratch files under TMPDIR
export TMPDIR=/tmp

fail() {
  echo "run_flow.sh: $1" >&2
  exit 1
}

orfs() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="$(nproc)" "$@")
}

# ----------------------------------------------------------------------------
# Stock flow from a clean folder
# ----------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
orfs finish > "$out/flow.log" 2>&1 || {
  tail -n 40 "$out/flow.log" >&2
  fail "the flow failed, see $out/flow.log"
}

# ----------------------------------------------------------------------------
# Activity of one reading on the routed netlist
# ----------------------------------------------------------------------------
# Only the kit's flip-flops and latches take the unit delay, so the zero-delay
# clock tree cannot race the data.
rm -f "$out/reading_activity.vcd"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY='#0.05' -o "$out/reading_activity.vvp" \
  "$root/flow/reading_activity_tb.sv" "$results/6_final.v" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" > "$out/activity.log" 2>&1 ||
  fail "the routed netlist does not compile, see $out/activity.log"
(cd "$out" && vvp -n reading_activity.vvp >> activity.log 2>&1) ||
  fail "the activity run failed, see $out/activity.log"

# ----------------------------------------------------------------------------
# Slack and power of the routed design
# ----------------------------------------------------------------------------
rm -f "$out/slack.txt" "$out/power.json"
FLOW_REPORT=$out/slack.txt FLOW_POWER=$out/power.json FLOW_VCD=$out/reading_activity.vcd \
  orfs run RUN_SCRIPT="$root/flow/report.tcl" > "$out/report.log" 2>&1 ||
  fail "timing and power reports failed, see $out/report.log"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
cd "$root"
python3 -m snipt.flow "$out"
