#!/bin/bash
# Trim decoder flow
set -euo pipefail

note() {
    echo "flow: $*" >&2
}

fail() {
    note "$*"
    exit 1
}

[ $# -eq 1 ] || fail "usage: flow/run.sh OUT_DIR"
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
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
    note "$stage"
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
            NUM_CORES=2 "$stage" >> "$out/flow.log" 2>&1; then
        tail -n 30 "$out/flow.log" >&2
        fail "$stage failed, log in $out/flow.log"
    fi
done

reports=$out/reports/sky130hd/refbuf_trimdec/base
logs=$out/logs/sky130hd/refbuf_trimdec/base

# Take the worst slack over both corners
corners=$reports/6_corner_slack.rpt
[ -f "$corners" ] || fail "no $corners"
sed 's/^/flow: /' "$corners" >&2
worst() {
    awk -v check="$1" '
        $2 == check && $3 ~ /^-?[0-9.]+$/ { seen[$1] = 1; if (!found || $3 < low) low = $3; found = 1 }
        END { if (seen["slow"] && seen["fast"]) print low; else exit 1 }' "$corners"
}
setup=$(worst setup) || fail "no setup slack at both corners in $corners"
hold=$(worst hold) || fail "no hold slack at both corners in $corners"

# Count routing and antenna violations
route=$logs/5_2_route.json
[ -f "$route" ] || fail "no $route"
metric() {
    awk -v key="\"$1\"" '
        $1 == key":" {
            value = $2
            sub(/,$/, "", value)
            if (value !~ /^[0-9]+$/) bad = 1
            else if (!found || value + 0 > high) high = value + 0
            found = 1
        }
        END { if (found && !bad) print high; else exit 1 }' "$route"
}
drc=$(metric detailedroute__route__drc_errors) || fail "no routing violation count in $route"
antenna=$(metric detailedroute__antenna__violating__nets) || fail "no antenna count in $route"
note "routing violations $drc, nets breaking the antenna rule $antenna"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
