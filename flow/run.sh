#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# two threads at most: the fault's second routing runs beside signoff's simulations
cores=${FLOW_CORES:-$(( $(nproc) < 2 ? $(nproc) : 2 ))}

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     BAMPIPE_ROOT="$root" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: ORFS failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s on $cores threads"
