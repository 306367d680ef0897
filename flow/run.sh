#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
mkdir -p "$work"
cd "$root"

export RESULTS_DIR=$work/results/sky130hd/gabrine_encoder/base
export REPORTS_DIR=$work/reports/sky130hd/gabrine_encoder/base
export NETLIST=$work/gabrine_encoder_routed.v

# a fresh run every time, since make would keep results older than an edited SDC
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects" "$NETLIST"

start=$(date +%s)
# a parallel make above hands down its job server, and the flow is not safe under -j
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" GABRINE_ROOT="$root" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

if ! openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
  tail -30 "$work/report.log"
  echo "flow: the report session failed, see $work/report.log" >&2
  exit 1
fi
echo "flow and report took $(( $(date +%s) - start )) s"

# worst of both corners, and every figure must be there
python3 -m gabrine.flowreport "$work/report.log" "$NETLIST"
