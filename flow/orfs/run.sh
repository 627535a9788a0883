#!/usr/bin/env bash
# Modulator through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-4}

if [ ! -f "$flow_home/Makefile" ]; then
  echo "run.sh: no OpenROAD flow at $flow_home" >&2
  exit 1
fi

# Start from an empty work folder
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports"
mkdir -p "$work"

# Run from the work folder so that nothing lands in the flow's own tree
echo "flow: efb_modulator on ihp-sg13g2, $cores threads, products in $work"
cd "$work"
make --file="$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/orfs/config.mk" \
  NUM_CORES="$cores" \
  "$@"
