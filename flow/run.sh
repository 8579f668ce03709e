#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, then its slack and violations: flow/run.sh WORK_HOME
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?usage: flow/run.sh WORK_HOME}/orfs}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base

# Flow, with its KLayout DRC. Its own lvs target fails as installed and is left out. It runs
# from the work folder because some steps drop scratch files into the current one.
(cd "$work" && make -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  finish drc) > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
}

# Both corners in one session on the routed layout
RESULTS_DIR=$results SEQUENCER_SDC=$root/flow/constraint.sdc \
  SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1 || {
  echo "flow: OpenSTA failed, see $work/sta.log" >&2
  exit 1
}

python3 "$root/flow/figures.py" "$work/sta.log" "$logs" "$reports" \
  "$platform/drc/sg13g2_minimal.lydrc"
