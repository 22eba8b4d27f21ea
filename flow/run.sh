#!/bin/sh
# Stock OpenROAD flow for sar_control on sky130hd, into the work folder given (default build/flow).
# The flow's own `make lvs` fails as installed, so only its route, KLayout DRC and timing are run.
set -e

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# every run starts from an empty work folder
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    finish drc
