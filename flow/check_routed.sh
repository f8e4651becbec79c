#!/bin/bash
# Routed decoder function
set -euo pipefail

source "$(dirname "$0")/messages.sh"

[ $# -eq 2 ] || fail "usage: flow/check_routed.sh NETLIST WORK_DIR"
root=$(realpath "$(dirname "$0")/..")
netlist=$1
work=$2
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Check the inputs
[ -f "$netlist" ] || fail "no routed netlist $netlist"
for file in primitives.v sky130_fd_sc_hd.v; do
    [ -f "$models/$file" ] || fail "no kit cell models $models/$file"
done
mkdir -p "$work"
rm -f "$work/routed.v" "$work/iverilog.log" "$work/routed_tb.vvp" "$work/routed.log"

# Rename the routed module so that the RTL can sit beside it
modules=$(grep -c '^module refbuf_trimdec\b' "$netlist" || true)
[ "$modules" -eq 1 ] || fail "$netlist holds $modules modules named refbuf_trimdec"
sed 's/^module refbuf_trimdec\b/module refbuf_trimdec_routed/' "$netlist" > "$work/routed.v"

# Compile with the kit's functional models
# The flip-flop models need UNIT_DELAY although the decoder has no flip-flop, or Icarus warns at
# every one of them.
note "compiling $netlist against rtl/refbuf_trimdec.sv"
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s routed_tb -o "$work/routed_tb.vvp" \
        "$root/flow/routed_tb.sv" "$root/rtl/refbuf_trimdec.sv" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$work/routed.v" \
        > "$work/iverilog.log" 2>&1; then
    tail -n 20 "$work/iverilog.log" >&2
    fail "iverilog failed, log in $work/iverilog.log"
fi

# Run every code
note "comparing all 64 codes"
if ! vvp -n "$work/routed_tb.vvp" > "$work/routed.log" 2>&1; then
    tail -n 20 "$work/routed.log" >&2
    fail "vvp failed, log in $work/routed.log"
fi
grep '^code ' "$work/routed.log" | sed 's/^/flow: /' >&2 || true

# Pass on the count, which must be printed once after all 64 codes
grep -qx 'codes compared: 64' "$work/routed.log" || fail "not every code was compared, log in $work/routed.log"
counts=$(grep -cE '^routed_mismatches = [0-9]+$' "$work/routed.log" || true)
[ "$counts" -eq 1 ] || fail "routed_mismatches printed $counts times, log in $work/routed.log"
grep -E '^routed_mismatches = [0-9]+$' "$work/routed.log"
