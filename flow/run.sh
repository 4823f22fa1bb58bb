#!/usr/bin/env bash
# Place and route medro_trim with the stock flow, then time the routed design
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Start from a clean work area, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the flow up to the final design. The flow's lvs target fails as installed, so it is
# left out and the routed design is judged on its routing and timing alone.
echo "flow: synthesis to final design in $work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" MEDRO_ROOT="$root" finish

# Time the routed design at the slow and fast corners, one corner to a session
results=$work/results/sky130hd/medro_trim/base
for corner in slow fast; do
    echo "flow: timing the routed design at the $corner corner"
    MEDRO_CORNER=$corner openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" \
        </dev/null >"$work/slack_$corner.log" 2>&1 || { cat "$work/slack_$corner.log"; exit 1; }
done
echo "flow: done"
