#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$PWD/build/flow

# Every run starts from an empty work area, so no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$flow_home" FLOW_HOME="$flow_home" WORK_HOME="$work" DESIGN_CONFIG="$PWD/flow/config.mk" \
    NUM_CORES=2 >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s wall time, log in $work/flow.log" >&2

python3 -m etaquad.flow "$work"
