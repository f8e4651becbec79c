# Flow script messages

note() {
    echo "flow: $*" >&2
}

fail() {
    note "$*"
    exit 1
}
