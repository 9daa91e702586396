#!/bin/sh
# Runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd) on
# tx_logic (rtl/*.sv) with flow/config.mk, in WORK_HOME (default build/flow under the project).
# Usage: flow/run_flow.sh [WORK_HOME]   (make's targets: the whole flow, through 6_final)
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${1:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
case "$work" in "$FLOW_HOME"*) echo "run_flow.sh: WORK_HOME must not be under FLOW_HOME" >&2; exit 2;; esac
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    FLOW_DIR="$here" RTL_DIR="$root/rtl" NUM_CORES=2 finish
