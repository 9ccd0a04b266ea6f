#!/usr/bin/env bash
# Stock ORFS flow for pll_ctrl into FOLDER, then the routed block timed at each corner alone
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
folder=$(mkdir -p "${1:?usage: flow/flow.sh FOLDER}" && cd "$1" && pwd)

orfs() {
  make --no-print-directory -C "$folder" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$folder" "$@"
}

orfs finish

# One corner in each session, because a session with both mixes their clock latencies.
for corner in slow fast; do
  TIMING_CORNER=$corner TIMING_SDC="$project/flow/constraint.sdc" \
    orfs run RUN_SCRIPT="$project/flow/timing.tcl" RUN_LOG_NAME_STEM="7_timing_$corner"
done
