#!/usr/bin/env bash
# ============================================================================
# run_flow.sh    stock OpenROAD flow on the digital top
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow.sh: FLOW_HOME does not point at the OpenROAD flow scripts" >&2
  exit 2
fi

# A fresh run every time, so that no stage is taken from an earlier one.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "$@"
