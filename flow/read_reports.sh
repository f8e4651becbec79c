#!/bin/bash
# Trim decoder flow figures
set -euo pipefail

source "$(dirname "$0")/messages.sh"

[ $# -eq 1 ] || fail "usage: flow/read_reports.sh OUT_DIR"
out=$1

reports=$out/reports/sky130hd/refbuf_trimdec/base
logs=$out/logs/sky130hd/refbuf_trimdec/base

# Take the worst slack over every corner that the flow times
views=$(sed -n 's/^export CORNERS = //p' "$(dirname "$0")/config.mk")
[ -n "$views" ] || fail "no CORNERS in flow/config.mk"
corners=$reports/6_corner_slack.rpt
[ -f "$corners" ] || fail "no $corners"
sed 's/^/flow: /' "$corners" >&2
worst() {
    awk -v check="$1" -v views="$views" '
        $2 == check && $3 ~ /^-?[0-9.]+$/ { seen[$1] = 1; if (!found || $3 < low) low = $3; found = 1 }
        END {
            count = split(views, names, " ")
            for (i = 1; i <= count; i++) if (!seen[names[i]]) exit 1
            print low
        }' "$corners"
}
setup=$(worst setup) || fail "no setup slack at every corner ($views) in $corners"
hold=$(worst hold) || fail "no hold slack at every corner ($views) in $corners"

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
