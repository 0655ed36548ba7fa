#!/usr/bin/env bash
# Runs hushspur_ctrl through the stock OpenROAD flow into WORK_DIR, then reports it at typical.
set -euo pipefail

usage="usage: flow/run.sh WORK_DIR"
work_dir=${1:?$usage}
flow_dir=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"

mkdir -p "$work_dir"
work_dir=$(cd "$work_dir" && pwd)

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

make -C "$work_dir" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_dir" finish

# cells, area and power at typical on the final extraction
results=$work_dir/results/ihp-sg13g2/hushspur_ctrl/base
HUSHSPUR_RESULTS=$results HUSHSPUR_SDC=$flow_dir/hushspur_ctrl.sdc \
  openroad -no_init -exit "$flow_dir/typical_report.tcl" \
  > "$work_dir/reports/ihp-sg13g2/hushspur_ctrl/base/6_typical.rpt"
