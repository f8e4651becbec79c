#!/bin/bash
# Routed netlist check tests
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
checker=$here/../flow/check_routed.sh
cases=$here/cases/routed_function
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# Expect exactly this count
expect() {
    local case=$1 wanted=$2 got
    if ! got=$(bash "$checker" "$cases/$case/6_final.v" "$work/$case" 2>/dev/null); then
        echo "FAIL $case: the check failed"
        failed=$((failed + 1))
    elif [ "$got" != "$wanted" ]; then
        echo "FAIL $case: got '$got'"
        failed=$((failed + 1))
    else
        echo "pass $case"
    fi
}

# Expect the check to fail
refuse() {
    local case=$1
    if bash "$checker" "$cases/$case/6_final.v" "$work/$case" >/dev/null 2>&1; then
        echo "FAIL $case: the check passed"
        failed=$((failed + 1))
    else
        echo "pass $case (refused)"
    fi
}

expect good 'routed_mismatches = 0'
expect sign_inverted 'routed_mismatches = 64'
expect minus32_as_zero 'routed_mismatches = 5'
refuse missing
refuse no_module
refuse unknown_cell
refuse stops_early

echo "routed netlist tests: $failed failed"
[ "$failed" -eq 0 ]
