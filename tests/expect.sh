# Case checks for the shell tests

failed=0

# Expect a command to print exactly this
expect() {
    local case=$1 wanted=$2 got
    shift 2
    if ! got=$("$@" 2>/dev/null); then
        echo "FAIL $case: the command failed"
        failed=$((failed + 1))
    elif [ "$got" != "$wanted" ]; then
        echo "FAIL $case: got '$got'"
        failed=$((failed + 1))
    else
        echo "pass $case"
    fi
}

# Expect a command to fail
refuse() {
    local case=$1
    shift
    if "$@" >/dev/null 2>&1; then
        echo "FAIL $case: the command passed"
        failed=$((failed + 1))
    else
        echo "pass $case (refused)"
    fi
}
