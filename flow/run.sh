#!/usr/bin/env bash
# flow/run.sh [TARGET...]: pievfc_trim (rtl/pievfc_trim.sv) through the kit's stock
# OpenROAD-flow-scripts flow ($FLOW_HOME, ihp-sg13g2) to a routed block; default target 'finish'.
# ORFS's work, logs, reports and results go under $TRIM_FLOW_WORK (default build/flow/orfs), and
# those four folders are emptied first unless TRIM_FLOW_KEEP=1: ORFS's make does not track
# flow/*.tcl or the SDC's sources, so a kept tree can be stale. One run at a time holds
# build/flow/.lock (a caller that holds it already sets TRIM_FLOW_LOCKED=1). Two cores at most.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)}"
work=${TRIM_FLOW_WORK:-$root/build/flow/orfs}
if [[ ${TRIM_FLOW_LOCKED:-0} != 1 ]]; then
  mkdir -p "$root/build/flow"
  exec 9>"$root/build/flow/.lock"
  flock 9
fi
if [[ ${TRIM_FLOW_KEEP:-0} != 1 ]]; then
  rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
fi
mkdir -p "$work"
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  FLOW_HOME="$FLOW_HOME" \
  FLOW_DIR="$root/flow" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "${@:-finish}"
