#!/bin/bash
# Flow figure tests
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
reader=$here/../flow/read_reports.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source "$here/expect.sh"

# Lay one case out as the flow does
layout() {
    local case=$1 out=$work/$1
    mkdir -p "$out/reports/sky130hd/refbuf_trimdec/base" "$out/logs/sky130hd/refbuf_trimdec/base"
    cp "$here/cases/flow_reports/$case/6_corner_slack.rpt" "$out/reports/sky130hd/refbuf_trimdec/base/"
    if [ -f "$here/cases/flow_reports/$case/5_2_route.json" ]; then
        cp "$here/cases/flow_reports/$case/5_2_route.json" "$out/logs/sky130hd/refbuf_trimdec/base/"
    fi
    echo "$out"
}

# Read one case
read_case() {
    bash "$reader" "$(layout "$1")"
}

expect slow_setup_fast_hold $'setup_slack_ns = 1.2845\nhold_slack_ns = 0.5245\nroute_violations = 0' read_case slow_setup_fast_hold
expect fast_setup_slow_hold $'setup_slack_ns = 1.7085\nhold_slack_ns = 0.5245\nroute_violations = 0' read_case fast_setup_slow_hold
expect negative_and_violations $'setup_slack_ns = -0.2500\nhold_slack_ns = -0.0100\nroute_violations = 4' read_case negative_and_violations
refuse missing_corner read_case missing_corner
refuse no_path read_case no_path
refuse missing_route read_case missing_route
refuse garbled_count read_case garbled_count

echo "flow report tests: $failed failed"
[ "$failed" -eq 0 ]
