#!/bin/sh
# March C- engine flow run
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Start from a clean work area so that no stale stage is reused
echo "flow: clean run in $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run every stage to the final layout
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
echo "flow: done"
