#!/bin/bash
# Trim decoder place and route
set -euo pipefail

source "$(dirname "$0")/messages.sh"

[ $# -eq 1 ] || fail "usage: flow/route.sh OUT_DIR"
root=$(realpath "$(dirname "$0")/..")
flow_home=$(realpath -m "${FLOW_HOME:-/opt/orfs/flow}")
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow at $flow_home"

# Keep the flow's output out of ORFS and out of the sources
out=$(realpath -m "$1")
case "$out/" in
    "$flow_home"/*) fail "$out is inside ORFS" ;;
    "$root"/build/?*/) ;;
    "$root"/*) fail "$out is in the project tree but not in a folder under build/" ;;
esac
mkdir -p "$out"

# Clear the last run, so that no old report is read
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/routed" "$out/flow.log"

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
    note "$stage"
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
            NUM_CORES=2 "$stage" >> "$out/flow.log" 2>&1; then
        tail -n 30 "$out/flow.log" >&2
        fail "$stage failed, log in $out/flow.log"
    fi
done
