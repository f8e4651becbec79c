#!/bin/bash
# Flow figure tests
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
reader=$here/../flow/read_reports.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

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

# Expect exactly these figures
expect() {
    local case=$1 wanted=$2 got
    if ! got=$(bash "$reader" "$(layout "$case")" 2>/dev/null); then
        echo "FAIL $case: the reader failed"
        failed=$((failed + 1))
    elif [ "$got" != "$wanted" ]; then
        echo "FAIL $case: got '$got'"
        failed=$((failed + 1))
    else
        echo "pass $case"
    fi
}

# Expect the reader to fail
refuse() {
    local case=$1
    if bash "$reader" "$(layout "$case")" >/dev/null 2>&1; then
        echo "FAIL $case: the reader passed"
        failed=$((failed + 1))
    else
        echo "pass $case (refused)"
    fi
}

expect slow_setup_fast_hold $'setup_slack_ns = 1.2845\nhold_slack_ns = 0.5245\nroute_violations = 0'
expect fast_setup_slow_hold $'setup_slack_ns = 1.7085\nhold_slack_ns = 0.5245\nroute_violations = 0'
expect negative_and_violations $'setup_slack_ns = -0.2500\nhold_slack_ns = -0.0100\nroute_violations = 4'
refuse missing_corner
refuse no_path
refuse missing_route
refuse garbled_count

echo "flow report tests: $failed failed"
[ "$failed" -eq 0 ]
