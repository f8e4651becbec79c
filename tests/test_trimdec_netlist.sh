#!/bin/bash
# Decoder netlist writer and comparison tests
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
writer=$here/../spice/make_trimdec.tcl
compare=$here/../flow/compare_netlists.tcl
cases=$here/cases/trimdec_netlist
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source "$here/expect.sh"

# Compare one netlist with the good one
compare_case() {
    tclsh "$compare" "$cases/$1.spice" "$cases/good.spice"
}

# Write each netlist case as a routed DEF, and cut the good one off inside its nets
for name in good changed_connection missing_cell; do
    tclsh "$here/def_case.tcl" "$cases/$name.spice" "$work/$name.def" ||
        { echo "cannot write the DEF of case $name"; exit 1; }
done
sed '/^    - net8 /,$d' "$work/good.def" > "$work/garbled.def"

# Write one routed DEF as SPICE, then compare it with the good netlist
write_case() {
    tclsh "$writer" "$work/$1.def" "$work/$1.spice" >/dev/null &&
        tclsh "$compare" "$work/$1.spice" "$cases/good.spice"
}

# Write the good DEF exactly as its netlist
write_good() {
    tclsh "$writer" "$work/good.def" "$work/written.spice" >/dev/null &&
        cmp -s "$work/written.spice" "$cases/good.spice" && echo same
}

expect compare_good 'routed_netlist_differences = 0' compare_case good
expect compare_renamed 'routed_netlist_differences = 0' compare_case renamed
expect compare_changed_connection 'routed_netlist_differences = 2' compare_case changed_connection
expect compare_missing_cell 'routed_netlist_differences = 1' compare_case missing_cell
expect compare_ports_swapped 'routed_netlist_differences = 1' compare_case ports_swapped
refuse compare_garbled compare_case garbled
expect write_good same write_good
expect write_changed_connection 'routed_netlist_differences = 2' write_case changed_connection
expect write_missing_cell 'routed_netlist_differences = 1' write_case missing_cell
refuse write_garbled write_case garbled

echo "decoder netlist tests: $failed failed"
[ "$failed" -eq 0 ]
