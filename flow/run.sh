#!/bin/bash
# Trim decoder flow
set -euo pipefail

source "$(dirname "$0")/messages.sh"

[ $# -eq 1 ] || fail "usage: flow/run.sh OUT_DIR"
root=$(realpath "$(dirname "$0")/..")
out=$(realpath -m "$1")
results=$out/results/sky130hd/refbuf_trimdec/base

# Place and route
bash "$root/flow/route.sh" "$out"

# Read the figures, simulate the routed netlist and compare it with spice/refbuf_trimdec.spice
# Every check runs even when one fails, so that the log shows every figure.
status=0
mkdir -p "$out/routed"
bash "$root/flow/read_reports.sh" "$out" || status=1
bash "$root/flow/check_routed.sh" "$results/6_final.v" "$out/routed" || status=1
routed=$out/routed/refbuf_trimdec.spice
if tclsh "$root/spice/make_trimdec.tcl" "$results/6_final.def" "$routed" >&2; then
    tclsh "$root/flow/compare_netlists.tcl" "$routed" "$root/spice/refbuf_trimdec.spice" || status=1
else
    note "no SPICE netlist written from $results/6_final.def"
    status=1
fi
exit $status
