#!/bin/bash
# Routed netlist check tests
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
checker=$here/../flow/check_routed.sh
cases=$here/cases/routed_function
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source "$here/expect.sh"

# Check one case
check() {
    bash "$checker" "$cases/$1/6_final.v" "$work/$1"
}

expect good 'routed_mismatches = 0' check good
expect sign_inverted 'routed_mismatches = 64' check sign_inverted
expect minus32_as_zero 'routed_mismatches = 5' check minus32_as_zero
refuse missing check missing
refuse no_module check no_module
refuse unknown_cell check unknown_cell
refuse stops_early check stops_early

echo "routed netlist tests: $failed failed"
[ "$failed" -eq 0 ]
